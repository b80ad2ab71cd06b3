"""Ports of the library's cells, as (name, direction, use) in pin order"""

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "CLOCK", "POWER", "GROUND")

SUPPLIES = (("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND"))

PORTS = {
    "jd_bias": (("IREF", "INOUT", "ANALOG"), ("VBN", "INOUT", "ANALOG")) + SUPPLIES,
    "jd_cml_latch_x1": (("D", "INPUT", "SIGNAL"), ("DN", "INPUT", "SIGNAL"), ("CK", "INPUT", "SIGNAL"),
                        ("CKN", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"), ("QN", "OUTPUT", "SIGNAL"),
                        ("VBN", "INPUT", "ANALOG")) + SUPPLIES,
    "jd_s2d": (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("YN", "OUTPUT", "SIGNAL")) + SUPPLIES,
    "jd_cml_buf_x1": (("A", "INPUT", "SIGNAL"), ("AN", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
                      ("YN", "OUTPUT", "SIGNAL"), ("VBN", "INPUT", "ANALOG")) + SUPPLIES,
    "jd_cml2cmos": (("A", "INPUT", "SIGNAL"), ("AN", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
                    ("VBN", "INPUT", "ANALOG")) + SUPPLIES,
    "jd_schm_bicmos": (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")) + SUPPLIES,
    "jd_schm_cmos": (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")) + SUPPLIES,
}


class PortError(ValueError):
    pass


def validate(ports):
    """The ports as a tuple of (name, direction, use), refusing anything LEF cannot state"""
    if isinstance(ports, (str, bytes)) or not hasattr(ports, "__iter__"):
        raise PortError(f"ports {ports!r} are not (name, direction, use) tuples")
    seen = set()
    for port in ports:
        if not isinstance(port, (tuple, list)) or len(port) != 3 or not all(isinstance(item, str) for item in port):
            raise PortError(f"port {port!r} is not a (name, direction, use) tuple of strings")
        name, direction, use = port
        if name in seen:
            raise PortError(f"port {name} is listed twice")
        seen.add(name)
        if direction not in DIRECTIONS:
            raise PortError(f"port {name}: direction {direction} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise PortError(f"port {name}: use {use} is not one of {', '.join(USES)}")
    if not seen:
        raise PortError("no ports given")
    return tuple(tuple(port) for port in ports)
