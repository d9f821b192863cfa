"""Model bench: block runs at the corner, the model's parameters, and the model against the macro."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.core import MeasureError, crossing, load, main_wrapper, report, settle_time, window_mean

BLOCKS_DECK = "benches/model_blocks.sp"
MACRO_DECK = "benches/output.sp"
GUARD_DECK = "benches/guard.sp"
MODEL_SOURCES = ["model/gopstimbias_model.sv", "model/agreement_tb.sv"]

REFERENCE_RUNS = [f"{temp}_{supply}" for temp in ("cold", "middle", "hot") for supply in ("low", "high")]
FITS = ["current15", "out15", "sense15", "replica15", "current0", "out0", "sense0", "replica0"] + [
    f"reference_{run}" for run in REFERENCE_RUNS]
LINE_HEADROOM = 1.0
KNEE_DROP = 0.01
WAKE_BAND = 0.02
GUARD_OFF_NA = 1.0
KNEE_START = 14e-6  # the block deck's knee_at, where the load voltage ramp leaves the short


def parse_fits(text):
    """The 'fit NAME = VALUE' lines of the block run, every one of FITS present and finite."""
    found = {}
    for match in re.finditer(r"^fit (\w+) = (\S*)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"fit {match.group(1)}: not a number '{match.group(2)}'") from None
    missing = [name for name in FITS if name not in found]
    if missing:
        raise MeasureError(f"block run printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasureError("a fit is not finite")
    return found


def printed(text, name):
    """The last 'name = value' line of a run's output."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not values:
        raise MeasureError(f"the run printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasureError(f"{name}: not a number '{values[-1]}'") from None


def guard_time_us(text):
    """The guard bench's guard time in us, from a run in which the guard ended the phase."""
    time_ms = printed(text, "guard_time_ms")
    current_na = printed(text, "guard_current_na")
    if not (math.isfinite(time_ms) and time_ms > 0):
        raise MeasureError(f"guard time {time_ms} ms is not a time")
    if not (math.isfinite(current_na) and abs(current_na) < GUARD_OFF_NA):
        raise MeasureError(f"the guard left {current_na} nA in the electrodes, so it never ended the phase")
    return time_ms * 1e3


def wake_fit(time, pd, current):
    """Delay and time constant of a first-order step through the 50% and 98% points after pd falls."""
    release = crossing(time, pd, 0.5 * float(np.max(pd)), "fall")
    if release is None:
        raise MeasureError("pd never falls")
    final = window_mean(time, current, time[-1] - 2e-6, time[-1])
    if final <= 0:
        raise MeasureError("no current after the release")
    half = crossing(time, current, 0.5 * final, "rise", after=release)
    if half is None:
        raise MeasureError("the current never reaches half its final value")
    settled = release + settle_time(time, current, release, WAKE_BAND)
    tau = (settled - half) / math.log(0.5 / WAKE_BAND)
    if tau <= 0:
        raise MeasureError("the current settles before it reaches half its final value")
    delay = half - release - tau * math.log(2.0)
    return delay, tau


def knee_fit(load_v, out, current, vdda):
    """Output conductance per volt from the straight part, and the saturation headroom of the knee.

    The model cuts the current by x(2 - x) below the headroom, x being the headroom's share of it,
    so the point where the current has fallen KNEE_DROP below the line sits at (1 - sqrt(KNEE_DROP))
    of the saturation headroom.
    """
    if abs(load_v[0]) > 1e-6:
        raise MeasureError("the load sweep does not start at a short")
    headroom = vdda - out
    straight = headroom >= LINE_HEADROOM
    if np.count_nonzero(straight) < 3:
        raise MeasureError("fewer than three points on the straight part")
    slope = np.polyfit(out[straight], current[straight], 1)[0]
    conductance = -slope / current[0]
    line = current[0] * (1.0 - conductance * (out - out[0]))
    short = current < (1.0 - KNEE_DROP) * line
    if not np.any(short):
        raise MeasureError("the sweep never reaches the knee")
    index = int(np.argmax(short))
    if index == 0:
        raise MeasureError("the current is below its line at the short")
    shortfall = current / line - (1.0 - KNEE_DROP)
    h0, h1 = headroom[index - 1], headroom[index]
    s0, s1 = shortfall[index - 1], shortfall[index]
    knee = h0 + (h1 - h0) * s0 / (s0 - s1)
    return conductance, knee / (1.0 - math.sqrt(KNEE_DROP))


def ramp_part(wave, start):
    """The rows of a transient record from start on, where the load voltage ramp runs."""
    rows = wave["time"] >= start
    if np.count_nonzero(rows) < 3:
        raise MeasureError(f"the record has fewer than three rows after {start} s")
    return {name: values[rows] for name, values in wave.items()}


def parameters(fits, knee_wave, wake_wave, vdd, temp):
    conductance, knee = knee_fit(knee_wave["load"], knee_wave["v(out)"], knee_wave["current"], vdd)
    delay, tau = wake_fit(wake_wave["time"], wake_wave["pd"], wake_wave["current"])
    ratios = [fits["replica15"] / fits["sense15"], fits["replica0"] / fits["sense0"]]
    return {
        "corner_vdd": vdd,
        "corner_temp": temp,
        "current_code0_ua": fits["current0"] * 1e6,
        "current_code15_ua": fits["current15"] * 1e6,
        "out_short_v": fits["out15"],
        "path_ohm": fits["out15"] / fits["current15"],
        "conductance_per_v": conductance,
        "knee_headroom_v": knee,
        **{f"reference_{run}_ua": fits[f"reference_{run}"] * 1e6 for run in REFERENCE_RUNS},
        "wake_delay_ns": delay * 1e9,
        "wake_tau_ns": tau * 1e9,
        "trip_ratio": float(np.mean(ratios)),
    }


def write_parameters(path, values, source):
    with open(path, "w") as handle:
        handle.write(f"# {source}\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


def error_pct(model_ua, transistor_ua):
    if transistor_ua <= 0:
        raise MeasureError("the transistors deliver no current")
    return abs(model_ua - transistor_ua) / transistor_ua * 100.0


# runs

def deck(title_deck, header, netlist, root):
    """A signoff-style deck: the bench's title line, the corner's models and cells, the bench."""
    with open(title_deck) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed with status {result.returncode}, see {log_name}")
    return result.stdout


def spice(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    output = run(["ngspice", "-b", path], folder, f"{name}.log")
    if re.search(r"^(Error|doAnalyses:)|simulation\(s\) aborted", output, re.M):
        raise MeasureError(f"ngspice reported an error in {name}.log")
    return output


def main(argv):
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # block runs and the fit
    fits = parse_fits(spice(folder, "blocks", deck(BLOCKS_DECK, header, netlist, root)))
    knee_wave = ramp_part(load(os.path.join(folder, "knee.dat"), ["load", "v(out)", "current"]), KNEE_START)
    wake_wave = load(os.path.join(folder, "wake.dat"), ["pd", "current"])
    values = parameters(fits, knee_wave, wake_wave, vdd, temp)

    # The guard runs on the whole macro with its clock stopped, since runs of the blocks
    # alone stalled the solver in the reference's HBTs at the slow and fast corners.
    values["guard_time_us"] = guard_time_us(spice(folder, "guard", deck(GUARD_DECK, header, netlist, root)))
    params = os.path.join(folder, "model_params.txt")
    write_parameters(params, values, f"written by measure/model.py from block runs at the {corner} corner")

    # the macro on transistors and the model at the same point
    transistor_ua = printed(spice(folder, "macro", deck(MACRO_DECK, header, netlist, root)), "iout_ua")
    binary = os.path.join(folder, "agreement.vvp")
    run(["iverilog", "-g2012", "-o", binary] + [os.path.join(root, source) for source in MODEL_SOURCES],
        folder, "iverilog.log")
    output = run(["vvp", "-n", binary, f"+model_params={params}", f"+vdda={vdd}", f"+temp={temp}"],
                 folder, "model.log")
    model_ua = printed(output, "model_current_ua")

    report("error_pct", error_pct(model_ua, transistor_ua))
    report("model_ua", model_ua)
    report("transistor_ua", transistor_ua)
    report("wake_tau_us", values["wake_tau_ns"] * 1e-3)
    report("knee_headroom_v", values["knee_headroom_v"])
    report("trip_ratio_pct", values["trip_ratio"] * 100.0)
    report("guard_time_us", values["guard_time_us"])


if __name__ == "__main__":
    main_wrapper(main)
