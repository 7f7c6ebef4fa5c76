"""The summed run time of the benches of signoff's runs, in core-seconds.

    python3 -m haydrive.benchtime FOLDER

signoff gives every run of a bench a folder of its own, with the command line it ran
(run.log.cmd, or command.log.cmd for a command bench) written as the run starts and the log
(run.log, command.log) last written as it ends, its post command included. A run is one ngspice
process on one thread (or one command that runs its simulations one after another), so the time
between the two files is its core-seconds. FOLDER is searched to any depth, so a planted fault's
runs in its copy are counted too. It prints each configuration's sum and its largest benches, then
bench_core_s, the whole sum. A command line with no log beside it, or no run at all, fails.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

STARTS = {"run.log.cmd": "run.log", "command.log.cmd": "command.log"}


class BenchTimeError(RuntimeError):
    pass


def runs(folder):
    """[(path of the run folder, seconds)] for every bench run under folder."""
    found = []
    for name, log in STARTS.items():
        for start in sorted(Path(folder).rglob(name)):
            end = start.with_name(log)
            if not end.is_file():
                raise BenchTimeError(f"{start}: no {log} beside it, so the run never ended")
            found.append((start.parent, max(0.0, end.stat().st_mtime - start.stat().st_mtime)))
    return found


def bench_of(run, folder):
    """(configuration, bench) of a run folder: build/signoff/CONFIG/.../spec/BENCH/POINT, and a
    fault's runs under CONFIG/faults/FAULT/... are booked as that fault's."""
    parts = run.relative_to(folder).parts
    config = parts[0]
    if "faults" in parts:
        return config, "fault " + parts[parts.index("faults") + 1]
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return config, parts[parts.index("spec") + 1]
    return config, "/".join(parts[1:-1]) or parts[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.folder.is_dir():
            raise BenchTimeError(f"{args.folder}: no such folder")
        found = runs(args.folder)
        if not found:
            raise BenchTimeError(f"{args.folder}: no bench run under it")
    except BenchTimeError as err:
        print(f"benchtime: {err}", file=sys.stderr)
        return 1
    totals = defaultdict(lambda: defaultdict(float))
    for run, seconds in found:
        config, bench = bench_of(run, args.folder)
        totals[config][bench] += seconds
    for config, benches in sorted(totals.items()):
        ranked = sorted(benches.items(), key=lambda item: -item[1])
        print(f"{config}: {sum(benches.values()):.0f} core-s ("
              + ", ".join(f"{bench} {seconds:.0f}" for bench, seconds in ranked) + ")")
    print(f"bench_core_s = {sum(seconds for _, seconds in found):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
