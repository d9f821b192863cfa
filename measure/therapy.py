"""Therapy train on the model: the charge of each phase, their mismatch, flag events and a plot."""

import os
import subprocess
import sys
import time

import numpy as np

from measure.core import MeasureError, load, main_wrapper, report

SOURCES = ["rtl/sequencer.sv", "model/gopstimbias_model.sv", "model/therapy_tb.sv"]
PARAMETERS = "model/params/typ.txt"
VDDA = 3.3
TEMP = 27.0
PHASE_LEVEL = 0.5


def phases(current_ua, sign):
    """First and last record index of every interval in which the current has the given sign."""
    inside = sign * current_ua > PHASE_LEVEL
    if inside[-1]:
        raise MeasureError("the record ends inside a phase")
    starts = np.nonzero(inside[1:] & ~inside[:-1])[0] + 1
    ends = np.nonzero(inside[:-1] & ~inside[1:])[0]
    return list(zip(starts, ends))


def charge_nc(wave, first, last):
    """Charge of the record's rows first to last in nC, exact for a stepwise current written as
    the old and the new value at each change."""
    current = wave["i_load_ua"][first:last + 1]
    time_s = wave["time"][first:last + 1]
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time_s)) * 1e3)


def phase_charges(wave):
    """Anodic and cathodic charge of each pulse in nC, paired in order."""
    current = wave["i_load_ua"]
    anodic = [charge_nc(wave, first, last) for first, last in phases(current, 1)]
    cathodic = [-charge_nc(wave, first, last) for first, last in phases(current, -1)]
    if not anodic:
        raise MeasureError("no phase in the record")
    if len(anodic) != len(cathodic):
        raise MeasureError(f"{len(anodic)} anodic and {len(cathodic)} cathodic phases")
    return np.array(anodic), np.array(cathodic)


def mismatch_pct(anodic, cathodic):
    """Largest difference of a pulse's two charges as a share of its anodic charge."""
    return float(np.max(np.abs(anodic - cathodic) / anodic) * 100.0)


def flag_events(wave):
    """Rising edges of the flag pin while ready is high."""
    ready = wave["ready"] > 0.5
    if not np.any(ready):
        raise MeasureError("ready never rises")
    flag = wave["flag_out"] > 0.5
    return int(np.count_nonzero(flag[1:] & ~flag[:-1] & ready[1:]))


def plot(wave, anodic, image_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, pulse) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=80)
    whole.plot(wave["time"] * 1e3, wave["i_load_ua"], color="tab:blue", linewidth=0.6)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("load current (uA)")
    whole.set_title(f"therapy train on the model, typ parameters: {len(anodic)} pulses, code 10, 20 kOhm",
                    fontsize=9)
    first = wave["time"] < wave["time"][np.argmax(wave["i_load_ua"] > PHASE_LEVEL)] + 2.5e-3
    pulse.plot(wave["time"][first] * 1e3, wave["i_load_ua"][first], color="tab:blue")
    pulse.set_xlabel("time (ms), first pulse")
    pulse.set_ylabel("load current (uA)")
    for axis in (whole, pulse):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: python3 -m measure.therapy WORK_FOLDER IMAGE")
    folder, image = argv[1], argv[2]
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "therapy.vvp")
    record = os.path.join(folder, "therapy.txt")
    if not os.path.isfile(PARAMETERS):
        raise MeasureError(f"no model parameters at {PARAMETERS}")

    subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", binary] + SOURCES, check=True)
    started = time.perf_counter()
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={PARAMETERS}", f"+record={record}",
                             f"+vdda={VDDA}", f"+temp={TEMP}"], capture_output=True, text=True)
    wall = time.perf_counter() - started
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout + result.stderr)
        raise MeasureError(f"the therapy run failed with status {result.returncode}")

    wave = load(record, ["i_load_ua", "flag_out", "ready"])
    anodic, cathodic = phase_charges(wave)
    print("pulse  anodic (nC)  cathodic (nC)")
    for number, (charge_a, charge_b) in enumerate(zip(anodic, cathodic), start=1):
        print(f"{number:5d}  {charge_a:11.4f}  {charge_b:13.4f}")
    plot(wave, anodic, image)

    report("pulses", len(anodic))
    report("charge_mismatch_pct", mismatch_pct(anodic, cathodic))
    report("flag_events", flag_events(wave))
    report("wall_s", wall)
    print(f"plot: {image}")


if __name__ == "__main__":
    main_wrapper(main)
