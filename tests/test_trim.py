# ============================================================================
# test_trim.py
# One trim offset in the logic and the filter bench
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


def bench_offset(text):
    found = re.findall(r"^\.param\s+trim_offset\s*=\s*(-?\d+)\s*$", text, flags=re.MULTILINE)
    assert len(found) == 1, "benches/filter.sp must hold trim_offset once"
    return int(found[0])


def test_filter_bench_uses_the_product_constant():
    logic = logic_offset((ROOT / "rtl" / "ankaline_cal.sv").read_text())
    bench = bench_offset((ROOT / "benches" / "filter.sp").read_text())
    assert logic == bench


def test_readers_see_sign_and_value():
    assert logic_offset("localparam logic signed [3:0] TRIM_OFFSET = -4'sd3;") == -3
    assert logic_offset("localparam logic signed [3:0] TRIM_OFFSET = 4'sd2;") == 2
    assert bench_offset(".param trim_offset = -3\n") == -3
    assert bench_offset("* x\n.param trim_offset = 2\n") == 2


def test_missing_constant_fails():
    import pytest
    with pytest.raises(AssertionError):
        logic_offset("localparam int TRIM = 2;")
    with pytest.raises(AssertionError):
        bench_offset(".param trim_offset = 1\n.param trim_offset = 2\n")
