"""Current limits of the SG13G2 metal stack"""

# SG13G2 Process Specification, section 2.15, 11 years at 105 C, in mA per cut
CUT_LIMIT_MA = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4}

# Black's equation with n = 2 and 0.9 eV keeps the 11 years at 125 C with half the current
DERATING = 0.5


def wire_limit_ma(layer, width_um):
    """Current that a wire of this width may carry at 105 C, from section 2.15."""
    if width_um <= 0:
        return 0.0
    if layer == "metal1":
        return 0.36 if width_um <= 0.36 else 1.0 * width_um
    if layer in ("metal2", "metal3", "metal4", "metal5"):
        if width_um < 0.2:
            return 0.0
        return 0.6 if width_um <= 0.3 else 2.0 * width_um
    if layer == "topmetal1":
        return 15.0 * width_um
    raise ValueError(f"no current limit for layer {layer}")
