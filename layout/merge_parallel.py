"""Parallel device merge of an extracted netlist"""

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


def ground_couplings(lines, limit, ground="VSS"):
    """Lines with every capacitor under limit between two nets other than ground split
    into one capacitor of the same value from each net to ground.

    Returns the lines and the number of capacitors split.
    """
    output, split = [], 0
    for line in lines:
        fields = line.split()
        if (fields and fields[0][:1] in "cC" and len(fields) >= 4
                and ground not in fields[1:3] and number(fields[3]) < limit):
            for side, node in (("a", fields[1]), ("b", fields[2])):
                output.append("%s%s %s %s %s" % (fields[0], side, node, ground, fields[3]))
            split += 1
            continue
        output.append(line)
    return output, split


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
    parser.add_argument("--ground-below", type=float, metavar="FARAD",
                        help="split coupling capacitors under this value to ground")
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
    except NetlistError as error:
        print("merge_parallel: %s" % error)
        return 2
    if args.ground_below:
        text, split = ground_couplings(text, args.ground_below)
        print("merge_parallel: %d coupling capacitors under %g F split to ground"
              % (split, args.ground_below))
    if args.schematic:
        schematic = Path(args.schematic)
        if not schematic.exists():
            print("merge_parallel: missing %s" % schematic)
            return 2
        text, carried = carry(text, schematic.read_text().splitlines())
        print("merge_parallel: %d devices take a model switch from %s" % (carried, schematic))
    header = "* generated by layout/merge_parallel.py from %s\n" % source.name
    Path(args.target).write_text(header + "\n".join(text) + "\n")
    print("merge_parallel: %d fingers merged, %d shorted capacitors dropped, wrote %s"
          % (merged, dropped, args.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
