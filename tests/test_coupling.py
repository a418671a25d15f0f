# ============================================================================
# test_coupling.py
# Path-node coupling of an extracted core
# ============================================================================

from pathlib import Path

import pytest

from ankaline_meas import MeasurementError
from ankaline_meas.coupling import coupling, main, spice_value

CASE = Path(__file__).parent / "cases" / "coupling_known.spice"


def table(rows):
    return {(first, second): femtofarads for first, second, femtofarads in rows}


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- known answer
def test_known_netlist():
    rows, worst = coupling(CASE)
    values = table(rows)
    assert values[("path0", "path1")] == pytest.approx(12.5)
    assert values[("path2", "path3")] == pytest.approx(21.5)
    assert values[("path1", "path2")] == pytest.approx(7.25)
    assert values[("path0", "path2")] == 0.0
    assert values[("path0", "a")] == pytest.approx(3.0)
    assert values[("path0", "b")] == pytest.approx(4.0)
    assert values[("path3", "a")] == pytest.approx(0.5)
    assert values[("path3", "b")] == pytest.approx(6.0)
    assert len(rows) == 6 + 8
    assert worst == ("path2", "path3", pytest.approx(21.5))


def test_either_order_and_worst(tmp_path):
    lines = CASE.read_text().splitlines()
    body = [line for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    reversed_case = write(tmp_path / "reversed.spice", others[:-1] + body[::-1] + others[-1:])
    assert coupling(reversed_case) == coupling(CASE)

    # the larger pair wins in both orders
    for first, second in (("30f", "20f"), ("20f", "30f")):
        path = write(tmp_path / f"worst_{first}.spice",
                     others[:-1] + [f"C0 path0 path1 {first}", f"C1 path3 path2 {second}"] + others[-1:])
        _, worst = coupling(path)
        expected = ("path0", "path1") if first == "30f" else ("path2", "path3")
        assert worst[:2] == expected
        assert worst[2] == pytest.approx(30.0)


def test_values():
    assert spice_value("1.5e-14") == pytest.approx(15e-15)
    assert spice_value("14.85f") == pytest.approx(14.85e-15)
    assert spice_value("0.02p") == pytest.approx(20e-15)
    assert spice_value("2fF") == pytest.approx(2e-15)
    assert spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        spice_value("14.85x")


# ---------------------------------------------------------------- bad input
def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        coupling(tmp_path / "none.spice")


def test_garbled_value(tmp_path):
    lines = CASE.read_text().splitlines()
    lines.insert(3, "C99 path0 path3 fourteen")
    with pytest.raises(MeasurementError, match="line 4 .* not a number"):
        coupling(write(tmp_path / "garbled.spice", lines))


def test_capacitor_without_value(tmp_path):
    lines = CASE.read_text().splitlines()
    lines.insert(3, "C99 path0 path3")
    with pytest.raises(MeasurementError, match="without a value"):
        coupling(write(tmp_path / "short.spice", lines))


def test_no_path_nodes(tmp_path):
    path = write(tmp_path / "renamed.spice", [
        ".subckt twoport a b vdd vss",
        "C0 a_n100# a_n200# 10f",
        "C1 a b 1f",
        ".ends",
    ])
    with pytest.raises(MeasurementError, match="names no node path0, path1, path2, path3"):
        coupling(path)


def test_main(tmp_path, capsys):
    assert main([str(CASE)]) == 0
    output = capsys.readouterr().out
    assert "largest path to path: path2 path3 21.50 fF" in output
    assert main([str(CASE), "--max-ff", "20"]) == 1
    assert main([str(tmp_path / "none.spice")]) == 1
