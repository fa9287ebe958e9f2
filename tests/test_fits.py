# ------------------------------------------------------------------------------
# test_fits.py   the fits bench and its share of the model bench
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from benches import fits, model_bench, run
from benches.measure import MeasurementError
from benches.steps import model_parts

FIT = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12, "f_zero": 1.77e6, "f_pole": 37e6,
       "misfit": 1e-3}
LOCKS = {ratio: {"band": 7 if ratio == 20 else 5, "vctrl": 0.35, "kvco": 9.7e9 * ratio / 20}
         for ratio in model_bench.RATIOS}
# N = 16 judged in band 5 and, as the cold lock's search keeps it, band 6
JUDGED = {**{(ratio, lock["band"]): lock for ratio, lock in LOCKS.items()},
          (16, 6): {"band": 6, "vctrl": 0.22, "kvco": 6.1e9}}
CHOICES = {ratio: {band: ["reason"] for (judged, band) in JUDGED if judged == ratio}
           for ratio in model_bench.RATIOS}


class FakeBands:
    runs = 9


class FakeContext:
    corner, temp = "tt", 0.0


def fake_bench(monkeypatch, fit, ip_scale=1.0):
    seen = {}

    def lock_points(ctx, pool, parts, ratios, every_band):
        seen["every_band"] = every_band
        seen["ratios"] = ratios
        return {"reset": {"mean": 35e-12}, "vmid": 0.35, "divider": 50e-12,
                "bands": FakeBands(), "locks": LOCKS, "judged": JUDGED, "choices": CHOICES}

    def loop_jobs(ctx, pool, parts, blocks, codes, fit_codes):
        seen["codes"], seen["fit_codes"] = codes, fit_codes
        currents = {code: {key: {"up_a": (code + 1) * 5e-6 * ip_scale,
                                 "dn_a": (code + 1) * 5e-6 * ip_scale} for key in blocks["judged"]}
                    for code in codes}
        return currents, {code: fit for code in fit_codes}

    monkeypatch.setattr(fits, "lock_points", lock_points)
    monkeypatch.setattr(fits, "loop_jobs", loop_jobs)
    monkeypatch.setattr(fits, "loop_results", lambda jobs: jobs)
    with ThreadPoolExecutor(1) as pool:
        figures = fits.bench(FakeContext(), pool)
    return figures, seen


def test_fits_bench_is_a_command_bench():
    assert run.BENCHES["fits"] == ("benches.fits", "fits_bench")


def test_fits_bench_runs_the_model_bench_code():
    for name in ("lock_points", "loop_jobs", "loop_results", "loop_report", "Cpu", "Parts"):
        assert getattr(fits, name) is getattr(model_bench, name)
    assert fits.ACCEPTED_PUMP_CODES is model_bench.ACCEPTED_PUMP_CODES


def test_fits_bench_judges_the_accepted_codes_at_the_row_ratios(monkeypatch):
    figures, seen = fake_bench(monkeypatch, FIT)
    assert seen == {"every_band": False, "ratios": model_bench.RATIOS,
                    "codes": model_bench.ACCEPTED_PUMP_CODES,
                    "fit_codes": model_bench.ACCEPTED_PUMP_CODES[:1]}
    currents = {code: {key: {"up_a": (code + 1) * 5e-6, "dn_a": (code + 1) * 5e-6}
                       for key in JUDGED} for code in model_bench.ACCEPTED_PUMP_CODES}
    table = model_parts.code_rows(JUDGED, currents, {1: FIT}, 50e-12,
                                  model_bench.ACCEPTED_PUMP_CODES)
    expected = model_parts.worst_figures(table, model_bench.ACCEPTED_PUMP_CODES)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-12)
    # the second band of N = 16 sets the least bandwidth
    alone = model_parts.code_rows({key: JUDGED[key] for key in JUDGED if key != (16, 6)},
                                  currents, {1: FIT}, 50e-12, model_bench.ACCEPTED_PUMP_CODES)
    assert figures["bw_min_mhz"] < model_parts.worst_figures(
        alone, model_bench.ACCEPTED_PUMP_CODES)["bw_min_mhz"]
    assert figures["curve_points"] == 9
    assert figures["cpu_minutes"] >= 0


def test_fits_bench_sees_the_ripple_capacitor_fault(monkeypatch):
    drawn, _ = fake_bench(monkeypatch, FIT)
    faulty, _ = fake_bench(monkeypatch, {**FIT, "c_ripple": 1.5e-12})
    assert drawn["pm_min_deg"] > 50 > faulty["pm_min_deg"]


def test_fits_bench_with_a_failed_fit_fails(monkeypatch):
    def broken(ctx, pool, parts, blocks, codes, fit_codes):
        raise MeasurementError("the fitted filter misses the impedance by 9.0%")
    monkeypatch.setattr(fits, "lock_points", lambda *args, **kwargs: {"locks": LOCKS})
    monkeypatch.setattr(fits, "loop_jobs", broken)
    with ThreadPoolExecutor(1) as pool, pytest.raises(MeasurementError, match="misses"):
        fits.bench(FakeContext(), pool)
