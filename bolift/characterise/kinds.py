"""Logic of each characterised cell: pins, function and arcs."""

from dataclasses import dataclass


class KindError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    input: str
    output: str
    function: str
    sense: str
    reduced_swing: bool

    def output_rises(self, input_rises):
        if self.sense == "negative_unate":
            return not input_rises
        return input_rises


RVS_INVERTER = Kind("A", "Y", "!A", "negative_unate", reduced_swing=True)
INVERTER = Kind("A", "Y", "!A", "negative_unate", reduced_swing=False)

KINDS = {
    "bo_clkinv_rvs_4": RVS_INVERTER,
    "bo_clkinv_fvs_4": INVERTER,
}


def kind_of(cell):
    try:
        return KINDS[cell]
    except KeyError:
        known = ", ".join(KINDS)
        raise KindError(f"no characterisation kind for cell '{cell}' (known: {known})") from None
