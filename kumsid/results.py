import csv
import math
import re
from pathlib import Path

from kumsid import model

COLUMNS = ["bench", "corner", "point", "figure", "value"]
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
RUN = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)(?:_(?P<key>vin_fs|sample)_(?P<value>-?[0-9.]+))?$")

# Figures kept from each command bench, None for every printed one. Every listed figure must be in
# every run of its bench.
PARAMETERS = sorted(set(model.Parameters.__dataclass_fields__) - {"trim_levels"})
KEPT = {
    "model": None,
    "density": ["density_fs", "error_pct", "model_density_fs", "model_gap_pct", "trim_code",
                "untrimmed_mv", "decision_errors"],
    "trim": ["untrimmed_mv", "untrimmed_27c_1p2v_mv", "offset_mv", "trim_code", "trim_step_mv",
             "comparator_offset_mv", "comparator_share_mv"],
    "power": ["supply_uw", "reference_uw", "bias_pin_uw", "total_uw"],
}
REQUIRED = {"model": [*PARAMETERS, "ntf_zero_hz", "sndr_db"]}


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


# RUN FOLDER

def log_figures(path):
    """The "name = value" lines of a command bench's log, as a dict of floats."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read log ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: log is not text") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), _number(match.group(2), f"{path}:{number}")
        if name in found and found[name] != value:
            raise ValueError(f"{path}:{number}: {name} printed twice, {found[name]} and {value}")
        found[name] = value
    if not found:
        raise ValueError(f"{path}: no figures printed")
    return found


def split_run(name):
    """Corner and point of a run folder: tt, tt_vin_fs_0.3 or ff_hot_sample_12."""
    match = RUN.match(name)
    if not match:
        raise ValueError(f"run folder {name!r} names no corner")
    point = f"{match.group('key')}={match.group('value')}" if match.group("key") else ""
    return match.group("corner"), point


def _order(name, corners):
    """Sort key of a run folder: corners in the table's order, then the point as a number."""
    corner, point = split_run(name)
    rank = corners.index(corner) if corner in corners else len(corners)
    return rank, corner, float(point.split("=")[1]) if point else 0.0


def values_rows(path):
    """Rows of signoff's spec/values.csv as (row, corner, point, value)."""
    path = Path(path)
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: cannot read table ({error.strerror})") from None
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise ValueError(f"{path}: header must begin with row, where, value")
    rows = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(table[0]):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(table[0])}")
        row, where, value = fields[:3]
        words = where.split()
        if not words:
            raise ValueError(f"{path}:{number}: no corner in {where!r}")
        point = ""
        if len(words) == 2 and "=" in words[1]:
            point = words[1]
        elif len(words) == 3 and words[1] == "sample":
            point = f"sample={words[2]}"
        elif len(words) != 1:
            raise ValueError(f"{path}:{number}: cannot read the place {where!r}")
        rows.append((row, words[0], point, _number(value, f"{path}:{number}")))
    if not rows:
        raise ValueError(f"{path}: table has no rows")
    return rows


def collect(folder):
    """Record rows (bench, corner, point, figure, value) of a finished signoff run of the modulator."""
    spec = Path(folder) / "spec"
    rows = [("row", corner, point, name, value) for name, corner, point, value in values_rows(spec / "values.csv")]
    corners = list(dict.fromkeys(row[1] for row in rows))
    for bench, kept in KEPT.items():
        runs = sorted((path for path in (spec / bench).glob("*") if path.is_dir()),
                      key=lambda path: _order(path.name, corners))
        if not runs:
            raise ValueError(f"{spec / bench}: no runs of the {bench} bench")
        for run in runs:
            corner, point = split_run(run.name)
            printed = log_figures(run / "command.log")
            names = list(printed) if kept is None else kept
            missing = [name for name in [*names, *REQUIRED.get(bench, [])] if name not in printed]
            if missing:
                raise ValueError(f"{run / 'command.log'}: lacks {', '.join(missing)}")
            rows += [(bench, corner, point, name, printed[name]) for name in names]
    return rows


# RECORD FILE

def write(rows, path, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as handle:
        handle.write(f"# {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for bench, corner, point, figure, value in rows:
            writer.writerow([bench, corner, point, figure, f"{value:.12g}"])


class Record:
    """The figures of one run, keyed by (bench, corner, point, figure); `source` names the run."""

    def __init__(self, source, figures):
        self.source = source
        self.figures = figures

    def value(self, bench, corner, figure, point=""):
        try:
            return self.figures[(bench, corner, point, figure)]
        except KeyError:
            where = f"{corner} {point}".strip()
            raise ValueError(f"record holds no {bench} {figure} at {where}") from None

    def corners(self, bench):
        return list(dict.fromkeys(corner for bench_, corner, _, _ in self.figures if bench_ == bench))

    def points(self, bench, corner):
        return list(dict.fromkeys(point for bench_, corner_, point, _ in self.figures
                                  if (bench_, corner_) == (bench, corner)))

    def names(self, bench, corner, point=""):
        return [figure for bench_, corner_, point_, figure in self.figures
                if (bench_, corner_, point_) == (bench, corner, point)]

    def parameters(self, corner):
        """Model parameters that the model bench measured at a corner."""
        return model.from_mapping({name: self.value("model", corner, name) for name in PARAMETERS})


def read(path):
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read record ({error.strerror})") from None
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: first line must be a comment naming the run")
    table = list(csv.reader(lines[1:]))
    if not table or table[0] != COLUMNS:
        raise ValueError(f"{path}: header must be {','.join(COLUMNS)}")
    figures = {}
    for number, fields in enumerate(table[1:], start=3):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        key = tuple(fields[:4])
        if key in figures:
            raise ValueError(f"{path}:{number}: {' '.join(key)} appears twice")
        figures[key] = _number(fields[4], f"{path}:{number}")
    if not figures:
        raise ValueError(f"{path}: record has no figures")
    return Record(lines[0][2:].strip(), figures)


def lowest(record, bench, figure):
    """The corner where a bench printed the lowest value of a figure; the first such corner on a tie."""
    corners = record.corners(bench)
    if not corners:
        raise ValueError(f"record holds no {bench} runs")
    return min(corners, key=lambda corner: record.value(bench, corner, figure))
