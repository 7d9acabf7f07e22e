import math

CODE_RANGE = (1, 15)
CROSSOVER = 2 * math.pi * 0.509e6
DIVIDE = 4


def window_counts(frequency, window, f_ref):
    """clk_div edges (not rounded) that the monitor sees at D = 4 in window reference cycles."""
    return frequency * window / (DIVIDE * f_ref)


def design_difference(ratio, window, f_ref):
    """Count difference of the UP and DN windows at the design point K_P I_P R_P / N = w_c."""
    return 2 * CROSSOVER * ratio * window / (DIVIDE * f_ref)


def settling_loss(w_p, w_3, gap):
    """Area (s) that a unit step through the filter's two poles lacks after gap seconds,
    which the count loses when a window opens gap after the drive changes."""
    return (w_3 / w_p * math.exp(-w_p * gap) - w_p / w_3 * math.exp(-w_3 * gap)) / (w_3 - w_p)


def step_left(w_p, w_3, gap):
    """Share of a step through the filter's two poles that is still to come after gap seconds."""
    return (w_3 * math.exp(-w_p * gap) - w_p * math.exp(-w_3 * gap)) / (w_3 - w_p)


def window_means(f_up, f_dn, f_mid, window, f_ref, w_p, w_3, gap):
    """Mean counts of the UP window (opened gap after the drive leaves the held vprop)
    and of the DN window (opened gap after the drive reverses)."""
    loss = settling_loss(w_p, w_3, gap) * f_ref / window
    up = window_counts(f_up - (f_up - f_mid) * loss, window, f_ref)
    dn = window_counts(f_dn + (f_up - f_dn) * loss, window, f_ref)
    return up, dn


def possible_differences(up, dn):
    """Count differences that the monitor can read: each window reads the floor or the
    ceiling of its mean count, and the two start phases are independent."""
    return sorted({a - b for a in {math.floor(up), math.ceil(up)}
                   for b in {math.floor(dn), math.ceil(dn)}})


def scaled_code(difference, ratio_127, gain_target):
    """The sequencer's new code, round(gain_target (127 N + F) / (2048 difference)) in
    whole numbers with a rounded 16 taken as 15, or None for cal_fail (no positive
    difference, or a rounded code of 0 or above 16)."""
    if difference <= 0:
        return None
    code = (gain_target * ratio_127 + 1024 * difference) // (2048 * difference)
    if code == CODE_RANGE[1] + 1:
        return CODE_RANGE[1]
    return code if CODE_RANGE[0] <= code <= CODE_RANGE[1] else None


def codes(up, dn, ratio_127, gain_target):
    """Every code that the calibration can choose from windows of these mean counts,
    None standing for cal_fail."""
    return sorted({scaled_code(value, ratio_127, gain_target) for value in possible_differences(up, dn)},
                  key=lambda code: -1 if code is None else code)
