"""Results tables of the datasheet and the README from the record of a CI run (make tables).

Writes doc/results/results_table.rst, offsets_table.rst and power_table.rst, which doc/datasheet.rst
includes, and the results section of README.md between its markers."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kumsid import results  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN, END = "<!-- results table: made by tools/results_tables.py -->", "<!-- end of results table -->"

# ROWS
# (figure, from, required, bench, name, worst, format); worst takes the points of a corner, and a
# row with one corner leaves the others empty
ROWS = [
    ("SNDR in 1 kHz, worst of 10 tones at -3 dBFS (dB)", "model", ">= 78", "row", "sndr", min, "{:.2f}"),
    ("NTF zeros (Hz)", "model", "", "model", "ntf_zero_hz", min, "{:.0f}"),
    ("noise at the input, kT/C and OTA 1 thermal (mV rms a cycle)", "model, estimate", "", "model", "noise1", max,
     lambda value: f"{value * 1e3:.3f}"),
    ("density error, worst of 5 DC inputs (% of full scale)", "extracted core", "<= 1", "row", "density", max, "{:.3f}"),
    ("decisions lost, density runs", "extracted core", "0", "row", "density_decisions", max, "{:.0f}"),
    ("model against transistors, density (% of full scale)", "model, core", "<= 1", "row", "model_agreement", max, "{:.3f}"),
    ("start-up after the supply ramp (clock cycles)", "extracted core", "<= 32", "row", "startup", max, "{:.0f}"),
    ("sampler SFDR, one sampler alone on 1 pF, 0.3 V peak, DAC devices off (dB)", "extracted block", ">= 80", "row", "sampler_sfdr", min, "{:.1f}"),
    ("largest voltage across a sampler device (V)", "extracted block", "<= 1.6", "row", "sampler_stress", max, "{:.3f}"),
    ("x1 output high at 0.35 V differential (V)", "extracted block", "<= 0.75", "row", "cmfb_swing_high", max, "{:.3f}"),
    ("x1 output low at 0.35 V differential (V)", "extracted block", ">= 0.35", "row", "cmfb_swing_low", min, "{:.3f}"),
    ("OTA 1 DC gain (dB)", "schematic", ">= 60", "row", "ota1_gain", min, "{:.1f}"),
    ("OTA 1 phase margin, worse phase (degrees)", "schematic", ">= 60", "row", "ota1_phase_margin", min, "{:.1f}"),
    ("OTA 1 common-mode phase margin (degrees)", "schematic", ">= 45", "row", "ota1_cm_phase_margin", min, "{:.1f}"),
    ("OTA 2 phase margin, worse phase (degrees)", "schematic", ">= 60", "row", "ota2_phase_margin", min, "{:.1f}"),
    ("OTA 2 common-mode phase margin (degrees)", "schematic", ">= 45", "row", "ota2_cm_phase_margin", min, "{:.1f}"),
    ("comparator resolve time for 10 uV (ns)", "schematic", "<= 20", "row", "comparator_resolve", max, "{:.2f}"),
    ("comparator gap, P1A falling to P2 rising (ns)", "schematic", ">= 30", "row", "clockgen_comparator_gap", min, "{:.1f}"),
    ("clock non-overlap (ns)", "schematic", ">= 1", "row", "clockgen_nonoverlap", min, "{:.2f}"),
    ("untrimmed offset, worst of 16 seeds (mV)", "extracted block", "<= 12", "row", "offset_untrimmed", max, "{:.3f}"),
    ("trimmed offset, worst of 16 seeds (mV)", "block, model", "<= 1", "row", "offset_trimmed", max, "{:.3f}"),
    ("trim step, largest of 31, worst seed (mV)", "extracted block", "<= 0.8", "row", "trim_max_step", max, "{:.4f}"),
    ("trim step, smallest of 31, worst seed (mV)", "extracted block", "> 0", "row", "trim_monotonic", min, "{:.4f}"),
    ("trim span from the middle code, smaller end (mV)", "extracted block", ">= 12", "row", "trim_span", min, "{:.3f}"),
    ("offset shift in test mode (mV)", "extracted block", "<= 0.1", "row", "test_mode_shift", max, "{:.3f}"),
    ("input leak in test mode (mV)", "extracted block", "<= 0.1", "row", "test_input_isolation", max, "{:.3f}"),
    ("power at 1.2 V and 27 C (uW)", "extracted core", "<= 18", "row", "power", max, "{:.2f}"),
]


# The sentence under the results table, in the datasheet and the README
BELOW = ("Inside the macro one side's held sample falls below 80 dB at ss_cold, from a second harmonic common to "
         "both sides, which the differential charge that integrator 1 takes does not carry.")


def formatted(form, value):
    return form(value) if callable(form) else form.format(value)


def worst(record, bench, name, corner, pick):
    """The worst value of a figure at a corner over its points, or None where the corner has none."""
    values = [record.value(bench, corner, name, point) for point in record.points(bench, corner)
              if name in record.names(bench, corner, point)]
    return pick(values) if values else None


def result_rows(record):
    rows = []
    for label, source, required, bench, name, pick, form in ROWS:
        values = [worst(record, bench, name, corner, pick) for corner in CORNERS]
        if all(value is None for value in values):
            raise ValueError(f"record holds no {bench} {name}")
        rows.append([label, source, required, *["" if value is None else formatted(form, value) for value in values]])
    return rows


def offset_rows(record):
    points = sorted({point for corner in CORNERS for point in record.points("trim", corner)},
                    key=lambda point: int(point.split("=")[1]))
    if not points:
        raise ValueError("record holds no trim runs")
    rows = []
    for point in points:
        cells = [point.split("=")[1]]
        for name, form in (("untrimmed_mv", "{:.3f}"), ("offset_mv", "{:.3f}"), ("trim_code", "{:.0f}")):
            cells += [form.format(record.value("trim", corner, name, point)) for corner in CORNERS]
        rows.append(cells)
    return rows


def power_rows(record):
    labels = [("VDD", "supply_uw"), ("VREFP and VREFN, with the reference charge", "reference_uw"),
              ("IBIAS at its pin", "bias_pin_uw"), ("total", "total_uw")]
    return [[label, f"{record.value('power', 'tt', name):.2f}"] for label, name in labels]


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule, *[line(row) for row in rows], rule]) + "\n"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows]) + "\n"


HEADER = ["figure", "from", "required", *CORNERS]
OFFSET_HEADER = ["seed", *[f"untrimmed {corner}" for corner in CORNERS], *[f"trimmed {corner}" for corner in CORNERS],
                 *[f"code {corner}" for corner in CORNERS]]


def run_name(record):
    return re.sub(r"^tools/ci_results\.py from ", "", record.source)


def readme_section(record, rows, offsets):
    return "\n".join([BEGIN, "", f"Figures from {run_name(record)}, kept in doc/results/ci_figures.csv.", "",
                      markdown_table(HEADER, rows), BELOW, "",
                      "Untrimmed and trimmed offsets (mV, the worst of seven conditions) and the trim code of each "
                      "mismatch seed:", "", markdown_table(OFFSET_HEADER, offsets) + END])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default="doc/results/ci_figures.csv")
    options = parser.parse_args()
    record = results.read(ROOT / options.record)
    rows, offsets = result_rows(record), offset_rows(record)
    note = (".. Generated by tools/results_tables.py from doc/results/ci_figures.csv; do not edit.\n\n"
            f"Figures from {run_name(record)}.\n\n")
    (ROOT / "doc/results/results_table.rst").write_text(note + rst_table(HEADER, rows) + "\n" + BELOW + "\n")
    (ROOT / "doc/results/offsets_table.rst").write_text(note + rst_table(OFFSET_HEADER, offsets))
    (ROOT / "doc/results/power_table.rst").write_text(note + rst_table(["source", "uW"], power_rows(record)))
    readme = (ROOT / "README.md").read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        raise ValueError("README.md has no results table markers")
    (ROOT / "README.md").write_text(pattern.sub(lambda _: readme_section(record, rows, offsets), readme))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"results_tables: {error}")
