import numpy as np
import pytest

from datasheet import draw
from measure.core import MeasureError, load


def staircase(levels):
    # the compliance deck's load staircase, each step held STAIR_HOLD from STAIR_START
    time = np.arange(0, draw.STAIR_START + draw.STAIR_HOLD * (len(levels) + 1), 10e-9)
    step = np.clip(np.floor((time - draw.STAIR_START) / draw.STAIR_HOLD) + 1, 0, len(levels) - 1).astype(int)
    current = np.array(levels)[step]
    return {"time": time, "iload": current, "vload": current * 20e3}


def test_stair_levels_read_each_step():
    levels = [40e-6 - 0.1e-6 * k for k in range(draw.STAIR_STEPS + 1)]
    _, voltage, current = draw.stair_levels(staircase(levels))
    assert current == pytest.approx(np.array(levels) * 1e6)
    assert voltage == pytest.approx(np.array(levels) * 20e3)


def test_knee_voltage_at_known_crossing():
    # flat 40 uA to 2 V, then falling 10 uA per volt: 1% below is 0.4 uA, 40 mV past 2 V
    voltage = np.linspace(0, 3, 301)
    current = np.where(voltage < 2.0, 40.0, 40.0 - 10.0 * (voltage - 2.0))
    assert draw.knee_voltage(voltage, current, 40.0) == pytest.approx(2.04, abs=1e-6)


def test_knee_voltage_needs_a_knee():
    voltage = np.linspace(0, 3, 31)
    assert draw.knee_voltage(voltage, np.full_like(voltage, 40.0), 40.0) is None


def test_truncated_curve_file_fails(tmp_path):
    path = tmp_path / "code_sweep.dat"
    path.write_text("code iout_ua\n0 19.7\n1 21.7\n2 23\n3\n")
    with pytest.raises(MeasureError):
        load(str(path), ["iout_ua"], scale="code")


def test_points_read_a_sweep_of_operating_points(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ntemp_point 27 40.0\ntemp_point -20 39.5\ntemp_point 85 39.0\nsupply_point 3.3 40.0\n")
    wave = draw.points(str(log), "temp_point", "temp-sweep")
    assert list(wave["temp-sweep"]) == [-20.0, 27.0, 85.0]
    assert list(wave["iout_ua"]) == [39.5, 40.0, 39.0]


def test_points_need_three_points(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("supply_point 3.3 40.0\n")
    with pytest.raises(MeasureError):
        draw.points(str(log), "supply_point", "v-sweep")
