"""Adaptor trip point as a share of the current delivered before the load rises.

The trip bench holds the load still at each comparator decision and moves it
between decisions, by steps that halve each time: up after a decision that
raised the flag (the current is short of the trip) and down after one that
did not. The trip lies between the highest share that raised the flag and the
lowest share that left it low, and is read as the middle of that bracket.
"""

import os

import numpy as np

from measure.core import (MeasureError, crossing, load, main_wrapper, report, rising_crossings, run_folder,
                          window_mean)

REFERENCE_WINDOW = 5e-6
# the load is held still from 50 ns before each decision edge
HELD_WINDOW = (-45e-9, -5e-9)
# the flag of a decision has passed the level shifter well before this
FLAG_DELAY = 400e-9
MIN_DECISIONS = 6
# decisions may disagree by this much share (percent) before they count as not monotonic
OVERLAP_LIMIT = 0.1
# decisions used for the DC crossing, within this share (percent) of the trip
DC_SPAN = 2.0


def reference_current(time, current, flag, raising, flag_level):
    """Mean current over the last 5 us before the load starts to rise.

    The flag must be low when the load starts to rise, so a flag that never
    cleared gives an error rather than a figure.
    """
    start = crossing(time, raising, 0.5, "rise")
    if start is None:
        raise MeasureError("the load never starts to rise")
    reference = window_mean(time, current, start - REFERENCE_WINDOW, start)
    if reference <= 0:
        raise MeasureError(f"reference current {reference:g} A is not positive")
    if np.interp(start, time, flag) >= flag_level:
        raise MeasureError("the flag is already high when the load starts to rise")
    return reference


def decision_edges(time, clock, searching):
    """Rising edges of the comparator clock, interpolated, while the search runs."""
    level = 0.5 * float(np.max(clock))
    if level <= 0:
        raise MeasureError("the comparator clock never rises")
    edges = rising_crossings(time, clock, level)
    return edges[np.interp(edges, time, searching) > 0.5]


def decisions(time, current, flag, difference, edges, reference, flag_level):
    """Share in percent, flag and held input difference at each decision.

    The share and the input difference are the means over the held window
    just before the edge, where the load is still and the last kick has died
    away. The flag is read FLAG_DELAY after the edge.
    """
    if len(edges) < MIN_DECISIONS:
        raise MeasureError(f"only {len(edges)} decisions in the record, at least {MIN_DECISIONS} needed")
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


def main(argv):
    names = ["iload", "flag", "vsense", "vreplica", "raising", "searching", "clock"]
    wave = load(os.path.join(run_folder(argv), "trip.dat"), names)
    time = wave["time"]
    flag_level = 0.5 * float(np.max(wave["flag"]))
    reference = reference_current(time, wave["iload"], wave["flag"], wave["raising"], flag_level)
    edges = decision_edges(time, wave["clock"], wave["searching"])
    shares, highs, held = decisions(time, wave["iload"], wave["flag"], wave["vreplica"] - wave["vsense"],
                                    edges, reference, flag_level)
    percent, lower, upper = trip_share(shares, highs)
    dc_percent = dc_crossing(shares, held, percent)

    report("iref_ua", reference * 1e6)
    report("itrip_ua", reference * percent / 100.0 * 1e6)
    report("trip_pct", percent)
    report("bracket_pct", upper - lower)
    report("decisions", len(edges))
    report("dc_trip_pct", dc_percent)
    report("dc_gap_pct", abs(percent - dc_percent))


if __name__ == "__main__":
    main_wrapper(main)
