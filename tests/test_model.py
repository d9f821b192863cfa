import math
import os
import subprocess

import numpy as np
import pytest

from measure import core, model, therapy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


# block runs and the fit

def test_wake_fit_recovers_delay_and_time_constant():
    wave = core.load(case("model_wake.dat"), ["pd", "current"])
    delay, tau = model.wake_fit(wave["time"], wave["pd"], wave["current"])
    assert delay == pytest.approx(1.5e-6, abs=10e-9)
    assert tau == pytest.approx(300e-9, rel=0.02)


def test_wake_fit_needs_pd_to_fall():
    wave = core.load(case("model_wake.dat"), ["pd", "current"])
    with pytest.raises(core.MeasureError):
        model.wake_fit(wave["time"], wave["pd"][::-1].copy(), wave["current"])


def test_knee_fit_recovers_conductance_and_headroom():
    wave = core.load(case("model_knee.dat"), ["load", "v(out)", "current"], scale="v-sweep")
    conductance, knee = model.knee_fit(wave["load"], wave["v(out)"], wave["current"], 3.3)
    assert conductance == pytest.approx(2e-5, rel=0.01)
    assert knee == pytest.approx(0.35, rel=0.01)


def test_knee_fit_fails_short_of_the_knee():
    wave = core.load(case("model_knee.dat"), ["load", "v(out)", "current"], scale="v-sweep")
    straight = wave["load"] < 2.0
    with pytest.raises(core.MeasureError):
        model.knee_fit(wave["load"][straight], wave["v(out)"][straight], wave["current"][straight], 3.3)


def test_ramp_part_keeps_the_rows_from_the_ramp_on():
    wave = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6]), "load": np.array([0.0, 0.0, 0.0, 0.5, 1.0])}
    part = model.ramp_part(wave, 2e-6)
    assert list(part["time"]) == [2e-6, 3e-6, 4e-6]
    assert list(part["load"]) == [0.0, 0.5, 1.0]


def test_ramp_part_needs_rows_after_the_start():
    wave = {"time": np.array([0.0, 1e-6, 2e-6]), "load": np.array([0.0, 0.0, 0.0])}
    with pytest.raises(core.MeasureError):
        model.ramp_part(wave, 1.5e-6)


def test_knee_case_is_a_dc_sweep():
    with pytest.raises(core.MeasureError):
        core.load(case("model_knee.dat"), ["current"])


def test_fits_and_trip_ratio():
    fits = model.parse_fits(read_case("model_blocks.log"))
    assert fits["current15"] == pytest.approx(5e-5)
    wake = core.load(case("model_wake.dat"), ["pd", "current"])
    knee = core.load(case("model_knee.dat"), ["load", "v(out)", "current"], scale="v-sweep")
    values = model.parameters(fits, knee, wake, 3.3, 27.0)
    # replica over sense is 0.90 at code 15 and 0.92 at code 0
    assert values["trip_ratio"] == pytest.approx(0.91, abs=1e-9)
    assert values["current_code15_ua"] == pytest.approx(50.0)
    assert values["current_code0_ua"] == pytest.approx(20.0)
    assert values["path_ohm"] == pytest.approx(5000.0)
    assert values["reference_middle_high_ua"] == pytest.approx(5.01)


def test_truncated_block_log_fails():
    with pytest.raises(core.MeasureError, match="reference"):
        model.parse_fits(read_case("model_blocks_truncated.log"))


def test_printed_figure_must_be_a_number():
    assert model.printed("iout_ua = 39.5\n", "iout_ua") == 39.5
    with pytest.raises(core.MeasureError):
        model.printed("iout_ua = nan-ish\n", "iout_ua")
    with pytest.raises(core.MeasureError):
        model.printed("nothing here\n", "iout_ua")


def test_guard_time_in_microseconds():
    text = "phase_ua = 39.45\nguard_time_ms = 2.012\nguard_current_na = 8.4e-12\n"
    assert model.guard_time_us(text) == pytest.approx(2012.0)


def test_guard_that_never_acted_fails():
    # the run's length and the phase current, as the bench prints them when the phase never ends
    text = "guard_time_ms = 4.978\nguard_current_na = 39452.4\n"
    with pytest.raises(core.MeasureError, match="never ended"):
        model.guard_time_us(text)


@pytest.mark.parametrize("text", ["guard_time_ms = 2.012\n", "guard_time_ms = 2.0.1\nguard_current_na = 0\n",
                                  "guard_time_ms = -2.012\nguard_current_na = 0\n"])
def test_guard_run_cut_short_or_garbled_fails(text):
    with pytest.raises(core.MeasureError):
        model.guard_time_us(text)


@pytest.mark.parametrize("model_ua, transistor_ua, expected", [(41.0, 40.0, 2.5), (39.0, 40.0, 2.5), (80.0, 40.0, 100.0)])
def test_error_is_relative_to_the_transistors(model_ua, transistor_ua, expected):
    assert model.error_pct(model_ua, transistor_ua) == pytest.approx(expected)


# the model itself, in Icarus

def run_model(tmp_path, bench, *plusargs):
    binary = str(tmp_path / "model.vvp")
    sources = [os.path.join(ROOT, "model", "gopstimbias_model.sv"), os.path.join(ROOT, "tests", bench)]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={case('model_params.txt')}"] + list(plusargs),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def test_model_current_at_code_10(tmp_path):
    binary = str(tmp_path / "agreement.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("gopstimbias_model.sv", "agreement_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={case('model_params.txt')}", "+vdda=3.3",
                             "+temp=85"], capture_output=True, text=True, timeout=60)
    assert model.printed(result.stdout, "model_current_ua") == pytest.approx(40.0, abs=1e-3)


def test_model_wakes_with_its_delay_and_time_constant(tmp_path):
    figures = run_model(tmp_path, "model_trip_tb.sv")
    # 1 us delay, then 200 ns to the time constant: 63% of 40 uA
    assert figures["wake_at_tau_ua"] == pytest.approx(40.0 * (1 - math.exp(-1)), rel=0.02)
    assert figures["wake_before_delay_ua"] == 0.0


def test_model_trips_at_its_ratio(tmp_path):
    figures = run_model(tmp_path, "model_trip_tb.sv")
    # the flag rises at the first decision with the current below 91% of 40 uA, and the
    # load steps 100 Ohm a decision, which moves the current by about 0.1%
    assert 90.5 < figures["trip_pct"] <= 91.0
    assert figures["clear_pct"] > 91.0


def test_model_guard_idles_the_bridge_until_the_requests_fall(tmp_path):
    figures = run_model(tmp_path, "model_trip_tb.sv")
    # 2 ms of phase A with 50 us of power-down in it, which holds the timer
    assert figures["power_down_phase_on"] == 0
    assert figures["guard_us"] == pytest.approx(2000.0, abs=1e-3)
    assert figures["guarded_load_ua"] == 0.0
    assert figures["guarded_return_ua"] == pytest.approx(40.0, abs=1e-3)
    assert figures["guarded_later_phase_on"] == 0
    assert figures["released_phase_on"] == 1
    assert figures["released_load_ua"] == pytest.approx(-40.0, abs=1e-3)


def test_model_refuses_a_short_parameter_file(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(read_case("model_params.txt").splitlines(keepends=True)[:-1]))
    binary = str(tmp_path / "agreement.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("gopstimbias_model.sv", "agreement_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={short}", "+vdda=3.3", "+temp=27"],
                            capture_output=True, text=True, timeout=60)
    assert "model_current_ua" not in result.stdout


# therapy train

@pytest.mark.parametrize("name", ["therapy_anodic_high.txt", "therapy_cathodic_high.txt"])
def test_therapy_charges_and_mismatch(name):
    wave = core.load(case(name), ["i_load_ua", "flag_out", "ready"])
    anodic, cathodic = therapy.phase_charges(wave)
    assert len(anodic) == 2
    assert sorted([anodic[0], cathodic[0]]) == pytest.approx([19.8, 20.0])
    # 0.2 nC of 20 or of 19.8 nC
    expected = 0.2 / anodic[0] * 100
    assert therapy.mismatch_pct(anodic, cathodic) == pytest.approx(expected)


def test_therapy_counts_flags_only_while_ready():
    wave = core.load(case("therapy_anodic_high.txt"), ["i_load_ua", "flag_out", "ready"])
    assert therapy.flag_events(wave) == 1


def test_therapy_truncated_record_fails():
    with pytest.raises(core.MeasureError):
        core.load(case("therapy_truncated.txt"), ["i_load_ua", "flag_out", "ready"])


def test_therapy_record_ending_in_a_phase_fails():
    wave = core.load(case("therapy_anodic_high.txt"), ["i_load_ua", "flag_out", "ready"])
    cut = {key: values[:12] for key, values in wave.items()}
    with pytest.raises(core.MeasureError):
        therapy.phase_charges(cut)
