"""Noise figure and output noise density of the driver, from the `noise` bench.

    python3 -m haydrive.noise [SUFFIX=]RAW ... [--cells CELLS --block PATH=SUBCKT ...] [--log LOG]

Each RAW is the noise1 plot of one noise analysis, written with the per-device contributions
(pts_per_summary 1) and the deck's ac gain `gain` (|v(out)| for a 1 V source) at the same points.
The source resistors and the load are noiseless, so inoise_spectrum is the driver's own noise
referred to the source EMF, and the noise figure is 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K.
The output density is the power into the load with the source at T0 added, F k T0 G. Errors exit
non-zero with one line on stderr.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from haydrive import netlist, rawfile

BOLTZMANN = 1.380649e-23
T0 = 290.0
FREQUENCIES = (2.40e9, 2.44e9, 2.50e9)
F0 = 2.44e9
MATCH_HZ = 1e3         # a figure's frequency must be one of the analysis points, to this
GAIN_AGREE = 1e-3      # onoise / inoise must equal the ac gain to this share
# A device makes noise when its share of the output noise power at f0 is at least this (-90 dB). The
# quietest block's loudest device of a kind (an output detector MOS, seen only through its tap) sits
# at -54 to -63 dB over the corners and ranges, while a source switched off in its model gives
# exactly zero.
NOISY_SHARE = 1e-9
KINDS = {"rppd": re.compile(r"rppd$"), "MOS": re.compile(r"sg13_(lv|hv)_[np]mos$")}


class NoiseError(ValueError):
    """A noise run that can't give the figures: the message says why."""


def spectra(path):
    """{name: array} of the noise spectral density plot in a raw file, frequency first."""
    plots = [p for p in rawfile.read_plots(path) if p["plotname"].lower().startswith("noise spectral density")]
    if not plots:
        raise NoiseError(f"{path}: no noise spectral density plot in the file")
    vectors = plots[-1]["vectors"]
    if next(iter(vectors)) != "frequency":
        raise NoiseError(f"{path}: the noise plot's first vector is not frequency")
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no {name} in the noise plot")
    if not {"gain", "v(gain)"} & set(vectors):
        raise NoiseError(f"{path}: no ac gain vector (gain) in the noise plot")
    return vectors


def index_of(frequency, f, path):
    i = int(np.argmin(np.abs(frequency - f)))
    if abs(frequency[i] - f) > MATCH_HZ:
        raise NoiseError(f"{path}: no analysis point at {f / 1e9:.4g} GHz")
    return i


def figures(vectors, rsource=100.0, rload=50.0, tag="", frequencies=FREQUENCIES, f0=F0, path="raw file"):
    """{nf_<GHz><tag>_db for each frequency, nf_band<tag>_db (the largest over every analysis point
    from the first frequency to the last), then onoise<tag>_dbm_hz and gain<tag>_db at f0}."""
    frequency = vectors["frequency"]
    inoise, onoise = vectors["inoise_spectrum"], vectors["onoise_spectrum"]
    gain = vectors.get("v(gain)", vectors.get("gain"))
    if np.any(gain <= 0):
        raise NoiseError(f"{path}: the ac gain is zero: nothing reaches the output")
    if np.any(inoise < 0) or np.any(onoise < 0):
        raise NoiseError(f"{path}: negative noise density")
    # the noise analysis must be referred to the source that the ac run drives
    noisy = inoise > 0
    if np.any(np.abs(onoise[noisy] / inoise[noisy] / gain[noisy] - 1) > GAIN_AGREE):
        raise NoiseError(f"{path}: onoise / inoise differs from the ac gain: inoise is referred to another source")
    source = 4 * BOLTZMANN * T0 * rsource
    result = {}
    for f in frequencies:
        i = index_of(frequency, f, path)
        result[f"nf_{f / 1e9:.2f}".replace(".", "p") + f"{tag}_db"] = 10 * math.log10(1 + inoise[i] ** 2 / source)
    band = (frequency >= frequencies[0] - MATCH_HZ) & (frequency <= frequencies[-1] + MATCH_HZ)
    result[f"nf_band{tag}_db"] = 10 * math.log10(1 + inoise[band].max() ** 2 / source)
    i = index_of(frequency, f0, path)
    total = onoise[i] ** 2 + source * gain[i] ** 2
    result[f"onoise{tag}_dbm_hz"] = 10 * math.log10(total / rload / 1e-3)
    # transducer gain: |v(out)|^2 / RL over the available |E|^2 / (4 Rs)
    result[f"gain{tag}_db"] = 10 * math.log10(gain[i] ** 2 * 4 * rsource / rload)
    return result


def instances(path, subckt):
    """{instance name: subcircuit or model} of one .subckt in a netlist, names in lower case."""
    found = {}
    for name, names in netlist.subckt(path, subckt, NoiseError)[1]:
        if len(names) < 2:
            raise NoiseError(f"{path}: garbled instance line {' '.join([name, *names])[:40]!r}")
        found[name] = names[-1]
    return found


def device_noise(vectors, block, instance, path):
    """Output noise density of one instance's device (the total, not its separate sources)."""
    pattern = re.compile(r"onoise_[a-z]+\." + re.escape(f"{block}.{instance}.") + r"([^.]+)")
    matches = {m.group(1): vector for m, vector in
               ((pattern.fullmatch(name), vector) for name, vector in vectors.items()) if m}
    if not matches:
        return None
    device = min(matches, key=len)
    if any(name != device and not name.startswith(device + "_") for name in matches):
        raise NoiseError(f"{path}: {block}.{instance} holds more than one noisy device")
    return matches[device]


def silent_check(vectors, netlist, blocks, f0=F0, path="raw file"):
    """Rows (block, subckt, kind, noisy count, count, loudest share, loudest instance), one a block and
    kind, each of which must show a device making noise."""
    i = index_of(vectors["frequency"], f0, path)
    total = vectors["onoise_spectrum"][i] ** 2
    if total <= 0:
        raise NoiseError(f"{path}: no output noise at {f0 / 1e9:.4g} GHz")
    rows = []
    for block, subckt in blocks:
        members = instances(netlist, subckt)
        for kind, pattern in KINDS.items():
            chosen = [name for name, model in members.items() if pattern.search(model)]
            if not chosen:
                raise NoiseError(f"{netlist}: {subckt} has no {kind} instance")
            shares = {}
            for name in chosen:
                density = device_noise(vectors, block, name, path)
                if density is None:
                    raise NoiseError(f"{path}: no noise summary for {block}.{name} ({kind}): "
                                     "was the analysis run with pts_per_summary?")
                shares[name] = density[i] ** 2 / total
            loudest = max(shares, key=shares.get)
            noisy = sum(share >= NOISY_SHARE for share in shares.values())
            rows.append((block, subckt, kind, noisy, len(shares), shares[loudest], loudest))
    return rows


def solver_check(log):
    """The run's log must show every analysis on Sparse, since KLU breaks .noise."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"{log}: can't read the run's log ({error.strerror})") from None
    solvers = re.findall(r"Using (\S+).* as Direct Linear Solver", text)
    if not solvers:
        raise NoiseError(f"{log}: no analysis reports its linear solver")
    other = sorted({s for s in solvers if s.upper() != "SPARSE"})
    if other:
        raise NoiseError(f"{log}: an analysis ran on {other[0]}, which breaks .noise: set .option sparse")


def _named(text):
    suffix, equal, path = text.partition("=")
    if not equal:
        return "", text
    if not suffix.isidentifier() or not path:
        raise NoiseError(f"raw {text!r} is not [SUFFIX=]PATH")
    return suffix, path


def main(argv=None):
    summary, _, details = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.noise", description=summary,
                                     epilog=details.partition("\n\n")[2],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("raw", nargs="+", metavar="[SUFFIX=]RAW",
                        help="noise plot of one analysis; SUFFIX ends its figures' names (nf_2p44_SUFFIX_db)")
    parser.add_argument("--rsource", type=float, default=100.0, help="source resistance in ohms")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance in ohms")
    parser.add_argument("--cells", help="netlist of the run (cells.spice), for the silent-source check")
    parser.add_argument("--block", action="append", default=[], metavar="PATH=SUBCKT",
                        help="an instance path and its subcircuit, each of whose rppd and MOS must make noise")
    parser.add_argument("--log", help="the run's log, which must show the Sparse solver")
    args = parser.parse_args(argv)
    if args.rsource <= 0 or args.rload <= 0:
        parser.error("--rsource and --rload must be positive")
    if bool(args.cells) != bool(args.block):
        parser.error("--cells and --block go together")
    try:
        runs = [_named(text) for text in args.raw]
        suffixes = [s for s, _ in runs]
        if len(set(suffixes)) < len(suffixes) or (len(runs) > 1 and not all(suffixes)):
            raise NoiseError("several raw files need a suffix each, all different")
        blocks = []
        for text in args.block:
            block, _, subckt = text.partition("=")
            if not block or not subckt:
                raise NoiseError(f"block {text!r} is not PATH=SUBCKT")
            blocks.append((block.lower(), subckt))
        if args.log:
            solver_check(args.log)
        results, silent = {}, 0
        for suffix, path in runs:
            vectors = spectra(path)
            tag = f"_{suffix}" if suffix else ""
            results.update(figures(vectors, args.rsource, args.rload, tag, path=path))
            if blocks:
                rows = silent_check(vectors, args.cells, blocks, path=path)
                print(f"noise sources at {F0 / 1e9:g} GHz{' (' + suffix + ')' if suffix else ''}: "
                      "block, kind, devices making noise of all, loudest share of the output noise")
                for block, subckt, kind, noisy, count, share, loudest in rows:
                    print(f"  {subckt:9s} {block:11s} {kind:5s} {noisy:3d} of {count:3d}  "
                          f"{10 * math.log10(share) if share > 0 else -math.inf:7.2f} dB ({loudest})")
                quiet = [r for r in rows if r[3] == 0]
                results[f"noise_silent{tag}"] = len(quiet)
                silent += len(quiet)
    except (rawfile.RawFileError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if silent:
        print(f"noise: {silent} block and kind pairs make no noise (see the table above)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
