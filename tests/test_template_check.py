"""Template check tests"""

import random

import klayout.db as db
import pytest

from jetsam import lef, template, template_check
from jetsam.pcells import draw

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

    def pin(self, name, track, bottom=template.PIN_SPAN[0] + 1, height=1.5, shift=0.0):
        x = template.pin_track_x(track) + shift
        half = template.PIN_WIDTH / 2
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
    lef_path, gds_path = cell.save(directory)
    return checked(gds_path, lef_path, bias)


def checked(gds_path, lef_path, bias=True):
    found = template_check.check(gds_path, lef_path, bias=bias)
    for rule, ok, message in found:
        print(f"  {rule:8} {'PASS' if ok else 'FAIL'}  {message}")
    return {rule for rule, ok, _ in found if not ok}


def run(*argv):
    print("  template_check", " ".join(str(arg) for arg in argv))
    return template_check.main([str(arg) for arg in argv])


# clean cells

def test_clean_cell_passes(tmp_path):
    print("clean cell")
    assert failures(Cell(), tmp_path) == set()
    lef_path, gds_path = tmp_path / f"{NAME}.lef", tmp_path / f"{NAME}.gds"
    assert run(gds_path, lef_path) == 0
    assert run(gds_path, lef_path, "--cell", NAME) == 0


def test_every_rule_reports(tmp_path):
    print("one line per rule on a clean cell")
    lef_path, gds_path = Cell().save(tmp_path)
    found = template_check.check(gds_path, lef_path)
    assert [rule for rule, _, _ in found] == list(template_check.RULES)


def test_cell_without_bias_passes_with_no_bias(tmp_path):
    print("cell without a bias track")
    cell = Cell(bias=False)
    assert failures(cell, tmp_path, bias=False) == set()
    assert failures(cell, tmp_path, bias=True) == {"bias"}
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
    assert "outline" in checked(cell.save_gds(tmp_path), lef_path)


def test_outline_without_boundary(tmp_path):
    print("no prBoundary")
    cell = Cell()
    lef_path = cell.save_lef(tmp_path)
    cell.clear("prBoundary")
    assert "outline" in checked(cell.save_gds(tmp_path), lef_path)


@pytest.mark.parametrize("old, new", [
    ("SIZE 4.800 BY", "SIZE 5.280 BY"),
    ("BY 15.120 ;", "BY 15.125 ;"),
    ("CLASS BLOCK ;", "CLASS CORE ;"),
])
def test_outline_lef_disagrees(tmp_path, old, new):
    print(f"LEF with {new}")
    lef_path, gds_path = Cell().save(tmp_path)
    content = lef_path.read_text()
    assert old in content
    lef_path.write_text(content.replace(old, new))
    assert checked(gds_path, lef_path) == {"outline"}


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


# taps and NWell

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


def test_metal1_signal_pin_fails(tmp_path):
    print("signal pin on Metal1")
    cell = Cell(pins=False)
    x = template.pin_track_x(3)
    cell.sketch.pin("Metal1", "A", x - template.PIN_WIDTH / 2, 6, x + template.PIN_WIDTH / 2, 8)
    cell.ports.insert(0, ("A", "INPUT", "SIGNAL"))
    assert failures(cell, tmp_path) == {"pins"}


@pytest.mark.parametrize("true_track, complement_track, fails", [(3, 4, False), (4, 3, True), (3, 5, True), (6, 5, True)])
def test_pair_tracks(tmp_path, true_track, complement_track, fails):
    print(f"CK on track {true_track}, CKN on track {complement_track}")
    cell = Cell(pins=False)
    cell.pin("CK", true_track)
    cell.pin("CKN", complement_track)
    assert failures(cell, tmp_path) == ({"pairs"} if fails else set())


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

def test_missing_files(tmp_path):
    print("missing GDS and missing LEF")
    lef_path, gds_path = Cell().save(tmp_path)
    with pytest.raises(template_check.InputError):
        template_check.check(tmp_path / "none.gds", lef_path)
    with pytest.raises(template_check.InputError):
        template_check.check(gds_path, tmp_path / "none.lef")
    assert run(tmp_path / "none.gds", lef_path) == 2
    assert run(gds_path, tmp_path / "none.lef") == 2


def test_garbled_gds(tmp_path):
    print("GDS of random bytes, and a GDS cut short")
    lef_path, gds_path = Cell().save(tmp_path)
    content = gds_path.read_bytes()
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(1).randbytes(len(content)))
    assert run(noise, lef_path) == 2
    cut = tmp_path / "cut.gds"
    cut.write_bytes(content[:len(content) // 2])
    assert run(cut, lef_path) == 2
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert run(empty, lef_path) == 2


@pytest.mark.parametrize("edit", ["truncate", "unknown", "no size", "no macro", "renamed", "bad number"])
def test_garbled_lef(tmp_path, edit):
    print(f"LEF edit: {edit}")
    lef_path, gds_path = Cell().save(tmp_path)
    content = lef_path.read_text()
    if edit == "truncate":
        content = content[:len(content) * 2 // 3]
    elif edit == "unknown":
        content = content.replace("    USE SIGNAL ;", "    USE SIGNAL ;\n    ANTENNAGATEAREA 0.2 ;", 1)
    elif edit == "no size":
        content = "\n".join(line for line in content.splitlines() if "SIZE" not in line) + "\n"
    elif edit == "no macro":
        content = content[:content.index("MACRO")] + "END LIBRARY\n"
    elif edit == "renamed":
        content = content.replace(NAME, "jd_other")
    elif edit == "bad number":
        content = content.replace("SIZE 4.800", "SIZE 4.8x0")
    lef_path.write_text(content)
    with pytest.raises(template_check.InputError) as error:
        template_check.check(gds_path, lef_path)
    print(f"  {error.value}")
    assert run(gds_path, lef_path) == 2


def test_cell_choice(tmp_path):
    print("GDS with two top cells")
    cell = Cell()
    cell.layout.create_cell("jd_stray")
    lef_path, gds_path = cell.save(tmp_path)
    assert run(gds_path, lef_path) == 2
    assert run(gds_path, lef_path, "--cell", NAME) == 0
    assert run(gds_path, lef_path, "--cell", "jd_stray") == 2
    assert run(gds_path, lef_path, "--cell", "jd_none") == 2

