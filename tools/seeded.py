"""Runs one command bench of signoff/kumsid.toml on one mismatch seed of signoff's draw.

`signoff sim --samples N` draws seeds 1 to N, so a single seed (the one with the largest offset,
say) would take N runs. This takes the corner's header and cells from a nominal `signoff sim` of a
short bench with the same cells, switches the kit's libraries to their mismatch sections and sets the
seed, then runs the bench with the variables that signoff gives a command bench. The draw follows
the seed and the order of the deck's instances, as in signoff's own runs of that seed."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kumsid.toml"
SOURCE_BENCH = "startup"          # its cells are those of the whole modulator
SOURCE_MINUTES = 20


class SeededError(RuntimeError):
    pass


def source(corner, folder):
    """Header, cells and ngspice init folder of a nominal run at the corner, made once."""
    folder = Path(folder)
    runs = folder / "spec" / SOURCE_BENCH
    found = sorted(runs.glob(f"{corner}*/header.spice")) if runs.exists() else []
    if not found:
        command = ["signoff", "sim", CONFIG, SOURCE_BENCH, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(folder)]
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SOURCE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise SeededError(f"{' '.join(command)} ran past {SOURCE_MINUTES} minutes") from None
        (folder / "source.log").write_text(done.stdout + done.stderr)
        found = sorted(runs.glob(f"{corner}*/header.spice")) if runs.exists() else []
        if done.returncode != 0 or not found:
            raise SeededError(f"the nominal run at {corner} failed; see {folder / 'source.log'}")
    run = found[0].parent
    init = folder / "spice"
    for path in (run / "cells.spice", init / ".spiceinit"):
        if not path.exists():
            raise SeededError(f"{path} is missing from the nominal run")
    return found[0], run / "cells.spice", init


def seeded_header(text, seed, kit_models):
    """The header with every kit library that has a mismatch section switched to it, and the seed set."""
    lines, switched, seeded = [], 0, False
    for line in text.splitlines():
        library = re.match(r"^\.lib\s+(\S+)\s+(\S+)\s*$", line, re.I)
        if library and not library.group(2).endswith("_mismatch"):
            path = Path(library.group(1))
            path = path if path.is_absolute() else Path(kit_models) / path
            if not path.exists():
                raise SeededError(f"library {path} is not there")
            section = library.group(2) + "_mismatch"
            if re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", path.read_text(errors="replace")):
                line, switched = f".lib {library.group(1)} {section}", switched + 1
        option = re.match(r"^\.options?\s", line, re.I)
        if option and not seeded:
            line = re.sub(r"\s+seed=\S+", "", line) + f" seed={seed}"
            line = line.replace(option.group(0), ".option ", 1)
            seeded = True
        lines.append(line)
    if not switched:
        raise SeededError("no library of the header has a mismatch section")
    if not seeded:
        lines.append(f".option seed={seed}")
    if lines and lines[0].startswith("*"):
        lines[0] = f"{lines[0]} seed {seed}"
    return "\n".join(lines) + "\n"


def header_value(text, pattern, name):
    found = re.search(pattern, text, re.M | re.I)
    if not found:
        raise SeededError(f"the header sets no {name}")
    return found.group(1)


def run(bench_command, corner, seed, folder, source_folder, at=(), minutes=60):
    """Runs `bench_command` in `folder` on the seed; returns its printed figures as a dict."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, init = source(corner, Path(source_folder).resolve())
    text = seeded_header(header.read_text(), seed, Path(os.environ.get("PDK_ROOT", "/")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(cells.read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_SEED=str(seed),
                       SIGNOFF_VDD=header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd"),
                       SIGNOFF_TEMP=header_value(text, r"^\.temp\s+(\S+)", "temperature"))
    for name, value in at:
        environment[f"SIGNOFF_{name.upper()}"] = str(value)
    try:
        done = subprocess.run(bench_command, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SeededError(f"{bench_command} at {corner} seed {seed} ran past {minutes} minutes") from None
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SeededError(f"{bench_command} at {corner} seed {seed} failed; see {folder / 'command.log'}")
    return figures(done.stdout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise SeededError("the bench printed no figures")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE for the bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", default="build/seeded/source")
    options = parser.parse_args()
    at = [item.split("=", 1) for item in options.at]
    found = run(options.command, options.corner, options.seed, options.out, f"{options.source}_{options.corner}", at)
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except SeededError as error:
        sys.exit(f"seeded: {error}")
