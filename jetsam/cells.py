"""Cells of the library"""

from dataclasses import dataclass

from jetsam.pcells import jd_bias, jd_cml_latch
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
}
