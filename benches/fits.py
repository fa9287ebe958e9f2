# ------------------------------------------------------------------------------
# fits.py   block fits and the loop rows alone
# ------------------------------------------------------------------------------

# The loop rows need only the detector, the divider delay, the lock points,
# the pump currents and the filter's AC fit. This bench measures them as the
# model bench does, with the same code, in every band that the search can
# keep, and leaves out the noise estimate, the supply runs, the cold lock's
# settling and the slow bands that no search visits, so that a fault aimed
# at the filter reruns only these runs.

from concurrent.futures import ThreadPoolExecutor

from benches.steps.model_parts import (ACCEPTED_PUMP_CODES, RATIOS, WORKERS, Cpu, Parts,
                                       lock_points, loop_jobs, loop_report, loop_results)


def fits_bench(ctx, args):
    with ThreadPoolExecutor(WORKERS) as pool:
        return bench(ctx, pool)


def bench(ctx, pool):
    cpu = Cpu()
    parts = Parts()
    codes = ACCEPTED_PUMP_CODES

    blocks = lock_points(ctx, pool, parts, RATIOS, every_band=False)
    currents, fits = loop_results(loop_jobs(ctx, pool, parts, blocks, codes, codes[:1]))
    _, figures = loop_report(blocks, currents, fits, codes, codes)

    print(parts.line())
    figures["curve_points"] = blocks["bands"].runs
    figures["cpu_minutes"] = cpu.minutes()
    return figures
