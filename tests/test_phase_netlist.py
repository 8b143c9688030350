# ----------------------------------------------------------------------------
# test_phase_netlist.py    phase gates RTL against the transistor netlist
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "circuits/phase_gates.spice"
RTL = ROOT / "rtl/phase_gates.sv"
CASES = ROOT / "tests/cases"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SUPPLIES = {"VDD", "VSS"}
TIES     = {"1'b1": "VDD", "1'b0": "VSS"}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def kit_pins():
    """Pin order of every kit cell, from the kit's SPICE library."""
    if not KIT_CELLS.is_file():
        raise NetlistError(f"kit cell library not found: {KIT_CELLS}")
    pins = {}
    for line in KIT_CELLS.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def spice_lines(text):
    """Words of each SPICE line, with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            first = words[0][1:]
            lines[-1] += ([first] if first else []) + words[1:]
        else:
            lines.append(words)
    return lines


def spice_cells(text, pins):
    """Instance name to (cell, {pin: net}) for the subcircuit phase_gates."""
    lines = spice_lines(text)
    start = next((k for k, words in enumerate(lines) if words[:2] == [".subckt", "phase_gates"]), None)
    if start is None:
        raise NetlistError("no subcircuit phase_gates")
    ports = [port for port in lines[start][2:] if port not in SUPPLIES]

    cells = {}
    for words in lines[start + 1:]:
        if words[:1] == [".ends"]:
            return ports, cells
        if not words or not words[0].lower().startswith("x"):
            continue
        name, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in pins or len(pins[cell]) != len(nets):
            raise NetlistError(f"{name}: {cell} does not take {len(nets)} nets")
        if name in cells:
            raise NetlistError(f"{name} appears twice")
        cells[name] = (cell, {pin: net for pin, net in zip(pins[cell], nets) if pin not in SUPPLIES})
    raise NetlistError("phase_gates has no .ends")


def rtl_cells(text):
    """Instance name to (cell, {pin: net}) for the module phase_gates."""
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+phase_gates\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if module is None:
        raise NetlistError("no module phase_gates")
    ports = re.findall(r"\b(?:input|output)\s+(?:wire|logic)?\s*(\w+)", module.group(1))

    cells = {}
    for cell, name, body in re.findall(r"\b(sg13g2_\w+)\s+(\w+)\s*\((.*?)\)\s*;", module.group(2), re.S):
        connections = re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", body)
        if len(connections) != body.count("."):
            raise NetlistError(f"{name}: connections not all by name")
        if name in cells:
            raise NetlistError(f"{name} appears twice")
        cells[name] = (cell, {pin: TIES.get(net, net) for pin, net in connections})
    return ports, cells


def differences(spice_text, rtl_text):
    pins = kit_pins()
    spice_ports, spice = spice_cells(spice_text, pins)
    rtl_ports, rtl = rtl_cells(rtl_text)

    found = []
    if spice_ports != rtl_ports:
        found.append(f"ports: {spice_ports} against {rtl_ports}")
    for name in sorted(spice.keys() - rtl.keys()):
        found.append(f"{name}: missing from the RTL")
    for name in sorted(rtl.keys() - spice.keys()):
        found.append(f"{name}: not in the transistor netlist")
    for name in sorted(spice.keys() & rtl.keys()):
        (spice_cell, spice_nets), (rtl_cell, rtl_nets) = spice[name], rtl[name]
        if spice_cell != rtl_cell:
            found.append(f"{name}: {spice_cell} against {rtl_cell}")
            continue
        for pin in sorted(spice_nets.keys() | rtl_nets.keys()):
            if spice_nets.get(pin) != rtl_nets.get(pin):
                found.append(f"{name}.{pin}: {spice_nets.get(pin)} against {rtl_nets.get(pin)}")
    return found


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_rtl_matches_the_transistor_netlist():
    assert differences(SPICE.read_text(), RTL.read_text()) == []


def test_every_kit_cell_instance_is_read():
    _, spice = spice_cells(SPICE.read_text(), kit_pins())
    _, rtl = rtl_cells(RTL.read_text())
    instances = [line for line in SPICE.read_text().splitlines() if line.lower().startswith("x")]
    assert len(spice) == len(instances) == len(rtl) == 39


def test_the_port_list_is_read_across_continuation_lines():
    text = SPICE.read_text()
    ports, _ = spice_cells(text, kit_pins())
    assert ports[-4:] == ["CHS", "CHC", "CLS", "CLC"]
    cut = text.replace("\n+ CHS CHC CLS CLC", "")
    assert cut != text
    assert any(found.startswith("ports:") for found in differences(cut, RTL.read_text()))


@pytest.mark.parametrize("case, difference", [
    ("phase_gates_net_swapped.sv", "xdout.D: Q against QB"),
    ("phase_gates_pins_swapped.sv", "xselect_s.A: Q against qb_n"),
])
def test_a_swapped_net_fails(case, difference):
    found = differences(SPICE.read_text(), (CASES / case).read_text())
    assert difference in found


def test_a_missing_kit_library_fails(monkeypatch):
    monkeypatch.setitem(globals(), "KIT_CELLS", Path("/nonexistent/sg13g2_stdcell.spice"))
    with pytest.raises(NetlistError):
        differences(SPICE.read_text(), RTL.read_text())
