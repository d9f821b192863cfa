"""Start-up times from supply ramps: VDDA reaching 2.8 V to the current within 2%."""

import os

from measure.core import MeasureError, crossing, load, main_wrapper, report, run_folder, settle_time, window_mean

SUPPLY_LEVEL = 2.8
BAND = 0.02
FINAL_WINDOW = 2e-6


def ramp_settle_us(path):
    wave = load(path, ["vdda", "iref"])
    start = crossing(wave["time"], wave["vdda"], SUPPLY_LEVEL - 1e-9, "rise")
    if start is None:
        raise MeasureError(f"{path}: VDDA never reaches {SUPPLY_LEVEL} V")
    return settle_time(wave["time"], wave["iref"], start, BAND) * 1e6


def final_ua(path):
    """Mean reference current over the last 2 us, which shows a false low state that settles."""
    wave = load(path, ["vdda", "iref"])
    time = wave["time"]
    return window_mean(time, wave["iref"], time[-1] - FINAL_WINDOW, time[-1]) * 1e6


def main(argv):
    folder = run_folder(argv)
    for name in ("fast", "slow"):
        path = os.path.join(folder, f"startup_{name}.dat")
        report(f"{name}_ramp_us", ramp_settle_us(path))
        report(f"{name}_final_ua", final_ua(path))


if __name__ == "__main__":
    main_wrapper(main)
