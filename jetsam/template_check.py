"""Template check of a cell's GDS and LEF"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jetsam import ports as ports_table
from jetsam import slices, template
from jetsam.slices import SLICES
from jetsam.layers import LAYERS

RULES = ("outline", "ports", "rails", "shadows", "stacks", "taps", "nwell", "bias", "pins", "pairs", "keepout",
         "metals")
UPPER_LAYERS = {49: "Via3", 50: "Metal4", 66: "Via4", 67: "Metal5",
                125: "TopVia1", 126: "TopMetal1", 133: "TopVia2", 134: "TopMetal2"}
SLICE_UPPER_LAYERS = (49, 50)
SUPPLY_USES = ("POWER", "GROUND")
TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class InputError(Exception):
    """A GDS or LEF that cannot be checked"""


# LEF reading

@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    cls: str = None
    size: tuple = None
    origin: tuple = None
    symmetry: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


class _Tokens:
    def __init__(self, path, content):
        self.path = path
        self.items = []
        for number, line in enumerate(content.splitlines(), 1):
            for token in TOKEN.findall(line):
                if token.startswith("#"):
                    break
                self.items.append((token, number))
        self.end = max(1, len(content.splitlines()))
        self.position = 0
        self.current = 1

    def fail(self, message, line=None):
        raise InputError(f"{self.path}, line {line or self.current}: {message}")

    def next(self):
        if self.position >= len(self.items):
            self.fail("the LEF ends early, before END LIBRARY", self.end)
        token, self.current = self.items[self.position]
        self.position += 1
        return token

    def statement(self):
        """Tokens up to the closing semicolon"""
        found = []
        while True:
            token = self.next()
            if token == ";":
                return found
            found.append(token)

    def numbers(self, keyword, count):
        values = self.statement()
        if len(values) != count:
            self.fail(f"{keyword} {' '.join(values)} wants {count} numbers, not {len(values)}")
        return self.finite(f"{keyword} {' '.join(values)}", values)

    def finite(self, statement, values):
        # Refuse nan, inf and overflow here, since a rule would stop on them with no file or line.
        for value in values:
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                self.fail(f"{statement}: {value} is not a finite number")
        return tuple(float(value) for value in values)

    def once(self, seen, keyword, block):
        if keyword in seen:
            self.fail(f"{keyword} given twice in {block}")
        seen.add(keyword)


def read_lef(path):
    """Macros of a LEF file by name; only the statements jetsam/lef.py writes, plus SITE and SHAPE"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no LEF file {path}")
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise InputError(f"cannot read LEF {path}: {error}") from error
    try:
        content = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw[:error.start].count(b"\n") + 1
        raise InputError(f"{path}, line {line}: byte {raw[error.start]:#04x} is not UTF-8 text") from error
    tokens = _Tokens(path, content)
    macros = {}
    while True:
        keyword = tokens.next()
        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            tokens.statement()
        elif keyword == "MACRO":
            name = tokens.next()
            if name in macros:
                tokens.fail(f"MACRO {name} given twice")
            macros[name] = _macro(tokens, name)
        elif keyword == "END":
            if tokens.next() != "LIBRARY":
                tokens.fail("END outside a macro must be END LIBRARY")
            break
        else:
            tokens.fail(f"unexpected statement {keyword}")
    if tokens.position != len(tokens.items):
        tokens.fail("text after END LIBRARY", tokens.items[tokens.position][1])
    if not macros:
        tokens.fail("the LEF holds no MACRO")
    return macros


def _macro(tokens, name):
    macro = Macro(name)
    seen = set()
    block = f"MACRO {name}"
    while True:
        keyword = tokens.next()
        if keyword in ("CLASS", "ORIGIN", "SIZE", "SYMMETRY"):
            tokens.once(seen, keyword, block)
        if keyword == "CLASS":
            macro.cls = " ".join(tokens.statement())
        elif keyword == "SIZE":
            values = tokens.statement()
            if len(values) != 3 or values[1] != "BY":
                tokens.fail(f"SIZE {' '.join(values)} is not 'w BY h'")
            macro.size = tokens.finite(f"SIZE {' '.join(values)}", values[0::2])
        elif keyword == "ORIGIN":
            macro.origin = tokens.numbers("ORIGIN", 2)
        elif keyword == "SYMMETRY":
            macro.symmetry = tuple(tokens.statement())
        elif keyword in ("FOREIGN", "SITE"):
            tokens.statement()
        elif keyword == "PIN":
            pin = _pin(tokens, tokens.next())
            if pin.name in macro.pins:
                tokens.fail(f"PIN {pin.name} given twice in {block}")
            macro.pins[pin.name] = pin
        elif keyword == "OBS":
            macro.obstructions.extend(_geometry(tokens, "OBS"))
        elif keyword == "END":
            if tokens.next() != name:
                tokens.fail(f"END does not close {block}")
            break
        else:
            tokens.fail(f"unexpected statement {keyword} in {block}")
    if macro.size is None:
        tokens.fail(f"{block} has no SIZE")
    return macro


def _pin(tokens, name):
    pin = Pin(name)
    seen = set()
    while True:
        keyword = tokens.next()
        if keyword in ("DIRECTION", "USE"):
            tokens.once(seen, keyword, f"PIN {name}")
        if keyword == "DIRECTION":
            pin.direction = " ".join(tokens.statement())
        elif keyword == "USE":
            pin.use = " ".join(tokens.statement())
        elif keyword == "SHAPE":
            tokens.statement()
        elif keyword == "PORT":
            pin.rects.extend(_geometry(tokens, "PORT"))
        elif keyword == "END":
            if tokens.next() != name:
                tokens.fail(f"END does not close PIN {name}")
            return pin
        else:
            tokens.fail(f"unexpected statement {keyword} in PIN {name}")


def _geometry(tokens, block):
    """(layer, left, bottom, right, top) of the RECTs in a PORT or OBS block"""
    rects = []
    layer = None
    while True:
        keyword = tokens.next()
        if keyword == "LAYER":
            values = tokens.statement()
            if len(values) != 1:
                tokens.fail(f"LAYER {' '.join(values)} names more than one layer" if values else "LAYER names no layer")
            layer = values[0]
        elif keyword == "RECT":
            if layer is None:
                tokens.fail(f"RECT before any LAYER in {block}")
            x1, y1, x2, y2 = tokens.numbers("RECT", 4)

            # order the corners, since LEF gives any two opposite ones
            rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif keyword == "END":
            return rects
        else:
            tokens.fail(f"unexpected statement {keyword} in {block}")


# GDS reading

def read_gds(path, name=None):
    """Layout and the cell to check: the named one, or the only top cell"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"KLayout cannot read {path}: {error}") from error
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({found}); name one with --cell")
    return layout, tops[0]


class Geometry:
    """The flattened shapes of the checked cell, in database units"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.cache = {}
        boundary = self.region("prBoundary")
        extent = boundary.bbox() if not boundary.is_empty() else cell.bbox()
        self.width = extent.right
        self.height = extent.top
        self.extent = cell.bbox() + db.Box(0, 0, self.width, self.height)

    def to_dbu(self, value):
        return round(value / self.dbu)

    def to_um(self, value):
        return f"{round(value * self.dbu, 6):g}"

    def region(self, name):
        if name not in self.cache:
            number, datatype = LAYERS[name]
            self.cache[name] = self.numbered(number, datatype)
        return self.cache[name]

    def numbered(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def strip(self, span, left=0, right=None):
        """Box from left to right over a y range given in um"""
        right = self.width if right is None else right
        return db.Region(db.Box(left, self.to_dbu(span[0]), right, self.to_dbu(span[1])))

    def band(self, span):
        """A y range in um across everything drawn, beyond the outline too"""
        return self.strip(span, self.extent.left, self.extent.right)

    def place(self, shapes):
        box = shapes.bbox() if isinstance(shapes, db.Region) else shapes
        return f"({self.to_um(box.left)}, {self.to_um(box.bottom)}; {self.to_um(box.right)}, {self.to_um(box.top)})"


def _name(layout, index):
    info = layout.get_info(index)
    for name, pair in LAYERS.items():
        if pair == (info.layer, info.datatype):
            return name
    return f"{info.layer}/{info.datatype}"


# template rules

@dataclass
class Expected:
    """What the checked cell is held to beyond the template: its ports, whether it has a bias track, and whether
    it is a slice, which alone may use the slice interconnect"""
    ports: tuple
    bias: bool = True
    slice: bool = False


def rule_outline(shapes, macro, expected):
    failures = []
    boundary = shapes.region("prBoundary")
    polygons = list(boundary.each())
    if not polygons:
        failures.append("no prBoundary")
    elif len(polygons) != 1 or not polygons[0].is_box():
        failures.append(f"prBoundary is not a single box: {shapes.place(boundary)}")
    else:
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            failures.append(f"prBoundary starts at ({shapes.to_um(box.left)}, {shapes.to_um(box.bottom)}), "
                            f"not at the origin")
        if box.height() != shapes.to_dbu(template.HEIGHT):
            failures.append(f"height {shapes.to_um(box.height())} um, the template's is {template.HEIGHT} um")
        if box.width() <= 0 or box.width() % shapes.to_dbu(template.PITCH):
            failures.append(f"width {shapes.to_um(box.width())} um is not a multiple of {template.PITCH} um")
        if not shapes.cell.bbox().inside(box):
            failures.append(f"shapes reach {shapes.place(shapes.cell.bbox())}, beyond the prBoundary {shapes.place(box)}")

    # compare the LEF with the boundary
    size = tuple(shapes.to_dbu(value) for value in macro.size)
    if size != (shapes.width, shapes.height):
        failures.append(f"LEF SIZE {macro.size[0]:g} BY {macro.size[1]:g} differs from the prBoundary, "
                        f"{shapes.to_um(shapes.width)} by {shapes.to_um(shapes.height)}")
    if macro.origin not in (None, (0.0, 0.0)):
        failures.append(f"LEF ORIGIN {macro.origin[0]:g} {macro.origin[1]:g} is not 0 0")
    if macro.cls != "BLOCK":
        failures.append(f"LEF CLASS {macro.cls} is not BLOCK")

    # Allow a flip about the y axis only, since one about the x axis swaps VDD and VSS and moves the bias track.
    if macro.symmetry is None:
        failures.append("LEF has no SYMMETRY statement; the template allows SYMMETRY Y only")
    elif macro.symmetry != ("Y",):
        failures.append(f"LEF SYMMETRY {' '.join(macro.symmetry) or '(empty)'} is not Y")
    return failures, (f"{shapes.to_um(shapes.width)} x {shapes.to_um(shapes.height)} um at the origin, "
                      f"LEF agrees, SYMMETRY Y")


def rule_ports(shapes, macro, expected):
    failures = []
    names = [name for name, _, _ in expected.ports]

    # compare the expected ports
    for name, direction, use in expected.ports:
        pin = macro.pins.get(name)
        if pin is None:
            failures.append(f"PIN {name} is missing; the cell has port {name} ({direction} {use})")
            continue
        if pin.direction != direction:
            failures.append(f"PIN {name} DIRECTION {pin.direction or '(none)'}, the port is {direction}")
        if pin.use != use:
            failures.append(f"PIN {name} USE {pin.use or '(none)'}, the port is {use}")

    # refuse pins the cell does not have
    for name, pin in macro.pins.items():
        if name not in names:
            failures.append(f"PIN {name} is not a port of the cell (ports {', '.join(names)})")

    # refuse values LEF does not know
    for name, pin in macro.pins.items():
        if pin.use is not None and pin.use not in ports_table.USES:
            failures.append(f"PIN {name} USE {pin.use} is not a LEF USE ({', '.join(ports_table.USES)})")
        if pin.direction is not None and pin.direction not in ports_table.DIRECTIONS:
            failures.append(f"PIN {name} DIRECTION {pin.direction} is not a LEF DIRECTION "
                            f"({', '.join(ports_table.DIRECTIONS)})")
    return failures, f"pins {', '.join(names)} with the ports' DIRECTION and USE, no others"


def rule_rails(shapes, macro, expected):
    failures = []
    metal = shapes.region("Metal1")
    for name, span in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        missing = shapes.strip(span) - metal
        if not missing.is_empty():
            failures.append(f"{name} rail lacks Metal1 at {shapes.place(missing)}")
    return failures, "Metal1 VSS and VDD rails over the full width"


def rule_shadows(shapes, macro, expected):
    failures = []
    metal = shapes.region(template.SHADOW_LAYER)
    for name, span in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        missing = shapes.strip(span) - metal
        if not missing.is_empty():
            failures.append(f"{name} shadow lacks {template.SHADOW_LAYER} at {shapes.place(missing)}")
    return failures, f"{template.SHADOW_LAYER} shadows over both rails, full width"


def rule_stacks(shapes, macro, expected):
    failures = []
    counts = []
    largest = 0
    gap_max = shapes.to_dbu(template.STACK_GAP_MAX)
    edge_max = shapes.to_dbu(template.STACK_EDGE_MAX)
    metal2 = shapes.region("Metal2")
    for name, span in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        low, high = shapes.to_dbu(span[0]), shapes.to_dbu(span[1])

        # group the rail's vias into stacks
        vias = []
        for kind in ("Via1", "Via2"):
            for polygon in shapes.region(kind).each():
                box = polygon.bbox()
                if low <= box.center().y <= high:
                    vias.append((box.left, box.right, kind, polygon))
        vias.sort(key=lambda via: (via[0], via[1], via[2]))
        stacks = []
        for left, right, kind, polygon in vias:
            if stacks and left <= stacks[-1]["right"]:
                stack = stacks[-1]
                stack["right"] = max(stack["right"], right)
            else:
                stack = {"left": left, "right": right, "kinds": set(), "vias": db.Region()}
                stacks.append(stack)
            stack["kinds"].add(kind)
            stack["vias"].insert(polygon)

        # require both vias per stack
        centres = []
        for stack in stacks:
            centre = (stack["left"] + stack["right"]) // 2
            missing = {"Via1", "Via2"} - stack["kinds"]
            if missing:
                failures.append(f"{name} rail: stack at x={shapes.to_um(centre)} has no {' or '.join(sorted(missing))}")
                continue
            if not (stack["vias"] - metal2).is_empty():
                failures.append(f"{name} rail: stack at x={shapes.to_um(centre)} has vias off Metal2")
            centres.append(centre)
        counts.append(f"{len(centres)} on {name}")
        if not centres:
            failures.append(f"{name} rail has no Via1 and Via2 stack")
            continue

        # space the stacks
        if centres[0] > edge_max:
            failures.append(f"{name} rail: first stack at x={shapes.to_um(centres[0])} is more than "
                            f"{template.STACK_EDGE_MAX} um from the left edge")
        if shapes.width - centres[-1] > edge_max:
            failures.append(f"{name} rail: last stack at x={shapes.to_um(centres[-1])} is "
                            f"{shapes.to_um(shapes.width - centres[-1])} um from the right edge, "
                            f"more than {template.STACK_EDGE_MAX} um")
        for before, after in zip(centres, centres[1:]):
            largest = max(largest, after - before)
            if after - before > gap_max:
                failures.append(f"{name} rail: stacks at x={shapes.to_um(before)} and x={shapes.to_um(after)} are "
                                f"{shapes.to_um(after - before)} um apart, more than {template.STACK_GAP_MAX} um")
    return failures, f"stacks {', '.join(counts)}, largest gap {shapes.to_um(largest)} um"


def rule_taps(shapes, macro, expected):
    failures = []
    inset = shapes.to_dbu(template.TAP_INSET)
    activ, psd, cont, nwell = (shapes.region(name) for name in ("Activ", "pSD", "Cont", "NWell"))
    ptap = shapes.strip(template.PTAP_ACTIV, inset, shapes.width - inset)
    ntap = shapes.strip(template.NTAP_ACTIV, inset, shapes.width - inset)

    for name, strip in (("ptap", ptap), ("ntap", ntap)):
        missing = strip - activ
        if not missing.is_empty():
            failures.append(f"{name} strip lacks Activ at {shapes.place(missing)}")
        if (cont & strip).is_empty():
            failures.append(f"{name} strip has no Cont")

    # check implant and well
    missing = ptap - psd
    if not missing.is_empty():
        failures.append(f"ptap strip lacks pSD at {shapes.place(missing)}")
    missing = ntap - nwell
    if not missing.is_empty():
        failures.append(f"ntap strip lies outside NWell at {shapes.place(missing)}")
    stray = ntap & psd
    if not stray.is_empty():
        failures.append(f"pSD over the ntap strip at {shapes.place(stray)}")
    return failures, "ptap under VSS with pSD, ntap under VDD in NWell"


def rule_nwell(shapes, macro, expected):
    failures = []
    nwell = shapes.region("NWell")
    edge = shapes.to_dbu(template.NWELL_EDGE_WIDTH)
    for side, left, right in (("left", 0, edge), ("right", shapes.width - edge, shapes.width)):
        missing = shapes.strip(template.NWELL_BAND, left, right) - nwell
        if not missing.is_empty():
            failures.append(f"NWell band at the {side} edge lacks NWell at {shapes.place(missing)}")
    return failures, f"NWell band at both edges, {template.NWELL_EDGE_WIDTH} um wide or more"


def rule_bias(shapes, macro, expected):
    failures = []
    metal = shapes.region(template.BIAS_TRACK_LAYER)
    track = shapes.strip(template.BIAS_TRACK)
    rails = (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL))

    # The template module may itself be wrong, so hold the track clear of the rails whatever it says.
    low, high = (shapes.to_dbu(value) for value in template.BIAS_TRACK)
    for name, span in rails:
        if low <= shapes.to_dbu(span[1]) and high >= shapes.to_dbu(span[0]):
            failures.append(f"template bias track y {template.BIAS_TRACK[0]:g}..{template.BIAS_TRACK[1]:g} "
                            f"is not clear of the {name} rail y {span[0]:g}..{span[1]:g}")

    # check the drawn track
    if expected.bias:
        missing = track - metal
        if not missing.is_empty():
            failures.append(f"bias track lacks {template.BIAS_TRACK_LAYER} at {shapes.place(missing)}")
    drawn = metal & shapes.band(template.BIAS_TRACK)
    for name, span in rails:
        inside = drawn & shapes.band(span)
        if not inside.is_empty():
            failures.append(f"bias track {template.BIAS_TRACK_LAYER} at {shapes.place(inside)} lies in the {name} rail")

    # keep the shadows separate
    joined = metal.interacting(shapes.band(template.BIAS_TRACK))
    for name, span in rails:
        rail = shapes.band(span)
        shadow = metal.interacting(rail)
        spill = shadow - rail
        if not spill.is_empty():
            failures.append(f"{template.SHADOW_LAYER} at {shapes.place(spill)} joins the {name} shadow")
        if not joined.interacting(rail).is_empty():
            failures.append(f"bias track merges with the {name} shadow")
    if expected.bias:
        return failures, f"bias track y {template.BIAS_TRACK[0]:g}..{template.BIAS_TRACK[1]:g}, apart from both shadows"
    return failures, "no bias track required, shadows apart from other Metal3"


def rule_pins(shapes, macro, expected):
    failures = []
    width_um = shapes.width * shapes.dbu
    tracks = template.pin_tracks(width_um)
    offset = shapes.to_dbu(template.PIN_TRACK_OFFSET)
    pitch = shapes.to_dbu(template.PITCH)
    span = tuple(shapes.to_dbu(value) for value in template.PIN_SPAN)
    track_low, track_high = (shapes.to_dbu(value) for value in template.BIAS_TRACK)
    count = 0
    for pin in _signal_pins(macro, expected.ports):
        count += 1
        if not pin.rects:
            failures.append(f"{pin.name} has no PORT geometry")
        for layer, *corners in pin.rects:
            x1, y1, x2, y2 = (shapes.to_dbu(value) for value in corners)
            where = f"({' '.join(f'{value:g}' for value in corners)})"
            if layer == template.BIAS_TRACK_LAYER and pin.name == template.BIAS_NET:
                if y1 < track_low or y2 > track_high:
                    failures.append(f"{pin.name}: {layer} {where} is not on the bias track")
                continue
            if layer != template.PIN_LAYER:
                failures.append(f"{pin.name}: {layer} {where}; signal pins are on {template.PIN_LAYER}")
                continue

            # Double the centre so that an odd width stays in whole database units.
            twice = x1 + x2 - 2 * offset
            if twice % (2 * pitch):
                nearest = template.pin_track_x(round(twice / (2 * pitch)))
                failures.append(f"{pin.name}: {layer} {where} is centred at x={shapes.to_um((x1 + x2) / 2)}, "
                                f"off the pin tracks (nearest {nearest:g})")
            elif twice // (2 * pitch) not in tracks:
                failures.append(f"{pin.name}: {layer} {where} is on track {twice // (2 * pitch)}, "
                                f"not a pin track of a {width_um:g} um cell")
            if y2 - y1 <= x2 - x1:
                failures.append(f"{pin.name}: {layer} {where} is not vertical")
            if y2 - y1 < shapes.to_dbu(template.PIN_MIN_HEIGHT):
                failures.append(f"{pin.name}: {layer} {where} is {shapes.to_um(y2 - y1)} um tall, "
                                f"less than {template.PIN_MIN_HEIGHT} um")
            if y1 < span[0] or y2 > span[1]:
                failures.append(f"{pin.name}: {layer} {where} leaves the pin span "
                                f"y {template.PIN_SPAN[0]:g}..{template.PIN_SPAN[1]:g}")
    return failures, f"{count} signal pins on pin tracks"


def rule_pairs(shapes, macro, expected):
    failures = []
    pairs = []
    pitch = shapes.to_dbu(template.PITCH)
    offset = shapes.to_dbu(template.PIN_TRACK_OFFSET)

    def tracks(pin):
        return {round(((shapes.to_dbu(x1) + shapes.to_dbu(x2)) / 2 - offset) / pitch)
                for layer, x1, y1, x2, y2 in pin.rects if layer == template.PIN_LAYER}

    for name, pin in macro.pins.items():
        partner = macro.pins.get(name + "N")
        if partner is None:
            continue
        true_tracks, complement_tracks = tracks(pin), tracks(partner)
        if not true_tracks or not complement_tracks:
            continue
        pairs.append(f"{name}/{partner.name}")
        if len(true_tracks) > 1 or len(complement_tracks) > 1:
            failures.append(f"{name}/{partner.name}: a pin spreads over several tracks "
                            f"({sorted(true_tracks)}, {sorted(complement_tracks)})")
            continue
        true_track, complement_track = true_tracks.pop(), complement_tracks.pop()
        if complement_track < true_track:
            failures.append(f"{partner.name} on track {complement_track} lies left of {name} on track {true_track}")
        elif complement_track != true_track + 1:
            failures.append(f"{name} on track {true_track} and {partner.name} on track {complement_track} "
                            f"are not adjacent")
    if pairs:
        return failures, f"{', '.join(pairs)} on adjacent tracks, true on the left"
    return failures, "no differential pairs"


def rule_keepout(shapes, macro, expected):
    failures = []
    rails = (template.VSS_RAIL, template.VDD_RAIL)
    taps = (template.PTAP_ACTIV, template.NTAP_ACTIV)
    allowed = {
        "Metal1": rails,
        "Metal1.pin": rails,
        "Activ": taps,
        "Cont": taps,
        "pSD": (template.TAP_PSD,),
        "NWell": (template.NWELL_BAND,),
        template.SHADOW_LAYER: rails + (template.BIAS_TRACK,),
        template.SHADOW_LAYER + ".pin": rails + (template.BIAS_TRACK,),
    }
    depth = shapes.to_dbu(template.SIDE_KEEPOUT)
    full = (shapes.extent.bottom, shapes.extent.top)
    sides = (("left", db.Box(shapes.extent.left, full[0], depth, full[1])),
             ("right", db.Box(shapes.width - depth, full[0], shapes.extent.right, full[1])))
    for index in sorted(shapes.layout.layer_indexes(), key=lambda i: shapes.layout.get_info(i).to_s()):
        name = _name(shapes.layout, index)
        if name == "prBoundary":
            continue
        region = db.Region(shapes.cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        free = db.Region()
        for span in allowed.get(name, ()):
            free += shapes.band(span)
        for side, box in sides:
            stray = (region & db.Region(box)) - free
            if not stray.is_empty():
                failures.append(f"{name} enters the {side} keep-out at {shapes.place(stray)}")
    return failures, f"only rails, taps, NWell, shadows and bias track within {template.SIDE_KEEPOUT} um of the sides"


def rule_metals(shapes, macro, expected):
    failures = []
    metal = shapes.region(template.SHADOW_LAYER)
    slice_band = shapes.band(template.SLICE_METAL3)
    inside = metal & slice_band
    if not inside.is_empty() and not expected.slice:
        failures.append(f"{template.SHADOW_LAYER} at {shapes.place(inside)} is in the slice interconnect band "
                        f"y {template.SLICE_METAL3[0]:g}..{template.SLICE_METAL3[1]:g}")
    free = shapes.band(template.VSS_RAIL) + shapes.band(template.VDD_RAIL) + shapes.band(template.BIAS_TRACK)
    stray = metal - free - slice_band
    if not stray.is_empty():
        failures.append(f"{template.SHADOW_LAYER} at {shapes.place(stray)} is neither shadow, bias track nor "
                        f"slice interconnect" if expected.slice else
                        f"{template.SHADOW_LAYER} at {shapes.place(stray)} is neither shadow nor bias track")

    # refuse Via3 and above, but for a slice's Via3 and Metal4
    for index in shapes.layout.layer_indexes():
        info = shapes.layout.get_info(index)
        if info.layer in UPPER_LAYERS and not (expected.slice and info.layer in SLICE_UPPER_LAYERS):
            region = db.Region(shapes.cell.begin_shapes_rec(index))
            if not region.is_empty():
                failures.append(f"{UPPER_LAYERS[info.layer]} ({info.layer}/{info.datatype}) at {shapes.place(region)}")
    if expected.slice:
        return failures, (f"{', '.join(slices.METALS)} only, {template.SHADOW_LAYER} on shadows, bias "
                          f"track and the band y {template.SLICE_METAL3[0]:g}..{template.SLICE_METAL3[1]:g}")
    return failures, f"{', '.join(template.CELL_METALS)} only, {template.SHADOW_LAYER} on shadows and bias track"


def _signal_pins(macro, ports):
    """LEF pins held to the pin rules: all but the supplies, judged by the expected port and not by the LEF USE"""
    uses = {name: use for name, _, use in ports}
    return [pin for pin in macro.pins.values() if uses.get(pin.name, pin.use) not in SUPPLY_USES]


def slice_names():
    return {layout.name: layout for layout in SLICES.values()}


def library_ports(name):
    """Ports of a library cell from jetsam.ports, or of a slice from jetsam.slices"""
    if name in slice_names():
        return slice_names()[name].ports
    if name not in ports_table.PORTS:
        known = sorted(ports_table.PORTS) + sorted(slice_names())
        raise InputError(f"jetsam.ports has no ports for cell {name} (it has {', '.join(known)}); "
                         f"pass the cell's ports, or --ports CELL to use those of a library cell")
    return ports_table.PORTS[name]


def _check_ports(ports):
    try:
        return ports_table.validate(ports)
    except ports_table.PortError as error:
        raise InputError(str(error)) from error


CHECKS = {name: globals()["rule_" + name] for name in RULES}


def results(gds_path, lef_path, cell=None, bias=True, ports=None, as_slice=None):
    """Yield (rule, ok, message) as each rule is checked; ports None takes the checked cell's from jetsam.ports,
    and as_slice None judges the cell as a slice when jetsam.slices names it"""
    layout, found = read_gds(gds_path, cell)
    macros = read_lef(lef_path)
    macro = macros.get(found.name)
    if macro is None:
        raise InputError(f"{lef_path} has no MACRO {found.name} (it has {', '.join(sorted(macros))})")
    if as_slice is None:
        as_slice = found.name in slice_names()
    expected = Expected(_check_ports(library_ports(found.name) if ports is None else ports), bias, as_slice)
    shapes = Geometry(layout, found)
    for rule in RULES:
        failures, summary = CHECKS[rule](shapes, macro, expected)
        if failures:
            for message in failures:
                yield rule, False, message
        else:
            yield rule, True, summary


def check(gds_path, lef_path, cell=None, bias=True, ports=None, as_slice=None):
    """Every rule's findings as (rule, ok, message); InputError if the files cannot be checked"""
    return list(results(gds_path, lef_path, cell, bias, ports, as_slice))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jetsam.template_check",
        description="Check a cell's GDS and LEF against the jetsam cell template.",
        epilog="Exit status: 0 every rule passes, 1 a rule fails, 2 the input cannot be checked.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="cell to check; by default the only top cell")
    parser.add_argument("--no-bias", action="store_true", help="the cell has no tail bias and may omit the bias track")
    parser.add_argument("--ports", metavar="CELL",
                        help="hold the cell to the ports of library cell CELL; by default the checked cell's own")
    parser.add_argument("--slice", action="store_true",
                        help="judge the cell as a slice, which may use the slice interconnect; by default only a "
                             "cell that jetsam.slices names is one")
    args = parser.parse_args(argv)

    print(f"template check of {args.gds} and {args.lef}", flush=True)
    failed = []
    try:
        ports = None if args.ports is None else library_ports(args.ports)
        as_slice = True if args.slice else None
        for rule, ok, message in results(args.gds, args.lef, args.cell, not args.no_bias, ports, as_slice):
            print(f"  {'PASS' if ok else 'FAIL'} {rule}: {message}", flush=True)
            if not ok and rule not in failed:
                failed.append(rule)
    except InputError as error:
        print(f"template check: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Report a crash as unchecked input, so that it never reads as a pass or as a rule failure.
        print(f"template check stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    if failed:
        print(f"template check: {len(failed)} of {len(RULES)} rules fail: {', '.join(failed)}")
        return 1
    print(f"template check: all {len(RULES)} rules pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
