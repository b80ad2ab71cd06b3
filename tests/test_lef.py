"""LEF writer tests"""

import klayout.db as db
import pytest

from jetsam import lef, template, template_check
from jetsam.pcells import draw

NAME = "jd_probe"
WIDTH = 10 * template.PITCH
PORTS = [("D", "INPUT", "SIGNAL"), ("VBN", "INOUT", "ANALOG"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


def sketch():
    """A template cell with D on Metal2, VBN on the bias track and the supplies on Metal1 and Metal3"""
    layout = db.Layout()
    layout.dbu = template.DBU
    cell = layout.create_cell(NAME)
    drawing = draw.Sketch(layout, cell)
    draw.outline(drawing, WIDTH)

    # pin the supplies on rails and shadows
    for name, (bottom, top) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        for metal in ("Metal1", "Metal3"):
            drawing.box(metal + ".pin", 0, bottom, WIDTH, top)
            drawing.label(metal, name, WIDTH / 2, (bottom + top) / 2)

    # pin D
    x = template.pin_track_x(3)
    half = template.PIN_WIDTH / 2
    drawing.box("Metal2", x - half, template.BIAS_TRACK_Y, x + half, template.PIN_SPAN[0] + 1)
    drawing.pin("Metal2", "D", x - half, template.PIN_SPAN[0] + 1, x + half, template.PIN_SPAN[0] + 2.5)

    # add an L-shaped Metal1 net
    drawing.box("Metal1", 1.0, 6.0, 3.0, 6.3)
    drawing.box("Metal1", 2.7, 6.0, 3.0, 8.0)
    return drawing


def rects(layer_rects, layer):
    region = db.Region()
    for name, *corners in layer_rects:
        if name == layer:
            region.insert(db.DBox(*corners).to_itype(template.DBU))
    return region


def test_header_and_size(tmp_path):
    print("header and macro statements")
    drawing = sketch()
    content = lef.write(drawing.layout, drawing.cell, PORTS, tmp_path / "cell.lef")
    lines = content.splitlines()
    assert lines[0].startswith("#") and "jetsam/lef.py" in lines[0] and "do not edit" in lines[0]
    for statement in (f"MACRO {NAME}", "  CLASS BLOCK ;", f"  FOREIGN {NAME} 0 0 ;", "  ORIGIN 0 0 ;",
                      f"  SIZE {WIDTH:.3f} BY {template.HEIGHT:.3f} ;", "  SYMMETRY Y ;", "END LIBRARY"):
        assert statement in lines, statement


def test_pins_from_labelled_shapes(tmp_path):
    print("pins collected from labelled pin shapes")
    drawing = sketch()
    lef.write(drawing.layout, drawing.cell, PORTS, tmp_path / "cell.lef")
    macro = template_check.read_lef(tmp_path / "cell.lef")[NAME]
    assert list(macro.pins) == [port[0] for port in PORTS]
    for name, direction, use in PORTS:
        assert (macro.pins[name].direction, macro.pins[name].use) == (direction, use)

    x = template.pin_track_x(3)
    half = template.PIN_WIDTH / 2
    expected = ("Metal2", x - half, template.PIN_SPAN[0] + 1, x + half, template.PIN_SPAN[0] + 2.5)
    assert [tuple(round(value, 3) for value in rect[1:]) for rect in macro.pins["D"].rects] == \
        [tuple(round(value, 3) for value in expected[1:])]
    assert {rect[0] for rect in macro.pins["VDD"].rects} == {"Metal1", "Metal3"}
    assert [rect[0] for rect in macro.pins["VBN"].rects] == ["Metal3"]


def test_obstructions_cover_the_rest(tmp_path):
    print("OBS and pins together give back every metal shape")
    drawing = sketch()
    lef.write(drawing.layout, drawing.cell, PORTS, tmp_path / "cell.lef")
    macro = template_check.read_lef(tmp_path / "cell.lef")[NAME]
    pins = [rect for pin in macro.pins.values() for rect in pin.rects]
    for metal in template.CELL_METALS:
        drawn = db.Region(drawing.cell.begin_shapes_rec(drawing.layer(metal))).merged()
        taken, blocked = rects(pins, metal), rects(macro.obstructions, metal)
        print(f"  {metal}: {taken.count()} pin and {blocked.count()} OBS rectangles")
        assert ((taken + blocked) ^ drawn).is_empty()
        assert (taken & blocked).is_empty()
    assert not rects(macro.obstructions, "Metal1").is_empty()
    assert rects(macro.obstructions, "Metal3").is_empty()


def test_output_is_deterministic(tmp_path):
    print("two writes, and a write from the GDS read back")
    drawing = sketch()
    first = lef.write(drawing.layout, drawing.cell, PORTS, tmp_path / "first.lef")
    second = lef.write(drawing.layout, drawing.cell, PORTS, tmp_path / "second.lef")
    assert first == second
    drawing.layout.write(str(tmp_path / "cell.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / "cell.gds"))
    assert lef.text(layout, NAME, PORTS) == first


def test_missing_label_fails():
    print("port without a labelled pin shape")
    drawing = sketch()
    with pytest.raises(lef.LefError, match="QN"):
        lef.text(drawing.layout, drawing.cell, PORTS + [("QN", "OUTPUT", "SIGNAL")])


def test_label_outside_pin_fails():
    print("label beside its pin shape")
    drawing = sketch()
    drawing.label("Metal2", "D", template.pin_track_x(6), template.PIN_SPAN[0] + 2)
    with pytest.raises(lef.LefError, match="outside every Metal2.pin"):
        lef.text(drawing.layout, drawing.cell, PORTS)


def test_pin_shape_without_label_fails():
    print("pin shape without a label")
    drawing = sketch()
    x = template.pin_track_x(6)
    drawing.box("Metal2", x - 0.13, 6, x + 0.13, 8)
    drawing.box("Metal2.pin", x - 0.13, 6, x + 0.13, 8)
    with pytest.raises(lef.LefError, match="no label"):
        lef.text(drawing.layout, drawing.cell, PORTS)


def test_label_not_a_port_fails():
    print("pin shape labelled with a name that is not a port")
    drawing = sketch()
    ports = [port for port in PORTS if port[0] != "D"]
    with pytest.raises(lef.LefError, match="labelled D"):
        lef.text(drawing.layout, drawing.cell, ports)


def test_two_names_on_one_pin_fail():
    print("two labels on one pin shape")
    drawing = sketch()
    drawing.label("Metal2", "DN", template.pin_track_x(3), template.PIN_SPAN[0] + 2)
    with pytest.raises(lef.LefError, match="several names"):
        lef.text(drawing.layout, drawing.cell, PORTS + [("DN", "INPUT", "SIGNAL")])


def test_pin_shape_off_metal_fails():
    print("pin shape with no metal under it")
    drawing = sketch()
    x = template.pin_track_x(6)
    drawing.box("Metal2.pin", x - 0.13, 6, x + 0.13, 8)
    drawing.label("Metal2", "Q", x, 7)
    with pytest.raises(lef.LefError, match="not all on Metal2"):
        lef.text(drawing.layout, drawing.cell, PORTS + [("Q", "OUTPUT", "SIGNAL")])


def test_missing_boundary_fails():
    print("cell without prBoundary")
    drawing = sketch()
    drawing.cell.shapes(drawing.layer("prBoundary")).clear()
    with pytest.raises(lef.LefError, match="no prBoundary"):
        lef.text(drawing.layout, drawing.cell, PORTS)


@pytest.mark.parametrize("port", [("D", "IN", "SIGNAL"), ("D", "INPUT", "DATA"), ("D", "INPUT")])
def test_bad_port_fails(port):
    print(f"port {port}")
    drawing = sketch()
    with pytest.raises(lef.LefError):
        lef.text(drawing.layout, drawing.cell, [port] + PORTS[1:])
