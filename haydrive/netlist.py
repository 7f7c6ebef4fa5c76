"""The cards of a SPICE netlist, and the instances of one subcircuit (noise and detector checks)."""

from pathlib import Path


def cards(path, error):
    """Each card of the netlist at `path` as its lower-case words, '+' continuations joined and
    comment and blank lines dropped. A file that can't be read or isn't text raises `error`."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: can't read the netlist ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: garbled netlist (not text)") from None
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.lower().split() for line in lines]


def subckt(path, name, error):
    """(ports, [(instance, positional words)]) of the first .subckt `name` in the netlist at `path`,
    its subcircuit instances only, in lower case. A missing or truncated .subckt raises `error`."""
    ports, found, inside = None, [], False
    for words in cards(path, error):
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower() and ports is None:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            found.append((words[0], [w for w in words[1:] if "=" not in w]))
    if ports is None:
        raise error(f"{path}: no .subckt {name}")
    if inside:
        raise error(f"{path}: .subckt {name} has no .ends (truncated)")
    return ports, found
