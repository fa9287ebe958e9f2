# ------------------------------------------------------------------------------
# plant.py   phase-domain loop around pll_ctrl, and its probes
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer

from model.transient import Controls, Pll, tuning_curve
from tb.analysis import PERIOD_PS

FB_PULSE  = 250              # ps, below half the fastest fb period
IP_UNIT   = 5e-6
FILTER    = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}
VDD       = 0.7
VMID      = 0.35
OUTPUTS   = ("band", "m", "icp", "cp_en", "hold", "preset", "osc_en", "div_rst", "delay_code")
# outputs that follow a falling-edge request through a rising-edge flop
STARTED   = ("cp_en",)

# Restart path. The first fb edge after a release, with the ring started
# from its reset state, sits RESTART_DELAY after its raw reference edge, and
# the detector sees it against the delayed reference, d(code) = LINE_DELAY +
# LINE_STEP * code later. The sampler reads each fb edge against its delayed
# reference edge.
RESTART_DELAY  = 230         # ps, between codes 6 and 7
LINE_DELAY     = 120         # ps, code 0
LINE_STEP      = 16          # ps a code
CODES          = 32
CODE_BITS      = 5
SAMPLER_DELAY  = 40          # ps, fb edge to early

ADDR_CTRL, ADDR_RATIO, ADDR_BAND, ADDR_PUMP, ADDR_STATUS, ADDR_LIMIT, ADDR_RESTART = range(7)
ADDR_UNUSED    = (7,)
ENABLE, STANDBY, FORCE, MANUAL_BAND, MANUAL_PUMP = (1 << bit for bit in range(5))
REJECTED_CLEAR = 1 << 3
STATE = {"OFF": 0, "START": 1, "SEARCH": 2, "RESTART": 3, "ACQUIRE": 4, "LOCKED": 5,
         "SB_PUMP": 6, "SB_HOLD": 7, "STANDBY": 8, "WAKE": 9, "FAIL": 10,
         "CAL_PUMP": 11, "CAL_HOLD": 12, "CAL_STOP": 13, "CAL_WAIT": 14, "CAL_RUN": 15}
CALIBRATING = tuple(STATE[name] for name in ("CAL_PUMP", "CAL_HOLD", "CAL_STOP", "CAL_WAIT", "CAL_RUN"))


def line_delay(code):
    return LINE_DELAY + LINE_STEP * code


def calibrated_code(restart_delay):
    """The binary search's code: the largest whose delay is not past the
    restart delay, or the nearest end."""
    return min(max((restart_delay - LINE_DELAY) // LINE_STEP, 0), CODES - 1)


def expected_search(restart_delay):
    """Trial codes of the binary search, bit 4 first, and the code it keeps.
    A reading of early clears the trial bit."""
    code, trials = 0, []
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        trials.append(trial)
        if restart_delay >= line_delay(trial):
            code = trial
    return trials, code


def now_ps():
    return int(round(get_sim_time("ps")))


@dataclass
class Snapshot:
    time:     int            # falling ref edge, ps
    band:     int
    m:        int
    icp:      int
    cp_en:    int            # request
    hold:     int
    preset:   int
    osc_en:   int            # as issued, retimed at the IP on the rising edge
    div_rst:  int
    feedback: tuple          # fb edges driven in this period, ps
    error:    float = 0.0    # model's fb minus delayed ref, s, NaN unless one fb edge
    code:     int   = 0      # delay code
    state:    int   = 0      # sequencer state after the edge
    released: float = None   # first fb edge's phase at the detector after a restart, ps


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Checks:
    """Counts every check and every failed one, and never stops on a failure."""

    def __init__(self, log):
        self.log = log
        self.count = 0
        self.failed = []

    def __call__(self, condition, message):
        self.count += 1
        if not condition:
            self.failed.append(message)
            self.log.error("check failed: %s", message)
        return bool(condition)

    def equal(self, value, expected, message):
        return self(value == expected, f"{message}: {value!r}, expected {expected!r}")


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Steps the model one reference period at each falling edge with the
    controls pll_ctrl drives, and drives fb with the model's fb edges.

    cp_en is taken as its falling-edge request. osc_en and div_rst reach the
    ring and the dividers through the IP's flops on the next rising edge, so
    the model starts the ring half a period after the falling edge that opens
    its step. The model's reference is the delayed one, so its fb edges are
    driven d(code) later than its own times."""

    def __init__(self, dut, curves, **options):
        self.dut = dut
        self.start = None
        self.trace = []
        self.fb_cut = False
        self.started_wrong = []      # (rising edge ps, port) where a port missed its request
        self.code_moved = []         # (falling edge ps, old, new) with the dividers free
        self.restart_delay = RESTART_DELAY
        # Read against the first comparison alone: the sampler holds the
        # opposite before the first fb edge after a release and after it.
        self.contrary_sampler = False
        self.first_reading = None
        self.first_pending = False
        self.set_curves(curves)
        options = {"start_delay": PERIOD_PS / 2 * 1e-12, **options}
        self.pll = Pll(self.curves[4], 2 * 10, ip_up=2 * IP_UNIT, ip_dn=2 * IP_UNIT,
                       vdd=VDD, vmid=VMID, **FILTER, **options)

    def set_curves(self, curves):
        self.curves = {band: tuning_curve(curve, VDD) for band, curve in curves.items()}

    def value(self, name):
        return int(getattr(self.dut, name).value)

    async def run(self):
        await FallingEdge(self.dut.ref_clk)
        self.start = now_ps()
        previous = Controls(cp_en=False, osc_en=False, div_rst=True)
        code = self.value("delay_code")
        while True:
            # controls of the falling-edge bank, settled
            await Timer(1, "ps")
            edge = now_ps() - 1
            band, m, icp = self.value("band"), self.value("m"), self.value("icp")

            requests = {name: self.value(f"{name}_request") for name in STARTED}
            controls = Controls(cp_en=bool(requests["cp_en"]), hold=bool(self.value("hold")),
                                preset=bool(self.value("preset")), osc_en=bool(self.value("osc_en")),
                                div_rst=bool(self.value("div_rst")))

            # the code may move only while the IP holds the dividers
            new_code = self.value("delay_code")
            if new_code != code and not (previous.div_rst and controls.div_rst):
                self.code_moved.append((edge, code, new_code))
            code = new_code

            self.pll.select(self.curves[band])
            self.pll.n_ratio = 2 * m
            self.pll.ip_up = self.pll.ip_dn = (icp + 1) * IP_UNIT
            record = self.pll.step(controls)

            # ring and dividers restarted together, the restart path's phase
            released = None
            if previous.div_rst and not controls.div_rst and not previous.osc_en and controls.osc_en:
                released = self.restart_delay - line_delay(code)
                self.pll.place_first_edge(self.pll.next_reference, released * 1e-12)
                self.first_reading = released < 0
                self.first_pending = True
                if self.contrary_sampler:
                    self.dut.early.value = int(not self.first_reading)
            previous = controls

            shift = line_delay(code)
            edges = tuple(max(self.start + int(round(time * 1e12)) + shift, now_ps() + 1)
                          for time in record.feedback)
            readings = tuple(time < record.reference for time in record.feedback)
            if self.contrary_sampler and self.first_reading is not None and readings:
                contrary = (not self.first_reading,) * len(readings)
                readings = (self.first_reading,) + contrary[1:] if self.first_pending else contrary
                self.first_pending = False
            if not self.fb_cut and edges:
                cocotb.start_soon(self.drive(edges, readings))
            self.trace.append(Snapshot(edge, band, m, icp, requests["cp_en"], int(controls.hold),
                                       int(controls.preset), int(controls.osc_en), int(controls.div_rst),
                                       () if self.fb_cut else edges, record.phase_error, code,
                                       int(self.dut.state.value), released))

            # each port follows its request just after the rising edge
            await RisingEdge(self.dut.ref_clk)
            await Timer(1, "ps")
            for name in STARTED:
                if self.value(name) != requests[name]:
                    self.started_wrong.append((now_ps() - 1, name))
            await FallingEdge(self.dut.ref_clk)

    async def drive(self, edges, readings):
        """fb pulses, and the sampler's reading of each edge."""
        for edge, early in zip(edges, readings):
            await Timer(edge - now_ps(), "ps")
            self.dut.fb.value = 1
            await Timer(SAMPLER_DELAY, "ps")
            self.dut.early.value = int(early)
            await Timer(FB_PULSE - SAMPLER_DELAY, "ps")
            self.dut.fb.value = 0


# ------------------------------------------------------------------------------
# Output edges
# ------------------------------------------------------------------------------

class Monitor:
    """Time of every change of every control output."""

    def __init__(self, dut):
        self.dut = dut
        self.changes = []            # (time ps, name, value)

    def start(self):
        for name in OUTPUTS:
            cocotb.start_soon(self.watch(name))

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await Edge(signal)
            self.changes.append((now_ps(), name, signal.value))

    def edges(self, name):
        return [(time, value) for time, changed, value in self.changes if changed == name]


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

class Harness:
    def __init__(self, dut, curves, **options):
        self.dut = dut
        self.checks = Checks(dut._log)
        self.plant = Plant(dut, curves, **options)
        self.monitor = Monitor(dut)
        self.quiet = []              # reset intervals, ps

    async def start(self):
        dut = self.dut
        dut.fb.value = 0
        dut.early.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0

        # clock edges on whole periods of simulation time
        if now_ps() % PERIOD_PS:
            await Timer(PERIOD_PS - now_ps() % PERIOD_PS, "ps")
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=True))
        self.monitor.start()
        await Timer(3 * PERIOD_PS + 700, "ps")
        dut.rst_n.value = 1
        self.quiet.append((0, now_ps() + 2 * PERIOD_PS))
        cocotb.start_soon(self.plant.run())
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)

    # register port, driven after a falling edge
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        return int(dut.reg_rdata.value)

    async def status(self):
        word = await self.read(ADDR_STATUS)
        return {"lock": word & 1, "loss": word >> 1 & 1, "cal_fail": word >> 2 & 1,
                "rejected": word >> 3 & 1, "state": word >> 4 & 15, "searches": word >> 8 & 3}

    async def restart_register(self):
        word = await self.read(ADDR_RESTART)
        return {"code": word & 31, "pending": word >> 5 & 31, "reading": word >> 10 & 1,
                "valid": word >> 11 & 1, "at_limit": word >> 12 & 1, "zero": word >> 13, "word": word}

    def state(self):
        return int(self.dut.state.value)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Falling edges until condition() holds, at most limit; the count or None."""
        for index in range(limit):
            if condition():
                return index
            await FallingEdge(self.dut.ref_clk)
        return None
