# ------------------------------------------------------------------------------
# size_obuf.py   output buffer sizes from the device tables
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import tables

# targets
TILE_LOAD      = 20e-15     # kit inputs and wire at clk_out
DIVIDER_LOAD   = 2e-15      # div2 clock input
EDGE_TILE      = 16e-12     # clk_out half-swing time at the slow corner
EDGE_DIVIDER   = 8e-12      # clk_div half-swing time at the slow corner
FANOUT         = 4          # tile branch, per stage
DIVIDER_FANOUT = 2          # divider branch, per stage
INPUT_FINS     = 2          # input stage, the ring tap sees its gate

VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}


def drive(corner, name):
    vdd = VDD[corner]
    return tables.device(corner, name).lookup("id", vdd, vdd / 2)


def pmos_ratio():
    # equal rise and fall at the typical corner
    return drive("tt", "nmos_lvt") / drive("tt", "pmos_lvt")


def final_fins(load, edge):
    vdd = VDD["ss"]
    return math.ceil(load * vdd / 2 / (drive("ss", "nmos_lvt") * edge) - 0.05)


def inverter(nfin):
    return nfin, max(1, round(nfin * pmos_ratio()))


def main():
    tile = final_fins(TILE_LOAD, EDGE_TILE)
    divider = final_fins(DIVIDER_LOAD, EDGE_DIVIDER)
    stages = {
        "input":          inverter(INPUT_FINS),
        "tile driver":    inverter(max(1, round(tile / FANOUT))),
        "tile final":     inverter(tile),
        "divider driver": inverter(max(1, round(divider / DIVIDER_FANOUT))),
        "divider final":  inverter(divider),
    }

    print(f"pmos to nmos ratio at tt   {pmos_ratio():.2f}")
    print(f"{'stage':<16} {'nmos':>5} {'pmos':>5}")
    for name, (nmos, pmos) in stages.items():
        print(f"{name:<16} {nmos:>5} {pmos:>5}")


if __name__ == "__main__":
    main()
