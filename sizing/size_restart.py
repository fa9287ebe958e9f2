# ------------------------------------------------------------------------------
# size_restart.py   restart block drivers against their gate loads
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables

ROOT = Path(__file__).resolve().parent.parent

# targets
WIRE       = 0.15e-15     # wire load on every net
EDGE       = 8e-12        # output half-swing time at ss

# kit drivers by output fins of each polarity, smallest first
DRIVERS    = (("INVx1", 3), ("BUFx2", 6), ("INVx2", 6), ("BUFx4", 12))

# gate loads, block file and port
LOADS = {"osc_en":  (("vco", "en"),),
         "div_rst": (("div2", "rst"), ("divm", "rst"))}

VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}


def port_fins(block, port):
    """Fins of each polarity of the devices that touch a port."""
    fins = {"nmos_lvt": 0, "pmos_lvt": 0}
    for line in (ROOT / "circuits" / f"{block}.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][:1] not in "Nn" or len(fields) < 7:
            continue
        if port in fields[1:4]:
            fins[fields[5]] += int(fields[-1].split("=")[1])
    return fins


def load(corner, name):
    vdd = VDD[corner]
    fins = {"nmos_lvt": 0, "pmos_lvt": 0}
    for block, port in LOADS[name]:
        for model, count in port_fins(block, port).items():
            fins[model] += count
    return fins, WIRE + sum(count * tables.gate_capacitance(corner, model, vdd)
                            for model, count in fins.items())


def half_swing(corner, capacitance, nfin):
    vdd = VDD[corner]
    weaker = min(tables.device(corner, model).lookup("id", vdd, vdd / 2)
                 for model in ("nmos_lvt", "pmos_lvt"))
    return capacitance * vdd / 2 / (nfin * weaker)


def main():
    print(f"{'output':<8} {'nmos':>5} {'pmos':>5} {'load fF':>8}  {'driver':<6} {'edge ps at ss':>13}")
    for name in LOADS:
        fins, capacitance = load("ss", name)
        driver, nfin = next(((cell, nfin) for cell, nfin in DRIVERS
                             if half_swing("ss", capacitance, nfin) <= EDGE), DRIVERS[-1])
        print(f"{name:<8} {fins['nmos_lvt']:>5} {fins['pmos_lvt']:>5} {capacitance * 1e15:>8.2f}  "
              f"{driver:<6} {half_swing('ss', capacitance, nfin) * 1e12:>13.1f}")


if __name__ == "__main__":
    main()
