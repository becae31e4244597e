import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kumsid import stress  # noqa: E402
from kumsid.estimators import read_columns, sfdr_db  # noqa: E402

SAMPLES = 256
SAMPLE_RATE = 256e3

# Sampler ports as the deck wires them, then its inner nodes
PORTS = {"VDD": "v(vdd)", "IN": "v(in)", "OUT": "v(bottom)", "CK": "v(ck)", "CKB": "v(ckb)", "VCM": "v(vcm)"}
INNER = ["BOOST", "TOP", "BOTTOM", "CASCODE"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("sampler_post: SIGNOFF_DIR is not set, so the run folder is unknown")
    root = Path(__file__).resolve().parents[1]
    try:
        # SFDR OF THE HELD SAMPLES
        path = os.path.join(folder, "sampler_held.txt")
        held = read_columns(path, ["held"], minimum=SAMPLES)["held"]
        if held.size != SAMPLES:
            raise ValueError(f"{path}: record has {held.size} held values, expected {SAMPLES}")
        sfdr = sfdr_db(held, SAMPLE_RATE)

        # DEVICE STRESS
        names = {**PORTS, **{node: f"v(xdut.{node.lower()})" for node in INNER}}
        columns = read_columns(os.path.join(folder, "sampler_nodes.txt"), sorted(set(names.values())), minimum=SAMPLES)
        voltages = {node: columns[column] for node, column in names.items()}
        voltages["VSS"] = np.zeros_like(voltages["VDD"])
        found = stress.devices((root / "circuits" / "sampler.spice").read_text(), "sampler")
        peak, device, pair = stress.worst(found, voltages)
    except ValueError as error:
        sys.exit(f"sampler_post: {error}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"stress_v = {peak:.4f}")
    print(f"# largest terminal-pair voltage: {pair} of {device}", file=sys.stderr)


if __name__ == "__main__":
    main()
