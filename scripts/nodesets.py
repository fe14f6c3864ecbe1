#!/usr/bin/env python3
"""Operating-point guess of the channel, from each block's own operating point.

The channel's operating point does not converge from scratch: gmin stepping drops every nodeset, and
the settle timer's count node has a stable state on either side of its threshold. Each block alone
does converge, so we take every node of each block from its own run (records/op_*.sp, and
records/clock_state.sp for the clock generator once settle mode has ended). The clock generator is
held at those values with .ic while the operating point is solved, and every other node gets a
nodeset.

SETTLE alone is held high, so the operating point is that of the charge amplifier in settle mode:
centred on its own offset, as the product leaves it when settle mode ends. Holding the amplifier's
nodes at the values of its block run instead would give each mismatch sample a kick of several times
its offset at the first step, because MASS must move to its own level through Cf. The transient
releases SETTLE, the clock generator drives it low, and the run starts in normal mode.

Usage: nodesets.py RUNS CORNER OUTPUT [--blocks], where RUNS holds the runs as make nodesets leaves
them. With --blocks the guess is written for the noise bench, whose blocks sit at the top level with
the channel's net names, and the clock generator is left out.
"""

import os
import sys

from measure import MeasureError

BLOCKS = ("bias", "vcm", "driver", "csa", "gain", "demod", "lpf")

# nets of the op decks that are ports of hacro (bench nodes) or its own nets (under xdut)
PORTS = {"vcm", "out", "mass", "plate1", "plate2"}
OWN_NETS = {"ib_csa", "ib_gain", "ib_demod", "ib_lpf", "ib_vcm", "biasok", "vcmq", "csao", "gaino",
            "demo", "ph1", "ph2", "dp", "dn", "settle"}


HELD = ("xdut.xclockgen.", "xdut.settle", "xdut.dp", "xdut.dn", "xdut.ph1", "xdut.ph2")


def read_print(path):
    """Node voltages from an ngspice 'print all' listing."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals:
                values[name.strip()] = float(value)
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def read_last_row(path):
    """Last row of a wrdata record written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        last = None
        for line in handle:
            if line.split():
                last = line.split()
    if last is None or len(last) != len(header):
        raise MeasureError(f"{path}: no complete row")
    return dict(zip(header, (float(value) for value in last)))


PRESET = ("xdut.xlpf.x", "xdut.xlpf.y")   # the filter state, which the channel benches must not preset


def channel_name(name):
    """Name of a block-run node in the channel bench, or None for nodes we leave to the solver."""
    if "#" in name or "branch" in name or name.startswith("n.") or name == "time":
        return None
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if "." in name:
        instance = name.split(".", 1)[0]
        if instance in ("xbias", "xvcm", "xdriver", "xcsa", "xgain", "xdemod", "xlpf", "xclockgen"):
            return "xdut." + name
        return None
    if name in PORTS:
        return name
    if name in OWN_NETS:
        return "xdut." + name
    return None


def record_path(runs, corner, bench, name):
    """Where `signoff sim ... BENCH --corner CORNER --out RUNS/CORNER/BENCH` leaves a record."""
    return os.path.join(runs, corner, bench, "spec", bench, corner, name)


def collect(runs, corner):
    guess = {}
    for block in BLOCKS:
        path = record_path(runs, corner, f"op_{block}", f"op_{block}.txt")
        for name, value in read_print(path).items():
            target = channel_name(name)
            if target is not None:
                guess.setdefault(target, value)
    path = record_path(runs, corner, "clock_state", "clock_state.txt")
    clock = read_last_row(path)
    if not clock.get("settle", 1.0) < 0.1:
        raise MeasureError(f"{path}: SETTLE is still high, so settle mode has not ended")
    for name, value in clock.items():
        target = channel_name(name)
        if target is not None and (target.startswith("xdut.xclockgen.") or
                                   target in ("xdut.ph1", "xdut.ph2", "xdut.dp", "xdut.dn")):
            guess[target] = value
    if "vdd" not in clock:
        raise MeasureError(f"{path}: no supply column")
    guess["xdut.settle"] = clock["vdd"]
    return guess


def top_level(guess):
    """The same guess for blocks instantiated at the top level, without the clock generator."""
    found = {}
    for name, value in guess.items():
        if name.startswith("xdut.xclockgen.") or name in ("xdut.ph1", "xdut.ph2", "xdut.dp", "xdut.dn",
                                                          "xdut.settle"):
            continue
        found[name[len("xdut."):] if name.startswith("xdut.") else name] = value
    return found


def main(argv):
    blocks = "--blocks" in argv
    argv = [arg for arg in argv if arg != "--blocks"]
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    runs, corner, output = argv[1:]
    try:
        guess = collect(runs, corner)
    except (MeasureError, OSError, ValueError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(f"* Generated by scripts/nodesets.py (make nodesets) from the block runs at {corner}.\n")
        if blocks:
            for name, value in sorted(top_level(guess).items()):
                handle.write(f".nodeset v({name})={value:.6g}\n")
            return 0
        for line in cards(guess):
            handle.write(line + "\n")
    return 0


def cards(guess):
    """.ic for the held nodes, .nodeset for the rest; the filter state is left to the solver."""
    lines = []
    for name in sorted(set(guess) - set(PRESET)):
        card = ".ic" if name.startswith(HELD) else ".nodeset"
        lines.append(f"{card} v({name})={guess[name]:.6g}")
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv))
