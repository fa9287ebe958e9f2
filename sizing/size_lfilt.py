# ------------------------------------------------------------------------------
# size_lfilt.py   loop filter switch and follower sizes
# ------------------------------------------------------------------------------

import math

from sizing import size_cp

RES_SCALE = {"tt": 1.0, "ss": 1.2, "ff": 0.8}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

R_ZERO          = 9e3        # Ohm, first cut
C_INT           = 10e-12     # F
C_RIPPLE        = 0.5e-12    # F
T_SWITCH_SHARE  = 0.04       # each half of the T-switch over r_zero
PRESET_SHARE    = 0.05       # preset switch over r_zero
FIN_STEP        = 8
INPUT_FINS      = 8          # follower input pair
FOLLOWER_TAIL   = 2.5e-6     # A, each input pair
HOLD_BUDGET     = 5e-3       # V on the held capacitor


def worst_ratio(share):
    window = [0.15 + step * 0.05 for step in range(9)]
    worst = 0.0
    for corner, vdd in size_cp.CORNERS.items():
        for vout in window:
            if vout <= vdd - 0.15:
                ratio = size_cp.transmission_gate(corner, vout) / (share * R_ZERO * RES_SCALE[corner])
                worst = max(worst, ratio)
    return math.ceil(worst / FIN_STEP) * FIN_STEP


def report():
    print(f"{'r_zero_kohm':28s} {R_ZERO / 1e3:g}")
    print(f"{'c_int_pf':28s} {C_INT * 1e12:g}")
    print(f"{'c_ripple_pf':28s} {C_RIPPLE * 1e12:g}")
    print(f"{'t_switch_fins':28s} {worst_ratio(T_SWITCH_SHARE)}")
    print(f"{'preset_switch_fins':28s} {worst_ratio(PRESET_SHARE)}")

    tail = size_cp.sizes()["tail_bias_fins"]
    print(f"{'follower_tail_fins':28s} {tail} x {size_cp.TAIL_STACK}")
    print(f"{'follower_input_fins':28s} {INPUT_FINS}")

    # Closing hold shares the follower offset held on c_ripple with c_int.
    offset = 3 * size_cp.SIGMA_ONE_FIN * math.sqrt(2 / INPUT_FINS)
    share = offset * C_RIPPLE / (C_INT + C_RIPPLE)
    print(f"{'offset_3sigma_mv':28s} {offset * 1e3:.1f}")
    print(f"{'hold_share_mv':28s} {share * 1e3:.2f} of {HOLD_BUDGET * 1e3:g}")


if __name__ == "__main__":
    report()
