"""Adaptor trip points as a share of the current delivered before the load rises.

The trip bench runs two searches in one record, the first at the deck's code
and the second at code 0. Each holds the load still for a reference window,
raises it, and then holds it still at each comparator decision and moves it
between decisions, by steps that halve each time: up after a decision that
raised the flag (the current is short of the trip) and down after one that
did not. The trip lies between the highest share that raised the flag and the
lowest share that left it low, and is read as the middle of that bracket.
"""

import os

import numpy as np

from measure.core import (MeasureError, load, main_wrapper, report, rising_crossings, run_folder, window_mean)

NAMES = ["iload", "flag", "vsense", "vreplica", "raising", "searching", "clock", "code3", "code2", "code1", "code0"]
CODE_PINS = ["code3", "code2", "code1", "code0"]
# the deck's hold_window
REFERENCE_WINDOW = 2e-6
# the load is held still from 50 ns before each decision edge
HELD_WINDOW = (-45e-9, -5e-9)
# the flag of a decision has passed the level shifter well before this
FLAG_DELAY = 400e-9
MIN_DECISIONS = 6
# decisions may disagree by this much share (percent) before they count as not monotonic
OVERLAP_LIMIT = 0.1
# decisions used for the DC crossing, within this share (percent) of the trip
DC_SPAN = 2.0
SECOND_CODE = 0
SECOND_PREFIX = "code0_"


def search_starts(time, raising):
    """Instants at which the load starts to rise, one for each search."""
    starts = rising_crossings(time, raising, 0.5)
    if len(starts) != 2:
        raise MeasureError(f"the load rises {len(starts)} times in the record, once for each of 2 searches expected")
    return starts


def reference_current(time, current, flag, start, flag_level):
    """Mean current over the reference window before the load starts to rise.

    The flag must be low when the load starts to rise, so a flag that never
    cleared gives an error rather than a figure.
    """
    if start - REFERENCE_WINDOW < time[0]:
        raise MeasureError(f"the load rises at {start:g} s, before a reference window of {REFERENCE_WINDOW:g} s")
    reference = window_mean(time, current, start - REFERENCE_WINDOW, start)
    if reference <= 0:
        raise MeasureError(f"reference current {reference:g} A is not positive")
    if np.interp(start, time, flag) >= flag_level:
        raise MeasureError(f"the flag is already high when the load starts to rise at {start:g} s")
    return reference


def decision_edges(time, clock, searching, start=-np.inf, stop=np.inf):
    """Rising edges of the comparator clock, interpolated, while a search runs between start and stop."""
    level = 0.5 * float(np.max(clock))
    if level <= 0:
        raise MeasureError("the comparator clock never rises")
    edges = rising_crossings(time, clock, level)
    edges = edges[(edges > start) & (edges < stop)]
    return edges[np.interp(edges, time, searching) > 0.5]


def code_between(time, pins, start, stop, logic_level):
    """Code on the code pins, which must hold still from start to stop."""
    inside = (time >= start) & (time <= stop)
    code = np.zeros(np.count_nonzero(inside), dtype=int)
    for pin in CODE_PINS:
        code = 2 * code + (pins[pin][inside] >= logic_level)
    if len(code) == 0:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    if np.any(code != code[0]):
        raise MeasureError(f"the code changes between {start:g} and {stop:g} s, inside a search")
    return int(code[0])


def decisions(time, current, flag, difference, edges, reference, flag_level):
    """Share in percent, flag and held input difference at each decision.

    The share and the input difference are the means over the held window
    just before the edge, where the load is still and the last kick has died
    away. The flag is read FLAG_DELAY after the edge.
    """
    if len(edges) < MIN_DECISIONS:
        raise MeasureError(f"only {len(edges)} decisions in the search, at least {MIN_DECISIONS} needed")
    shares, highs, held = [], [], []
    for edge in edges:
        if edge + FLAG_DELAY > time[-1]:
            raise MeasureError(f"the record ends before the flag of the decision at {edge:g} s is read")
        start, stop = edge + HELD_WINDOW[0], edge + HELD_WINDOW[1]
        shares.append(window_mean(time, current, start, stop) / reference * 100.0)
        held.append(window_mean(time, difference, start, stop))
        highs.append(bool(np.interp(edge + FLAG_DELAY, time, flag) >= flag_level))
    return np.array(shares), np.array(highs), np.array(held)


def trip_share(shares, highs):
    """Middle of the bracket between the highest flagged and the lowest clear share.

    Returns (trip, lower, upper) in percent.
    """
    if not np.any(highs):
        raise MeasureError(f"the flag never rose, down to {np.min(shares):.2f}% of the current")
    if np.all(highs):
        raise MeasureError(f"the flag rose at every share, up to {np.max(shares):.2f}% of the current")
    lower = float(np.max(shares[highs]))
    upper = float(np.min(shares[~highs]))
    if lower > upper + OVERLAP_LIMIT:
        raise MeasureError(f"decisions are not monotonic: flag high at {lower:.3f}% but low at {upper:.3f}%")
    return 0.5 * (lower + upper), lower, upper


def dc_crossing(shares, held, near, span=DC_SPAN):
    """Share at which the held input difference crosses zero.

    A straight line is fitted to the held difference against the share of the
    decisions within span (percent) of near, the comparator's trip, and its
    zero is the DC crossing. The search puts its decisions round the
    comparator's trip, which an offset may move off the inputs' crossing, so
    the line may have to be carried past the decisions.
    """
    close = np.abs(shares - near) <= span
    if np.count_nonzero(close) < 3:
        raise MeasureError(f"fewer than 3 decisions within {span}% of the trip")
    s, d = shares[close], held[close]
    if np.ptp(s) <= 0:
        raise MeasureError("the decisions near the trip all sit at one share")
    slope, offset = np.polyfit(s, d, 1)
    if slope >= 0:
        raise MeasureError(f"the held input difference does not fall as the share rises (slope {slope:g} V/%)")
    return float(-offset / slope)


def search(wave, start, stop, flag_level):
    """One search, from its reference window before start to stop.

    Returns a dict with the code, the reference current, the decision edges,
    shares and flags, and the trip with its bracket and DC crossing.
    """
    time = wave["time"]
    reference = reference_current(time, wave["iload"], wave["flag"], start, flag_level)
    edges = decision_edges(time, wave["clock"], wave["searching"], start, stop)
    shares, highs, held = decisions(time, wave["iload"], wave["flag"], wave["vreplica"] - wave["vsense"],
                                    edges, reference, flag_level)
    code = code_between(time, wave, start - REFERENCE_WINDOW, min(edges[-1] + FLAG_DELAY, stop), flag_level)
    percent, lower, upper = trip_share(shares, highs)
    return {"code": code, "reference": reference, "edges": edges, "shares": shares, "highs": highs,
            "percent": percent, "lower": lower, "upper": upper, "dc_percent": dc_crossing(shares, held, percent)}


def searches(wave):
    """Both searches of a record: the first at the deck's code, the second at code 0."""
    time = wave["time"]
    flag_level = 0.5 * float(np.max(wave["flag"]))
    first_start, second_start = search_starts(time, wave["raising"])
    first = search(wave, first_start, second_start, flag_level)
    second = search(wave, second_start, time[-1], flag_level)
    if second["code"] != SECOND_CODE:
        raise MeasureError(f"the second search ran at code {second['code']}, not at code {SECOND_CODE}")
    if first["code"] == SECOND_CODE:
        raise MeasureError(f"the first search ran at code {SECOND_CODE}, which belongs to the second")
    return first, second


def report_search(result, prefix=""):
    reference, percent = result["reference"], result["percent"]
    report(prefix + "iref_ua", reference * 1e6)
    report(prefix + "itrip_ua", reference * percent / 100.0 * 1e6)
    report(prefix + "trip_pct", percent)
    report(prefix + "bracket_pct", result["upper"] - result["lower"])
    report(prefix + "decisions", len(result["edges"]))
    report(prefix + "dc_trip_pct", result["dc_percent"])
    report(prefix + "dc_gap_pct", abs(percent - result["dc_percent"]))


def main(argv):
    wave = load(os.path.join(run_folder(argv), "trip.dat"), NAMES)
    first, second = searches(wave)
    report_search(first)
    report_search(second, SECOND_PREFIX)


if __name__ == "__main__":
    main_wrapper(main)
