"""Whole-macro figures from one biphasic pulse: phase currents, charge, power, flag."""

import os

import numpy as np

from measure.core import (MeasureError, crossing, integral, load, main_wrapper, report,
                          rising_edges, run_folder, window_mean, worst_departure)

PROGRAMMED = 40e-6
TAIL = 2e-6


def phase_window(time, pin, name):
    """Start and end of the first high interval of a phase pin."""
    level = 0.5 * float(np.max(pin))
    start = crossing(time, pin, level, "rise")
    if start is None:
        raise MeasureError(f"phase {name} never starts")
    stop = crossing(time, pin, level, "fall", after=start)
    if stop is None:
        raise MeasureError(f"phase {name} never ends")
    return start, stop


def middle(start, stop):
    """The middle 80% of a phase, clear of the switching edges."""
    span = stop - start
    return start + 0.1 * span, stop - 0.1 * span


def measure(wave):
    time = wave["time"]
    a_start, a_stop = phase_window(time, wave["phase_a"], "A")
    b_start, b_stop = phase_window(time, wave["phase_b"], "B")
    if b_start < a_stop:
        raise MeasureError("phase B starts before phase A ends")

    # load current is positive from e1 to e2, so phase B drives it negative
    current_a = window_mean(time, wave["iload"], *middle(a_start, a_stop))
    current_b = -window_mean(time, wave["iload"], *middle(b_start, b_stop))

    charge_a = integral(time, np.clip(wave["iload"], 0, None), a_start, min(a_stop + TAIL, b_start))
    charge_b = integral(time, np.clip(-wave["iload"], 0, None), b_start, min(b_stop + TAIL, time[-1]))
    if charge_a <= 0:
        raise MeasureError("no charge in phase A")

    drawn = wave["vdda"] * (wave["idd"] - np.abs(wave["iload"]))
    power = window_mean(time, drawn, *middle(a_start, a_stop))

    logic_level = 0.5 * float(np.max(wave["phase_a"]))
    pulses = (rising_edges(time, wave["flag"], logic_level, a_start, a_stop)
              + rising_edges(time, wave["flag"], logic_level, b_start, b_stop))
    ready = crossing(time, wave["ready"], logic_level, "rise")
    if ready is None:
        raise MeasureError("ready never rises")

    return {
        "phase_a_ua": current_a * 1e6,
        "phase_b_ua": current_b * 1e6,
        "phase_error_pct": worst_departure([current_a, current_b], PROGRAMMED),
        "charge_mismatch_pct": abs(charge_a - charge_b) / charge_a * 100.0,
        "active_uw": power * 1e6,
        "flag_pulses": pulses,
        "ready_us": ready * 1e6,
    }


def main(argv):
    folder = run_folder(argv)
    wave = load(os.path.join(folder, "macro.dat"),
                ["vdda", "idd", "iload", "flag", "ready", "phase_a", "phase_b"])
    for name, value in measure(wave).items():
        report(name, value)


if __name__ == "__main__":
    main_wrapper(main)
