"""CML to CMOS converter generator"""

from dataclasses import dataclass

from jetsam import template, units
from jetsam.pcells import draw
from jetsam.pcells.draw import snap
from jetsam.pcells.jd_cml_latch import (PITCH_PAIR, PITCH_TAIL, RPPD_MARGIN, TAIL_FINGER, TAIL_LENGTH, TRACK_WIDTH,
                                        VIA1_PAD, VIA1_PAD_LONG, VIA_EDGE, centre, comb, gate_contact, rppd_body,
                                        strip_via, t_bar_span, tail_fingers, tail_row, tie, via_landing)

TAIL_FINGERS_MAX = 20
LENGTH = 0.13
PAIR_WIDTH_MIN = 2.0
PAIR_WIDTH_MAX = 16.0
FINGER_MAX = 2.0
# Keep every pair and mirror finger tall enough for the two Metal2 drain tracks over its Activ.
FINGER_MIN = 0.75
LOAD_WIDTH = 0.5
CM_WIDTH = 1.0
SHIFTER_DROP_MAX = 0.6

# the amplifier pair and its pmos mirror are each half the shifter pair; the inverters are fixed
AMPLIFIER_SHARE = 0.5
INVERTERS = {"n3": 1.0, "p3": 2.0, "n4": 1.0, "p4": 2.0}

# rows at L = 0.13 um: the shifter and amplifier pairs top-aligned above the T bars, the mirror over the amplifier
ROW_BOTTOM = 4.74
LOW_COMB = (0.36, 0.66)
MIRROR_COMB = (0.20, 0.50)
MIRROR_LIFT = 1.35
MIRROR_TIE = 0.35
TAIL_GAP = 0.30

# B and BN risers between the shifter pair and the amplifier
PAIR_EDGE = 0.60
PAIR_TO_RISER = 0.25
RISER_PITCH = 0.50
RISER_HALF = 0.13
RISER_TO_AMPLIFIER = 0.30
# Hold the mirror's pSD a full pSD space from the load heads' pSD.
HEADS_TO_MIRROR = 0.82

# resistor stack over the shifter pair, clear of the NWell band at the left edge
RESISTOR_EDGE = 0.82
RESISTOR_LIFT = 1.10
RESISTOR_GAP = 0.90
HEAD_CENTRE = 0.28

# inverters right of the amplifier, the nmos under the gate contacts and the pmos on the mirror row
INVERTER_SPACE = 0.25
INVERTER_STEP = 1.02
INVERTER_DROP = 0.65
INVERTER_CONTACT = 0.20
VSS_BAR = 0.35
NWELL_ENCLOSURE = 0.31


def split_even(width, what, finger_max=FINGER_MAX, finger_min=FINGER_MIN):
    """Fewest fingers of at most finger_max um that split width on the 5 nm grid, one more than that where it
    makes the count even; returns (count, finger)"""
    count, finger = draw.split_fingers(width, what, finger_max, finger_min)
    if count % 2:
        finger_even = width / (count + 1)
        steps = finger_even / template.GRID
        if finger_even >= finger_min - 1e-9 and abs(steps - round(steps)) < 1e-6:
            return count + 1, snap(finger_even)
    return count, finger


def check(params):
    """Parse and check a Cml2Cmos parameter set; returns the sizes the generator and the netlist use"""
    itail = units.parse(params.get("itail", "100u"), "itail")
    rload = units.parse(params.get("rload", "3k"), "rload")
    rcm = units.parse(params.get("rcm", "1.5k"), "rcm")
    width = units.parse(params.get("w", "8.0"), "w")

    # both tails: whole 2 um fingers of the 20 uA reference's 1:1 unit
    tail = tail_fingers(itail, params.get("itail"), TAIL_FINGERS_MAX)

    # level shifter loads: the low level sits itail x (rload + rcm) below VDD
    if rload <= 0 or rcm <= 0:
        raise units.ParameterError("rload and rcm must be positive resistances")
    if itail * (rload + rcm) > SHIFTER_DROP_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x (rload + rcm) = {itail * (rload + rcm):.3f} V takes the shifter's low level more than "
            f"{SHIFTER_DROP_MAX} V below VDD")
    l_load = rppd_body(rload, LOAD_WIDTH, "rload", params.get("rload"))
    l_cm = rppd_body(rcm, CM_WIDTH, "rcm", params.get("rcm"))

    # pairs and mirror
    if not PAIR_WIDTH_MIN <= width <= PAIR_WIDTH_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {PAIR_WIDTH_MIN} to {PAIR_WIDTH_MAX} um")
    sizes = {"itail": itail, "rload": rload, "rcm": rcm, "w": width, "l": LENGTH,
             "ng_tail": tail, "w_tail": draw.snap(TAIL_FINGER * tail), "l_tail": TAIL_LENGTH,
             "w_load": LOAD_WIDTH, "l_load": l_load, "w_cm": CM_WIDTH, "l_cm": l_cm}
    widths = {"shift": width, "amp": draw.snap(width * AMPLIFIER_SHARE), "mirror": draw.snap(width * AMPLIFIER_SHARE)}
    widths.update(INVERTERS)

    # Split the amplifier and mirror evenly where one more finger allows it, so that BN reaches the
    # amplifier's comb as near its left end as B does.
    def split(device, total):
        splitter = split_even if device in ("amp", "mirror") else draw.split_fingers
        return splitter(total, f"{device} width", finger_min=FINGER_MIN)

    try:
        return draw.size_devices(sizes, widths, split)
    except draw.DrawError as error:
        raise units.ParameterError(str(error)) from None


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    values = {"w_tail": f"{sizes['w_tail']}u", "l_tail": f"{sizes['l_tail']}u", "ng_tail": str(sizes["ng_tail"]),
              "l": f"{sizes['l']}u", "w_load": f"{sizes['w_load']}u", "l_load": f"{sizes['l_load']}u",
              "w_cm": f"{sizes['w_cm']}u", "l_cm": f"{sizes['l_cm']}u"}
    for device in ("shift", "amp", "mirror", *INVERTERS):
        values[f"w_{device}"] = f"{sizes[f'w_{device}']:g}u"
        values[f"ng_{device}"] = str(sizes[f"ng_{device}"])
    return values


# nets of the strips and gates of each row, dummies included

def pair_nets(count, source, drains, gates):
    """Strip and gate nets of two interleaved devices of count fingers each, with a dummy at each end

    An even count alternates two-finger units of the two devices between source strips, an odd count alternates
    the drains themselves, so the row turned half a turn swaps the devices either way."""
    left, right = drains
    if count % 2 == 0:
        strips = [source]
        for unit in range(count):
            strips += [left if unit % 2 == 0 else right, source]
    else:
        strips = []
        for k in range(count + 1):
            strips.append(left if k % 2 == 0 else right)
            if k < count:
                strips.append(source)
    fingers = []
    for one, other in zip(strips, strips[1:]):
        drain = one if one != source else other
        fingers.append(gates[0] if drain == left else gates[1])
    return [strips[0]] + strips + [strips[-1]], [strips[0]] + fingers + [strips[-1]]


def inner(row, *nets):
    """Indices of a row's strips on these nets, the dummies' outer strips left out"""
    return [i for i in range(1, len(row.strips) - 1) if row.strip_nets[i] in nets]


def nearest(row, columns, x):
    if not columns:
        raise draw.DrawError("no strip column is free for a gate contact")
    return min(columns, key=lambda i: (abs(centre(row.strips[i]) - x), i))


def tie_ends(sketch, row, left_above, above_y, below_y):
    """Tie the end dummies to their end strips, the left one above the row or below it and the right one opposite"""
    ends = ((row.gates[:1], row.strips[:2], left_above), (row.gates[-1:], row.strips[-2:], not left_above))
    for gates, strips, above in ends:
        if above:
            tie(sketch, gates, strips, row.top, above_y)
        else:
            tie(sketch, gates, strips, row.bottom, below_y)


def t_bar(sketch, tail, row, source):
    """Join a tail's drains and a pair's sources on Metal1 just above the tail"""
    low, high = t_bar_span()
    drains, sources = tail.strips_of("T"), row.strips_of(source)
    strips = drains + sources
    sketch.box("Metal1", min(s.left for s in strips), low, max(s.right for s in strips), high)
    for strip in sources:
        sketch.box("Metal1", strip.left, low, strip.right, strip.bottom + 0.05)


def low_contact(sketch, row, column, net):
    """Comb the gates of net below a row and contact them under a strip column, with a Via1 landing whose
    Metal1 bottom is the contact pad's; returns the via"""
    x = centre(row.strips[column])
    bar = comb(sketch, row.gates_of(net), LOW_COMB, row.bottom, False, reach=x)
    y = (bar.bottom + bar.top) / 2
    gate_contact(sketch, x, y)
    via_y = y + (VIA1_PAD - draw.CONT) / 2
    via_landing(sketch, x, via_y)
    return x, via_y


def wire(sketch, x1, y1, x2, y2, half=RISER_HALF):
    """A straight Metal2 wire from (x1, y1) to (x2, y2), ending half past each point"""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    sketch.box("Metal2", left - half, bottom - half, right + half, top + half)


def via_pad(sketch, x, y):
    """Via1 with a Metal2 pad long along x, onto Metal1 drawn by the caller"""
    sketch.square("Via1", x, y, draw.VIA)
    sketch.box("Metal2", x - VIA1_PAD_LONG / 2, y - RISER_HALF, x + VIA1_PAD_LONG / 2, y + RISER_HALF)


def pin_near(width, x):
    """The pin track nearest x"""
    tracks = template.pin_tracks(width)
    return template.pin_track_x(min(tracks, key=lambda k: abs(template.pin_track_x(k) - x)))


@dataclass
class Inverter:
    """A one-finger inverter: the kit nmos under the gate contact, the pmos above it"""

    nmos: draw.Device
    pmos: draw.Device
    contact_x: float

    @property
    def source(self):
        return min(self.nmos.strips, key=lambda b: b.left)

    @property
    def drain(self):
        return max(self.nmos.strips, key=lambda b: b.left)

    @property
    def output(self):
        return max(self.pmos.strips, key=lambda b: b.left)


def inverter(sketch, index, x, nmos_top, pmos_y, contact_y, sizes):
    """Draw inverter index (3 or 4) at x, its gate contacted left of the gate between the devices"""
    nmos_w, pmos_w = sizes[f"w_n{index}"], sizes[f"w_p{index}"]
    nmos = sketch.device(f"MN{index}", "nmos", x, nmos_top - nmos_w, w=f"{nmos_w:g}u", l=f"{LENGTH}u", ng="1")
    pmos = sketch.device(f"MP{index}", "pmos", x, pmos_y, w=f"{pmos_w:g}u", l=f"{LENGTH}u", ng="1")
    built = Inverter(nmos, pmos, x + INVERTER_CONTACT)

    # join the gates and contact them
    gate = nmos.gates[0]
    sketch.box("GatPoly", gate.left, nmos.activ.top, gate.right, pmos.activ.bottom)
    sketch.box("GatPoly", built.contact_x, contact_y - 0.15, gate.right, contact_y + 0.15)
    gate_contact(sketch, built.contact_x, contact_y)

    # join the drains, source up to VDD
    sketch.box("Metal1", built.drain.left, nmos.activ.top - 0.05, built.drain.right, pmos.activ.bottom + 0.05)
    source = min(pmos.strips, key=lambda b: b.left)
    sketch.box("Metal1", source.left, source.top - 0.05, source.right, template.VDD_RAIL[0] + 0.1)
    return built


def build(sketch, params):
    sizes = check(params)
    n_shift, f_shift = sizes["ng_shift"], sizes["finger_shift"]
    n_amp, f_amp = sizes["ng_amp"], sizes["finger_amp"]
    tail_count = sizes["ng_tail"]
    if (sizes["ng_mirror"], sizes["finger_mirror"]) != (n_amp, f_amp):
        raise draw.DrawError("the mirror must match the amplifier pair finger for finger")
    if any(sizes[f"ng_{device}"] != 1 for device in INVERTERS):
        raise draw.DrawError("each inverter device must be a single finger")

    # spans
    pair_span = draw.row_span(2 * n_shift + 2, PITCH_PAIR)
    amp_span = draw.row_span(2 * n_amp + 2, PITCH_PAIR)
    tail_span = draw.row_span(tail_count + 2, PITCH_TAIL)
    inverter_span = draw.row_span(1, PITCH_PAIR)
    l_load, l_cm = sizes["l_load"], sizes["l_cm"]
    body_length = max(l_load, l_cm)

    # place the columns: shifter, B and BN risers, amplifier and mirror, inverters
    x_tail1 = template.SIDE_KEEPOUT
    tail1_right = x_tail1 + tail_span
    x_b = snap(max(RESISTOR_EDGE + RPPD_MARGIN + body_length + HEAD_CENTRE, PAIR_EDGE + pair_span + PAIR_TO_RISER))
    x_bn = snap(x_b + RISER_PITCH)
    x_pair = snap(x_b - PAIR_TO_RISER - pair_span)
    x_amp = snap(max(x_bn + RISER_TO_AMPLIFIER, x_b + HEADS_TO_MIRROR, tail1_right + TAIL_GAP))
    x_tail2 = snap(max(tail1_right, x_pair + pair_span) + TAIL_GAP)
    x_inverters = (snap(x_amp + amp_span + INVERTER_SPACE), snap(x_amp + amp_span + INVERTER_SPACE + INVERTER_STEP))
    width = template.snap_width(max(x_tail2 + tail_span, x_inverters[1] + inverter_span + NWELL_ENCLOSURE)
                                + template.SIDE_KEEPOUT)
    draw.outline(sketch, width)

    # place the rows: pairs top-aligned, mirror above the amplifier
    row_top = snap(ROW_BOTTOM + max(f_shift, f_amp))
    comb_offset = (LOW_COMB[0] + LOW_COMB[1]) / 2
    upper_y = snap(row_top + comb_offset)
    mirror_y = snap(row_top + MIRROR_LIFT)
    contact_y = snap(mirror_y - (MIRROR_COMB[0] + MIRROR_COMB[1]) / 2)

    # draw the tails
    tail1 = tail_row(sketch, "MT1", x_tail1, tail_count)
    tail2 = tail_row(sketch, "MT2", x_tail2, tail_count)

    # draw the shifter pair
    pair = draw.Row(sketch, "shift", x_pair, row_top - f_shift, 2 * n_shift + 2, f_shift, LENGTH,
                    pair_nets(n_shift, "T1", ("B", "BN"), ("A", "AN")))
    t_bar(sketch, tail1, pair, "T1")
    tie_ends(sketch, pair, True, upper_y, snap(pair.bottom - comb_offset))

    # run B along the top of the pair and BN along the bottom
    y_b, y_bn = snap(pair.top - VIA_EDGE), snap(pair.bottom + VIA_EDGE)
    for net, y, riser in (("B", y_b, x_b), ("BN", y_bn, x_bn)):
        columns = inner(pair, net)
        for i in columns:
            strip_via(sketch, pair.strips[i], y)
        start = centre(pair.strips[columns[0]])
        sketch.box("Metal2", start - VIA_EDGE, y - TRACK_WIDTH / 2, riser + RISER_HALF, y + TRACK_WIDTH / 2)

    # contact A below the pair
    last = len(pair.strips) - 1
    pin_a = pin_near(width, x_pair + pair_span / 2 - template.PITCH / 2)
    pin_an = round(pin_a + template.PITCH, 3)
    drains = inner(pair, "B", "BN")
    x, y = low_contact(sketch, pair, nearest(pair, [i for i in drains if i < last - 1], pin_a), "A")
    wire(sketch, x, y, pin_a, y)
    sketch.pin("Metal2", "A", pin_a - RISER_HALF, y + RISER_HALF - template.PIN_MIN_HEIGHT, pin_a + RISER_HALF,
               y + RISER_HALF)

    # contact AN above the pair
    x = centre(pair.strips[nearest(pair, [i for i in drains if i > 1], pin_an)])
    comb(sketch, pair.gates_of("AN"), LOW_COMB, pair.top, True, reach=x)
    gate_contact(sketch, x, upper_y)
    via_landing(sketch, x, upper_y)
    wire(sketch, x, upper_y, pin_an, upper_y)
    sketch.pin("Metal2", "AN", pin_an - RISER_HALF, upper_y - RISER_HALF, pin_an + RISER_HALF,
               upper_y - RISER_HALF + template.PIN_MIN_HEIGHT)

    # draw the amplifier pair
    amp = draw.Row(sketch, "amp", x_amp, row_top - f_amp, 2 * n_amp + 2, f_amp, LENGTH,
                   pair_nets(n_amp, "T2", ("PD", "OUT"), ("BN", "B")))
    t_bar(sketch, tail2, amp, "T2")
    tie_ends(sketch, amp, False, upper_y, snap(amp.bottom - comb_offset))

    # bring B to the amplifier's upper comb past its left end
    x_left = centre(amp.strips[0])
    comb(sketch, amp.gates_of("B"), LOW_COMB, amp.top, True, reach=x_left)
    gate_contact(sketch, x_left, upper_y)
    sketch.box("Metal1", x_b - VIA1_PAD_LONG / 2, upper_y - VIA1_PAD / 2, x_b + VIA1_PAD_LONG / 2,
               upper_y + VIA1_PAD / 2)
    sketch.box("Metal1", x_b, upper_y - draw.CONT / 2, x_left, upper_y + draw.CONT / 2)
    sketch.square("Via1", x_b, upper_y, draw.VIA)

    # bring BN to the amplifier's lower comb
    column = nearest(amp, [i for i in inner(amp, "PD", "OUT") if i > 1], x_bn)
    x, bn_y = low_contact(sketch, amp, column, "BN")
    wire(sketch, x_bn, bn_y, x, bn_y)

    # draw the mirror strip for strip over the amplifier
    mirror = draw.Row(sketch, "mirror", x_amp, mirror_y, 2 * n_amp + 2, f_amp, LENGTH,
                      pair_nets(n_amp, "VDD", ("PD", "OUT"), ("PD", "PD")), pcell="pmos")
    for i in inner(amp, "PD", "OUT"):
        strip = amp.strips[i]
        sketch.box("Metal1", strip.left, amp.top - 0.05, strip.right, mirror.bottom + 0.05)
    for strip in mirror.strips_of("VDD"):
        sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, template.VDD_RAIL[0] + 0.1)
    for gates, strips in ((mirror.gates[:1], mirror.strips[:2]), (mirror.gates[-1:], mirror.strips[-2:])):
        tie(sketch, gates, strips, mirror.top, snap(mirror.top + MIRROR_TIE))

    # join repeated PD and OUT strips over the mirror
    for net, y in (("PD", snap(mirror.top - VIA_EDGE)), ("OUT", snap(mirror.bottom + VIA_EDGE))):
        columns = inner(mirror, net)
        if len(columns) < 2:
            continue
        for i in columns:
            strip_via(sketch, mirror.strips[i], y)
        first, final = mirror.strips[columns[0]], mirror.strips[columns[-1]]
        sketch.box("Metal2", centre(first) - VIA_EDGE, y - TRACK_WIDTH / 2, centre(final) + VIA_EDGE,
                   y + TRACK_WIDTH / 2)

    # comb the mirror gates into PD
    # Contact the comb over a source strip two or more strips in from each end, since the comb sits too close
    # under the dummy gates for a contact pad beside them.
    nets = mirror.strip_nets
    column = next(i for i in inner(mirror, "VDD")
                  if 2 <= i <= len(nets) - 3 and "PD" in (nets[i - 1], nets[i + 1]))
    comb(sketch, mirror.gates[1:-1], MIRROR_COMB, mirror.bottom, False)
    x = centre(mirror.strips[column])
    gate_contact(sketch, x, contact_y)
    pd = mirror.strips[column - 1] if nets[column - 1] == "PD" else mirror.strips[column + 1]
    sketch.box("Metal1", min(x - 0.13, pd.left), contact_y - draw.CONT / 2, max(x + 0.13, pd.right),
               contact_y + draw.CONT / 2)

    # draw the inverters, OUT into the first and X into the second
    nmos_top = snap(mirror_y - INVERTER_DROP)
    first, second = (inverter(sketch, index, x, nmos_top, mirror_y, contact_y, sizes)
                     for index, x in zip((3, 4), x_inverters))
    out = amp.strips[max(inner(amp, "OUT"))]
    sketch.box("Metal1", out.left, contact_y - draw.CONT / 2, first.contact_x, contact_y + draw.CONT / 2)
    sketch.box("Metal1", first.drain.left, contact_y - draw.CONT / 2, second.contact_x, contact_y + draw.CONT / 2)

    # join the inverter sources under the nmos
    # Drop to the VSS rail on Metal2 clear of the rail's via stacks and the tails' VBN risers, and land on a
    # Via1 and Via2 stack of its own, since a lone Via1 on the rail reads as half a stack.
    bar_y = snap(nmos_top - max(sizes["w_n3"], sizes["w_n4"]) - VSS_BAR)
    for source in (first.source, second.source):
        sketch.box("Metal1", source.left, bar_y - VIA1_PAD / 2, source.right, source.bottom + 0.05)
    blocked = template.stack_positions(width) + [tail1.bias_x, tail2.bias_x]
    spots = [snap(centre(first.source) + step * 0.05) for step in range(31)]
    drop = max(spots, key=lambda s: (min(abs(s - b) for b in blocked), -s))
    sketch.box("Metal1", min(first.source.left, drop - VIA1_PAD_LONG / 2), bar_y - VIA1_PAD / 2,
               max(second.source.right, drop + VIA1_PAD_LONG / 2), bar_y + VIA1_PAD / 2)
    rail_y = sum(template.VSS_RAIL) / 2
    via_pad(sketch, drop, bar_y)
    via_pad(sketch, drop, rail_y)
    sketch.square("Via2", drop, rail_y, draw.VIA)
    wire(sketch, drop, rail_y, drop, bar_y)

    # pin Y beside the second inverter's pmos drain
    x = centre(second.output)
    y = snap(mirror_y + VIA_EDGE + 0.3)
    sketch.box("Metal1", x - VIA1_PAD / 2, y - VIA1_PAD_LONG / 2, x + VIA1_PAD / 2, y + VIA1_PAD_LONG / 2)
    via_pad(sketch, x, y)
    pin_y = pin_near(width, x)
    wire(sketch, x, y, pin_y, y)
    sketch.pin("Metal2", "Y", pin_y - RISER_HALF, y - RISER_HALF, pin_y + RISER_HALF,
               y - RISER_HALF + template.PIN_MIN_HEIGHT)

    # cover the pmos with NWell
    sketch.box("NWell", x_amp - NWELL_ENCLOSURE, mirror_y - NWELL_ENCLOSURE, width - template.SIDE_KEEPOUT,
               template.HEIGHT)

    # stack the loads and RCM over the shifter
    # Left-align the three bodies, so that one Metal1 bar joins their CM heads. Give BN the lower load, so that
    # its riser, which starts down at the amplifier's comb, ends as far short of B's as it starts below it.
    body_left = snap(x_b - HEAD_CENTRE - body_length)
    y_low = snap(row_top + RESISTOR_LIFT)
    y_high = snap(y_low + LOAD_WIDTH + RESISTOR_GAP)
    y_cm = snap(y_high + LOAD_WIDTH + RESISTOR_GAP)
    r2 = sketch.device("R2", "rppd", body_left + l_load, y_low, rotate=1, w=f"{LOAD_WIDTH}u", l=f"{l_load}u", b="0")
    r1 = sketch.device("R1", "rppd", body_left + l_load, y_high, rotate=1, w=f"{LOAD_WIDTH}u", l=f"{l_load}u", b="0")
    rcm = sketch.device("RCM", "rppd", body_left + l_cm, y_cm, rotate=1, w=f"{CM_WIDTH}u", l=f"{l_cm}u", b="0")
    (r2_cm, r2_out), (_, r1_out), (rcm_cm, rcm_vdd) = (sorted(r.heads, key=lambda b: b.left) for r in (r2, r1, rcm))
    sketch.box("Metal1", min(r2_cm.left, rcm_cm.left), r2_cm.bottom, max(r2_cm.right, rcm_cm.right), rcm_cm.top)
    sketch.box("Metal1", rcm_vdd.left, rcm_vdd.bottom, rcm_vdd.right, template.VDD_RAIL[0] + 0.1)

    # raise B to R1
    x, y = r1_out.center().x, r1_out.center().y
    via_pad(sketch, x, y)
    wire(sketch, x_b, y_b, x_b, y)
    wire(sketch, x_b, y, x, y)

    # raise BN to R2, across to its head on Metal1
    x, y = r2_out.center().x, r2_out.center().y
    sketch.box("Metal1", r2_out.left, y - VIA1_PAD / 2, x_bn + VIA1_PAD_LONG / 2, y + VIA1_PAD / 2)
    via_pad(sketch, x_bn, y)
    wire(sketch, x_bn, min(bn_y, y_bn), x_bn, y)

    draw.supplies(sketch, width)
    sizes["width"] = width
    return sizes
