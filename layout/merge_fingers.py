"""Merge the parallel fingers of an extracted netlist into one device each.

    python3 layout/merge_fingers.py IN OUT

Magic writes every finger of a kit MOS as a device of its own, which makes the whole-driver sweep
several times slower than the schematic. Fingers that share gate, bulk, model, length and finger
width, and join the same two nets at drain and source (either way round), become one device with
w and ng summed and the junction areas and perimeters summed as drawn. Every other line, the wiring
capacitors among them, is copied as it is.
"""
import sys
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 layout/merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines = source.read_text().splitlines(keepends=True)
        merged, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"merge_fingers: {source}: no kit MOS device", file=sys.stderr)
        return 1
    target.write_text("".join(merged))
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
