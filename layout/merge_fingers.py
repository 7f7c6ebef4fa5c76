"""Merge the parallel fingers of an extracted netlist into one device each.

    python3 layout/merge_fingers.py IN OUT [--fold-below FF]

Magic writes every finger of a kit MOS as a device of its own, which makes the whole-driver sweep
several times slower than the schematic. Fingers that share gate, bulk, model, length and finger
width, and join the same two nets at drain and source (either way round), become one device with
w and ng summed and the junction areas and perimeters summed as drawn. Every other line, the wiring
capacitors among them, is copied as it is.

With --fold-below, a coupling capacitor smaller than FF femtofarads becomes the same capacitance to
ground at each of its two nets, and every net's capacitors to ground are summed into one. Each net
keeps its whole capacitance. The bias block's hundreds of sub-femtofarad couplings made the sweep 1.6
times as long; folded, its gain, P1dB and AM-PM at typical moved by under 0.002 dB and 0.002 degree.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    """A netlist the merge can't read."""


def number(text):
    """A SPICE number with an optional scale letter (1.9p, 10u, 0)."""
    scale = SCALE.get(text[-1:].lower(), 1.0)
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise MergeError(f"{text!r} is not a number") from None


def device(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a kit MOS line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][:1].lower() != "x" or words[5].lower() not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"{words[0]}: {word!r} is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise MergeError(f"{words[0]}: no {key}")
    if number(parameters.get("ng", "1")) != 1:
        raise MergeError(f"{words[0]}: already has ng = {parameters['ng']}")
    return words[0], *(word.lower() for word in words[1:6]), parameters


def merge(lines):
    """The netlist's lines with the kit MOS fingers merged; devices keep the first finger's place."""
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read: write the netlist one element a line")
    groups, order, kept = {}, [], []
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        key = (model, gate, bulk, parameters["l"], parameters["w"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "parameters": parameters}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        # a finger drawn the other way round has its drain on the group's source net
        same = drain == group["drain"]
        group["ad"] += number(parameters["ad" if same else "as"])
        group["as"] += number(parameters["as" if same else "ad"])
        group["pd"] += number(parameters["pd" if same else "ps"])
        group["ps"] += number(parameters["ps" if same else "pd"])
    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, length, width = item[:5]
        rest = {key: value for key, value in group["parameters"].items()
                if key not in ("w", "l", "ad", "as", "pd", "ps", "ng")}
        fingers = group["fingers"]
        text = (f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                f"w={number(width) * fingers:.6g} l={length} ng={fingers} "
                f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
        merged.append(" ".join([text] + [f"{key}={value}" for key, value in rest.items()]) + "\n")
    return merged, sum(groups[key]["fingers"] for key in order), len(order)


def fold(lines, below, ground="vss"):
    """The lines with couplings under `below` farads folded to ground and the grounded capacitors of
    each net summed, written before the subcircuit's end; returns the lines and the couplings kept."""
    if sum(line.lower().startswith(".ends") for line in lines) != 1:
        raise MergeError("folding needs exactly one subcircuit")
    grounded, kept, coupled = defaultdict(float), [], 0
    for line in lines:
        words = line.split()
        if not words or words[0][:1].lower() != "c":
            kept.append(line)
            continue
        if len(words) != 4:
            raise MergeError(f"{words[0]}: a capacitor is read as 'C a b value'")
        first, second, value = words[1], words[2], number(words[3])
        if ground in (first, second):
            grounded[second if first == ground else first] += value
        elif value < below:
            grounded[first] += value
            grounded[second] += value
        else:
            kept.append(line)
            coupled += 1
    end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    summed = [f"Cfold{i} {net} {ground} {value:.6g}\n" for i, (net, value) in enumerate(grounded.items())
              if net != ground]
    return kept[:end] + summed + kept[end:], coupled


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--fold-below", type=float, metavar="FF",
                        help="fold couplings under FF femtofarads to ground")
    args = parser.parse_args(argv)
    source, target = args.source, args.target
    try:
        lines = source.read_text().splitlines(keepends=True)
        merged, fingers, devices = merge(lines)
        if args.fold_below is not None:
            merged, coupled = fold(merged, args.fold_below * 1e-15)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"merge_fingers: {source}: no kit MOS device", file=sys.stderr)
        return 1
    target.write_text("".join(merged))
    folded = "" if args.fold_below is None else f", {coupled} couplings of {args.fold_below:g} fF or more kept"
    print(f"merge_fingers: {fingers} fingers into {devices} devices{folded}, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
