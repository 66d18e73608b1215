import argparse
import math
import sys

import phase_noise as pn
from bench import BenchError, Corner, bias_point, fail, ngspice, write_params

CODES = 32
TWICE_CARRIER = 32e9
SWEEP_START = 20e9
SWEEP_STOP = 50e9
SWEEP_STEP = 50e6


def columns(path):
    """Frequency and complex v(emit) from a wrdata file of one AC run, which writes a complex vector as its
    real and imaginary columns under one name."""
    lines = path.read_text().splitlines() if path.exists() else []
    if len(lines) < 4 or lines[0].split() != ["frequency", "v(emit)", "v(emit)"]:
        raise BenchError(f"{path.name} is missing, empty or not frequency with the complex v(emit)")
    frequencies = []
    impedances = []
    for number, line in enumerate(lines[1:], 2):
        try:
            f, re, im = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not three numbers") from None
        if not all(math.isfinite(v) for v in (f, re, im)):
            raise BenchError(f"{path.name} line {number} holds nan or inf")
        if frequencies and f <= frequencies[-1]:
            raise BenchError(f"{path.name} line {number}: the frequency does not increase")
        frequencies.append(f)
        impedances.append(complex(re, im))
    return frequencies, impedances


def resonance(frequencies, impedances):
    """Frequency of the impedance peak nearest twice the carrier, from a parabola through the largest sample and
    its neighbours. Below the series resonance of the tail inductor with C_X the node is capacitive and its
    impedance rises towards the sweep's start, so only an inner peak counts."""
    magnitudes = [abs(z) for z in impedances]
    peaks = [k for k in range(1, len(magnitudes) - 1) if magnitudes[k - 1] < magnitudes[k] >= magnitudes[k + 1]]
    if not peaks:
        raise BenchError(f"the emitter node's impedance has no peak between {frequencies[0] / 1e9:.3g} and "
                         f"{frequencies[-1] / 1e9:.3g} GHz")
    top = min(peaks, key=lambda k: abs(frequencies[k] - TWICE_CARRIER))
    y1, y2, y3 = magnitudes[top - 1:top + 2]
    shift = 0.5 * (y1 - y3) / (y1 - 2 * y2 + y3)
    return frequencies[top] + shift * (frequencies[top + 1] - frequencies[top])


def quality(frequencies, impedances, frequency):
    """|Z| and Q at one frequency, Q from the slope of the node's susceptance, f (dB/df) / 2G.

    At the peak this equals the phase-slope Q, (w/2)|dphi/dw|, and it stays the ratio of stored energy to loss
    away from the peak, where the phase slope of the impedance falls with the detuning."""
    steps = [abs(f - frequency) for f in frequencies]
    index = min(range(len(frequencies)), key=steps.__getitem__)
    if steps[index] > 1e-6 * frequency or index == 0 or index == len(frequencies) - 1:
        raise BenchError(f"{frequency / 1e9:g} GHz is not an inner point of the sweep")
    below, at, above = (1 / impedances[k] for k in (index - 1, index, index + 1))
    slope = (above.imag - below.imag) / (frequencies[index + 1] - frequencies[index - 1])
    if at.real <= 0:
        raise BenchError(f"the emitter node's conductance at {frequency / 1e9:g} GHz is {at.real:.3g} S, not positive")
    return abs(impedances[index]), frequency * slope / (2 * at.real)


def summary(rows):
    """The code whose resonance lies nearest twice the carrier, its Q and |Z|, and the least Q of all codes;
    rows are (code, resonance, Q, |Z|)."""
    if not rows:
        raise BenchError("no C_S code was read")
    nearest = min(rows, key=lambda row: abs(row[1] - TWICE_CARRIER))
    return dict(code=nearest[0], q=nearest[2], ohm=nearest[3], least_q=min(row[2] for row in rows),
                codes=list(rows))


def node_e(corner, bias, band, vctrl, name="node_e", oscillator=None):
    """AC run of the emitter node at the oscillator's operating point (tail at I3) over every C_S code."""
    oscillator = oscillator or pn.Oscillator(corner)
    rundir = oscillator.folder(name)
    params = {**bias, "vctrl": vctrl}
    params.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    write_params(rundir, "node_e_params.spice", params)

    # every operating point starts from gmin stepping, as in the noise runs
    control = [".control", "set wr_singlescale", "set wr_vecnames", "optran 0 1 1 0 1u 0"]
    points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    files = []
    for code in range(CODES):
        control += [f"alter vc{bit} {corner.vdd * ((code >> bit) & 1):.6g}" for bit in range(5)]
        path = rundir / f"node_e_{code:02d}.txt"
        path.unlink(missing_ok=True)
        control += [f"ac lin {points} {SWEEP_START:.6g} {SWEEP_STOP:.6g}", f"wrdata {path.name} v(emit)"]
        files.append((code, path))
    control += ["quit", ".endc"]
    (rundir / "node_e_control.spice").write_text("\n".join(control) + "\n")
    with pn.SLOTS:
        ngspice(rundir, "node_e_ac.sp", name)

    rows = []
    for code, path in files:
        frequencies, impedances = columns(path)
        ohm, q = quality(frequencies, impedances, TWICE_CARRIER)
        rows.append((code, resonance(frequencies, impedances), q, ohm))
    return summary(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--vctrl", type=float, default=0.6)
    args = parser.parse_args()
    corner = Corner(args.corner, "node_e")
    try:
        corner.write_cells()
        result = node_e(corner, bias_point(corner), args.band, args.vctrl)
    except BenchError as error:
        fail(str(error))
    for code, f_res, q, ohm in result["codes"]:
        print(f"# code {code}: resonance {f_res / 1e9:.3f} GHz, Q {q:.3g} and {ohm:.3g} ohm at 32 GHz")
    print(f"resonance_code = {result['code']}")
    print(f"node_q = {result['q']:.4g}")
    print(f"node_ohm = {result['ohm']:.4g}")
    print(f"node_q_least = {result['least_q']:.4g}")


if __name__ == "__main__":
    sys.exit(main())
