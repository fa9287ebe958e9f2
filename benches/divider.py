# ------------------------------------------------------------------------------
# divider.py   divider chain count on a free-running clock
# ------------------------------------------------------------------------------

import resource
from pathlib import Path

from benches import spice
from benches.spice import SimulationError

DECK = Path(__file__).resolve().parent / "divchain.sp"


def divider_bench(ctx, args):
    title, _, body = DECK.read_text().partition("\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(title + "\n" + ctx.preamble() + body, ctx.workdir, DECK.stem)
    figures = spice.parse_figures(log, ["ratio_mean"])
    print(f"* divchain deck, div2 and divm at m = 10 on a 5.05 GHz clock, mean ratio over "
          f"20 fb periods, schematic, {ctx.corner}, {ctx.temp:g} C, wire load "
          f"{ctx.wire_cap * 1e15:.3g} fF")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return {"ratio_mean": figures["ratio_mean"], "cpu_minutes": cpu / 60}
