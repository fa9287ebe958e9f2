# ------------------------------------------------------------------------------
# test_flow.py   report reading of the OpenROAD flow script
# ------------------------------------------------------------------------------

import json
import struct
import zlib
from pathlib import Path

import pytest

from flow import flow
from flow.flow import FlowError

CASES = Path(__file__).parent / "cases"


def corner(name):
    path = CASES / f"flow_slack_{name}.log"
    return flow.read_slack(path.read_text(), path)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_of_a_routed_run():
    slow = corner("slow")
    assert slow["setup"] == pytest.approx(478.865)
    assert slow["hold"] == pytest.approx(47.356)
    assert slow["die_width"] == pytest.approx(26.688)
    assert slow["cells"] == 2437


def test_negative_slack_keeps_its_sign():
    figures = corner("negative")
    assert figures["setup"] == pytest.approx(-12.5)
    assert figures["hold"] == pytest.approx(-35.25)


def test_worst_slack_in_ns_over_both_orders():
    slow, fast = corner("slow"), corner("fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = flow.worst_slack(corners)
        assert setup == pytest.approx(0.478865)
        assert hold == pytest.approx(0.020194)


def test_worst_slack_picks_the_negative_corner():
    slow, negative = corner("slow"), corner("negative")
    for corners in ({"slow": slow, "fast": negative}, {"fast": negative, "slow": slow}):
        setup, hold = flow.worst_slack(corners)
        assert setup == pytest.approx(-0.0125)
        assert hold == pytest.approx(-0.03525)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slack({})


@pytest.mark.parametrize("name", ["garbled", "no_hold", "no_path", "no_check", "unconstrained"])
def test_bad_slack_report_fails(name):
    with pytest.raises(FlowError):
        corner(name)


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        flow.read_slack("", "empty")


# ------------------------------------------------------------------------------
# Clock-to-output delays
# ------------------------------------------------------------------------------

def delay_log(name):
    return (CASES / f"flow_delays_{name}.log").read_text()


def delays(name):
    path = CASES / f"flow_delays_{name}.log"
    return flow.read_delays(path.read_text(), path)


def test_delays_of_a_routed_run():
    slow = delays("slow")
    assert len(slow) == 2 * len(flow.TIMED) == 2 * (len(flow.LAUNCHES) + 10)
    assert slow[("osc_en", "rise", "fall", "max")] == pytest.approx(327.217)
    assert slow[("hold", "fall", "fall", "min")] == pytest.approx(272.047)
    assert slow[("delay_code[3]", "rise", "fall", "max")] == pytest.approx(418.491)


def test_delay_table_takes_the_latest_at_slow_and_the_earliest_at_fast():
    table = flow.delay_table({"slow": delays("slow"), "fast": delays("fast")})
    assert list(table)[0] == "generated" and "flow/flow.py" in table["generated"]
    assert table["slow"]["osc_en"]["rise_ns"] == pytest.approx(327.217 / 1000, abs=1e-4)
    assert table["fast"]["osc_en"]["rise_ns"] == pytest.approx(133.914 / 1000, abs=1e-4)
    assert table["fast"]["hold"]["fall_ns"] == pytest.approx(133.701 / 1000, abs=1e-4)
    assert table["launching_edge"]["hold"] == {"rise": "fall", "fall": "fall"}
    assert table["launching_edge"]["osc_en"] == {"rise": "fall", "fall": "fall"}
    assert table["launching_edge"]["div_rst"] == {"rise": "fall", "fall": "fall"}
    assert table["launching_edge"]["cp_en"] == {"rise": "rise", "fall": "fall"}
    assert table["launching_edge"]["delay_code"] == {"rise": "fall", "fall": "fall"}
    for corner in ("slow", "fast"):
        assert set(table[corner]) == {"hold", "osc_en", "div_rst", "cp_en", "delay_code"}
        assert all(set(entry) == {"rise_ns", "fall_ns"} for entry in table[corner].values())


def test_bus_takes_its_latest_bit_at_slow_and_its_earliest_at_fast():
    slow, fast = delays("slow"), delays("fast")
    table = flow.delay_table({"slow": slow, "fast": fast})
    for transition in ("rise", "fall"):
        bits = [f"delay_code[{bit}]" for bit in range(5)]
        latest = max(slow[(bit, transition, "fall", "max")] for bit in bits)
        earliest = min(fast[(bit, transition, "fall", "min")] for bit in bits)
        assert table["slow"]["delay_code"][f"{transition}_ns"] == pytest.approx(latest / 1000, abs=1e-4)
        assert table["fast"]["delay_code"][f"{transition}_ns"] == pytest.approx(earliest / 1000, abs=1e-4)


def test_missing_bus_bit_fails():
    text = delay_log("slow")
    lines = [line for line in text.splitlines() if not line.startswith("clock_to_output delay_code[2] rise")]
    with pytest.raises(FlowError):
        flow.read_delays("\n".join(lines) + "\n", "missing bit")


def test_delay_table_with_the_corners_swapped_fails():
    with pytest.raises(FlowError):
        flow.delay_table({"slow": delays("fast"), "fast": delays("slow")})


def test_delay_table_without_a_corner_fails():
    with pytest.raises(FlowError):
        flow.delay_table({"slow": delays("slow")})


def test_delay_file_round_trip(tmp_path):
    path = tmp_path / "logic_delays.json"
    flow.write_delays({"slow": delays("slow"), "fast": delays("fast")}, path)
    table = json.loads(path.read_text())
    assert list(table)[:3] == ["generated", "slow", "fast"]
    assert table["slow"]["osc_en"]["rise_ns"] == pytest.approx(327.217 / 1000, abs=1e-4)


def test_committed_delay_file_has_the_form_of_the_writer():
    table = json.loads(flow.DELAYS_JSON.read_text())
    assert table["generated"] == flow.DELAYS_NOTE
    for corner in ("slow", "fast"):
        for port, transition, _ in flow.delay_entries():
            assert 0 < table[corner][port][f"{transition}_ns"] < 1
    for port, transition, launch in flow.delay_entries():
        assert table["launching_edge"][port][transition] == launch


@pytest.mark.parametrize("prefix, line", [
    ("clock_to_output osc_en rise fall max", "clock_to_output osc_en rise fall max none"),
    ("clock_to_output osc_en rise fall max", "clock_to_output osc_en rise fall max x"),
    ("clock_to_output osc_en rise fall max", "clock_to_output osc_en rise fall max -5.0"),
    ("clock_to_output osc_en rise fall max", "clock_to_output osc_en rise fall max 4500.0"),
    ("clock_to_output osc_en rise fall max", "clock_to_output osc_en rise fall 300.0"),
    ("clock_to_output osc_en rise fall max", "clock_to_output osc_en rise rise max 300.0"),
    ("clock_to_output osc_en rise fall min", "clock_to_output osc_en rise fall max 300.0"),
    ("begin clock_to_output", "begin clock"),
    ("end clock_to_output", ""),
])
def test_garbled_delays_fail(prefix, line):
    lines = [line if text.startswith(prefix) else text for text in delay_log("slow").splitlines()]
    with pytest.raises(FlowError):
        flow.read_delays("\n".join(lines) + "\n", "garbled")


def test_missing_delay_line_fails():
    text = delay_log("slow")
    lines = [line for line in text.splitlines() if not line.startswith("clock_to_output cp_en fall")]
    with pytest.raises(FlowError):
        flow.read_delays("\n".join(lines) + "\n", "missing")


def test_empty_delay_report_fails():
    with pytest.raises(FlowError):
        flow.read_delays("", "empty")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route(name):
    path = CASES / f"flow_{name}.log"
    return path.read_text(), path


def test_clean_route_counts_zero():
    assert flow.read_route_violations(*route("route")) == 0
    assert flow.read_antenna_violations(*route("route")) == 0


def test_route_count_is_the_last_iteration():
    assert flow.read_route_violations(*route("route_violations")) == 4
    assert flow.read_antenna_violations(*route("route_violations")) == 2


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        flow.read_route_violations(*route("route_unfinished"))
    with pytest.raises(FlowError):
        flow.read_antenna_violations(*route("route_unfinished"))


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError):
        flow.read_antenna_violations(*route("route_no_antenna"))


# ------------------------------------------------------------------------------
# Flow variables
# ------------------------------------------------------------------------------

def test_variable_of_the_print_target():
    text = "BC_NLDM_LIB_FILES: /kit/a.lib.gz /kit/b.lib\n"
    assert flow.read_variable(text, "BC_NLDM_LIB_FILES", "print") == ["/kit/a.lib.gz", "/kit/b.lib"]


@pytest.mark.parametrize("text", ["", "BC_NLDM_LIB_FILES: \n", "WC_NLDM_LIB_FILES: /kit/a.lib\n"])
def test_missing_variable_fails(text):
    with pytest.raises(FlowError):
        flow.read_variable(text, "BC_NLDM_LIB_FILES", "print")


# ------------------------------------------------------------------------------
# Layout picture
# ------------------------------------------------------------------------------

def tiny_png():
    def chunk(kind, body):
        return (struct.pack(">I", len(body)) + kind + body
                + struct.pack(">I", zlib.crc32(kind + body)))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
            + chunk(b"IDAT", zlib.compress(b"\x00\x80")) + chunk(b"IEND", b""))


def test_picture_comment_follows_the_header():
    data = flow.png_comment(tiny_png(), "generated")
    length = struct.unpack(">I", data[33:37])[0]
    body = data[37:41 + length]
    assert body == b"tEXtComment\x00generated"
    assert struct.unpack(">I", data[41 + length:45 + length])[0] == zlib.crc32(body)
    assert data[:33] + data[45 + length:] == tiny_png()


def test_picture_comment_refuses_other_files():
    with pytest.raises(FlowError):
        flow.png_comment(b"GIF89a" + bytes(40), "generated")
