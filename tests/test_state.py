# ------------------------------------------------------------------------------
# test_state.py   node voltages carried between runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import state
from benches.measure import MeasurementError, read_table

NAMES = [("time", "time"), ("v(vctrl)", "voltage"), ("v(xlfilt.held)", "voltage"),
         ("v(n.xvco.n1spa#di)", "voltage"), ("vpll#branch", "current")]


def raw_file(path, names=NAMES, rows=((0.0, 0.1, 0.2, 0.3, 1e-6), (2e-9, 0.31, 0.32, 0.33, 2e-6)),
             flags="real", points=None, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_final_voltages_of_a_known_file(tmp_path):
    end, voltages = state.read_final_voltages(raw_file(tmp_path / "a.raw"))
    assert end == 2e-9
    # the last point, node voltages only, the device's internal node left out
    assert voltages == {"vctrl": 0.31, "xlfilt.held": 0.32}


def test_a_garbled_or_short_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        state.read_final_voltages(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n")
    with pytest.raises(MeasurementError, match="not a binary"):
        state.read_final_voltages(tmp_path / "text.raw")
    with pytest.raises(MeasurementError, match="bytes of data"):
        state.read_final_voltages(raw_file(tmp_path / "cut.raw", cut=8))
    with pytest.raises(MeasurementError, match="bytes of data"):
        state.read_final_voltages(raw_file(tmp_path / "count.raw", points=3))
    with pytest.raises(MeasurementError, match="flags"):
        state.read_final_voltages(raw_file(tmp_path / "complex.raw", flags="complex"))
    rows = ((0.0, 0.1, 0.2, 0.3, 0.0), (1e-9, np.nan, 0.2, 0.3, 0.0))
    with pytest.raises(MeasurementError, match="NaN"):
        state.read_final_voltages(raw_file(tmp_path / "nan.raw", rows=rows))
    rows = ((2e-9, 0.1, 0.2, 0.3, 0.0), (1e-9, 0.1, 0.2, 0.3, 0.0))
    with pytest.raises(MeasurementError, match="backwards"):
        state.read_final_voltages(raw_file(tmp_path / "back.raw", rows=rows))
    currents = [("time", "time"), ("vpll#branch", "current")]
    with pytest.raises(MeasurementError, match="no node voltages"):
        state.read_final_voltages(raw_file(tmp_path / "currents.raw", names=currents,
                                           rows=((0.0, 1.0), (1e-9, 2.0))))


def test_ic_lines_name_every_node_once():
    voltages = {f"n{index}": index / 10 for index in range(8)}
    lines = state.ic_lines(voltages, skip=["N3"])
    assert len(lines) == 2
    text = " ".join(lines)
    assert "v(n3)" not in text
    assert text.count("v(") == 7
    assert "v(n7)=0.7" in text and lines[0].startswith(".ic v(n0)=0 ")
    with pytest.raises(MeasurementError):
        state.ic_lines({})


def test_shifted_wave_keeps_its_level_at_the_new_zero():
    points = [(0.0, 1.0), (1e-9, 1.0), (1.02e-9, 0.0), (3e-9, 0.0), (3.02e-9, 1.0)]
    moved = np.array(state.shifted(points, 2e-9))
    assert moved.ravel() == pytest.approx([0.0, 0.0, 1e-9, 0.0, 1.02e-9, 1.0], abs=1e-18)
    # mid-edge the level is interpolated
    assert state.shifted(points, 1.01e-9)[0] == pytest.approx((0.0, 0.5))
    with pytest.raises(MeasurementError):
        state.shifted([(1e-9, 0.0), (0.5e-9, 1.0)], 0.0)
    with pytest.raises(MeasurementError):
        state.shifted([], 0.0)


def test_joined_tables_read_back_as_one_record(tmp_path):
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.1, 0.2])}
    second = {"time": np.array([0.0, 0.5e-9, 1e-9]), "v(a)": np.array([0.2, 0.3, 0.4])}
    joined = state.join_tables(first, second, 2e-9)
    assert joined["time"] == pytest.approx([0.0, 1e-9, 2e-9, 2.5e-9, 3e-9])
    assert joined["v(a)"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])
    state.write_table(tmp_path / "joined.txt", joined, ["v(a)"])
    table = read_table(tmp_path / "joined.txt", ["v(a)"])
    assert table["time"] == pytest.approx(joined["time"], rel=1e-12)
    assert table["v(a)"] == pytest.approx(joined["v(a)"], rel=1e-12)

    with pytest.raises(MeasurementError, match="ends at"):
        state.join_tables(first, second, 1e-9)
    with pytest.raises(MeasurementError, match="different vectors"):
        state.join_tables(first, {"time": second["time"], "v(b)": second["v(a)"]}, 2e-9)
    with pytest.raises(MeasurementError, match="no point after"):
        state.join_tables(first, {"time": np.array([0.0]), "v(a)": np.array([0.2])}, 2e-9)
