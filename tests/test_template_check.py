"""Template check tests"""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jetsam import lef, ports, template, template_check
from jetsam.pcells import draw

ROOT = Path(__file__).resolve().parents[1]

NAME = "jd_probe"
WIDTH = 10 * template.PITCH
WIDE = 20 * template.PITCH
SUPPLIES = [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


class Cell:
    """A clean template cell with a D/DN pair, VBN and the supplies, open to edits before it is saved"""

    def __init__(self, width=WIDTH, bias=True, pins=True):
        self.width = width
        self.layout = db.Layout()
        self.layout.dbu = template.DBU
        self.cell = self.layout.create_cell(NAME)
        self.sketch = draw.Sketch(self.layout, self.cell)
        self.ports = []
        draw.outline(self.sketch, width, bias=bias)

        # pin the supplies
        for name, (bottom, top) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
            self.sketch.box("Metal1.pin", 0, bottom, width, top)
            self.sketch.label("Metal1", name, width / 2, (bottom + top) / 2)
        self.ports += SUPPLIES

        if bias:
            self.ports.insert(0, ("VBN", "INOUT", "ANALOG"))
        if pins:
            self.pin("D", 3)
            self.pin("DN", 4)

    def pin(self, name, track, bottom=template.PIN_SPAN[0] + 1, height=1.5, shift=0.0, width=template.PIN_WIDTH):
        x = template.pin_track_x(track) + shift
        half = width / 2
        self.sketch.pin("Metal2", name, x - half, bottom, x + half, bottom + height)
        self.ports.insert(0, (name, "INPUT", "SIGNAL"))

    def bias_pin(self, span):
        self.sketch.box("Metal3.pin", 0, span[0], self.width, span[1])
        self.sketch.label("Metal3", "VBN", self.width / 2, (span[0] + span[1]) / 2)
        self.ports.insert(0, ("VBN", "INOUT", "ANALOG"))

    def clear(self, *names):
        for name in names:
            self.cell.shapes(self.sketch.layer(name)).clear()

    def restack(self, positions):
        """Replace the rail via stacks by stacks at these x positions"""
        low, high = draw.um(template.VSS_RAIL[1]), draw.um(template.VDD_RAIL[0])
        for name in ("Via1", "Via2", "Metal2"):
            shapes = self.cell.shapes(self.sketch.layer(name))
            for shape in list(shapes.each()):
                if shape.bbox().top <= low or shape.bbox().bottom >= high:
                    shapes.erase(shape)
        pad_width, pad_height = template.STACK_PAD
        for bottom, top in (template.VSS_RAIL, template.VDD_RAIL):
            middle = (bottom + top) / 2
            for x in positions:
                self.sketch.box("Metal2", x - pad_width / 2, middle - pad_height / 2,
                                x + pad_width / 2, middle + pad_height / 2)
                for dy in template.STACK_VIA_OFFSETS:
                    self.sketch.square("Via1", x, middle + dy, draw.VIA)
                    self.sketch.square("Via2", x, middle + dy, draw.VIA)

    def save_gds(self, directory):
        path = directory / f"{NAME}.gds"
        self.layout.write(str(path))
        return path

    def save_lef(self, directory):
        path = directory / f"{NAME}.lef"
        lef.write(self.layout, self.cell, self.ports, path)
        return path

    def save(self, directory):
        return self.save_lef(directory), self.save_gds(directory)


def failures(cell, directory, bias=True):
    """Rules that fail on the cell, printing every finding"""
    return failed(inspect(cell, directory, bias))


def inspect(cell, directory, bias=True):
    """Every finding on the cell, saved and checked against its own ports"""
    lef_path, gds_path = cell.save(directory)
    return findings(gds_path, lef_path, cell.ports, bias)


def checked(gds_path, lef_path, expected, bias=True):
    return failed(findings(gds_path, lef_path, expected, bias))


def findings(gds_path, lef_path, expected, bias=True):
    """Every (rule, ok, message), printed"""
    found = template_check.check(gds_path, lef_path, bias=bias, ports=expected)
    for rule, ok, message in found:
        print(f"  {rule:8} {'PASS' if ok else 'FAIL'}  {message}")
    return found


def failed(found):
    return {rule for rule, ok, _ in found if not ok}


def said(found, rule):
    """Failure messages of one rule"""
    return " | ".join(message for name, ok, message in found if name == rule and not ok)


def run(*argv):
    print("  template_check", " ".join(str(arg) for arg in argv))
    return template_check.main([str(arg) for arg in argv])


@pytest.fixture
def library(monkeypatch):
    """Enter a probe cell's ports in jetsam.ports, where the command line looks them up"""
    def enter(cell, name=NAME):
        monkeypatch.setitem(ports.PORTS, name, tuple(cell.ports))
    return enter


def edit(path, old, new, count=1):
    """Replace text in a saved LEF"""
    content = path.read_text()
    assert content.count(old) == count, f"{old!r} found {content.count(old)} times"
    path.write_text(content.replace(old, new))


def pin_block(content, name):
    """Start and end of a PIN block in LEF text"""
    start = content.index(f"  PIN {name}\n")
    end = content.index(f"  END {name}\n", start) + len(f"  END {name}\n")
    return start, end


def edit_pin(path, name, old, new):
    """Replace text inside one PIN block of a saved LEF"""
    content = path.read_text()
    start, end = pin_block(content, name)
    block = content[start:end]
    assert old in block, f"{old!r} not in PIN {name}"
    path.write_text(content[:start] + block.replace(old, new, 1) + content[end:])


# clean cells

def test_clean_cell_passes(tmp_path, library):
    print("clean cell")
    cell = Cell()
    assert failures(cell, tmp_path) == set()
    lef_path, gds_path = tmp_path / f"{NAME}.lef", tmp_path / f"{NAME}.gds"
    library(cell)
    assert run(gds_path, lef_path) == 0
    assert run(gds_path, lef_path, "--cell", NAME) == 0
    assert run(gds_path, lef_path, "--ports", NAME) == 0


def test_every_rule_reports(tmp_path):
    print("one line per rule on a clean cell")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    found = template_check.check(gds_path, lef_path, ports=cell.ports)
    assert [rule for rule, _, _ in found] == list(template_check.RULES)
    assert template_check.RULES[:2] == ("outline", "ports")


def test_cell_without_bias_passes_with_no_bias(tmp_path, library):
    print("cell without a bias track")
    cell = Cell(bias=False)
    assert failures(cell, tmp_path, bias=False) == set()
    assert failures(cell, tmp_path, bias=True) == {"bias"}
    library(cell)
    assert run(tmp_path / f"{NAME}.gds", tmp_path / f"{NAME}.lef", "--no-bias") == 0


def test_wide_cell_passes(tmp_path):
    print("cell twenty pitches wide")
    assert failures(Cell(WIDE), tmp_path) == set()


def test_supply_pins_on_shadows_pass(tmp_path):
    print("VDD and VSS pinned on the Metal3 shadows as well")
    cell = Cell()
    for name, (bottom, top) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        cell.sketch.box("Metal3.pin", 0, bottom, WIDTH, top)
        cell.sketch.label("Metal3", name, WIDTH / 2, (bottom + top) / 2)
    assert failures(cell, tmp_path) == set()


# outline

@pytest.mark.parametrize("width, height, fails", [
    (WIDTH, template.HEIGHT, False),
    (WIDTH + 0.005, template.HEIGHT, True),
    (WIDTH, template.HEIGHT + 0.005, True),
    (WIDTH, template.HEIGHT - 0.005, True),
])
def test_outline_size(tmp_path, width, height, fails):
    print(f"prBoundary {width} x {height}")
    cell = Cell()
    cell.clear("prBoundary")
    cell.sketch.box("prBoundary", 0, 0, width, height)
    assert ("outline" in failures(cell, tmp_path)) == fails


def test_outline_off_origin(tmp_path):
    print("prBoundary shifted off the origin")
    cell = Cell()
    lef_path = cell.save_lef(tmp_path)
    cell.clear("prBoundary")
    cell.sketch.box("prBoundary", template.PITCH, 0, WIDTH + template.PITCH, template.HEIGHT)
    assert "outline" in checked(cell.save_gds(tmp_path), lef_path, cell.ports)


def test_outline_without_boundary(tmp_path):
    print("no prBoundary")
    cell = Cell()
    lef_path = cell.save_lef(tmp_path)
    cell.clear("prBoundary")
    assert "outline" in checked(cell.save_gds(tmp_path), lef_path, cell.ports)


@pytest.mark.parametrize("old, new", [
    ("SIZE 4.800 BY", "SIZE 5.280 BY"),
    ("BY 15.120 ;", "BY 15.125 ;"),
    ("CLASS BLOCK ;", "CLASS CORE ;"),
])
def test_outline_lef_disagrees(tmp_path, old, new):
    print(f"LEF with {new}")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    edit(lef_path, old, new)
    assert checked(gds_path, lef_path, cell.ports) == {"outline"}


@pytest.mark.parametrize("shape", ["two boxes", "L shape"])
def test_outline_not_one_box(tmp_path, shape):
    print(f"prBoundary drawn as {shape}")
    cell = Cell()
    lef_path = cell.save_lef(tmp_path)
    cell.clear("prBoundary")
    middle = 5 * template.PITCH
    if shape == "two boxes":
        cell.sketch.box("prBoundary", 0, 0, middle - template.PITCH, template.HEIGHT)
        cell.sketch.box("prBoundary", middle, 0, WIDTH, template.HEIGHT)
    else:
        cell.sketch.box("prBoundary", 0, 0, WIDTH, template.HEIGHT / 2)
        cell.sketch.box("prBoundary", 0, template.HEIGHT / 2, middle, template.HEIGHT)
    found = findings(cell.save_gds(tmp_path), lef_path, cell.ports)
    assert failed(found) == {"outline"}
    assert "not a single box" in said(found, "outline")


@pytest.mark.parametrize("origin", ["0.48 0", "0 0.48", "-0.005 0"])
def test_outline_lef_origin(tmp_path, origin):
    print(f"LEF ORIGIN {origin}")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    edit(lef_path, "ORIGIN 0 0 ;", f"ORIGIN {origin} ;")
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == {"outline"}
    assert "ORIGIN" in said(found, "outline")


@pytest.mark.parametrize("symmetry, fails", [
    ("Y", False),
    ("X Y", True),
    ("Y X", True),
    ("X", True),
    ("R90", True),
    ("Y R90", True),
    ("", True),
    (None, True),
])
def test_outline_symmetry(tmp_path, symmetry, fails):
    print(f"LEF SYMMETRY {symmetry if symmetry is not None else '(no statement)'}")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    edit(lef_path, "  SYMMETRY Y ;\n", "" if symmetry is None else f"  SYMMETRY {symmetry} ;\n")
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == ({"outline"} if fails else set())
    if fails:
        assert "SYMMETRY" in said(found, "outline")


# ports

def delete_pin(path, name):
    content = path.read_text()
    start, end = pin_block(content, name)
    path.write_text(content[:start] + content[end:])


def test_ports_clean_cell_passes(tmp_path):
    print("clean cell against its own ports")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    found = findings(gds_path, lef_path, cell.ports)
    assert [ok for rule, ok, _ in found if rule == "ports"] == [True]


@pytest.mark.parametrize("name", ["D", "DN", "VBN", "VSS"])
def test_ports_missing_pin(tmp_path, name):
    print(f"LEF without PIN {name}")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    delete_pin(lef_path, name)
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == {"ports"}
    assert f"PIN {name} is missing" in said(found, "ports")


@pytest.mark.parametrize("use, held", [("SIGNAL", True), ("BANANA", True), ("POWER", False), (None, True)])
def test_ports_extra_pin(tmp_path, use, held):
    print(f"extra pin E with USE {use}, one step off its track")
    cell = Cell()
    expected = list(cell.ports)
    cell.pin("E", 6, shift=0.005)
    lef_path, gds_path = cell.save(tmp_path)
    if use is None:
        edit_pin(lef_path, "E", "    USE SIGNAL ;\n", "")
    else:
        edit_pin(lef_path, "E", "USE SIGNAL", f"USE {use}")
    found = findings(gds_path, lef_path, expected)
    assert failed(found) == ({"ports", "pins"} if held else {"ports"})
    assert "PIN E is not a port" in said(found, "ports")
    if use == "BANANA":
        assert "not a LEF USE" in said(found, "ports")


@pytest.mark.parametrize("name, old, new, says", [
    ("D", "USE SIGNAL", "USE BANANA", "not a LEF USE"),
    ("D", "USE SIGNAL", "USE POWER", "USE POWER, the port is SIGNAL"),
    ("D", "USE SIGNAL", "USE CLOCK", "USE CLOCK, the port is SIGNAL"),
    ("D", "    USE SIGNAL ;\n", "", "USE (none)"),
    ("D", "DIRECTION INPUT", "DIRECTION OUTPUT", "DIRECTION OUTPUT, the port is INPUT"),
    ("D", "DIRECTION INPUT", "DIRECTION SIDEWAYS", "not a LEF DIRECTION"),
    ("D", "    DIRECTION INPUT ;\n", "", "DIRECTION (none)"),
    ("VBN", "USE ANALOG", "USE SIGNAL", "USE SIGNAL, the port is ANALOG"),
    ("VDD", "USE POWER", "USE GROUND", "USE GROUND, the port is POWER"),
    ("VDD", "USE POWER", "USE SIGNAL", "USE SIGNAL, the port is POWER"),
])
def test_ports_wrong_statement(tmp_path, name, old, new, says):
    print(f"PIN {name}: {old.strip()} made {new.strip() or 'absent'}")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    edit_pin(lef_path, name, old, new)
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == {"ports"}
    assert says in said(found, "ports")


@pytest.mark.parametrize("use", ["SIGNAL", "BANANA", "POWER", "GROUND", "ANALOG"])
def test_pin_rules_hold_whatever_the_use(tmp_path, use):
    print(f"D one step off its track, marked USE {use}")
    cell = Cell(pins=False)
    cell.pin("D", 3, shift=0.005)
    cell.pin("DN", 4)
    lef_path, gds_path = cell.save(tmp_path)
    edit_pin(lef_path, "D", "USE SIGNAL", f"USE {use}")
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == ({"pins"} if use == "SIGNAL" else {"ports", "pins"})
    assert "off the pin tracks" in said(found, "pins")


def test_ports_looked_up_by_cell_name(tmp_path, library):
    print("ports from jetsam.ports, by the cell's name or by --ports")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    with pytest.raises(template_check.InputError) as error:
        template_check.check(gds_path, lef_path)
    print(f"  {error.value}")
    assert NAME in str(error.value) and "ports" in str(error.value)
    assert run(gds_path, lef_path) == 2
    assert run(gds_path, lef_path, "--ports", "jd_none") == 2
    assert run(gds_path, lef_path, "--ports", "jd_cml_latch_x1") == 1
    assert run(gds_path, lef_path, "--ports", "jd_bias") == 1
    library(cell, "jd_probe_ports")
    assert run(gds_path, lef_path, "--ports", "jd_probe_ports") == 0
    assert failed(template_check.check(gds_path, lef_path, ports=ports.PORTS["jd_probe_ports"])) == set()
    library(cell)
    assert failed(template_check.check(gds_path, lef_path)) == set()


@pytest.mark.parametrize("expected", [
    "D",
    5,
    [("D", "INPUT")],
    [("D", "INPUT", "SIGNAL", "extra")],
    [("D", "INPUT", None)],
    [("D", "INPUT", "SIGNAL"), ("D", "OUTPUT", "SIGNAL")],
    [("D", "IN", "SIGNAL")],
    [("D", "INPUT", "BANANA")],
    [],
])
def test_garbled_ports(tmp_path, expected):
    print(f"ports given as {expected!r}")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    with pytest.raises(template_check.InputError) as error:
        template_check.check(gds_path, lef_path, ports=expected)
    print(f"  {error.value}")


# rails, shadows and stacks

def test_short_rail_fails(tmp_path):
    print("VDD rail one pitch short")
    cell = Cell()
    cell.clear("Metal1", "Metal1.pin")
    for bottom, top in (template.VSS_RAIL, template.VDD_RAIL):
        right = WIDTH - template.PITCH if bottom == template.VDD_RAIL[0] else WIDTH
        cell.sketch.box("Metal1", 0, bottom, right, top)
        cell.sketch.box("Metal1.pin", 0, bottom, right, top)
    assert failures(cell, tmp_path) == {"rails"}


def test_missing_shadow_fails(tmp_path):
    print("no Metal3 shadow over VSS")
    cell = Cell()
    cell.clear("Metal3")
    cell.sketch.box("Metal3", 0, template.VDD_RAIL[0], WIDTH, template.VDD_RAIL[1])
    cell.sketch.box("Metal3", 0, template.BIAS_TRACK[0], WIDTH, template.BIAS_TRACK[1])
    assert failures(cell, tmp_path) == {"shadows"}


@pytest.mark.parametrize("excess, fails", [(0.0, False), (0.01, True)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_stack_gap(tmp_path, excess, fails, wide_first):
    first, last = template.STACK_EDGE, WIDE - template.STACK_EDGE
    middle = first + template.STACK_GAP_MAX + excess if wide_first else last - template.STACK_GAP_MAX - excess
    print(f"stacks at {first}, {middle:.3f}, {last}")
    cell = Cell(WIDE)
    cell.restack([first, middle, last])
    assert ("stacks" in failures(cell, tmp_path)) == fails


@pytest.mark.parametrize("excess, fails", [(0.0, False), (0.01, True)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_stack_edge(tmp_path, excess, fails, side):
    reach = template.STACK_EDGE_MAX + excess
    positions = [reach, WIDTH - template.STACK_EDGE] if side == "left" else [template.STACK_EDGE, WIDTH - reach]
    print(f"stacks at {positions}")
    cell = Cell()
    cell.restack(positions)
    assert ("stacks" in failures(cell, tmp_path)) == fails


def test_stack_without_via2_fails(tmp_path):
    print("first VSS stack without Via2")
    cell = Cell()
    shapes = cell.cell.shapes(cell.sketch.layer("Via2"))
    first = draw.um(template.stack_positions(WIDTH)[0])
    for shape in list(shapes.each()):
        if shape.bbox().center().x == first and shape.bbox().top <= draw.um(template.VSS_RAIL[1]):
            shapes.erase(shape)
    assert failures(cell, tmp_path) == {"stacks"}


def erase(cell, name, keep):
    """Erase the shapes of one layer for which keep(box) is false"""
    shapes = cell.cell.shapes(cell.sketch.layer(name))
    for shape in list(shapes.each()):
        if not keep(shape.bbox()):
            shapes.erase(shape)


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_stack_vias_off_metal2(tmp_path, rail):
    print(f"first {rail} stack without its Metal2 pad")
    cell = Cell()
    span = template.VSS_RAIL if rail == "VSS" else template.VDD_RAIL
    first = draw.um(template.stack_positions(WIDTH)[0])
    low, high = draw.um(span[0]), draw.um(span[1])
    erase(cell, "Metal2", lambda box: not (box.center().x == first and low <= box.center().y <= high))
    found = inspect(cell, tmp_path)
    assert failed(found) == {"stacks"}
    assert f"{rail} rail: stack at x={first * template.DBU:g} has vias off Metal2" in said(found, "stacks")


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_rail_without_stack(tmp_path, rail):
    print(f"every Via1 and Via2 on the {rail} rail removed")
    cell = Cell()
    span = template.VSS_RAIL if rail == "VSS" else template.VDD_RAIL
    low, high = draw.um(span[0]), draw.um(span[1])
    for name in ("Via1", "Via2"):
        erase(cell, name, lambda box: not low <= box.center().y <= high)
    found = inspect(cell, tmp_path)
    assert failed(found) == {"stacks"}
    assert f"{rail} rail has no Via1 and Via2 stack" in said(found, "stacks")


# taps and NWell

@pytest.mark.parametrize("strip", ["ptap", "ntap"])
def test_tap_without_cont(tmp_path, strip):
    print(f"{strip} strip without Cont")
    cell = Cell()
    span = template.PTAP_ACTIV if strip == "ptap" else template.NTAP_ACTIV
    low, high = draw.um(span[0]), draw.um(span[1])
    erase(cell, "Cont", lambda box: not low <= box.center().y <= high)
    found = inspect(cell, tmp_path)
    assert failed(found) == {"taps"}
    assert f"{strip} strip has no Cont" in said(found, "taps")


def test_psd_over_ntap_fails(tmp_path):
    print("pSD over the ntap strip")
    cell = Cell()
    cell.sketch.box("pSD", template.SIDE_KEEPOUT, template.NTAP_ACTIV[0], WIDTH - template.SIDE_KEEPOUT,
                    template.NTAP_ACTIV[1])
    found = inspect(cell, tmp_path)
    assert failed(found) == {"taps"}
    assert "pSD over the ntap strip" in said(found, "taps")


def test_missing_psd_fails(tmp_path):
    print("ptap without pSD")
    cell = Cell()
    cell.clear("pSD")
    assert failures(cell, tmp_path) == {"taps"}


def test_ntap_outside_nwell_fails(tmp_path):
    print("NWell only at the side edges")
    cell = Cell()
    cell.clear("NWell")
    edge = template.NWELL_EDGE_WIDTH
    cell.sketch.box("NWell", 0, template.NWELL_BAND[0], edge, template.NWELL_BAND[1])
    cell.sketch.box("NWell", WIDTH - edge, template.NWELL_BAND[0], WIDTH, template.NWELL_BAND[1])
    assert failures(cell, tmp_path) == {"taps"}


@pytest.mark.parametrize("shortfall, fails", [(0.0, False), (0.005, True)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_edge_width(tmp_path, shortfall, fails, side):
    print(f"NWell {shortfall} um narrow at the {side} edge")
    cell = Cell()
    cell.clear("NWell")
    low, high = template.NWELL_BAND
    top = template.NTAP_ACTIV[0] - template.TAP_INSET
    left_edge = template.NWELL_EDGE_WIDTH - (shortfall if side == "left" else 0)
    right_edge = template.NWELL_EDGE_WIDTH - (shortfall if side == "right" else 0)
    cell.sketch.box("NWell", 0, top, WIDTH, high)
    cell.sketch.box("NWell", 0, low, left_edge, high)
    cell.sketch.box("NWell", WIDTH - right_edge, low, WIDTH, high)
    assert failures(cell, tmp_path) == ({"nwell"} if fails else set())


@pytest.mark.parametrize("bottom, fails", [(template.NWELL_BAND[0], False), (template.NWELL_BAND[0] + 0.005, True)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_band_bottom(tmp_path, bottom, fails, side):
    print(f"NWell band from y={bottom} at the {side} edge")
    cell = Cell()
    cell.clear("NWell")
    low, high = template.NWELL_BAND
    edge = template.NWELL_EDGE_WIDTH
    cell.sketch.box("NWell", 0, template.NTAP_ACTIV[0] - template.TAP_INSET, WIDTH, high)
    cell.sketch.box("NWell", 0, bottom if side == "left" else low, edge, high)
    cell.sketch.box("NWell", WIDTH - edge, bottom if side == "right" else low, WIDTH, high)
    assert failures(cell, tmp_path) == ({"nwell"} if fails else set())


# bias track

def test_bias_track_on_vdd_rail_fails(tmp_path):
    print("bias track moved into the VDD rail y range")
    cell = Cell(bias=False)
    middle = sum(template.VDD_RAIL) / 2
    span = (middle - template.BIAS_TRACK_WIDTH / 2, middle + template.BIAS_TRACK_WIDTH / 2)
    cell.sketch.box("Metal3", 0, span[0], WIDTH, span[1])
    cell.bias_pin(span)
    assert "bias" in failures(cell, tmp_path)


def test_bias_track_strapped_to_vss_fails(tmp_path):
    print("Metal3 strap from the bias track to the VSS shadow")
    cell = Cell()
    x = template.pin_track_x(5)
    cell.sketch.box("Metal3", x - 0.15, template.VSS_RAIL[1] - 0.1, x + 0.15, template.BIAS_TRACK_Y)
    found = failures(cell, tmp_path)
    assert "bias" in found


def test_template_with_bias_in_rail_fails(tmp_path, monkeypatch):
    print("template module with the bias track inside the VDD rail")
    middle = sum(template.VDD_RAIL) / 2
    monkeypatch.setattr(template, "BIAS_TRACK_Y", middle)
    monkeypatch.setattr(template, "BIAS_TRACK", (middle - template.BIAS_TRACK_WIDTH / 2,
                                                 middle + template.BIAS_TRACK_WIDTH / 2))
    assert failures(Cell(), tmp_path) == {"bias"}


# pins and pairs

@pytest.mark.parametrize("height, fails", [(template.PIN_MIN_HEIGHT, False), (template.PIN_MIN_HEIGHT - 0.01, True)])
def test_pin_height(tmp_path, height, fails):
    print(f"D pin {height} um tall")
    cell = Cell(pins=False)
    cell.pin("D", 3, height=height)
    cell.pin("DN", 4)
    assert failures(cell, tmp_path) == ({"pins"} if fails else set())


@pytest.mark.parametrize("shift, fails", [(0.0, False), (0.005, True), (-0.005, True)])
def test_pin_off_track(tmp_path, shift, fails):
    print(f"DN pin {shift} um off its track")
    cell = Cell(pins=False)
    cell.pin("D", 3)
    cell.pin("DN", 4, shift=shift)
    assert failures(cell, tmp_path) == ({"pins"} if fails else set())


@pytest.mark.parametrize("bottom, fails", [
    (template.PIN_SPAN[0], False),
    (template.PIN_SPAN[0] - 0.005, True),
    (template.PIN_SPAN[1] - 1.5, False),
    (template.PIN_SPAN[1] - 1.5 + 0.005, True),
])
def test_pin_span(tmp_path, bottom, fails):
    print(f"D pin from y={bottom}")
    cell = Cell(pins=False)
    cell.pin("D", 3, bottom=bottom)
    cell.pin("DN", 4)
    assert failures(cell, tmp_path) == ({"pins"} if fails else set())


def test_pin_on_edge_track_fails(tmp_path):
    print("pin on track 0, inside the keep-out")
    cell = Cell(pins=False)
    cell.pin("D", 0)
    assert {"pins", "keepout"} <= failures(cell, tmp_path)


@pytest.mark.parametrize("width", [WIDTH, WIDE])
@pytest.mark.parametrize("step, fails", [(0, False), (1, True)])
def test_last_pin_track(tmp_path, width, step, fails):
    last = template.pin_tracks(width)[-1]
    print(f"DN on track {last + step} of a {width:g} um cell, whose last pin track is {last}")
    cell = Cell(width, pins=False)
    cell.pin("D", last - 1 + step)
    cell.pin("DN", last + step)
    found = inspect(cell, tmp_path)
    if fails:
        assert "pins" in failed(found) and "pairs" not in failed(found)
        assert "DN: Metal2" in said(found, "pins") and "not a pin track" in said(found, "pins")
    else:
        assert failed(found) == set()


def test_pin_without_geometry(tmp_path):
    print("PIN D with an empty PORT")
    cell = Cell()
    lef_path, gds_path = cell.save(tmp_path)
    content = lef_path.read_text()
    start, end = pin_block(content, "D")
    block = re.sub(r"      LAYER .*\n(        RECT .*\n)+", "", content[start:end])
    assert "RECT " not in block
    lef_path.write_text(content[:start] + block + content[end:])
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == {"pins"}
    assert "D has no PORT geometry" in said(found, "pins")


@pytest.mark.parametrize("width, height, fails", [
    (template.PIN_WIDTH, template.PIN_MIN_HEIGHT, False),
    (1.2, 1.0, True),
    (1.0, 1.0, True),
    (0.99, 1.0, False),
])
def test_pin_vertical(tmp_path, width, height, fails):
    print(f"D pin {width} um wide and {height} um tall")
    cell = Cell(pins=False)
    cell.pin("D", 3, height=height, width=width)
    cell.pin("DN", 4, bottom=8.0)
    found = inspect(cell, tmp_path)
    assert failed(found) == ({"pins"} if fails else set())
    if fails:
        assert "not vertical" in said(found, "pins")


@pytest.mark.parametrize("width, fails", [(template.PIN_WIDTH, False), (1.2, True)])
def test_pin_rect_corners_reversed(tmp_path, width, fails):
    print(f"D pin {width} um wide, its LEF RECT written right to left")
    cell = Cell(pins=False)
    cell.pin("D", 3, height=1.0, width=width)
    cell.pin("DN", 4, bottom=8.0)
    lef_path, gds_path = cell.save(tmp_path)
    content = lef_path.read_text()
    start, end = pin_block(content, "D")
    block = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \3 \2 \1 \4 ;", content[start:end])
    lef_path.write_text(content[:start] + block + content[end:])
    found = findings(gds_path, lef_path, cell.ports)
    assert failed(found) == ({"pins"} if fails else set())


def test_metal1_signal_pin_fails(tmp_path):
    print("signal pin on Metal1")
    cell = Cell(pins=False)
    x = template.pin_track_x(3)
    cell.sketch.pin("Metal1", "A", x - template.PIN_WIDTH / 2, 6, x + template.PIN_WIDTH / 2, 8)
    cell.ports.insert(0, ("A", "INPUT", "SIGNAL"))
    assert failures(cell, tmp_path) == {"pins"}


def test_signal_pin_on_the_bias_track_fails(tmp_path):
    print("signal pin A on Metal3 inside the bias track band")
    cell = Cell(pins=False)
    x = template.pin_track_x(3)
    cell.sketch.box("Metal3.pin", x - 0.15, template.BIAS_TRACK[0], x + 0.15, template.BIAS_TRACK[1])
    cell.sketch.label("Metal3", "A", x, template.BIAS_TRACK_Y)
    cell.ports.insert(0, ("A", "INPUT", "SIGNAL"))
    with pytest.raises(lef.LefError):
        cell.save_lef(tmp_path)

    # write the LEF by hand, since the writer refuses a second name on the bias track's pin shape
    cell = Cell(pins=False)
    lef_path, gds_path = cell.save(tmp_path)
    content = lef_path.read_text()
    stub = (f"  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;\n"
            f"        RECT {x - 0.15:.3f} {template.BIAS_TRACK[0]:.3f} {x + 0.15:.3f} {template.BIAS_TRACK[1]:.3f} ;\n"
            f"    END\n  END A\n")
    lef_path.write_text(content.replace("  PIN VBN\n", stub + "  PIN VBN\n", 1))
    found = checked(gds_path, lef_path, cell.ports + [("A", "INPUT", "SIGNAL")])
    assert "pins" in found


@pytest.mark.parametrize("true_track, complement_track, fails", [(3, 4, False), (4, 3, True), (3, 5, True), (6, 5, True)])
def test_pair_tracks(tmp_path, true_track, complement_track, fails):
    print(f"CK on track {true_track}, CKN on track {complement_track}")
    cell = Cell(pins=False)
    cell.pin("CK", true_track)
    cell.pin("CKN", complement_track)
    assert failures(cell, tmp_path) == ({"pairs"} if fails else set())


@pytest.mark.parametrize("name", ["D", "DN"])
def test_pair_pin_on_two_tracks(tmp_path, name):
    print(f"{name} drawn on its own track and again on track 6")
    cell = Cell()
    x = template.pin_track_x(6)
    half = template.PIN_WIDTH / 2
    cell.sketch.pin("Metal2", name, x - half, 8.0, x + half, 9.5)
    found = inspect(cell, tmp_path)
    assert failed(found) == {"pairs"}
    assert "spreads over several tracks" in said(found, "pairs")


# side keep-out

@pytest.mark.parametrize("depth, fails", [(0.0, False), (0.01, True), (0.47, True)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_metal2_in_keepout(tmp_path, depth, fails, side):
    print(f"Metal2 {depth} um into the {side} keep-out")
    cell = Cell()
    edge = template.SIDE_KEEPOUT - depth
    left, right = (edge, edge + template.PIN_WIDTH) if side == "left" else (WIDTH - edge - template.PIN_WIDTH, WIDTH - edge)
    cell.sketch.box("Metal2", left, 6, right, 8)
    assert failures(cell, tmp_path) == ({"keepout"} if fails else set())


@pytest.mark.parametrize("layer, bottom, top", [
    ("GatPoly", 6, 7),
    ("Activ", 6, 7),
    ("Cont", 6, 6.16),
    ("Metal1", template.VSS_RAIL[1], template.VSS_RAIL[1] + 0.3),
    ("Via1", 6, 6.19),
])
def test_layer_in_keepout(tmp_path, layer, bottom, top):
    print(f"{layer} in the left keep-out")
    cell = Cell()
    cell.sketch.box(layer, 0.1, bottom, 0.3, top)
    assert "keepout" in failures(cell, tmp_path)


# metals

def test_metal3_in_slice_band_fails(tmp_path):
    print("Metal3 in the slice interconnect band")
    cell = Cell()
    x = template.pin_track_x(5)
    cell.sketch.box("Metal3", x - 0.15, template.SLICE_METAL3[0], x + 0.15, template.SLICE_METAL3[0] + 1)
    assert failures(cell, tmp_path) == {"metals"}


def test_metal3_between_rail_and_track_fails(tmp_path):
    print("Metal3 between the VSS shadow and the bias track")
    cell = Cell()
    x = template.pin_track_x(5)
    cell.sketch.box("Metal3", x - 0.15, template.VSS_RAIL[1] + 0.3, x + 0.15, template.BIAS_TRACK[0] - 0.3)
    assert failures(cell, tmp_path) == {"metals"}


def test_metal4_fails(tmp_path):
    print("Metal4 in the cell")
    cell = Cell()
    cell.cell.shapes(cell.layout.layer(50, 0)).insert(db.Box(1000, 6000, 2000, 7000))
    assert failures(cell, tmp_path) == {"metals"}


# inputs that cannot be checked

def test_missing_files(tmp_path, library):
    print("missing GDS and missing LEF")
    cell = Cell()
    library(cell)
    lef_path, gds_path = cell.save(tmp_path)
    with pytest.raises(template_check.InputError) as error:
        template_check.check(tmp_path / "none.gds", lef_path, ports=cell.ports)
    print(f"  {error.value}")
    assert "none.gds" in str(error.value)
    with pytest.raises(template_check.InputError) as error:
        template_check.check(gds_path, tmp_path / "none.lef", ports=cell.ports)
    print(f"  {error.value}")
    assert "none.lef" in str(error.value)
    assert run(tmp_path / "none.gds", lef_path) == 2
    assert run(gds_path, tmp_path / "none.lef") == 2


def test_garbled_gds(tmp_path, library):
    print("GDS of random bytes, a GDS cut short and an empty GDS")
    cell = Cell()
    library(cell)
    lef_path, gds_path = cell.save(tmp_path)
    content = gds_path.read_bytes()
    garbled = {"noise.gds": random.Random(1).randbytes(len(content)),
               "cut.gds": content[:len(content) // 2],
               "empty.gds": b""}
    for name, data in garbled.items():
        path = tmp_path / name
        path.write_bytes(data)
        with pytest.raises(template_check.InputError) as error:
            template_check.check(path, lef_path, ports=cell.ports)
        print(f"  {error.value}")
        assert name in str(error.value)
        assert run(path, lef_path) == 2


def swap(content, old, new, below=0):
    """Replace the first old by new; returns the text and the line of old, moved down by below lines"""
    assert old in content, old
    return content.replace(old, new, 1), line_of(content, old) + below


def insert(content, before, added):
    """Insert a line after the first line before; returns the text and the line of the new one"""
    return swap(content, before, before + added, 1)


def line_of(content, text, after=0):
    return content[:content.index(text, after)].count("\n") + 1


def first_rect(content, value):
    """Put value in place of the first number of the first RECT"""
    match = re.search(r"RECT (\S+)", content)
    return content[:match.start(1)] + value + content[match.end(1):], line_of(content, "RECT ")


def cut(content):
    short = content[:len(content) * 2 // 3]
    return short, len(short.splitlines())


def without_size(content):
    short = "".join(line for line in content.splitlines(keepends=True) if "SIZE" not in line)
    return short, line_of(short, f"END {NAME}\n")


def without_macro(content):
    short = content[:content.index("MACRO")] + "END LIBRARY\n"
    return short, line_of(short, "END LIBRARY")


def pin_twice(content):
    start, end = pin_block(content, "D")
    doubled = content[:end] + content[start:end] + content[end:]
    return doubled, line_of(doubled, "  END D\n", end)


def macro_twice(content):
    macro = content[content.index("MACRO"):content.index("END LIBRARY")]
    doubled = content.replace("END LIBRARY", macro + "END LIBRARY")
    return doubled, line_of(doubled, "MACRO", content.index("END LIBRARY"))


SIZE = f"SIZE {WIDTH:.3f} BY {template.HEIGHT:.3f} ;"

PARSE_ERRORS = {
    "ends early": cut,
    "empty": lambda content: ("", 1),
    "comment only": lambda content: (content.splitlines(keepends=True)[0], 1),
    "not UTF-8": lambda content: swap(content, "  CLASS BLOCK ;", "  CLASS BLOCK ; # \xff"),
    "no SIZE": without_size,
    "no MACRO": without_macro,
    "top statement": lambda content: swap(content, "VERSION", "UNITS ;\nVERSION"),
    "MACRO statement": lambda content: insert(content, "  SYMMETRY Y ;\n", "  PROPERTY jetsam 1 ;\n"),
    "PIN statement": lambda content: insert(content, "    USE SIGNAL ;\n", "    ANTENNAGATEAREA 0.2 ;\n"),
    "OBS statement": lambda content: insert(content, "  OBS\n", "    POLYGON 0 0 1 0 1 1 ;\n"),
    "END not closing MACRO": lambda content: swap(content, f"END {NAME}\n", "END jd_other\n"),
    "END not closing PIN": lambda content: swap(content, "  END D\n", "  END DX\n"),
    "END outside a macro": lambda content: swap(content, "END LIBRARY", "END LIB"),
    "text after END LIBRARY": lambda content: (content + "MACRO jd_extra\n", len(content.splitlines()) + 1),
    "RECT before LAYER": lambda content: swap(content, "      LAYER Metal2 ;\n", ""),
    "LAYER naming two layers": lambda content: swap(content, "LAYER Metal2 ;", "LAYER Metal2 Metal3 ;"),
    "LAYER naming none": lambda content: swap(content, "LAYER Metal2 ;", "LAYER ;"),
    "SIZE without BY": lambda content: swap(content, SIZE, SIZE.replace(" BY", "")),
    "SIZE not numeric": lambda content: swap(content, SIZE, SIZE.replace("4.800", "4.8x0")),
    "SIZE nan": lambda content: swap(content, SIZE, SIZE.replace("4.800", "nan")),
    "SIZE inf": lambda content: swap(content, SIZE, SIZE.replace("15.120", "inf")),
    "ORIGIN one number": lambda content: swap(content, "ORIGIN 0 0 ;", "ORIGIN 0 ;"),
    "ORIGIN three numbers": lambda content: swap(content, "ORIGIN 0 0 ;", "ORIGIN 0 0 0 ;"),
    "ORIGIN nan": lambda content: swap(content, "ORIGIN 0 0 ;", "ORIGIN nan 0 ;"),
    "ORIGIN inf": lambda content: swap(content, "ORIGIN 0 0 ;", "ORIGIN 0 inf ;"),
    "RECT nan": lambda content: first_rect(content, "nan"),
    "RECT inf": lambda content: first_rect(content, "inf"),
    "RECT -inf": lambda content: first_rect(content, "-inf"),
    "RECT overflow": lambda content: first_rect(content, "1e999"),
    "RECT three numbers": lambda content: swap(content, "RECT 0.000 ", "RECT "),
    "PIN twice": pin_twice,
    "MACRO twice": macro_twice,
    "SYMMETRY twice": lambda content: insert(content, "  SYMMETRY Y ;\n", "  SYMMETRY X ;\n"),
    "USE twice": lambda content: insert(content, "    USE SIGNAL ;\n", "    USE POWER ;\n"),
}


@pytest.mark.parametrize("edit_name", list(PARSE_ERRORS))
def test_lef_parse_error(tmp_path, library, edit_name):
    print(f"LEF edit: {edit_name}")
    cell = Cell()
    library(cell)
    lef_path, gds_path = cell.save(tmp_path)
    content, line = PARSE_ERRORS[edit_name](lef_path.read_text())
    lef_path.write_bytes(content.encode("latin-1"))
    with pytest.raises(template_check.InputError) as error:
        template_check.check(gds_path, lef_path, ports=cell.ports)
    print(f"  {error.value}")
    assert f"{lef_path}, line {line}: " in str(error.value)
    assert run(gds_path, lef_path) == 2


def test_lef_without_the_cell(tmp_path, library):
    print("LEF whose macro has another name")
    cell = Cell()
    library(cell)
    lef_path, gds_path = cell.save(tmp_path)
    lef_path.write_text(lef_path.read_text().replace(NAME, "jd_other"))
    with pytest.raises(template_check.InputError) as error:
        template_check.check(gds_path, lef_path, ports=cell.ports)
    print(f"  {error.value}")
    assert lef_path.name in str(error.value) and "jd_other" in str(error.value)
    assert run(gds_path, lef_path) == 2


def test_cell_choice(tmp_path, library):
    print("GDS with two top cells")
    cell = Cell()
    library(cell)
    cell.layout.create_cell("jd_stray")
    lef_path, gds_path = cell.save(tmp_path)
    assert run(gds_path, lef_path) == 2
    assert run(gds_path, lef_path, "--cell", NAME) == 0
    assert run(gds_path, lef_path, "--cell", "jd_stray") == 2
    assert run(gds_path, lef_path, "--cell", "jd_none") == 2


def test_checker_leaves_the_generators_out():
    print("importing the checker loads neither jetsam.pcells nor jetsam.cells")
    probe = ("import sys, jetsam.template_check; "
             "print(' '.join(sorted(name for name in sys.modules if name.startswith('jetsam'))))")
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    print(f"  {done.stdout.strip()}{done.stderr.strip()}")
    assert done.returncode == 0
    loaded = done.stdout.split()
    assert "jetsam.template_check" in loaded
    assert not [name for name in loaded if name.startswith(("jetsam.pcells", "jetsam.cells", "jetsam.cell"))]
