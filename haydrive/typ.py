"""The sweep of `make typ`: the sweep bench stopped after the drive step given, and its rows.

    python3 -m haydrive.typ DIR --last-dbm DBM

DIR receives typ.toml, a configuration that includes signoff/haydrive.toml and adds the bench
sweep_typ, and that bench's deck (sweep.sp with sweep_drive.inc). The deck is benches/sweep.sp with
benches/sweep_drive.inc stopped at the end of the DBM step (haydrive.model.sweep_drive) and without
the whole sweep's device peaks. The bench runs the first command of the sweep bench's post line, the
extractor, without its --peak options, since those need a step 6 dB past the input P1dB; the EVM
estimate that follows it needs the whole sweep's top steps and is left out too. Every row of the sweep bench on a figure
that the short sweep still gives (gain, output P1dB, AM-PM, HD2) is repeated on sweep_typ.
"""
import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from haydrive import model

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/haydrive.toml"
BENCH = "sweep_typ"
FIGURES = ("gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc")
PEAK_OPTION = re.compile(r"\s+--peak\s+\S+")


class TypError(RuntimeError):
    """A deck or configuration that can't be written: the message says why."""


def drive(last_dbm):
    """(text, stop): benches/sweep_drive.inc stopped at the end of its last_dbm step, with the
    control lines after the raw file's write, which read peaks over the whole sweep, left out."""
    try:
        text, stop = model.sweep_drive(last_dbm)
    except model.ModelError as error:
        raise TypError(str(error)) from None
    lines = text.splitlines()
    writes = [k for k, line in enumerate(lines) if line.startswith("write sweep.raw")]
    ends = [k for k, line in enumerate(lines) if line.strip() == ".endc"]
    if len(writes) != 1 or len(ends) != 1 or ends[0] < writes[0]:
        raise TypError("benches/sweep_drive.inc: no single 'write sweep.raw' line before a single .endc")
    dropped = lines[writes[0] + 1:ends[0]]
    for line in dropped:
        if line.strip() and not line.startswith(("*", "let ", "echo ")):
            raise TypError(f"benches/sweep_drive.inc: {line!r} after the raw file's write is not a peak read-out")
    head = [f"* benches/sweep_drive.inc stopped at {stop * 1e9:g} ns, after its {last_dbm:g} dBm step,",
            "* without the whole sweep's device peaks"]
    return "\n".join(head + lines[:writes[0] + 1] + lines[ends[0]:]) + "\n", stop


def deck(folder):
    """benches/sweep.sp with its includes pointed from `folder`, the drive's at the local copy."""
    text = (ROOT / "benches" / "sweep.sp").read_text()
    lines, drives = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] == "sweep_drive.inc":
                drives += 1
            else:
                line = f".include {os.path.relpath(ROOT / 'benches' / words[1], folder)}"
        lines.append(line)
    if drives != 1:
        raise TypError("benches/sweep.sp: no single '.include sweep_drive.inc'")
    lines[0] = "* sweep_typ: the sweep bench up to the end of the drive step given, without device peaks"
    return "\n".join(lines) + "\n"


def load(path):
    """The configuration at path (from the project's root), with its includes: (benches, rows)."""
    data = tomllib.loads((ROOT / path).read_text())
    benches, rows = [], []
    if "include" in data:
        benches, rows = load(data["include"])
    return benches + data.get("bench", []), rows + data.get("spec", [])


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypError(f"{CONFIG}: can't write the value {value!r}")


def configuration(folder, stop, last_dbm):
    """typ.toml: the project's configuration, the bench sweep_typ and its rows."""
    benches, rows = load(CONFIG)
    sweep = [bench for bench in benches if bench["name"] == "sweep"]
    if len(sweep) != 1 or "post" not in sweep[0]:
        raise TypError(f"{CONFIG}: no single sweep bench with a post line")
    extractor = sweep[0]["post"].split(" && ")[0]
    if not extractor.startswith("python3 -m haydrive.ampm "):
        raise TypError(f"{CONFIG}: the sweep bench's post line does not start with haydrive.ampm")
    post = PEAK_OPTION.sub("", extractor)
    if "--peak" in post:
        raise TypError(f"{CONFIG}: the sweep bench's --peak options could not all be left out")
    where = f"make typ's sweep, stopped at {stop * 1e9:g} ns after its {last_dbm:g} dBm step"
    bench = {"name": BENCH, "deck": os.path.relpath(Path(folder) / "sweep.sp", ROOT), "post": post}
    if "minutes" in sweep[0]:
        bench["minutes"] = sweep[0]["minutes"]
    out = [f"include = {toml_value(CONFIG)}", "", "[[bench]]"]
    out += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    kept = 0
    for row in rows:
        source, _, name = row.get("figure", "").partition(".")
        if source != "sweep" or name not in FIGURES:
            continue
        copy = dict(row, name=f"{row['name']}.{BENCH}", figure=f"{BENCH}.{name}",
                    about=f"{row.get('about', row['name'])} ({where})")
        out += ["", "[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in copy.items()]
        kept += 1
    if not kept:
        raise TypError(f"{CONFIG}: no row on the sweep bench's {', '.join(FIGURES)}")
    return "\n".join(out) + "\n"


def write(folder, last_dbm):
    """Writes typ.toml, sweep.sp and sweep_drive.inc into folder; gives the stop time in seconds."""
    folder = Path(folder).resolve()
    text, stop = drive(last_dbm)
    files = {"sweep_drive.inc": text, "sweep.sp": deck(folder),
             "typ.toml": configuration(folder, stop, last_dbm)}
    folder.mkdir(parents=True, exist_ok=True)
    for name, body in files.items():
        (folder / name).write_text(body)
    return stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.typ", description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="where typ.toml and the deck go (under build/)")
    parser.add_argument("--last-dbm", type=float, required=True,
                        help="available power of the last drive step kept, in dBm")
    args = parser.parse_args(argv)
    try:
        stop = write(args.folder, args.last_dbm)
    except TypError as error:
        print(f"typ: {error}", file=sys.stderr)
        return 1
    print(f"{args.folder}: the sweep bench stopped at {stop * 1e9:g} ns, after its {args.last_dbm:g} dBm step")
    return 0


if __name__ == "__main__":
    sys.exit(main())
