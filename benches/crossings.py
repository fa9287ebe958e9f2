# ------------------------------------------------------------------------------
# crossings.py   block decks at the crossed corners
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import spice

DECKS   = ("pfd", "cp", "lfilt", "vco", "obuf", "bias", "div2", "divm", "pfdcp", "divchain")
PLAIN   = ("tt", "ss", "ff")
WORKDIR = spice.ROOT / "build" / "crossings"
WORKERS = 2

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

# Each crossing takes the model file of its corner and sets the rest itself.
CROSSINGS = {
    "slow_cold":     {"corner": "ss", "temp": 0,   "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "fast_hot_low":  {"corner": "ff", "temp": 100, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8},
    "slow_small_rc": {"corner": "ss", "temp": 100, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8},
    "fast_large_rc": {"corner": "ff", "temp": 0,   "vdd": 0.735, "res_scale": 1.2, "cap_scale": 1.2},
}


def condition(name):
    if name in CROSSINGS:
        return dict(CROSSINGS[name])
    corner = spice.corners()[name]
    params = corner.get("params", {})
    return {"corner": name, "temp": corner["temp"], "vdd": corner["vdd"],
            "res_scale": params.get("res_scale", 1.0), "cap_scale": params.get("cap_scale", 1.0)}


def deck_text(deck, setting):
    title, _, body = (spice.DECKS / f"{deck}.sp").read_text().partition("\n")
    params = {"res_scale": setting["res_scale"], "cap_scale": setting["cap_scale"]}
    preamble = spice.block_preamble(setting["corner"], setting["temp"], vdd=setting["vdd"],
                                    params=params)
    return title + "\n" + preamble + body


# ------------------------------------------------------------------------------
# Figures of each deck
# ------------------------------------------------------------------------------

DIVM_CASES  = (("5f", 5), ("6f", 6), ("7f", 7), ("8f", 8), ("9f", 9), ("10f", 10), ("5x", 5), ("10x", 10))
PFD_OFFSETS = ("0", "p1", "m1", "p5", "m5", "p100", "m100", "p1000", "m1000", "p3500", "m3500")
VCO_POINTS  = ("low", "mid", "high")

FIGURES = {
    "pfd": ["reset_pulse_ps", "reset_dn_ps", "skew_up_ps", "skew_dn_ps", "path_mismatch_ps",
            "power_uw", "rst_up_max_mv", "rst_dn_max_mv", "rst_first_dn_ps", "rst_first_up_ps",
            *[f"net_{offset}_ps" for offset in PFD_OFFSETS],
            "gain", "gain_wide", "step_1ps_ps", "step_m1ps_ps"],
    "cp": ["up_ua_mid", "dn_ua_mid", "up_ua_low", "dn_ua_low", "up_ua_high", "dn_ua_high",
           "mismatch_pct_mid", "mismatch_pct_low", "mismatch_pct_high",
           "up_turn_on_ps", "dn_turn_on_ps", "both_charge_fc",
           "pin_up_ff", "pin_upb_ff", "pin_dn_ff", "pin_dnb_ff",
           "idle_na_mid", "off_na_mid", "off_na_low", "off_na_high", "pump_uw"],
    "lfilt": ["vmid_v", "preset_tau_ns", "preset90_ns", "vmid_dip_mv", "normal_drift_mv_us",
              "open_step_mv", "hold_drift_mv", "droop_mv", "follower_mv", "vctrl_step_mv"],
    "vco": [f"{name}_{point}" for name in ("freq_ghz", "duty_pct", "start_ps", "vco_mw", "obuf_mw")
            for point in VCO_POINTS] + ["tune_ratio"],
    "obuf": ["duty_pct_2500", "delay_ps_2500", "obuf_mw_2500",
             "duty_pct_5000", "delay_ps_5000", "obuf_mw_5000"],
    "bias": ["unit_ua", "start_ns", "nbias_v", "vmid_v", "vmid_error_mv", "kick_v", "bias_uw"],
    "div2": ["fast_held_mv", "fast_first_fall", "fast_first_rise", "fast_ratio", "fast_latency_ps",
             "fast_chain_first", "fast_chain_ratio", "slow_held_mv", "slow_first_fall",
             "slow_first_rise", "slow_ratio", "slow_latency_ps", "slow_chain_first", "power_uw"],
    "divm": [f"{name}_{case}{suffix}" for case, _ in DIVM_CASES
             for name, suffix in (("held", "_mv"), ("first_edge", ""), ("ratio", ""),
                                  ("high", ""), ("low", "_mv"))],
    "pfdcp": ["charge_mid_fc", "error_low_ps", "error_mid_ps", "error_high_ps", "pulse_ps",
              "charge_fc_c1", "charge_fc_c2", "charge_fc_c3", "charge_fc_c4", "charge_fc_c5"],
    "divchain": ["ratio_mean"],
}

VCO_NAME = re.compile(r"^(freq_ghz|duty_pct|start_ps|vco_mw|obuf_mw)_(\d+)$")


def vco_figures(raw):
    """Names the three control points low, mid and high, since the deck names them in mV."""
    levels = sorted({int(match.group(2)) for match in map(VCO_NAME.match, raw) if match})
    if len(levels) != 3:
        return {}
    figures = {}
    for name, value in raw.items():
        match = VCO_NAME.match(name)
        if match:
            figures[f"{match.group(1)}_{VCO_POINTS[levels.index(int(match.group(2)))]}"] = value
    low, high = figures.get("freq_ghz_low"), figures.get("freq_ghz_high")
    if low is not None and high is not None and low > 0:
        figures["tune_ratio"] = high / low
    return figures


def deck_figures(deck, raw):
    """The deck's own figures from everything its log printed; a missing one is left out."""
    if deck == "vco":
        raw = vco_figures(raw)
    return {name: raw[name] for name in FIGURES[deck] if name in raw and math.isfinite(raw[name])}


# ------------------------------------------------------------------------------
# Limits the project states
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    low:    object = None      # a number, or a function of the condition
    high:   object = None
    source: str = ""


def half_supply_mv(context):
    return context["vdd"] * 500


def leakage_drift(context):
    # 2.5 nA on c_int and c_ripple together, in mV a microsecond
    return 2.5e-9 / (10.5e-12 * context["cap_scale"]) * 1e3 * 1e-6


def reset_pulse(context):
    return context["figures"]["pfd"]["reset_pulse_ps"]


ARCH_PFD    = "architecture, pfd reset pulse"
ARCH_CP     = "architecture, cp current within 10% of 20 uA at code 3"
ARCH_MATCH  = "architecture, cp up and down within 3%"
ARCH_LEAK   = "architecture, leakage on vctrl at most 2.5 nA"
ARCH_DUTY   = "architecture, obuf duty cycle 50 +- 5%"
PFD_LOAD    = "pfd sizing, pump gate load of 1 fF an output"
DECK_DIV2   = "div2 deck, q high in reset and toggling on every rising clk edge"
DECK_DIVM   = "divm deck, fb low in reset and first fb edge m clk cycles after release"

LIMITS = {
    ("pfd", "reset_pulse_ps"):       Limit(25, 40, ARCH_PFD),
    ("pfd", "reset_dn_ps"):          Limit(25, 40, ARCH_PFD),
    ("pfd", "path_mismatch_ps"):     Limit(-2, 2, "architecture, path mismatch budget"),
    ("pfd", "rst_up_max_mv"):        Limit(None, half_supply_mv, "architecture, rst holds up low"),
    ("pfd", "rst_dn_max_mv"):        Limit(None, half_supply_mv, "architecture, rst holds dn low"),
    # a stored UP would last from the release at 10.2 ns past the fb edge at 11 ns
    ("pfd", "rst_first_up_ps"):      Limit(None, 800, "pfd deck, no stored UP after rst"),
    ("pfd", "rst_first_dn_ps"):      Limit(2000, None, "pfd deck, dn from the fb edge to the ref edge"),
    ("cp", "up_ua_mid"):             Limit(18, 22, ARCH_CP),
    ("cp", "dn_ua_mid"):             Limit(18, 22, ARCH_CP),
    ("cp", "up_ua_low"):             Limit(18, 22, ARCH_CP),
    ("cp", "dn_ua_low"):             Limit(18, 22, ARCH_CP),
    ("cp", "up_ua_high"):            Limit(18, 22, ARCH_CP),
    ("cp", "dn_ua_high"):            Limit(18, 22, ARCH_CP),
    ("cp", "mismatch_pct_mid"):      Limit(-3, 3, ARCH_MATCH),
    ("cp", "mismatch_pct_low"):      Limit(-3, 3, ARCH_MATCH),
    ("cp", "mismatch_pct_high"):     Limit(-3, 3, ARCH_MATCH),
    ("cp", "up_turn_on_ps"):         Limit(None, reset_pulse, "architecture, under the pfd reset pulse"),
    ("cp", "dn_turn_on_ps"):         Limit(None, reset_pulse, "architecture, under the pfd reset pulse"),
    ("cp", "pin_up_ff"):             Limit(None, 1.0, PFD_LOAD),
    ("cp", "pin_upb_ff"):            Limit(None, 1.0, PFD_LOAD),
    ("cp", "pin_dn_ff"):             Limit(None, 1.0, PFD_LOAD),
    ("cp", "pin_dnb_ff"):            Limit(None, 1.0, PFD_LOAD),
    ("cp", "idle_na_mid"):           Limit(-2.5, 2.5, ARCH_LEAK),
    ("cp", "off_na_mid"):            Limit(-2.5, 2.5, ARCH_LEAK),
    ("cp", "off_na_low"):            Limit(-2.5, 2.5, ARCH_LEAK),
    ("cp", "off_na_high"):           Limit(-2.5, 2.5, ARCH_LEAK),
    ("lfilt", "normal_drift_mv_us"): Limit(lambda context: -leakage_drift(context), leakage_drift,
                                           ARCH_LEAK + " on c_int and c_ripple"),
    ("lfilt", "droop_mv"):           Limit(-2.5, 2.5, "architecture, held voltage within 2.5 mV"),
    ("vco", "tune_ratio"):           Limit(1.6, None, "architecture, each band tunes 1.6:1"),
    ("vco", "duty_pct_low"):         Limit(45, 55, ARCH_DUTY),
    ("vco", "duty_pct_mid"):         Limit(45, 55, ARCH_DUTY),
    ("vco", "duty_pct_high"):        Limit(45, 55, ARCH_DUTY),
    ("vco", "start_ps_low"):         Limit(None, 5000, "architecture, oscillator start on relock"),
    ("vco", "start_ps_mid"):         Limit(None, 5000, "architecture, oscillator start on relock"),
    ("vco", "start_ps_high"):        Limit(None, 5000, "architecture, oscillator start on relock"),
    ("obuf", "duty_pct_2500"):       Limit(45, 55, ARCH_DUTY),
    ("obuf", "duty_pct_5000"):       Limit(45, 55, ARCH_DUTY),
    ("bias", "unit_ua"):             Limit(4.5, 5.5, "architecture, pump unit within 10% of 5 uA"),
    ("bias", "kick_v"):              Limit(None, 0.05, "bias sizing, kick node near vss"),
    ("div2", "fast_held_mv"):        Limit(half_supply_mv, None, DECK_DIV2),
    ("div2", "slow_held_mv"):        Limit(half_supply_mv, None, DECK_DIV2),
    ("div2", "fast_first_fall"):     Limit(1, 2, DECK_DIV2),
    ("div2", "slow_first_fall"):     Limit(1, 2, DECK_DIV2),
    ("div2", "fast_first_rise"):     Limit(2, 3, DECK_DIV2),
    ("div2", "slow_first_rise"):     Limit(2, 3, DECK_DIV2),
    ("div2", "fast_ratio"):          Limit(1.99, 2.01, DECK_DIV2),
    ("div2", "slow_ratio"):          Limit(1.99, 2.01, DECK_DIV2),
    ("div2", "fast_chain_first"):    Limit(20, 21, "div2 deck, first fb edge N = 20 cycles after release"),
    ("div2", "fast_chain_ratio"):    Limit(19.99, 20.01, "div2 deck, N = 20"),
    ("div2", "slow_chain_first"):    Limit(10, 11, "div2 deck, first fb edge N = 10 cycles after release"),
    ("pfdcp", "error_low_ps"):       Limit(-3, 3, "architecture, switch timing and injection budget"),
    ("pfdcp", "error_mid_ps"):       Limit(-3, 3, "architecture, switch timing and injection budget"),
    ("pfdcp", "error_high_ps"):      Limit(-3, 3, "architecture, switch timing and injection budget"),
    ("pfdcp", "pulse_ps"):           Limit(25, 40, ARCH_PFD),
    # a lost count adds 2/25 to the mean ratio
    ("divchain", "ratio_mean"):      Limit(19.96, 20.04, "divchain deck, no lost count at N = 20"),
}

for case, ratio in DIVM_CASES:
    LIMITS["divm", f"held_{case}_mv"]    = Limit(None, half_supply_mv, DECK_DIVM)
    LIMITS["divm", f"first_edge_{case}"] = Limit(ratio, ratio + 1, DECK_DIVM)
    LIMITS["divm", f"ratio_{case}"]      = Limit(ratio - 0.01, ratio + 0.01, "divm deck, divides by m")
    LIMITS["divm", f"low_{case}_mv"]     = Limit(None, half_supply_mv, "divm deck, fb low between pulses")


def bound(value, context):
    return value(context) if callable(value) else value


def judge(deck, figure, context):
    """ok, miss, none (no stated limit) or missing, with the limits applied."""
    value = context["figures"].get(deck, {}).get(figure)
    if value is None:
        return "missing", None, None
    limit = LIMITS.get((deck, figure))
    if limit is None:
        return "none", None, None
    try:
        low, high = bound(limit.low, context), bound(limit.high, context)
    except (KeyError, TypeError):
        return "unjudged", None, None
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss", low, high
    return "ok", low, high


def limit_text(limit, low=None, high=None):
    if limit is None:
        return ""
    low = limit.low if low is None else low
    high = limit.high if high is None else high
    if callable(low) or callable(high):
        return {reset_pulse: "under the reset pulse", half_supply_mv: "half the supply",
                leakage_drift: "2.5 nA on 10.5 pF"}.get(high if callable(high) else low,
                                                         "by condition")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def error_lines(log):
    lines = [line.strip() for line in log.splitlines()
             if re.search(r"error|fatal|timestep too small|aborted|could not find", line, re.I)]
    return "; ".join(lines[:3])


def run_one(deck, name, workdir=WORKDIR):
    """One deck at one condition, with the CPU time of its ngspice process."""
    folder = Path(workdir) / name / deck
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    error = None
    try:
        log = spice.run(deck_text(deck, condition(name)), folder, deck)
    except spice.SimulationError as failure:
        path = folder / f"{deck}.log"
        log = path.read_text() if path.is_file() else ""
        detail = error_lines(log)
        error = f"{failure}" + (f" ({detail})" if detail else "")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures, error = collect(deck, log, error)
    result = {"deck": deck, "condition": name, "figures": figures, "error": error, "cpu_s": cpu}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def collect(deck, log, error=None):
    """The deck's figures from its log, and the reason it failed if it did."""
    figures = deck_figures(deck, spice.parse_figures(log))
    missing = [figure for figure in FIGURES[deck] if figure not in figures]
    if error is None and missing:
        error = f"figures missing from the log: {', '.join(missing)}"
    return figures, error


def run_all(decks, names, workdir=WORKDIR, workers=WORKERS):
    # crossed conditions first, so that a stopped run has them
    order = sorted(names, key=lambda name: name in PLAIN)
    jobs = [(deck, name) for name in order for deck in decks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, deck, name, workdir) for deck, name in jobs]
        results = [future.result() for future in futures]
    return results


def read_all(decks, names, workdir=WORKDIR):
    """Results of an earlier run from its folders; an absent one is a failure."""
    results = []
    for name in names:
        for deck in decks:
            path = Path(workdir) / name / deck / "result.json"
            try:
                result = json.loads(path.read_text())
                if result["deck"] != deck or result["condition"] != name:
                    raise ValueError("names do not match the folder")
                figures = {key: float(value) for key, value in result["figures"].items()}
                results.append({**result, "figures": figures})
            except (OSError, ValueError, KeyError, TypeError) as error:
                results.append({"deck": deck, "condition": name, "figures": {}, "cpu_s": 0.0,
                                "error": f"{path} unreadable: {error}"})
    return results


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def contexts(results, names):
    table = {}
    for name in names:
        setting = condition(name)
        table[name] = {"vdd": setting["vdd"], "cap_scale": setting["cap_scale"],
                       "res_scale": setting["res_scale"], "figures": {}}
    for result in results:
        table[result["condition"]]["figures"][result["deck"]] = result["figures"]
    return table


def cell(status, value):
    if value is None:
        return "failed" if status == "missing" else ""
    text = f"{value:.4g}"
    return f"{text} miss" if status == "miss" else text


def assess(results, decks, names):
    """Rows of the table, and the misses and failures in words."""
    context = contexts(results, names)
    rows, misses, failures = [], [], []
    for result in results:
        if result["error"]:
            failures.append(f"{result['deck']} at {result['condition']}: {result['error']}")
    plain = [name for name in names if name in PLAIN]
    for deck in decks:
        for figure in FIGURES[deck]:
            cells = []
            judged = {}
            for name in names:
                status, low, high = judge(deck, figure, context[name])
                value = context[name]["figures"].get(deck, {}).get(figure)
                judged[name] = (status, low, high, value)
                cells.append(cell(status, value))
            limit = LIMITS.get((deck, figure))
            rows.append([deck, figure, limit_text(limit), *cells])
            for name, (status, low, high, value) in judged.items():
                if status == "unjudged":
                    failures.append(f"{deck} {figure} at {name}: its limit could not be formed")
                if status != "miss":
                    continue
                plain_misses = [other for other in plain if judged[other][0] == "miss"]
                if plain_misses:
                    where = f"also missed at {', '.join(plain_misses)}"
                elif plain:
                    where = f"within its limit at {', '.join(plain)}"
                else:
                    where = "no plain corner run"
                misses.append(f"{deck} {figure} at {name}: {value:.4g} against "
                              f"{limit_text(limit, low, high)} ({limit.source}), {where}")
    return rows, misses, failures


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def cpu_table(results, decks, names):
    minutes = {(result["deck"], result["condition"]): result["cpu_s"] / 60 for result in results}
    rows = [[deck, *[f"{minutes[deck, name]:.2f}" if (deck, name) in minutes else "" for name in names]]
            for deck in decks]
    total = sum(minutes.values())
    rows.append(["all", *[f"{sum(minutes.get((deck, name), 0) for deck in decks):.2f}"
                          for name in names]])
    return rows, total


def main():
    parser = argparse.ArgumentParser(
        description="Run every block deck at the crossed corners and the plain corners. "
                    "Exits 1 when a deck fails, 2 when a figure misses its limit.")
    parser.add_argument("--decks", default=",".join(DECKS))
    parser.add_argument("--conditions", default=",".join((*PLAIN, *CROSSINGS)))
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    parser.add_argument("--read", action="store_true",
                        help="build the table from the folders of an earlier run")
    args = parser.parse_args()
    decks = [deck for deck in args.decks.split(",") if deck]
    names = [name for name in args.conditions.split(",") if name]
    unknown = [deck for deck in decks if deck not in FIGURES]
    unknown += [name for name in names if name not in CROSSINGS and name not in spice.corners()]
    if unknown:
        raise SystemExit(f"crossings: unknown deck or condition {', '.join(unknown)}")

    if args.read:
        results = read_all(decks, names, args.workdir)
    else:
        results = run_all(decks, names, args.workdir, args.workers)
    rows, misses, failures = assess(results, decks, names)

    print("Block figures by condition, schematic.\n")
    for name in names:
        setting = condition(name)
        print(f"{name:<14} process {setting['corner']}, {setting['temp']:g} C, {setting['vdd']:g} V, "
              f"res_scale {setting['res_scale']:g}, cap_scale {setting['cap_scale']:g}")
    print()
    print(markdown(["deck", "figure", "limit", *names], rows))
    cpu_rows, total = cpu_table(results, decks, names)
    print("\nCPU minutes of each run.\n")
    print(markdown(["deck", *names], cpu_rows))
    print(f"\ncpu_minutes = {total:.2f}")
    print("\nMisses.\n")
    print("\n".join(misses) if misses else "none")
    print("\nFailures.\n")
    print("\n".join(failures) if failures else "none")
    print(f"\ncrossings: {len(failures)} failures, {len(misses)} misses")
    if failures:
        sys.exit(1)
    if misses:
        sys.exit(2)


if __name__ == "__main__":
    main()
