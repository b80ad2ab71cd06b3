"""npn13G2 placement"""

from dataclasses import dataclass

import klayout.db as db

from jetsam import template
from jetsam.layers import LAYERS
from jetsam.pcells import draw

PCELL = "npn13G2"
TRANS = (26, 0)
TEXT = (63, 0)

# The kit's DRC knows an npn13G2 only by its name on TEXT inside TRANS, and its extra deck only where a Metal2.pin
# inside TRANS carries the text E. Sketch.device copies no text, so both are put back here.
NAME_ABOVE_CENTRE = 2.31

# pSD of the kit's npn13G2 past its TRANS
TRANS_INSET = 0.90

# unrelated N+ Activ and NWell must keep this far from TRANS (npnG2.d)
TRANS_SPACE = 1.21

# contacts up each side arm of the substrate-tie ring, and the Metal1 over them
ARM_CONT_PITCH = 0.36
ARM_CONT_LIFT = 0.20
ARM_METAL_HALF = 0.25

# Metal1 from the far emitter out to the ring's side arm, clear of the collector and base bars
EMITTER_LEAD_HALF = 0.20


@dataclass
class Npn:
    """An npn13G2 placed in a cell, its terminals and outlines in cell coordinates"""

    name: str
    nx: int
    flipped: bool
    collector: db.DBox
    base: db.DBox
    emitter: db.DBox
    emitters: list
    trans: db.DBox
    ring: db.DBox
    arms: tuple
    extent: db.DBox


def _boxes(layout, variant, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(variant.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(template.DBU).transformed(trans) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def _hole(layout, variant, trans):
    """Inner edge of the substrate-tie ring, the largest hole in the PCell's Activ"""
    region = db.Region(variant.begin_shapes_rec(layout.find_layer(*LAYERS["Activ"]))).merged()
    holes = [db.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
             for polygon in region.each() if polygon.holes()]
    return max(holes, key=lambda box: box.area()).to_dtype(template.DBU).transformed(trans)


def _join(boxes):
    joined = boxes[0]
    for box in boxes[1:]:
        joined = joined + box
    return joined


def clear_of(x):
    """Left edge of the pSD of an npn13G2 whose TRANS keeps its space from N+ Activ or NWell ending at x"""
    return draw.snap(x + TRANS_SPACE - TRANS_INSET)


def beside(npn):
    """Left edge of the pSD of a second npn13G2 whose ring shares the right arm of npn's"""
    return draw.snap(npn.arms[1].left - (npn.ring.left - npn.extent.left))


def place(sketch, name, left, nx, flipped=False):
    """Place an npn13G2 of nx emitters with its pSD from x = left and from the cell's bottom edge, the lower arm of
    its substrate-tie ring on the ptap strip and its side arms contacted down to the VSS rail; flipped turns it
    half a turn, base bar on top"""
    layout = sketch.layout
    params = {"Nx": str(nx)}
    rotate = 2 if flipped else 0

    # measure the PCell, then set its pSD's lower left corner on (left, 0)
    variant = layout.create_cell(PCELL, "SG13_dev", params)
    if variant is None:
        raise draw.DrawError(f"the kit has no PCell {PCELL}")
    extent = variant.dbbox().transformed(db.DTrans(rotate, False, 0, 0))
    x, y = draw.snap(left - extent.left), draw.snap(-extent.bottom)
    trans = db.DTrans(rotate, False, x, y)
    metal1 = _boxes(layout, variant, LAYERS["Metal1"], trans)
    metal2 = _boxes(layout, variant, LAYERS["Metal2"], trans)
    outline = _join(_boxes(layout, variant, TRANS, trans))
    ring = _join(_boxes(layout, variant, LAYERS["Activ"], trans))
    inner = _hole(layout, variant, trans)
    layout.delete_cell(variant.cell_index())
    if outline.top + TRANS_SPACE > template.NWELL_BAND[0]:
        raise draw.DrawError(f"{name}: TRANS reaches y = {outline.top}, too close to the NWell band")
    sketch.device(name, PCELL, x, y, rotate=rotate, **params)

    # drop the emitter's pin shape, which would read as a port of the cell, and name the device for the DRC
    pins = sketch.cell.shapes(sketch.layer("Metal2.pin"))
    for shape in [shape for shape in pins.each() if shape.dbbox().inside(outline)]:
        pins.erase(shape)
    label = db.DTrans(outline.center().x, draw.snap(y - NAME_ABOVE_CENTRE if flipped else y + NAME_ABOVE_CENTRE))
    sketch.cell.shapes(layout.layer(*TEXT)).insert(db.DText(PCELL, label))

    # sort the Metal1: emitters are taller than wide, the base bar lies below them, or above when flipped
    emitters = sorted((box for box in metal1 if box.height() > box.width()), key=lambda box: box.left)
    bars = sorted((box for box in metal1 if box.width() > box.height()), key=lambda box: box.bottom)
    base, collector = (bars[-1], bars[0]) if flipped else (bars[0], bars[-1])

    # contact both side arms of the ring and run their Metal1 down into the rail
    arms = (db.DBox(ring.left, ring.bottom, inner.left, ring.top),
            db.DBox(inner.right, ring.bottom, ring.right, ring.top))
    low = template.PTAP_ACTIV[1] + ARM_CONT_LIFT
    for arm in arms:
        middle = draw.snap(arm.center().x)
        count = int((arm.top - draw.ACTIV_ENCLOSURE - draw.CONT / 2 - low) / ARM_CONT_PITCH) + 1
        for i in range(count):
            sketch.square("Cont", middle, draw.snap(low + i * ARM_CONT_PITCH), draw.CONT)
        top = low + (count - 1) * ARM_CONT_PITCH + draw.CONT / 2 + draw.METAL_END
        sketch.box("Metal1", middle - ARM_METAL_HALF, template.VSS_RAIL[1] - 0.1, middle + ARM_METAL_HALF, top)

    emitter = next(box for box in metal2 if box.overlaps(emitters[0]))
    return Npn(name, nx, flipped, collector, base, emitter, emitters, outline, ring, arms, extent.moved(x, y))


def emitter_pin(sketch, npn, net, x, bottom=None):
    """A vertical Metal2 pin of net on the emitter bar, centred on x, up to the bar's top; it carries the text E
    that the kit's extra deck looks for"""
    bar = npn.emitter
    low = bar.bottom if bottom is None else bottom
    half = template.PIN_WIDTH / 2
    if x - half < bar.left or x + half > bar.right or low < bar.bottom:
        raise draw.DrawError(f"{npn.name}: the {net} pin at x = {x} leaves the emitter bar")
    sketch.pin("Metal2", net, x - half, low, x + half, bar.top)
    label = db.DTrans(x, draw.snap((low + bar.top) / 2))
    sketch.cell.shapes(sketch.layout.layer(*TEXT)).insert(db.DText("E", label))


def ground_emitter(sketch, npn, side):
    """Run the emitter at one end (side -1 left, 1 right) out on Metal1 to the ring's contacted side arm"""
    end = npn.emitters[0] if side < 0 else npn.emitters[-1]
    arm = npn.arms[0] if side < 0 else npn.arms[1]
    middle = draw.snap(end.center().y)
    low, high = middle - EMITTER_LEAD_HALF, middle + EMITTER_LEAD_HALF
    reach = arm.center().x
    sketch.box("Metal1", min(end.left, reach - ARM_METAL_HALF), low, max(end.right, reach + ARM_METAL_HALF), high)
