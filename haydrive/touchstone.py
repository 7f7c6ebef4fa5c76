"""Touchstone v1 views (.s3p) of the sparam bench's runs, one file per corner and range.

    python3 -m haydrive.touchstone RUN OUT

RUN is the --out folder of a `signoff sim` or `signoff run` of the sparam bench. Every run folder
under RUN/spec/sparam gives OUT/haydrive_<folder>_hi.s3p and OUT/haydrive_<folder>_lo.s3p. Each holds
the single-ended three-port matrix (ports inp, inn, out, 50 ohm each) of the 2.0-3.0 GHz and
0.1-10 GHz sweeps merged into one grid.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

PORTS = ("inp", "inn", "out")
VECTORS = [f"s_{i}_{k}" for i in (1, 2, 3) for k in (1, 2, 3)]
# the deck's loop value of range_on, and the range's name in the view's file name
RANGES = (("1", "hi"), ("0", "lo"))
SWEEP = re.compile(r"\s*sp\s+(lin|dec)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
WRITE = re.compile(r"\s*wrdata\s+(sparam3_\w+)_\{\$r\}\.dat\s+(.*)$", re.I)


class TouchstoneError(ValueError):
    """A run folder that can't give its views: the message says why."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TouchstoneError(f"{where}: {text!r} is not a number")
    return value


def grid(kind, points, start, stop, where):
    """The frequencies of an ngspice `sp lin|dec POINTS START STOP`."""
    points, start, stop = (number(text, where) for text in (points, start, stop))
    if points < 1 or points != int(points) or not 0 < start < stop:
        raise TouchstoneError(f"{where}: sp {kind} {points:g} {start:g} {stop:g} is not a sweep")
    if kind.lower() == "lin":
        return np.linspace(start, stop, int(points))
    count = int(math.floor(points * math.log10(stop / start) * (1 + 1e-12))) + 1
    return start * 10 ** (np.arange(count) / points)


def sweeps(deck):
    """{file stem: frequencies} of the sparam3 files that the run's deck writes, each after its sp."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise TouchstoneError(f"{deck}: can't read it ({error.strerror})") from None
    found, last = {}, None
    for line_number, line in enumerate(lines, 1):
        where = f"{deck}:{line_number}"
        match = SWEEP.match(line)
        if match:
            last = grid(*match.groups(), where)
            continue
        match = WRITE.match(line)
        if match:
            if last is None:
                raise TouchstoneError(f"{where}: {match[1]} is written before any sp analysis")
            if match[2].split() != VECTORS:
                raise TouchstoneError(f"{where}: {match[1]} does not hold {' '.join(VECTORS)} in that order")
            found[match[1]] = last
    if not found:
        raise TouchstoneError(f"{deck}: writes no sparam3 file (is this the sparam bench?)")
    return found


def matrix(path, frequencies):
    """(frequencies, S of shape (points, 3, 3), the rows' words) from a wrdata file of the nine
    complex s_i_k. The words are written out as they stand, so that a view keeps ngspice's digits."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TouchstoneError(f"{path}: can't read it ({error.strerror})") from None
    heading = ["frequency"] + [name for name in VECTORS for _ in ("real", "imaginary")]
    if not lines or lines[0].split() != heading:
        raise TouchstoneError(f"{path}: the first line is not 'frequency' and each s_i_k twice, in order")
    rows, texts = [], []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(heading):
            raise TouchstoneError(f"{path}:{line_number}: {len(words)} columns, not {len(heading)}")
        rows.append([number(word, f"{path}:{line_number}") for word in words])
        texts.append(words)
    if len(rows) != len(frequencies):
        raise TouchstoneError(f"{path}: {len(rows)} points, where its sweep has {len(frequencies)}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], frequencies, rtol=1e-9, atol=0):
        raise TouchstoneError(f"{path}: the frequencies are not those of its sweep")
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 3, 3)
    return data[:, 0], s, texts


def merged(folder, loop_value):
    """One range's sweeps of a run folder, on one ascending grid."""
    parts = [matrix(folder / f"{stem}_{loop_value}.dat", frequencies)
             for stem, frequencies in sweeps(folder / "run.sp").items()]
    frequencies = np.concatenate([f for f, _, _ in parts])
    s = np.concatenate([s for _, s, _ in parts])
    texts = [words for _, _, part in parts for words in part]
    order = np.argsort(frequencies, kind="stable")
    frequencies, s, texts = frequencies[order], s[order], [texts[k] for k in order]
    if np.any(np.diff(frequencies) <= 1e-9 * frequencies[1:]):
        raise TouchstoneError(f"{folder}: two sweeps share a frequency")
    return frequencies, s, texts


def title(folder):
    """The run deck's title line (corner, supply and temperature), without its '*'."""
    try:
        first = (folder / "run.sp").read_text().splitlines()[:1]
    except OSError as error:
        raise TouchstoneError(f"{folder / 'run.sp'}: can't read it ({error.strerror})") from None
    return first[0].lstrip("* ").strip() if first else ""


def text(texts, comments):
    """The .s3p file of the rows' words (frequency, then real and imaginary of s11, s12 ... s33)."""
    lines = [f"! {line}" for line in comments]
    lines += ["! port order: " + ", ".join(f"{k} {name}" for k, name in enumerate(PORTS, 1)), "# Hz S RI R 50"]
    width = max(len(word) for words in texts for word in words)
    for words in texts:
        # one matrix row a line, the first after the frequency
        cells = [word.rjust(width) for word in words]
        for i in range(3):
            lines.append(" ".join([cells[0] if i == 0 else " " * width] + cells[1 + 6 * i:7 + 6 * i]))
    return "\n".join(lines) + "\n"


def write(run, out):
    """Writes every view of RUN into OUT; gives the paths written."""
    run, out = Path(run), Path(out)
    bench = run / "spec" / "sparam"
    folders = sorted(path for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []
    if not folders:
        raise TouchstoneError(f"{bench}: no run folder (run signoff sim CONFIG sparam --out {run} first)")
    views = {}
    for folder in folders:
        for loop_value, label in RANGES:
            _, _, texts = merged(folder, loop_value)
            files = ", ".join(f"{stem}_{loop_value}.dat" for stem in sweeps(folder / "run.sp"))
            comments = [f"haydrive, RANGE={label}: single-ended S-parameters of the whole driver",
                        f"corner {folder.name} ({title(folder)})",
                        f"written by python3 -m haydrive.touchstone from the sparam run {folder}",
                        f"({files})"]
            views[out / f"haydrive_{folder.name}_{label}.s3p"] = text(texts, comments)
    out.mkdir(parents=True, exist_ok=True)
    for path, body in views.items():
        path.write_text(body)
    return list(views)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.touchstone", description=__doc__.split("\n\n")[0])
    parser.add_argument("run", help="the --out folder of signoff sim (holds spec/sparam/CORNER)")
    parser.add_argument("out", help="where the .s3p files go (under build/)")
    args = parser.parse_args(argv)
    try:
        paths = write(args.run, args.out)
    except TouchstoneError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print("\n".join(str(path) for path in paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
