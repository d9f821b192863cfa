"""Load current through a step of the analog supply: departure and recovery."""

import os
import sys

import numpy as np

from measure.core import (MeasureError, NotSettled, crossing, load, main_wrapper, report, run_folder, settle_time,
                          window_mean)

SETTLED_WINDOW = 2e-6
RECOVERY_BAND = 0.01
SMALLEST_STEP = 0.1
EDGE_SHARE = 0.005


def edges(time, vdda, after):
    """Start times of the supply edges after the power-up ramp.

    The supply holds two levels. An edge starts where the supply leaves the
    level it held by 0.5% of the step, found backwards from its mid-level
    crossing.
    """
    late = time >= after
    low, high = float(np.min(vdda[late])), float(np.max(vdda[late]))
    step = high - low
    if step < SMALLEST_STEP:
        raise MeasureError(f"the supply moves by only {step * 1e3:.0f} mV")
    middle = 0.5 * (low + high)
    starts = []
    cursor = after
    rising = float(np.interp(after, time, vdda)) < middle
    while cursor < time[-1]:
        mid = crossing(time, vdda, middle, "rise" if rising else "fall", after=cursor)
        if mid is None:
            break
        held = low if rising else high
        leave = held + EDGE_SHARE * step if rising else held - EDGE_SHARE * step
        before = time <= mid
        outside = (vdda[before] >= leave) if rising else (vdda[before] <= leave)
        inside = np.nonzero(~outside)[0]
        starts.append(float(time[inside[-1]]) if len(inside) else float(time[0]))
        cursor = float(time[np.searchsorted(time, mid, side="right")]) if mid < time[-1] else time[-1]
        rising = not rising
    if not starts:
        raise MeasureError("no supply edge found")
    return starts


def step_response(time, current, starts):
    """Per edge: (departure in percent, recovery in s).

    The departure is the largest distance of the current from the value it
    had settled at before the edge, as a share of that value. The recovery
    is the time from the start of the edge until the current stays within 1%
    of the value it settles at before the next edge or the end of the record.
    A current that is still outside that band when the interval ends gets the
    whole interval as its recovery, a lower bound that is reported as such.
    """
    results = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else float(time[-1])
        if start - SETTLED_WINDOW < time[0]:
            raise MeasureError("the record starts too close to the first edge")
        settled = window_mean(time, current, start - SETTLED_WINDOW, start)
        if settled <= 0:
            raise MeasureError(f"the current before the edge at {start * 1e6:.2f} us is not positive")
        span = (time >= start) & (time < stop)
        departure = float(np.max(np.abs(current[span] - settled))) / settled * 100.0
        keep = time < stop
        try:
            recovery = settle_time(time[keep], current[keep], start, band=RECOVERY_BAND, final_window=SETTLED_WINDOW)
        except NotSettled:
            recovery = stop - start
            print(f"edge at {start * 1e6:.2f} us: not back within 1% before {stop * 1e6:.2f} us, "
                  f"so the recovery is at least {recovery * 1e6:.2f} us", file=sys.stderr)
        results.append((departure, recovery))
    return results


def main(argv):
    wave = load(os.path.join(run_folder(argv), "supply_step.dat"), ["vdda", "iload"])
    time = wave["time"]
    powered = crossing(time, wave["vdda"], 0.9 * float(np.max(wave["vdda"][: len(time) // 4])), "rise")
    if powered is None:
        raise MeasureError("the supply never comes up")
    starts = edges(time, wave["vdda"], powered + SETTLED_WINDOW)
    results = step_response(time, wave["iload"], starts)
    for start, (departure, recovery) in zip(starts, results):
        print(f"edge at {start * 1e6:.2f} us: departure {departure:.3f}%, recovery {recovery * 1e6:.3f} us",
              file=sys.stderr)
    report("departure_pct", max(result[0] for result in results))
    report("recovery_us", max(result[1] for result in results) * 1e6)


if __name__ == "__main__":
    main_wrapper(main)
