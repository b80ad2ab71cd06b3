"""Cells of the library"""

from dataclasses import dataclass

from jetsam.pcells import jd_bias, jd_cml2cmos, jd_cml_buf, jd_cml_latch, jd_s2d, jd_schm_bicmos, jd_schm_cmos
from jetsam.ports import PORTS


@dataclass(frozen=True)
class Cell:
    name: str
    pcell: str
    generator: object
    defaults: dict
    ports: tuple
    benches: tuple

    def sizes(self, params):
        merged = dict(self.defaults)
        merged.update({key: value for key, value in params.items() if value is not None})
        return merged, self.generator.check(merged)


CELLS = {
    "jd_bias": Cell(name="jd_bias", pcell="Bias", generator=jd_bias,
                    defaults={"rfilter": "4k"}, ports=PORTS["jd_bias"], benches=("bias",)),
    "jd_cml_latch_x1": Cell(name="jd_cml_latch_x1", pcell="CmlLatch", generator=jd_cml_latch,
                            defaults={"itail": "200u", "rload": "1.5k", "w": "12.0"},
                            ports=PORTS["jd_cml_latch_x1"], benches=("latch_x1", "latch_x1_div2")),
    "jd_s2d": Cell(name="jd_s2d", pcell="S2d", generator=jd_s2d, defaults={"w": "2.0"},
                   ports=PORTS["jd_s2d"], benches=("s2d",)),
    "jd_cml_buf_x1": Cell(name="jd_cml_buf_x1", pcell="CmlBuf", generator=jd_cml_buf,
                          defaults={"itail": "200u", "rload": "1.5k", "w": "12.0", "rcm": "600"},
                          ports=PORTS["jd_cml_buf_x1"], benches=("buf_x1", "chain")),
    "jd_cml2cmos": Cell(name="jd_cml2cmos", pcell="Cml2Cmos", generator=jd_cml2cmos,
                        defaults={"itail": "100u", "rload": "3k", "rcm": "1.5k", "w": "8.0"},
                        ports=PORTS["jd_cml2cmos"], benches=("cml2cmos",)),
    "jd_schm_bicmos": Cell(name="jd_schm_bicmos", pcell="SchmBicmos", generator=jd_schm_bicmos,
                           defaults={"wp": "16.0", "nx": "4"}, ports=PORTS["jd_schm_bicmos"],
                           benches=("schm_bicmos",)),
    "jd_schm_cmos": Cell(name="jd_schm_cmos", pcell="SchmCmos", generator=jd_schm_cmos,
                         defaults={"wp": "16.0"}, ports=PORTS["jd_schm_cmos"], benches=("schm_cmos",)),
}
