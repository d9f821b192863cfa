# Range of each figure over the mismatch seeds of a yield run, written as doc/yield.md

import re
import statistics
import subprocess
import sys
from pathlib import Path

FIGURES = [("output", "iout_ua", "uA", (34, 46)), ("trip", "iref_ua", "uA", (34, 46)), ("trip", "trip_pct", "%", (85, 97)),
           ("trip", "code0_trip_pct", "%", (85, 97))]
CORNERS = ["slow", "fast"]
COMMAND = "make yield"


def read_run(folder):
    """Figures printed by one run, and where ngspice stopped it if it did."""
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    stopped = re.search(r"Timestep too small; time = ([-+0-9.eE]+).*?trouble with (node \"[^\"]+\"|\S+)", log)
    if stopped:
        where = stopped[2].split(":")[0].removesuffix("-instance")
        return {}, f": timestep too small at {float(stopped[1]) * 1e6:.2f} us, at {where}"
    if re.search(r"simulation\(s\) aborted", log):
        return {}, ""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for figure, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text(), re.M):
                found[figure] = float(value)
    return found, ""


def seeds_of(runs, bench, corner):
    seeds = {}
    for folder in sorted((runs / "spec" / bench).glob(f"{corner}*_sample_*")):
        seed = int(folder.name.rsplit("_", 1)[1])
        seeds[seed] = read_run(folder)
    return seeds


def main(runs, target):
    runs = Path(runs)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows, misses, stalls = [], [], []
    for bench, figure, unit, (low, high) in FIGURES:
        for corner in CORNERS:
            seeds = seeds_of(runs, bench, corner)
            values = {seed: found[figure] for seed, (found, _) in seeds.items() if figure in found}
            stalls += [f"{bench} bench, {corner}, seed {seed}{seeds[seed][1]}" for seed in seeds if seed not in values]
            if not values:
                rows.append(f"| {bench}.{figure} | {corner} | 0 of {len(seeds)} | | | | {unit} |")
                continue
            numbers = list(values.values())
            mean = statistics.mean(numbers)
            spread = 100 * statistics.stdev(numbers) / mean if len(numbers) > 1 else 0.0
            rows.append(f"| {bench}.{figure} | {corner} | {len(numbers)} of {len(seeds)} | {min(numbers):.4g} | {max(numbers):.4g} "
                        f"| {spread:.3f} | {unit} |")
            outside = sorted(seed for seed, value in values.items() if not low <= value <= high)
            if outside:
                misses.append(f"{bench}.{figure} at {corner} outside {low} to {high} {unit} at seeds "
                              + ", ".join(f"{seed} ({values[seed]:.4g})" for seed in outside))

    lines = [
        "# Yield over mismatch at the slow and fast corners",
        "",
        "The output current and the adaptor trip were simulated over the same 40 fixed mismatch seeds "
        "at the slow corner (ss, 2.8 V, -20 C, worst-case passives) and the fast corner (ff, 3.6 V, 85 C, "
        "best-case passives), with the reference extracted from its layout and every other block as its schematic. "
        f"The run is `{COMMAND}` on commit {commit}, which runs "
        "`signoff sim yield/yield.toml output trip --corner slow,fast --samples 40` "
        "and then `python3 yield/summary.py build/yield doc/yield.md`. "
        "Each trip run searches the trip at code 10 and then at code 0. Its iref_ua is the code-10 current "
        "held before the load rises, and code0_trip_pct is the trip of the second search.",
        "",
        "| figure | corner | seeds | min | max | sigma/mean (%) | unit |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The current must stay within 34 to 46 uA and the trip within 85 to 97% at every seed.",
        "",
    ]
    if misses:
        lines += ["## Misses", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        lines += ["Every seed that completed lands inside both windows.", ""]
    if stalls:
        lines += ["## Runs that gave no figure", "",
                  "These runs stopped in ngspice. Device names are those of the extracted netlist, build/pex/reference.spice.", ""]
        lines += [f"- {stall}" for stall in sorted(set(stalls))] + [""]
    Path(target).write_text("\n".join(lines))
    print("\n".join(rows + misses + stalls))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: summary.py RUNS TARGET")
    main(*sys.argv[1:])
