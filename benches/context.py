# ------------------------------------------------------------------------------
# context.py   corner, cells and preamble of a bench run
# ------------------------------------------------------------------------------

from pathlib import Path

from benches import spice
from benches.crossings import CROSSINGS
from benches.spice import ROOT, SimulationError


class Context:
    def __init__(self, corner=None, temp=None, workdir=None, wire_scale=1.0, crossing=None):
        if not wire_scale > 0:
            raise SimulationError(f"wire scale {wire_scale} is not positive")
        self.wire_cap = spice.WIRE_CAP * wire_scale
        given = spice.signoff_context()
        if given and crossing is not None:
            raise SimulationError(f"crossing {crossing} cannot run under the sign-off's own corner")
        if crossing is not None:
            self.cross(crossing, temp, workdir)
        elif given:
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
            self.cells = self.circuits()
            label = corner if temp is None else f"{corner}_t{temp:g}"
            self.workdir = Path(workdir or ROOT / "build" / "bench" / label)
        self.workdir.mkdir(parents=True, exist_ok=True)

    def cross(self, crossing, temp, workdir):
        if crossing not in CROSSINGS:
            raise SimulationError(f"crossing {crossing} is not one of {', '.join(CROSSINGS)}")
        if temp is not None:
            raise SimulationError(f"crossing {crossing} sets its own temperature")
        setting = CROSSINGS[crossing]
        params = {"res_scale": setting["res_scale"], "cap_scale": setting["cap_scale"]}
        self.corner = crossing
        self.vdd = setting["vdd"]
        self.temp = setting["temp"]
        self.header = f"* {crossing}\n" + spice.corner_header(setting["corner"], setting["temp"],
                                                              setting["vdd"], params)
        self.cells = self.circuits()
        self.workdir = Path(workdir or ROOT / "build" / "crossings_benches" / crossing)

    @staticmethod
    def circuits():
        blocks = [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.name != "pll.sp"]
        return "\n".join(path.read_text() for path in blocks)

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
