# ------------------------------------------------------------------------------
# logic.py   synthesis, reset test and cocotb bench of pll_ctrl
# ------------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

from benches.spice import ROOT, SimulationError

RTL        = ROOT / "rtl" / "pll_ctrl.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
TOP        = "pll_ctrl"
TIMEOUT    = 1200
CASES      = ("cold_start", "band_edge_and_tie", "ratio_write_locked", "standby_during_search",
              "standby_and_wake", "wake_without_lock", "loss_of_lock", "calibration_fails",
              "calibration_fails_narrowly", "reset_during_search", "registers",
              "ratio_write_rejected", "unused_address_rejected", "pump_code_rejected", "wake_sequence",
              "calibration_ends", "calibration_out_of_range", "drift_over_wakes",
              "standby_during_calibration", "ratio_write_during_calibration", "sampler_read_once")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not installed")
    return path


def command(arguments, folder, log_name):
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{arguments[0]} ran over {TIMEOUT} s") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{arguments[0]} failed with code {result.returncode}, "
                              f"see {folder / log_name}")
    return result.stdout


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{source}: {len(found)} lines of '{name} = N'")
    return int(found[0])


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def latch_count(statistics):
    """Latch cells in the JSON of yosys' stat, over every module."""
    try:
        modules = json.loads(statistics)["modules"]
        cells = [module["num_cells_by_type"] for module in modules.values()]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SimulationError("yosys statistics are unreadable") from error
    if not cells:
        raise SimulationError("yosys statistics hold no module")
    pattern = re.compile(r"latch|^\$_SR_|^\$sr$", re.IGNORECASE)
    return sum(int(count) for types in cells for kind, count in types.items() if pattern.search(kind))


def synthesis(folder, source=RTL, top=TOP):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"read_slang {source} --top {top}; synth -top {top}; check -assert; "
              f"tee -q -o stat.json stat -json")
    command([tool("yosys"), "-q", "-p", script], folder, "yosys.log")
    path = folder / "stat.json"
    if not path.is_file():
        raise SimulationError("yosys wrote no statistics")
    return latch_count(path.read_text())


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder, sources=(RESET_TEST, RTL)):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command([tool("iverilog"), "-g2012", "-o", "reset.vvp", *map(str, sources)], folder, "iverilog.log")
    text = command([tool("vvp"), "-n", "reset.vvp"], folder, "vvp.log")
    if "$finish called" not in text:
        raise SimulationError("the reset test did not reach its end")
    if figure(text, "checked_bits", "reset test") <= 0:
        raise SimulationError("the reset test checked no output")
    if figure(text, "started_runs", "reset test") <= 0:
        raise SimulationError("no run of the reset test left its reset state")
    return figure(text, "unknown_outputs", "reset test")


# ------------------------------------------------------------------------------
# cocotb bench
# ------------------------------------------------------------------------------

def read_results(records_text, xml_text, cases=CASES):
    """Failed checks and all checks, with a crash or a missing case as one failure."""
    records = {}
    for number, line in enumerate(records_text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            records[record["case"]] = (int(record["checks"]), list(record["failed"]))
        except (ValueError, KeyError, TypeError) as error:
            raise SimulationError(f"case record {number} is unreadable") from error
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise SimulationError("cocotb results are unreadable") from error
    failed_tests = {element.get("name"): any(element.find(tag) is not None for tag in ("failure", "error"))
                    for element in root.iter("testcase")}

    failures, checks, missing = 0, 0, []
    for name in cases:
        if name not in records or name not in failed_tests:
            missing.append(name)
            failures += 1
            continue
        count, failed = records[name]
        checks += count
        failures += len(failed)
        if failed_tests[name] and not failed:
            failures += 1
    return failures, checks, missing


def cocotb_bench(folder):
    tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError("cocotb is not installed") from error

    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "cases.jsonl"
    results = folder / "results.xml"
    for path in (records, results):
        path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = {"PYTHONPATH": path, "LOGIC_RESULTS": str(records)}
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder, always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="tb.test_pll_ctrl", hdl_toplevel=TOP, build_dir=folder,
                    test_dir=folder, extra_env=environment, results_xml=str(results), seed=1,
                    log_file=folder / "test.log")
    except Exception as error:
        raise SimulationError(f"cocotb run failed: {error}") from error
    if not results.is_file():
        raise SimulationError("cocotb wrote no results")

    failures, checks, missing = read_results(records.read_text() if records.is_file() else "",
                                             results.read_text())
    for name in missing:
        print(f"* case {name} did not run")
    for line in records.read_text().splitlines() if records.is_file() else []:
        record = json.loads(line)
        for message in record["failed"]:
            print(f"* {record['case']}: {message}")
    return failures, checks


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def logic_bench(ctx, args):
    folder = ctx.workdir
    begin = cpu_seconds()
    latches = synthesis(folder / "synth")
    unknown = reset_test(folder / "reset")
    failures, checks = cocotb_bench(folder / "cocotb")
    return {
        "failures":        failures,
        "checks":          checks,
        "unknown_outputs": unknown,
        "latches":         latches,
        "cpu_minutes":     (cpu_seconds() - begin) / 60,
    }
