"""CML latch generator"""

import math

from jetsam import template, units
from jetsam.pcells import draw

IREF = 20e-6
TAIL_FINGER = 2.0
TAIL_LENGTH = 0.5
TAIL_Y = 1.55
PAIR_LENGTH = 0.13
FINGER_MAX = 2.0
FINGER_MIN = 0.75
PAIR_WIDTH_MAX = 32.0
TAIL_FINGERS_MAX = 40
LOAD_WIDTH = 1.0
SWING_MAX = 0.6
MIN_FINGERS = 8

# The clock pair has twice the fingers of a switching device, so that its row spans the data row strip for
# strip. Its fingers are this long against a switching finger, so it is twice as wide, which lifts the tail
# node at ss.
CLOCK_FINGER_SCALE = 1.0

# finger pitch and strip offset of the kit's nmos at L = 0.13 um, and the tail's at L = 0.5 um
PITCH_PAIR = 0.51
PITCH_TAIL = 0.88
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
GATE_EXTENSION = 0.18

# metal around vias
VIA1_PAD = 0.21
VIA1_PAD_LONG = 0.29
TRACK_WIDTH = 0.22
VIA_PITCH = 0.41
VIA_EDGE = 0.145

# gate zones above and below a pair row, measured from its Activ edge
PAD_LEVEL = (0.18, 0.48)
BAR_LEVEL = (0.20, 0.50)
BAR_HELD = 0.34
NOTCH_HALF = 0.20
COMB_LEVEL = (0.66, 0.96)
PAD_SHIFT = 0.085

# Keep S2's riser at each end well clear of the S1 end strip, since the two run side by side from row to row.
S2_GAP = 0.53

# room between the clock row and the data row, so that QN sees no more of the clock row than Q sees of the loads
ROW_GAP = 0.2
CLOCK_COMB_LEVEL = (0.36, 0.66)

# the Q and QN wires run between the data row and the loads
LEAD_Y = 12.45
LEAD_HALF = 0.13
LOAD_GAP = 1.7

# extent of the kit's rppd past each end of its body, heads, pSD and EXTBlock included
RPPD_MARGIN = 0.61
PIN_TOP = 12.0


def tail_fingers(itail, text, maximum=TAIL_FINGERS_MAX):
    """Whole 2 um fingers of the 20 uA reference's 1:1 unit that carry itail, at most maximum of them"""
    if itail <= 0:
        raise units.ParameterError(f"itail = {text} must be a positive current")
    fingers = itail / IREF
    if abs(fingers - round(fingers)) > 1e-6:
        raise units.ParameterError(f"itail = {text} is not a whole multiple of the 20u reference")
    fingers = round(fingers)
    if fingers > maximum:
        raise units.ParameterError(f"itail = {text} needs more than {maximum} tail fingers")
    return fingers


def rppd_body(resistance, width, name, text):
    """Body length of an rppd of this resistance and width, on the grid and no shorter than the kit allows"""
    length = draw.snap(draw.rppd_length(resistance, width))
    if length < 0.5:
        raise units.ParameterError(f"{name} = {text} needs an rppd shorter than the kit's 0.5 um minimum")
    return length


def check(params):
    """Parse and check a CmlLatch parameter set; returns the sizes the generator and the netlist use"""
    itail = units.parse(params.get("itail", "200u"), "itail")
    rload = units.parse(params.get("rload", "1.5k"), "rload")
    width = units.parse(params.get("w", "12.0"), "w")

    # tail: whole 2 um fingers of the 20 uA reference's 1:1 unit
    fingers = tail_fingers(itail, params.get("itail"))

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
    clock_finger = max(draw.snap(finger * CLOCK_FINGER_SCALE), FINGER_MIN)

    # loads: rppd 1 um wide
    if rload <= 0:
        raise units.ParameterError(f"rload = {params.get('rload')} must be a positive resistance")
    if itail * rload > SWING_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x rload = {itail * rload:.3f} V exceeds the {SWING_MAX} V swing that a 1.2 V stack can hold")
    length = rppd_body(rload, LOAD_WIDTH, "rload", params.get("rload"))

    return {"itail": itail, "rload": rload,
            "ng_tail": fingers, "w_tail": draw.snap(TAIL_FINGER * fingers), "l_tail": TAIL_LENGTH,
            "ng_pair": count, "w_pair": width, "finger": draw.snap(width / count), "l_pair": PAIR_LENGTH,
            "ng_clock": 2 * count, "w_clock": draw.snap(2 * count * clock_finger), "clock_finger": clock_finger,
            "w_load": LOAD_WIDTH, "l_load": length}


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    return {"w_tail": f"{sizes['w_tail']}u", "l_tail": f"{sizes['l_tail']}u", "ng_tail": str(sizes["ng_tail"]),
            "w_pair": f"{sizes['w_pair']:g}u", "l_pair": f"{sizes['l_pair']}u", "ng_pair": str(sizes["ng_pair"]),
            "w_clock": f"{sizes['w_clock']:g}u", "ng_clock": str(sizes["ng_clock"]),
            "w_load": f"{sizes['w_load']}u", "l_load": f"{sizes['l_load']}u"}


# nets of the strips and gates of each row, dummies included

def data_nets(count, pad=1):
    """Strip and gate nets of the data row: MD, MH1, MH2 and MDN repeated, so every pair interleaves, with pad
    dummies at each end"""
    cycle = ("S1", "QN", "S2", "Q")
    strips = ["S1"] * pad + [cycle[i % 4] for i in range(4 * count + 1)] + ["S1"] * pad
    gates = ["S1"] * pad + ["D", "Q", "QN", "DN"] * count + ["S1"] * pad
    return strips, gates


def clock_nets(count, pad=1):
    """Strip and gate nets of the clock row: MCK, MCKN, MCKN, MCK repeated, common-centroid for even counts,
    with pad dummies at each end"""
    cycle = ("S1", "T", "S2", "T")
    active = [cycle[i % 4] for i in range(2 * count + 1)]
    pattern = ("CK", "CKN", "CKN", "CK")
    gates = [pattern[i % 4] for i in range(2 * count)]
    return ([active[0]] * pad + active + [active[-1]] * pad,
            [active[0]] * pad + gates + [active[-1]] * pad)


def dummies_of(row):
    """The dummy gates and the end strips around them, at each end of a row"""
    pad = next(i for i, net in enumerate(row.gate_nets) if net != row.strip_nets[0])
    return ((row.gates[:pad], row.strips[:pad + 1]), (row.gates[-pad:], row.strips[-pad - 1:]))


def tie(sketch, gates, strips, edge, y):
    """Join dummy gates past the Activ edge and contact them at height y, strapped to the end strips on Metal1"""
    sign = 1 if y > edge else -1
    for gate in gates:
        sketch.box("GatPoly", gate.left, edge + sign * (GATE_EXTENSION - 0.01), gate.right, y)
    half = draw.CONT / 2 + draw.POLY_ENCLOSURE
    sketch.box("GatPoly", min(g.left for g in gates), y - half, max(g.right for g in gates), y + half)
    for gate in gates:
        gate_contact(sketch, centre(gate), y)
    sketch.box("Metal1", min(s.left for s in strips), y - 0.08, max(s.right for s in strips), y + 0.08)
    for strip in strips:
        sketch.box("Metal1", strip.left, min(y - 0.08, edge - 0.05), strip.right, max(y + 0.08, edge + 0.05))


def tail_nets(count):
    """Strip and gate nets of the tail row: sources on VSS, drains on T"""
    active = ["VSS" if i % 2 == 0 else "T" for i in range(count + 1)]
    gates = ["VBN"] * count
    return [active[0]] + active + [active[-1]], [active[0]] + gates + [active[-1]]


def centre(box):
    return (box.left + box.right) / 2


def t_bar_span():
    """Height of the Metal1 bar that joins the tail's drains to the pair above"""
    tail_top = TAIL_Y + TAIL_FINGER
    return tail_top + 0.18, tail_top + 0.42


def tail_row(sketch, name, x, count):
    """A tail of count fingers with a dummy at each end at TAIL_Y, its drains up to the T bar's top and its gates
    on the bias track; returns the row, with the bias contact's x as bias_x"""
    tail = draw.Row(sketch, name, x, TAIL_Y, count + 2, TAIL_FINGER, TAIL_LENGTH, tail_nets(count))
    tail_comb = (TAIL_Y - GATE_EXTENSION - 0.30, TAIL_Y - GATE_EXTENSION)
    bar_top = t_bar_span()[1]

    # sources down across the comb to VSS, drains up to the T bar, gates combed below the row
    for strip in tail.strips_of("VSS"):
        sketch.box("Metal1", strip.left, template.VSS_RAIL[1] - 0.1, strip.right, strip.top)
    for strip in tail.strips_of("T"):
        sketch.box("Metal1", strip.left, strip.bottom, strip.right, bar_top)
    active = tail.gates[1:-1]
    for gate in active:
        sketch.box("GatPoly", gate.left, tail_comb[0], gate.right, gate.bottom + 0.01)
    sketch.box("GatPoly", active[0].left, tail_comb[0], active[-1].right, tail_comb[1])

    # dummies tied below the row to their end strip's net, VSS at the rail or T by the end strip run down
    comb_y = (tail_comb[0] + tail_comb[1]) / 2
    for dummy, outer, net in ((tail.gates[0], tail.strips[0], tail.strip_nets[0]),
                              (tail.gates[-1], tail.strips[-1], tail.strip_nets[-1])):
        x_dummy = centre(dummy)
        sketch.box("GatPoly", dummy.left, comb_y, dummy.right, dummy.bottom + 0.01)
        gate_contact(sketch, x_dummy, comb_y)
        floor = template.VSS_RAIL[1] - 0.1 if net == "VSS" else comb_y - 0.08
        sketch.box("Metal1", min(outer.left, x_dummy - 0.13), floor, max(outer.right, x_dummy + 0.13), comb_y + 0.08)
        sketch.box("Metal1", outer.left, floor, outer.right, outer.bottom + 0.05)

    # VBN: contact on the comb under a drain column between two tail fingers, or under the one finger,
    # up to the bias track on Metal2
    if count > 1:
        bias_x = centre(tail.strips_of("T")[0])
        gate_contact(sketch, bias_x, comb_y)
        via_landing(sketch, bias_x, comb_y)
        via_y = comb_y
    else:
        # Land the via on Metal1 that rises into the finger, clear of the rail and of the source strip.
        bias_x = centre(active[0])
        gate_contact(sketch, bias_x, comb_y)
        via_y = comb_y + 0.05
        sketch.square("Via1", bias_x, via_y, draw.VIA)
        sketch.box("Metal1", bias_x - VIA1_PAD / 2, via_y - VIA1_PAD_LONG / 2, bias_x + VIA1_PAD / 2,
                   via_y - VIA1_PAD_LONG / 2 + 0.45)
    sketch.via2(bias_x, template.BIAS_TRACK_Y, horizontal=False)
    sketch.box("Metal2", bias_x - 0.13, via_y - 0.145, bias_x + 0.13, template.BIAS_TRACK_Y + 0.145)
    tail.bias_x = bias_x
    return tail


def strip_via(sketch, strip, y):
    """Via1 on a source or drain strip, with the strip widened to hold it"""
    x = centre(strip)
    sketch.box("Metal1", x - VIA1_PAD / 2, y - VIA1_PAD_LONG / 2, x + VIA1_PAD / 2, y + VIA1_PAD_LONG / 2)
    sketch.square("Via1", x, y, draw.VIA)


def via_landing(sketch, x, y):
    """Via1 on a narrow Metal1 landing long along x, for the Metal1 minimum area, under a Metal2 pad long along x"""
    sketch.square("Via1", x, y, draw.VIA)
    sketch.box("Metal1", x - 0.225, y - VIA1_PAD / 2, x + 0.225, y + VIA1_PAD / 2)
    sketch.box("Metal2", x - VIA1_PAD_LONG / 2, y - 0.13, x + VIA1_PAD_LONG / 2, y + 0.13)


def via_pair(sketch, x, y):
    """Two Via1 side by side along x, with Metal1 and Metal2 pads around both"""
    step = VIA_PITCH / 2
    for vx in (x - step, x + step):
        sketch.square("Via1", vx, y, draw.VIA)
    half_long = step + draw.VIA / 2 + draw.METAL_END
    half_short = draw.VIA / 2 + 0.035
    for layer in ("Metal1", "Metal2"):
        sketch.box(layer, x - half_long, y - half_short, x + half_long, y + half_short)


def comb(sketch, gates, level, edge, above, reach=None):
    """Join gates by a GatPoly bar at level from the Activ edge, each gate run out to it, the bar long enough
    to hold a contact at x = reach"""
    sign = 1 if above else -1
    near, far = edge + sign * level[0], edge + sign * level[1]
    for gate in gates:
        sketch.box("GatPoly", gate.left, edge + sign * (GATE_EXTENSION - 0.01), gate.right, far)
    ends = [g.left for g in gates] + [g.right for g in gates]
    if reach is not None:
        ends += [reach - draw.CONT / 2 - draw.POLY_ENCLOSURE, reach + draw.CONT / 2 + draw.POLY_ENCLOSURE]
    return sketch.box("GatPoly", min(ends), near, max(ends), far)


def gate_contact(sketch, x, y):
    """Cont on GatPoly with a Metal1 pad long along x"""
    sketch.square("Cont", x, y, draw.CONT)
    half = draw.CONT / 2 + draw.POLY_ENCLOSURE
    sketch.box("GatPoly", x - half, y - half, x + half, y + half)
    sketch.box("Metal1", x - draw.CONT / 2 - draw.METAL_END, y - draw.CONT / 2,
               x + draw.CONT / 2 + draw.METAL_END, y + draw.CONT / 2)


def output_bar(sketch, left, right, edge, sign, facing):
    """The Q or QN bar beside a row, its near edge held back over the other output's strips"""
    near, far = edge + sign * BAR_LEVEL[0], edge + sign * BAR_LEVEL[1]
    held = edge + sign * BAR_HELD
    sketch.box("Metal1", left, held, right, far)
    gaps = sorted((centre(s) - NOTCH_HALF, centre(s) + NOTCH_HALF) for s in facing)
    start = left
    for gap_left, gap_right in gaps + [(right, right)]:
        if gap_left > start:
            sketch.box("Metal1", start, near, gap_left, held)
        start = max(start, gap_right)


def gate_pads(sketch, gates, edge, above, shift):
    """A contact on each gate just past the Activ edge, moved by shift along x; returns the contact height"""
    sign = 1 if above else -1
    y = edge + sign * (PAD_LEVEL[0] + PAD_LEVEL[1]) / 2
    for gate in gates:
        x = centre(gate) + shift
        sketch.box("GatPoly", gate.left, edge + sign * (GATE_EXTENSION - 0.01), gate.right, y)
        gate_contact(sketch, x, y)
    return y


def tracks(sketch, row, left_ends, right_ends):
    """One Metal2 track each for S1 and S2 over a row's Activ, S1 low and S2 high, with a via on every source
    strip; returns the tracks' heights"""
    heights = {"S1": draw.snap(row.bottom + VIA_EDGE), "S2": draw.snap(row.top - VIA_EDGE)}
    for net, y in heights.items():
        sketch.box("Metal2", left_ends[net] - VIA_EDGE, y - TRACK_WIDTH / 2, right_ends[net] + VIA_EDGE,
                   y + TRACK_WIDTH / 2)
        for strip in row.strips_of(net):
            strip_via(sketch, strip, y)
    return heights


def build(sketch, params):
    sizes = check(params)
    count = sizes["ng_pair"]
    finger, clock_finger = sizes["finger"], sizes["clock_finger"]
    tail_count = sizes["ng_tail"]

    # rows: data and clock share their finger pitch and count, the tail sits under them
    # Pad a short row with dummies, so that the contacts and pins near the axis stay inside it.
    pad = max(1, math.ceil((MIN_FINGERS - 4 * count) / 2))
    data_fingers = 4 * count + 2 * pad
    clock_fingers = 2 * sizes["ng_clock"] + 2 * pad
    tail_row_fingers = tail_count + 2
    data_span = draw.row_span(data_fingers, PITCH_PAIR)
    tail_span = draw.row_span(tail_row_fingers, PITCH_TAIL)
    if clock_fingers != data_fingers:
        raise draw.DrawError("the clock row must match the data row finger for finger")

    # ends of the data row: S1 on the end strips, S2 and the Q or QN riser outside them
    s2_offset = draw.snap(S2_GAP + 0.15 + (VIA1_PAD - STRIP_WIDTH) / 2)
    riser_offset = draw.snap(s2_offset - STRIP_OFFSET + VIA_EDGE + 0.21 + 0.13)
    end = riser_offset + 0.13

    # loads: rppd bodies and heads of this length
    l_load = sizes["l_load"]
    load_span = round(l_load + 2 * RPPD_MARGIN, 3)

    # width: an even count of pitches, so that two pin tracks straddle the axis
    inner = max(data_span + 2 * end, tail_span, 2 * load_span + LOAD_GAP)
    width = template.axial_width(inner)
    axis = width / 2
    draw.outline(sketch, width)
    track = round(width / template.PITCH) // 2 - 1
    pin_q, pin_qn = template.pin_track_x(track), template.pin_track_x(track + 1)
    pin_d, pin_dn = template.pin_track_x(track + 2), template.pin_track_x(track + 3)
    pin_ck, pin_ckn = template.pin_track_x(track - 5), template.pin_track_x(track - 4)

    # heights from the bottom: tail comb, tail, T bar, clock row, data row
    t_bar = t_bar_span()
    clock_y = draw.snap(t_bar[1] + 0.18 + draw.CONT / 2 + (CLOCK_COMB_LEVEL[0] + CLOCK_COMB_LEVEL[1]) / 2)
    clock_top = clock_y + clock_finger
    data_y = draw.snap(clock_top + CLOCK_COMB_LEVEL[1] + 0.18 + COMB_LEVEL[1] + ROW_GAP)
    data_top = data_y + finger
    if data_top + (PAD_LEVEL[0] + PAD_LEVEL[1]) / 2 + template.PIN_MIN_HEIGHT - 0.13 > PIN_TOP:
        raise draw.DrawError("the rows do not fit under the loads")

    # place the rows, centred on the axis
    x_data = draw.snap(axis - data_span / 2)
    x_tail = draw.snap(axis - tail_span / 2)
    data = draw.Row(sketch, "data", x_data, data_y, data_fingers, finger, PAIR_LENGTH, data_nets(count, pad))
    clock = draw.Row(sketch, "clock", x_data, clock_y, clock_fingers, clock_finger, PAIR_LENGTH,
                clock_nets(sizes["ng_clock"], pad))
    tail = tail_row(sketch, "tail", x_tail, tail_count)
    left_end, right_end = data.strips[0], data.strips[-1]
    x_s2 = (draw.snap(left_end.left - s2_offset), draw.snap(right_end.right + s2_offset))
    x_riser = (draw.snap(x_data - riser_offset), draw.snap(x_data + data.device.activ.width() + riser_offset))

    # tail under the clock row, its drains up to the T bar
    drains = tail.strips_of("T")

    # T bar across the tail drains and the clock row's sources
    t_strips = drains + clock.strips_of("T")
    sketch.box("Metal1", min(s.left for s in t_strips), t_bar[0], max(s.right for s in t_strips), t_bar[1])
    for strip in clock.strips_of("T"):
        sketch.box("Metal1", strip.left, t_bar[0], strip.right, strip.bottom + 0.05)

    # clock row: CK comb above, CKN comb below, S1 and S2 on Metal2 tracks
    ck_bar = comb(sketch, clock.gates_of("CK"), CLOCK_COMB_LEVEL, clock.top, True)
    ckn_bar = comb(sketch, clock.gates_of("CKN"), CLOCK_COMB_LEVEL, clock.bottom, False)
    s_left = {"S1": centre(left_end), "S2": x_s2[0]}
    s_right = {"S1": centre(right_end), "S2": x_s2[1]}
    clock_tracks = tracks(sketch, clock, s_left, s_right)

    # clock dummies tied to S1 above the row
    ck_y = (ck_bar.bottom + ck_bar.top) / 2
    for gates, strips in dummies_of(clock):
        tie(sketch, gates, strips, clock.top, ck_y)

    # CK: contact at the S1 column nearest its pin track, between two CK fingers, or, in a row too short for
    # one, over a T column; a Metal2 jog to the pin
    # Keep the jog left of the Q pin's track, since the QN and DN pins come down right of it.
    inner = [centre(s) for i, s in enumerate(clock.strips)
             if clock.strip_nets[i] == "S1" and pad < i < len(clock.strips) - 1 - pad and centre(s) < pin_q]
    columns = inner or [centre(s) for s in clock.strips_of("T") if centre(s) < pin_q]
    ck_x = min(columns, key=lambda x: abs(x - pin_ck))
    gate_contact(sketch, ck_x, ck_y)
    via_landing(sketch, ck_x, ck_y)
    sketch.box("Metal2", min(ck_x, pin_ck) - 0.145, ck_y - 0.13, max(ck_x, pin_ck) + 0.145, ck_y + 0.13)
    ck_bottom = max(clock.top - VIA_EDGE + TRACK_WIDTH / 2 + 0.21, ck_y - 0.5)
    sketch.pin("Metal2", "CK", pin_ck - 0.13, ck_bottom, pin_ck + 0.13, ck_bottom + 1.0)

    # CKN: contact at the S2 column nearest its pin track, a Metal2 jog and the pin
    ckn_y = (ckn_bar.bottom + ckn_bar.top) / 2
    columns = [centre(s) for s in clock.strips_of("S2")]
    ckn_x = min(columns, key=lambda x: abs(x - pin_ckn))
    gate_contact(sketch, ckn_x, ckn_y)
    via_y = ckn_y + (VIA1_PAD - draw.CONT) / 2
    via_landing(sketch, ckn_x, via_y)
    sketch.box("Metal2", min(ckn_x, pin_ckn) - 0.145, via_y - 0.13, max(ckn_x, pin_ckn) + 0.145, via_y + 0.13)
    sketch.pin("Metal2", "CKN", pin_ckn - 0.13, via_y + 0.13 - 1.0, pin_ckn + 0.13, via_y + 0.13)

    # data row: S1 and S2 on Metal2 tracks, a via on every source strip
    data_tracks = tracks(sketch, data, s_left, s_right)

    # S1 down the end strips, S2 down just outside them, both run on up past the Q bar's height so that
    # each end of the data row sees the same metal when the row is turned half a turn
    zone_top = data.top + (PAD_LEVEL[0] + PAD_LEVEL[1]) / 2 + 0.13
    for outer in (left_end, right_end):
        sketch.box("Metal1", outer.left, clock.top - 0.05, outer.right, data.bottom + 0.05)
        sketch.box("Metal1", outer.left, clock.bottom, outer.right, clock.top)
        sketch.box("Metal1", outer.left, data.top - 0.05, outer.right, zone_top)
    for x in x_s2:
        sketch.box("Metal1", x - 0.15, clock_tracks["S2"] - VIA1_PAD_LONG / 2, x + 0.15, zone_top)
        for y in (clock_tracks["S2"], data_tracks["S2"]):
            sketch.square("Via1", x, y, draw.VIA)

    # hold gates: MH1 contacted above onto the Q bar, MH2 below onto the QN bar
    # Move each pad toward the S2 strip beside its gate, away from the other output's drain.
    q_y = gate_pads(sketch, data.gates_of("Q"), data.top, True, PAD_SHIFT)
    qn_y = gate_pads(sketch, data.gates_of("QN"), data.bottom, False, -PAD_SHIFT)
    q_strips, qn_strips = data.strips_of("Q"), data.strips_of("QN")
    for strip in q_strips:
        sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, q_y + 0.13)
    for strip in qn_strips:
        sketch.box("Metal1", strip.left, qn_y - 0.13, strip.right, strip.bottom + 0.05)

    # Q and QN bars, each run to a via pair at its own end of the row
    reach = draw.snap(right_end.left - 0.18 - VIA_PITCH / 2 - draw.VIA / 2 - draw.METAL_END)
    q_via_x = draw.snap(width - reach)
    qn_via_x = reach
    q_left = q_via_x - VIA_PITCH / 2 - draw.VIA / 2 - draw.METAL_END
    q_right = max(max(s.right for s in q_strips), max(centre(g) + PAD_SHIFT + 0.13 for g in data.gates_of("Q")))
    output_bar(sketch, q_left, q_right, data.top, 1, qn_strips)
    qn_left = min(min(s.left for s in qn_strips), min(centre(g) - PAD_SHIFT - 0.13 for g in data.gates_of("QN")))
    qn_right = qn_via_x + VIA_PITCH / 2 + draw.VIA / 2 + draw.METAL_END
    output_bar(sketch, qn_left, qn_right, data.bottom, -1, q_strips)
    via_pair(sketch, q_via_x, q_y)
    via_pair(sketch, qn_via_x, qn_y)

    # data row dummies tied to S1: the left ones below, the right ones above
    (left_gates, left_strips), (right_gates, right_strips) = dummies_of(data)
    tie(sketch, left_gates, left_strips, data.bottom, qn_y)
    tie(sketch, right_gates, right_strips, data.top, q_y)

    # data combs: D above the Q bar, DN below the QN bar
    d_bar = comb(sketch, data.gates_of("D"), COMB_LEVEL, data.top, True, reach=pin_d)
    dn_bar = comb(sketch, data.gates_of("DN"), COMB_LEVEL, data.bottom, False, reach=pin_dn)
    d_y = (d_bar.bottom + d_bar.top) / 2
    dn_y = (dn_bar.bottom + dn_bar.top) / 2
    gate_contact(sketch, pin_d, d_y)
    via_landing(sketch, pin_d, d_y)
    sketch.pin("Metal2", "D", pin_d - 0.13, d_y - 0.6, pin_d + 0.13, d_y + 0.4)
    gate_contact(sketch, pin_dn, dn_y)
    via_landing(sketch, pin_dn, dn_y)
    sketch.pin("Metal2", "DN", pin_dn - 0.13, dn_y + 0.13 - template.PIN_MIN_HEIGHT, pin_dn + 0.13, dn_y + 0.13)

    # risers: Q up the left end from the QN bar's height, QN up the right end, mirror images
    riser_bottom = qn_y - 0.13
    for x, via_x, y in ((x_riser[0], q_via_x, q_y), (x_riser[1], qn_via_x, qn_y)):
        sketch.box("Metal2", x - 0.13, riser_bottom, x + 0.13, LEAD_Y + LEAD_HALF)
        sketch.box("Metal2", min(x, via_x) - 0.13, y - 0.13, max(x, via_x) + 0.13, y + 0.13)

    # pins: Q over the Q bar, QN under the QN bar, each the other turned half a turn about the row; a pin
    # too close to its bar's end vias takes the jog from them instead of vias of its own
    for x, y, sign, name, via_x, riser in ((pin_q, q_y, 1, "Q", q_via_x, x_riser[0]),
                                           (pin_qn, qn_y, -1, "QN", qn_via_x, x_riser[1])):
        # Put the vias where the bar is whole, clear of its held-back stretches, on the side away from the
        # D and DN pins, and jog to the pin on Metal2.
        facing = qn_strips if name == "Q" else q_strips
        spots = [draw.snap(x - step * 0.05) for step in range(0, 41)
                 if abs(x - step * 0.05 - via_x) >= 2 * VIA_PITCH]
        spots = [v for v in spots if all(abs(v - centre(f)) >= NOTCH_HALF + 0.35 for f in facing)]
        if spots:
            via_pair(sketch, spots[0], y)
            sketch.box("Metal2", spots[0] - 0.13, y - 0.13, x + 0.13, y + 0.13)
        else:
            sketch.box("Metal2", min(x, riser) - 0.13, y - 0.13, max(x, riser) + 0.13, y + 0.13)
        ends = (y - sign * 0.13, y + sign * (template.PIN_MIN_HEIGHT - 0.13))
        sketch.pin("Metal2", name, x - 0.13, min(ends), x + 0.13, max(ends))

    # loads: R1 left of the axis, R2 its mirror image, inner heads on the leads, outer heads to VDD
    load_y = LEAD_Y + 0.55
    r1_origin = draw.snap(axis - LOAD_GAP / 2 - RPPD_MARGIN)
    r2_origin = draw.snap(width - r1_origin + l_load)
    r1 = sketch.device("R1", "rppd", r1_origin, load_y, rotate=1, w=f"{sizes['w_load']}u", l=f"{l_load}u", b="0")
    r2 = sketch.device("R2", "rppd", r2_origin, load_y, rotate=1, w=f"{sizes['w_load']}u", l=f"{l_load}u", b="0")
    r1_outer, r1_inner = sorted(r1.heads, key=lambda b: b.left)
    r2_inner, r2_outer = sorted(r2.heads, key=lambda b: b.left)
    for head in (r1_outer, r2_outer):
        sketch.box("Metal1", head.left, head.bottom, head.right, template.VDD_RAIL[0] + 0.1)
    for head, toward, riser in ((r1_inner, -1, x_riser[0]), (r2_inner, 1, x_riser[1])):
        x = draw.snap(centre(head) + toward * 0.15)
        sketch.box("Metal2", min(x, riser) - 0.13, LEAD_Y - LEAD_HALF, max(x, riser) + 0.13, LEAD_Y + LEAD_HALF)
        sketch.box("Metal1", min(x, centre(head)) - 0.35, LEAD_Y - 0.165, max(x, centre(head)) + 0.35, head.bottom + 0.05)
        sketch.box("Metal1", head.left, LEAD_Y - 0.165, head.right, head.top)
        via_pair(sketch, x, LEAD_Y)

    # supplies as ports
    draw.supplies(sketch, width)
    sizes["width"] = width
    return sizes
