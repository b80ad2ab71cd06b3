"""The JETSAM PCell library"""

import klayout.db as db

from jetsam import template
from jetsam.pcells import draw, jd_bias

LIBRARY = "JETSAM"


class Bias(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("rfilter", self.TypeString, "Filter resistor between IREF and VBN", default="4k")

    def display_text_impl(self):
        return f"jd_bias(rfilter={self.rfilter})"

    def produce_impl(self):
        jd_bias.build(draw.Sketch(self.layout, self.cell), {"rfilter": self.rfilter})


class JetsamLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "jetsam-divider CML and Schmitt-trigger cells for IHP SG13G2"
        self.layout().dbu = template.DBU
        self.layout().technology_name = "sg13g2"
        self.layout().register_pcell("Bias", Bias())
        self.register(LIBRARY)


def library():
    """Register JETSAM once and return it"""
    draw.kit.device_library()
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else JetsamLibrary()
