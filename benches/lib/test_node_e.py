#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import node_e  # noqa: E402
from bench import ROOT  # noqa: E402
from checks import check, close, fails, report  # noqa: E402

CASES = ROOT / "tests/cases/node_e"

# a parallel tank of 100 ohm and 50 pH resonating at 30 GHz
frequencies, impedances = node_e.columns(CASES / "rlc.txt")
close("resonance of the tank", node_e.resonance(frequencies, impedances), 30e9, 1e-3)
omega = 2 * math.pi * 30e9
close("Q at the peak", node_e.quality(frequencies, impedances, 30e9)[1], 100 / (omega * 50e-12), 1e-3)
close("|Z| at the peak", node_e.quality(frequencies, impedances, 30e9)[0], 100.0, 1e-3)
omega = 2 * math.pi * 32e9
capacitance = 1 / ((2 * math.pi * 30e9) ** 2 * 50e-12)
close("Q above the peak", node_e.quality(frequencies, impedances, 32e9)[1],
      100 * (omega * capacitance + 1 / (omega * 50e-12)) / 2, 1e-3)
close("|Z| above the peak", node_e.quality(frequencies, impedances, 32e9)[0],
      abs(1 / complex(0.01, omega * capacitance - 1 / (omega * 50e-12))), 1e-6)
# the same node behind a tail inductor on C_X, capacitive and rising below the inductor's series resonance
def branch_impedance(f):
    w = 2 * math.pi * f
    return 1 / (0.02 + 1j * w * 1.5e-12 + 1 / complex(0.3, w * 20e-12 - 1 / (w * 3e-12)))


peak = max((20e9 + k * 1e6 for k in range(40001)), key=lambda f: abs(branch_impedance(f)))
close("inner peak above a rising start", node_e.resonance(*node_e.columns(CASES / "tail_branch.txt")), peak, 1e-3)
check("inner peak lies well above the sweep's start", peak > 25e9)

fails("a frequency between points", lambda: node_e.quality(frequencies, impedances, 32.01e9), "inner point")
fails("a frequency outside the sweep", lambda: node_e.quality(frequencies, impedances, 45e9), "inner point")
fails("a peak beyond the sweep", lambda: node_e.resonance(*node_e.columns(CASES / "rlc_above.txt")), "no peak")
fails("a negative conductance", lambda: node_e.quality(*node_e.columns(CASES / "rlc_negative.txt"), 32e9), "not positive")

# files
fails("garbled file", lambda: node_e.columns(CASES / "rlc_garbled.txt"), "three numbers")
fails("nan in a file", lambda: node_e.columns(CASES / "rlc_nan.txt"), "nan")
fails("one column of v(emit)", lambda: node_e.columns(CASES / "rlc_header.txt"), "complex")
fails("missing file", lambda: node_e.columns(CASES / "absent.txt"), "missing")

# the nearest code and the least Q, each given in both orders
rows = [(3, 33.0e9, 4.5, 20.0), (4, 31.5e9, 5.5, 22.0), (5, 30.0e9, 6.5, 21.0)]
for order in (rows, rows[::-1]):
    result = node_e.summary(order)
    check(f"nearest code in order {[r[0] for r in order]}", result["code"] == 4)
    close("Q at the nearest code", result["q"], 5.5, 1e-12)
    close("|Z| at the nearest code", result["ohm"], 22.0, 1e-12)
    close("least Q", result["least_q"], 4.5, 1e-12)
check("code below and above twice the carrier", node_e.summary([(1, 32.4e9, 5, 1), (2, 31.7e9, 5, 1)])["code"] == 2)
check("code above and below twice the carrier", node_e.summary([(1, 31.6e9, 5, 1), (2, 32.3e9, 5, 1)])["code"] == 2)
fails("no codes", lambda: node_e.summary([]), "no C_S code")

report()
