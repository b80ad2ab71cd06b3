"""Single-ended to complementary full-swing generator"""

from jetsam import units
from jetsam.pcells import draw

W_MIN = 0.5
W_MAX = 8.0
LENGTH = 0.13

# widths of each device against w, the output inverter's nmos
# The transmission gate sits against the output inverter, so that Y and YN each pass one stage after AB.
RATIOS = {"n1": 1.5, "p1": 3.0, "n2": 1.0, "p2": 2.0, "nt": 0.4, "pt": 1.0}


def check(params):
    """Parse and check an S2d parameter set; returns the sizes the generator and the netlist use"""
    width = units.parse(params.get("w", "2.0"), "w")
    if not W_MIN <= width <= W_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {W_MIN} to {W_MAX} um")
    sizes = {"w": width, "l": LENGTH}
    for device, ratio in RATIOS.items():
        total = draw.snap(width * ratio)
        try:
            count, finger = draw.split_fingers(total, f"{device} width")
        except draw.DrawError as error:
            raise units.ParameterError(str(error)) from None
        sizes[f"w_{device}"] = draw.snap(count * finger)
        sizes[f"ng_{device}"] = count
        sizes[f"finger_{device}"] = finger
    return sizes


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    values = {"l": f"{sizes['l']}u"}
    for device in RATIOS:
        values[f"w_{device}"] = f"{sizes[f'w_{device}']:g}u"
        values[f"ng_{device}"] = str(sizes[f"ng_{device}"])
    return values


def build(sketch, params):
    raise draw.DrawError("the jd_s2d layout is not drawn yet")
