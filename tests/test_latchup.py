"""Latch-up rule LU.b of the SG13G2 Layout Rules (section 7.2.2, Additional Rules for Substrate and NWell
Ties) on each drawn block: no part of an n+ active outside an n-well lies more than 20 um from a p+
substrate tie.

The kit's DRC deck, which the sign-off command runs, flags an n+ active under LU.b only when no part of
it comes within 20 um of a tie, so a long diffusion with one end near a tie passes there. This check
measures every part: it grows the ties by 20 um with round corners and keeps what of the n+ active lies
outside. Layers as the kit's deck derives them: n+ active is Activ outside pSD and nSD:block, a tie is
Activ inside pSD, and both lie outside NWell and PWell:block (the deck's digital-substrate gap is not
read; no block draws that layer).
"""
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["hd_input", "hd_core", "hd_bias", "hd_detect"]
REACH = 20.0            # um, LU.b
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def lu_b_misses(gds):
    """The parts of n+ active farther than REACH from every substrate tie, as gdstk polygons."""
    cell = gdstk.read_gds(str(gds)).top_level()
    if len(cell) != 1:
        raise RuntimeError(f"{gds}: {len(cell)} top cells")
    layer = lambda key: cell[0].get_polygons(layer=key[0], datatype=key[1])
    activ = layer(ACTIV)
    if not activ:
        raise RuntimeError(f"{gds}: no active drawn")
    wells = layer(NWELL) + layer(PWELL_BLOCK)
    nact = gdstk.boolean(gdstk.boolean(activ, layer(PSD) + layer(NSD_BLOCK), "not"), wells, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, layer(PSD), "and"), wells, "not")
    reach = gdstk.offset(ties, REACH, join="round", tolerance=0.002)
    # slivers under 0.01 um2 are the round join's chords, not active left out
    return [p for p in gdstk.boolean(nact, reach, "not") if p.area() > 0.01]


def describe(misses):
    return ", ".join(f"({(b[0][0] + b[1][0]) / 2:.2f}, {(b[0][1] + b[1][1]) / 2:.2f}) {p.area():.1f} um2"
                     for p in misses for b in [p.bounding_box()])


@pytest.mark.parametrize("block", BLOCKS)
def test_every_n_active_within_reach_of_a_tie(block):
    gds = ROOT / f"build/gds/{block}.gds"
    assert gds.exists(), f"{gds} is not drawn (make {gds.relative_to(ROOT)})"
    misses = lu_b_misses(gds)
    assert not misses, f"LU.b: {len(misses)} parts of n+ active beyond {REACH} um of a tie: {describe(misses)}"


def test_a_detector_without_its_mirror_tie_strip_is_caught(tmp_path):
    """The planted patch drops the tie strip across the detector's mirror rows; the copy's layout must
    then show at least one LU.b miss (where they lie is not asserted)."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests/faults/layout_detect_tie.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run([sys.executable, "layout/hd_detect.py"], cwd=tmp_path, check=True, capture_output=True)
    misses = lu_b_misses(tmp_path / "build/gds/hd_detect.gds")
    assert misses, "the detector drawn without its tie strip shows no LU.b miss"
