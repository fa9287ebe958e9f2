# ------------------------------------------------------------------------------
# context.py   corner, cells and preamble of a bench run
# ------------------------------------------------------------------------------

from pathlib import Path

from benches import spice
from benches.spice import ROOT, SimulationError


class Context:
    def __init__(self, corner=None, temp=None, workdir=None, wire_scale=1.0):
        if not wire_scale > 0:
            raise SimulationError(f"wire scale {wire_scale} is not positive")
        self.wire_cap = spice.WIRE_CAP * wire_scale
        given = spice.signoff_context()
        if given:
            self.corner = given["corner"]
            self.vdd = given["vdd"]
            self.temp = given["temp"]
            self.header = given["header"].read_text()
            self.cells = given["netlist"].read_text()
            self.workdir = given["workdir"]
        else:
            table = spice.corners()[corner]
            self.corner = corner
            self.vdd = table["vdd"]
            self.temp = table["temp"] if temp is None else temp
            self.header = spice.corner_header(corner, temp)
            blocks = [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.name != "pll.sp"]
            self.cells = "\n".join(path.read_text() for path in blocks)
            label = corner if temp is None else f"{corner}_t{temp:g}"
            self.workdir = Path(workdir or ROOT / "build" / "bench" / label)
        self.workdir.mkdir(parents=True, exist_ok=True)

    def preamble(self, cells=None, extra=""):
        if not spice.KIT_CELLS.is_file():
            raise SimulationError(f"{spice.KIT_CELLS} is missing (make kit)")
        return "\n".join([
            self.header,
            f".param wire_cap={self.wire_cap:.4g}",
            self.cells if cells is None else cells,
            extra,
            f".include {ROOT / 'circuits' / 'pll.sp'}",
            f".include {spice.KIT_CELLS}",
        ]) + "\n"
