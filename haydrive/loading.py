"""The output detector's loading of the driver: gain, AM-PM and S22 with hd_detect on out and without it.

    python3 -m haydrive.loading write FOLDER
    python3 -m haydrive.loading compare FOLDER [--corner typ,slow_cold]

write puts under FOLDER a copy of the top with the detector taken out (det and detref each held by
1 Mohm to vss), the sparam and sweep decks on that copy, and a configuration whose benches run the
sweep's gain and AM-PM extractor alone on both tops. compare reads the runs of make detect-loading
and prints each figure with the detector, without it, and the change.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INSTANCE = re.compile(r"^xdet\s.*hd_detect\s*$", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
# printed name, bench with the detector, bench without it, heading, decimals
ROWS = (
    ("gain_{range}_db", "sparam", "sparam_bare", "small-signal gain at 2.44 GHz (dB)", 4),
    ("s22_{range}_db", "sparam", "sparam_bare", "worst S22 over 2.40-2.50 GHz (dB)", 3),
    ("gain_db", "sweep_ampm", "sweep_bare", "sweep gain at -20 dBm out (dB)", 4),
    ("ampm_deg", "sweep_ampm", "sweep_bare", "AM-PM to P1dB - 3 dB (deg)", 4),
)


class LoadingError(ValueError):
    """A top, deck or run folder that the study can't use: the message says why."""


def bare_top(text, cells):
    """cells/haydrive.sp without its detector, its includes made absolute."""
    if len(INSTANCE.findall(text)) != 1:
        raise LoadingError("cells/haydrive.sp: no single xdet ... hd_detect line")
    text = INSTANCE.sub("rdet   det vss 1meg\nrdetref detref vss 1meg", text)
    return re.sub(r"^\.include (\S+)$", lambda m: f".include {cells / m[1]}", text, flags=re.M)


def sweep_post():
    """The sweep bench's gain, AM-PM and peak extractor, without the EVM and detector commands after it."""
    config = tomllib.loads((ROOT / "signoff" / "haydrive.toml").read_text())
    for bench in config["bench"]:
        if bench["name"] == "sweep":
            return bench["post"].split(" && ")[0]
    raise LoadingError("signoff/haydrive.toml: no sweep bench")


def write(folder):
    folder = Path(folder).resolve()
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    top = (ROOT / "cells" / "haydrive.sp").read_text()
    (folder / "cells" / "haydrive.sp").write_text(bare_top(top, ROOT / "cells"))
    for name in ("sparam.sp", "sweep.sp"):
        (folder / "benches" / name).write_text((ROOT / "benches" / name).read_text())
    drive = (ROOT / "benches" / "sweep_drive.inc").read_text()
    (folder / "benches" / "sweep_drive.inc").write_text(drive.replace(" v(det) v(detref)", ""))
    post = sweep_post()
    bare = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    lines = ['include = "signoff/haydrive.toml"']
    for name, deck in (("sweep_ampm", "benches/sweep.sp"), ("sweep_bare", f"{bare}/benches/sweep.sp")):
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f'post = "{post}"', "minutes = 40"]
    lines += ["[[bench]]", 'name = "sparam_bare"', f'deck = "{bare}/benches/sparam.sp"']
    (folder / "loading.toml").write_text("\n".join(lines) + "\n")


def figures(folder):
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            found.update({name: float(value) for name, value in FIGURE.findall(path.read_text())
                          if re.fullmatch(r"[-+0-9.eE]+", value)})
    return found


def place(run, bench, corner, range_hi):
    """Figures of one run: the sparam benches run both ranges at once, the sweeps one a folder."""
    base = Path(run) / "spec" / bench
    if bench.startswith("sparam"):
        folders = [base / corner]
    else:
        folders = sorted(base.glob(f"{corner}_range_hi_{range_hi}*"))
    if len(folders) != 1 or not folders[0].is_dir():
        raise LoadingError(f"{base}: no single run for {corner} range_hi={range_hi}")
    return figures(folders[0])


def compare(folder, corners):
    folder = Path(folder)
    print("| corner | range | figure | with hd_detect | without | change |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        for label, range_hi in (("hi", 1), ("lo", 0)):
            for name, with_bench, bare_bench, heading, decimals in ROWS:
                key = name.format(range=label)
                values = []
                for bench in (with_bench, bare_bench):
                    run = "sparam" if bench.startswith("sparam") else "sweep"
                    found = place(folder / run, bench, corner, range_hi)
                    if key not in found:
                        raise LoadingError(f"{folder / run}: {bench} at {corner} range_hi={range_hi} "
                                           f"printed no {key}")
                    values.append(found[key])
                change = values[0] - values[1]
                print(f"| {corner} | RANGE={label} | {heading} | {values[0]:.{decimals}f} | "
                      f"{values[1]:.{decimals}f} | {change:+.{decimals}f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.loading", description=__doc__.partition("\n\n")[0])
    parser.add_argument("action", choices=("write", "compare"))
    parser.add_argument("folder")
    parser.add_argument("--corner", default="typ,slow_cold")
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            write(args.folder)
        else:
            compare(args.folder, args.corner.split(","))
    except (LoadingError, OSError) as error:
        print(f"loading: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
