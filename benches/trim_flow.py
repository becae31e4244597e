import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import flow_reports  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ihp-sg13g2/kumsid_trim/base"
SDC = ROOT / "flow/trim/constraint.sdc"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Each corner is timed in a session of its own, so that clock latencies of the two can't mix.
STA_SCRIPT = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA_SCRIPT = """\
read_db {odb}
check_antennas
"""


class FlowError(Exception):
    pass


def run(command, log, minutes):
    with open(log, "w") as output:
        try:
            result = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT,
                                    cwd=log.parent, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran longer than {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return log.read_text()


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return existing(path).read_text()


def environment(name):
    if not os.environ.get(name):
        raise FlowError(f"{name} is not set")
    return os.environ[name]


def openroad(folder, name, script):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    text = run(["openroad", "-no_init", "-no_splash", "-exit", tcl], folder / f"{name}.log", minutes=5)

    # A name in the SDC that matches nothing is dropped with only a warning.
    missing = [line for line in text.splitlines() if line.startswith(("[ERROR", "[WARNING STA"))]
    if missing:
        raise FlowError(f"{name}: " + "; ".join(missing))
    return text


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    work = folder / "orfs"
    run([ROOT / "flow/run_trim_flow.sh", work], folder / "flow.log", minutes=12)
    results, reports, logs = (work / kind / DESIGN for kind in ("results", "reports", "logs"))
    odb, spef = existing(results / "6_final.odb"), existing(results / "6_final.spef")

    # ROUTING AND ANTENNAS
    drc = flow_reports.route_violations(read(logs / "5_2_route.log"))
    listed = flow_reports.drc_entries(read(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise FlowError(f"the router counted {drc} violations but its report lists {listed}")
    antennas = flow_reports.antenna_violations(openroad(folder, "antennas", ANTENNA_SCRIPT.format(odb=odb)))
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")

    # TIMING
    platform = Path(environment("FLOW_HOME")) / "platforms/ihp-sg13g2/lib"
    corners = {}
    for corner, library in LIBRARIES.items():
        script = STA_SCRIPT.format(library=existing(platform / library), odb=odb, sdc=existing(SDC), spef=spef)
        corners[corner] = flow_reports.worst_slacks(openroad(folder, f"sta_{corner}", script))
        print(f"{corner}_setup_slack_ns = {corners[corner][0]:.4f}")
        print(f"{corner}_hold_slack_ns = {corners[corner][1]:.4f}")
    setup, hold = flow_reports.worst_of(corners)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_reports.ReportError) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        sys.exit(1)
