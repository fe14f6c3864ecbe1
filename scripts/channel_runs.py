#!/usr/bin/env python3
"""Channel bench: benches/channel.sp at +100 fF and at -100 fF, two ngspice runs side by side."""

import os
import re
import subprocess
import sys
from pathlib import Path

import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.sp"
TARGETS = {"p100": 100, "m100": -100}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
TARGET_PARAM = re.compile(r"dcf_target=\S+")


def inline(path):
    """The deck's lines with every .include replaced by the file it names, relative to the including file."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(inline((path.parent / match.group(1).strip("'\"")).resolve()))
        else:
            lines.append(line)
    return lines


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def compose(target, header, netlist):
    body = inline(DECK)
    title, body = body[0], body[1:]
    deck = [f"{title} ({target:+d} fF)", f".include {header}", f".include {netlist}"]
    for line in body:
        if line.lstrip().lower().startswith(".param") and "dcf_target=" in line:
            line = TARGET_PARAM.sub(f"dcf_target={target}", line)
        deck.append(line)
    return "\n".join(deck) + "\n"


def start(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def check(folder, returncode):
    text = (folder / "run.log").read_text(errors="replace")
    if returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise MeasureError(f"{folder.name}: ngspice did not finish the run (see {folder / 'run.log'})")
    if not (folder / "channel.txt").is_file():
        raise MeasureError(f"{folder.name}: the run wrote no record")


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"channel_runs.py: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    try:
        runs = {name: start(directory / name, compose(target, header, netlist)) for name, target in TARGETS.items()}
        for name, process in runs.items():
            check(directory / name, process.wait())
        post.channel([directory / name for name in TARGETS])
    except MeasureError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
