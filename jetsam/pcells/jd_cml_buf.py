"""CML buffer generator"""

import klayout.db as db

from jetsam import template, units
from jetsam.pcells import draw
from jetsam.pcells.jd_cml_latch import (CLOCK_COMB_LEVEL, PITCH_PAIR, PITCH_TAIL, RPPD_MARGIN, TAIL_FINGER,
                                        TAIL_LENGTH, TRACK_WIDTH, VIA1_PAD, VIA_EDGE, centre, comb, dummies_of,
                                        gate_contact, rppd_body, strip_via, t_bar_span, tail_fingers, tail_row, tie,
                                        via_landing, via_pair)

PAIR_LENGTH = 0.13
PAIR_WIDTH_MIN = 0.75
PAIR_WIDTH_MAX = 32.0
LOAD_WIDTH = 1.0
CM_WIDTH = 2.0
SWING_MAX = 0.6
# the clock low level, VDD less itail x (rcm + rload), must stay above the clock pair it drives
DROP_MAX = 0.8

# R1 and R2 this far apart, heads, pSD and EXTBlock included, above the 0.31 um EXTBlock to pSD space
LOAD_GAP = 0.4

# EXTBlock and SalBlock of an rppd past its body across it, and the SalBlock space between the loads and RCM
RPPD_SIDE = 0.2
LOAD_SPACE = 0.42

# the Y and YN leads this far under the load bodies, the CM bar's centre this far over them, and the top of the
# RCM body under the VDD rail
LOAD_RISE = 0.55
CM_RISE = 1.26
CM_TOP = 14.0

# Y and YN risers past the pair row's Activ, and never nearer the axis than this, to clear the A pin and jog
RISER_CLEAR = 0.35
RISER_MIN = 1.19

# Metal1 width and space, and how far the T plates reach past the risers
METAL1_WIDTH = 0.16
PLATE_GAP = 0.18
PLATE_PAST = 0.2

# Metal2 space, and the shortest stub worth drawing
METAL2_SPACE = 0.21
METAL2_STUB = 0.3

# The tail lies nearer the YN track than anything of like pull lies to the Y track, so run the Y riser below the
# YN track's height, over the lower T plate, by this much for each um of pair row, to give Y the same wiring
# capacitance as YN.
Y_TRIM = 0.054


def check(params):
    """Parse and check a CmlBuf parameter set; returns the sizes the generator and the netlist use"""
    itail = units.parse(params.get("itail", "200u"), "itail")
    rload = units.parse(params.get("rload", "1.5k"), "rload")
    width = units.parse(params.get("w", "12.0"), "w")
    rcm = units.parse(params.get("rcm", "600"), "rcm")

    # tail: whole 2 um fingers of the 20 uA reference's 1:1 unit
    tail = tail_fingers(itail, params.get("itail"))

    # pair: fingers of at most 2 um on the kit grid
    if not PAIR_WIDTH_MIN <= width <= PAIR_WIDTH_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {PAIR_WIDTH_MIN} to {PAIR_WIDTH_MAX} um")
    try:
        count, finger = draw.split_fingers(width, "w", finger_min=PAIR_WIDTH_MIN)
    except draw.DrawError as error:
        raise units.ParameterError(str(error)) from None

    # loads and the common-mode resistor
    if rload <= 0 or rcm <= 0:
        raise units.ParameterError("rload and rcm must be positive resistances")
    if itail * rload > SWING_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x rload = {itail * rload:.3f} V exceeds the {SWING_MAX} V swing that a 1.2 V stack can hold")
    if itail * (rload + rcm) > DROP_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x (rload + rcm) = {itail * (rload + rcm):.3f} V puts the low level more than {DROP_MAX} V below VDD")
    l_load = rppd_body(rload, LOAD_WIDTH, "rload", params.get("rload"))
    l_cm = rppd_body(rcm, CM_WIDTH, "rcm", params.get("rcm"))

    return {"itail": itail, "rload": rload, "rcm": rcm,
            "ng_tail": tail, "w_tail": draw.snap(TAIL_FINGER * tail), "l_tail": TAIL_LENGTH,
            "ng_pair": count, "w_pair": width, "finger": finger, "l_pair": PAIR_LENGTH,
            "w_load": LOAD_WIDTH, "l_load": l_load, "w_cm": CM_WIDTH, "l_cm": l_cm}


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    return {"w_tail": f"{sizes['w_tail']}u", "l_tail": f"{sizes['l_tail']}u", "ng_tail": str(sizes["ng_tail"]),
            "w_pair": f"{sizes['w_pair']:g}u", "l_pair": f"{sizes['l_pair']}u", "ng_pair": str(sizes["ng_pair"]),
            "w_load": f"{sizes['w_load']}u", "l_load": f"{sizes['l_load']}u",
            "w_cm": f"{sizes['w_cm']}u", "l_cm": f"{sizes['l_cm']}u"}


def plate(sketch, box, holes):
    """Metal1 over box, held clear of the hole boxes, without slivers narrower than the Metal1 width"""
    def dbu(values):
        return db.Box(*(draw.um(draw.snap(v)) for v in values))

    region = db.Region(dbu(box))
    for hole in holes:
        region -= db.Region(dbu(hole)).sized(draw.um(PLATE_GAP))
    half = draw.um(METAL1_WIDTH / 2)
    region = region.sized(-half).sized(half)
    sketch.cell.shapes(sketch.layer("Metal1")).insert(region)


def pair_nets(count):
    """Strip and gate nets of the pair row: MA drains on YN and MAN drains on Y, alternating between T
    sources, so that the row turned half a turn swaps the two devices; one dummy at each end"""
    drains = ["YN" if i % 2 == 0 else "Y" for i in range(count + count % 2)]
    if count % 2 == 0:
        strips = ["T"]
        for drain in drains:
            strips += [drain, "T"]
    else:
        strips = drains[:1]
        for drain in drains[1:]:
            strips += ["T", drain]
    gates = ["A" if "YN" in pair else "AN" for pair in zip(strips, strips[1:])]
    return [strips[0]] + strips + [strips[-1]], [strips[0]] + gates + [strips[-1]]


def build(sketch, params):
    sizes = check(params)
    count, finger = sizes["ng_pair"], sizes["finger"]
    tail_count = sizes["ng_tail"]
    l_load, l_cm = sizes["l_load"], sizes["l_cm"]

    # rows: the pair row over the tail, both centred on the axis
    pair_fingers = 2 * count + 2
    pair_span = draw.row_span(pair_fingers, PITCH_PAIR)
    tail_span = draw.row_span(tail_count + 2, PITCH_TAIL)
    riser_offset = max(draw.snap(pair_span / 2 + RISER_CLEAR), RISER_MIN)

    # width: an even count of pitches, so that two pin tracks straddle the axis
    load_span = round(l_load + 2 * RPPD_MARGIN, 3)
    cm_span = round(l_cm + 2 * RPPD_MARGIN, 3)
    inner = max(2 * riser_offset + template.PIN_WIDTH, tail_span, 2 * load_span + LOAD_GAP, cm_span)
    width = template.axial_width(inner)
    axis = width / 2
    draw.outline(sketch, width)
    track = round(width / template.PITCH) // 2 - 1
    pin_y, pin_yn = template.pin_track_x(track), template.pin_track_x(track + 1)
    pin_a, pin_an = template.pin_track_x(track + 2), template.pin_track_x(track + 3)

    # heights from the bottom: tail comb, tail, T bar, AN comb, pair row
    t_bar = t_bar_span()
    pair_y = draw.snap(t_bar[1] + 0.18 + draw.CONT / 2 + (CLOCK_COMB_LEVEL[0] + CLOCK_COMB_LEVEL[1]) / 2)

    # place the rows
    x_pair = draw.snap(axis - pair_span / 2)
    x_tail = draw.snap(axis - tail_span / 2)
    pair = draw.Row(sketch, "pair", x_pair, pair_y, pair_fingers, finger, PAIR_LENGTH, pair_nets(count))
    tail = tail_row(sketch, "tail", x_tail, tail_count)
    x_riser = (draw.snap(axis - riser_offset), draw.snap(axis + riser_offset))

    # T strips down to the T bar's height and, as the image of that under a half turn, as far up
    reach = pair.bottom - t_bar[0]
    for strip in pair.strips_of("T"):
        sketch.box("Metal1", strip.left, t_bar[0], strip.right, strip.bottom + 0.05)
        sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, pair.top + reach)

    # dummies: the left ones tied below the row; the right ones above it when they sit on Y, so that the row
    # turned half a turn is unchanged, or below it too when they sit on T
    an_y = pair.bottom - (CLOCK_COMB_LEVEL[0] + CLOCK_COMB_LEVEL[1]) / 2
    a_y = pair.top + (CLOCK_COMB_LEVEL[0] + CLOCK_COMB_LEVEL[1]) / 2
    (left_gates, left_strips), (right_gates, right_strips) = dummies_of(pair)
    right_above = pair.strip_nets[-1] == "Y"
    tie(sketch, left_gates, left_strips, pair.bottom, an_y)
    tie(sketch, right_gates, right_strips, *((pair.top, a_y) if right_above else (pair.bottom, an_y)))

    # A and AN: contacts on the drain columns next to the axis, each the other's image under a half turn, clear
    # of the T strips, each with a Metal2 jog to its pin
    columns = [centre(s) for s, net in zip(pair.strips, pair.strip_nets) if net != "T" and centre(s) > axis]
    an_x = min(columns)
    a_x = draw.snap(width - an_x)
    comb(sketch, pair.gates_of("A"), CLOCK_COMB_LEVEL, pair.top, True, reach=a_x)
    gate_contact(sketch, a_x, a_y)
    a_via = a_y - (VIA1_PAD - draw.CONT) / 2
    via_landing(sketch, a_x, a_via)
    sketch.box("Metal2", min(a_x, pin_a) - 0.145, a_via - 0.13, max(a_x, pin_a) + 0.13, a_via + 0.13)
    a_top = a_via - 0.13 + template.PIN_MIN_HEIGHT
    sketch.pin("Metal2", "A", pin_a - 0.13, a_via - 0.13, pin_a + 0.13, a_top)

    # Run the AN pin down to the foot of the pin span, to give AN the wiring capacitance of A's longer jog.
    comb(sketch, pair.gates_of("AN"), CLOCK_COMB_LEVEL, pair.bottom, False, reach=an_x)
    gate_contact(sketch, an_x, an_y)
    an_via = an_y + (VIA1_PAD - draw.CONT) / 2
    via_landing(sketch, an_x, an_via)
    sketch.box("Metal2", min(an_x, pin_an) - 0.145, an_via - 0.13, max(an_x, pin_an) + 0.145, an_via + 0.13)
    an_bottom = min(template.PIN_SPAN[0], an_via + 0.13 - template.PIN_MIN_HEIGHT)
    sketch.pin("Metal2", "AN", pin_an - 0.13, an_bottom, pin_an + 0.13, an_via + 0.13)

    # T plates: Metal1 below the row, taking in the T bar, and its image above, so that the Y and YN tracks
    # see the same T metal and neither sees the tail between the T strips
    t_strips = tail.strips_of("T") + pair.strips_of("T")
    left = min(min(s.left for s in t_strips), x_riser[0] - 0.13 - PLATE_PAST)
    right = max(max(s.right for s in t_strips), x_riser[1] + 0.13 + PLATE_PAST)
    below = [(an_x - 0.225, an_y - 0.08, an_x + 0.225, an_via + VIA1_PAD / 2)]
    above = [(a_x - 0.225, a_via - VIA1_PAD / 2, a_x + 0.225, a_y + 0.08)]
    ties = ((left_gates, left_strips, False), (right_gates, right_strips, right_above))
    for gates, strips, up in ties:
        if pair.strip_nets[pair.strips.index(strips[0])] == "T":
            continue
        x1 = min(min(s.left for s in strips), min(centre(g) for g in gates) - 0.13)
        x2 = max(max(s.right for s in strips), max(centre(g) for g in gates) + 0.13)
        if up:
            above.append((x1, pair.top, x2, a_y + 0.08))
        else:
            below.append((x1, an_y - 0.08, x2, pair.bottom))
    plate(sketch, (left, t_bar[0], right, pair.bottom - PLATE_GAP), below)
    plate(sketch, (left, pair.top + PLATE_GAP, right, pair.top + reach), above)

    # Y and YN tracks on Metal2 over the row, Y high and YN low, each run out to its own riser
    y_track = draw.snap(pair.top - VIA_EDGE)
    yn_track = draw.snap(pair.bottom + VIA_EDGE)
    y_strips, yn_strips = pair.strips_of("Y"), pair.strips_of("YN")
    for strip in y_strips:
        strip_via(sketch, strip, y_track)
    for strip in yn_strips:
        strip_via(sketch, strip, yn_track)
    half = TRACK_WIDTH / 2
    y_end = max(centre(s) for s in y_strips) + VIA_EDGE
    yn_end = min(centre(s) for s in yn_strips) - VIA_EDGE
    sketch.box("Metal2", x_riser[0] - 0.13, y_track - half, y_end, y_track + half)
    sketch.box("Metal2", yn_end, yn_track - half, x_riser[1] + 0.13, yn_track + half)

    # Fill the far end of each track's line with a stub of the other output from its riser, so that the
    # tracks are mirror images as well as half-turn images.
    stub = draw.snap(y_end + METAL2_SPACE)
    if x_riser[1] - stub >= METAL2_STUB:
        sketch.box("Metal2", stub, y_track - half, x_riser[1] + 0.13, y_track + half)
        sketch.box("Metal2", x_riser[0] - 0.13, yn_track - half, width - stub, yn_track + half)

    # heights from the top: RCM under the VDD rail, the loads under it, the leads under the loads
    y_cm_body = draw.snap(CM_TOP - sizes["w_cm"])
    y_load = draw.snap(y_cm_body - 2 * RPPD_SIDE - LOAD_SPACE - sizes["w_load"])
    y_lead = draw.snap(y_load - LOAD_RISE)
    if y_lead - 0.13 < a_top + METAL2_SPACE:
        raise draw.DrawError("the Y and YN leads do not fit over the A pin")

    # risers: Y up the left, YN up the right, mirror images, both from the YN track's height, Y's longer by the trim
    for x in x_riser:
        sketch.box("Metal2", x - 0.13, yn_track - half, x + 0.13, y_lead + 0.13)
    trim = draw.snap(Y_TRIM * pair_span)
    sketch.box("Metal2", x_riser[0] - 0.13, yn_track - half - trim, x_riser[0] + 0.13, yn_track)

    # loads: R1 left of the axis, R2 its mirror image, inner heads on the leads, outer heads on CM
    r1_origin = draw.snap(axis - LOAD_GAP / 2 - RPPD_MARGIN)
    r2_origin = draw.snap(width - r1_origin + l_load)
    load = {"w": f"{sizes['w_load']}u", "l": f"{l_load}u", "b": "0"}
    r1 = sketch.device("R1", "rppd", r1_origin, y_load, rotate=1, **load)
    r2 = sketch.device("R2", "rppd", r2_origin, y_load, rotate=1, **load)
    r1_outer, r1_inner = sorted(r1.heads, key=lambda b: b.left)
    r2_inner, r2_outer = sorted(r2.heads, key=lambda b: b.left)

    # leads: Y from its riser in to its pin track, YN likewise, each with a via pair under its load's inner head;
    # the pins rise from the leads
    for head, riser, pin, name in ((r1_inner, x_riser[0], pin_y, "Y"), (r2_inner, x_riser[1], pin_yn, "YN")):
        x = centre(head)
        sketch.box("Metal2", min(riser, pin) - 0.13, y_lead - 0.13, max(riser, pin) + 0.13, y_lead + 0.13)
        via_pair(sketch, x, y_lead)
        sketch.box("Metal1", x - 0.35, y_lead - 0.165, x + 0.35, head.bottom + 0.05)
        sketch.box("Metal1", head.left, y_lead - 0.165, head.right, head.top)
        sketch.pin("Metal2", name, pin - 0.13, y_lead - 0.13, pin + 0.13, y_lead - 0.13 + template.PIN_MIN_HEIGHT)

    # RCM centred under the VDD rail, its left head on VDD and its right head on CM
    rcm = sketch.device("RCM", "rppd", draw.snap(axis + l_cm / 2), y_cm_body, rotate=1,
                        w=f"{sizes['w_cm']}u", l=f"{l_cm}u", b="0")
    vdd_head, cm_head = sorted(rcm.heads, key=lambda b: b.left)
    sketch.box("Metal1", vdd_head.left, vdd_head.bottom, vdd_head.right, template.VDD_RAIL[0] + 0.1)

    # CM bar over the loads, joining both outer heads and RCM's CM head
    y_cm = draw.snap(y_load + CM_RISE)
    for head in (r1_outer, r2_outer):
        sketch.box("Metal1", head.left, head.bottom, head.right, y_cm + 0.1)
    sketch.box("Metal1", cm_head.left, y_cm - 0.1, cm_head.right, cm_head.top)
    sketch.box("Metal1", min(r1_outer.left, cm_head.left), y_cm - 0.1, max(r2_outer.right, cm_head.right),
               y_cm + 0.1)

    # supplies as ports
    draw.supplies(sketch, width)
    sizes["width"] = width
    return sizes
