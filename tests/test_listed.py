import pytest

from rimec.listed import listed_misses

PENDING = """# Open items
rimec:spec:rj_rms  the rj estimate is not built yet
logic_miss_cal_fail_rail  at 2.2 GHz the loop locks in band 0
outpath  the bench is not written yet

logic_miss_gain_sweep  one point trims 5.9 % low
"""


def test_reads_only_its_prefix():
    assert listed_misses(PENDING, "logic_miss_") == {
        "cal_fail_rail": "at 2.2 GHz the loop locks in band 0",
        "gain_sweep": "one point trims 5.9 % low"}
    assert listed_misses(PENDING, "other_miss_") == {}


def test_a_miss_needs_a_reason():
    with pytest.raises(ValueError, match="reason"):
        listed_misses("logic_miss_cal_fail_rail\n", "logic_miss_")
    with pytest.raises(ValueError, match="reason"):
        listed_misses("logic_miss_cal_fail_rail  locks\n", "logic_miss_")
    with pytest.raises(ValueError, match="name"):
        listed_misses("logic_miss_  a reason of words\n", "logic_miss_")


def test_twice_is_an_error():
    with pytest.raises(ValueError, match="twice"):
        listed_misses(PENDING + "logic_miss_gain_sweep  again with a reason\n", "logic_miss_")
