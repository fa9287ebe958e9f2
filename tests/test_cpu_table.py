# ------------------------------------------------------------------------------
# test_cpu_table.py   CPU minutes of a sign-off run
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import cpu_table
from benches.cpu_table import TableError

CASES  = Path(__file__).resolve().parent / "cases"
CONFIG = [CASES / "cpu_config.toml"]


def run(values, capsys, config=CONFIG):
    code = cpu_table.main([str(values), "--config", *[str(path) for path in config]])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_minutes_by_bench_and_condition():
    benches, rows = cpu_table.read_configuration(CONFIG)
    assert benches == ["osc", "loop", "wake", "logic"]
    assert rows == {"cpu_osc": "osc", "cpu_loop": "loop", "cpu_wake": "wake"}
    minutes, missing = cpu_table.cpu_minutes(benches, rows,
                                             cpu_table.read_values(CASES / "cpu_values.csv"))
    assert minutes == {"osc": {"tt temp=0": 6.5, "tt temp=100": 6.2, "ss temp=0": 7.4},
                       "loop": {"tt": 37.8, "ss": 39.5}, "wake": {"ss temp=100": 73.8}}
    assert list(missing) == ["logic"]


def test_sums_and_the_sum_over_two(capsys):
    code, out, _ = run(CASES / "cpu_values.csv", capsys)
    assert code == 0
    assert "All 3 benches with a figure: 171.2 CPU minutes, 85.6 over 2 cores" in out
    assert any(line.split() == ["loop", "77.3"] for line in out.splitlines())
    assert any(line.split() == ["osc", "ss", "temp=0", "7.4"] for line in out.splitlines())


def test_a_bench_without_a_figure_is_named_and_not_counted(capsys):
    code, out, _ = run(CASES / "cpu_values.csv", capsys)
    assert code == 0
    assert "logic: no cpu_minutes figure, not counted (no row reads logic.cpu_minutes)" in out
    assert not any(line.split()[:1] == ["logic"] and "0.0" in line for line in out.splitlines())


def test_a_row_the_run_left_out_is_named(tmp_path, capsys):
    values = tmp_path / "values.csv"
    lines = (CASES / "cpu_values.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("cpu_wake")) + "\n")
    code, out, _ = run(values, capsys)
    assert code == 0
    assert "wake: no cpu_minutes figure, not counted (the run gave no figure)" in out
    assert "All 2 benches with a figure: 97.4 CPU minutes, 48.7 over 2 cores" in out


def test_the_same_condition_twice_must_agree():
    with pytest.raises(TableError):
        cpu_table.cpu_minutes(["loop"], {"cpu_loop": "loop", "cpu_loop_again": "loop"},
                              [("cpu_loop", "tt", 37.8), ("cpu_loop_again", "tt", 38.0)])
    minutes, _ = cpu_table.cpu_minutes(["loop"], {"cpu_loop": "loop", "cpu_loop_again": "loop"},
                                       [("cpu_loop", "tt", 37.8), ("cpu_loop_again", "tt", 37.8)])
    assert minutes == {"loop": {"tt": 37.8}}


def test_negative_minutes_fail():
    with pytest.raises(TableError):
        cpu_table.cpu_minutes(["loop"], {"cpu_loop": "loop"}, [("cpu_loop", "tt", -1.0)])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cpu_values_garbled.csv", "cpu_values_short.csv",
                                  "cpu_values_extra_field.csv", "cpu_values_nan.csv",
                                  "cpu_values_no_value.csv"])
def test_an_unparsable_row_fails(name, capsys):
    code, out, err = run(CASES / name, capsys)
    assert code != 0
    assert out == "" and err.startswith("cpu_table: ")


def test_a_missing_file_fails(tmp_path, capsys):
    code, _, err = run(tmp_path / "values.csv", capsys)
    assert code != 0 and "values.csv" in err
    code, _, err = run(CASES / "cpu_values.csv", capsys, config=[tmp_path / "pll.toml"])
    assert code != 0 and "pll.toml" in err


def test_the_project_configuration_reads():
    benches, _ = cpu_table.read_configuration(
        [Path(__file__).resolve().parent.parent / path for path in cpu_table.CONFIGURATIONS])
    assert {"loop", "wake", "logic", "flow"} <= set(benches)
