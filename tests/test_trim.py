# ============================================================================
# test_trim.py
# One trim offset, held by the logic alone
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def logic_offset(text):
    found = re.findall(r"localparam\s+logic\s+signed\s+\[3:0\]\s+TRIM_OFFSET\s*=\s*(-?)\s*4'sd(\d+)\s*;",
                       text)
    assert len(found) == 1, "rtl/ankaline_cal.sv must hold TRIM_OFFSET once"
    sign, value = found[0]
    return -int(value) if sign else int(value)


def test_benches_take_the_offset_from_the_logic():
    # The filter bench runs at the code that the logic's climb on the model
    # ends on, and the model bench reads TRIM_OFFSET from the logic itself.
    filter_deck = (ROOT / "benches" / "filter.sp").read_text()
    assert not re.search(r"trim_offset", filter_deck, flags=re.IGNORECASE)
    climb = (ROOT / "benches" / "model_climb.sv").read_text()
    assert "calibration.TRIM_OFFSET" in climb
    assert logic_offset((ROOT / "rtl" / "ankaline_cal.sv").read_text()) in range(-8, 8)


def test_readers_see_sign_and_value():
    assert logic_offset("localparam logic signed [3:0] TRIM_OFFSET = -4'sd3;") == -3
    assert logic_offset("localparam logic signed [3:0] TRIM_OFFSET = 4'sd2;") == 2


def test_missing_constant_fails():
    import pytest
    with pytest.raises(AssertionError):
        logic_offset("localparam int TRIM = 2;")
    with pytest.raises(AssertionError):
        logic_offset("localparam logic signed [3:0] TRIM_OFFSET = 4'sd1;\n"
                     "localparam logic signed [3:0] TRIM_OFFSET = 4'sd2;")
