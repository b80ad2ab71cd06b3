"""Slices of the library's cells"""

from dataclasses import dataclass

from jetsam import template
from jetsam.ports import SUPPLIES

# the library's matching rule for differential nets: percent apart, and fF between the two lines
MISMATCH_MAX = 2
COUPLING_MAX = 1

# metals a slice may draw: the cells' own, and Metal4 for its trunks
METALS = template.CELL_METALS + ("Metal4",)


@dataclass(frozen=True)
class Placement:
    """One cell of a slice: its instance name, library cell and the slice net on each port"""

    instance: str
    cell: str
    nets: dict


@dataclass(frozen=True)
class Slice:
    name: str
    ports: tuple
    cells: tuple
    pairs: tuple

    def instances_on(self, net):
        """(instance, cell, port) of every cell port on a slice net"""
        return [(placed.instance, placed.cell, port)
                for placed in self.cells for port, found in placed.nets.items() if found == net]


SUPPLY_NETS = {"VDD": "VDD", "VSS": "VSS"}

# The master is transparent while CKS is low and the slave while it is high, so DIV changes after each rising
# edge of the squared reference.
REFDIV = Slice(
    name="jd_refdiv_slice",
    ports=(("REFIN", "INPUT", "SIGNAL"), ("IREF", "INOUT", "ANALOG"), ("DIV", "OUTPUT", "SIGNAL"),
           ("CKS", "OUTPUT", "CLOCK")) + SUPPLIES,
    cells=(
        Placement("xbias", "jd_bias", dict(IREF="IREF", VBN="VBN", **SUPPLY_NETS)),
        Placement("xschm", "jd_schm_bicmos", dict(A="REFIN", Y="CKS", **SUPPLY_NETS)),
        Placement("xs2d", "jd_s2d", dict(A="CKS", Y="SQ", YN="SQN", **SUPPLY_NETS)),
        Placement("xbuf", "jd_cml_buf_x1", dict(A="SQ", AN="SQN", Y="CK", YN="CKN", VBN="VBN", **SUPPLY_NETS)),
        Placement("xmaster", "jd_cml_latch_x1", dict(D="SN", DN="S", CK="CKN", CKN="CK", Q="M", QN="MN", VBN="VBN",
                                                     **SUPPLY_NETS)),
        Placement("xslave", "jd_cml_latch_x1", dict(D="M", DN="MN", CK="CK", CKN="CKN", Q="S", QN="SN", VBN="VBN",
                                                    **SUPPLY_NETS)),
        Placement("xconv", "jd_cml2cmos", dict(A="S", AN="SN", Y="DIV", VBN="VBN", **SUPPLY_NETS)),
    ),
    pairs=(("SQ", "SQN"), ("CK", "CKN"), ("M", "MN"), ("S", "SN")),
)

SLICES = {"refdiv": REFDIV}
