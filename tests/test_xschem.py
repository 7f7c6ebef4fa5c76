"""The xschem symbol of the top: placed in a schematic and netlisted by xschem in batch, its
instance must list its nets in the order of `.subckt haydrive`."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / "haydrive.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "haydrive_place.sch"
PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}")


def subckt_ports():
    lines = [line.split() for line in (ROOT / "cells" / "haydrive.sp").read_text().splitlines()]
    found = [words[2:] for words in lines if words[:2] == [".subckt", "haydrive"]]
    assert len(found) == 1, "cells/haydrive.sp: no single .subckt haydrive line"
    return found[0]


def symbol_pins(symbol):
    return [match[5] for match in PIN.finditer(Path(symbol).read_text())]


def placed_nets(symbol, folder):
    """The nets of the placed instance, from xschem's netlist of the schematic beside this symbol."""
    folder.mkdir()
    shutil.copy(SCHEMATIC, folder / SCHEMATIC.name)
    if symbol is not None:
        shutil.copy(symbol, folder / "haydrive.sym")
    # xschem finds the symbol in its working folder; with no haydrive.sch there it exits with 10
    done = subprocess.run(["xschem", "-n", "-s", "-q", "--no_x", "-o", str(folder / "netlist"), SCHEMATIC.name],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    netlist = folder / "netlist" / "haydrive_place.spice"
    if done.returncode not in (0, 10) or not netlist.is_file():
        return None, f"xschem exited with {done.returncode} and wrote no netlist: {done.stderr.strip()}"
    lines = [line.split() for line in netlist.read_text().splitlines()]
    instances = [words for words in lines if words[:1] == ["xdut"]]
    if len(instances) != 1 or instances[0][-1] != "haydrive":
        return None, f"{netlist}: no single instance line 'xdut ... haydrive'"
    return instances[0][1:-1], None


def problems(symbol, folder):
    """What is wrong with the symbol at this path, as placed and netlisted: nothing for a good one."""
    ports = subckt_ports()
    found = []
    pins = symbol_pins(symbol) if symbol is not None else []
    if pins != ports:
        found.append(f"the symbol's pins {' '.join(pins)} are not the ports {' '.join(ports)}")
    nets, error = placed_nets(symbol, folder)
    if error:
        found.append(error)
    elif nets != ports:
        found.append(f"the instance lists {' '.join(nets)}, not {' '.join(ports)}")
    return found


def test_subckt_ports():
    assert subckt_ports() == ["inp", "inn", "out", "det", "detref", "en", "range", "vdd", "vddhv", "vss"]


def test_symbol_netlists_in_the_order_of_the_subckt(tmp_path):
    assert problems(SYMBOL, tmp_path / "placed") == []


def test_symbol_is_a_subcircuit_with_the_pinlist_format():
    text = SYMBOL.read_text()
    header = text[text.index("K {") + 3:text.index("\n}", text.index("K {"))].splitlines()
    assert "type=subcircuit" in header
    assert 'format="@name @pinlist @symname"' in header
    assert any(line.startswith("spice_sym_def=") for line in header)
    directions = {match[5]: match[6] for match in PIN.finditer(text)}
    assert directions == {"inp": "in", "inn": "in", "out": "out", "det": "out", "detref": "out", "en": "in", "range": "in",
                          "vdd": "inout", "vddhv": "inout", "vss": "inout"}


# copies with two pins swapped, cut short or missing must fail

def pin_lines(text):
    lines = text.splitlines()
    return lines, {PIN.fullmatch(line)[5]: k for k, line in enumerate(lines) if PIN.fullmatch(line)}


def swap_records(text, first, second):
    lines, where = pin_lines(text)
    lines[where[first]], lines[where[second]] = lines[where[second]], lines[where[first]]
    return "\n".join(lines) + "\n"


def swap_names(text, first, second):
    lines, where = pin_lines(text)
    lines[where[first]] = lines[where[first]].replace(f"name={first} ", f"name={second} ")
    lines[where[second]] = lines[where[second]].replace(f"name={second} ", f"name={first} ")
    return "\n".join(lines) + "\n"


def swap_places(text, first, second):
    lines, where = pin_lines(text)
    box = lambda line: " ".join(line.split()[:6])
    one, two = lines[where[first]], lines[where[second]]
    lines[where[first]] = one.replace(box(one), box(two))
    lines[where[second]] = two.replace(box(two), box(one))
    return "\n".join(lines) + "\n"


def cut_after_pins(text, count):
    lines, where = pin_lines(text)
    return "\n".join(lines[:sorted(where.values())[count - 1] + 1]) + "\n"


@pytest.mark.parametrize("edit", [
    lambda text: swap_records(text, "inp", "inn"),
    lambda text: swap_records(text, "vdd", "vss"),
    lambda text: swap_names(text, "en", "range"),
    lambda text: swap_places(text, "out", "vddhv"),
    lambda text: cut_after_pins(text, 5),
], ids=["records inp inn", "records vdd vss", "names en range", "places out vddhv", "cut after five pins"])
def test_edited_symbol_fails(tmp_path, edit):
    copy = tmp_path / "edited.sym"
    copy.write_text(edit(SYMBOL.read_text()))
    assert copy.read_text() != SYMBOL.read_text()
    assert problems(copy, tmp_path / "placed") != []


def test_swapped_records_show_in_the_instance(tmp_path):
    copy = tmp_path / "edited.sym"
    copy.write_text(swap_records(SYMBOL.read_text(), "inp", "inn"))
    nets, error = placed_nets(copy, tmp_path / "placed")
    assert error is None
    assert nets == ["inn", "inp", "out", "det", "detref", "en", "range", "vdd", "vddhv", "vss"]


def test_missing_symbol_fails(tmp_path):
    found = problems(None, tmp_path / "placed")
    assert any("no single instance line" in line or "wrote no netlist" in line for line in found)
