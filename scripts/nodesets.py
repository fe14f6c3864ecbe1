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
them. With --blocks the guess is written for the noise bench instead. It comes from that bench's own
deck as signoff last ran it at CORNER (in RUNS/CORNER/noise, else in build/signoff), solved twice
with ngspice in build/noise_seed/CORNER: the bench in settle mode, then the charge amplifier alone in
normal mode at the bench's bias and VCMQ.
"""

import os
import re
import shutil
import subprocess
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


NOISE_DEFAULT_RUNS = os.path.join("build", "signoff", "hacro.sim.noise")
SEED_FOLDER = os.path.join("build", "noise_seed")

# a copy of the charge amplifier on its own supply, off while the bench is solved in settle mode;
# each of its sources has a fine part because alter keeps only six digits
BENCH_COPY = """vdd_seed vdd_seed 0 0
vib_seed ib_seed ib_seed_fine 0
vib_seed_fine ib_seed_fine 0 0
vq_seed vcmq_seed vcmq_seed_fine 0
vq_seed_fine vcmq_seed_fine 0 0
csensor_seed mass_seed 0 3p
xcsa_seed vdd_seed 0 ib_seed mass_seed vcmq_seed 0 csao_seed hacro_csa
"""

# the bench in settle mode, then the copy in normal mode with the rest of the bench unpowered
SETTLE_CONTROL = """.control
set numdgt=12
op
print all > noise_seed_settle.txt
let seed_ib = v(ib_csa)
let seed_vcmq = v(vcmq)
option gmin=1e-15
alter vdd dc = 0
alter vdd_seed dc = {vdd}
alter vib_seed dc = seed_ib
alter vq_seed dc = seed_vcmq
let fine_ib = seed_ib - @vib_seed[dc]
let fine_vcmq = seed_vcmq - @vq_seed[dc]
alter vib_seed_fine dc = fine_ib
alter vq_seed_fine dc = fine_vcmq
op
print all > noise_seed_bench.txt
.endc
.end
"""

# the charge amplifier alone at the bench's bias and VCMQ, with the sensor's capacitance on MASS
SEED_COPY = """.option gmin={gmin}
vdd_seed vdd_seed 0 {vdd}
vib_seed ib_seed 0 {ib:.12g}
vq_seed vcmq_seed 0 {vcmq:.12g}
csensor_seed mass_seed 0 3p
xcsa_seed vdd_seed 0 ib_seed mass_seed vcmq_seed 0 csao_seed hacro_csa
.control
set numdgt=12
op
print all > noise_seed_csa.txt
.endc
.end
"""


OP_CONTROL = """.control
set numdgt=12
op
print all > noise_trial_op.txt
.endc
.end
"""


def noise_run_folder(runs, corner):
    """Where the noise bench last ran at this corner: RUNS/CORNER/noise, else signoff's default."""
    for folder in (os.path.dirname(record_path(runs, corner, "noise", "x")),
                   os.path.join(NOISE_DEFAULT_RUNS, "spec", "noise", corner)):
        if os.path.isfile(os.path.join(folder, "run.sp")):
            return folder
    raise MeasureError(f"no run of the noise bench at {corner}; run "
                       f"'signoff sim signoff/hacro.toml noise --corner {corner}' first")


def seed_deck(deck):
    """The noise deck as signoff ran it, without its guess and in settle mode, with a copy of the
    charge amplifier that is solved afterwards.

    With the default gmin, gmin stepping then completes, which it does not in normal mode.
    """
    found = re.search(r"^\.param vdd=(\S+)", deck, re.M)
    if not found or ".control" not in deck:
        raise MeasureError("the noise deck has no vdd parameter or no control section")
    body = re.sub(r"(?m)^\.nodeset .*\n", "", deck[:deck.index(".control")])
    for old, new in (("vsettle settle 0 0\n", "vsettle settle 0 {vdd}\n"),
                     (".option gmin=1e-15", ".option gmin=1e-12"),
                     ("\n.csparam", "\n" + BENCH_COPY + ".csparam")):
        if old not in body:
            raise MeasureError(f"the noise deck lacks '{old.strip()}'")
        body = body.replace(old, new, 1)
    return body + SETTLE_CONTROL.replace("{vdd}", found.group(1))


def copy_deck(deck, ib, vcmq, gmin):
    """The charge amplifier alone in normal mode, under the corner's header of the noise deck."""
    found = re.search(r"^\.param vdd=(\S+)", deck, re.M)
    end = deck.find(".include cells.spice\n")
    if not found or end < 0:
        raise MeasureError("the noise deck has no vdd parameter or no cells")
    return deck[:end] + ".include cells.spice\n" + SEED_COPY.format(vdd=found.group(1), ib=ib, vcmq=vcmq,
                                                                     gmin=gmin)


def trial_deck(deck, guess_name):
    """The noise deck's own operating point, from the guess in guess_name."""
    body = re.sub(r"(?m)^\.nodeset .*\n", "", deck[:deck.index(".control")])
    return body.replace("\n.csparam", f"\n.include {guess_name}\n.csparam", 1) + OP_CONTROL


def write_guess(path, guess, title):
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        for name, value in sorted(guess.items()):
            handle.write(f".nodeset v({name})={value:.12g}\n")


COPY_GMIN = ("1e-15", "1e-14", "1e-13", "1e-12", "1e-16", "1e-11", "1e-17")
COPY_RUNS = [("the copy in the bench", None)] + [(f"the copy alone at gmin {gmin}", gmin)
                                                 for gmin in COPY_GMIN]


def make_noise_guess(run_folder, corner):
    """A guess from which the noise bench's own operating point converges without any stepping.

    Newton's reach is narrow here, and guesses a microvolt apart go different ways, so candidates
    are tried on the bench in turn: the amplifier solved in the seed run with the rest of the bench
    unpowered, then alone at each gmin of COPY_GMIN, and, where a candidate only converges through
    gmin stepping, the solution that it reached. The first one that converges directly is kept.
    """
    folder = os.path.join(SEED_FOLDER, corner)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(run_folder, "cells.spice"), folder)
    shutil.copy(os.path.join(run_folder, "..", "..", "..", "spice", ".spiceinit"), folder)
    with open(os.path.join(run_folder, "run.sp")) as handle:
        deck = handle.read()

    run_ngspice(folder, "settle.sp", seed_deck(deck), "noise_seed_settle.txt")
    settle = read_print(os.path.join(folder, "noise_seed_settle.txt"))
    tried = []
    for label, gmin in COPY_RUNS:
        copy = "noise_seed_bench.txt"
        if gmin is not None:
            copy = "noise_seed_csa.txt"
            run_ngspice(folder, "copy.sp", copy_deck(deck, settle["ib_csa"], settle["vcmq"], gmin), copy)
        try:
            guess = noise_guess(folder, copy)
        except MeasureError as error:
            tried.append(f"{label}: {error}")
            continue
        for step in ("seed", "its solution"):
            write_guess(os.path.join(folder, "guess.inc"), guess, f"noise bench guess, {step}")
            log = run_ngspice(folder, "trial.sp", trial_deck(deck, "guess.inc"), "noise_trial_op.txt")
            listing = os.path.join(folder, "noise_trial_op.txt")
            if "Transient op" in log or not os.path.isfile(listing):
                tried.append(f"{label}, {step}: no operating point")
                break
            solved = solved_nodes(listing)
            middle = solved["vdd"] / 2
            if sum(abs(solved[name] - middle) for name in ("csao", "gaino", "out")) > 0.3:
                tried.append(f"{label}, {step}: off centre")
                break
            if "gmin stepping" not in log and "source stepping" not in log:
                print(f"nodesets: the guess at {corner} is {label}, {step}")
                return guess
            tried.append(f"{label}, {step}: only with stepping")
            guess = solved
    raise MeasureError(f"no guess reaches the operating point at {corner} ({'; '.join(tried)})")


def run_ngspice(folder, name, deck, output):
    """Run a deck in folder and return its log, with the listing it writes removed beforehand."""
    if os.path.exists(os.path.join(folder, output)):
        os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name.replace(".sp", ".log")), "w") as handle:
        handle.write(log)
    return log


def solved_nodes(path):
    """Node voltages of an op listing, without device-internal nodes and branch currents."""
    return {name: value for name, value in read_print(path).items()
            if "#" not in name and "branch" not in name and not name.startswith("n.")}


def noise_guess(folder, copy_listing="noise_seed_csa.txt"):
    """The noise bench's normal-mode guess: the bench in settle mode, with the charge amplifier's
    nodes taken from the copy that was solved in normal mode at the same bias."""
    settle = solved_nodes(os.path.join(folder, "noise_seed_settle.txt"))
    seed = solved_nodes(os.path.join(folder, copy_listing))
    copy = {name: value for name, value in seed.items() if name.startswith("xcsa_seed.")}
    needed = ("mass_seed", "csao_seed", "vcmq_seed")
    if not copy or any(name not in seed for name in needed):
        raise MeasureError(f"{folder}: the seed copy of the charge amplifier is missing")
    if any(name not in settle for name in ("vdd", "vcmq", "csao", "gaino", "out")):
        raise MeasureError(f"{folder}: the settle-mode run lacks the channel's nets")
    # a transient fallback in either seed run leaves these far off
    middle = settle["vdd"] / 2
    if sum(abs(settle[name] - middle) for name in ("csao", "gaino", "out")) > 0.3:
        raise MeasureError(f"{folder}: the settle-mode run is off centre")
    if abs(seed["vcmq_seed"] - settle["vcmq"]) > 1e-9:
        raise MeasureError(f"{folder}: the seed copy ran at another VCMQ")
    if abs(seed["mass_seed"] - seed["vcmq_seed"]) > 1e-3 or abs(seed["csao_seed"] - seed["vcmq_seed"]) > 1e-3:
        raise MeasureError(f"{folder}: the seed copy did not settle about VCMQ")
    guess = {name: value for name, value in settle.items() if "_seed" not in name}
    for name, value in copy.items():
        guess["xcsa." + name[len("xcsa_seed."):]] = value
    guess["mass"] = seed["mass_seed"]
    guess["csao"] = seed["csao_seed"]
    guess["settle"] = 0.0
    return guess


def main(argv):
    blocks = "--blocks" in argv
    argv = [arg for arg in argv if arg != "--blocks"]
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    runs, corner, output = argv[1:]
    try:
        if blocks:
            guess = make_noise_guess(noise_run_folder(runs, corner), corner)
        else:
            guess = collect(runs, corner)
    except (MeasureError, OSError, ValueError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    if blocks:
        write_guess(output, guess, f"Generated by scripts/nodesets.py --blocks, a guess tried on the noise "
                                   f"bench at {corner}.")
        return 0
    with open(output, "w") as handle:
        handle.write(f"* Generated by scripts/nodesets.py (make nodesets) from the block runs at {corner}.\n")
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
