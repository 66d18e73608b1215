#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import BenchError, Corner, bias_point, fail  # noqa: E402
from loop import FREF, RATIO, WINDOW, fit_oscillator, oscillator  # noqa: E402

COLD = -40
HOT = 125


def at_temperature(temp, tag):
    corner = Corner("tt", f"drift/{tag}")
    corner.header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", corner.header)
    (corner.rundir / "header.spice").write_text(corner.header)
    corner.write_cells()
    corner.bias = bias_point(corner)
    return corner


def control_after_drift(start, end):
    """Locks at one temperature, then finds the control voltage that holds the carrier at the other."""
    fit = fit_oscillator(start, RATIO * FREF)
    low = oscillator(end, fit["band"], WINDOW[0])
    high = oscillator(end, fit["band"], WINDOW[1])
    target = RATIO * FREF
    # linear between the window ends, which is enough to tell inside from outside
    needed = WINDOW[0] + (target - low) / (high - low) * (WINDOW[1] - WINDOW[0])
    return fit, low, high, needed


def main():
    try:
        cold = at_temperature(COLD, "cold")
        hot = at_temperature(HOT, "hot")
        for name, start, end in (("warming", cold, hot), ("cooling", hot, cold)):
            fit, low, high, needed = control_after_drift(start, end)
            print(f"# {name}: band {fit['band']} locks at vctrl {fit['v0']:.3f} V; after the drift the band spans "
                  f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz over the window")
            print(f"{name}_lock_vctrl_v = {fit['v0']:.4g}")
            print(f"{name}_needed_vctrl_v = {needed:.4g}")
            print(f"{name}_inside_window = {int(WINDOW[0] <= needed <= WINDOW[1])}")
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
