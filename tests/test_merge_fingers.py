import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# two fingers of one device, the second drawn the other way round, a third finger on another gate,
# and a capacitor that must pass through unchanged
NETLIST = """* extracted
.subckt core d g1 g2 s vss
X0 d g1 s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3.6u l=0.13u pre_layout=0
X1 s g1 d vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=3.6u l=0.13u pre_layout=0
X2 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3.6u l=0.13u pre_layout=0
C0 d vss 1.5e-15
.ends core
"""


def merged_devices(text):
    lines, fingers, devices = merge_fingers.merge(text.splitlines(keepends=True))
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return lines, fingers, devices, found


def test_fingers_merge_with_their_junctions_by_orientation():
    lines, fingers, devices, found = merged_devices(NETLIST)
    assert (fingers, devices) == (3, 2)
    nodes, values = found["X0"]
    assert nodes == ["d", "g1", "s", "vss"]
    # X1's source (5p, 10u) is on d, its drain (3p, 8u) on s
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(14e-6)
    assert float(values["ps"]) == pytest.approx(14e-6)
    assert float(values["w"]) == pytest.approx(7.2e-6)
    assert values["ng"] == "2" and values["l"] == "0.13u" and values["pre_layout"] == "0"
    assert found["X2"][1]["ng"] == "1"
    assert "C0 d vss 1.5e-15\n" in lines


def test_order_of_the_fingers_does_not_matter():
    swapped = NETLIST.replace("X0 d g1 s", "XA d g1 s").splitlines(keepends=True)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    _, _, _, found = merged_devices("".join(swapped))
    nodes, values = found["X1"]
    assert nodes == ["s", "g1", "d", "vss"]
    assert float(values["ad"]) == pytest.approx(5e-12)  # now seen from s
    assert float(values["as"]) == pytest.approx(6e-12)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(" w=3.6u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1"), "no w"),
    (NETLIST.replace("ad=1p pd=4u as=2p", "ad=1x pd=4u as=2p"), "not a number"),
    (NETLIST.replace("pre_layout=0\nX1", "pre_layout\nX1"), "not a parameter"),
    (NETLIST.replace("C0 d vss", "+ C0 d vss"), "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(text.splitlines(keepends=True))


def test_command_line(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    done = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "3 fingers into 2 devices" in done.stdout
    source.write_text("* nothing\n.subckt core a\n.ends core\n")
    done = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no kit MOS device" in done.stderr


FOLDED = """* extracted
.subckt bias a b c vss
C0 a b 0.3f
C1 a c 2e-15
C2 a vss 1e-15
C3 vss b 0.5e-15
.ends bias
"""


def test_fold_keeps_each_nets_capacitance():
    lines, coupled = merge_fingers.fold(FOLDED.splitlines(keepends=True), 0.5e-15)
    caps = [line.split() for line in lines if line.startswith("C")]
    assert coupled == 1 and ["C1", "a", "c", "2e-15"] in caps
    grounded = {words[1]: float(words[3]) for words in caps if words[2] == "vss"}
    assert grounded == pytest.approx({"a": 1.3e-15, "b": 0.8e-15})
    assert lines[-1].startswith(".ends") and len(caps) == 3


def test_fold_refuses_what_it_cant_read():
    with pytest.raises(merge_fingers.MergeError, match="exactly one subcircuit"):
        merge_fingers.fold(FOLDED.replace(".ends bias\n", "").splitlines(keepends=True), 0.5e-15)
    with pytest.raises(merge_fingers.MergeError, match="C a b value"):
        merge_fingers.fold(FOLDED.replace("C0 a b 0.3f", "C0 a b 0.3f m=2").splitlines(keepends=True), 0.5e-15)
