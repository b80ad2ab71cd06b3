"""BiCMOS Schmitt trigger generator"""

from jetsam import template, units
from jetsam.pcells import draw, npn
from jetsam.pcells.jd_cml_latch import VIA_EDGE, centre, gate_contact
from jetsam.pcells.jd_s2d import (ACTIV_SPACE, METAL2_SPACE, NMOS_TOP, PMOS_Y, PSD_ENCLOSURE, STRIP_END,
                                  STRIP_PITCH)
from jetsam.pcells.jd_schm_cmos import (CORE, MIDDLE, PIN_HALF, PREDRIVER, alternate, draw_front, frame, hang,
                                        join_gates, link_xd, netlist_values as mos_values, output_width, riser,
                                        sized, stand, to_rail)

NX_MIN = 1
NX_MAX = 4

# Q1's base switches, Q2's base feed and discharge; the shunt nmos is a quarter of wp, because Q2 carries the
# falling edge
BASES = {"pb1": 2.0, "nb1": 1.0, "pb2": 0.5, "nb2": 1.0}
SHUNT_NMOS = 0.25


def check(params):
    """Parse and check a SchmBicmos parameter set; returns the sizes the generator and the netlist use"""
    wp = output_width(params)
    text = params.get("nx", "4")
    if not isinstance(text, str):
        raise units.ParameterError(f"nx must be given as a string, not {text!r}")
    text = text.strip()
    if not text.isdigit() or not NX_MIN <= int(text) <= NX_MAX:
        raise units.ParameterError(f"nx = {params.get('nx')!r} is not a whole count of emitters from {NX_MIN} to {NX_MAX}")
    return sized(dict(CORE, **PREDRIVER, **BASES, ps=wp, ns=wp * SHUNT_NMOS), {"wp": wp, "nx": int(text)})


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    return dict(mos_values(sizes), nx=str(sizes["nx"]))


# Run XB on Metal1 this far below the XD contact, so that its Via1 on the front's XB riser keeps the Via1 space
# to the front's own XB via.
XB_DROP = 0.45
LINE_HALF = 0.105

# Metal2 from Q1 to the risers and to Q2's collector
Y_HALF = 0.20
B1_HALF = 0.11
STRAP_HALF = 0.13
STRAP_HEIGHT = 0.40
STRAP_VIA_PITCH = 0.48

# Keep the collector strap this far below Q2's emitter bar, because the bar is wide metal (M2.e).
WIDE_METAL2_SPACE = 0.24

# B2 lead from Q2's base bar
B2_LEVEL = MIDDLE
B2_LEAD_HALF = 0.15


def single(sizes, *devices):
    for device in devices:
        if sizes[f"ng_{device}"] != 1:
            raise draw.DrawError(f"M{device.upper()} must be a single finger")


def switches(sketch, sizes, front):
    """Place the base switches and the shunts right of the front: MPB1 over MNB1 on the B1 riser, MPS over MNS,
    MPB2 over MNB2 on the B2 riser; returns the rows by name and the riser tracks"""
    single(sizes, "pb1", "nb1", "pb2", "nb2")

    # place the B1 pair clear of the XD contact
    x_b1 = draw.snap(front.right + VIA_EDGE + METAL2_SPACE + PIN_HALF)
    rows = {"MNB1": hang(sketch, "MNB1", x_b1 - STRIP_END, sizes, "nb1", (["B1", "Y"], ["XD"])),
            "MPB1": stand(sketch, "MPB1", x_b1 - STRIP_END, sizes, "pb1", (["B1", "VDD"], ["XD"]))}

    # place the shunts
    x_shunt = draw.snap(max(rows["MNB1"].activ.right, rows["MPB1"].activ.right) + ACTIV_SPACE)
    count = sizes["ng_ps"]
    rows["MPS"] = stand(sketch, "MPS", x_shunt, sizes, "ps", (alternate(count, "VDD", "Y"), ["XD"] * count))
    count = sizes["ng_ns"]
    rows["MNS"] = hang(sketch, "MNS", x_shunt, sizes, "ns", (alternate(count, "VSS", "Y"), ["XD"] * count))

    # place the B2 pair past the Y riser
    x_y = centre(rows["MPS"].strips_of("Y")[-1])
    y_end = max([x_y] + [centre(strip) for strip in rows["MNS"].strips_of("Y")]) + VIA_EDGE
    shunt_end = max(rows["MPS"].activ.right, rows["MNS"].activ.right)
    x_b2 = draw.snap(max(y_end + METAL2_SPACE + PIN_HALF, shunt_end + ACTIV_SPACE + STRIP_END + STRIP_PITCH))
    left = x_b2 - STRIP_END - STRIP_PITCH
    rows["MNB2"] = hang(sketch, "MNB2", left, sizes, "nb2", (["VSS", "B2"], ["XB"]))
    rows["MPB2"] = stand(sketch, "MPB2", left, sizes, "pb2", (["VDD", "B2"], ["XB"]))
    return rows, {"B1": x_b1, "Y": x_y, "B2": x_b2}


def wire_switches(sketch, rows, risers, front):
    """Tie the switch and shunt rows to the rails, their drains to the risers and their gates to XD and XB"""
    pmos = [rows[name] for name in ("MPB1", "MPS", "MPB2")]
    sketch.box("pSD", front.right, PMOS_Y - PSD_ENCLOSURE[1], pmos[-1].activ.right + PSD_ENCLOSURE[0],
               max(row.top for row in pmos) + PSD_ENCLOSURE[1])
    to_rail(sketch, [strip for row in pmos for strip in row.strips_of("VDD")], True)
    to_rail(sketch, rows["MNS"].strips_of("VSS") + rows["MNB2"].strips_of("VSS"), False)

    riser(sketch, risers["B1"], rows["MNB1"].strips_of("B1"), rows["MPB1"].strips_of("B1"))
    riser(sketch, risers["Y"], rows["MNB1"].strips_of("Y") + rows["MNS"].strips_of("Y"), rows["MPS"].strips_of("Y"))
    riser(sketch, risers["B2"], rows["MNB2"].strips_of("B2"), rows["MPB2"].strips_of("B2"))

    # comb XD back to a link at the front's end
    link_xd(sketch, rows["MNB1"].gates + rows["MNS"].gates, rows["MPB1"].gates + rows["MPS"].gates, front)

    # take XB on Metal1 from the front's riser
    join_gates(sketch, rows["MNB2"], rows["MPB2"])
    y_xb = draw.snap(MIDDLE - XB_DROP)
    x_gate = centre(rows["MNB2"].gates[0])
    gate_contact(sketch, x_gate, y_xb)
    sketch.square("Via1", front.xb, y_xb, draw.VIA)
    sketch.box("Metal1", front.xb - VIA_EDGE, y_xb - LINE_HALF, x_gate + VIA_EDGE, y_xb + LINE_HALF)


def bipolars(sketch, sizes, rows, risers):
    """Place Q1 clear of the switches and Q2 sharing its ring's right arm, and wire C, B and E; returns the right
    edge of Q2's substrate tie"""
    nx = sizes["nx"]
    q1 = npn.place(sketch, "Q1", npn.clear_of(rows["MNB2"].activ.right), nx)
    q2 = npn.place(sketch, "Q2", npn.beside(q1), nx, flipped=True)

    # run Q1's collector up to VDD
    sketch.box("Metal1", q1.collector.left, q1.collector.bottom, q1.collector.right, template.VDD_RAIL[0] + 0.1)

    # ground Q2's emitter at its far arm
    npn.ground_emitter(sketch, q2, 1)

    # pin Y on Q1's emitter, strap it to Q2's collector and the riser
    track = round((q1.emitter.center().x - template.PIN_TRACK_OFFSET) / template.PITCH)
    npn.emitter_pin(sketch, q1, "Y", template.pin_track_x(track), bottom=template.PIN_SPAN[0])
    y_strap = draw.snap(q2.collector.center().y)
    top = min(y_strap + STRAP_HALF, q2.emitter.bottom - WIDE_METAL2_SPACE)
    sketch.box("Metal2", q1.emitter.right - template.PITCH, top - STRAP_HEIGHT, q2.collector.right, top)
    count = int((q2.collector.width() - 2 * VIA_EDGE) / STRAP_VIA_PITCH) + 1
    for i in range(count):
        sketch.square("Via1", draw.snap(q2.collector.left + VIA_EDGE + i * STRAP_VIA_PITCH), y_strap, draw.VIA)
    y_line = draw.snap(q1.emitter.center().y)
    x_y = risers["Y"]
    sketch.box("Metal2", x_y - PIN_HALF, y_line - Y_HALF, q1.emitter.left + template.PITCH, y_line + Y_HALF)
    sketch.box("Metal2", x_y - PIN_HALF, y_line, x_y + PIN_HALF, NMOS_TOP)

    # Pin VSS on Q2's emitter bar too, since the kit's extra deck knows an npn13G2 only by a pin there.
    track = round((q2.emitter.center().x - template.PIN_TRACK_OFFSET) / template.PITCH)
    npn.emitter_pin(sketch, q2, "VSS", template.pin_track_x(track))

    # take B1 under the Y line to its riser
    y_b1 = draw.snap(q1.base.center().y)
    x_via = draw.snap(q1.base.left + VIA_EDGE)
    sketch.square("Via1", x_via, y_b1, draw.VIA)
    x_b1 = risers["B1"]
    sketch.box("Metal2", x_b1 - PIN_HALF, y_b1 - B1_HALF, x_via + VIA_EDGE, y_b1 + B1_HALF)
    sketch.box("Metal2", x_b1 - PIN_HALF, y_b1, x_b1 + PIN_HALF, NMOS_TOP)

    # take B2 up, then over Q1 to its riser
    x_lead = draw.snap(q2.base.left + B2_LEAD_HALF)
    sketch.box("Metal1", x_lead - B2_LEAD_HALF, q2.base.bottom, x_lead + B2_LEAD_HALF, B2_LEVEL + VIA_EDGE)
    sketch.square("Via1", x_lead, B2_LEVEL, draw.VIA)
    sketch.box("Metal2", risers["B2"] - PIN_HALF, B2_LEVEL - STRAP_HALF, x_lead + VIA_EDGE, B2_LEVEL + STRAP_HALF)
    return q2.extent.right


def build(sketch, params):
    sizes = check(params)
    front = draw_front(sketch, sizes, template.SIDE_KEEPOUT)
    rows, risers = switches(sketch, sizes, front)
    wire_switches(sketch, rows, risers, front)
    sizes["width"] = frame(sketch, bipolars(sketch, sizes, rows, risers))
    return sizes
