"""Join the parallel MOS fingers of Magic's flat extraction into one instance each with M=.

Magic's own `ext2spice merge conservative` puts a whole net's junction area and perimeter on
one merged device, which the model then multiplies by M again, so we merge here and share each
net's junction area out evenly over the fingers that touch it.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
BODY_LEAK = "1e15"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def cards(lines):
    joined = []
    for line in lines:
        line = line.split(" $")[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line before any card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_instance(card):
    words = card.split()
    nodes = []
    params = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise ValueError(f"node after a parameter: {card}")
        else:
            nodes.append(word)
    return words[0], nodes, params


def merge(text, ports, name):
    body = []
    header = None
    for card in cards(text.splitlines()):
        words = card.split()
        if not words or card.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise ValueError("more than one .subckt in the extraction")
            header = words
        elif head == ".ends":
            pass
        elif head.startswith("."):
            raise ValueError(f"unexpected control card: {card}")
        else:
            body.append(card)
    if header is None:
        raise ValueError("no .subckt in the extraction")

    groups = OrderedDict()
    others = []
    capacitors = []
    device_nets = set()
    for card in body:
        kind = card[0].upper()
        if kind == "C":
            fields = card.split()
            if len(fields) != 4:
                raise ValueError(f"capacitor card not understood: {card}")
            number(fields[3])
            capacitors.append(fields)
            continue
        if kind == "R" and card.split()[0].lower().startswith("rfloat"):
            continue
        if kind != "X":
            raise ValueError(f"unexpected device: {card}")
        instance, nodes, params = split_instance(card)
        model = nodes.pop()
        device_nets.update(nodes)
        if model.lower() not in MOS_MODELS:
            others.append(card)
            continue
        if len(nodes) != 4:
            raise ValueError(f"MOS without four terminals: {card}")
        for key in ("w", "l") + JUNCTION_KEYS:
            if key not in params:
                raise ValueError(f"MOS without {key}: {card}")
        drain, gate, source, bulk = nodes
        count = number(params.get("m", "1"))
        shape = tuple((key, value) for key, value in params.items() if key not in JUNCTION_KEYS + ("m", "pre_layout"))
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, shape)
        group = groups.setdefault(key, {"count": 0.0, "area": {}, "perimeter": {}})
        group["count"] += count
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + count * number(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + count * number(params[perimeter])

    known = {net.lower() for net in device_nets}
    missing = [port for port in ports if port.lower() not in known]
    if missing:
        raise ValueError(f"ports on no device: {' '.join(missing)}")

    out = [f"* {name}: Magic's extraction with parallel MOS fingers merged", f".subckt {name} {' '.join(ports)}"]
    for index, ((model, gate, bulk, ends, shape), group) in enumerate(groups.items()):
        count = group["count"]
        drain, source = ends
        if drain == source:
            area = group["area"][drain] / (2 * count)
            perimeter = group["perimeter"][drain] / (2 * count)
            junctions = (area, area, perimeter, perimeter)
        else:
            junctions = (group["area"][drain] / count, group["area"][source] / count,
                         group["perimeter"][drain] / count, group["perimeter"][source] / count)
        sizes = " ".join(f"{key}={value}" for key, value in shape)
        ad, as_, pd, ps = junctions
        multiple = f" M={count:g}" if count != 1 else ""
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {sizes} "
                   f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}{multiple} pre_layout=0")
    out.extend(others)

    # Magic lists the capacitors, and the two nodes of each, in another order on every run. The
    # order changes the solver's path enough that one order stopped a crossing run ('timestep too
    # small') where others ran through, so they are written sorted.
    capacitors = sorted((sorted(fields[1:3]) + [fields[3]] for fields in capacitors),
                        key=lambda nodes: (nodes[0], nodes[1], number(nodes[2])))
    for index, (first, second, value) in enumerate(capacitors):
        out.append(f"C{index} {first} {second} {value}")

    # Resistor bodies: the kit's rppd model already puts the body's capacitance on its bn pin,
    # so the body nodes only float on a leak to VSS to give ngspice an operating point.
    port_names = {port.lower() for port in ports}
    floating = OrderedDict()
    for fields in capacitors:
        for net in fields[:2]:
            if net.lower() not in known and net.lower() not in port_names:
                floating[net] = True
    for index, net in enumerate(floating):
        out.append(f"Rfloat{index} {net} VSS {BODY_LEAK}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: merge_fingers.py EXTRACTION SCHEMATIC CELL OUTPUT", file=sys.stderr)
        return 2
    extraction, schematic, name, output = argv[1:]
    ports = None
    for line in open(schematic):
        words = line.lstrip("*").split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            break
    if not ports:
        raise ValueError(f"no .subckt {name} in {schematic}")
    text = merge(open(extraction).read(), ports, name)
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
