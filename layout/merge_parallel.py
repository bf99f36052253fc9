"""Parallel device and series resistor merge of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
PAIRED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError("not a number: %s" % text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(fields):
    """Name, (d, g, s, b), model and parameters of one MOS instance line."""
    model = next(index for index, field in enumerate(fields) if field in MOS_MODELS)
    if model != 5:
        raise NetlistError("MOS line without four nodes: %s" % " ".join(fields))
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError("parameter without a value: %s" % field)
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise NetlistError("MOS %s lacks %s" % (fields[0], ", ".join(missing)))
    return fields[0], list(fields[1:5]), fields[5], parameters


def merge(lines):
    """Lines of a netlist with parallel MOS fingers merged and shorted capacitors dropped.

    Fingers are parallel when they share model, length, gate, bulk and the pair of
    source and drain in either order. The merged device keeps the fingers' total
    width, junction areas and perimeters, and takes their count as ng.
    """
    output, groups, order, merged, dropped = [], {}, [], 0, 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "xX" and any(f in MOS_MODELS for f in fields):
            name, nodes, model, parameters = parse_mos(fields)
            drain, gate, source, bulk = nodes
            if drain > source:
                drain, source = source, drain
                for key in ("ad", "pd"):
                    if key in parameters or PAIRED[key] in parameters:
                        parameters[key], parameters[PAIRED[key]] = (
                            parameters.get(PAIRED[key], "0"), parameters.get(key, "0"))
            others = tuple(sorted((k, v) for k, v in parameters.items()
                                  if k not in SUMMED and k != "ng"))
            key = (model, drain, gate, source, bulk, others)
            fingers = int(number(parameters.get("ng", "1")))
            if key not in groups:
                groups[key] = {"name": name, "ng": 0, **{k: 0.0 for k in SUMMED}}
                order.append(key)
                output.append(key)
            else:
                merged += 1
            group = groups[key]
            group["ng"] += fingers
            for item in SUMMED:
                group[item] += number(parameters.get(item, "0"))
            continue
        if (len(fields) >= 3 and fields[0][:1] in "xX" and "cap_cmim" in fields
                and fields[1].lower() == fields[2].lower()):
            dropped += 1
            continue
        output.append(line.rstrip("\n"))

    text = []
    for item in output:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, others = item
            group = groups[item]
            values = " ".join("%s=%.6g" % (k, group[k]) for k in SUMMED)
            rest = " ".join("%s=%s" % pair for pair in others)
            text.append("%s %s %s %s %s %s %s ng=%d %s" % (
                group["name"], drain, gate, source, bulk, model, values, group["ng"], rest))
        else:
            text.append(item)
    return text, merged, dropped


RESISTORS = ("rhigh", "rppd", "rsil")


def merge_series(lines):
    """Lines with chains of drawn resistor segments joined into one resistor each.

    A segment chain is joined where an inner net touches exactly two resistors of the
    same model, width and bulk and nothing else but capacitors, and is no port. The
    joined resistor keeps the chain's total length. Each inner net's capacitors move
    to the nearer end of the chain, half to each end from a middle net. Returns the
    lines and the number of segments joined.
    """
    ports = set()
    resistors, others = {}, {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        elif fields[0][:1] in "xX" and len(fields) >= 5 and fields[4] in RESISTORS:
            parameters = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            if set(parameters) - {"l", "w"} or not {"l", "w"} <= set(parameters):
                raise NetlistError("resistor with other parameters: %s" % line.strip())
            resistors[index] = (fields[0], fields[1], fields[2], fields[3], fields[4], parameters)
        elif fields[0][:1] in "cC":
            continue
        elif fields[0][:1] in "xXmMqQrRdD":
            for node in fields[1:]:
                if "=" in node:
                    break
                others[node] = others.get(node, 0) + 1
    touching = {}
    for index, (_, a, b, _, _, _) in resistors.items():
        for node in (a, b):
            touching.setdefault(node, []).append(index)

    def inner(node):
        found = touching.get(node, [])
        if node in ports or others.get(node) or len(found) != 2:
            return False
        first, second = (resistors[i] for i in found)
        return (first[3:5] == second[3:5]
                and number(first[5]["w"]) == number(second[5]["w"]))

    # walk each chain from an end
    seen, chains = set(), []
    for index in resistors:
        if index in seen:
            continue
        _, a, b, _, _, _ = resistors[index]
        if inner(a) and inner(b):
            continue
        start = b if inner(b) else a
        chain, nets, node, current = [index], [], start, index
        seen.add(index)
        end_a = a if start == b else b
        while inner(node):
            nets.append(node)
            current = next(i for i in touching[node] if i != current)
            chain.append(current)
            seen.add(current)
            _, ca, cb, _, _, _ = resistors[current]
            node = cb if ca == node else ca
        if len(chain) > 1:
            chains.append((chain, end_a, node, nets))

    if not chains:
        return list(lines), 0
    dropped, moved, joined = set(), {}, 0
    replaced = {}
    for chain, end_a, end_b, nets in chains:
        name, _, _, bulk, model, parameters = resistors[chain[0]]
        length = sum(number(resistors[i][5]["l"]) for i in chain)
        replaced[chain[0]] = "%s %s %s %s %s l=%.6gu w=%s" % (
            name, end_a, end_b, bulk, model, 1e6 * length, parameters["w"])
        dropped.update(chain[1:])
        joined += len(chain) - 1
        count = len(nets)
        for position, net in enumerate(nets):
            middle = (count - 1) / 2.0
            if position < middle:
                moved[net] = [(end_a, 1.0)]
            elif position > middle:
                moved[net] = [(end_b, 1.0)]
            else:
                moved[net] = [(end_a, 0.5), (end_b, 0.5)]

    output = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in replaced:
            output.append(replaced[index])
            continue
        fields = line.split()
        if fields and fields[0][:1] in "cC" and len(fields) >= 4 and (
                fields[1] in moved or fields[2] in moved):
            value = number(fields[3])
            for share_a, node_a in [(s, n) for n, s in moved.get(fields[1], [(fields[1], 1.0)])]:
                for share_b, node_b in [(s, n) for n, s in moved.get(fields[2], [(fields[2], 1.0)])]:
                    if node_a == node_b:
                        continue
                    output.append("%s_%s_%s %s %s %.6g" % (fields[0], node_a, node_b, node_a, node_b,
                                                          value * share_a * share_b))
            continue
        output.append(line.rstrip("\n"))
    return output, joined


CARRIED = ("selft",)


def carry(lines, schematic):
    """Lines with the schematic's self-heating switch added to devices of the same name.

    No layer of the layout holds a model switch such as selft, so an extracted device
    whose name and model match a schematic instance takes it from there.
    """
    switches = {}
    for line in schematic:
        fields = line.split()
        if not fields or fields[0][:1] not in "xX":
            continue
        found = [field for field in fields if field.split("=", 1)[0].lower() in CARRIED]
        if found:
            model = next((f for f in fields[1:] if "=" not in f and f.lower().startswith("npn")),
                         None)
            switches[fields[0].lower()] = (model and model.lower(), found)
    output, carried = [], 0
    for line in lines:
        fields = line.split()
        entry = switches.get(fields[0].lower()) if fields else None
        if entry and entry[0] in [field.lower() for field in fields]:
            present = {field.split("=", 1)[0].lower() for field in fields if "=" in field}
            extra = [item for item in entry[1] if item.split("=", 1)[0].lower() not in present]
            if extra:
                line = line.rstrip() + " " + " ".join(extra)
                carried += 1
        output.append(line)
    return output, carried


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="take model switches from this schematic")
    args = parser.parse_args(argv)
    source = Path(args.source)
    if not source.exists():
        print("merge_parallel: missing %s" % source)
        return 2
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print("merge_parallel: continuation lines are not read")
        return 2
    try:
        text, merged, dropped = merge(lines)
        text, joined = merge_series(text)
    except NetlistError as error:
        print("merge_parallel: %s" % error)
        return 2
    if args.schematic:
        schematic = Path(args.schematic)
        if not schematic.exists():
            print("merge_parallel: missing %s" % schematic)
            return 2
        text, carried = carry(text, schematic.read_text().splitlines())
        print("merge_parallel: %d devices take a model switch from %s" % (carried, schematic))
    header = "* generated by layout/merge_parallel.py from %s\n" % source.name
    Path(args.target).write_text(header + "\n".join(text) + "\n")
    print("merge_parallel: %d fingers merged, %d resistor segments joined, %d shorted capacitors"
          " dropped, wrote %s" % (merged, joined, dropped, args.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
