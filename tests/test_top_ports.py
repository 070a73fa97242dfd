# ============================================================================
# test_top_ports.py  -  analog top, clock switch and logic ports agree
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
LOGIC_NOTES = ROOT / "doc" / "notes-logic.md"
CLOCK_NOTES = ROOT / "doc" / "notes-clock.md"
TOP = ROOT / "spice" / "parterre_pll.sp"
CONTROL = ROOT / "rtl" / "parterre_control.sv"
SWITCH = ROOT / "xschem" / "cells" / "clock_switch.sch"

OPPOSITE = {"in": "out", "out": "in"}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def section_tables(path, heading):
    """Markdown tables of the section whose heading ends with the given title."""
    lines = path.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        if line.startswith("#") and line.rstrip().endswith(heading):
            start, level = number, len(line) - len(line.lstrip("#"))
            break
    if start is None:
        pytest.fail(f"{path.name}: no section {heading!r}")
    tables, rows = [], []
    for line in lines[start + 1:]:
        depth = len(line) - len(line.lstrip("#"))
        if line.startswith("#") and depth <= level:
            break
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                rows.append(cells)
        elif rows:
            tables.append(rows)
            rows = []
    if rows:
        tables.append(rows)
    return tables


def table_with(path, heading, columns):
    """The first table of a section whose header starts with the given columns."""
    for table in section_tables(path, heading):
        if table[0][:len(columns)] == list(columns):
            for row in table[1:]:
                if len(row) != len(table[0]):
                    pytest.fail(f"{path.name}: row {row} does not fit its header {table[0]}")
            return table[1:]
    pytest.fail(f"{path.name}, {heading!r}: no table with the columns {columns}")


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not found:
        pytest.fail(f"{path.name}: no .subckt {name}")
    return found.group(1).split()


def module_ports(path):
    """{name: (direction, width)} of the port lines of the file's module header."""
    text = path.read_text()
    header = re.search(r"^module\b(.*?)^\s*\);", text, re.S | re.M)
    if not header:
        pytest.fail(f"{path.name}: no module header")
    ports = {}
    for line in header.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not re.match(r"(input|output|inout)\b", line):
            continue
        found = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", line)
        if not found:
            pytest.fail(f"{path.name}: port line not understood: {line!r}")
        direction, msb, lsb, name = found.groups()
        width = int(msb) - int(lsb) + 1 if msb else 1
        ports[name] = ("in" if direction == "input" else "out", width)
    if not ports:
        pytest.fail(f"{path.name}: no ports")
    return ports


def schematic_pins(path):
    """{label: direction} of the pin symbols of an xschem schematic."""
    kinds = {"ipin.sym": "input", "opin.sym": "output", "iopin.sym": "supply"}
    pins = {}
    for kind, label in re.findall(r"^C \{(\w+\.sym)\}.*\blab=(\w+)", path.read_text(), re.M):
        if kind in kinds:
            pins[label] = kinds[kind]
    if not pins:
        pytest.fail(f"{path.name}: no pin symbols")
    return pins


def bit_names(name, width):
    return [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]


def width_of(cell):
    if not cell.isdigit():
        pytest.fail(f"width {cell!r} is not a whole number")
    return int(cell)


# ----------------------------------------------------------------------------
# Analog top
# ----------------------------------------------------------------------------
TOP_COLUMNS = ("Port", "Direction", "Width", "Logic port")
TILE_COLUMNS = ("Logic port", "Direction", "Width", "Connection")


def top_table():
    return table_with(README, "Ports of the analog top", TOP_COLUMNS)


def tile_table():
    return table_with(README, "Ports of the analog top", TILE_COLUMNS)


def test_top_table_lists_every_port_of_the_netlist():
    listed = []
    for port, _, width, _, *_ in top_table():
        listed += bit_names(port.strip("`"), width_of(width))
    assert listed == subckt_ports(TOP, "parterre_pll")


def test_every_logic_port_meets_the_top_or_the_tile():
    logic = module_ports(CONTROL)
    met = {}
    for port, direction, width, logic_port, *_ in top_table():
        logic_port = logic_port.strip("`")
        if not logic_port:
            continue
        if logic_port in met:
            pytest.fail(f"{logic_port} meets two ports of the top")
        if logic_port not in logic:
            pytest.fail(f"{port} meets {logic_port}, which parterre_control does not have")
        met[logic_port] = (OPPOSITE.get(direction), width_of(width))
    for logic_port, direction, width, _ in tile_table():
        logic_port = logic_port.strip("`")
        if logic_port in met:
            pytest.fail(f"{logic_port} is listed for the top and for the tile")
        met[logic_port] = (direction, width_of(width))
    unmet = sorted(set(logic) - set(met))
    assert not unmet, f"ports of parterre_control that meet nothing: {unmet}"
    wrong = {name: (met[name], logic[name]) for name in logic if met[name] != logic[name]}
    assert not wrong, f"direction or width differs from parterre_control: {wrong}"
    extra = sorted(set(met) - set(logic))
    assert not extra, f"listed but not ports of parterre_control: {extra}"


# ----------------------------------------------------------------------------
# Block port tables
# ----------------------------------------------------------------------------
def test_clock_switch_table_matches_its_schematic():
    listed = {}
    for ports, direction, _ in table_with(CLOCK_NOTES, "Clock switch",
                                          ("Port", "Direction", "Function")):
        for port in re.findall(r"`(\w+)`", ports):
            listed[port] = direction
    assert listed == schematic_pins(SWITCH)


def test_control_table_matches_the_rtl():
    listed = {}
    for port, direction, width, *_ in table_with(LOGIC_NOTES, "Control top",
                                                 ("Port", "Direction", "Width")):
        listed[port] = (direction, width_of(width))
    assert listed == module_ports(CONTROL)


# ----------------------------------------------------------------------------
# Readers on known inputs
# ----------------------------------------------------------------------------
def test_readers_on_known_inputs(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text("* top\n.subckt top vdd vss\n+ a1 a0 y\nx1 a1 y inv\n.ends\n")
    assert subckt_ports(netlist, "top") == ["vdd", "vss", "a1", "a0", "y"]

    module = tmp_path / "top.sv"
    module.write_text("module top #(\n    parameter int N = 1\n) (\n"
                      "    input  logic       clk,\n    output logic [4:0] mod,\n"
                      "    output logic       y\n);\nendmodule\n")
    assert module_ports(module) == {"clk": ("in", 1), "mod": ("out", 5), "y": ("out", 1)}

    notes = tmp_path / "notes.md"
    notes.write_text("# Notes\n\n## 2. Top\n\nText.\n\n| Port | Direction |\n|---|---|\n"
                     "| a | in |\n\n| Other | Width |\n|---|---|\n| b | 2 |\n\n## 3. Next\n\n"
                     "| Port | Direction |\n|---|---|\n| c | out |\n")
    assert table_with(notes, "Top", ("Port", "Direction")) == [["a", "in"]]
    assert table_with(notes, "Top", ("Other",)) == [["b", "2"]]
    assert bit_names("mod", 3) == ["mod2", "mod1", "mod0"]


@pytest.mark.parametrize("text", [
    "# Notes\n\n## 2. Elsewhere\n\n| Port | Direction |\n|---|---|\n| a | in |\n",
    "# Notes\n\n## 2. Top\n\n| Port | Kind |\n|---|---|\n| a | in |\n",
    "# Notes\n\n## 2. Top\n\n| Port | Direction |\n|---|---|\n| a | in | 3 |\n",
])
def test_missing_or_garbled_table_fails(tmp_path, text):
    notes = tmp_path / "notes.md"
    notes.write_text(text)
    with pytest.raises(pytest.fail.Exception):
        table_with(notes, "Top", ("Port", "Direction"))


def test_garbled_port_line_fails(tmp_path):
    module = tmp_path / "top.sv"
    module.write_text("module top (\n    input  wire clk,\n    output logic y\n);\nendmodule\n")
    with pytest.raises(pytest.fail.Exception):
        module_ports(module)
