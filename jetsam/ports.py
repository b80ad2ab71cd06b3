"""Ports of the library's cells, as (name, direction, use) in pin order"""

SUPPLIES = (("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND"))

PORTS = {
    "jd_bias": (("IREF", "INOUT", "ANALOG"), ("VBN", "INOUT", "ANALOG")) + SUPPLIES,
    "jd_cml_latch_x1": (("D", "INPUT", "SIGNAL"), ("DN", "INPUT", "SIGNAL"), ("CK", "INPUT", "SIGNAL"),
                        ("CKN", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"), ("QN", "OUTPUT", "SIGNAL"),
                        ("VBN", "INPUT", "ANALOG")) + SUPPLIES,
}
