"""Single-ended to complementary full-swing generator"""

from dataclasses import dataclass

from jetsam import template, units
from jetsam.pcells import draw
from jetsam.pcells.jd_cml_latch import VIA_EDGE, centre, comb, strip_via

W_MIN = 0.5
W_MAX = 8.0
LENGTH = 0.13

# widths of each device against w, the output inverter's nmos
# The transmission gate sits against the output inverter, so that Y and YN each pass one stage after AB.
RATIOS = {"n1": 1.5, "p1": 3.0, "n2": 1.0, "p2": 2.0, "nt": 0.4, "pt": 1.0}

# Let pmos fingers run to 4 um, since the NWell half of the cell holds them and the pmos row sets the width.
FINGER_MAX = {"n": 2.0, "p": 4.0}


def check(params):
    """Parse and check an S2d parameter set; returns the sizes the generator and the netlist use"""
    width = units.parse(params.get("w", "2.0"), "w")
    if not W_MIN <= width <= W_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {W_MIN} to {W_MAX} um")
    def split(device, total):
        return draw.split_fingers(total, f"{device} width", finger_max=FINGER_MAX[device[0]])

    widths = {device: draw.snap(width * ratio) for device, ratio in RATIOS.items()}
    try:
        return draw.size_devices({"w": width, "l": LENGTH}, widths, split)
    except draw.DrawError as error:
        raise units.ParameterError(str(error)) from None


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    values = {"l": f"{sizes['l']}u"}
    for device in RATIOS:
        values[f"w_{device}"] = f"{sizes[f'w_{device}']:g}u"
        values[f"ng_{device}"] = str(sizes[f"ng_{device}"])
    return values


# kit nmos and pmos at L = 0.13 um: finger pitch, end strip and first gate centres from the Activ edge
STRIP_PITCH = 0.51
STRIP_END = 0.15
GATE_CENTRE = 0.405
ACTIV_SPACE = 0.21
PSD_ENCLOSURE = (0.18, 0.30)
METAL2_SPACE = 0.21

# gate comb levels from the Activ edge facing the middle
NEAR = (0.18, 0.48)
FAR = (0.66, 0.96)

# rows: pmos standing on PMOS_Y inside the NWell band, nmos hanging from NMOS_TOP, far combs between them
PMOS_Y = 8.75
NMOS_TOP = round(PMOS_Y - 2 * FAR[1] - 0.18, 3)
INPUT_X = 0.66

# Metal2 tracks from the Activ edge facing the middle
OUTPUT_TRACK = 0.145
AB_TRACK = 0.60
TRACK_HALF = 0.11

# Keep the Y and YN strips at least this far outside their risers, so that the via pads at the inner ends of
# the Y and YN tracks hold the Metal2 space.
INSET_MIN = 0.015

# contact pads: Cont and Via1 under one Metal1 pad, or Cont at the end of a bare Metal1 line
PAD_HALF = (0.105, 0.215)
LINE_HALF = 0.08
LINE_END = draw.CONT / 2 + draw.METAL_END
STRIP_LENGTH_MIN = 0.565

# supply lines of the pass gates, clear of the via pads on the pass devices' end strips
TIE_OFFSET = 0.215
TIE_SPACE = 0.34


def span(count):
    return draw.row_span(count, STRIP_PITCH)


def strip_x(left, index):
    return left + STRIP_END + STRIP_PITCH * index


@dataclass
class Row:
    """Left ends and strip orders of the input, output and pass devices of one row"""

    input_left: float
    output_left: float
    pass_left: float
    abut: bool
    output_flipped: bool
    pass_flipped: bool
    right: float
    asymmetry: float

    @property
    def cost(self):
        """Flipped devices, then the difference between the Y and YN strips' distances from their risers"""
        return int(self.output_flipped) + int(self.pass_flipped), self.asymmetry


def input_nets(count, supply, abut):
    """Supply on the right end strip when the output device shares it"""
    first, other = ("AB", supply) if abut and count % 2 else (supply, "AB")
    return [first if i % 2 == 0 else other for i in range(count + 1)]


def output_nets(count, supply, flipped):
    """Supply on the left end strip, or Y when flipped"""
    first, other = ("Y", supply) if flipped else (supply, "Y")
    return [first if i % 2 == 0 else other for i in range(count + 1)]


def pass_nets(count, flipped):
    """AB on the right end strip, or YN when flipped"""
    end, other = ("YN", "AB") if flipped else ("AB", "YN")
    return [end if (count - i) % 2 == 0 else other for i in range(count + 1)]


def row_options(sizes, row, x_y, x_yn):
    """Every legal placement of one row for these riser tracks"""
    first, output, passing = (f"{row}{suffix}" for suffix in ("1", "2", "t"))
    count_in, count_out, count_pass = (sizes[f"ng_{device}"] for device in (first, output, passing))
    right_in = INPUT_X + span(count_in)
    found = []

    # try a shared supply strip, and each strip order that keeps the drain count
    shared = (False, True) if sizes[f"finger_{first}"] == sizes[f"finger_{output}"] else (False,)
    for abut in shared:
        for output_flipped in (False, True) if count_out % 2 and not abut else (False,):
            for pass_flipped in (False, True) if count_pass % 2 else (False,):
                y_index = max(i for i, net in enumerate(output_nets(count_out, "S", output_flipped)) if net == "Y")
                yn_index = min(i for i, net in enumerate(pass_nets(count_pass, pass_flipped)) if net == "YN")
                overhang_out = span(count_out) - strip_x(0, y_index)
                overhang_pass = strip_x(0, yn_index)

                # set Y left of its riser and YN right of its own, the Activ space kept between them
                spread = max(2 * INSET_MIN, round(overhang_out + overhang_pass - template.PITCH + ACTIV_SPACE, 3))
                lowest = right_in - draw.ROW_ENDS if abut else right_in + ACTIV_SPACE
                slack = round(x_y - strip_x(lowest, y_index), 3)
                if slack < INSET_MIN:
                    continue
                inset = slack if abut else min(draw.snap(spread / 2), slack)
                output_left = draw.snap(x_y - inset - strip_x(0, y_index))

                # set YN back as little as the gap allows, or as far as Y for a mirror image
                least = max(INSET_MIN, round(spread - inset, 3))
                for pass_inset in sorted({least, max(least, inset)}):
                    pass_left = draw.snap(x_yn + pass_inset - overhang_pass)
                    found.append(Row(INPUT_X, output_left, pass_left, abut, output_flipped, pass_flipped,
                                     right=round(pass_left + span(count_pass), 3),
                                     asymmetry=round(abs(pass_inset - inset), 3)))
    return found


def plan(sizes):
    """Rows, pin and riser tracks and supply lines of the narrowest cell, the most nearly mirrored first"""
    best = None
    for k in range(2, 400):
        x_y, x_yn = template.pin_track_x(k), template.pin_track_x(k + 1)
        options = {row: row_options(sizes, row, x_y, x_yn) for row in ("p", "n")}
        if not all(options.values()):
            continue

        # let the wider row set the right end, then take each row's most nearly mirrored order within it
        right = max(min(option.right for option in found) for found in options.values())
        rows = {row: min((option for option in found if option.right <= right), key=lambda option: option.cost)
                for row, found in options.items()}

        # put the AB riser left of Y, clear of the Y tracks
        first_y = min(strip_x(place.output_left, 0 if place.output_flipped else 1) for place in rows.values())
        limit = min(x_y - template.PITCH, first_y - VIA_EDGE - template.PIN_WIDTH / 2 - METAL2_SPACE)
        k_ab = int((limit - template.PIN_TRACK_OFFSET + 1e-9) // template.PITCH)
        if k_ab < 2:
            continue

        # put A left of it, over the gates that both input devices have
        middle = INPUT_X + GATE_CENTRE + STRIP_PITCH * (min(sizes["ng_n1"], sizes["ng_p1"]) - 1) / 2
        k_a = min(k_ab - 1, max(1, round((middle - template.PIN_TRACK_OFFSET) / template.PITCH)))

        # put the pass gates' supply lines right of the pass devices
        x_vdd = draw.snap(right + TIE_OFFSET)
        x_vss = draw.snap(x_vdd + TIE_SPACE)
        width = template.snap_width(x_vss + draw.CONT / 2 + draw.POLY_ENCLOSURE + template.SIDE_KEEPOUT)

        score = (width, sum(place.cost[0] for place in rows.values()), sum(place.cost[1] for place in rows.values()))
        if best is None or score < best[0]:
            best = (score, {"rows": rows, "a": template.pin_track_x(k_a), "ab": template.pin_track_x(k_ab),
                            "y": x_y, "yn": x_yn, "vdd": x_vdd, "vss": x_vss, "width": width})
        if width > best[0][0] + template.PITCH:
            break
    if best is None:
        raise draw.DrawError("no placement of the S2d devices fits")
    return best[1]


def contact(sketch, x, y):
    """Cont on a GatPoly pad, its Metal1 drawn by the caller"""
    sketch.square("Cont", x, y, draw.CONT)
    sketch.square("GatPoly", x, y, draw.CONT + 2 * draw.POLY_ENCLOSURE)


def track(sketch, strips, y, outward, reach=None):
    """Metal2 track at height y joining strips by a Via1 on each, run on to x = reach; a strip too short for
    the Metal1 minimum area is lengthened along outward, away from the middle"""
    ends = []
    for strip in strips:
        x = centre(strip)
        low, high = min(y - VIA_EDGE, strip.bottom), max(y + VIA_EDGE, strip.top)
        shortfall = STRIP_LENGTH_MIN - (high - low)
        if shortfall > 0:
            low, high = (low - shortfall, high) if outward < 0 else (low, high + shortfall)
        if low < strip.bottom or high > strip.top:
            sketch.box("Metal1", strip.left, low, strip.right, high)
        strip_via(sketch, strip, y)
        ends += [x - VIA_EDGE, x + VIA_EDGE]
    if reach is not None:
        ends += [reach - template.PIN_WIDTH / 2, reach + template.PIN_WIDTH / 2]
    sketch.box("Metal2", min(ends), y - TRACK_HALF, max(ends), y + TRACK_HALF)


def build(sketch, params):
    sizes = check(params)
    layout = plan(sizes)
    width = layout["width"]
    x_a, x_ab, x_y, x_yn = layout["a"], layout["ab"], layout["y"], layout["yn"]
    x_vdd, x_vss = layout["vdd"], layout["vss"]
    draw.outline(sketch, width, bias_pin=False)
    sketch.box("NWell", 0, template.NWELL_BAND[0], width, template.HEIGHT)

    # place the devices
    devices = {}
    for row, pcell, supply in (("p", "pmos", "VDD"), ("n", "nmos", "VSS")):
        place = layout["rows"][row]
        for suffix, left, nets in (("1", place.input_left, lambda c: input_nets(c, supply, place.abut)),
                                   ("2", place.output_left, lambda c: output_nets(c, supply, place.output_flipped)),
                                   ("t", place.pass_left, lambda c: pass_nets(c, place.pass_flipped))):
            count, finger = sizes[f"ng_{row}{suffix}"], sizes[f"finger_{row}{suffix}"]
            y = PMOS_Y if row == "p" else draw.snap(NMOS_TOP - finger)
            name = f"M{row.upper()}{suffix.upper()}"
            devices[name] = draw.Row(sketch, name, left, y, count, finger, LENGTH, (nets(count), [name] * count),
                                     pcell=pcell)
    mp1, mp2, mpt = devices["MP1"], devices["MP2"], devices["MPT"]
    mn1, mn2, mnt = devices["MN1"], devices["MN2"], devices["MNT"]

    # cover the pmos row with one pSD
    # Fill the steps between pmos of unequal finger widths, since their own pSD would leave notches there.
    pmos = (mp1, mp2, mpt)
    sketch.box("pSD", mp1.activ.left - PSD_ENCLOSURE[0], PMOS_Y - PSD_ENCLOSURE[1],
               max(device.activ.right for device in pmos) + PSD_ENCLOSURE[0],
               max(device.activ.top for device in pmos) + PSD_ENCLOSURE[1])

    # run the sources to the rails
    for device in (mn1, mn2):
        for strip in device.strips_of("VSS"):
            sketch.box("Metal1", strip.left, template.VSS_RAIL[1] - 0.1, strip.right, strip.bottom + 0.05)
    for device in (mp1, mp2):
        for strip in device.strips_of("VDD"):
            sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, template.VDD_RAIL[0] + 0.1)

    # join the drains on Metal2 tracks
    for sign, edge, first, output, passing in ((-1, NMOS_TOP, mn1, mn2, mnt), (1, PMOS_Y, mp1, mp2, mpt)):
        track(sketch, output.strips_of("Y"), edge + sign * OUTPUT_TRACK, sign, reach=x_y)
        track(sketch, passing.strips_of("YN"), edge + sign * OUTPUT_TRACK, sign, reach=x_yn)
        track(sketch, first.strips_of("AB") + passing.strips_of("AB"), edge + sign * AB_TRACK, sign, reach=x_ab)

        # run the YN strips out as far as the Y strips
        reach = output.activ.bottom if sign < 0 else output.activ.top
        for strip in passing.strips_of("YN"):
            sketch.box("Metal1", strip.left, min(reach, strip.bottom), strip.right, max(reach, strip.top))

    # draw the risers, Y and YN as their own pins
    low, high = NMOS_TOP - OUTPUT_TRACK - TRACK_HALF, PMOS_Y + OUTPUT_TRACK + TRACK_HALF
    half = template.PIN_WIDTH / 2
    sketch.pin("Metal2", "Y", x_y - half, low, x_y + half, high)
    sketch.pin("Metal2", "YN", x_yn - half, low, x_yn + half, high)
    sketch.box("Metal2", x_ab - half, NMOS_TOP - AB_TRACK - TRACK_HALF, x_ab + half, PMOS_Y + AB_TRACK + TRACK_HALF)

    # comb the gates
    comb(sketch, mn1.gates, NEAR, NMOS_TOP, True, reach=x_a)
    comb(sketch, mp1.gates, NEAR, PMOS_Y, False, reach=x_a)
    comb(sketch, mn2.gates, FAR, NMOS_TOP, True, reach=x_ab)
    comb(sketch, mp2.gates, FAR, PMOS_Y, False, reach=x_ab)
    comb(sketch, mnt.gates, NEAR, NMOS_TOP, True, reach=x_vdd)
    comb(sketch, mpt.gates, NEAR, PMOS_Y, False, reach=x_vss)
    near_n, near_p = NMOS_TOP + sum(NEAR) / 2, PMOS_Y - sum(NEAR) / 2
    far_n, far_p = NMOS_TOP + sum(FAR) / 2, PMOS_Y - sum(FAR) / 2

    # contact the input combs under the A pin
    pad_x, pad_y = PAD_HALF
    vias = []
    for edge, sign in ((NMOS_TOP, 1), (PMOS_Y, -1)):
        contact(sketch, x_a, edge + sign * sum(NEAR) / 2)
        inner = edge + sign * NEAR[0]
        sketch.box("Metal1", x_a - pad_x, inner, x_a + pad_x, inner + sign * 2 * pad_y)
        vias.append(inner + sign * pad_y)
        sketch.square("Via1", x_a, vias[-1], draw.VIA)
    sketch.pin("Metal2", "A", x_a - half, vias[0] - VIA_EDGE, x_a + half, vias[1] + VIA_EDGE)

    # contact the output combs on an AB line with a Via1 to the riser
    for y in (far_n, far_p):
        contact(sketch, x_ab, y)
    sketch.box("Metal1", x_ab - pad_x, far_n - LINE_END, x_ab + pad_x, far_p + LINE_END)
    sketch.square("Via1", x_ab, draw.snap((far_n + far_p) / 2), draw.VIA)

    # tie the pass gates, MNT up to VDD and MPT down to VSS
    contact(sketch, x_vdd, near_n)
    sketch.box("Metal1", x_vdd - LINE_HALF, near_n - LINE_END, x_vdd + LINE_HALF, template.VDD_RAIL[0] + 0.1)
    contact(sketch, x_vss, near_p)
    sketch.box("Metal1", x_vss - LINE_HALF, template.VSS_RAIL[1] - 0.1, x_vss + LINE_HALF, near_p + LINE_END)

    draw.supplies(sketch, width)
    sizes["width"] = width
    return sizes
