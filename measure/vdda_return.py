"""Load current through a collapse of the analog supply to 0 V and its return."""

import os
import sys

import numpy as np

from measure.core import MeasureError, crossing, integral, load, main_wrapper, report, run_folder, window_mean

SETTLED_WINDOW = 2e-6
RETURN_BAND = 0.02
EDGE_SHARE = 0.001
SMALLEST_SUPPLY = 1.0


def last_crossing(time, values, level, before, edge):
    """Last crossing of level in the given direction before the given instant, interpolated.

    It is where values last leave the side of level they held, so a falling
    edge is timed from the last sample at or above level.
    """
    stop = int(np.searchsorted(time, before, side="right"))
    held = (values[:stop] >= level) if edge == "fall" else (values[:stop] <= level)
    index = np.nonzero(held)[0]
    if len(index) == 0 or index[-1] >= len(time) - 1:
        return None
    last = index[-1]
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    return float(t1 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def supply_edges(time, vdda):
    """Instants of the collapse: (falls, rises, back).

    falls is where the supply leaves its level by 0.1% of it, rises where it
    leaves 0 V by 0.1% of the level, and back where it first comes within
    0.1% of its final value, the mean over the last 2 us of the record.
    """
    level = float(np.max(vdda))
    if level < SMALLEST_SUPPLY:
        raise MeasureError(f"the supply reaches only {level:.3f} V")
    final = window_mean(time, vdda, time[-1] - SETTLED_WINDOW, time[-1])
    middle = 0.5 * level

    powered = crossing(time, vdda, middle, "rise")
    down = crossing(time, vdda, middle, "fall", after=powered) if powered is not None else None
    up = crossing(time, vdda, middle, "rise", after=down) if down is not None else None
    if up is None:
        raise MeasureError("no collapse and return of the supply found")
    low = float(np.min(vdda[(time >= down) & (time <= up)]))
    if low > EDGE_SHARE * level:
        raise MeasureError(f"the supply falls only to {low:.3f} V")

    falls = last_crossing(time, vdda, level * (1 - EDGE_SHARE), down, "fall")
    rises = last_crossing(time, vdda, EDGE_SHARE * level, up, "rise")
    back = crossing(time, vdda, final * (1 - EDGE_SHARE), "rise", after=up)
    if falls is None or rises is None or back is None:
        raise MeasureError("the supply edges cannot be placed")
    if time[-1] - back <= SETTLED_WINDOW:
        raise MeasureError("the record ends too soon after the supply is back")
    return falls, rises, back


def return_time(time, current, settled, back):
    """Time from back until the current stays within 2% of its settled value.

    A current still outside the band in the last 2 us of the record gets the
    whole rest of the record, a lower bound that is reported as such.
    """
    tolerance = RETURN_BAND * settled
    after = time >= back
    outside = np.nonzero(after & (np.abs(current - settled) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - 1 or time[last] >= time[-1] - SETTLED_WINDOW:
        rest = float(time[-1] - back)
        print(f"not back within 2% before the end of the record, so the return is at least {rest * 1e6:.2f} us",
              file=sys.stderr)
        return rest

    # band edge crossing between the last outside sample and the next one
    edge = settled + tolerance if current[last] > settled else settled - tolerance
    t0, t1 = time[last], time[last + 1]
    v0, v1 = current[last], current[last + 1]
    entry = t1 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, float(entry - back))


def surge(wave):
    """Figures of the return, keyed by name.

    The settled values are means over the 2 us before the collapse. Over the
    return, from where the supply leaves 0 V to the end of the record, the
    peak is the highest current, the excess charge is the area of the current
    above its settled value, the VBP dip is the largest rise of VDDA - VBP
    above its settled value, and the IREF rise is the largest rise of the bias
    mirror's gate node iref above its settled value.
    """
    time, current = wave["time"], wave["iload"]
    falls, rises, back = supply_edges(time, wave["vdda"])
    if falls - SETTLED_WINDOW < time[0]:
        raise MeasureError("the record starts too close to the collapse")
    settled = window_mean(time, current, falls - SETTLED_WINDOW, falls)
    if settled <= 0:
        raise MeasureError("the current before the collapse is not positive")
    print(f"supply falls at {falls * 1e6:.3f} us, rises at {rises * 1e6:.3f} us, back at {back * 1e6:.3f} us",
          file=sys.stderr)

    # from the start of the return to the end of the record
    span = time >= rises
    peak = float(np.max(current[span]))
    above = np.clip(current - settled, 0, None)
    excess = integral(time, above, rises, float(time[-1]))

    # gate lines against their settled values
    drive = wave["vdda"] - wave["vbp"]
    settled_drive = window_mean(time, drive, falls - SETTLED_WINDOW, falls)
    settled_iref = window_mean(time, wave["iref"], falls - SETTLED_WINDOW, falls)

    return {
        "settled_ua": settled * 1e6,
        "peak_ua": peak * 1e6,
        "peak_ratio": peak / settled,
        "excess_charge_pc": excess * 1e12,
        "return_us": return_time(time, current, settled, back) * 1e6,
        "vbp_dip_mv": (float(np.max(drive[span])) - settled_drive) * 1e3,
        "iref_rise_mv": (float(np.max(wave["iref"][span])) - settled_iref) * 1e3,
    }


def main(argv):
    wave = load(os.path.join(run_folder(argv), "vdda_return.dat"), ["vdda", "iload", "vbp", "iref"])
    for name, value in surge(wave).items():
        report(name, value)


if __name__ == "__main__":
    main_wrapper(main)
