# ------------------------------------------------------------------------------
# pump.py   pump currents and mismatch over seeds
# ------------------------------------------------------------------------------

import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from benches import mismatch, spice

SUBCKT = "cp"
# One transient holds 20 seeds (40 pumps, about 2.5 min at tt).
SEEDS_PER_RUN = 20

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Cell netlist
# ------------------------------------------------------------------------------

def cell_netlist(preamble):
    """Text of the first netlist in the preamble that defines the pump."""
    sources = [("preamble", preamble)]
    for match in INCLUDE.finditer(preamble):
        path = Path(match.group(1).strip("'\""))
        if path.is_file():
            sources.append((str(path), path.read_text()))
    for name, text in sources:
        try:
            mismatch.subcircuit_span(text.splitlines(), SUBCKT)
        except mismatch.MismatchError:
            continue
        return name, text
    raise spice.SimulationError(f"no netlist in the preamble defines subcircuit {SUBCKT}")


def variant(text, seed, sigma_one_fin):
    """The pump alone, with its offsets drawn, renamed for its seed."""
    lines = mismatch.apply(text, SUBCKT, seed, sigma_one_fin).splitlines()
    start, end = mismatch.subcircuit_span(lines, SUBCKT)
    block = lines[start:end + 1]
    name = f"{SUBCKT}_seed{seed}"
    header = block[0].split()
    header[1] = name
    block[0] = " ".join(header)
    block[-1] = f".ends {name}"
    return name, "\n".join(block)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Supply ramp, time at each vctrl point, the averaging window at its end, and
# whether one bias serves every pump. Forty pumps on one bias settled over
# 1.5 us and their leakage pulled nbias 0.2 mV low, so each seed has its own
# bias, as the pump has in the PLL. After a step of out at ss and 0 C the
# currents settle to 0.03% in 0.3 us, so a point holds 0.4 us. The pump
# convergence check (benches/convergence.py --pump) compares it with 1 us.
Timing = namedtuple("Timing", "ramp step window shared_bias", defaults=(False,))
FIRST_TIMING = Timing(0.5e-6, 1.0e-6, 0.2e-6, True)
REFERENCE_TIMING = Timing(0.5e-6, 1.0e-6, 0.2e-6)
TIMING = Timing(0.5e-6, 0.4e-6, 0.05e-6)
RAMP, STEP, WINDOW = TIMING.ramp, TIMING.step, TIMING.window


def drivers(code, ramp=RAMP, shared_bias=True):
    # Every pin is driven by a kit inverter from a source at the opposite level,
    # and the supply ramps from zero so that the run starts from a known state.
    bits = [(code >> index) & 1 for index in range(3)]
    lines = [
        f"Vdd   vdd  0 pwl(0 0 {ramp:.4g} {{vdd}})",
        *(["Xbias nbias vmid vdd 0 bias"] if shared_bias else []),
        "Vlow  low  0 0",
        f"Vhigh high 0 pwl(0 0 {ramp:.4g} {{vdd}})",
        "Xen   0 vdd low en   INVx1_ASAP7_75t_L",
        "Xuon  0 vdd low upon  INVx1_ASAP7_75t_L",
        "Xuoff 0 vdd high upoff INVx1_ASAP7_75t_L",
        "Xdon  0 vdd low dnon  INVx1_ASAP7_75t_L",
        "Xdoff 0 vdd high dnoff INVx1_ASAP7_75t_L",
    ]
    for index, bit in enumerate(bits):
        lines.append(f"Xicp{index} 0 vdd {'low' if bit else 'high'} icp{index} INVx1_ASAP7_75t_L")
    return lines


def deck(preamble, include, names, vctrl_points, code, timing=None):
    ramp, step, window_width, shared_bias = timing or TIMING
    lines = ["pump currents over mismatch seeds", preamble.rstrip(), f".include {include}"]
    # An amplifier half that is cut off near a rail leaves its mirror node on
    # femtoamperes, and a 1 TOhm shunt on each node (0.7 pA at most) keeps the
    # matrix well conditioned.
    lines.append(".options method=trap rshunt=1e12")
    lines += drivers(code, ramp, shared_bias)

    # The operating point of a drawn pump can defeat every stepping method,
    # so out is stepped in a transient and each current is read once settled.
    table = [f"0 {vctrl_points[0]:.6g}"]
    for point, vctrl in enumerate(vctrl_points):
        start = ramp + point * step
        if point:
            table.append(f"{start:.6g} {vctrl_points[point - 1]:.6g}")
            table.append(f"{start + 1e-9:.6g} {vctrl:.6g}")
    lines.append(f"Vout out 0 pwl({' '.join(table)})")

    # up on: up=1 upb=0 dn=0 dnb=1, dn on: the reverse
    for seed, name in names.items():
        bias = "nbias" if shared_bias else f"nbias{seed}"
        if not shared_bias:
            lines.append(f"Xbias{seed} nbias{seed} vmid{seed} vdd 0 bias")
        lines.append(f"Xup{seed} upon upoff dnoff dnon icp0 icp1 icp2 en {bias} "
                     f"outup{seed} vdd 0 {name}")
        lines.append(f"Vup{seed} outup{seed} out 0")
        lines.append(f"Xdn{seed} upoff upon dnon dnoff icp0 icp1 icp2 en {bias} "
                     f"outdn{seed} vdd 0 {name}")
        lines.append(f"Vdn{seed} outdn{seed} out 0")
        for node in (f"outup{seed}", f"outdn{seed}"):
            lines.append(f"Cw_{node} {node} 0 {{wire_cap}}")

    stop = ramp + len(vctrl_points) * step
    lines += [".control", f"tran 1n {stop:.6g} 0 5n"]
    for point in range(len(vctrl_points)):
        end = ramp + (point + 1) * step
        window = f"from={end - window_width:.6g} to={end:.6g}"
        for seed in names:
            lines.append(f"meas tran up_s{seed}_p{point} avg i(Vup{seed}) {window}")
            lines.append(f"meas tran dn_raw_s{seed}_p{point} avg i(Vdn{seed}) {window}")
            lines.append(f"let dn_s{seed}_p{point} = -dn_raw_s{seed}_p{point}")
            lines.append(f"print dn_s{seed}_p{point}")
    lines += ["rusage", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(preamble, workdir, vctrl_points, code, seeds, sigma_one_fin=mismatch.SIGMA_ONE_FIN,
            timing=None):
    vctrl_points = [float(value) for value in vctrl_points]
    seeds = [int(seed) for seed in seeds]
    if not vctrl_points or not seeds:
        raise ValueError("at least one vctrl point and one seed are needed")
    if len(set(seeds)) != len(seeds) or min(seeds) < 0:
        raise ValueError("seeds must be distinct and not negative")
    if not 0 <= code <= 7:
        raise ValueError(f"pump code {code} is outside 0 to 7")

    workdir = Path(workdir)
    _, text = cell_netlist(preamble)
    results = []
    for start in range(0, len(seeds), SEEDS_PER_RUN):
        batch = seeds[start:start + SEEDS_PER_RUN]
        figures = run_batch(preamble, workdir / f"seed{batch[0]}", text, batch,
                            vctrl_points, code, sigma_one_fin, timing)
        for seed in batch:
            for point, vctrl in enumerate(vctrl_points):
                up = figures[f"up_s{seed}_p{point}"]
                down = figures[f"dn_s{seed}_p{point}"]
                if up <= 0 or down <= 0:
                    raise spice.SimulationError(
                        f"seed {seed} at vctrl {vctrl:g}: up {up:.3g} A, down {down:.3g} A")
                results.append({"seed": seed, "vctrl": vctrl, "up_a": up, "dn_a": down,
                                "mismatch": (up - down) / ((up + down) / 2)})
    return results


def run_batch(preamble, workdir, text, seeds, vctrl_points, code, sigma_one_fin, timing=None):
    workdir.mkdir(parents=True, exist_ok=True)
    names = {}
    blocks = []
    for seed in seeds:
        names[seed], block = variant(text, seed, sigma_one_fin)
        blocks.append(block)
    include = workdir / "cp_seeds.sp"
    include.write_text("* pump variants with drawn offsets\n" + "\n\n".join(blocks) + "\n")

    log = spice.run(deck(preamble, include.resolve(), names, vctrl_points, code, timing), workdir, "pump")
    keys = [f"{side}_s{seed}_p{point}" for seed in seeds for point in range(len(vctrl_points))
            for side in ("up", "dn")]
    return spice.parse_figures(log, keys)


def summary(results):
    """Mean, spread and worst seed of the mismatch over the seeds."""
    if not results:
        raise ValueError("no results")
    seeds = sorted({row["seed"] for row in results})
    points = sorted({row["vctrl"] for row in results})
    table = np.array([[next(row["mismatch"] for row in results
                            if row["seed"] == seed and row["vctrl"] == vctrl)
                       for vctrl in points] for seed in seeds])
    worst = np.abs(table).max(axis=1)
    return {
        "points": points,
        "mean": table.mean(axis=0),
        "sigma": table.std(axis=0, ddof=1) if len(seeds) > 1 else np.zeros(len(points)),
        "worst_seed": seeds[int(np.argmax(worst))],
        "worst_mismatch": float(table.flat[np.argmax(np.abs(table))]),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    import argparse
    parser = argparse.ArgumentParser(description="Pump currents over mismatch seeds.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--codes", action="store_true",
                        help="nominal currents of every code instead of the seeds")
    args = parser.parse_args()

    corner = spice.corners()[args.corner]
    vdd = corner["vdd"]
    points = [0.15, vdd / 2, vdd - 0.15]
    preamble = spice.block_preamble(args.corner, args.temp)
    workdir = Path(args.workdir or spice.ROOT / "build" / "runs" / "pump" / args.corner)

    if args.codes:
        try:
            for code in range(8):
                rows = measure(preamble, workdir / f"code{code}", points, code, [0],
                               sigma_one_fin=0.0)
                for point, row in enumerate(rows):
                    print(f"up_ua_code{code}_p{point} = {row['up_a'] * 1e6:.4g}")
                    print(f"dn_ua_code{code}_p{point} = {row['dn_a'] * 1e6:.4g}")
        except spice.SimulationError as error:
            raise SystemExit(f"pump: {error}")
        return

    try:
        nominal = measure(preamble, workdir / "nominal", points, args.code, [0], sigma_one_fin=0.0)
        seeded = measure(preamble, workdir / "seeds", points, args.code,
                         range(1, args.seeds + 1))
    except spice.SimulationError as error:
        raise SystemExit(f"pump: {error}")

    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")
    print(f"seeds = {args.seeds}")
    for point, row in enumerate(nominal):
        print(f"vctrl_p{point} = {row['vctrl']:.4g}")
        print(f"up_ua_p{point} = {row['up_a'] * 1e6:.4g}")
        print(f"dn_ua_p{point} = {row['dn_a'] * 1e6:.4g}")
        print(f"systematic_pct_p{point} = {row['mismatch'] * 100:.3g}")
    result = summary(seeded)
    for point, (mean, sigma) in enumerate(zip(result["mean"], result["sigma"])):
        print(f"seed_mean_pct_p{point} = {mean * 100:.3g}")
        print(f"three_sigma_pct_p{point} = {3 * sigma * 100:.3g}")
    print(f"worst_seed = {result['worst_seed']}")
    print(f"worst_mismatch_pct = {result['worst_mismatch'] * 100:.3g}")


if __name__ == "__main__":
    main()
