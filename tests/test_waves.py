from pathlib import Path

import numpy as np
import pytest

from rimec.waves import operating_point, read_wrdata

CASES = Path(__file__).parent / "cases"


# NGSPICE RC DECK

def test_rc_columns_and_times():
    waves = read_wrdata(CASES / "rc_wrdata.txt")
    assert list(waves) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert all(len(values) == 65 for values in waves.values())
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(100e-12)
    assert waves["v(in)"].max() == pytest.approx(0.7)


def test_rc_source_current_obeys_ohm():
    # 1k from in to out, so the source delivers (v(in) - v(out)) / 1k as a negative current
    waves = read_wrdata(CASES / "rc_wrdata.txt")
    expected = -(waves["v(in)"] - waves["v(out)"]) / 1e3
    assert np.allclose(waves["i(vin)"], expected, rtol=1e-6, atol=1e-12)
    assert waves["i(vin)"].min() < -1e-4


def test_rc_input_edge_is_at_its_midpoint():
    # pulse delay 10 ps, rise 10 ps, so 0.35 V is reached at 15 ps
    waves = read_wrdata(CASES / "rc_wrdata.txt")
    midpoint = int(np.argmin(np.abs(waves["time"] - 15e-12)))
    assert waves["v(in)"][midpoint] == pytest.approx(0.35)


def test_accepts_str_path():
    assert "v(out)" in read_wrdata(str(CASES / "rc_wrdata.txt"))


# BAD INPUT

@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such"),
        ("empty.txt", "empty"),
        ("header_only.txt", "no data"),
        ("rc_no_vecnames.txt", "wr_vecnames"),
        ("time_not_first.txt", "must start with 'time'"),
        ("rc_no_singlescale.txt", "repeated"),
        ("short_row.txt", "columns"),
        ("not_number.txt", "not a number"),
        ("nan_value.txt", "NaN or inf"),
        ("inf_value.txt", "NaN or inf"),
        ("time_repeats.txt", "increase strictly"),
        ("time_backwards.txt", "increase strictly"),
    ],
)
def test_bad_files_raise(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_bad_row_is_named_by_line(tmp_path):
    path = tmp_path / "late.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 1\n\n 2e-12 1 2\n")
    with pytest.raises(ValueError, match=r"late.txt:5:"):
        read_wrdata(path)


def test_underscore_number_raises(tmp_path):
    path = tmp_path / "underscore.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 1_0\n")
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(path)


# OPERATING POINT

def test_operating_point_of_a_divider():
    # 1k over 3k parallel to 2k + 2k from 0.7 V: mid = 0.7 * (12/7) / (1 + 12/7), low = mid / 2
    nodes = operating_point((CASES / "divider_op.log").read_text())
    mid = 0.7 * (12 / 7) / (1 + 12 / 7)
    assert set(nodes) == {"in", "mid", "low"}
    assert nodes["mid"] == pytest.approx(mid, rel=1e-6)
    assert nodes["low"] == pytest.approx(mid / 2, rel=1e-6)
    assert nodes["in"] == pytest.approx(0.7)


def test_operating_point_drops_currents_and_model_nodes():
    text = "vdd = 7.0e-01\nn.xline.xd0.nlpn2#t = 0.0\nvdd#branch = -1.2e-04\nxbias.enb = 1.1e-07\n"
    assert operating_point(text) == {"vdd": 0.7, "xbias.enb": 1.1e-07}


@pytest.mark.parametrize("text, message", [
    ("", "no node"),
    ("Note: Simulation executed from .control section\n", "no node"),
    ("mid = 4.4e-01\nlow = nan\n", "not a number"),
    ("mid = 4.4e-01\nlow = 2.2e-0x\n", "not a number"),
    ("mid = 4.4e-01\nmid = 4.5e-01\n", "twice"),
])
def test_operating_point_bad_text_fails(text, message):
    with pytest.raises(ValueError, match=message):
        operating_point(text)
