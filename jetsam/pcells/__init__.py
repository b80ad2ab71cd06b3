"""The JETSAM PCell library"""

import klayout.db as db

from jetsam import kit, template
from jetsam.pcells import draw, jd_bias, jd_cml2cmos, jd_cml_buf, jd_cml_latch, jd_s2d, jd_schm_bicmos, jd_schm_cmos

LIBRARY = "JETSAM"

# the last error of a PCell's produce, which KLayout itself only logs
failures = []


def describe(pcell, params):
    """A parameter set as the constructor call that builds it, for example CmlLatch(w="12.0")"""
    listed = ", ".join(f'{name}="{value}"' for name, value in params.items())
    return f"{pcell}({listed})"


class _Generator(db.PCellDeclarationHelper):
    pcell = None
    generator = None
    names = ()

    def __init__(self):
        super().__init__()
        for name, description, default in self.names:
            self.param(name, self.TypeString, description, default=default)

    def values(self):
        return {name: getattr(self, name) for name, _, _ in self.names}

    def display_text_impl(self):
        return describe(self.pcell, self.values())

    def produce_impl(self):
        try:
            self.generator.build(draw.Sketch(self.layout, self.cell), self.values())
        except Exception as error:
            failures.append(f"{self.display_text_impl()}: {error}")
            raise


class BiasPCell(_Generator):
    pcell = "Bias"
    generator = jd_bias
    names = (("rfilter", "Filter resistor from IREF to VBN", "4k"),)


class CmlLatchPCell(_Generator):
    pcell = "CmlLatch"
    generator = jd_cml_latch
    names = (("itail", "Tail current", "200u"),
             ("rload", "Load resistance", "1.5k"),
             ("w", "Switching-pair width per device in um", "12.0"))


class S2dPCell(_Generator):
    pcell = "S2d"
    generator = jd_s2d
    names = (("w", "Output inverter nmos width in um", "2.0"),)


class CmlBufPCell(_Generator):
    pcell = "CmlBuf"
    generator = jd_cml_buf
    names = (("itail", "Tail current", "200u"),
             ("rload", "Load resistance", "1.5k"),
             ("w", "Pair width per device in um", "12.0"),
             ("rcm", "Common-mode resistance from VDD to the loads", "600"))


class Cml2CmosPCell(_Generator):
    pcell = "Cml2Cmos"
    generator = jd_cml2cmos
    names = (("itail", "Tail current of each stage", "100u"),
             ("rload", "Level shifter load resistance", "3k"),
             ("rcm", "Level shifter common-mode resistance", "1.5k"),
             ("w", "Level shifter pair width per device in um", "8.0"))


class SchmBicmosPCell(_Generator):
    pcell = "SchmBicmos"
    generator = jd_schm_bicmos
    names = (("wp", "Output pmos shunt width in um", "16.0"),
             ("nx", "Emitters of each npn13G2", "4"))


class SchmCmosPCell(_Generator):
    pcell = "SchmCmos"
    generator = jd_schm_cmos
    names = (("wp", "Output pmos width in um", "16.0"),)


class JetsamLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "jetsam-divider CML and Schmitt-trigger cells for IHP SG13G2"
        self.layout().dbu = template.DBU
        self.layout().technology_name = kit.TECH
        for declaration in (BiasPCell, CmlLatchPCell, S2dPCell, CmlBufPCell, Cml2CmosPCell, SchmBicmosPCell,
                            SchmCmosPCell):
            self.layout().register_pcell(declaration.pcell, declaration())
        self.register(LIBRARY)


def library():
    """Register JETSAM once and return it"""
    kit.device_library()
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else JetsamLibrary()
