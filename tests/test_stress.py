import numpy as np
import pytest

from kumsid import stress

NETLIST = """* two devices
.subckt pair VDD VSS A B G
XM1 A G B VSS sg13_lv_nmos w=1u l=0.13u
XM2 B G VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw1 A VSS 1f
.ends pair
"""


def test_devices_reads_terminals_in_order():
    found = stress.devices(NETLIST, "pair")
    assert found == {"XM1": {"d": "A", "g": "G", "s": "B", "b": "VSS"},
                     "XM2": {"d": "B", "g": "G", "s": "VDD", "b": "VDD"}}


def test_worst_pair_has_known_value():
    voltages = {"VDD": np.full(4, 1.2), "VSS": np.zeros(4), "A": np.array([0.3, 0.3, 0.3, 0.3]),
                "B": np.array([0.3, 0.3, 0.3, 0.3]), "G": np.array([0.0, 1.7, 0.0, 0.0])}
    assert stress.worst(stress.devices(NETLIST, "pair"), voltages) == (pytest.approx(1.7), "XM1", "VGB")


@pytest.mark.parametrize("first, second, device", [(1.4, 1.5, "XM2"), (1.5, 1.4, "XM1")])
def test_worst_takes_the_larger_in_either_order(first, second, device):
    # XM1 sees A against its grounded bulk, XM2 sees VDD against B
    voltages = {"VDD": np.full(2, 1.2), "VSS": np.zeros(2), "A": np.array([first, 0.0]),
                "B": np.array([0.0, 1.2 - second]), "G": np.array([0.6, 0.6])}
    peak, name, _ = stress.worst(stress.devices(NETLIST, "pair"), voltages)
    assert name == device and peak == pytest.approx(max(first, second))


def test_a_swapped_sign_still_counts():
    voltages = {"VDD": np.full(2, 1.2), "VSS": np.zeros(2), "A": np.array([-1.65, 0.0]),
                "B": np.zeros(2), "G": np.zeros(2)}
    assert stress.worst(stress.devices(NETLIST, "pair"), voltages)[0] == pytest.approx(1.65)


def test_missing_node_fails():
    voltages = {"VDD": np.full(2, 1.2), "VSS": np.zeros(2), "A": np.zeros(2), "G": np.zeros(2)}
    with pytest.raises(ValueError, match="no waveform for node"):
        stress.worst(stress.devices(NETLIST, "pair"), voltages)


def test_garbled_waveform_fails():
    voltages = {"VDD": np.full(2, 1.2), "VSS": np.zeros(2), "A": np.array([0.1, np.nan]),
                "B": np.zeros(2), "G": np.zeros(2)}
    with pytest.raises(ValueError, match="not finite"):
        stress.worst(stress.devices(NETLIST, "pair"), voltages)


@pytest.mark.parametrize("netlist", ["", ".subckt pair A B\nR1 A B 1k\n.ends pair\n"])
def test_missing_subcircuit_or_devices_fail(netlist):
    with pytest.raises(ValueError):
        stress.devices(netlist, "pair")
