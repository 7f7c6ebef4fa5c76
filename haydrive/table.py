"""Gain, output P1dB, AM-PM and HD2 of both ranges, from the sweep runs of a `signoff sim` folder.

The phase budget follows when the sweeps printed one: each stage's phase change from -20 dBm output,
at P1dB - 3 dB and at the step of peak drift, in both ranges. Segment B's branch terms are given in
RANGE=hi only, since in RANGE=lo B's gates sit at vss and its terms are phases of a residue.

    python3 -m haydrive.table OUT [--corner typ] [--bench sweep]

The bench is the sweep bench or one that prints the same figures, such as make typ's sweep_typ.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

# column heading, the sweep's printed figure, decimals
COLUMNS = (
    ("gain (dB)", "gain_db", 2),
    ("output P1dB (dBm)", "op1db_dbm", 2),
    ("AM-PM (deg)", "ampm_deg", 2),
    ("HD2 (dBc)", "hd2_dbc", 1),
)
RANGES = (("RANGE=hi", 1.0), ("RANGE=lo", 0.0))
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class TableError(ValueError):
    """A run folder that can't give the table: the message says why."""


def runs(values_csv, corner):
    """{range_hi value: run folder name} of the places where values.csv has rows at this corner.

    A place such as "typ range_hi=1.0" is run in the folder typ_range_hi_1.0.
    """
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{values_csv}: can't read it ({error.strerror}); run signoff sim first") from None
    if not rows or "where" not in rows[0]:
        raise TableError(f"{values_csv}: no rows with a 'where' column")
    found = {}
    for row in rows:
        words = (row["where"] or "").split()
        if len(words) == 2 and words[0] == corner and words[1].startswith("range_hi="):
            try:
                range_hi = float(words[1].split("=", 1)[1])
            except ValueError:
                continue
            found[range_hi] = "_".join([corner] + words[1].split("="))
    return found


def figures(log):
    """{name: value} of the `name = number` lines of a sweep run's post-processor log."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{log}: can't read it ({error.strerror})") from None
    found = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if match:
            found[match[1]] = match[2]
    return found


def value(found, name, log):
    if name not in found:
        raise TableError(f"{log}: no '{name} = ...' line (did the sweep fail?)")
    try:
        number = float(found[name])
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise TableError(f"{log}: {name} = {found[name]} is not a number")
    return number


def table(out, corner="typ", bench="sweep"):
    """The table's lines, for the runs of the bench under OUT at this corner."""
    out = Path(out)
    folders = runs(out / "spec" / "values.csv", corner)
    lines = ["| " + " | ".join([corner] + [heading for heading, _, _ in COLUMNS]) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    logs = {}
    for label, range_hi in RANGES:
        if range_hi not in folders:
            raise TableError(f"{out / 'spec' / 'values.csv'}: no row at {corner} range_hi={range_hi:g} "
                             f"({label}): did its sweep run?")
        log = out / "spec" / bench / folders[range_hi] / "post.log"
        found = figures(log)
        cells = [f"{value(found, name, log):.{decimals}f}" for _, name, decimals in COLUMNS]
        logs[label] = found if range_hi else {name: text for name, text in found.items() if not segment_b(name)}
        lines.append("| " + " | ".join([label] + cells) + " |")
    return lines + budget(logs)


def segment_b(name):
    """Whether a printed figure is a term of segment B's branch (budget_x_b_deg, budget_x_b_peak_deg)."""
    match = re.fullmatch(r"budget_(\w+?)(_peak)?_deg", name)
    return bool(match) and match[1].endswith("_b")


def budget(logs):
    """The phase budget's lines from {range label: figures}, or none when no log holds a budget."""
    terms = []
    for found in logs.values():
        terms += [name[len("budget_"):-len("_deg")] for name in found
                  if name.startswith("budget_") and name.endswith("_deg") and not name.endswith("_peak_deg")
                  and name[len("budget_"):-len("_deg")] not in terms]
    if not terms:
        return []
    headings = [f"{label}{where}" for label in logs for where in (", P1dB - 3 dB", ", peak drift")]
    lines = ["", "| phase budget (deg) | " + " | ".join(headings) + " |", "|---" * (len(headings) + 1) + "|"]
    rows = [(term, f"budget_{term}") for term in terms] + [("sum (signed AM-PM)", "ampm_signed")]
    for label, stem in rows:
        cells = []
        for found in logs.values():
            for suffix in ("_deg", "_peak_deg"):
                text = found.get(stem + suffix)
                # rounded first, so that -0.0001 shows as 0.000
                cells.append("-" if text is None else f"{round(float(text), 3) + 0.0:.3f}")
        lines.append("| " + " | ".join([label] + cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.table", description=__doc__.split("\n\n")[0])
    parser.add_argument("out", help="the --out folder of signoff sim (holds spec/values.csv)")
    parser.add_argument("--corner", default="typ", help="corner of the sweep runs")
    parser.add_argument("--bench", default="sweep", help="the bench whose runs are read")
    args = parser.parse_args(argv)
    try:
        lines = table(args.out, args.corner, args.bench)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
