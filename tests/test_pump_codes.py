# ------------------------------------------------------------------------------
# test_pump_codes.py   accepted pump codes of the model and the logic
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches.model_bench import ACCEPTED_PUMP_CODES
from tb.analysis import AnalysisError, accepted_pump_codes

RTL = Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv"


def test_register_accepts_the_codes_the_model_judges():
    assert accepted_pump_codes(RTL) == list(ACCEPTED_PUMP_CODES)


def test_a_mask_one_bit_off_is_told_apart(tmp_path):
    text = RTL.read_text()
    mask = sum(1 << code for code in ACCEPTED_PUMP_CODES)
    other = mask ^ (1 << 7 if 7 not in ACCEPTED_PUMP_CODES else 1 << 0)
    line = next(line for line in text.splitlines() if "ACCEPTED_PUMP_CODES =" in line)
    changed = tmp_path / "pll_ctrl.sv"
    changed.write_text(text.replace(line, line.split("=")[0] + f"= 8'b{other:08b};"))
    assert accepted_pump_codes(changed) != list(ACCEPTED_PUMP_CODES)


def test_rtl_without_the_mask_fails(tmp_path):
    text = "\n".join(line for line in RTL.read_text().splitlines()
                     if "localparam" not in line or "ACCEPTED_PUMP_CODES" not in line)
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(text)
    with pytest.raises(AnalysisError):
        accepted_pump_codes(path)
