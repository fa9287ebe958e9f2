# ------------------------------------------------------------------------------
# spice.py   ngspice runner with corner headers
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
WIRE_CAP = 0.15e-15      # F, the estimate on every local net
# Benches run beside each other in the sign-off, so one bench runs at most
# this many ngspice processes at once, whatever its threads.
RUNS_AT_ONCE = 3
SLOTS = threading.BoundedSemaphore(RUNS_AT_ONCE)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner_header(name, temp=None, vdd=None, params=None):
    corner = corners()[name]
    params = {**corner.get("params", {}), **(params or {})}
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [
        f"* {name}",
        f".include {model}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
        f".param res_scale={params.get('res_scale', 1.0)}",
        f".param cap_scale={params.get('cap_scale', 1.0)}",
    ]
    return "\n".join(lines) + "\n"


def signoff_context():
    """Header and cell netlist paths when run by signoff, else None."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header and not netlist:
        return None
    if not (header and netlist and Path(header).is_file() and Path(netlist).is_file()):
        raise SimulationError("SIGNOFF_HEADER or SIGNOFF_NETLIST is set but not readable")
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(header),
        "netlist": Path(netlist),
        "workdir": Path(os.environ.get("SIGNOFF_DIR", ".")),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Sparse 1.3 is ngspice's default solver here. KLU gives the whole PLL's
# edges within 3 fs at 0.6 to 0.8 times the CPU (design note 11.1), but it
# has no absolute pivot tolerance. On the pump's 20-seed deck it met a
# singular matrix and stopped, and in a restart deck at ss its source
# stepping failed where Sparse's passed, so the operating point came from
# the pseudo-transient, which ignores .ic, and the held node started 15 mV
# off. A KLU run is therefore stopped as soon as its stepping fails, and a
# run that stops under KLU is made once more under Sparse. The wake decks
# take KLU with breakpoints off the reference's corners (design note
# 13.3). KLU breaks .noise, so noise decks never take it.
SOLVERS     = ("sparse", "klu")
KLU_REFUSED = ("source stepping failed", "transient op started")


def write_spiceinit(folder, solver="sparse"):
    if not OSDI.is_file():
        raise SimulationError(f"BSIM-CMG model not found at {OSDI}")
    if solver not in SOLVERS:
        raise SimulationError(f"no solver {solver}")
    lines = [f"osdi {OSDI}", "set num_threads=1", "set ngbehavior=hsa"]
    if solver == "klu":
        lines.append("option klu")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, workdir, name="deck", timeout=3600, solver="sparse"):
    """Run one deck in batch mode and return its log; raise on any failure.
    A deck that stops under KLU runs once more under Sparse."""
    try:
        return run_once(deck_text, workdir, name, timeout, solver)
    except SimulationError as error:
        if solver != "klu" or "ran past" in str(error) or "not installed" in str(error):
            raise
        workdir = Path(workdir)
        if (workdir / f"{name}.log").is_file():
            (workdir / f"{name}.log").replace(workdir / f"{name}_klu.log")
        print(f"* {workdir.name}/{name}: stopped under KLU ({error}), run again under Sparse 1.3")
        return run_once(deck_text, workdir, name, timeout, "sparse")


def run_once(deck_text, workdir, name, timeout, solver):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir, solver)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)

    try:
        with SLOTS:
            if solver == "klu":
                text, refused = run_klu(deck, timeout)
            else:
                result = subprocess.run(
                    ["ngspice", "-b", deck.name],
                    cwd=workdir, capture_output=True, text=True, timeout=timeout,
                    env={**os.environ, "OMP_NUM_THREADS": "1"},
                )
                text, refused = result.stdout + result.stderr, None
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {timeout} s") from error

    log.write_text(text)
    if refused:
        raise SimulationError(f"{deck}: stopped at '{refused}' under KLU")
    check_log(text, deck)
    return text


def run_klu(deck, timeout):
    """ngspice under KLU, stopped at the first line of its stderr that shows
    the operating point's stepping failing. Returns the log and that line."""
    output = deck.with_suffix(".stdout")
    expired = threading.Event()
    refused = None
    with open(output, "w") as stdout:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stdout,
                                   stderr=subprocess.PIPE, text=True,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        errors = []
        try:
            for line in process.stderr:
                errors.append(line)
                if refused is None and any(marker in line.lower() for marker in KLU_REFUSED):
                    refused = line.strip()
                    process.kill()
            process.wait()
        finally:
            timer.cancel()
    text = output.read_text() + "".join(errors)
    output.unlink()
    if expired.is_set():
        raise subprocess.TimeoutExpired(deck.name, timeout)
    return text, refused


def side_by_side(jobs):
    """Call each job in a thread of its own and return the results in order.
    The first failure in that order is raised once every job has ended."""
    jobs = list(jobs)
    if not jobs:
        return []
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def check_log(text, deck="deck"):
    # An aborted ASAP7 run can exit with code 0, so the log must show the end.
    # A singular matrix or a failed stepping method is recovered by the next
    # method; when every method fails, ngspice aborts the run with an error.
    lowered = text.lower()
    for marker in ("error:", "fatal", "timestep too small", "simulation(s) aborted",
                   "no simulations run", "could not find"):
        if marker in lowered:
            raise SimulationError(f"{deck}: '{marker}' in the ngspice log")
    if "total analysis time" not in lowered and not re.search(r"ngspice-\d+ done", lowered):
        raise SimulationError(f"{deck}: the ngspice log shows no finished analysis")


def parse_figures(text, names=None):
    """Values printed as 'name = number' by meas, print or echo."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        fields = value.split()
        if not key or not fields or " " in key:
            continue
        try:
            figures[key.lower()] = float(fields[0])
        except ValueError:
            continue
    if names is not None:
        missing = [name for name in names if name.lower() not in figures]
        if missing:
            raise SimulationError(f"figures missing from the log: {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

KIT_CELLS = ROOT / "build" / "kit" / "kit_cells.sp"


def block_preamble(corner, temp=None, wire_cap=WIRE_CAP, circuits=None, vdd=None, params=None):
    """What signoff supplies to a deck: models, corner, parameters and cells."""
    if not KIT_CELLS.is_file():
        raise SimulationError(f"{KIT_CELLS} is missing (make kit)")
    if circuits is None:
        circuits = sorted((ROOT / "circuits").glob("*.sp"))
    lines = [corner_header(corner, temp, vdd, params), f".param wire_cap={wire_cap:.4g}",
             f".include {KIT_CELLS}"]
    lines += [f".include {path}" for path in circuits]
    return "\n".join(lines) + "\n"


def run_block_deck(path, corner, temp=None, workdir=None, wire_cap=WIRE_CAP):
    path = Path(path)
    title, _, body = path.read_text().partition("\n")
    deck = title + "\n" + block_preamble(corner, temp, wire_cap) + body
    label = f"{corner}" if temp is None else f"{corner}_t{temp:g}"
    workdir = Path(workdir or ROOT / "build" / "runs" / path.stem / label)
    return run(deck, workdir, path.stem)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Run a block deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workdir")
    parser.add_argument("--wire-cap", type=float, default=WIRE_CAP)
    args = parser.parse_args()
    try:
        log = run_block_deck(args.deck, args.corner, args.temp, args.workdir, args.wire_cap)
    except SimulationError as error:
        raise SystemExit(f"spice: {error}")
    for name, value in parse_figures(log).items():
        if name not in ("stack",):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
