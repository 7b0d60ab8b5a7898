# ============================================================================
# devices.py                   Kit device names and size rules
# ============================================================================

from decimal import Decimal

GRID_UM = Decimal("0.005")

# ----------------------------------------------------------------------------
# Least width and length of each device the block may use
# ----------------------------------------------------------------------------

# model                                 w_min   l_min
RULES = {
    "sky130_fd_pr__nfet_01v8_lvt":     ("0.42", "0.15"),
    "sky130_fd_pr__pfet_01v8_lvt":     ("0.42", "0.35"),
    "sky130_fd_pr__nfet_01v8":         ("0.42", "0.15"),
    "sky130_fd_pr__pfet_01v8":         ("0.42", "0.15"),
    "sky130_fd_pr__cap_mim_m3_1":      ("2.0",  "2.0"),
    "sky130_fd_pr__diode_pd2nw_05v5":  ("0.45", "0.45"),
}

# Longest channel of the kit's model bins, where the block may lengthen one
LONGEST_UM = {
    "sky130_fd_pr__nfet_01v8_lvt": "8",
    "sky130_fd_pr__pfet_01v8_lvt": "20",
}

# Pin protection junction, p+ in an n-well
DIODE = "sky130_fd_pr__diode_pd2nw_05v5"

# Poly resistors come in the kit's fixed widths only
RESISTOR_WIDTHS_UM = {
    "sky130_fd_pr__res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73),
}

# Bipolar references, which have one fixed size each
REFERENCES = ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40")

# The kit's MIM generator stops at 30 um a side
MIM_MAX_UM = Decimal("30")


class SizeError(ValueError):
    pass


def check_size(field, model, w_um, l_um):
    """Refuse a size that has no model or lies off the 5 nm grid."""
    if model not in RULES:
        raise SizeError(f"{field}: {model!r} is not a device this block may use "
                        f"(known: {', '.join(sorted(RULES))})")
    w_min, l_min = (Decimal(value) for value in RULES[model])
    for name, value, least in (("w_um", w_um, w_min), ("l_um", l_um, l_min)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeError(f"{field}.{name}: expected a number of um, got {value!r}")
        size = Decimal(repr(float(value)))
        if size < least:
            raise SizeError(f"{field}.{name}: {value} um is under the least {least} um "
                            f"of {model}, which has no model there")
        if size % GRID_UM != 0:
            raise SizeError(f"{field}.{name}: {value} um is off the {GRID_UM} um grid")
        if name == "l_um" and model in LONGEST_UM and size > Decimal(LONGEST_UM[model]):
            raise SizeError(f"{field}.{name}: {value} um is over the longest "
                            f"{LONGEST_UM[model]} um of {model}, which has no model there")
        if model == "sky130_fd_pr__cap_mim_m3_1" and size > MIM_MAX_UM:
            raise SizeError(f"{field}.{name}: {value} um is over the {MIM_MAX_UM} um "
                            f"side of one MIM capacitor")
