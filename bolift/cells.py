"""Cells of the library and the release that brings each one."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    height_um: float
    release: str
    built: bool
    rated_load_ff: float = 0.0
    kit_twin: str = ""


CELLS = (
    Cell("bo_clkinv_rvs_4", "Y = !A, reduced low level", 3.78, "0.1", True, 65.0, "sg13g2_inv_4"),
    Cell("bo_clkinv_fvs_4", "Y = !A, full swing", 3.78, "0.1", True, 65.0, "sg13g2_inv_4"),
    Cell("bo_clkbuf_rvs_8", "X = A, reduced low level", 7.56, "0.1", False, 130.0, "sg13g2_buf_8"),
    Cell("bo_dff_nclk", "Q = D on rising CLK", 3.78, "0.1", True, 10.0, "sg13g2_dfrbp_1"),
    Cell("bo_tap_dh", "well ties", 7.56, "0.1", False),
    Cell("bo_clkbuf_rvs_16", "X = A, reduced low level", 7.56, "0.2", False, 260.0, "sg13g2_buf_16"),
    Cell("bo_clkbuf_fvs_8", "X = A, full swing", 7.56, "0.2", False, 130.0, "sg13g2_buf_8"),
    Cell("bo_prvs_clkbuf_2b_8", "X = A, low level set by CNT[1:0]", 7.56, "0.2", False, 130.0, "sg13g2_buf_8"),
    Cell("bo_fill_dh", "filler", 7.56, "0.2", False),
    Cell("bo_decap_dh", "decoupling", 7.56, "0.2", False),
)


def built_cells():
    return [cell.name for cell in CELLS if cell.built]


def find(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    known = ", ".join(cell.name for cell in CELLS)
    raise KeyError(f"unknown cell '{name}' (known: {known})")
