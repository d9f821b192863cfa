"""Closed loop with a supply generator on the model: settled current against load, and the
largest load that each code drives at the ceiling."""

import os
import re
import subprocess
import sys

import numpy as np

from measure.core import MeasureError, main_wrapper

SOURCES = ["rtl/sequencer.sv", "model/gopstimbias_model.sv", "model/closed_loop_tb.sv"]
PARAMETERS = "model/params/typ.txt"
TEMP = 27.0
SUPPLY_START = 2.8
SUPPLY_STEP = 0.1
SUPPLY_CEILING = 3.6
CODES = (0, 10, 15)
ALL_CODES = range(16)
LOADS_OHM = np.arange(10e3, 90e3 + 1.0, 2e3)
# share of the current into 10 kOhm that counts as driven, the compliance row's 3%
DRIVEN_SHARE = 0.97
SEARCH_STEPS = 14

RESULT = re.compile(r"^settled vdda_v = (\S+) i_load_ua = (\S+) flag_out = ([01]) steps = (\d+)$")


def parse_result(text):
    """Settled supply, load current, flag and step count from the bench's one result line."""
    lines = [line for line in text.splitlines() if line.startswith("settled ")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} result lines in the closed-loop run, expected 1")
    match = RESULT.match(lines[0].strip())
    if not match:
        raise MeasureError(f"unreadable result line '{lines[0].strip()}'")
    try:
        vdda, current = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise MeasureError(f"not a number in '{lines[0].strip()}'") from None
    if not (np.isfinite(vdda) and np.isfinite(current)):
        raise MeasureError(f"a value is not finite in '{lines[0].strip()}'")
    return {"vdda_v": vdda, "i_load_ua": current, "flag_out": int(match.group(3)), "steps": int(match.group(4))}


def largest(passes, low, high, steps=SEARCH_STEPS):
    """Largest value between low and high for which passes() holds, by halving.

    passes must hold at low and fail at high, or the search has nothing to bracket.
    """
    if not passes(low):
        raise MeasureError(f"the condition fails already at {low:g}")
    if passes(high):
        raise MeasureError(f"the condition still holds at {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


class Bench:
    def __init__(self, folder):
        os.makedirs(folder, exist_ok=True)
        self.binary = os.path.join(folder, "closed_loop.vvp")
        if not os.path.isfile(PARAMETERS):
            raise MeasureError(f"no model parameters at {PARAMETERS}")
        subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", self.binary] + SOURCES, check=True)

    def run(self, code, load_ohm, start=SUPPLY_START, step=SUPPLY_STEP, ceiling=SUPPLY_CEILING):
        result = subprocess.run(["vvp", "-n", self.binary, f"+model_params={PARAMETERS}", f"+code={code}",
                                 f"+load={load_ohm:.3f}", f"+start={start}", f"+step={step}",
                                 f"+ceiling={ceiling}", f"+temp={TEMP}"], capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            sys.stderr.write(result.stdout + result.stderr)
            raise MeasureError(f"the closed-loop run failed with status {result.returncode}")
        return parse_result(result.stdout)

    def at_ceiling(self, code, load_ohm):
        return self.run(code, load_ohm, start=SUPPLY_CEILING, step=0.0)


def plot(sweeps, image_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (current, supply) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    for code, rows in sweeps.items():
        loads = np.array([row["load_ohm"] for row in rows]) / 1e3
        current.plot(loads, [row["i_load_ua"] for row in rows], marker=".", label=f"code {code}")
        supply.plot(loads, [row["vdda_v"] for row in rows], marker=".", label=f"code {code}")
    current.set_ylabel("settled current (uA)")
    current.set_title("closed loop on the model, typ parameters: generator from 2.8 V in 100 mV steps to 3.6 V",
                      fontsize=9)
    supply.set_ylabel("settled VDDA (V)")
    supply.set_xlabel("load (kOhm)")
    for axis in (current, supply):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image_path)


def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: python3 -m measure.closed_loop WORK_FOLDER IMAGE")
    bench = Bench(argv[1])

    sweeps = {}
    print("code  load (kOhm)  VDDA (V)  current (uA)  share of 10 kOhm (%)  flag_out  steps")
    for code in CODES:
        rows = []
        for load_ohm in LOADS_OHM:
            row = bench.run(code, load_ohm)
            row["load_ohm"] = float(load_ohm)
            rows.append(row)
        reference = rows[0]["i_load_ua"]
        for row in rows:
            print(f"{code:4d}  {row['load_ohm'] / 1e3:11.0f}  {row['vdda_v']:8.2f}  {row['i_load_ua']:12.3f}  "
                  f"{row['i_load_ua'] / reference * 100:20.2f}  {row['flag_out']:8d}  {row['steps']:5d}")
        sweeps[code] = rows

    print()
    print(f"code  largest load within {(1 - DRIVEN_SHARE) * 100:.0f}% at {SUPPLY_CEILING} V (kOhm)  "
          f"largest load with the flag clear at {SUPPLY_CEILING} V (kOhm)")
    for code in ALL_CODES:
        reference = bench.at_ceiling(code, 10e3)["i_load_ua"]
        driven = largest(lambda load: bench.at_ceiling(code, load)["i_load_ua"] >= DRIVEN_SHARE * reference,
                         10e3, 200e3)
        clear = largest(lambda load: bench.at_ceiling(code, load)["flag_out"] == 0, 10e3, 200e3)
        print(f"{code:4d}  {driven / 1e3:44.1f}  {clear / 1e3:46.1f}")

    plot(sweeps, argv[2])
    print(f"plot: {argv[2]}")


if __name__ == "__main__":
    main_wrapper(main)
