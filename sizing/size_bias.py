# ------------------------------------------------------------------------------
# size_bias.py   beta multiplier and mid-window buffer sizes
# ------------------------------------------------------------------------------

import math

from sizing import size_cp, tables

CORNER = "tt"
VDD    = size_cp.CORNERS[CORNER]

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

DENSITY_RATIO  = 4           # degenerated leg over the reference unit
R_START        = 1e6         # Ohm, start-up pull-up
KICK_LEVEL     = 0.05        # V on the kick node in operation
R_MID          = 100e3       # Ohm, each half of the mid-window chain
CHAIN_FINS     = 4
MID_IMPEDANCE  = 1.0e3       # Ohm at vmid, small signal at tt
FIN_STEP       = 16


# ------------------------------------------------------------------------------
# Beta multiplier
# ------------------------------------------------------------------------------

def beta_resistor():
    nmos = tables.device(CORNER, "nmos_lvt")
    unit = size_cp.unit_fins("nmos_lvt")

    # The pump unit carries 5 uA with its drain at vdd/2, so the diode, whose
    # drain is at its own gate, carries a little less.
    gate = size_cp.gate_for_current(nmos, size_cp.IP_UNIT / unit, VDD / 2, size_cp.UNIT_STACK)
    diode = nmos.lookup("id", gate, gate, size_cp.UNIT_STACK) * unit

    # The mirror's output side sees the larger drain voltage, so the diode
    # carries a little more than the degenerated leg.
    pmos = tables.device(CORNER, "pmos_lvt")
    unit_p = size_cp.unit_fins("pmos_lvt")
    source_gate = size_cp.gate_for_current(pmos, diode / unit_p, VDD / 2, size_cp.UNIT_STACK)
    ratio = (pmos.lookup("id", source_gate, VDD - gate, size_cp.UNIT_STACK)
             / pmos.lookup("id", source_gate, source_gate, size_cp.UNIT_STACK))
    leg = diode / ratio

    # The degenerated leg runs at a quarter of the density.
    leg_drain = VDD - source_gate
    degenerated = gate
    for _ in range(40):
        source = degenerated
        low, high = 0.0, gate
        for _ in range(60):
            middle = (low + high) / 2
            current = nmos.lookup("id", middle, leg_drain - (gate - middle), size_cp.UNIT_STACK)
            if current * unit * DENSITY_RATIO < leg:
                low = middle
            else:
                high = middle
        degenerated = (low + high) / 2
        if abs(degenerated - source) < 1e-7:
            break
    return (gate - degenerated) / leg, gate, diode


def kick_fins(gate):
    # The sense device must hold the kick node near vss against r_start.
    needed = VDD / R_START
    for fins in range(FIN_STEP, 20 * FIN_STEP, FIN_STEP):
        worst = min(tables.device(corner, "nmos_lvt").lookup("id", gate_at(corner), KICK_LEVEL)
                    for corner in size_cp.CORNERS)
        if worst * fins >= needed:
            return fins
    raise SystemExit("size_bias: no sense device holds the kick node")


def gate_at(corner):
    nmos = tables.device(corner, "nmos_lvt")
    unit = size_cp.unit_fins("nmos_lvt")
    vdd = size_cp.CORNERS[corner]
    return size_cp.gate_for_current(nmos, size_cp.IP_UNIT / unit, vdd / 2, size_cp.UNIT_STACK)


# ------------------------------------------------------------------------------
# Mid-window buffer
# ------------------------------------------------------------------------------

def chain_current():
    nmos = tables.device(CORNER, "nmos_lvt")
    pmos = tables.device(CORNER, "pmos_lvt")
    current = 1e-6
    for _ in range(50):
        gate_n = size_cp.gate_for_current(nmos, current / CHAIN_FINS, 0.25, 1)
        gate_p = size_cp.gate_for_current(pmos, current / CHAIN_FINS, 0.25, 1)
        current = 0.5 * current + 0.5 * (VDD - gate_n - gate_p) / (2 * R_MID)
    return current, gate_n, gate_p


def output_fins():
    nmos = tables.device(CORNER, "nmos_lvt")
    pmos = tables.device(CORNER, "pmos_lvt")
    current, gate_n, gate_p = chain_current()
    fins = CHAIN_FINS
    while True:
        quiescent = current * fins / CHAIN_FINS
        gm = (nmos.lookup("gm_id", gate_n, VDD / 2, 1) + pmos.lookup("gm_id", gate_p, VDD / 2, 1)) * quiescent
        if 1 / gm <= MID_IMPEDANCE:
            return fins, quiescent, 1 / gm
        fins += FIN_STEP


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report():
    unit_n = size_cp.unit_fins("nmos_lvt")
    unit_p = size_cp.unit_fins("pmos_lvt")
    resistor, gate, diode = beta_resistor()
    print(f"{'reference_unit_fins':28s} {unit_n} x {size_cp.UNIT_STACK}")
    print(f"{'degenerated_leg_fins':28s} {unit_n * DENSITY_RATIO} x {size_cp.UNIT_STACK}")
    print(f"{'mirror_pmos_fins':28s} {unit_p} x {size_cp.UNIT_STACK}")
    print(f"{'r_beta_kohm':28s} {resistor / 1e3:.1f}")
    print(f"{'nbias_v':28s} {gate:.3f}")
    print(f"{'diode_current_ua':28s} {diode * 1e6:.2f}")
    print(f"{'r_start_mohm':28s} {R_START / 1e6:g}")
    print(f"{'sense_fins':28s} {kick_fins(gate)}")
    print(f"{'kick_fins':28s} 1")
    current, _, _ = chain_current()
    fins, quiescent, impedance = output_fins()
    print(f"{'r_mid_kohm':28s} {R_MID / 1e3:g}")
    print(f"{'chain_fins':28s} {CHAIN_FINS}")
    print(f"{'chain_current_ua':28s} {current * 1e6:.2f}")
    print(f"{'vmid_output_fins':28s} {fins}")
    print(f"{'vmid_quiescent_ua':28s} {quiescent * 1e6:.1f}")
    print(f"{'vmid_impedance_ohm':28s} {impedance:.0f}")


if __name__ == "__main__":
    report()
