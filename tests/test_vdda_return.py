import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import core, vdda_return

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run_cli(folder):
    return subprocess.run([sys.executable, "-m", "measure.vdda_return", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def run_case(folder, name):
    shutil.copy(case(name), os.path.join(folder, "vdda_return.dat"))
    return run_cli(folder)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def band_exit(centre, half_width, height):
    # instant at which a triangle of the given height above 40 uA falls back into the 2% band
    return centre + half_width * (1 - 0.02 * 40e-6 / height)


# supply back at 60 us less 0.1% of the 10 us ramp
BACK = 59.99e-6


@pytest.mark.parametrize("name, early, late", [("vdda_return_early_worse.dat", 0.7, 0.3),
                                               ("vdda_return_late_worse.dat", 0.3, 0.7)])
def test_vdda_return_worst_overshoot_in_both_orders(tmp_path, name, early, late):
    # two triangles above 40 uA, at 58 us (half-width 0.2 us) and at 60.5 us (half-width 0.4 us);
    # the spike of twice the current on the collapse is not part of the return
    result = run_case(tmp_path, name)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settled_ua"] == pytest.approx(40.0, abs=0.01)
    assert values["peak_ratio"] == pytest.approx(1.7, abs=0.001)
    assert values["peak_ua"] == pytest.approx(68.0, abs=0.05)
    charge = (early * 40e-6 * 0.2e-6 + late * 40e-6 * 0.4e-6) * 1e12
    assert values["excess_charge_pc"] == pytest.approx(charge, abs=0.02)
    expected = (band_exit(60.5e-6, 0.4e-6, late * 40e-6) - BACK) * 1e6
    assert values["return_us"] == pytest.approx(expected, abs=0.005)
    assert values["vbp_dip_mv"] == pytest.approx(80.0, abs=0.1)
    assert values["iref_rise_mv"] == pytest.approx(180.0, abs=0.1)


def test_vdda_return_places_the_supply_edges():
    wave = core.load(case("vdda_return_late_worse.dat"), ["vdda"])
    falls, rises, back = vdda_return.supply_edges(wave["time"], wave["vdda"])
    assert falls == pytest.approx(20.01e-6, abs=1e-9)
    assert rises == pytest.approx(50.01e-6, abs=1e-9)
    assert back == pytest.approx(BACK, abs=1e-9)


def test_vdda_return_is_the_rest_of_the_record_when_never_back():
    # the current comes back 10% high and stays there
    wave = core.load(case("vdda_return_early_worse.dat"), ["vdda", "iload", "vbp", "iref"])
    wave["iload"] = np.where(wave["time"] > 57.5e-6, 1.1 * 40e-6, wave["iload"])
    values = vdda_return.surge(wave)
    assert values["return_us"] == pytest.approx((70e-6 - BACK) * 1e6, abs=1e-6)


def test_vdda_return_refuses_a_supply_that_does_not_collapse():
    wave = core.load(case("vdda_return_early_worse.dat"), ["vdda", "iload", "vbp", "iref"])
    dipped = wave["time"] > 20e-6
    wave["vdda"] = np.where(dipped, np.maximum(wave["vdda"], 0.5), wave["vdda"])
    with pytest.raises(core.MeasureError, match="falls only to"):
        vdda_return.surge(wave)


@pytest.mark.parametrize("name, message", [("vdda_return_truncated.dat", "fields, expected"),
                                           ("vdda_return_garbled.dat", "not a number")])
def test_vdda_return_damaged_file_fails(tmp_path, name, message):
    result = run_case(tmp_path, name)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_vdda_return_missing_file_fails(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout
