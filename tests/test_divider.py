# ------------------------------------------------------------------------------
# test_divider.py   divider chain bench read-out
# ------------------------------------------------------------------------------

import pytest

from benches import divider, spice
from benches.spice import SimulationError


class Context:
    corner, temp, wire_cap = "tt", 100.0, 0.3e-15

    def __init__(self, workdir):
        self.workdir = workdir

    def preamble(self):
        return "* preamble\n"


@pytest.mark.parametrize("log, expected", [("ratio_mean = 20\n", 20.0),
                                           ("fb_first = 9e-09\nratio_mean = 20.1\n", 20.1)])
def test_divider_bench_reads_the_ratio(monkeypatch, tmp_path, log, expected):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    figures = divider.divider_bench(Context(tmp_path), None)
    assert figures["ratio_mean"] == expected
    assert figures["cpu_minutes"] >= 0


@pytest.mark.parametrize("log", ["", "ratio_mean = abc\n", "fb_first = 9e-09\n"])
def test_divider_bench_fails_without_a_ratio(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    with pytest.raises(SimulationError):
        divider.divider_bench(Context(tmp_path), None)
