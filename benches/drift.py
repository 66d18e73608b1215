#!/usr/bin/env python3
import argparse
import copy
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import ROOT, BenchError, Corner, bias_point, fail, print_cost  # noqa: E402
from design import RECENTRE, WINDOW  # noqa: E402
from osc import (END_READ, MID, TARGETS, band_settle, coarse_plan, estimate, frequencies,  # noqa: E402
                 print_settling, segment, simulate, timed)

TEMPERATURES = {"cold": -40, "hot": 125}
# the lock lies between the re-centring thresholds, and the tuning curve is close to linear beyond them
POINTS = (RECENTRE[0], MID, RECENTRE[1])
# a 0.15 V control step takes 0.3 ns at the bench's slew, then the varactor gates settle
STEP_SETTLE = 0.7e-9
# the tuning run holds the first band's codes from its start, and 3 ns in the tank reads within 1 MHz of its
# frequency 1.5 ns later at every corner and either temperature end
FIRST_SETTLE = 0.5e-9


def at_temperature(corner, tag):
    """A copy of the corner in its own folder, with the header's temperature replaced."""
    moved = copy.copy(corner)
    moved.rundir = corner.rundir / tag
    moved.rundir.mkdir(parents=True, exist_ok=True)
    subprocess.run(["bash", str(ROOT / "benches/lib/spiceinit.sh"), str(moved.rundir)], check=True)
    header, count = re.subn(r"(?m)^\.temp .*$", f".temp {TEMPERATURES[tag]}", corner.header)
    if count != 1:
        raise BenchError(f"the header has {count} .temp lines, one is needed")
    moved.header = header
    moved.temp = TEMPERATURES[tag]
    (moved.rundir / "header.spice").write_text(header)
    moved.write_cells()
    moved.bias = bias_point(moved)
    return moved


def coarse_bands(corner):
    plan, stop = coarse_plan()
    wave, _ = simulate(corner, plan, stop, "coarse", [], corner.bias)
    frequencies(plan, wave)
    return {s["band"]: s["freq"] for s in plan}


def candidate_bands(coarse, targets):
    """The two bands around each target's estimate, kept inside the bank.

    They hold the lock nearest mid window at either temperature end, because a band's range spans several steps
    and the drift over temperature is less than one.
    """
    bands = set()
    for target in targets:
        below = min(max(math.floor(estimate(coarse, target)), 0), 30)
        bands |= {below, below + 1}
    return sorted(bands)


def visiting_order(bands):
    """The order of the bands with the least settling, starting from any band."""
    def cost(order):
        return sum(band_settle(a, b) for a, b in zip(order, order[1:]))
    return list(min(itertools.permutations(bands), key=cost))


def tuning(corner, bands):
    """Three control voltages in each band, up and down on alternate bands so that vctrl never steps with the
    band."""
    plan = []
    previous = None
    for index, band in enumerate(visiting_order(bands)):
        points = POINTS if index % 2 == 0 else POINTS[::-1]
        settle = FIRST_SETTLE if previous is None else band_settle(previous, band)
        plan.append(segment("band", band, points[0], settle + END_READ, settle, after="band switch"))
        for vctrl in points[1:]:
            plan.append(segment("band", band, vctrl, STEP_SETTLE + END_READ, STEP_SETTLE, after="control step"))
        previous = band
    plan, stop = timed(plan)
    wave, _ = simulate(corner, plan, stop, "tuning", [], corner.bias)
    frequencies(plan, wave)
    print_settling(plan, f" at {corner.temp:g} C")
    return {band: [next(s["freq"] for s in plan if s["band"] == band and s["vctrl"] == v) for v in POINTS]
            for band in bands}


def needed(curve, target):
    """Control voltage for the target on a band's curve, linear beyond the outer points."""
    for k in range(len(POINTS) - 1):
        if curve[k + 1] <= curve[k]:
            raise BenchError("a band's frequency does not rise with vctrl")
    k = 0 if target < curve[1] else 1
    return POINTS[k] + (target - curve[k]) / (curve[k + 1] - curve[k]) * (POINTS[k + 1] - POINTS[k])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    args = parser.parse_args()
    base = Corner(args.corner, "drift")

    try:
        corners = {tag: at_temperature(base, tag) for tag in TEMPERATURES}

        # candidate bands around each target, from a few bands at the cold end
        coarse = coarse_bands(corners["cold"])
        bands = candidate_bands(coarse, TARGETS)
        curves = {tag: tuning(corner, bands) for tag, corner in corners.items()}
        for tag, curve in curves.items():
            for band in bands:
                print(f"# band {band} at {TEMPERATURES[tag]} C: "
                      + ", ".join(f"{f / 1e9:.4f}" for f in curve[band]) + " GHz at "
                      + ", ".join(f"{v:.3f}" for v in POINTS) + " V")

        # lock at one end, hold the codes, read the other end
        margins = []
        moves = []
        for start, end in (("cold", "hot"), ("hot", "cold")):
            for target in TARGETS:
                locks = [(abs(needed(curves[start][b], target) - MID), b) for b in bands]
                _, band = min(locks)
                lock = needed(curves[start][band], target)
                if not RECENTRE[0] <= lock <= RECENTRE[1]:
                    raise BenchError(f"no candidate band holds {target / 1e9:.1f} GHz between the re-centring "
                                     f"thresholds at {TEMPERATURES[start]} C")
                after = needed(curves[end][band], target)
                margin = min(after - WINDOW[0], WINDOW[1] - after)
                margins.append(margin)
                moves.append(after - lock)
                print(f"# {target / 1e9:.1f} GHz: band {band} locks at {lock:.3f} V at {TEMPERATURES[start]} C "
                      f"and needs {after:.3f} V at {TEMPERATURES[end]} C")
        print(f"# bands measured: {', '.join(map(str, bands))}, C_S held at code 16, tail at I3")
        print(f"vctrl_move_max_v = {max(moves, key=abs):.4g}")
        print(f"window_margin_v = {min(margins):.4g}")
        print("# the held C_S code's phase-noise penalty at the far end is not computed")
        print_cost()
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
