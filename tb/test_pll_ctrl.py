# ------------------------------------------------------------------------------
# test_pll_ctrl.py   self-checking cases of pll_ctrl around the model
# ------------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb.analysis import (HALF_PS, PERIOD_PS, accepted_pump_codes, in_band, invented_curves,
                         misplaced_edges, model_search, read_curves, search_segments, search_windows)
from tb.plant import (ADDR_BAND, ADDR_CTRL, ADDR_LIMIT, ADDR_PUMP, ADDR_RATIO, ADDR_RESTART,
                      ADDR_STATUS, ADDR_UNUSED, CALIBRATING, CODES, ENABLE, FORCE, LINE_STEP,
                      MANUAL_BAND, MANUAL_PUMP, REJECTED_CLEAR, STANDBY, STATE, Harness,
                      calibrated_code, expected_search, line_delay, now_ps)

ROOT     = Path(__file__).resolve().parents[1]
CURVES   = read_curves(ROOT / "tests" / "cases" / "logic_curves_tt.txt")
ACCEPTED = accepted_pump_codes(ROOT / "rtl" / "pll_ctrl.sv")
RESULTS  = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))

COLD_LOCK   = 750            # periods, 3 us, the calibration included
RELOCK      = 500            # periods, 2 us
SEARCH_MAX  = 4 * 40
HOLD_CHECK  = 250            # periods, 1 us
LOCK_ERROR  = 20e-12
START       = 25
RESET_CODES = {"band": 4, "m": 10, "icp": 1, "cp_en": 0, "hold": 0, "preset": 1,
               "osc_en": 0, "div_rst": 1, "delay_code": 16}
SAFE        = {"cp_en": 0, "hold": 0, "preset": 1, "osc_en": 0, "div_rst": 1}
LOCKED_OUT  = {"cp_en": 1, "hold": 0, "preset": 0, "osc_en": 1, "div_rst": 0}
WAKE_CYCLES = 6
REGISTERS   = {"CTRL": ADDR_CTRL, "RATIO": ADDR_RATIO, "BAND": ADDR_BAND, "PUMP": ADDR_PUMP,
               "STATUS": ADDR_STATUS, "LIMIT": ADDR_LIMIT, "RESTART": ADDR_RESTART}

# calibration, five test restarts of 3 + WAKE_CYCLES + 32 periods, then two
# windows after the three periods of the acquisition's delay
CAL_TESTS       = 5
CAL_TEST        = 3 + WAKE_CYCLES + 32
CAL_LENGTH      = CAL_TESTS * CAL_TEST + 3 + 2 * 32
READ_EDGES      = 4


# ------------------------------------------------------------------------------
# Case wrapper
# ------------------------------------------------------------------------------

def case(body):
    """A cocotb test whose checks are all counted, with any exception as one
    more failed check, and whose record is written whatever happens."""

    async def test(dut):
        harness = Harness(dut, CURVES)
        try:
            await harness.start()
            await body(harness)
        except Exception as error:
            harness.checks(False, f"{type(error).__name__}: {error}")
        finally:
            wrong = misplaced_edges(harness.monitor.changes, harness.quiet)
            harness.checks(not wrong, f"outputs off their clock edge: {wrong[:4]}")
            wrong = [(time, name) for time, name in harness.plant.started_wrong
                     if not any(low <= time <= high for low, high in harness.quiet)]
            harness.checks(not wrong, f"ports unlike their requests after rising edges {wrong[:4]}")
            moved = [change for change in harness.plant.code_moved
                     if not any(low <= change[0] <= high for low, high in harness.quiet)]
            harness.checks(not moved, f"delay code moved with the dividers free: {moved[:4]}")
            record = {"case": body.__name__, "checks": harness.checks.count,
                      "failed": harness.checks.failed}
            with RESULTS.open("a") as handle:
                handle.write(json.dumps(record) + "\n")
        assert not harness.checks.failed, f"{len(harness.checks.failed)} checks failed"

    test.__name__ = test.__qualname__ = body.__name__
    return cocotb.test(test)


# ------------------------------------------------------------------------------
# Steps shared by the cases
# ------------------------------------------------------------------------------

def outputs(harness):
    return {name: int(getattr(harness.dut, name).value)
            for name in ("band", "m", "icp", "cp_en", "hold", "preset", "osc_en", "div_rst", "delay_code")}


def check_outputs(harness, expected, label):
    now = outputs(harness)
    for name, value in expected.items():
        harness.checks.equal(now[name], value, f"{label}: {name}")


async def restart(harness, n_ratio, curves=CURVES, control=ENABLE):
    harness.plant.set_curves(curves)
    await harness.write(ADDR_CTRL, 0)
    await harness.cycles(4)
    await harness.write(ADDR_RATIO, n_ratio // 2)
    mark = len(harness.plant.trace)
    await harness.write(ADDR_CTRL, control)
    return mark


async def wait_lock(harness, limit):
    return await harness.until(lambda: int(harness.dut.locked.value) == 1, limit)


async def relock(harness, label, since):
    """Lock indication within 2 us, logged from since (ps)."""
    periods = await wait_lock(harness, RELOCK)
    harness.checks(periods is not None, f"{label}: relock within 2 us")
    if periods is not None:
        harness.dut._log.info("%s: lock indicated %.0f ns after the request", label,
                              (now_ps() - since) / 1e3)


async def lock_dropped(harness, label):
    periods = await harness.until(lambda: int(harness.dut.locked.value) == 0, 4)
    harness.checks(periods is not None, f"{label}: lock cleared")


async def wait_state(harness, name, limit):
    return await harness.until(lambda: harness.state() == STATE[name], limit)


def searches_since(harness, mark):
    trace = harness.plant.trace[mark:]
    return trace, search_segments(trace)


def check_search(harness, trace, segment, curves, n_ratio, label, expected_band=None):
    """One search against the model's search on the same curves and windows."""
    start, periods = segment
    windows = search_windows(trace, start, periods, curves)
    expected = model_search(curves, n_ratio, [window["phase"] for window in windows])
    nominal = model_search(curves, n_ratio)
    harness.dut._log.info("%s: windows %s, model %s, model at phase 0 keeps band %d",
                          label, [(window["band"], window["count"]) for window in windows], expected.steps,
                          nominal.band)

    checks = harness.checks
    checks.equal([window["band"] for window in windows], [band for band, _ in expected.steps],
                 f"{label}: bands counted")
    checks.equal([window["count"] for window in windows], [count for _, count in expected.steps],
                 f"{label}: fb edges in each window")
    checks(all(window["steady"] for window in windows), f"{label}: band steady through each step")
    checks.equal(periods, expected.cycles, f"{label}: search periods")
    if start + periods < len(trace):
        checks.equal(trace[start + periods].band, expected.band, f"{label}: band kept")
    else:
        checks(False, f"{label}: the search did not end")
    if expected_band is not None:
        checks.equal(expected.band, expected_band, f"{label}: band the rules keep")
    return expected


async def check_band_register(harness, expected, label):
    word = await harness.read(ADDR_BAND)
    chosen = [count for band, count in expected.steps if band == expected.band]
    harness.checks.equal(word & 7, expected.band, f"{label}: BAND read back")
    harness.checks.equal(word >> 8 & 255, chosen[-1] if chosen else None,
                         f"{label}: count of the kept band read back")
    return word >> 8 & 255


def test_runs(trace):
    """(index, code in use, phase at the detector) of each test restart's release."""
    return [(index, snapshot.code, snapshot.released) for index, snapshot in enumerate(trace)
            if snapshot.released is not None and snapshot.state == STATE["CAL_RUN"]]


async def check_calibration(harness, mark, label):
    """The test restarts since mark against the binary search on the plant's
    restart delay, their timing, and RESTART after lock."""
    checks = harness.checks
    trace = harness.plant.trace[mark:]
    delay = harness.plant.restart_delay
    trials, code = expected_search(delay)
    runs = test_runs(trace)
    checks.equal([run_code for _, run_code, _ in runs], trials, f"{label}: trial codes")
    checks.equal([phase for _, _, phase in runs], [delay - line_delay(trial) for trial in trials],
                 f"{label}: phase of each test's first fb edge, ps")
    calibrating = [index for index, snapshot in enumerate(trace) if snapshot.state in CALIBRATING]
    locked = [index for index, snapshot in enumerate(trace) if snapshot.state == STATE["LOCKED"]]
    if calibrating and locked:
        checks.equal(locked[0] - calibrating[0], CAL_LENGTH,
                     f"{label}: periods from the first test restart to lock")
        checks.equal(len(calibrating), CAL_TESTS * CAL_TEST, f"{label}: periods of test restarts")
    else:
        checks(False, f"{label}: no calibration before lock")
    at_limit = code == 0 and all(delay < line_delay(trial) for trial in trials) \
        or code == CODES - 1 and all(delay >= line_delay(trial) for trial in trials)
    register = await harness.restart_register()
    checks.equal((register["pending"], register["valid"], register["reading"], register["at_limit"]),
                 (code, 1, int(delay < line_delay(trials[-1])), int(at_limit)),
                 f"{label}: RESTART pending code, valid, reading and at_limit")
    # the last trial stays in use until a standby applies the found code
    in_use = code if any(snapshot.state == STATE["STANDBY"] for snapshot in harness.plant.trace[mark:]) \
        else trials[-1]
    checks.equal((register["code"], register["zero"]), (in_use, 0),
                 f"{label}: RESTART code in use and bits 31:13")
    harness.dut._log.info("%s: restart delay %d ps, trials %s, code %d, at_limit %d", label, delay,
                          trials, register["pending"], register["at_limit"])
    return register


async def cold_lock(harness, n_ratio, label, curves=CURVES, expected_band=None, limit=COLD_LOCK):
    """Enable, search, calibrate and lock, checked against the model."""
    mark = await restart(harness, n_ratio, curves)
    begin = now_ps()
    periods = await wait_lock(harness, limit)
    harness.checks(periods is not None, f"{label}: lock within {limit * PERIOD_PS / 1e6:g} us")
    if periods is not None:
        harness.dut._log.info("%s: lock %.0f ns after enable", label, (now_ps() - begin) / 1e3)
    trace, segments = searches_since(harness, mark)
    harness.checks.equal(len(segments), 1, f"{label}: searches")
    expected = None
    if segments:
        expected = check_search(harness, trace, segments[0], curves, n_ratio, label, expected_band)
        await check_band_register(harness, expected, label)
    if periods is not None:
        check_outputs(harness, {**LOCKED_OUT, "m": n_ratio // 2}, f"{label}, locked")
        await check_calibration(harness, mark, label)
    return expected


async def read_registers(harness):
    return {name: await harness.read(address) for name, address in REGISTERS.items()}


def pump_word(table, manual):
    return sum(code << 3 * band for band, code in enumerate(table)) | manual << 24


def edge_times(harness, name, value, after):
    return [time for time, changed, level in harness.monitor.changes
            if changed == name and int(level) == value and time > after]


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

@case
async def cold_start(harness):
    for n_ratio in range(10, 21, 2):
        label = f"cold start N = {n_ratio}"
        await cold_lock(harness, n_ratio, label)
        status = await harness.status()
        harness.checks.equal((status["lock"], status["cal_fail"], status["state"]),
                             (1, 0, STATE["LOCKED"]), f"{label}: STATUS")

        # lock holds while the model's phase error settles
        mark = len(harness.plant.trace)
        await harness.cycles(HOLD_CHECK)
        errors = [snapshot.error for snapshot in harness.plant.trace[mark:]]
        harness.checks.equal(int(harness.dut.locked.value), 1,
                             f"{label}: lock held {HOLD_CHECK} periods")
        harness.checks(all(abs(error) < LOCK_ERROR for error in errors[-20:]),
                       f"{label}: model phase error of the last 20 periods within "
                       f"{LOCK_ERROR * 1e12:g} ps, {max(map(abs, errors[-20:])) * 1e12:.1f} ps")
        harness.dut._log.info("%s: model phase error %.1f ps at lock and %.1f ps %d periods later",
                              label, errors[0] * 1e12, errors[-1] * 1e12, HOLD_CHECK)


# ------------------------------------------------------------------------------
# Band edge and tie
# ------------------------------------------------------------------------------

# Counts at vmid of each band, whole numbers so that no window phase moves
# them, and the band that the rules keep.
INVENTED = {
    "tie between bands 4 and 5":        (16, [14, 18, 22, 26, 30, 34, 40, 46], 1.3,  4),
    "target at the top edge of band 4": (18, [12, 15, 18, 21, 26, 36, 44, 52], 1.18, 5),
    "count of exactly 32 at band 4":    (12, [16, 19, 24, 28, 32, 38, 45, 53], 1.3,  4),
    "every band fast, band 0 counted":  (10, [33, 38, 44, 50, 57, 64, 72, 80], 1.3,  0),
    "band 0 slow after three fast":     (14, [30, 35, 41, 47, 54, 62, 71, 81], 1.3,  0),
    "every band slow":                  (20, [5, 7, 9, 11, 14, 17, 21, 27],    1.3,  7),
}


@case
async def band_edge_and_tie(harness):
    for label, (n_ratio, counts, tuning, band) in INVENTED.items():
        curves = invented_curves(counts, n_ratio, tuning)
        expected = await cold_lock(harness, n_ratio, label, curves, expected_band=band)
        if expected is not None:
            kept = [count for step_band, count in expected.steps if step_band == band]
            low, high = curves[band][1][0], curves[band][1][-1]
            harness.checks(low <= n_ratio * 250e6 <= high, f"{label}: band {band} reaches the target")
            harness.checks(bool(kept), f"{label}: band {band} was counted")


# ------------------------------------------------------------------------------
# Ratio writes while locked
# ------------------------------------------------------------------------------

@case
async def ratio_write_locked(harness):
    n_ratio = 16
    expected = await cold_lock(harness, n_ratio, "lock at N = 16")
    count = (await harness.read(ADDR_BAND)) >> 8 & 255
    band = int(harness.dut.band.value)

    inside = [ratio for ratio in (14, 18, 12, 20) if in_band(count, n_ratio // 2, ratio // 2)]
    outside = [ratio for ratio in (20, 10, 12) if not in_band(count, n_ratio // 2, ratio // 2)]
    harness.checks(bool(inside) and bool(outside), f"ratios inside {inside} and outside {outside}")

    # inside the band, relock without a search
    if inside:
        ratio = inside[0]
        frequency = CURVES[band][1]
        harness.checks(frequency[0] <= ratio * 250e6 <= frequency[-1],
                       f"N = {ratio} kept in band {band}, which reaches it")
        mark = len(harness.plant.trace)
        written = now_ps()
        await harness.write(ADDR_RATIO, ratio // 2)
        await lock_dropped(harness, f"N = {ratio} written")
        await relock(harness, f"N = {ratio} inside the band", written)
        trace, segments = searches_since(harness, mark)
        harness.checks.equal(len(segments), 0, f"N = {ratio} inside the band: searches")
        harness.checks.equal(int(harness.dut.band.value), band, f"N = {ratio}: band kept")
        harness.checks(not any(snapshot.preset for snapshot in trace), f"N = {ratio}: no preset")
        check_outputs(harness, {**LOCKED_OUT, "m": ratio // 2}, f"N = {ratio}, relocked")
        n_ratio = ratio

    # outside the band, search again
    if outside:
        ratio = outside[0]
        mark = len(harness.plant.trace)
        await harness.write(ADDR_RATIO, ratio // 2)
        await lock_dropped(harness, f"N = {ratio} written")
        periods = await wait_lock(harness, COLD_LOCK)
        harness.checks(periods is not None, f"N = {ratio} outside the band: lock within 3 us")
        trace, segments = searches_since(harness, mark)
        harness.checks.equal(len(segments), 1, f"N = {ratio} outside the band: searches")
        if segments:
            expected = check_search(harness, trace, segments[0], CURVES, ratio, f"N = {ratio}")
            await check_band_register(harness, expected, f"N = {ratio}")


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

def check_entry(harness, after, label, from_search=False):
    """Pump off, then hold a period later, then ring and dividers stopped. A
    standby that waited for a search finds the pump off and the dividers held."""
    pump = edge_times(harness, "cp_en", 0, after)
    hold = edge_times(harness, "hold", 1, after)
    stop = edge_times(harness, "osc_en", 0, after)
    if not (hold and stop):
        harness.checks(False, f"{label}: hold and osc_en did not move")
        return
    harness.checks.equal(stop[0] - hold[0], PERIOD_PS, f"{label}: osc_en low after hold, ps")
    if from_search:
        harness.checks.equal(edge_times(harness, "cp_en", 1, after), [], f"{label}: pump never on")
        harness.checks.equal(edge_times(harness, "div_rst", 0, hold[0] - PERIOD_PS), [],
                             f"{label}: dividers never released")
        return
    reset = edge_times(harness, "div_rst", 1, after)
    harness.checks(bool(pump) and pump[0] == hold[0] - PERIOD_PS,
                   f"{label}: pump off one period before hold, {pump[:1]} and {hold[0]}")
    harness.checks(bool(reset) and reset[0] == stop[0],
                   f"{label}: div_rst high with osc_en low, {reset[:1]} and {stop[0]}")


def check_wake(harness, after, n_ratio, label):
    """hold falls on the wake edge, the falling edge after the rising edge that
    takes the write. The controls hold still for WAKE_CYCLES periods, osc_en
    and div_rst then leave on the falling edge after them and cp_en rises on
    the next rising edge, the release edge, where the IP's flops take the
    other two. The first fb edge comes a period and the restart phase after
    the release."""
    # the write is driven on the first falling edge after the request
    driven = after + ((HALF_PS - after) % PERIOD_PS or PERIOD_PS)
    wake_edge = driven + PERIOD_PS
    issue_edge = wake_edge + WAKE_CYCLES * PERIOD_PS
    release_edge = issue_edge + HALF_PS
    checks = harness.checks

    hold = edge_times(harness, "hold", 0, after)
    start = edge_times(harness, "osc_en", 1, after)
    pump = edge_times(harness, "cp_en", 1, after)
    release = edge_times(harness, "div_rst", 0, after)
    if not (start and hold and pump and release):
        checks(False, f"{label}: wake controls did not all move")
        return
    checks.equal(hold[0], wake_edge, f"{label}: hold falls on the wake edge, ps")
    checks.equal((start[0], release[0], pump[0]), (issue_edge, issue_edge, release_edge),
                 f"{label}: osc_en and div_rst issued on the edge before the release, cp_en on it, ps")
    checks.equal(release_edge - hold[0], WAKE_CYCLES * PERIOD_PS + HALF_PS,
                 f"{label}: release after the wake edge, ps")
    still = [(time, name) for time, name, _ in harness.monitor.changes
             if name in ("cp_en", "osc_en", "div_rst", "preset", "delay_code") and after < time < issue_edge]
    checks.equal(still, [], f"{label}: controls still until the release")

    # falling edges of WAKE in the plant's trace
    waiting = [snapshot for snapshot in harness.plant.trace
               if wake_edge <= snapshot.time < wake_edge + WAKE_CYCLES * PERIOD_PS]
    checks.equal([(snapshot.hold, snapshot.osc_en, snapshot.cp_en, snapshot.div_rst) for snapshot in waiting],
                 [(0, 0, 0, 1)] * WAKE_CYCLES, f"{label}: hold closed, ring stopped through WAKE")

    # against the delayed reference edge a period after the release
    code = [snapshot.code for snapshot in harness.plant.trace if snapshot.time == issue_edge]
    delayed = release_edge + PERIOD_PS + line_delay(code[0]) if code else None
    phase = harness.plant.restart_delay - line_delay(code[0]) if code else None
    edges = [edge for snapshot in harness.plant.trace for edge in snapshot.feedback if edge > release_edge]
    checks(bool(edges) and delayed is not None and abs(edges[0] - delayed - phase) <= 2,
           f"{label}: first fb edge {edges[0] - delayed if edges and delayed else None} ps from its "
           f"delayed reference edge, {phase} ps expected at N = {n_ratio}")


async def standby_cycle(harness, label, idle=250, ratio=None):
    """Standby from lock, an optional ratio write, and wake."""
    entry = now_ps()
    await harness.write(ADDR_CTRL, ENABLE | STANDBY)
    await wait_state(harness, "STANDBY", 20)
    check_entry(harness, entry, label)
    check_outputs(harness, {"cp_en": 0, "hold": 1, "osc_en": 0, "div_rst": 1}, f"{label}, standby")
    if ratio is not None:
        await harness.write(ADDR_RATIO, ratio // 2)
    await harness.cycles(idle)
    mark = len(harness.plant.trace)
    wake = now_ps()
    await harness.write(ADDR_CTRL, ENABLE)
    return mark, wake


@case
async def standby_during_search(harness):
    n_ratio = 20
    mark = await restart(harness, n_ratio)
    await wait_state(harness, "SEARCH", 40)
    await harness.cycles(60)
    entry = now_ps()
    await harness.write(ADDR_CTRL, ENABLE | STANDBY)
    await wait_state(harness, "STANDBY", SEARCH_MAX + 20)
    trace, segments = searches_since(harness, mark)
    harness.checks.equal(len(segments), 1, "standby during search: searches")
    expected = None
    if segments:
        expected = check_search(harness, trace, segments[0], CURVES, n_ratio, "standby during search")
    check_entry(harness, entry, "standby during search", from_search=True)
    if expected is not None:
        harness.checks.equal(int(harness.dut.band.value), expected.band, "band held through standby")

    await harness.cycles(100)
    mark = len(harness.plant.trace)
    wake = now_ps()
    await harness.write(ADDR_CTRL, ENABLE)
    await relock(harness, "wake after a search", wake)
    harness.checks.equal(len(searches_since(harness, mark)[1]), 0, "wake after a search: searches")
    check_wake(harness, wake, n_ratio, "wake after a search")


@case
async def standby_and_wake(harness):
    n_ratio = 20
    expected = await cold_lock(harness, n_ratio, "lock at N = 20")
    count = (await harness.read(ADDR_BAND)) >> 8 & 255
    band = int(harness.dut.band.value)

    # plain wake
    mark, wake = await standby_cycle(harness, "standby 1 us")
    await relock(harness, "plain wake", wake)
    harness.checks.equal(len(searches_since(harness, mark)[1]), 0, "plain wake: searches")
    harness.checks.equal(int(harness.dut.band.value), band, "plain wake: band kept")
    check_wake(harness, wake, n_ratio, "plain wake")

    # ratio moved outside the band during standby
    outside = next((ratio for ratio in (16, 14, 12)
                    if not in_band(count, n_ratio // 2, ratio // 2)), None)
    harness.checks(outside is not None, "a ratio outside the band exists")
    if outside is not None:
        mark, wake = await standby_cycle(harness, f"standby, N = {outside} written", ratio=outside)
        periods = await wait_lock(harness, COLD_LOCK)
        harness.checks(periods is not None, f"wake at N = {outside}: lock within 3 us")
        trace, segments = searches_since(harness, mark)
        harness.checks.equal(len(segments), 1, f"wake at N = {outside}: searches")
        if segments:
            expected = check_search(harness, trace, segments[0], CURVES, outside,
                                    f"wake at N = {outside}")
            await check_band_register(harness, expected, f"wake at N = {outside}")
        n_ratio = outside
        count = (await harness.read(ADDR_BAND)) >> 8 & 255

    # ratio moved inside the band during standby
    inside = next((ratio for ratio in (n_ratio + 2, n_ratio - 2)
                   if 10 <= ratio <= 20 and in_band(count, n_ratio // 2, ratio // 2)), None)
    harness.checks(inside is not None, "a ratio inside the band exists")
    if inside is not None:
        band = int(harness.dut.band.value)
        mark, wake = await standby_cycle(harness, f"standby, N = {inside} written", ratio=inside)
        await relock(harness, f"wake at N = {inside}", wake)
        harness.checks.equal(len(searches_since(harness, mark)[1]), 0, f"wake at N = {inside}: searches")
        harness.checks.equal(int(harness.dut.band.value), band, f"wake at N = {inside}: band kept")
        check_wake(harness, wake, inside, f"wake at N = {inside}")
        n_ratio = inside

    # standby longer than its limit of one 64-period unit
    await harness.write(ADDR_LIMIT, 1)
    mark, wake = await standby_cycle(harness, "standby over its limit", idle=200)
    periods = await wait_lock(harness, COLD_LOCK)
    harness.checks(periods is not None, "wake over the limit: lock within 3 us")
    trace, segments = searches_since(harness, mark)
    harness.checks.equal(len(segments), 1, "wake over the limit: searches")
    if segments:
        check_search(harness, trace, segments[0], CURVES, n_ratio, "wake over the limit")


@case
async def wake_without_lock(harness):
    # Every band runs 30% slower after the standby, as if the die had
    # drifted, so the held band 6 tops out 7% short of 5 GHz. A quarter
    # slower leaves it 0.5% short, where chance locks between slips decide
    # when the search comes, as in calibration_fails_narrowly.
    n_ratio = 20
    await cold_lock(harness, n_ratio, "lock at N = 20")
    slower = {band: (vctrl, [value * 0.7 for value in frequency])
              for band, (vctrl, frequency) in CURVES.items()}
    entry = now_ps()
    await harness.write(ADDR_CTRL, ENABLE | STANDBY)
    await wait_state(harness, "STANDBY", 20)
    check_entry(harness, entry, "standby before drift")
    harness.plant.set_curves(slower)
    await harness.cycles(50)

    mark = len(harness.plant.trace)
    wake = now_ps()
    await harness.write(ADDR_CTRL, ENABLE)
    periods = await wait_state(harness, "SEARCH", RELOCK + START + 40)
    harness.checks(periods is not None, "drifted wake: search within 2.2 us")
    periods = await wait_lock(harness, COLD_LOCK)
    harness.checks(periods is not None, "drifted wake: lock within 3 us of the search")
    trace, segments = searches_since(harness, mark)
    harness.checks.equal(len(segments), 1, "drifted wake: searches")
    if segments:
        # wake, then 500 periods of acquisition, then the start wait
        start = trace[segments[0][0]].time
        waited = (start - wake) // PERIOD_PS
        harness.checks(RELOCK + START + WAKE_CYCLES <= waited <= RELOCK + START + WAKE_CYCLES + 6,
                       f"drifted wake: search {waited} periods after the wake request")
        expected = check_search(harness, trace, segments[0], slower, n_ratio, "drifted wake")
        await check_band_register(harness, expected, "drifted wake")
    status = await harness.status()
    harness.checks.equal((status["lock"], status["cal_fail"], status["searches"]), (1, 0, 1),
                         "drifted wake: STATUS, one search since the last lock")
    harness.dut._log.info("drifted wake: loss of lock %s before the search",
                          "seen" if status["loss"] else "not seen")


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

@case
async def loss_of_lock(harness):
    await cold_lock(harness, 16, "lock at N = 16")
    mark = len(harness.plant.trace)
    harness.plant.fb_cut = True
    lost = await harness.until(lambda: int(harness.dut.locked.value) == 0, 12)
    harness.checks(lost is not None, f"fb stopped: lock cleared within 12 periods ({lost})")
    status = await harness.status()
    harness.checks.equal((status["lock"], status["loss"]), (0, 1), "fb stopped: STATUS lock and loss")
    await harness.cycles(20)
    harness.plant.fb_cut = False
    back = now_ps()

    await relock(harness, "fb back", back)
    harness.checks.equal(len(searches_since(harness, mark)[1]), 0, "fb back: searches")
    status = await harness.status()
    harness.checks.equal((status["lock"], status["loss"]), (1, 1), "relocked: loss stays until cleared")
    await harness.write(ADDR_STATUS, 2)
    status = await harness.status()
    harness.checks.equal(status["loss"], 0, "loss cleared by writing 1")


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

@case
async def calibration_fails(harness):
    # band 7 tops out near 18 of the 32 counts
    await failed_calibration(harness, [4, 5, 6, 7, 8, 10, 12, 14], "band 7 far short")


@case
async def calibration_fails_narrowly(harness):
    # Band 7 tops out 0.5% short, so its windows count 32 now and then and
    # the lock indication comes and goes before each deadline.
    await failed_calibration(harness, [10, 12, 14, 16, 18, 20, 22, 24.5], "band 7 0.5% short")


async def failed_calibration(harness, counts, label):
    n_ratio = 20
    curves = invented_curves(counts, n_ratio, 1.3)
    mark = await restart(harness, n_ratio, curves)
    # each search, an acquisition, and at a chance lock the test restarts
    # and a second acquisition
    limit = 2 * (START + SEARCH_MAX + 2 + RELOCK + CAL_TESTS * CAL_TEST + RELOCK) + 20
    periods = await harness.until(lambda: int(harness.dut.cal_fail.value) == 1, limit)
    harness.checks(periods is not None, f"{label}: cal_fail within {limit} periods ({periods})")

    trace, segments = searches_since(harness, mark)
    harness.checks.equal(len(segments), 2, f"{label}: searches before cal_fail")
    for index, segment in enumerate(segments):
        check_search(harness, trace, segment, curves, n_ratio, f"{label}: search {index + 1}",
                     expected_band=7)
    status = await harness.status()
    harness.checks.equal((status["lock"], status["cal_fail"], status["state"]),
                         (0, 1, STATE["FAIL"]), f"{label}: STATUS after failure")

    # safe outputs hold
    await harness.cycles(100)
    check_outputs(harness, SAFE, f"{label}: after failure")
    failed_at = len(harness.plant.trace) - 100
    harness.checks(all(snapshot.cp_en == 0 and snapshot.osc_en == 0 and snapshot.preset == 1
                       for snapshot in harness.plant.trace[failed_at:]),
                   f"{label}: outputs safe for 100 periods")
    harness.checks(int(harness.dut.locked.value) == 0, f"{label}: no lock at the end")

    await harness.write(ADDR_CTRL, 0)
    await harness.cycles(2)
    status = await harness.status()
    harness.checks.equal((status["cal_fail"], status["state"]), (0, STATE["OFF"]),
                         f"{label}: disable clears the failure")


# ------------------------------------------------------------------------------
# Reset during a search
# ------------------------------------------------------------------------------

@case
async def reset_during_search(harness):
    n_ratio = 14
    await restart(harness, n_ratio)
    await wait_state(harness, "SEARCH", 40)
    await harness.cycles(50)

    # asserted between clock edges
    await Timer(700, "ps")
    low = now_ps()
    harness.dut.rst_n.value = 0
    await Timer(1, "ps")
    check_outputs(harness, RESET_CODES, "1 ps into reset")
    await harness.cycles(3)
    await Timer(900, "ps")
    harness.dut.rst_n.value = 1
    harness.quiet.append((low, now_ps() + 2 * PERIOD_PS))
    await RisingEdge(harness.dut.ref_clk)
    await RisingEdge(harness.dut.ref_clk)

    words = await read_registers(harness)
    harness.checks.equal(words, {"CTRL": 0, "RATIO": 10, "BAND": 4, "PUMP": 0x1249249,
                                 "STATUS": 0, "LIMIT": 40, "RESTART": 16 | 16 << 5}, "registers after reset")
    check_outputs(harness, RESET_CODES, "after reset")
    await cold_lock(harness, n_ratio, "cold start after reset")


# ------------------------------------------------------------------------------
# Registers, pump table, manual band and forced search
# ------------------------------------------------------------------------------

@case
async def registers(harness):
    # pump code follows the band from the table, in the accepted codes
    table = [ACCEPTED[(7 - band) % len(ACCEPTED)] for band in range(8)]
    manual = ACCEPTED[len(ACCEPTED) // 2]
    word = pump_word(table, manual)
    await harness.write(ADDR_PUMP, word)
    harness.checks.equal(await harness.read(ADDR_PUMP), word, "PUMP read back")
    expected = await cold_lock(harness, 18, "lock at N = 18")
    band = int(harness.dut.band.value)
    harness.checks.equal(int(harness.dut.icp.value), table[band], f"icp from the table at band {band}")

    # manual pump code
    await harness.write(ADDR_CTRL, ENABLE | MANUAL_PUMP)
    await FallingEdge(harness.dut.ref_clk)
    harness.checks.equal(int(harness.dut.icp.value), manual, "manual icp")

    # a ratio outside 5 to 10 is ignored
    await harness.write(ADDR_RATIO, 3)
    harness.checks.equal(await harness.read(ADDR_RATIO), 9, "RATIO after writing m = 3")

    # forced search from lock
    mark = len(harness.plant.trace)
    await harness.write(ADDR_CTRL, ENABLE | FORCE)
    await lock_dropped(harness, "forced search")
    periods = await wait_lock(harness, COLD_LOCK)
    harness.checks(periods is not None, "forced search: lock within 3 us")
    trace, segments = searches_since(harness, mark)
    harness.checks.equal(len(segments), 1, "forced search: searches")
    if segments:
        check_search(harness, trace, segments[0], CURVES, 18, "forced search")
    harness.checks.equal((await harness.read(ADDR_CTRL)) & 7, ENABLE, "FORCE reads back as 0")

    # manual band skips the search
    if expected is not None:
        await harness.write(ADDR_BAND, expected.band)
        mark = await restart(harness, 18, control=ENABLE | MANUAL_BAND)
        periods = await wait_lock(harness, COLD_LOCK)
        harness.checks(periods is not None, "manual band: lock within 3 us")
        harness.checks.equal(len(searches_since(harness, mark)[1]), 0, "manual band: searches")
        harness.checks.equal(int(harness.dut.band.value), expected.band, "manual band kept")


# ------------------------------------------------------------------------------
# Rejected writes
# ------------------------------------------------------------------------------

async def check_rejected(harness, address, data, words, label):
    """A write that changes nothing, sets the sticky bit, and keeps lock."""
    await harness.write(address, data)
    status = await harness.status()
    harness.checks.equal((status["rejected"], status["lock"], status["state"]),
                         (1, 1, STATE["LOCKED"]), f"{label}: STATUS rejected, lock and state")
    after = await read_registers(harness)
    harness.checks.equal({name: word for name, word in after.items() if name != "STATUS"},
                         {name: word for name, word in words.items() if name != "STATUS"},
                         f"{label}: registers unchanged")
    await harness.write(ADDR_STATUS, REJECTED_CLEAR)
    harness.checks.equal((await harness.status())["rejected"], 0, f"{label}: cleared by writing 1")


@case
async def ratio_write_rejected(harness):
    n_ratio = 16
    await cold_lock(harness, n_ratio, "lock at N = 16")
    mark = len(harness.plant.trace)
    words = await read_registers(harness)
    harness.checks.equal(words["STATUS"] >> 3 & 1, 0, "nothing rejected before")

    # N = 16 written in place of m = 8
    await harness.write(ADDR_RATIO, n_ratio)
    periods = await harness.until(lambda: int(harness.dut.locked.value) == 0, HOLD_CHECK)
    harness.checks(periods is None, f"N written as m: lock held {HOLD_CHECK} periods ({periods})")
    status = await harness.status()
    harness.checks.equal((status["rejected"], status["lock"], status["loss"]), (1, 1, 0),
                         "N written as m: STATUS rejected, lock and loss")
    harness.checks.equal(await harness.read(ADDR_RATIO), n_ratio // 2, "N written as m: RATIO")
    harness.checks.equal(int(harness.dut.m.value), n_ratio // 2, "N written as m: m")
    harness.checks.equal(len(searches_since(harness, mark)[1]), 0, "N written as m: searches")

    # sticky until a 1 is written to its bit
    await harness.write(ADDR_STATUS, 0)
    harness.checks.equal((await harness.status())["rejected"], 1, "a write of 0 keeps it")
    await harness.write(ADDR_STATUS, REJECTED_CLEAR)
    status = await harness.status()
    harness.checks.equal((status["rejected"], status["lock"]), (0, 1), "cleared by writing 1, lock kept")

    # below 5, above 10, a valid low nibble with upper bits set
    for value in (4, 11, 0x15, 1 << 31 | n_ratio // 2):
        await check_rejected(harness, ADDR_RATIO, value, words, f"RATIO written as {value:#x}")


@case
async def unused_address_rejected(harness):
    n_ratio = 12
    await cold_lock(harness, n_ratio, "lock at N = 12")
    words = await read_registers(harness)
    band = int(harness.dut.band.value)

    # values that would act if the address aliased CTRL, BAND or PUMP
    for address in ADDR_UNUSED:
        for value in (ENABLE | STANDBY, (band + 1) % 8, 0xFFFF_FFFF):
            await check_rejected(harness, address, value, words, f"address {address} written {value:#x}")
        harness.checks.equal(await harness.read(address), 0, f"address {address} reads 0")

    # RESTART is read-only
    for value in (0, words["RESTART"] ^ 0x1F, words["RESTART"] ^ 0x3E0, 0xFFFF_FFFF):
        await check_rejected(harness, ADDR_RESTART, value, words, f"RESTART written {value:#x}")
    harness.checks.equal(int(harness.dut.band.value), band, "band kept")
    check_outputs(harness, {**LOCKED_OUT, "m": n_ratio // 2}, "unused addresses, locked")

    # undefined bits of the other registers
    for name, value in (("CTRL", ENABLE | 1 << 5), ("BAND", band | 1 << 3), ("LIMIT", 1 << 16)):
        await check_rejected(harness, REGISTERS[name], value, words, f"{name} with bit set above its fields")


@case
async def pump_code_rejected(harness):
    rejected = [code for code in range(8) if code not in ACCEPTED]
    harness.dut._log.info("pump codes accepted %s, rejected %s", ACCEPTED, rejected)
    table = [ACCEPTED[band % len(ACCEPTED)] for band in range(8)]
    good = pump_word(table, ACCEPTED[-1])
    await harness.write(ADDR_PUMP, good)
    status = await harness.status()
    harness.checks.equal((status["rejected"], await harness.read(ADDR_PUMP)), (0, good),
                         "accepted codes taken")

    await cold_lock(harness, 18, "lock at N = 18")
    band = int(harness.dut.band.value)
    words = await read_registers(harness)
    icp = int(harness.dut.icp.value)
    harness.checks.equal(icp, table[band], f"icp from the table at band {band}")

    # one code outside the set rejects the whole word
    variants = [("upper bits set", good | 1 << 27)]
    for code in rejected:
        variants += [(f"code {code} in the band in use", pump_word([code if index == band else value
                                                                    for index, value in enumerate(table)],
                                                                   ACCEPTED[-1])),
                     (f"code {code} in band {(band + 4) % 8}",
                      pump_word([code if index == (band + 4) % 8 else value for index, value in enumerate(table)],
                                ACCEPTED[-1])),
                     (f"manual code {code}", pump_word(table, code))]
    for label, word in variants:
        await check_rejected(harness, ADDR_PUMP, word, words, f"PUMP with {label}")
        harness.checks.equal(int(harness.dut.icp.value), icp, f"PUMP with {label}: icp kept")

    # manual pump with a rejected manual write keeps the accepted code
    if rejected:
        await harness.write(ADDR_PUMP, pump_word(table, rejected[-1]))
        await harness.write(ADDR_CTRL, ENABLE | MANUAL_PUMP)
        await FallingEdge(harness.dut.ref_clk)
        harness.checks.equal(int(harness.dut.icp.value), ACCEPTED[-1], "manual icp after a rejected write")


# ------------------------------------------------------------------------------
# Wake sequence
# ------------------------------------------------------------------------------

@case
async def wake_sequence(harness):
    n_ratio = 10
    await cold_lock(harness, n_ratio, "lock at N = 10")
    band = int(harness.dut.band.value)
    mark, wake = await standby_cycle(harness, "standby at N = 10", idle=50)
    periods = await wait_state(harness, "WAKE", 4)
    harness.checks(periods is not None, "WAKE entered")
    periods = await wait_state(harness, "ACQUIRE", WAKE_CYCLES + 2)
    harness.checks(periods is not None, f"ACQUIRE after WAKE ({periods})")
    await relock(harness, "wake at N = 10", wake)
    check_wake(harness, wake, n_ratio, "wake at N = 10")
    harness.checks.equal(len(searches_since(harness, mark)[1]), 0, "wake at N = 10: searches")
    harness.checks.equal(int(harness.dut.band.value), band, "wake at N = 10: band kept")
    status = await harness.status()
    harness.checks.equal((status["lock"], status["rejected"], status["state"]), (1, 0, STATE["LOCKED"]),
                         "wake at N = 10: STATUS")


# ------------------------------------------------------------------------------
# Restart calibration
# ------------------------------------------------------------------------------

async def standby_and_wake_at(harness, label, restart_delay=None, idle=50):
    """Standby from lock, the restart delay moved during it, and a wake. The
    wake's reading against the code in use, and RESTART after relock."""
    checks = harness.checks
    entry = now_ps()
    await harness.write(ADDR_CTRL, ENABLE | STANDBY)
    periods = await wait_state(harness, "STANDBY", 20)
    checks(periods is not None, f"{label}: STANDBY reached")
    check_entry(harness, entry, label)
    before = await harness.restart_register()
    await harness.cycles(2)
    applied = await harness.restart_register()
    checks.equal(applied["code"], before["pending"], f"{label}: pending code applied in standby")
    if restart_delay is not None:
        harness.plant.restart_delay = restart_delay
    await harness.cycles(idle)
    mark = len(harness.plant.trace)
    wake = now_ps()
    await harness.write(ADDR_CTRL, ENABLE)
    await relock(harness, label, wake)
    check_wake(harness, wake, int(harness.dut.m.value) * 2, label)

    delay = harness.plant.restart_delay
    code = applied["code"]
    late = delay >= line_delay(code)
    pending = min(code + 1, CODES - 1) if late else max(code - 1, 0)
    at_limit = int(late and code == CODES - 1 or not late and code == 0)
    register = await harness.restart_register()
    checks.equal((register["code"], register["pending"], register["reading"], register["valid"],
                  register["at_limit"]), (code, pending, int(not late), 1, at_limit),
                 f"{label}: RESTART code, pending, reading, valid and at_limit after the wake")
    released = [snapshot.released for snapshot in harness.plant.trace[mark:] if snapshot.released is not None]
    checks.equal(released[:1], [delay - line_delay(code)], f"{label}: phase at the release, ps")
    harness.dut._log.info("%s: restart delay %d ps, code %d, phase %s ps, pending %d", label, delay,
                          code, released[:1], register["pending"])
    return register, released[0] if released else None


@case
async def calibration_ends(harness):
    # near each end of the line, inside it
    for n_ratio, delay, code in ((18, line_delay(1) + LINE_STEP // 2, 1),
                                 (12, line_delay(CODES - 2) + LINE_STEP // 2, CODES - 2)):
        label = f"restart delay {delay} ps"
        harness.plant.restart_delay = delay
        await cold_lock(harness, n_ratio, label)
        register = await harness.restart_register()
        harness.checks.equal((register["pending"], register["at_limit"]), (code, 0),
                             f"{label}: code found and at_limit")
        harness.checks.equal(int(harness.dut.locked.value), 1, f"{label}: lock flagged")
        _, phase = await standby_and_wake_at(harness, f"{label}, wake")
        harness.checks(phase is not None and 0 <= phase < LINE_STEP,
                       f"{label}: phase at the first wake {phase} ps within one step after the code")


@case
async def calibration_out_of_range(harness):
    # past each end of the line, the nearest code, at_limit and lock
    for n_ratio, delay, code in ((12, line_delay(0) - 3 * LINE_STEP, 0),
                                 (20, line_delay(CODES - 1) + 3 * LINE_STEP, CODES - 1)):
        label = f"restart delay {delay} ps"
        harness.plant.restart_delay = delay
        await cold_lock(harness, n_ratio, label)
        register = await harness.restart_register()
        harness.checks.equal((register["pending"], register["at_limit"]), (code, 1),
                             f"{label}: nearest code and at_limit")
        status = await harness.status()
        harness.checks.equal((status["lock"], status["cal_fail"], status["state"]),
                             (1, 0, STATE["LOCKED"]), f"{label}: STATUS locked")
        register, _ = await standby_and_wake_at(harness, f"{label}, wake")
        harness.checks.equal((register["code"], register["pending"], register["at_limit"]), (code, code, 1),
                             f"{label}: the wake keeps the end code and at_limit")

    # back inside the line, the wakes walk the code in and clear at_limit
    harness.plant.restart_delay = line_delay(CODES - 2) + LINE_STEP // 2
    register, _ = await standby_and_wake_at(harness, "back inside, wake 1")
    harness.checks.equal((register["pending"], register["at_limit"]), (CODES - 2, 0),
                         "back inside: code stepped down, at_limit cleared")


# restart delay at the cold lock and at each wake, ps
RESTART_START = 230
DRIFT         = (230, 262, 262, 262, 278, 294, 294, 294)
# Cold, past the longest code of a four-bit line, so that the wakes walk the
# code one step each through the carry from 15 into bit 4.
COLD_DELAY    = line_delay(17) + LINE_STEP // 2
COLD_WAKES    = 10


@case
async def drift_over_wakes(harness):
    # the restart delay moves a step or more between wakes, as with temperature
    n_ratio = 16
    harness.plant.restart_delay = RESTART_START
    await cold_lock(harness, n_ratio, "lock at N = 16")
    phases = []
    for index, delay in enumerate(DRIFT, 1):
        _, phase = await standby_and_wake_at(harness, f"drift wake {index}", restart_delay=delay)
        phases.append(phase)
    harness.dut._log.info("drift: restart delays %s ps, phases at the releases %s ps", DRIFT, phases)
    harness.checks(all(phase is not None and abs(phase) <= LINE_STEP for phase in phases[-2:]),
                   f"drift: the last two wakes within one step of the restart delay, {phases[-2:]} ps")
    harness.checks(max(abs(phase) for phase in phases if phase is not None) <= 3 * LINE_STEP,
                   f"drift: every wake within three steps, {phases} ps")

    # colder
    codes, phases = [], []
    for index in range(1, COLD_WAKES + 1):
        register, phase = await standby_and_wake_at(harness, f"cold wake {index}", restart_delay=COLD_DELAY)
        codes.append(register["code"])
        phases.append(phase)
    harness.dut._log.info("cold: restart delay %d ps, codes in use %s, phases at the releases %s ps",
                          COLD_DELAY, codes, phases)
    harness.checks(15 in codes and codes[codes.index(15) + 1:][:1] == [16],
                   f"cold: code 15 then 16 on the next wake, {codes}")
    harness.checks(all(phase is not None and abs(phase) <= LINE_STEP for phase in phases[-2:]),
                   f"cold: the last two wakes within one step of the restart delay, {phases[-2:]} ps")


@case
async def standby_during_calibration(harness):
    n_ratio = 14
    mark = await restart(harness, n_ratio)
    periods = await wait_state(harness, "CAL_RUN", COLD_LOCK)
    harness.checks(periods is not None, "test restarts reached")
    await harness.cycles(10)
    request = len(harness.plant.trace)
    await harness.write(ADDR_CTRL, ENABLE | STANDBY)
    periods = await wait_lock(harness, CAL_LENGTH + 10)
    harness.checks(periods is not None, f"lock flagged after the calibration ({periods})")
    periods = await wait_state(harness, "STANDBY", 10)
    harness.checks(periods is not None, "standby taken after the lock")
    trace = harness.plant.trace[request:]
    locked = [index for index, snapshot in enumerate(trace) if snapshot.state == STATE["LOCKED"]]
    entered = [index for index, snapshot in enumerate(trace) if snapshot.state == STATE["SB_PUMP"]]
    harness.checks(bool(locked) and bool(entered) and entered[0] == locked[0] + 1,
                   f"standby entered on the edge after lock, {locked[:1]} and {entered[:1]}")
    await check_calibration(harness, mark, "standby during the test restarts")
    register = await harness.restart_register()
    harness.checks.equal(register["code"], calibrated_code(harness.plant.restart_delay),
                         "found code in use in standby")
    await harness.cycles(50)
    wake = now_ps()
    await harness.write(ADDR_CTRL, ENABLE)
    await relock(harness, "wake after the calibration", wake)
    check_wake(harness, wake, n_ratio, "wake after the calibration")


@case
async def ratio_write_during_calibration(harness):
    n_ratio = 16
    mark = await restart(harness, n_ratio)
    periods = await wait_state(harness, "CAL_PUMP", COLD_LOCK)
    harness.checks(periods is not None, "test restarts reached")
    count = (await harness.read(ADDR_BAND)) >> 8 & 255
    band = int(harness.dut.band.value)
    ratio = next((ratio for ratio in (18, 14) if in_band(count, n_ratio // 2, ratio // 2)), None)
    harness.checks(ratio is not None, "a ratio inside the band exists")
    ratio = ratio or 18
    await harness.cycles(40)
    request = len(harness.plant.trace)
    await harness.write(ADDR_RATIO, ratio // 2)
    periods = await wait_lock(harness, CAL_LENGTH + 10)
    harness.checks(periods is not None, f"lock flagged after the calibration ({periods})")
    trace = harness.plant.trace[request:]
    harness.checks(all(snapshot.m == n_ratio // 2 for snapshot in trace if snapshot.state in CALIBRATING),
                   "m kept through the test restarts")
    await lock_dropped(harness, f"N = {ratio} taken after lock")
    written = now_ps()
    await relock(harness, f"N = {ratio} after the calibration", written)
    harness.checks.equal(len(searches_since(harness, mark)[1]), 1, f"N = {ratio}: searches since enable")
    harness.checks.equal((int(harness.dut.m.value), int(harness.dut.band.value)), (ratio // 2, band),
                         f"N = {ratio}: m taken and band kept")
    await check_calibration(harness, mark, "ratio write during the test restarts")


@case
async def sampler_read_once(harness):
    # The sampler holds the opposite of the first comparison before it and
    # after it, so a reading taken on any other edge flips the search.
    harness.plant.contrary_sampler = True
    for n_ratio, delay in ((14, RESTART_START), (20, line_delay(CODES - 2) + LINE_STEP // 2)):
        label = f"contrary sampler, restart delay {delay} ps"
        harness.plant.restart_delay = delay
        await cold_lock(harness, n_ratio, label)
        await standby_and_wake_at(harness, f"{label}, wake")
