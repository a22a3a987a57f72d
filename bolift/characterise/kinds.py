"""Logic of each characterised cell: pins, function and arcs."""

from dataclasses import dataclass

from .settings import CLOCK_LOW_V


class KindError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    input: str
    output: str
    function: str
    sense: str
    reduced_swing: bool
    sequential = False

    def output_rises(self, input_rises):
        if self.sense == "negative_unate":
            return not input_rises
        return input_rises


@dataclass(frozen=True)
class FlipFlop:
    data: str
    clock: str
    output: str
    clock_low: float   # V, the level that CLK is driven low to
    sequential = True
    reduced_swing = False

    @property
    def inputs(self):
        return (self.data, self.clock)


RVS_INVERTER = Kind("A", "Y", "!A", "negative_unate", reduced_swing=True)
INVERTER = Kind("A", "Y", "!A", "negative_unate", reduced_swing=False)
NMOS_CLOCKED_FLOP = FlipFlop("D", "CLK", "Q", clock_low=CLOCK_LOW_V)

KINDS = {
    "bo_clkinv_rvs_4": RVS_INVERTER,
    "bo_clkinv_fvs_4": INVERTER,
    "bo_dff_nclk": NMOS_CLOCKED_FLOP,
}


def kind_of(cell):
    try:
        return KINDS[cell]
    except KeyError:
        known = ", ".join(KINDS)
        raise KindError(f"no characterisation kind for cell '{cell}' (known: {known})") from None
