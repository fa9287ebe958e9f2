# ------------------------------------------------------------------------------
# size_cp.py   charge pump sizes from the device tables
# ------------------------------------------------------------------------------

import math

from sizing import tables

CORNERS       = {"tt": 0.700, "ss": 0.665, "ff": 0.735}
SIGMA_ONE_FIN = 15e-3

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

IP_UNIT         = 5e-6      # A, code 0
UNIT_STACK      = 4         # series devices in a source
SLICE_WEIGHTS   = (1, 1, 2, 4)
REPLICA_UNITS   = 8
LOOP_UNITS      = 2         # code 1, the code the loop runs at
COARSE_UNITS    = 2
THREE_SIGMA     = 0.08      # up against down at code 0, every corner
FIN_STEP        = 20
HEADROOM        = 0.12      # V across a source at the edge of the window
CODE_DROP       = 12e-3     # V across a code switch at 5 uA, bottom of the window
SWITCH_CURRENT  = 20e-6     # A, code 3
SWITCH_DROP     = 0.100     # V across a steering switch, worst end of the window
TAIL_EQUALISER  = 5e-6      # A, each input pair
TAIL_BUFFER     = 5e-6
TAIL_BIAS       = 2.5e-6
TAIL_STACK      = 2
FANOUT          = 4         # switch gate load over driver input
WIRE_LOAD_FF    = 0.15
INPUT_FINS      = 8         # amplifier pairs and mirrors, 7.5 mV offset
# The steering buffer's offset lands on out through the switch nodes'
# capacitance each cycle, and 8 fins gave -22 ps of static phase error at ss,
# 0 C, 0.665 V, RC 1.2 and 7.0 uA with the pump's worst seeds. 128 fins cut
# the offset by four and the error to -7 ps (design notes, section 9.6).
BUFFER_FINS     = 128       # steering buffer pairs and mirrors
PMOS_TAIL_FINS  = 20        # two in series carry the 2.5 uA reference
LOGIC_FINS      = 1         # static enable and code gates
PASS_FINS       = 2         # gate selection, static


# ------------------------------------------------------------------------------
# Table helpers
# ------------------------------------------------------------------------------

def gate_for_current(device, current_per_fin, vds, stack):
    low, high = 0.0, 0.6
    for _ in range(60):
        middle = (low + high) / 2
        if device.lookup("id", middle, vds, stack) < current_per_fin:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def unit_sigma(corner, name, fins):
    vdd = CORNERS[corner]
    device = tables.device(corner, name)
    gate = gate_for_current(device, IP_UNIT / fins, vdd / 2, UNIT_STACK)
    gm_id = device.lookup("gm_id", gate, vdd / 2, UNIT_STACK)
    return gm_id * SIGMA_ONE_FIN / math.sqrt(UNIT_STACK * fins), gate


def unit_fins(name):
    # Each polarity takes an equal share, and the replica adds an eighth.
    share = THREE_SIGMA / 3 / math.sqrt(2 * (1 + 1 / REPLICA_UNITS))
    fins = FIN_STEP
    while max(unit_sigma(corner, name, fins)[0] for corner in CORNERS) > share:
        fins += FIN_STEP
    return fins


def headroom_ratio(corner, name, fins):
    vdd = CORNERS[corner]
    device = tables.device(corner, name)
    gate = unit_sigma(corner, name, fins)[1]
    return (device.lookup("id", gate, HEADROOM, UNIT_STACK)
            / device.lookup("id", gate, vdd / 2, UNIT_STACK))


def on_resistance(corner, name, drive):
    return 1 / tables.device(corner, name).lookup("gds", drive, 0.01)


def transmission_gate(corner, vout):
    vdd = CORNERS[corner]
    conductance = (1 / on_resistance(corner, "nmos_lvt", vdd - vout)
                   + 1 / on_resistance(corner, "pmos_lvt", vout))
    return 1 / conductance


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def sizes():
    result = {}
    nmos = unit_fins("nmos_lvt")
    pmos = unit_fins("pmos_lvt")
    result["unit_nmos_fins"] = nmos
    result["unit_pmos_fins"] = pmos
    for index, weight in enumerate(SLICE_WEIGHTS):
        result[f"slice{index}_nmos_fins"] = nmos * weight
        result[f"slice{index}_pmos_fins"] = pmos * weight
    result["replica_nmos_fins"] = nmos * REPLICA_UNITS
    result["replica_pmos_fins"] = pmos * REPLICA_UNITS
    result["coarse_nmos_fins"] = nmos * COARSE_UNITS
    result["coarse_pmos_fins"] = pmos * COARSE_UNITS

    # Code switches trade leakage of deselected slices against drop; 12 mV
    # costs under 2% of current at the bottom of the window.
    worst = max(on_resistance(corner, "nmos_lvt", vdd - 0.15) for corner, vdd in CORNERS.items())
    code = math.ceil(IP_UNIT * worst / CODE_DROP)
    result["code_switch_fins_per_unit"] = code
    result["replica_code_switch_fins"] = code * REPLICA_UNITS

    # Steering transmission gates. Their gate charge, not their drop, sets the
    # size: the kicks on sup and sdn reach out unevenly, and 16 fins gave 28 to
    # 30 ps of static phase error at code 1 where 4 fins give 2 to 11 ps over
    # the window and the corners (benches/decks/pfdcp.sp).
    window = [0.15 + step * 0.05 for step in range(9)]
    worst = max(transmission_gate(corner, vout) for corner in CORNERS for vout in window
                if vout <= CORNERS[corner] - 0.15)
    steer = math.ceil(SWITCH_CURRENT * worst / SWITCH_DROP / 4) * 4
    result["steer_gate_fins"] = steer
    # The replica's gates carry the loop code's density, so its drop tracks
    # the pump's there. Other codes keep a drop difference at the window ends.
    result["replica_gate_fins"] = steer * REPLICA_UNITS // LOOP_UNITS

    # tails from nbias: the unit at nbias fixes the two-device density
    nmos_tt = tables.device("tt", "nmos_lvt")
    gate = unit_sigma("tt", "nmos_lvt", nmos)[1]
    density = nmos_tt.lookup("id", gate, 0.35, TAIL_STACK)
    result["tail_equaliser_fins"] = round(TAIL_EQUALISER / density / 5) * 5
    result["tail_buffer_fins"] = round(TAIL_BUFFER / density / 5) * 5
    result["tail_bias_fins"] = round(TAIL_BIAS / density / 5) * 5

    # drivers into one half of two gates; the series pair sets the input
    cgg = tables.device("ss", "nmos_lvt").lookup("cgg", CORNERS["ss"], 0.35) * 1e15
    load = 2 * steer * cgg + WIRE_LOAD_FF
    series = math.ceil(load / (FANOUT * 1.5 * cgg))
    result["driver_gate_load_ff"] = round(load, 2)
    result["driver_series_fins"] = series
    result["driver_parallel_fins"] = math.ceil(series / 2)

    result["amplifier_input_fins"] = INPUT_FINS
    result["amplifier_mirror_fins"] = INPUT_FINS
    result["buffer_input_fins"] = BUFFER_FINS
    result["buffer_mirror_fins"] = BUFFER_FINS
    result["pmos_tail_reference_fins"] = PMOS_TAIL_FINS
    result["pmos_tail_fins"] = PMOS_TAIL_FINS * round(TAIL_EQUALISER / TAIL_BIAS)
    result["logic_fins"] = LOGIC_FINS
    result["gate_select_fins"] = PASS_FINS
    return result


def report():
    result = sizes()
    for name, value in result.items():
        print(f"{name:28s} {value}")
    for corner in CORNERS:
        for name, key in (("nmos_lvt", "unit_nmos_fins"), ("pmos_lvt", "unit_pmos_fins")):
            sigma, gate = unit_sigma(corner, name, result[key])
            ratio = headroom_ratio(corner, name, result[key])
            print(f"{corner} {name}  gate {gate:.3f} V  sigma {sigma * 100:.2f}%  "
                  f"current at {HEADROOM} V {ratio:.3f} of mid-window")


if __name__ == "__main__":
    report()
