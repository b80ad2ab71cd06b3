"""Drawing helpers shared by the JETSAM generators"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from jetsam import kit, template
from jetsam.layers import LAYERS

# Drop the device PCells' pin shapes and text, which would otherwise read as ports of the cell.
DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0)}

CONT = 0.16
VIA = 0.19
METAL_END = 0.05
POLY_ENCLOSURE = 0.07
ACTIV_ENCLOSURE = 0.07
# half the short side of a lone Via1 landing, large enough for the Metal1 minimum area
METAL1_PAD_ACROSS = 0.16


# Activ of a multi-finger kit nmos past its first and last gate pitch, together
ROW_ENDS = 0.30

# sheet, head and width-bias figures of the kit's rppd model
RPPD_SHEET = 260.0
RPPD_HEADS = 70e-6
RPPD_WIDTH_BIAS = 6e-9


class DrawError(ValueError):
    pass


def rppd_length(resistance, width):
    """Body length in um of a straight rppd of this resistance and width in um"""
    width_m = width * 1e-6
    return (resistance - RPPD_HEADS / width_m) * (width_m + RPPD_WIDTH_BIAS) / RPPD_SHEET * 1e6


def um(value):
    """Micrometres to database units, refusing values off the 5 nm grid"""
    units = value / template.DBU
    snapped = round(units)
    if abs(units - snapped) > 1e-6:
        raise DrawError(f"{value} um is off the {template.DBU} um database grid")
    if snapped % round(template.GRID / template.DBU):
        raise DrawError(f"{value} um is off the {template.GRID} um manufacturing grid")
    return snapped


def snap(value):
    """Round to the 5 nm manufacturing grid"""
    return round(round(value / template.GRID) * template.GRID, 3)


@dataclass
class Device:
    """A kit device placed in a cell, with its terminals in cell coordinates"""

    name: str
    activ: db.DBox
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    heads: list = field(default_factory=list)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def split_fingers(width, what, finger_max=2.0, finger_min=0.15):
    """Fewest fingers of at most finger_max um that split width on the 5 nm grid; returns (count, finger)"""
    count = max(1, math.ceil(width / finger_max - 1e-9))
    while True:
        finger = width / count
        if finger < finger_min - 1e-9:
            raise DrawError(f"{what} = {width} um cannot be split into fingers on the kit's 5 nm grid")
        if abs(finger / template.GRID - round(finger / template.GRID)) < 1e-6:
            return count, snap(finger)
        count += 1


def size_devices(sizes, widths, split):
    """Add w_, ng_ and finger_ of each device of widths to sizes, its fingers from split(device, total)"""
    for device, total in widths.items():
        count, finger = split(device, total)
        sizes[f"w_{device}"] = snap(count * finger)
        sizes[f"ng_{device}"] = count
        sizes[f"finger_{device}"] = finger
    return sizes


def row_span(fingers, pitch):
    """Activ length of a kit nmos of this many fingers at this finger pitch"""
    return round(fingers * pitch + ROW_ENDS, 3)


class Sketch:
    """A cell under construction"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.lib = kit.device_library()

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right - left <= 0 or top - bottom <= 0:
            raise DrawError(f"empty {name} box at ({x1}, {y1}, {x2}, {y2})")
        shape = db.Box(um(snap(left)), um(snap(bottom)), um(snap(right)), um(snap(top)))
        self.cell.shapes(self.layer(name)).insert(shape)
        return db.DBox(snap(left), snap(bottom), snap(right), snap(top))

    def square(self, name, x, y, size):
        half = size / 2
        return self.box(name, x - half, y - half, x + half, y + half)

    def label(self, name, text, x, y):
        trans = db.Trans(um(snap(x)), um(snap(y)))
        self.cell.shapes(self.layer(name + ".text")).insert(db.Text(text, trans))

    def pin(self, name, text, x1, y1, x2, y2):
        """A port: metal, pin shape and label"""
        self.box(name, x1, y1, x2, y2)
        self.box(name + ".pin", x1, y1, x2, y2)
        self.label(name, text, (x1 + x2) / 2, (y1 + y2) / 2)

    # vias and contacts

    def via1(self, x, y, horizontal=True, across=METAL1_PAD_ACROSS):
        """Via1 with a Metal1 pad long along x (or y) and a Metal2 pad long along y"""
        self.square("Via1", x, y, VIA)
        self._pad("Metal1", x, y, horizontal, across)
        self._pad("Metal2", x, y, False, VIA / 2 + 0.01)

    def via2(self, x, y, horizontal=True):
        """Via2 with a Metal2 pad long along y and a Metal3 pad long along x (or y)"""
        self.square("Via2", x, y, VIA)
        self._pad("Metal2", x, y, False, VIA / 2 + 0.01)
        self._pad("Metal3", x, y, horizontal, VIA / 2 + 0.01)

    def _pad(self, name, x, y, horizontal, across):
        along = VIA / 2 + METAL_END
        if horizontal:
            self.box(name, x - along, y - across, x + along, y + across)
        else:
            self.box(name, x - across, y - along, x + across, y + along)

    def poly_contact(self, x, y):
        """Cont on GatPoly with its Metal1 pad"""
        self.square("Cont", x, y, CONT)
        half = CONT / 2 + POLY_ENCLOSURE
        self.box("GatPoly", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - CONT / 2 - METAL_END, y - CONT / 2, x + CONT / 2 + METAL_END, y + CONT / 2)

    # kit devices

    def device(self, name, pcell, x, y, rotate=0, **params):
        """Place a SG13_dev PCell flat at (x, y), turned by rotate quarter turns, its parameters given as strings"""
        for key, value in params.items():
            if not isinstance(value, str):
                raise DrawError(f"{pcell} parameter {key} must be a string, not {value!r}")
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise DrawError(f"the kit has no PCell {pcell}")
        trans = db.Trans(rotate, False, um(snap(x)), um(snap(y)))
        found = self._terminals(name, variant, trans)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in DROPPED:
                continue
            region = db.Region(variant.begin_shapes_rec(index))
            if not region.is_empty():
                self.cell.shapes(index).insert(region.transformed(trans))
        self.layout.delete_cell(variant.cell_index())
        return found

    def measure(self, pcell, **params):
        """Activ box, or GatPoly box for a resistor, of a PCell placed at the origin"""
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        found = self._terminals("probe", variant, db.Trans())
        self.layout.delete_cell(variant.cell_index())
        return found.activ

    def _terminals(self, name, variant, trans):
        def boxes(layer):
            index = self.layout.find_layer(*layer)
            if index is None:
                return []
            region = db.Region(variant.begin_shapes_rec(index)).merged().transformed(trans)
            found = [shape.bbox().to_dtype(template.DBU) for shape in region.each()]
            return sorted(found, key=lambda b: (b.left, b.bottom))

        activ = boxes(LAYERS["Activ"])
        metal = boxes(LAYERS["Metal1"])
        poly = boxes(LAYERS["GatPoly"])
        if activ:
            box = activ[0]
            for other in activ[1:]:
                box = box + other
            strips = [m for m in metal if m.bottom >= box.bottom - 1e-6 and m.top <= box.top + 1e-6
                      and m.left >= box.left - 1e-6 and m.right <= box.right + 1e-6]
            return Device(name, box, strips=strips, gates=poly)
        region = poly[0]
        for other in poly[1:]:
            region = region + other
        return Device(name, region, heads=metal)


def outline(sketch, width, bias=True, bias_pin=True):
    """Draw the template: rails, shadows, via stacks, taps, NWell band, bias track and boundary; a cell with no
    tail of its own draws the track without a pin, to carry VBN through a slice"""
    height = template.HEIGHT
    if abs(width / template.PITCH - round(width / template.PITCH)) > 1e-6:
        raise DrawError(f"cell width {width} um is not a multiple of {template.PITCH} um")

    # rails and their Metal3 shadows
    for bottom, top in (template.VSS_RAIL, template.VDD_RAIL):
        sketch.box("Metal1", 0, bottom, width, top)
        sketch.box(template.SHADOW_LAYER, 0, bottom, width, top)

    # via stacks joining each rail to its shadow
    pad_w, pad_h = template.STACK_PAD
    for bottom, top in (template.VSS_RAIL, template.VDD_RAIL):
        middle = (bottom + top) / 2
        for x in template.stack_positions(width):
            sketch.box("Metal2", x - pad_w / 2, middle - pad_h / 2, x + pad_w / 2, middle + pad_h / 2)
            for dy in template.STACK_VIA_OFFSETS:
                sketch.square("Via1", x, middle + dy, VIA)
                sketch.square("Via2", x, middle + dy, VIA)

    # substrate tap strip under VSS
    low, high = template.PTAP_ACTIV
    inset = template.TAP_INSET
    sketch.box("Activ", inset, low, width - inset, high)
    sketch.box("pSD", 0, template.TAP_PSD[0], width, template.TAP_PSD[1])
    _tap_contacts(sketch, width, (low + high) / 2)

    # NWell tap strip under VDD
    low, high = template.NTAP_ACTIV
    sketch.box("Activ", inset, low, width - inset, high)
    _tap_contacts(sketch, width, (low + high) / 2)

    # NWell band
    band_low, band_high = template.NWELL_BAND
    edge = template.NWELL_EDGE_WIDTH
    top = low - 0.31
    sketch.box("NWell", 0, top, width, band_high)
    sketch.box("NWell", 0, band_low, edge, band_high)
    sketch.box("NWell", width - edge, band_low, width, band_high)

    # bias track, pinned as VBN where the cell has a tail
    if bias:
        track = sketch.box(template.BIAS_TRACK_LAYER, 0, template.BIAS_TRACK[0], width, template.BIAS_TRACK[1])
        if bias_pin:
            sketch.box(template.BIAS_TRACK_LAYER + ".pin", track.left, track.bottom, track.right, track.top)
            sketch.label(template.BIAS_TRACK_LAYER, template.BIAS_NET, track.center().x, track.center().y)

    sketch.box("prBoundary", 0, 0, width, height)


def _tap_contacts(sketch, width, y):
    x = template.TAP_CONT_OFFSET + template.PITCH
    while x + CONT / 2 <= width - template.TAP_INSET - ACTIV_ENCLOSURE + 1e-9:
        sketch.square("Cont", x, y, CONT)
        x = round(x + template.TAP_CONT_PITCH, 3)


def supplies(sketch, width):
    """Make the rails and their shadows the VDD and VSS ports"""
    for name, (bottom, top) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        for layer in ("Metal1", template.SHADOW_LAYER):
            sketch.box(layer + ".pin", 0, bottom, width, top)
            sketch.label(layer, name, width / 2, (bottom + top) / 2)


class Row:
    """A row of fingers from one kit nmos or pmos PCell, its strips and gates named by net"""

    def __init__(self, sketch, name, x, y, fingers, finger, length, nets, pcell="nmos"):
        self.device = sketch.device(name, pcell, x, y, w=f"{snap(finger * fingers):g}u", l=f"{length}u",
                                    ng=str(fingers))
        self.strip_nets, self.gate_nets = nets
        strips = sorted(self.device.strips, key=lambda b: b.left)
        gates = sorted(self.device.gates, key=lambda b: b.left)
        if len(strips) != len(self.strip_nets) or len(gates) != len(self.gate_nets):
            raise DrawError(f"{name}: the kit drew {len(strips)} strips and {len(gates)} gates, "
                                 f"not {len(self.strip_nets)} and {len(self.gate_nets)}")
        self.strips, self.gates = strips, gates
        self.bottom, self.top = self.device.activ.bottom, self.device.activ.top

    @property
    def activ(self):
        return self.device.activ

    def strips_of(self, net):
        return [s for s, n in zip(self.strips, self.strip_nets) if n == net]

    def gates_of(self, net):
        return [g for g, n in zip(self.gates, self.gate_nets) if n == net]
