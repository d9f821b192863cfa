import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import core, macro, startup, stress, supply_step, trip, vdda_return, wakeup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run_cli(module, folder):
    return subprocess.run([sys.executable, "-m", module, folder], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def copy_as(folder, source, target):
    shutil.copy(case(source), os.path.join(folder, target))
    return str(folder)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# settling

def test_wakeup_settles_at_known_time():
    # 50 mV step error decays with tau 2 us into a 4 mV band
    assert wakeup.wake_settle_us(case("wakeup.dat")) == pytest.approx(2 * math.log(50 / 4), abs=0.01)


@pytest.mark.parametrize("name", ["startup_fast.dat", "startup_slow.dat"])
def test_startup_timed_from_supply_reaching_2v8(name):
    assert startup.ramp_settle_us(case(name)) == pytest.approx(math.log(50), abs=0.01)


@pytest.mark.parametrize("name", ["startup_fast.dat", "startup_slow.dat"])
def test_startup_final_current(name):
    # 5 uA reached with tau = 1 us, read over the last 2 us of the record
    assert startup.final_ua(case(name)) == pytest.approx(5.0, rel=1e-6)


def test_settle_is_zero_when_already_inside_band():
    time = np.linspace(0, 10e-6, 101)
    assert core.settle_time(time, np.full_like(time, 1.0), 2e-6) == 0.0


def test_settle_refuses_a_signal_still_moving_at_the_end():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(core.MeasureError, match="still outside"):
        core.settle_time(time, time * 1e6, 1e-6, final_window=0.5e-6)


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 4, 5)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert core.crossing(time, values, 0.5, "rise") == pytest.approx(0.5)
    assert core.crossing(time, values, 0.5, "fall") == pytest.approx(1.5)
    assert core.crossing(time, values, 0.5, "rise", after=1.2) == pytest.approx(2.5)


def test_rising_crossings_finds_every_rise_and_no_fall():
    time = np.linspace(0, 4, 5)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert core.rising_crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])


# trip

def test_trip_search_brackets_a_known_trip(tmp_path):
    # the comparator flags below 90.95% at code 10 and below 91.6% at code 0;
    # seven halving decisions from 91% bracket each within 0.125%, and the
    # inputs cross at 200/220 = 90.909% and at 91.5%
    values = figures(run_cli("measure.trip", copy_as(tmp_path, "trip.dat", "trip.dat")).stdout)
    assert values["decisions"] == 7
    assert values["bracket_pct"] == pytest.approx(0.125, abs=1e-6)
    assert abs(values["trip_pct"] - 90.95) <= 0.5 * values["bracket_pct"]
    assert values["iref_ua"] == pytest.approx(44.0, rel=1e-6)
    assert values["itrip_ua"] == pytest.approx(0.44 * values["trip_pct"], rel=1e-6)
    assert values["dc_trip_pct"] == pytest.approx(100 * 200 / 220, abs=1e-3)


def test_trip_second_search_at_code_0(tmp_path):
    values = figures(run_cli("measure.trip", copy_as(tmp_path, "trip.dat", "trip.dat")).stdout)
    assert values["code0_decisions"] == 7
    assert values["code0_bracket_pct"] == pytest.approx(0.125, abs=1e-6)
    assert abs(values["code0_trip_pct"] - 91.6) <= 0.5 * values["code0_bracket_pct"]
    assert values["code0_iref_ua"] == pytest.approx(21.0, rel=1e-6)
    assert values["code0_itrip_ua"] == pytest.approx(0.21 * values["code0_trip_pct"], rel=1e-5)
    assert values["code0_dc_trip_pct"] == pytest.approx(91.5, abs=1e-3)
    assert values["code0_dc_gap_pct"] == pytest.approx(abs(values["code0_trip_pct"] - 91.5), abs=1e-3)


def test_trip_dc_crossing_leaves_out_the_kicks(tmp_path):
    # a 20 mV, 30 ns kick after every edge; the held window before each edge
    # leaves it out, and the same decisions give the same trip
    values = figures(run_cli("measure.trip", copy_as(tmp_path, "trip_kicked.dat", "trip.dat")).stdout)
    assert values["dc_trip_pct"] == pytest.approx(100 * 200 / 220, abs=1e-3)
    assert abs(values["trip_pct"] - 90.95) <= 0.5 * values["bracket_pct"]
    assert values["code0_dc_trip_pct"] == pytest.approx(91.5, abs=1e-3)
    assert abs(values["code0_trip_pct"] - 91.6) <= 0.5 * values["code0_bracket_pct"]
    wave = core.load(case("trip_kicked.dat"), ["vsense"])
    assert np.min(wave["vsense"]) < 0.18


@pytest.mark.parametrize("name, message", [
    ("trip_one_search.dat", "rises 1 times"),
    ("trip_swapped.dat", "second search ran at code 10"),
])
def test_trip_refuses_a_record_without_both_searches_in_order(tmp_path, name, message):
    # a record that ends after the code-10 search, and one with the code-0 search first
    result = run_cli("measure.trip", copy_as(tmp_path, name, "trip.dat"))
    assert result.returncode != 0
    assert message in result.stderr
    assert "trip_pct" not in result.stdout


def test_trip_refuses_a_code_change_inside_a_search():
    wave = core.load(case("trip.dat"), trip.NAMES)
    time = wave["time"]
    start, _ = trip.search_starts(time, wave["raising"])
    wave["code3"] = np.where(time > start + 1e-6, 0.0, wave["code3"])
    with pytest.raises(core.MeasureError, match="code changes"):
        trip.searches(wave)


def test_trip_refuses_a_flag_that_never_cleared():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(core.MeasureError, match="already high"):
        trip.reference_current(time, np.full_like(time, 40e-6), np.full_like(time, 1.2), 10e-6, 0.6)


@pytest.mark.parametrize("highs, message", [
    ([False] * 8, "never rose"),
    ([True] * 8, "rose at every share"),
    ([False, False, True, True, True, True, True, True], "not monotonic"),
])
def test_trip_search_refuses_decisions_without_a_trip(highs, message):
    shares = np.array([91.0, 87.0, 89.0, 90.0, 90.5, 90.75, 90.875, 90.9375])
    with pytest.raises(core.MeasureError, match=message):
        trip.trip_share(shares, np.array(highs))


def test_trip_dc_crossing_is_carried_past_the_decisions():
    # the comparator's offset put every decision above the inputs' crossing
    shares = np.array([91.0, 95.0, 93.0, 92.0, 91.5, 91.75, 91.625, 91.5625])
    held = -1e-3 * (shares - 90.8)
    assert trip.dc_crossing(shares, held, 91.6) == pytest.approx(90.8, abs=1e-9)


def test_trip_refuses_a_record_without_enough_decisions(tmp_path):
    wave = core.load(case("trip.dat"), trip.NAMES)
    first, second = trip.search_starts(wave["time"], wave["raising"])
    edges = trip.decision_edges(wave["time"], wave["clock"], wave["searching"], first, second)
    assert len(edges) == 7
    with pytest.raises(core.MeasureError, match="only 3 decisions"):
        trip.decisions(wave["time"], wave["iload"], wave["flag"], wave["vreplica"] - wave["vsense"],
                       edges[:3], 44e-6, 0.6)


# macro

@pytest.mark.parametrize("name, pulses, mismatch", [
    ("macro_a_high.dat", 0, 100 * 3.6 / 42),
    ("macro_b_high.dat", 1, 100 * 3.6 / 38.4),
])
def test_macro_worst_phase_in_both_orders(name, pulses, mismatch):
    wave = core.load(case(name), ["vdda", "idd", "iload", "flag", "ready", "phase_a", "phase_b"])
    result = macro.measure(wave)
    assert result["phase_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["charge_mismatch_pct"] == pytest.approx(mismatch, abs=0.05)
    assert result["active_uw"] == pytest.approx(99.0, abs=0.1)
    assert result["flag_pulses"] == pulses
    assert result["ready_us"] == pytest.approx(34.95, abs=0.06)


def test_worst_departure_in_both_orders():
    assert core.worst_departure([42, 39], 40) == pytest.approx(5.0)
    assert core.worst_departure([39, 42], 40) == pytest.approx(5.0)
    assert core.worst_departure([37, 41], 40) == pytest.approx(7.5)
    assert core.worst_departure([41, 37], 40) == pytest.approx(7.5)


# damaged inputs

@pytest.mark.parametrize("module, name, record, message", [
    ("measure.trip", "trip_truncated.dat", "trip.dat", "fields, expected"),
    ("measure.trip", "trip_garbled.dat", "trip.dat", "not a number"),
    ("measure.vdda_return", "vdda_return_truncated.dat", "vdda_return.dat", "fields, expected"),
    ("measure.vdda_return", "vdda_return_garbled.dat", "vdda_return.dat", "not a number"),
])
def test_damaged_file_fails_with_message(tmp_path, module, name, record, message):
    result = run_cli(module, copy_as(tmp_path, name, record))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("module", ["measure.wakeup", "measure.vdda_return"])
def test_missing_file_fails(tmp_path, module):
    result = run_cli(module, str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_missing_column_fails():
    with pytest.raises(core.MeasureError, match="no column vret"):
        core.load(case("trip.dat"), ["vret"])


# device stress

def test_stress_finds_worst_device_for_each_voltage():
    worst = stress.worst_stress(case("stress_listing.txt"), case("stress_waves.txt"))
    assert worst["vgs"] == (pytest.approx(3.6), "n.x1.xn.nsg13_hv_nmos")
    assert worst["vds"] == (pytest.approx(3.6), "n.x1.xp.nsg13_hv_pmos")
    assert worst["vgd"][0] == pytest.approx(3.6)


def test_stress_refuses_a_short_raw_file(tmp_path):
    lines = open(case("stress_waves.txt")).read().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(core.MeasureError, match="values, expected"):
        stress.worst_stress(case("stress_listing.txt"), str(tmp_path / "short.txt"))


# supply step

@pytest.mark.parametrize("name", ["supply_step_down_worse.dat", "supply_step_up_worse.dat"])
def test_supply_step_worst_edge_in_both_orders(tmp_path, name):
    # 8% on one edge and 4% on the other, each decaying with tau = 1 us
    values = figures(run_cli("measure.supply_step", copy_as(tmp_path, name, "supply_step.dat")).stdout)
    assert values["departure_pct"] == pytest.approx(8.0, abs=0.05)
    assert values["recovery_us"] == pytest.approx(math.log(8), abs=0.02)


def test_supply_step_finds_both_edges():
    wave = core.load(case("supply_step_up_worse.dat"), ["vdda", "iload"])
    starts = supply_step.edges(wave["time"], wave["vdda"], 3e-6)
    assert starts == [pytest.approx(20e-6, abs=10e-9), pytest.approx(30e-6, abs=10e-9)]
    results = supply_step.step_response(wave["time"], wave["iload"], starts)
    assert results[0][0] == pytest.approx(4.0, abs=0.05)
    assert results[1][0] == pytest.approx(8.0, abs=0.05)


def test_supply_step_recovery_is_the_whole_interval_when_never_back():
    # the current leaves by 20% after the first edge and drifts back too slowly
    time = np.linspace(0, 40e-6, 4001)
    starts = [20e-6, 30e-6]
    current = np.full_like(time, 40e-6)
    after = (time > 20e-6) & (time < 30e-6)
    current[after] *= 0.8 + 0.1 * (time[after] - 20e-6) / 10e-6
    results = supply_step.step_response(time, current, starts)
    assert results[0][0] == pytest.approx(20.0, abs=0.05)
    assert results[0][1] == pytest.approx(10e-6)


def test_supply_step_refuses_a_steady_supply():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(core.MeasureError, match="moves by only"):
        supply_step.edges(time, np.full_like(time, 3.3), 3e-6)


def test_supply_step_truncated_file_fails(tmp_path):
    result = run_cli("measure.supply_step", copy_as(tmp_path, "supply_step_truncated.dat", "supply_step.dat"))
    assert result.returncode != 0
    assert "fields, expected" in result.stderr
    assert "departure_pct" not in result.stdout


# VDDA collapse and return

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
    result = run_cli("measure.vdda_return", copy_as(tmp_path, name, "vdda_return.dat"))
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
