"""The cards of a SPICE netlist, read for the instances of one subcircuit (noise and detector checks)."""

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
