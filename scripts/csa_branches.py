#!/usr/bin/env python3
"""Branch currents of hacro_csa from ngspice's `show n : ids` table and the cell's netlist.

Run in $SIGNOFF_DIR after records/csa_branches.sp. Every finger between the two nets of a
branch adds its current, so the per-finger and the merged extraction give the same sums.
"""

import os
import re
import sys

INSTANCE = "xcsa"
CELL = "hacro_csa"

# figure: (one net, the other net), names as in the schematic
BRANCHES = {
    "tail_ua": ("vdd", "tail"),
    "pair_mass_ua": ("tail", "f1"),
    "pair_vcmq_ua": ("tail", "f2"),
    "fold_mass_ua": ("f1", "vss"),
    "fold_vcmq_ua": ("f2", "vss"),
    "cascode_mass_ua": ("f1", "d1"),
    "cascode_vcmq_ua": ("f2", "o1"),
    "output_pull_up_ua": ("vdd", "out"),
    "output_pull_down_ua": ("out", "vss"),
}


class BranchError(Exception):
    pass


def device_currents(text):
    """{instance inside the cell: ids} from the tables that `show` writes."""
    currents = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            names = []
            for word in words[1:]:
                if ":" not in word:
                    raise BranchError(f"device name cut short in the show table: {word}")
                instance, model = word.split(":", 1)
                path = instance.split(".")
                if len(path) != 2 or path[0] != INSTANCE:
                    raise BranchError(f"device outside {INSTANCE}: {word}")
                names.append(path[1] if model.startswith("sg13g2_hv_") else None)
        elif words[0] == "ids":
            if names is None or len(words) - 1 != len(names):
                raise BranchError("ids row without its device row")
            for name, value in zip(names, words[1:]):
                if name is not None:
                    currents[name] = float(value)
            names = None
    if not currents:
        raise BranchError("no MOS currents in the show table")
    return currents


def device_ends(text):
    """{instance: (drain, source)} of every MOS in the cell's subcircuit."""
    ends = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and any(re.fullmatch(r"sg13_hv_[np]mos", w) for w in words):
            ends[head] = (words[1].lower(), words[3].lower())
    if not ends:
        raise BranchError(f"no MOS in the subcircuit {CELL}")
    return ends


def branch_currents(currents, ends):
    missing = sorted(set(ends) - set(currents))
    if missing:
        raise BranchError(f"no current for {' '.join(missing)}")
    sums = {}
    for figure, nets in BRANCHES.items():
        members = [name for name, pair in ends.items() if set(pair) == set(nets)]
        if not members:
            raise BranchError(f"no device between {nets[0]} and {nets[1]}")
        sums[figure] = 1e6 * sum(abs(currents[name]) for name in members)
    return sums


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "csa_ids.txt")) as handle:
            currents = device_currents(handle.read())
        with open(os.path.join(folder, "cells.spice")) as handle:
            ends = device_ends(handle.read())
        sums = branch_currents(currents, ends)
    except (OSError, ValueError, BranchError) as error:
        print(f"csa_branches: {error}", file=sys.stderr)
        return 1
    for figure, value in sums.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
