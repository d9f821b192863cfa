import pytest

from measure.closed_loop import largest, parse_result
from measure.core import MeasureError

LINE = "settled vdda_v = 3.1000 i_load_ua = 38.023983 flag_out = 0 steps = 3"


def test_result_line():
    result = parse_result("VCD info\n" + LINE + "\nclosed_loop_tb.sv:99: $finish called\n")
    assert result == {"vdda_v": 3.1, "i_load_ua": pytest.approx(38.023983), "flag_out": 0, "steps": 3}


def test_missing_result_fails():
    with pytest.raises(MeasureError):
        parse_result("closed_loop_tb.sv:99: $finish called\n")


def test_garbled_result_fails():
    with pytest.raises(MeasureError):
        parse_result(LINE.replace("38.023983", "38.02x3"))


def test_two_results_fail():
    with pytest.raises(MeasureError):
        parse_result(LINE + "\n" + LINE)


def test_largest_load_known_edge():
    # a current that falls below 97% of 40 uA past 70 kOhm
    edge = largest(lambda load: (40.0 if load <= 70e3 else 30.0) >= 0.97 * 40.0, 10e3, 200e3)
    assert edge == pytest.approx(70e3, abs=20.0)


def test_largest_needs_a_bracket():
    with pytest.raises(MeasureError):
        largest(lambda load: True, 10e3, 200e3)
    with pytest.raises(MeasureError):
        largest(lambda load: False, 10e3, 200e3)
