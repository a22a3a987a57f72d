"""Layout generators, one per cell."""

from . import clkinv, dff
from .draw import LayoutError

GENERATORS = {
    "bo_clkinv_rvs_4": clkinv.draw,
    "bo_clkinv_fvs_4": clkinv.draw,
    "bo_dff_nclk": dff.draw,
}


def generate(name):
    """The klayout.db Layout of cell name, with one top cell of that name."""
    if name not in GENERATORS:
        known = ", ".join(sorted(GENERATORS))
        raise LayoutError(f"no layout generator for cell '{name}' (known: {known})")
    return GENERATORS[name](name)
