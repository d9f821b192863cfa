"""Datasheet curves from the run folders of `make curves`."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import trip as trip_measure  # noqa: E402
from measure.core import MeasureError, crossing, load, main_wrapper, window_mean  # noqa: E402
from measure.wakeup import wake_settle_us  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SOURCE = "schematic, reference extracted"
SIZE = (6.4, 4.2)
DPI = 100

# the compliance deck's staircase: zero until 20 us, then 2.5 kOhm more every 3 us
STAIR_START = 20e-6
STAIR_HOLD = 3e-6
STAIR_STEP_KOHM = 2.5
STAIR_STEPS = 32
READ_WINDOW = (-550e-9, -50e-9)
KNEE_DROOP = 0.01

# views: the supply step bench round its edges
STEP_VIEW = (15e-6, 40e-6)
STEP_SETTLED = (18e-6, 20e-6)


def run_folder(root, bench, corner):
    found = glob.glob(os.path.join(root, "*", "spec", bench, corner))
    found += glob.glob(os.path.join(root, "*", "spec", bench, corner + "_*"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} run folders of {bench} at {corner} under {root}")
    return found[0]


def new_figure(rows=1, across=1, **options):
    return plt.subplots(rows, across, figsize=SIZE, dpi=DPI, **options)


def caption(figure, what, corners):
    figure.suptitle(f"{what}\nmake curves, {', '.join(corners)}; {SOURCE}", fontsize=9)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def warn(text):
    print(f"warning: {text}", file=sys.stderr)


# current against code

def draw_code(root, out):
    figure, axes = new_figure()
    notes = []
    for corner in CORNERS:
        sweep = load(os.path.join(run_folder(root, "code_sweep", corner), "code_sweep.dat"), ["iout_ua"],
                     scale="code")
        code, current = sweep["code"], sweep["iout_ua"]
        steps = np.diff(current)
        if np.any(steps <= 0):
            warn(f"current against code is not monotonic at {corner}: smallest step {steps.min():.4f} uA")
        slope, offset = np.polyfit(code, current, 1)
        linearity = np.max(np.abs(current - (slope * code + offset))) / slope
        departure = np.max(np.abs(current / (20 + 2 * code) - 1)) * 100
        notes.append(f"{corner}: code 0 {current[0]:.2f} uA, code 15 {current[-1]:.2f} uA, "
                     f"step {steps.min():.3f} to {steps.max():.3f} uA, off the line by {linearity:.4f} LSB, "
                     f"off ideal by at most {departure:.2f}%")
        axes.plot(code, current, "o-", markersize=3, color=COLOURS[corner], label=corner)
    codes = np.arange(16)
    axes.plot(codes, 20 + 2 * codes, "k--", linewidth=1, label="ideal 20 + 2 code")
    axes.set_xlabel("code")
    axes.set_ylabel("delivered current (uA)")
    axes.set_xticks(codes)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    caption(figure, "Current against code, phase A into 20 kOhm, settled", CORNERS)
    save(figure, os.path.join(out, "current_vs_code.png"))
    return notes


# current against temperature and supply

def points(path, key, scale):
    """The 'key X Y' lines that a sweep of operating points prints, as a scale and iout_ua."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    for line in open(path):
        words = line.split()
        if words and words[0] == key:
            if len(words) != 3:
                raise MeasureError(f"{path}: unreadable line '{line.strip()}'")
            try:
                rows.append((float(words[1]), float(words[2])))
            except ValueError:
                raise MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three {key} lines")
    rows.sort()
    return {scale: np.array([r[0] for r in rows]), "iout_ua": np.array([r[1] for r in rows])}


def draw_drift(root, out):
    figure, (left, right) = new_figure(1, 2, sharey=True)
    notes = []
    for corner in CORNERS:
        folder = run_folder(root, "drift_sweep", corner)
        temp = points(os.path.join(folder, "run.log"), "temp_point", "temp-sweep")
        supply = points(os.path.join(folder, "run.log"), "supply_point", "v-sweep")
        nominal = float(np.interp(3.3, supply["v-sweep"], supply["iout_ua"]))
        temp_pct = (temp["iout_ua"] / nominal - 1) * 100
        supply_pct = (supply["iout_ua"] / nominal - 1) * 100
        label = f"{corner} ({nominal:.2f} uA)"
        left.plot(temp["temp-sweep"], temp_pct, color=COLOURS[corner], label=label)
        right.plot(supply["v-sweep"], supply_pct, color=COLOURS[corner], label=label)
        if np.any(np.diff(supply["iout_ua"]) < 0):
            warn(f"current falls somewhere as VDDA rises at {corner}")
        notes.append(f"{corner}: {nominal:.3f} uA at 27 C and 3.3 V; "
                     f"{temp['iout_ua'].min():.3f} to {temp['iout_ua'].max():.3f} uA over -20 to 85 C "
                     f"({temp_pct.min():+.3f} to {temp_pct.max():+.3f}%), "
                     f"{supply['iout_ua'].min():.3f} to {supply['iout_ua'].max():.3f} uA over 2.8 to 3.6 V "
                     f"({supply_pct.min():+.3f} to {supply_pct.max():+.3f}%)")
    left.set_xlabel("temperature (C), VDDA 3.3 V")
    right.set_xlabel("VDDA (V), 27 C")
    left.set_ylabel("change from 27 C, 3.3 V (%)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    left.legend(fontsize=7, title="code 10 at 27 C, 3.3 V", title_fontsize=7)
    caption(figure, "Code-10 current against temperature and supply (reference, bias, array, 25 kOhm, operating points)",
            CORNERS)
    save(figure, os.path.join(out, "current_drift.png"))
    return notes


# compliance

def stair_levels(wave):
    """Mean load current and voltage over the end of each step of the staircase."""
    time = wave["time"]
    ends = STAIR_START + STAIR_HOLD * np.arange(STAIR_STEPS + 1)
    start, stop = READ_WINDOW
    current = np.array([window_mean(time, wave["iload"], end + start, end + stop) for end in ends])
    voltage = np.array([window_mean(time, wave["vload"], end + start, end + stop) for end in ends])
    return STAIR_STEP_KOHM * np.arange(STAIR_STEPS + 1), voltage, current * 1e6


def knee_voltage(voltage, current, reference):
    """Load voltage where the current has fallen KNEE_DROOP below reference."""
    level = reference * (1 - KNEE_DROOP)
    below = np.nonzero(current < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    return float(np.interp(level, [current[index], current[index - 1]], [voltage[index], voltage[index - 1]]))


def draw_compliance(root, out):
    figure, axes = new_figure()
    notes = []
    for corner in CORNERS:
        folder = run_folder(root, "compliance_sweep", corner)
        resistance, voltage, current = stair_levels(load(os.path.join(folder, "compliance_sweep.dat"),
                                                         ["iload", "vload"]))
        if np.any(np.diff(current) > 1e-4 * current[0]):
            warn(f"compliance current rises with the load somewhere at {corner}")
        colour = COLOURS[corner]
        axes.plot(voltage, current, ".-", markersize=4, color=colour, label=corner)
        at10, at30 = np.searchsorted(resistance, [10, 30])
        axes.plot(voltage[[at10, at30]], current[[at10, at30]], "s", markersize=7, markerfacecolor="none",
                  color=colour)
        knee = knee_voltage(voltage, current, current[at10])
        if knee is None:
            warn(f"no compliance knee within the sweep at {corner}")
        else:
            axes.axvline(knee, color=colour, linestyle=":", linewidth=1)
        droop = (current[at10] - current[at30]) / current[at10] * 100
        knee_text = "beyond the sweep"
        if knee is not None:
            knee_text = f"{knee:.3f} V ({knee / (current[at10] * (1 - KNEE_DROOP)) * 1e3:.1f} kOhm)"
        notes.append(f"{corner}: {current[at10]:.3f} uA at 10 kOhm ({voltage[at10]:.3f} V), "
                     f"{current[at30]:.3f} uA at 30 kOhm ({voltage[at30]:.3f} V), droop {droop:.4f}%, "
                     f"1% knee {knee_text}, {current[-1]:.2f} uA at {resistance[-1]:.0f} kOhm")
    axes.plot([], [], "s", markerfacecolor="none", color="grey", label="10 and 30 kOhm")
    axes.plot([], [], ":", color="grey", label="1% below the 10 kOhm current")
    axes.set_xlabel("load voltage E1 - E2 (V), load 0 to 80 kOhm")
    axes.set_ylabel("delivered current (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    caption(figure, "Code-10 current against load voltage at VDDA 2.8 V, phase A", CORNERS)
    save(figure, os.path.join(out, "compliance.png"))
    return notes


# wake-up

def draw_wakeup(root, out):
    figure, axes = new_figure()
    notes = []
    for corner in CORNERS:
        path = os.path.join(run_folder(root, "wakeup", corner), "wakeup.dat")
        wave = load(path, ["pd", "vret"])
        time = wave["time"]
        release = crossing(time, wave["pd"], 0.5 * float(np.max(wave["pd"])), "fall")
        final = window_mean(time, wave["vret"], time[-1] - 2e-6, time[-1])
        settle = wake_settle_us(path)
        peak = float(np.max(wave["vret"])) / final * 100
        axes.plot((time - release) * 1e6, wave["vret"] / final * 100, color=COLOURS[corner],
                  label=f"{corner}, within 2% after {settle:.2f} us")
        axes.axvline(settle, color=COLOURS[corner], linestyle=":", linewidth=1)
        notes.append(f"{corner}: within 2% of final {settle:.3f} us after pd falls, peak {peak:.1f}% of final, "
                     f"RET settles at {final * 1e3:.1f} mV")
    axes.axhspan(98, 102, color="grey", alpha=0.2, label="2% band")
    axes.set_xlim(-2, 20)
    axes.set_ylim(-5, 130)
    axes.set_xlabel("time from pd release (us)")
    axes.set_ylabel("dumped current, RET voltage (% of final)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    caption(figure, "Wake-up at code 10, current dumped through Rsense", CORNERS)
    save(figure, os.path.join(out, "wakeup.png"))
    return notes


# adaptor trip

def draw_trip(root, out, corner="typ"):
    notes = []
    for each in CORNERS:
        wave = load(os.path.join(run_folder(root, "trip", each), "trip.dat"), trip_measure.NAMES)
        first, second = trip_measure.searches(wave)
        for result in (first, second):
            reference, percent = result["reference"], result["percent"]
            notes.append(f"{each}, code {result['code']}: {reference * 1e6:.3f} uA before the rise, trip at "
                         f"{percent:.2f}% ({reference * percent / 100 * 1e6:.3f} uA) after {len(result['edges'])} decisions")
        if each == corner:
            drawn = (wave, first["reference"], first["edges"], first["shares"], first["highs"], first["percent"])

    wave, reference, edges, shares, highs, percent = drawn
    time = wave["time"] * 1e6
    start = trip_measure.search_starts(wave["time"], wave["raising"])[0] - trip_measure.REFERENCE_WINDOW
    view = (wave["time"] >= start) & (wave["time"] <= edges[-1] + 0.6e-6)
    figure, (top, middle, bottom) = new_figure(3, 1, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    top.plot(time[view], wave["iload"][view] * 1e6, color="tab:blue", linewidth=1)
    top.axhline(reference * percent / 100 * 1e6, color="tab:red", linestyle="--", linewidth=1,
                label=f"trip {percent:.2f}% of {reference * 1e6:.2f} uA")
    current_at = reference * shares / 100 * 1e6
    top.plot(edges[highs] * 1e6, current_at[highs], "^", color="tab:red", markersize=5, label="flag raised")
    top.plot(edges[~highs] * 1e6, current_at[~highs], "v", color="tab:green", markersize=5, label="flag clear")
    top.set_ylabel("load (uA)")
    top.legend(fontsize=7, loc="upper right", ncol=3)
    middle.plot(time[view], wave["vsense"][view] * 1e3, color="tab:purple", linewidth=1, label="sense")
    middle.plot(time[view], wave["vreplica"][view] * 1e3, color="tab:brown", linewidth=1, label="replica")
    middle.set_ylabel("inputs (mV)")
    middle.legend(fontsize=7, loc="lower left", ncol=2)
    bottom.plot(time[view], wave["flag"][view], color="tab:red", linewidth=1, label="flag")
    bottom.plot(time[view], wave["clock"][view], color="grey", linewidth=0.8, label="comp_clk")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper left", ncol=2)
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    caption(figure, "Adaptor trip at code 10, the load share searched in halving steps", (corner,))
    save(figure, os.path.join(out, "trip.png"))
    return notes


# supply step

def draw_supply_step(root, out):
    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    notes = []
    for corner in CORNERS:
        wave = load(os.path.join(run_folder(root, "supply_step", corner), "supply_step.dat"), ["vdda", "iload"])
        time = wave["time"]
        settled = window_mean(time, wave["iload"], *STEP_SETTLED)
        change = (wave["iload"] / settled - 1) * 100
        view = (time >= STEP_VIEW[0]) & (time <= STEP_VIEW[1])
        colour = COLOURS[corner]
        top.plot(time[view] * 1e6, wave["vdda"][view], color=colour, label=corner)
        bottom.plot(time[view] * 1e6, change[view], color=colour, label=f"{corner} ({settled * 1e6:.2f} uA)")
        notes.append(f"{corner}: {settled * 1e6:.3f} uA settled, departs by "
                     f"{change[view].min():+.2f} to {change[view].max():+.2f}%")
    top.set_ylabel("VDDA (V)")
    bottom.set_ylabel("load current change (%)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-2.8, 2.5)
    bottom.legend(fontsize=7, ncol=3, loc="lower right")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    caption(figure, "Load current through 300 mV supply steps in 1 us, code 10 into 20 kOhm", CORNERS)
    save(figure, os.path.join(out, "supply_step.png"))
    return notes


def main(argv):
    if len(argv) != 3:
        raise MeasureError("usage: python3 -m datasheet.draw RUNS OUT")
    root, out = argv[1], argv[2]
    drawers = (("current against code", draw_code), ("drift", draw_drift), ("compliance", draw_compliance),
               ("wake-up", draw_wakeup), ("trip", draw_trip), ("supply step", draw_supply_step))
    for title, drawer in drawers:
        notes = drawer(root, out)
        print(f"{title}:")
        for note in notes:
            print(f"  {note}")


if __name__ == "__main__":
    main_wrapper(main)
