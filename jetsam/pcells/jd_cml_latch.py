"""CML latch generator"""

import math

from jetsam import template, units
from jetsam.pcells import draw

IREF = 20e-6
TAIL_FINGER = 2.0
TAIL_LENGTH = 0.5
PAIR_LENGTH = 0.13
FINGER_MAX = 2.0
FINGER_MIN = 0.3
PAIR_WIDTH_MAX = 32.0
TAIL_FINGERS_MAX = 40
LOAD_WIDTH = 1.0
SWING_MAX = 0.6

# contact offset from a device's Activ edge, clear of its outer strip
CONTACT_OFFSET = 0.30
BAR_HALF = 0.15


def check(params):
    """Parse and check a CmlLatch parameter set; returns the sizes the generator and the netlist use"""
    itail = units.parse(params.get("itail", "200u"), "itail")
    rload = units.parse(params.get("rload", "1.5k"), "rload")
    width = units.parse(params.get("w", "12.0"), "w")

    # tail: whole 2 um fingers of the 20 uA reference's 1:1 unit
    if itail <= 0:
        raise units.ParameterError(f"itail = {params.get('itail')} must be a positive current")
    fingers = itail / IREF
    if abs(fingers - round(fingers)) > 1e-6:
        raise units.ParameterError(f"itail = {params.get('itail')} is not a whole multiple of the 20u reference")
    fingers = round(fingers)
    if fingers > TAIL_FINGERS_MAX:
        raise units.ParameterError(f"itail = {params.get('itail')} needs more than {TAIL_FINGERS_MAX} tail fingers")

    # pairs: fingers of at most 2 um on the kit grid
    if width < FINGER_MIN or width > PAIR_WIDTH_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {FINGER_MIN} to {PAIR_WIDTH_MAX} um")
    count = math.ceil(width / FINGER_MAX - 1e-9)
    while True:
        finger = width / count
        if finger < FINGER_MIN - 1e-9:
            raise units.ParameterError(f"w = {params.get('w')} um cannot be split into fingers on the kit's 5 nm grid")
        if abs(finger / template.GRID - round(finger / template.GRID)) < 1e-6:
            break
        count += 1

    # loads: rppd 1 um wide
    if rload <= 0:
        raise units.ParameterError(f"rload = {params.get('rload')} must be a positive resistance")
    if itail * rload > SWING_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x rload = {itail * rload:.3f} V exceeds the {SWING_MAX} V swing that a 1.2 V stack can hold")
    length = draw.snap(draw.rppd_length(rload, LOAD_WIDTH))
    if length < 0.5:
        raise units.ParameterError(f"rload = {params.get('rload')} needs an rppd shorter than the kit's 0.5 um minimum")

    return {"itail": itail, "rload": rload,
            "ng_tail": fingers, "w_tail": draw.snap(TAIL_FINGER * fingers), "l_tail": TAIL_LENGTH,
            "ng_pair": count, "w_pair": width, "finger": draw.snap(width / count), "l_pair": PAIR_LENGTH,
            "w_load": LOAD_WIDTH, "l_load": length}


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    return {"w_tail": f"{sizes['w_tail']}u", "l_tail": f"{sizes['l_tail']}u", "ng_tail": str(sizes["ng_tail"]),
            "w_pair": f"{sizes['w_pair']:g}u", "l_pair": f"{sizes['l_pair']}u", "ng_pair": str(sizes["ng_pair"]),
            "w_load": f"{sizes['w_load']}u", "l_load": f"{sizes['l_load']}u"}


def track_at_or_below(x):
    k = math.floor((x - template.PIN_TRACK_OFFSET) / template.PITCH + 1e-9)
    return template.pin_track_x(k)


def track_at_or_above(x):
    k = math.ceil((x - template.PIN_TRACK_OFFSET) / template.PITCH - 1e-9)
    return template.pin_track_x(k)


def strap(sketch, strips, bar):
    """Extend strips to a Metal1 bar spanning them, between y = bar[0] and bar[1]"""
    for strip in strips:
        if bar[0] >= strip.top:
            sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, bar[1])
        else:
            sketch.box("Metal1", strip.left, bar[0], strip.right, strip.bottom + 0.05)
    left = min(strip.left for strip in strips)
    right = max(strip.right for strip in strips)
    return sketch.box("Metal1", left, bar[0], right, bar[1])


def gate_bar(sketch, device, poly, contact_x):
    """Join a device's gates above its Activ and run the bar out to a poly contact"""
    left = min(gate.left for gate in device.gates)
    right = max(gate.right for gate in device.gates)
    left = min(left, contact_x - draw.CONT / 2 - draw.POLY_ENCLOSURE)
    right = max(right, contact_x + draw.CONT / 2 + draw.POLY_ENCLOSURE)
    sketch.box("GatPoly", left, poly[0], right, poly[1])
    sketch.poly_contact(contact_x, (poly[0] + poly[1]) / 2)


def input_pins(sketch, pins, poly):
    """Metal2 pin stubs hanging from the gate contacts of a poly bar"""
    top = (poly[0] + poly[1]) / 2 + 0.145
    for name, x in pins:
        sketch.via1(x, top - 0.145)
        sketch.pin("Metal2", name, x - template.PIN_WIDTH / 2, top - 1.10, x + template.PIN_WIDTH / 2, top)


def build(sketch, params):
    sizes = check(params)
    finger = sizes["finger"]
    pair = {"w": f"{sizes['w_pair']:g}u", "l": f"{sizes['l_pair']}u", "ng": str(sizes["ng_pair"])}
    tail = {"w": f"{sizes['w_tail']}u", "l": f"{sizes['l_tail']}u", "ng": str(sizes["ng_tail"])}
    pair_width = sketch.measure("nmos", **pair).width()
    tail_width = sketch.measure("nmos", **tail).width()

    # tiers from the bottom: tail, clock pair, data and hold pairs, loads
    tail_y = 1.30
    tail_top = tail_y + TAIL_FINGER
    tail_poly = (tail_top + 0.18, tail_top + 0.48)
    t_bar = (tail_top + 0.68, tail_top + 0.98)
    clock_y = t_bar[1] + 0.22
    clock_top = clock_y + finger
    clock_poly = (clock_top + 0.18, clock_top + 0.48)
    s_bar = (clock_top + 0.68, clock_top + 0.98)
    pair_y = draw.snap(s_bar[1] + max(0.22, 0.97 - finger))
    pair_top = pair_y + finger
    pair_poly = (pair_top + 0.18, pair_top + 0.48)
    d_bar = (pair_top + 0.68, pair_top + 0.98)
    qn_line = (d_bar[1] + 0.22, d_bar[1] + 0.52)
    load_y = qn_line[1] + 0.40

    # pairs from the left: MH1, MD, contacts of D and DN, MDN, MH2; move right until load R1 fits
    l_load = sizes["l_load"]
    head = 0.28
    for first in range(1, 400):
        contact_h1 = template.pin_track_x(first)
        x_h1 = draw.snap(contact_h1 + CONTACT_OFFSET)
        x_d = draw.snap(x_h1 + pair_width + 0.50)
        contact_d = track_at_or_above(x_d + pair_width + CONTACT_OFFSET)
        contact_dn = round(contact_d + template.PITCH, 3)
        r1_right = draw.snap(contact_d - head)
        r1_left = draw.snap(r1_right - l_load)
        if r1_left - head - 0.15 - 0.18 >= template.NWELL_EDGE_WIDTH + 0.31:
            break
    x_dn = draw.snap(contact_dn + CONTACT_OFFSET)
    x_h2 = draw.snap(x_dn + pair_width + 0.50)
    contact_h2 = track_at_or_above(x_h2 + pair_width + CONTACT_OFFSET)

    # clock pair: MCKN under MH2, MCK to its left across the CK and CKN contacts
    x_ckn = x_h2
    contact_ckn = track_at_or_below(x_ckn - CONTACT_OFFSET)
    contact_ck = round(contact_ckn - template.PITCH, 3)
    x_ck = draw.snap(contact_ck - CONTACT_OFFSET - pair_width)
    if x_ck < x_d:
        raise draw.DrawError("the clock pair does not fit under the data pair")

    # tail under the clock pair, its gate contact to its left
    span = (x_ck + x_ckn + pair_width) / 2
    x_tail = draw.snap(max(span - tail_width / 2, template.pin_track_x(1) + CONTACT_OFFSET))
    contact_tail = track_at_or_below(x_tail - CONTACT_OFFSET)

    # loads: R1 (Q) left of the D contact track, R2 (QN) right of the DN track
    r2_left = draw.snap(contact_dn + template.PITCH * 2 + head)
    r2_right = draw.snap(r2_left + l_load)

    right_edge = max(contact_h2 + 0.145, x_tail + tail_width, r2_right + head + 0.15 + 0.18 + 0.31 + template.NWELL_EDGE_WIDTH - template.SIDE_KEEPOUT)
    width = template.snap_width(right_edge + template.SIDE_KEEPOUT)
    width = max(width, template.snap_width(x_h2 + pair_width + 0.31 + template.NWELL_EDGE_WIDTH))
    draw.outline(sketch, width)

    # place the devices
    mt = sketch.device("MT", "nmos", x_tail, tail_y, **tail)
    mck = sketch.device("MCK", "nmos", x_ck, clock_y, **pair)
    mckn = sketch.device("MCKN", "nmos", x_ckn, clock_y, **pair)
    mh1 = sketch.device("MH1", "nmos", x_h1, pair_y, **pair)
    md = sketch.device("MD", "nmos", x_d, pair_y, **pair)
    mdn = sketch.device("MDN", "nmos", x_dn, pair_y, **pair)
    mh2 = sketch.device("MH2", "nmos", x_h2, pair_y, **pair)
    r1 = sketch.device("R1", "rppd", r1_right, load_y, rotate=1,
                       w=f"{sizes['w_load']}u", l=f"{l_load}u", b="0")
    r2 = sketch.device("R2", "rppd", r2_right, load_y, rotate=1,
                       w=f"{sizes['w_load']}u", l=f"{l_load}u", b="0")

    # tail: sources to VSS, drains to the T bar, gate to VBN
    for strip in mt.sources:
        sketch.box("Metal1", strip.left, template.VSS_RAIL[1] - 0.1, strip.right, strip.bottom + 0.05)
    strap(sketch, mt.drains + mck.sources + mckn.sources, t_bar)
    gate_bar(sketch, mt, tail_poly, contact_tail)
    tail_contact_y = (tail_poly[0] + tail_poly[1]) / 2
    sketch.via1(contact_tail, tail_contact_y)
    sketch.via2(contact_tail, template.BIAS_TRACK_Y, horizontal=False)
    sketch.box("Metal2", contact_tail - 0.13, template.BIAS_TRACK_Y - 0.145, contact_tail + 0.13, tail_contact_y + 0.145)

    # clock pair: drains to S1 and S2, gates to CK and CKN
    s1 = strap(sketch, md.sources + mdn.sources + mck.drains, s_bar)
    s2a = strap(sketch, mh1.sources, s_bar)
    s2b = strap(sketch, mh2.sources + mckn.drains, s_bar)
    gate_bar(sketch, mck, clock_poly, contact_ck)
    gate_bar(sketch, mckn, clock_poly, contact_ckn)
    input_pins(sketch, (("CK", contact_ck), ("CKN", contact_ckn)), clock_poly)

    # S2 across the data pair on Metal2
    s_mid = (s_bar[0] + s_bar[1]) / 2
    left_via = draw.snap((s2a.left + s2a.right) / 2)
    right_via = draw.snap((s2b.left + s2b.right) / 2)
    sketch.via1(left_via, s_mid, across=BAR_HALF)
    sketch.via1(right_via, s_mid, across=BAR_HALF)
    sketch.box("Metal2", left_via - 0.145, s_mid - 0.13, right_via + 0.145, s_mid + 0.13)

    # data and hold pairs: drains to Q and QN
    qn_bar = strap(sketch, mh1.drains + md.drains, d_bar)
    q_bar = strap(sketch, mdn.drains + mh2.drains, d_bar)
    for device, x in ((mh1, contact_h1), (md, contact_d), (mdn, contact_dn), (mh2, contact_h2)):
        gate_bar(sketch, device, pair_poly, x)
    input_pins(sketch, (("D", contact_d), ("DN", contact_dn)), pair_poly)
    pair_contact_y = (pair_poly[0] + pair_poly[1]) / 2

    # Q on Metal2 over the drain bars, out to MH1's gate
    d_mid = (d_bar[0] + d_bar[1]) / 2
    q_via = draw.snap((mdn.drains[0].left + mdn.drains[0].right) / 2)
    sketch.via1(q_via, d_mid, across=BAR_HALF)
    sketch.box("Metal2", contact_h1 - 0.13, d_mid - 0.13, q_via + 0.145, d_mid + 0.13)
    sketch.via1(contact_h1, pair_contact_y)
    sketch.box("Metal2", contact_h1 - 0.13, pair_contact_y - 0.145, contact_h1 + 0.13, d_mid + 0.13)

    # QN on Metal1 above the drain bars, out to MH2's gate
    qn_up = mh1.drains[0]
    sketch.box("Metal1", qn_up.left, d_bar[1] - 0.05, qn_up.right, qn_line[1])
    sketch.box("Metal1", qn_up.left, qn_line[0], contact_h2 + 0.145, qn_line[1])
    qn_mid = (qn_line[0] + qn_line[1]) / 2
    sketch.via1(contact_h2, qn_mid, across=BAR_HALF)
    sketch.via1(contact_h2, pair_contact_y)
    sketch.box("Metal2", contact_h2 - 0.13, pair_contact_y - 0.145, contact_h2 + 0.13, qn_mid + 0.145)

    # loads: outer heads to VDD, R1's inner head down to Q, R2's inner head down to QN
    r1_heads = sorted(r1.heads, key=lambda b: b.left)
    r2_heads = sorted(r2.heads, key=lambda b: b.left)
    for outer in (r1_heads[0], r2_heads[1]):
        sketch.box("Metal1", outer.left, outer.bottom, outer.right, template.VDD_RAIL[0] + 0.1)
    q_head = r1_heads[1]
    head_y = q_head.center().y
    sketch.via1(contact_d, head_y, horizontal=False)
    sketch.box("Metal2", contact_d - 0.13, d_mid - 0.13, contact_d + 0.13, head_y + 0.145)
    sketch.box("Metal2.pin", contact_d - 0.13, d_mid - 0.13, contact_d + 0.13, d_mid + 0.87)
    sketch.label("Metal2", "Q", contact_d, d_mid + 0.4)
    qn_head = r2_heads[0]
    sketch.box("Metal1", qn_head.left, qn_line[0], qn_head.right, qn_head.bottom + 0.05)
    sketch.via1(contact_dn, qn_mid, across=BAR_HALF)
    sketch.pin("Metal2", "QN", contact_dn - 0.13, qn_mid - 0.145, contact_dn + 0.13, qn_mid + 0.855)

    # supplies as ports
    draw.supplies(sketch, width)
    sizes["width"] = width
    return sizes
