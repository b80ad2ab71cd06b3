"""Slices of the library's cells, abutted and joined"""

import argparse
import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jetsam import cell as cells
from jetsam import check as check_cell
from jetsam import crosscheck, kit, lef, netcap, slices, template, template_check, units
from jetsam.cells import CELLS
from jetsam.layers import LAYERS
from jetsam.pcells import draw
from jetsam.slices import SLICES

ROOT = Path(__file__).resolve().parent.parent
VIEWS = cells.VIEWS

# metals whose pin shapes and labels a slice relabels, by GDS layer number
PIN_METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3"}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# Via2 and Via3 landings: half the metal across a via, and from a via's centre to the metal's end
ACROSS = draw.VIA / 2 + 0.01
ALONG = draw.VIA / 2 + draw.METAL_END

# Keep every Metal3 stub at least this tall, because a shorter one misses Metal3's minimum area of 0.144 um2.
STUB_MIN = 0.69

# least distance between the centres of two Metal4 trunks that overlap along x
TRUNK_GAP_MIN = 0.42


@dataclass(frozen=True)
class Trunk:
    """A joined net's Metal4 trunk: its height, and dummy length past its left and right ends for matching"""

    y: float
    left: float = 0.0
    right: float = 0.0


# The heights and dummy lengths come from the study benches/study/slice_trunks.py, which holds each pair's added
# wiring to the matching rule; CKS is not a pair and runs low, where its two stubs are shortest.
TRUNKS = {
    "refdiv": {
        "CKS": Trunk(5.00),
        "SQ": Trunk(4.43, 0.06, 0.06),
        "SQN": Trunk(8.68),
        "CK": Trunk(7.18),
        "CKN": Trunk(10.43, 1.39, 1.39),
        "M": Trunk(9.43),
        "MN": Trunk(4.68, 0.50, 0.50),
        "S": Trunk(5.93),
        "SN": Trunk(7.93, 0.27, 0.27),
    },
}

SUPPLY_NETS = ("VDD", "VSS", template.BIAS_NET)


class SliceError(cells.BuildError):
    pass


def say(text):
    print(f"jetsam.block: {text}", flush=True)


def library_cell(name, slice_name):
    if name not in CELLS:
        raise SliceError(f"{slice_name} places {name}, which is not built yet; the library has "
                         f"{', '.join(CELLS)}")
    return CELLS[name]


# schematic

def schematic_instances(text, name):
    """Ports and (instance, nets, cell) lines of subcircuit NAME in a netlist"""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if found is None:
        raise SliceError(f"the netlist has no .subckt {name}")
    ports = found.group(1).split()
    instances = []
    for line in found.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 3:
            raise SliceError(f"{name}: the schematic holds {fields[0]}, which is not a cell instance")
        instances.append((fields[0], tuple(fields[1:-1]), fields[-1]))
    return ports, instances


def compare_schematic(layout, ports, instances):
    """Refuse a schematic whose ports or cells differ from the slice's cell list"""
    wanted = [port for port, _, _ in layout.ports]
    if ports != wanted:
        raise SliceError(f"schematics/{layout.name}.sch has ports {' '.join(ports)}, the slice lists "
                         f"{' '.join(wanted)}")
    drawn = {instance: (nets, cell) for instance, nets, cell in instances}
    listed = {placed.instance: placed for placed in layout.cells}
    extra = sorted(set(drawn) - set(listed))
    if extra:
        raise SliceError(f"schematics/{layout.name}.sch has {', '.join(extra)}, which the slice's cell list lacks")
    missing = [placed.instance for placed in layout.cells if placed.instance not in drawn]
    if missing:
        raise SliceError(f"the slice's cell list has {', '.join(missing)}, which schematics/{layout.name}.sch lacks")
    for placed in layout.cells:
        nets, cell = drawn[placed.instance]
        if cell != placed.cell:
            raise SliceError(f"{placed.instance} is {cell} in the schematic and {placed.cell} in the cell list")
        entry = library_cell(placed.cell, layout.name)
        order = [port for port, _, _ in entry.ports]
        listed_nets = tuple(placed.nets.get(port) for port in order)
        if nets != listed_nets:
            pairs = [f"{port}={net}/{mine}" for port, net, mine in zip(order, nets, listed_nets) if net != mine]
            raise SliceError(f"{placed.instance} ({cell}) is wired differently in the schematic and the cell "
                             f"list (port=schematic/list): {', '.join(pairs) or 'port count'}")


def netlist(layout, name):
    """CDL of the slice: its own subcircuit from the schematic, then each cell's from its schematic and sizes"""
    schematic = ROOT / "schematics" / f"{layout.name}.sch"
    text = cells.xschem_netlist(schematic, layout.name)
    ports, instances = schematic_instances(text, layout.name)
    compare_schematic(layout, ports, instances)

    # the slice's own subcircuit, renamed
    top = re.search(rf"^\.subckt\s+{re.escape(layout.name)}\s.*?^\.ends\s*$", text, re.MULTILINE | re.DOTALL)
    body = re.sub(r"^\.subckt\s+\S+", f".subckt {name}", top.group(0), flags=re.MULTILINE)
    parts = [f"* {name}: generated by jetsam.block from schematics/{layout.name}.sch and the cells' schematics",
             body]

    # each cell once, at the library's parameters
    for cell_name in dict.fromkeys(placed.cell for placed in layout.cells):
        entry = library_cell(cell_name, layout.name)
        sizes = entry.generator.check(dict(entry.defaults))
        parts.append(cells.netlist(entry, entry.name, entry.generator.netlist_values(sizes)).strip())
    return "\n".join(parts) + "\n"


# layout

def labelled_pins(layout, cell):
    """(port, metal, polygon, label) of every labelled pin shape of a flat cell"""
    found = []
    for number, metal in PIN_METALS.items():
        pin_index = layout.find_layer(number, PIN_PURPOSE)
        text_index = layout.find_layer(number, TEXT_PURPOSE)
        if pin_index is None:
            continue
        labels = list(db.Texts(cell.shapes(text_index)).each()) if text_index is not None else []
        for polygon in db.Region(cell.shapes(pin_index)).merged().each():
            names = {label.string for label in labels if polygon.inside(label.position())}
            if len(names) != 1:
                raise SliceError(f"{cell.name}: the {metal} pin at {polygon.bbox()} carries "
                                 f"{', '.join(sorted(names)) or 'no label'}")
            label = next(label for label in labels if label.string in names and polygon.inside(label.position()))
            found.append((names.pop(), number, polygon, label))
    return found


def place(target, top, built, x, placed, slice_ports):
    """Copy a built cell into the slice at x, with pins and labels only on the slice's ports; returns the cell's
    pin boxes on Metal2 by port, in slice coordinates"""
    source = built.layout
    shift = db.Trans(draw.um(x), 0)

    # copy every shape but the cell's outline and the metals' pins and labels
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.layer in PIN_METALS and info.datatype in (PIN_PURPOSE, TEXT_PURPOSE):
            continue
        if (info.layer, info.datatype) == LAYERS["prBoundary"]:
            continue
        layer = target.layer(info)
        for shape in built.cell.shapes(index).each():
            top.shapes(layer).insert(shape, shift)

    # keep the pins that are the slice's ports, relabelled
    boxes = {}
    for port, number, polygon, label in labelled_pins(source, built.cell):
        net = placed.nets.get(port)
        if net is None:
            raise SliceError(f"{placed.instance} ({placed.cell}) has a pin {port} that the cell list does not wire")
        moved = polygon.transformed(shift)
        if number == LAYERS[template.PIN_LAYER][0]:
            boxes.setdefault(port, []).append(moved.bbox().to_dtype(template.DBU))
        if net not in slice_ports:
            continue
        top.shapes(target.layer(number, PIN_PURPOSE)).insert(moved)
        top.shapes(target.layer(number, TEXT_PURPOSE)).insert(db.Text(net, label.trans).transformed(shift))
    return boxes


def stub(sketch, box, trunk_y):
    """Via2 on a Metal2 pin at the height nearest the trunk, a Metal3 stub to the trunk and Via3 onto it"""
    band_low, band_high = (value + sign * ALONG for value, sign in zip(template.SLICE_METAL3, (1, -1)))
    low = max(box.bottom + ALONG, band_low)
    high = min(box.top - ALONG, band_high)
    if low > high + 1e-9:
        raise SliceError(f"the pin at {box} leaves no room for a Via2 inside the slice's Metal3 band")
    if not band_low - 1e-9 <= trunk_y <= band_high + 1e-9:
        raise SliceError(f"a trunk at y = {trunk_y} leaves the slice's Metal3 band")
    x = draw.snap(box.center().x)
    y = draw.snap(min(max(trunk_y, low), high))
    bottom, top = min(y, trunk_y) - ALONG, max(y, trunk_y) + ALONG

    # grow a short stub about its middle
    if top - bottom < STUB_MIN:
        middle = (top + bottom) / 2
        bottom, top = middle - STUB_MIN / 2, middle + STUB_MIN / 2
    sketch.square("Via2", x, y, draw.VIA)
    sketch.box("Metal3", x - ACROSS, draw.snap(bottom), x + ACROSS, draw.snap(top))
    sketch.square("Via3", x, trunk_y, draw.VIA)
    return x


def route(sketch, layout, pins, trunks):
    """Join each net's Metal2 pins by Metal3 stubs to a Metal4 trunk; returns the trunks as (net, left, right, y)"""
    drawn = []
    for net, trunk in trunks.items():
        members = layout.instances_on(net)
        if len(members) < 2:
            raise SliceError(f"net {net} has a trunk but joins fewer than two pins")
        xs = []
        for instance, _, port in members:
            boxes = pins.get((instance, port))
            if not boxes:
                raise SliceError(f"{instance} has no Metal2 pin {port} for net {net}")
            xs.append(stub(sketch, boxes[0], trunk.y))
        left = min(xs) - ALONG - trunk.left
        right = max(xs) + ALONG + trunk.right
        sketch.box("Metal4", left, trunk.y - ACROSS, right, trunk.y + ACROSS)
        drawn.append((net, left, right, trunk.y))

    # keep trunks that share a stretch of x apart
    for index, (net, left, right, y) in enumerate(drawn):
        for other, other_left, other_right, other_y in drawn[index + 1:]:
            if left < other_right and other_left < right and abs(y - other_y) < TRUNK_GAP_MIN - 1e-9:
                raise SliceError(f"the trunks of {net} (y = {y}) and {other} (y = {other_y}) overlap along x "
                                 f"and lie closer than {TRUNK_GAP_MIN} um")

    # refuse a signal net left unjoined
    for net in {found for placed in layout.cells for found in placed.nets.values()}:
        if net in SUPPLY_NETS or net in trunks:
            continue
        members = [placed for placed in layout.cells if net in placed.nets.values()]
        if len(members) > 1:
            raise SliceError(f"net {net} joins {len(members)} cells but has no trunk")
    return drawn


class BuiltSlice(cells.Drawn):
    """A slice of library cells at their library parameters, abutted and joined"""

    key = None

    def __init__(self, name=None, **params):
        if params:
            raise units.ParameterError(f"{type(self).__name__} takes no {', '.join(params)}; its cells are the "
                                       f"library's, at their library parameters")
        self.slice = SLICES[self.key]
        self.name = cells.check_name(self.slice.name if name is None else name)
        self.text = f"{type(self).__name__}()"
        self.members = []
        self.layout, self.cell, self.trunks, self.pins = self._draw()

    @property
    def ports(self):
        return self.slice.ports

    def _draw(self):
        from jetsam import pcells

        pcells.library()
        target = db.Layout()
        target.dbu = template.DBU
        target.technology_name = kit.TECH
        top = target.create_cell(self.name)
        slice_ports = {port for port, _, _ in self.slice.ports}

        # draw each library cell once and place it at the next free pitch
        built = {}
        pins = {}
        junctions = []
        x = 0.0
        for placed in self.slice.cells:
            entry = library_cell(placed.cell, self.slice.name)
            if placed.cell not in built:
                constructor = cells.CONSTRUCTORS[entry.pcell]
                built[placed.cell] = constructor(library_cell=placed.cell)
            member = built[placed.cell]
            self.members.append((placed.instance, placed.cell, x, member.text))
            boxes = place(target, top, member, x, placed, slice_ports)
            pins.update({(placed.instance, port): found for port, found in boxes.items()})
            x = round(x + member.size()[0], 3)
            junctions.append(x)
        junctions.pop()

        # close the tap strips across each junction, join the nets and outline the whole slice
        sketch = draw.Sketch(target, top)
        for junction in junctions:
            for low, high in (template.PTAP_ACTIV, template.NTAP_ACTIV):
                sketch.box("Activ", junction - template.TAP_INSET, low, junction + template.TAP_INSET, high)
        trunks = route(sketch, self.slice, pins, TRUNKS[self.key])
        sketch.box("prBoundary", 0, 0, x, template.HEIGHT)
        self._check_ports(target, top, slice_ports)
        return target, top, trunks, pins

    def _check_ports(self, target, top, slice_ports):
        found = {port for port, _, _, _ in labelled_pins(target, top)}
        missing = sorted(slice_ports - found)
        if missing:
            raise SliceError(f"{self.name}: no cell pin carries the slice port {', '.join(missing)}")

    def views(self, views=VIEWS):
        texts = {}
        if "cdl" in views:
            texts["cdl"] = netlist(self.slice, self.name)
        if "lef" in views:
            texts["lef"] = lef.text(self.layout, self.cell, self.ports, slices.METALS)
        return texts


class RefdivSlice(BuiltSlice):
    """jd_refdiv_slice: squarer, jd_s2d, buffer, two latches as the divide-by-two and converter"""

    key = "refdiv"


CONSTRUCTORS = {"refdiv": RefdivSlice}


def build(key, build_dir=None, views=VIEWS):
    """Write the views of a slice into build_dir/VIEW/NAME.VIEW; returns the slice"""
    if key not in CONSTRUCTORS:
        raise SliceError(f"unknown slice {key}; the library has {', '.join(CONSTRUCTORS)}")
    build_dir = Path(build_dir or ROOT / "build")
    say(f"{key}: drawing the cells and joining them")
    built = CONSTRUCTORS[key]()
    for instance, cell_name, x, text in built.members:
        say(f"{key}: {instance:<8} {cell_name:<16} at x = {x:7.2f} um  {text}")
    paths = built.write(build_dir, views, layout_by_view=True)
    width, height = built.size()
    say(f"{key}: {built.name} {width:.2f} x {height:.2f} um, wrote {', '.join(str(p) for p in paths.values())}")
    return built


# the command

CHECKS = ("drc", "lvs", "pex", "lef", "original", "abutment")
CONFIG = "signoff/jetsam.toml"
PENDING = "signoff/pending"
CORNERS = ("tt", "ss")
SUPPLY_BENCH = "refdiv_supply"

# Metal1 rail with its Metal3 shadow, fed from one end (the template table)
RAIL_MAX_MA = 2.7

# the reference current that the supply bench drives into IREF, and how closely the rails must account for it
IREF_MA = 0.020
KCL_TOLERANCE_MA = 0.001

# exit codes, as jetsam.check's
MISSED = 1
USAGE = 2
STEP_FAILED = 3


class StepError(RuntimeError):
    pass


def run(command, what):
    say(f"{what}: {' '.join(str(part) for part in command)}")
    try:
        done = subprocess.run([str(part) for part in command], cwd=ROOT, text=True, capture_output=True)
    except OSError as error:
        raise StepError(f"{what}: cannot start {command[0]} ({error.strerror})") from None
    for line in (done.stdout + done.stderr).splitlines():
        print(f"    {line}", flush=True)
    return done


def signoff_items(report, name):
    """The slice's items of every drawn check, as (check, item)"""
    found = []
    for check in CHECKS:
        entry = report.get("checks", {}).get(check)
        if entry is None:
            raise StepError(f"signoff's report has no {check} check")
        mine = [item for item in entry.get("items", [])
                if item.get("name") == name or str(item.get("name", "")).startswith(name + "/")]
        if not mine and entry.get("status") != "n/a":
            raise StepError(f"signoff's {check} check has no item for {name}")
        found += [(check, item) for item in mine]
    return found


def supply_figures(folder):
    """The rail figures of the supply bench at each corner"""
    figures = {}
    for corner in CORNERS:
        try:
            printed = crosscheck.read_figures(folder / "spec" / SUPPLY_BENCH / corner)
            figures[corner] = {name: crosscheck.figure(printed, name)
                               for name in ("rail_ma", "idd_low_ma", "iss_low_ma", "idd_high_ma", "iss_high_ma")}
        except crosscheck.CrossCheckError as error:
            raise StepError(f"{SUPPLY_BENCH} at {corner}: {error}") from None
    return figures


def rails_agree(figures, iref_ma=IREF_MA, tolerance=KCL_TOLERANCE_MA):
    """The VSS rail's current against the VDD rail's plus IREF, in each input state; returns failures as text"""
    failures = []
    for state in ("low", "high"):
        supply, ground = figures[f"idd_{state}_ma"], figures[f"iss_{state}_ma"]
        if abs(ground - supply - iref_ma) > tolerance:
            failures.append(f"REFIN {state}: VSS carries {ground:.4f} mA, VDD {supply:.4f} mA and IREF {iref_ma} mA, "
                            f"more than {tolerance * 1000:g} uA apart")
        if min(supply, ground) <= 0:
            failures.append(f"REFIN {state}: a rail current is not positive ({supply:.4f} and {ground:.4f} mA)")
    return failures


def check(key, build_dir, out):
    """Build the slice, judge it and print its table; returns the list of misses"""
    for tool in ("signoff", "xschem", "ngspice"):
        if shutil.which(tool) is None:
            raise StepError(f"missing tool: {tool}")
    layout = SLICES[key]
    try:
        pending = check_cell.pending_keys()
    except OSError as error:
        raise StepError(f"cannot read {PENDING} ({error.strerror})") from None
    misses = []
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.json").unlink(missing_ok=True)

    # build every library cell, since signoff's configuration lists them all, then the slice
    for name in CELLS:
        if run([sys.executable, "-m", "jetsam.cell", name, "--build", build_dir], f"build {name}").returncode:
            raise StepError(f"building {name} failed")
    built = build(key, build_dir)

    # the template, which lets a slice alone use the slice interconnect
    say(f"{key}: template check")
    rules = template_check.check(build_dir / "gds" / f"{layout.name}.gds", build_dir / "lef" / f"{layout.name}.lef")
    for rule, ok, message in rules:
        print(f"    {'PASS' if ok else 'FAIL'} {rule}: {message}", flush=True)
        if not ok:
            misses.append(f"template {rule}: {message}")

    # signoff's drawn checks
    variables = ["-D", f"build={build_dir}"]
    done = run(["signoff", "run", CONFIG, *variables, "--out", out / "signoff", "--only", ",".join(CHECKS)],
               "signoff")
    if done.returncode not in (0, 1):
        raise StepError(f"signoff run ended with exit code {done.returncode}")
    try:
        report = json.loads((out / "signoff" / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise StepError(f"cannot read signoff's report ({error})") from None
    items = signoff_items(report, layout.name)
    for check_name, item in items:
        if item.get("status") not in ("pass", "n/a"):
            misses.append(f"{check_name} {item['name']}: {item.get('text', '')}")

    # wiring that the slice adds to its cells
    wired = list(dict.fromkeys(placed.cell for placed in layout.cells))
    extracted = out / "extracted"
    if run(["signoff", "extract", CONFIG, layout.name, *wired, *variables, "--out", out / "extract",
            "--to", extracted], "extract").returncode:
        raise StepError("signoff extract failed")
    try:
        pairs = netcap.slice_report(extracted / f"{layout.name}.spice",
                                    {cell: extracted / f"{cell}.spice" for cell in wired}, layout)
        names, totals, _ = netcap.read_netlist(extracted / f"{layout.name}.spice")
    except netcap.NetcapError as error:
        raise StepError(f"wiring: {error}") from None
    for pair in pairs:
        for limit in pair["limits"]:
            if limit["verdict"] != "PASS":
                text = (f"wiring {limit['kind']} of {pair['pair']} on the added wiring: {limit['value']:.4g} against "
                        f"at most {limit['limit']:g}")
                if WIRING_KEY in pending:
                    say(f"{key}: {text} (open in {PENDING})")
                else:
                    misses.append(text)

    # rail currents at DC, on the extracted slice
    done = run(["signoff", "sim", CONFIG, SUPPLY_BENCH, "--corner", ",".join(CORNERS), *variables,
                "--out", out / "supply"], f"simulate {SUPPLY_BENCH}")
    if done.returncode:
        raise StepError(f"signoff sim {SUPPLY_BENCH} ended with exit code {done.returncode}")
    supply = supply_figures(out / "supply")
    for corner, figures in supply.items():
        if figures["rail_ma"] > RAIL_MAX_MA:
            misses.append(f"rail current at {corner}: {figures['rail_ma']:.3f} mA against at most {RAIL_MAX_MA} mA")
        misses += [f"rail currents at {corner}: {failure}" for failure in rails_agree(figures)]
        say(f"{key}: rail currents at {corner} {'agree' if not rails_agree(figures) else 'disagree'}: VSS "
            f"carries VDD's current and IREF's")

    # the post-layout bench comes later, and stands open
    post_layout = "not run: the post-layout bench from a sine at REFIN to REFDIV is not built yet"
    if POST_LAYOUT_KEY not in pending:
        misses.append(f"post-layout simulation {post_layout}, and {PENDING} does not hold {POST_LAYOUT_KEY}")

    record = {
        "run": run_name(key), "slice": layout.name, "constructor": built.text,
        "command": f"python -m jetsam.block {key}", "sources": sources(key),
        "cells": [{"instance": instance, "cell": cell_name, "x_um": x, "parameters": text}
                  for instance, cell_name, x, text in built.members],
        "size_um": list(built.size()), "area_um2": round(built.size()[0] * built.size()[1], 2),
        "devices": device_count(items), "pins": [port for port, _, _ in layout.ports],
        "checks": [{"check": check_name, "name": item["name"], "status": item.get("status"),
                    "text": item.get("text", "")} for check_name, item in items],
        "template": [{"rule": rule, "ok": ok, "text": message} for rule, ok, message in rules],
        "wiring": pairs,
        "loads_fF": {net: float(totals[net.lower()] * netcap.FEMTO) for net in LOADS[key]},
        "supply": supply, "rail_max_ma": RAIL_MAX_MA, "post_layout": post_layout, "misses": misses,
    }
    (out / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    table(record)
    return misses


# the wiring miss and the post-layout bench, each open under its own pending row
WIRING_KEY = "brief:case:slice-wiring"
POST_LAYOUT_KEY = "brief:block:refdiv"

# nets whose extracted wiring the table shows: jd_s2d's Y and YN, which must carry equal loads
LOADS = {"refdiv": ("SQ", "SQN")}


# files that decide the slice's figures, besides the cells' own
SOURCES = ("jetsam/block.py", "jetsam/slices.py", "jetsam/cell.py", "benches/refdiv_supply.sp")


def sources(key):
    """Digests of the files that decide the slice's figures: its own, and each cell's generator and schematic"""
    layout = SLICES[key]
    paths = list(SOURCES) + [f"schematics/{layout.name}.sch"]
    for cell_name in dict.fromkeys(placed.cell for placed in layout.cells):
        entry = CELLS[cell_name]
        paths += [Path(entry.generator.__file__).relative_to(ROOT).as_posix(), f"schematics/{cell_name}.sch"]
    return {path: hashlib.sha256((ROOT / path).read_bytes()).hexdigest() for path in sorted(set(paths))}


def run_name(key):
    commit, changed = check_cell.git_state()
    return f"block-{key}-{datetime.date.today():%Y%m%d}-{commit}{'+changes' if changed else ''}"


def device_count(items):
    for check_name, item in items:
        if check_name == "lvs" and "/" not in item["name"]:
            found = re.match(r"(\d+) devices", item.get("text", ""))
            if found:
                return int(found.group(1))
    raise StepError("signoff's lvs item does not give the slice's device count")


def table(record):
    width, height = record["size_um"]
    print(f"== {record['slice']}, {record['constructor']}, run {record['run']}")
    print(f"size              {width:.2f} x {height:.2f} um, {record['area_um2']:.2f} um2")
    print(f"devices           {record['devices']} (signoff's LVS, parallel fingers merged)")
    print(f"pins              {' '.join(record['pins'])}")
    for corner, figures in record["supply"].items():
        print(f"rail current {corner:<4} {figures['rail_ma']:.3f} mA (at most {record['rail_max_ma']} mA from one end)")
    loads = ", ".join(f"{net} {value:.3f} fF" for net, value in record["loads_fF"].items())
    print(f"jd_s2d loads      {loads} (wiring of each net, extracted)")
    print(f"{'pair':<10}{'slice A':>9}{'slice B':>9}{'slice %':>9}{'slice C':>9}"
          f"{'added A':>9}{'added B':>9}{'added %':>9}{'added C':>9}  verdict")
    for pair in record["wiring"]:
        whole, added = pair["slice"], pair["added"]
        verdict = "PASS" if all(limit["verdict"] == "PASS" for limit in pair["limits"]) else "FAIL"
        print(f"{pair['pair']:<10}{whole['first_fF']:>9.3f}{whole['second_fF']:>9.3f}{whole['mismatch_pct']:>9.2f}"
              f"{whole['coupling_fF']:>9.3f}{added['first_fF']:>9.3f}{added['second_fF']:>9.3f}"
              f"{added['mismatch_pct']:>9.2f}{added['coupling_fF']:>9.3f}  {verdict}")
    print("          A, B: each line's wiring in fF; %: mismatch; C: coupling between the lines in fF")
    print(f"post-layout       {record['post_layout']}")
    for cell in record["cells"]:
        print(f"cell              {cell['instance']:<8} at x = {cell['x_um']:7.2f} um  {cell['parameters']}")


def picture(built, gds_path, png_path):
    """Floorplan of a built slice: its layout as KLayout draws it with the kit's layer colours, each cell named and
    each trunk labelled with its net"""
    import klayout.lay as lay
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image
    import matplotlib.pyplot as plt

    width, height = built.size()
    scale = 24
    view = lay.LayoutView()
    view.load_layout(str(gds_path))
    view.max_hier()
    view.load_layer_props(str(kit.klayout_dir() / "tech" / "sg13g2.lyp"))
    view.zoom_box(db.DBox(0, 0, width, height))
    with tempfile.TemporaryDirectory(prefix="jetsam-picture-") as work:
        raw = Path(work) / "layout.png"
        view.save_image(str(raw), round(width * scale), round(height * scale))
        image = matplotlib.image.imread(str(raw))

    figure, axes = plt.subplots(figsize=(width / 7, height / 7 + 1.2), dpi=90)
    axes.imshow(image, extent=(0, width, 0, height))
    for instance, cell_name, x, _ in built.members:
        axes.axvline(x, color="white", linewidth=0.8)
        axes.text(x + 0.3, height + 0.4, f"{instance}\n{cell_name}", fontsize=7, va="bottom")
    for net, left, right, y in built.trunks:
        axes.text(right + 0.2, y, net, color="yellow", fontsize=6, va="center")
    axes.set_xlim(0, width)
    axes.set_ylim(0, height + 3)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{built.name}: cells abutted, joined by Metal3 stubs and Metal4 trunks", fontsize=9)
    figure.tight_layout()
    figure.savefig(str(png_path))
    plt.close(figure)

    # keep the committed picture small with a palette of 64 colours
    from PIL import Image

    with Image.open(png_path) as drawn:
        drawn.convert("RGB").quantize(colors=64).save(png_path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetsam.block",
                                     description="Build a slice of the library's cells, judge it and print its table")
    parser.add_argument("slice", help=f"slice to build: {', '.join(CONSTRUCTORS)}")
    parser.add_argument("--build", help="build folder (default build/)")
    parser.add_argument("--out", help="folder for the run (default build/block/SLICE)")
    parser.add_argument("--views-only", action="store_true", help="write the views and run no check")
    parser.add_argument("--picture", metavar="PNG", help="also draw the slice's floorplan into PNG")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return USAGE if stop.code else 0
    if args.slice not in CONSTRUCTORS:
        say(f"error: unknown slice {args.slice}; the library has {', '.join(CONSTRUCTORS)}")
        return USAGE
    build_dir = Path(args.build or ROOT / "build").resolve()
    out = Path(args.out or ROOT / "build" / "block" / args.slice).resolve()

    try:
        if args.views_only or args.picture:
            built = build(args.slice, build_dir)
            if args.picture:
                picture(built, build_dir / "gds" / f"{built.name}.gds", args.picture)
                say(f"{args.slice}: drew {args.picture}")
            if args.views_only:
                return 0
        misses = check(args.slice, build_dir, out)
    except (StepError, cells.BuildError, units.ParameterError, kit.KitError, lef.LefError) as error:
        say(f"error: {error}")
        return STEP_FAILED
    for miss in misses:
        say(f"MISS {miss}")
    say(f"{args.slice}: {'every check passes' if not misses else f'{len(misses)} misses'}")
    return MISSED if misses else 0


if __name__ == "__main__":
    sys.exit(main())
