#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import BenchError  # noqa: E402
from varactor_conversion import CARRIER, effective, fundamental  # noqa: E402

OMEGA = 2 * math.pi * CARRIER
STEP = 0.25e-12
WINDOW = dict(begin=1e-9, stop=1e-9 + 8 / CARRIER)


def columns(capacitance, swing, sign=1):
    """A side driven at 0.3 V around 2.5 V into a capacitor, its gate at swing times the drive."""
    times = [k * STEP for k in range(int(2e-9 / STEP))]
    return {
        "time": times,
        "v(colp)": [2.5 + 0.3 * math.sin(OMEGA * t) + 0.05 * math.sin(2 * OMEGA * t) for t in times],
        "v(vdda)": [2.5] * len(times),
        "i(v.xb.vsap)": [sign * capacitance * 0.3 * OMEGA * math.cos(OMEGA * t) for t in times],
        "v(xb.gatep)": [0.8 + swing * 0.3 * math.sin(OMEGA * t) for t in times],
    }


def main():
    failures = 0

    # a sine of 0.3 V comes out as -0.3j, the second harmonic and the offset drop out
    times = columns(0, 0.5)["time"]
    value = fundamental(times, [2.5 + 0.3 * math.sin(OMEGA * t) + 0.05 * math.sin(2 * OMEGA * t) for t in times],
                        WINDOW["begin"], WINDOW["stop"])
    if abs(value - (-0.3j)) > 1e-3:
        print(f"fundamental of a 0.3 V sine: {value}")
        failures += 1

    # 20 fF, its gate at half the drive, so the device alone is 40 fF
    branch, device, _ = effective(columns(20e-15, 0.5), WINDOW, "a")
    if abs(branch - 20e-15) > 0.2e-15 or abs(device - 40e-15) > 0.4e-15:
        print(f"20 fF read as {branch * 1e15:.3f} fF and {device * 1e15:.3f} fF")
        failures += 1

    # a current of the wrong sign reads negative
    branch, _, _ = effective(columns(20e-15, 0.5, sign=-1), WINDOW, "a")
    if branch > -19.8e-15:
        print(f"a reversed current read {branch * 1e15:.3f} fF")
        failures += 1

    # a window with no samples fails
    try:
        effective(columns(20e-15, 0.5), dict(begin=5e-9, stop=6e-9), "a")
        print("a window past the run gave a value")
        failures += 1
    except BenchError:
        pass

    # a missing column fails
    broken = columns(20e-15, 0.5)
    del broken["i(v.xb.vsap)"]
    try:
        effective(broken, WINDOW, "a")
        print("a missing current gave a value")
        failures += 1
    except BenchError:
        pass

    cases = 5
    print(f"{cases - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
