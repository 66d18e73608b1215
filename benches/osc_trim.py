#!/usr/bin/env python3
import argparse
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import node_e  # noqa: E402
import phase_noise as pn  # noqa: E402
from bench import BenchError, Corner, bias_point, fail, print_cost  # noqa: E402
from design import FREF, RATIO, RECENTRE, WINDOW  # noqa: E402

TARGET = RATIO * FREF
MIDDLE = sum(WINDOW) / 2
CODES = 32
CS_START = 16
# the register's reset value, added to the search result as the logic adds it
CS_OFFSET = 0
OFFSET_HZ = 1e5

# band search and calibration
SEARCH_STEP = 1.0e-12
SEARCH_LENGTH = 2.5e-9
SEARCH_FROM = 1.7e-9
TUNE_POINTS = (0.5, 0.6, 0.7)
# the I3 curve's window ends place only the noise sweep's codes, so they are run after a search that passed,
# or at once when the lock voltage lies outside the inner points
TUNE_EDGES = (0.35, 0.85)
# I1 is tuned over the re-centring window only, and every trim reading adds a point
TUNE_POINTS_I1 = (0.45, 0.6, 0.75)
CALIBRATION_CODES = (0, 8, 16, 24, 31)
CODE_SETTLE = 1.2e-9
READ = 0.4e-9
I1_SETTLE = 4.0e-9
TUNE_START = 1.5e-9
RECENTRE_STEPS = 3
RESTARTS = 2

# trim readings, one transient a code, at one step for both currents
# at 0.625 ps halving the step still moved the difference by 0.2 of the one-code signal at tt
TRIM_STEP = 0.5e-12
# the regulator output and the base bias creep for some nanoseconds after the start, which moved the second
# I1 reading 0.5 MHz from the first with a 1.5 ns start and 0.04 MHz with 4.5 ns
TRIM_START = 4.5e-9
# the envelope rings near 1 ghz after a 6-leg step, and at 1.8 ns the readings still moved with the step
TAIL_SETTLE = 2.2e-9
TAIL_READ = 0.6e-9
DRIFT_SHARE = 0.1
CONVERGENCE_SHARE = 0.1

# df/dI at I3 over every code, 16 legs against 15 in two transients with the same code sequence, so that
# the settling after each code change is common to both and drops out of the difference
SWEEP_STEP = 1.25e-12
SWEEP_START = 1.5e-9
SWEEP_SETTLE = 0.6e-9
SWEEP_READ = 0.3e-9

# bound on the nominal time points (length over step) of all transients of a corner: the search and its checks
# take up to about 340,000 and the noise sweep about 150,000 more, so a search that restarts fails here and not
# at signoff's time limit
POINT_LIMIT = 500_000

SPREAD_CODES = (0, 16, 31)
HALF_CHECK_CODE = 16


def hold_run(oscillator, bias, band, code, vctrl, name):
    plan = pn.Plan()
    segment = plan.hold(SEARCH_LENGTH, SEARCH_FROM, band, code, "I3", vctrl)
    wave = pn.transient(oscillator, bias, plan, SEARCH_STEP, name)
    return pn.frequency(wave, segment["begin"], segment["stop"])


def band_search(oscillator, bias):
    """Band whose mid-window frequency at I3 lies nearest the target, with its neighbours."""
    low, high = 0, 31
    seen = {}
    while low < high:
        band = (low + high + 1) // 2
        seen[band] = hold_run(oscillator, bias, band, CS_START, MIDDLE, f"band{band:02d}")
        # a higher band code adds capacitance, so frequency falls with the code
        if seen[band] >= TARGET:
            low = band
        else:
            high = band - 1
    for band in (low, low + 1):
        if band <= 31 and band not in seen:
            seen[band] = hold_run(oscillator, bias, band, CS_START, MIDDLE, f"band{band:02d}")
    band = min((b for b in (low, low + 1) if b <= 31), key=lambda b: abs(seen[b] - TARGET))
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 31 and neighbour not in seen:
            seen[neighbour] = hold_run(oscillator, bias, neighbour, CS_START, MIDDLE, f"band{neighbour:02d}")
    return band, seen


def tail_run(oscillator, bias, band, code, vctrl, name):
    """Frequency at I1 after a start at I3; the envelope near start-up takes nanoseconds to settle."""
    plan = pn.Plan()
    plan.hold(TUNE_START, 0.0, band, code, "I3", vctrl)
    segment = plan.hold(I1_SETTLE + READ, I1_SETTLE, band, code, "I1", vctrl)
    wave = pn.transient(oscillator, bias, plan, SEARCH_STEP, name)
    return pn.frequency(wave, segment["begin"], segment["stop"])


def inverse(curve, frequency):
    """Control voltage for a frequency on a rising piecewise-linear tuning curve, extrapolated past its ends."""
    for (v1, f1), (v2, f2) in zip(curve, curve[1:]):
        if f1 <= frequency <= f2 or (frequency < f1 and v1 == curve[0][0]) or (frequency > f2 and v2 == curve[-1][0]):
            return v1 + (frequency - f1) * (v2 - v1) / (f2 - f1)
    raise BenchError("frequency outside the tuning curve")


def slope(curve, vctrl):
    """Gain at a control voltage from the parabola through the three nearest points of the curve, or the end
    segment's gain past either end."""
    if vctrl <= curve[0][0]:
        return (curve[1][1] - curve[0][1]) / (curve[1][0] - curve[0][0])
    if vctrl >= curve[-1][0]:
        return (curve[-1][1] - curve[-2][1]) / (curve[-1][0] - curve[-2][0])
    nearest = sorted(sorted(curve, key=lambda point: abs(point[0] - vctrl))[:3])
    (v1, f1), (v2, f2), (v3, f3) = nearest
    a = ((f3 - f2) / (v3 - v2) - (f2 - f1) / (v2 - v1)) / (v3 - v1)
    return (f2 - f1) / (v2 - v1) + a * (2 * vctrl - v1 - v2)


def rising(curve, tail, band):
    if any(f2 <= f1 for (_, f1), (_, f2) in zip(curve, curve[1:])):
        raise BenchError(f"the tuning curve at {tail} in band {band} does not rise with vctrl: "
                         + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in curve))
    return curve


def add_edges(oscillator, bias, curves, band):
    """Adds the window ends to the I3 tuning curve (or curves) where they are missing."""
    missing = [v for v in TUNE_EDGES if all(abs(v - point[0]) > 1e-9 for point in curves[0])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {v: pool.submit(hold_run, oscillator, bias, band, CS_START, v, f"tune_i3_{v:.2f}") for v in missing}
        points = [(v, job.result()) for v, job in jobs.items()]
    for curve in curves:
        curve[:] = rising(sorted(curve + points), "I3", band)
    return points


def calibrate(oscillator, bias, band, seen):
    """Tuning curves at code 16 at I3 and I1, and the frequency shift of each code against code 16, so that
    each reading can be taken at the control voltage that holds the target, as the loop holds it."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        high = {v: pool.submit(hold_run, oscillator, bias, band, CS_START, v, f"tune_i3_{v:.2f}")
                for v in TUNE_POINTS if v != MIDDLE}
        low = {v: pool.submit(tail_run, oscillator, bias, band, CS_START, v, f"tune_i1_{v:.2f}")
               for v in TUNE_POINTS_I1}
        curves = {"I3": sorted([(v, job.result()) for v, job in high.items()] + [(MIDDLE, seen[band])]),
                  "I1": sorted((v, job.result()) for v, job in low.items())}
    for tail, curve in curves.items():
        rising(curve, tail, band)
    vctrl = inverse(curves["I3"], TARGET)
    if not TUNE_POINTS[0] <= vctrl <= TUNE_POINTS[-1]:
        add_edges(oscillator, bias, [curves["I3"]], band)
        vctrl = inverse(curves["I3"], TARGET)
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise BenchError(f"band {band} reaches {TARGET / 1e9:.3f} GHz only at vctrl {vctrl:.3f} V")

    # code shifts at the lock voltage, both tail settings in one transient
    plan = pn.Plan()
    plan.hold(SEARCH_FROM, 0.0, band, CALIBRATION_CODES[0], "I3", vctrl)
    high = [plan.hold(CODE_SETTLE + READ, CODE_SETTLE, band, code, "I3", vctrl) for code in CALIBRATION_CODES]
    low = [plan.hold((I1_SETTLE if index == 0 else CODE_SETTLE) + READ, I1_SETTLE if index == 0 else CODE_SETTLE,
                     band, code, "I1", vctrl) for index, code in enumerate(reversed(CALIBRATION_CODES))]
    wave = pn.transient(oscillator, bias, plan, SEARCH_STEP, "calibration")
    shifts = {}
    for tail, segments in (("I3", high), ("I1", low)):
        found = {s["cs"]: pn.frequency(wave, s["begin"], s["stop"]) for s in segments}
        shifts[tail] = [(code, found[code] - found[CS_START]) for code in CALIBRATION_CODES]
    return dict(band=band, vctrl=vctrl, seen=seen, curves=curves, shifts=shifts,
                tuned={tail: list(curve) for tail, curve in curves.items()})


def held_vctrl(calibration, tail, band, code):
    """The control voltage that holds the target at a tail setting, band and code, from the tuning curve at
    code 16, the code's shift and the band's step at mid window; None for a band that was not measured."""
    seen = calibration["seen"]
    if band not in seen:
        return None
    step = seen[band] - seen[calibration["band"]]
    shift = lagrange(calibration["shifts"][tail], code)
    return inverse(calibration["curves"][tail], TARGET - shift - step)


def learn(calibration, tail, band, code, vctrl, frequency):
    """Adds a reading to the tuning curve as its equivalent at code 16 in the lock band, so that later readings
    land nearer the target; a point that would make the curve fall is left out."""
    seen = calibration["seen"]
    step = seen[band] - seen[calibration["band"]]
    point = (vctrl, frequency - lagrange(calibration["shifts"][tail], code) - step)
    curve = sorted([p for p in calibration["curves"][tail] if abs(p[0] - vctrl) > 1e-3] + [point])
    if all(f2 > f1 for (_, f1), (_, f2) in zip(curve, curve[1:])):
        calibration["curves"][tail] = curve


def gain(calibration, tail, vctrl):
    return slope(calibration["curves"][tail], vctrl)


def tuned_gain(calibration, tail, vctrl):
    """Gain from the tuning runs alone. The learned points carry each reading's error through the code shift,
    and three of them a few millivolts apart can make a parabola's slope several times too steep."""
    return slope(calibration["tuned"][tail], vctrl)


def lagrange(points, x):
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        term = yi
        for j, (xj, _) in enumerate(points):
            if i != j:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def recentre(calibration, tail, band, code):
    """Band and control voltage after re-centring: the band steps toward the target, at most three times,
    until the control voltage lies between the thresholds; None when it never does."""
    for _ in range(RECENTRE_STEPS + 1):
        vctrl = held_vctrl(calibration, tail, band, code)
        if vctrl is None:
            return None
        if RECENTRE[0] <= vctrl <= RECENTRE[1]:
            return band, vctrl
        # a low control voltage means a fast oscillator, which a higher band code slows
        band += 1 if vctrl < RECENTRE[0] else -1
        if not 0 <= band <= 31:
            return None
    return None


def operating_place(calibration, band, code):
    """Band and control voltage at I3 for a code: as re-centring leaves them, or where re-centring fails,
    the band that holds the target nearest mid window inside the control window."""
    placed = recentre(calibration, "I3", band, code)
    if placed is not None:
        return placed, True
    options = [(b, held_vctrl(calibration, "I3", b, code)) for b in sorted(calibration["seen"])]
    options = [(b, v) for b, v in options if v is not None and WINDOW[0] <= v <= WINDOW[1]]
    if not options:
        raise BenchError(f"no band measured holds {TARGET / 1e9:g} GHz at I3 within the control window at code {code}")
    return min(options, key=lambda option: abs(option[1] - MIDDLE)), False


def reading(oscillator, bias, band, code, vctrl, step, name):
    """I1, I2, I1 at one held code and control voltage. An I2 segment comes first, so that both I1 readings
    follow the same step from I2 and settle alike."""
    plan = pn.Plan()
    plan.hold(TRIM_START, 0.0, band, code, "I3", vctrl)
    plan.hold(TAIL_SETTLE + TAIL_READ, TAIL_SETTLE, band, code, "I2", vctrl)
    first = plan.hold(TAIL_SETTLE + TAIL_READ, TAIL_SETTLE, band, code, "I1", vctrl)
    second = plan.hold(TAIL_SETTLE + TAIL_READ, TAIL_SETTLE, band, code, "I2", vctrl)
    third = plan.hold(TAIL_SETTLE + TAIL_READ, TAIL_SETTLE, band, code, "I1", vctrl)
    wave = pn.transient(oscillator, bias, plan, step, name)
    a1, b, a2 = (pn.frequency(wave, s["begin"], s["stop"]) for s in (first, second, third))
    return dict(code=code, band=band, vctrl=vctrl, a1=a1, b=b, a2=a2, difference=b - (a1 + a2) / 2, drift=a2 - a1)


def trim_search(read, place=lambda code: (None, None)):
    """The logic's search: from code 16 in steps of 8, 4, 2 and 1, the code grows when f(I2) < f(I1).
    place gives the band and control voltage that re-centring leaves at a code; a band step after the
    first decision restarts the steps from the current code, at most twice."""
    code, step = CS_START, 8
    readings = []
    band = None
    restarts = 0
    while True:
        placed = place(code)
        if placed is None:
            return dict(readings=readings, final=None, failure=f"re-centring finds no band for code {code}")
        if band is not None and placed[0] != band:
            restarts += 1
            step = 8
            if restarts > RESTARTS:
                return dict(readings=readings, final=None, failure="the band moved more than twice during the trim")
        band = placed[0]
        result = read(code, len(readings) + 1, *placed)
        readings.append(result)
        grow = result["difference"] < 0
        result["grow"] = grow
        if step == 0:
            final = code if grow or code == 0 else code - 1
            break
        code = min(max(code + (step if grow else -step), 0), 31)
        step >>= 1
    grew = [r["grow"] for r in readings]
    if all(grew) or not any(grew):
        return dict(readings=readings, final=None, failure="the sign of f(I2) - f(I1) never changes")
    if (readings[-1]["code"] == 31 and grew[-1]) or (readings[-1]["code"] == 0 and not grew[-1]):
        return dict(readings=readings, final=None, failure="the search ends on a range end")
    return dict(readings=readings, final=final, failure=None, band=band)


def one_code_signal(readings):
    """Change of f(I2) - f(I1) per code, from the nearest readings on either side of the zero."""
    grow = [r for r in readings if r["difference"] < 0]
    shrink = [r for r in readings if r["difference"] >= 0]
    if not grow or not shrink:
        return None
    a = min(grow, key=lambda r: abs(r["difference"]))
    b = min(shrink, key=lambda r: abs(r["difference"]))
    if a["code"] == b["code"]:
        return None
    return (b["difference"] - a["difference"]) / (b["code"] - a["code"])


def drift_share(readings, lsb):
    """Largest change between the two I1 readings of a code, against the one-code signal."""
    if not readings or not lsb or lsb <= 0:
        raise BenchError("no readings or no one-code signal to judge the drift against")
    return max(abs(r["drift"]) for r in readings) / lsb


def tail_sweep(corner, bias, places):
    """Frequency and tail current at I3 for every code, each at the band and control voltage that hold the
    target there, with 16 and with 15 legs."""
    plan = pn.Plan()
    plan.hold(SWEEP_START, 0.0, places[0][0], 0, "I3", places[0][1])
    segments = [plan.hold(SWEEP_SETTLE + SWEEP_READ, SWEEP_SETTLE, places[code][0], code, "I3", places[code][1])
                for code in range(CODES)]
    def run(legs):
        oscillator = pn.Oscillator(corner, i3_legs=legs)
        wave = pn.transient(oscillator, bias, plan, SWEEP_STEP, f"sweep_legs{legs}")
        return [(pn.frequency(wave, s["begin"], s["stop"]), pn.average_current(wave, s["begin"], s["stop"]))
                for s in segments]

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip((16, 15), pool.map(run, (16, 15))))
    rows = []
    for code in range(CODES):
        (f16, i16), (f15, i15) = runs[16][code], runs[15][code]
        rows.append(dict(code=code, band=places[code][0], vctrl=places[code][1], f=f16, current=i16,
                         dfdi=(f16 - f15) / (i16 - i15)))
    return rows


def sensitivity(oscillator, bias, places, code, period, name, step=pn.ISF_STEP, scale=1.0):
    """Kicks at one code in a transient of its own, started at that code, so that no code change is still
    settling under the kicks."""
    band, vctrl = places[code]
    plan = pn.Plan()
    plan.hold(pn.ISF_START, 0.0, band, code, "I3", vctrl)
    block = pn.kick_plan(plan, band, code, vctrl, period, pn.ISF_SETTLE, scale * pn.TANK_CHARGE,
                         scale * pn.EMIT_CHARGE)
    wave = pn.transient(oscillator, bias, plan, step, name)
    segment = block["segment"]
    reference_end = block["kicks"][0][0]
    final_begin = block["kicks"][-1][0] + block["spacing"]
    edges = pn.crossings(wave, segment["begin"], segment["stop"], period)
    results, drift = pn.isf_from_crossings(edges, block["kicks"], block["spacing"], reference_end, final_begin)
    carrier = pn.frequency(wave, segment["begin"], reference_end)
    points = pn.bias_points(wave, segment["begin"], 1 / carrier, pn.BIAS_POINTS)
    return dict(code=code, scale=scale, step=step, results=results, drift=drift, carrier=carrier, points=points)


def sensitivities(oscillator, bias, places, jobs, period):
    """Kicked runs two at a time; jobs are (code, name, step, scale)."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = [pool.submit(sensitivity, oscillator, bias, places, code, period, name, step, scale)
                   for code, name, step, scale in jobs]
        return [future.result() for future in futures]


def isf_change(entry, reference):
    """Largest difference of two kick sets at the same phases, against the reference's largest response."""
    worst = 0.0
    for node, span in (("tankp", 1.0), ("emit", 0.5)):
        samples = [(phase % span, value) for phase, where, value in reference["results"] if where == node]
        for phase, where, value in entry["results"]:
            if where == node:
                worst = max(worst, abs(value - pn.interpolate_periodic(samples, span, phase % span)))
    return worst / max(abs(value) for _, _, value in reference["results"])


def white_rates(oscillator, bias, places, entry, name):
    band, vctrl = places[entry["code"]]
    held = pn.held_noise(oscillator, bias, band, entry["code"], vctrl, entry["points"], entry["carrier"], name)
    return pn.white_rates(entry["results"], entry["points"], held, entry["carrier"])


def interpolated(measured, code):
    """Log-linear interpolation of the white rates between the codes measured."""
    codes = sorted(measured)
    if code in measured:
        return measured[code]
    below = max((c for c in codes if c < code), default=codes[0])
    above = min((c for c in codes if c > code), default=codes[-1])
    if below == above:
        return measured[below]
    x = (code - below) / (above - below)
    return {key: math.exp((1 - x) * math.log(max(measured[below][key], 1e-300))
                          + x * math.log(max(measured[above][key], 1e-300)))
            for key in measured[below]}


def code_noise(rates, row, low, kvco):
    """dBc/Hz at the offset by source for one code."""
    return {key: values[0] for key, values in pn.budget(rates, low, row["dfdi"], kvco, [OFFSET_HZ]).items()}


def placed_codes(calibration, band):
    """Band and control voltage of every code at I3, with the codes where re-centring fails."""
    places, unplaced = [], []
    for code in range(CODES):
        placed, centred = operating_place(calibration, band, code)
        if not centred:
            unplaced.append((code, placed))
        places.append(placed)
    return places, unplaced


def sweep_and_spread(corner, oscillator, bias, calibration, places, period, abandon):
    """The df/dI sweep, then the kicked runs and their held noise at the spread codes, each at the control voltage
    that the sweep's own frequency puts on the target. It needs no trim reading, so it runs beside the search."""
    sweep = tail_sweep(corner, bias, places)
    errors = [(row["f"] - TARGET) / gain(calibration, "I3", row["vctrl"]) for row in sweep]
    corrected = [(b, v - e) if b == calibration["band"] else (b, v) for (b, v), e in zip(places, errors)]
    if abandon.is_set():
        return None
    spread = sensitivities(oscillator, bias, corrected, [(code, f"isf_cs{code:02d}", pn.ISF_STEP, 1.0)
                                                         for code in SPREAD_CODES], period)
    if abandon.is_set():
        return None
    with ThreadPoolExecutor(max_workers=len(spread)) as pool:
        jobs = {entry["code"]: pool.submit(white_rates, oscillator, bias, corrected, entry,
                                           f"held_cs{entry['code']:02d}") for entry in spread}
        measured = {code: job.result() for code, job in jobs.items()}
    return dict(sweep=sweep, errors=errors, places=corrected, spread=spread, measured=measured)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    parser.add_argument("--full", action="store_true",
                        help="go on to the phase-noise sweep after a failed search, for the record")
    args = parser.parse_args()
    # two corners can share the two simulator slots of one job
    pn.SLOTS = threading.BoundedSemaphore(int(os.environ.get("OSC_TRIM_SLOTS", pn.WORKERS)))
    # the full sweep for the record runs outside signoff and is not bounded
    pn.POINT_LIMIT = None if args.full else POINT_LIMIT
    corner = Corner(args.corner, "osc_trim")
    problems = []
    try:
        corner.write_cells()
        bias = bias_point(corner)
        oscillator = pn.Oscillator(corner)

        # band, tuning curves and code shifts
        band, seen = band_search(oscillator, bias)
        calibration = calibrate(oscillator, bias, band, seen)
        lock = calibration["vctrl"]
        print(f"# band {band}, vctrl {lock:.4f} V for {TARGET / 1e9:g} GHz at C_S code {CS_START}, "
              f"Kvco {gain(calibration, 'I3', lock) / 1e6:.1f} MHz/V there (schematic)")
        for tail, curve in calibration["curves"].items():
            print(f"# tuning at {tail}, code {CS_START}: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in curve))
        for tail, shifts in calibration["shifts"].items():
            print(f"# code shifts at {tail}, vctrl {lock:.4f} V: "
                  + ", ".join(f"{code} {shift / 1e6:+.2f} MHz" for code, shift in shifts))

        # emitter node at the lock point, AC at the operating point
        node = node_e.node_e(corner, bias, band, lock, oscillator=oscillator)
        for code, resonance, q, ohm in node["codes"]:
            print(f"# code {code}: emitter node resonance {resonance / 1e9:.3f} GHz, "
                  f"Q {q:.3g} and {ohm:.3g} ohm at 32 GHz (schematic)")
        print(f"resonance_code = {node['code']}")
        print(f"node_q = {node['q']:.4g}")
        print(f"node_ohm = {node['ohm']:.4g}")
        print(f"node_q_least = {node['least_q']:.4g}")

        # the logic's search at I1, each reading where re-centring leaves the loop
        def place_low(code):
            return recentre(calibration, "I1", band, code)

        def read_low(code, number, at, vctrl):
            result = reading(oscillator, bias, at, code, vctrl, TRIM_STEP, f"trim{number}_cs{code:02d}")
            learn(calibration, "I1", at, code, vctrl, (result["a1"] + result["a2"]) / 2)
            return result

        # the sweep and the spread kicks start only after the search and its checks have passed, so that a
        # failing trim costs no more than its own readings
        period = 1 / TARGET
        abandon = threading.Event()
        background = ThreadPoolExecutor(max_workers=1)
        search = trim_search(read_low, place_low)
        for read in search["readings"]:
            print(f"# trim reading at code {read['code']}, band {read['band']}, vctrl {read['vctrl']:.4f} V: "
                  f"I1 {read['a1'] / 1e6:.3f}, I2 {read['b'] / 1e6:.3f}, I1 again {read['a2'] / 1e6:.3f} MHz, "
                  f"f(I2) - f(I1) {read['difference'] / 1e6:+.3f} MHz, {'grow' if read['grow'] else 'shrink'}")
        if search["readings"]:
            worst = max(abs(((r["a1"] + r["a2"]) / 2 - TARGET) / gain(calibration, "I1", r["vctrl"]))
                        for r in search["readings"])
            print(f"# the I1 readings sit within {worst * 1e3:.1f} mV of the vctrl that holds {TARGET / 1e9:g} GHz")
        # without a rule code the row has no figure, so the phase-noise sweep would only cost time
        if search["failure"] and not args.full:
            raise BenchError(search["failure"])

        # the drift of the search's own readings is judged before the half-step run, which costs two readings
        rule = None
        if search["failure"]:
            problems.append(search["failure"])
        else:
            rule = min(max(search["final"] + CS_OFFSET, 0), 31)
            lsb = one_code_signal(search["readings"])
            if lsb is None or lsb <= 0:
                problems.append("the readings give no one-code signal of the expected sign")
            elif place_low(rule) is None:
                problems.append(f"re-centring finds no band for the rule's code {rule}")
            else:
                at, vctrl = place_low(rule)
                print(f"one_code_signal_mhz = {lsb / 1e6:.4g}")
                print(f"vctrl_per_lsb_mv = {lsb / tuned_gain(calibration, 'I1', vctrl) * 1e3:.4g}")
                drift = drift_share(search["readings"], lsb)
                if drift >= DRIFT_SHARE and not args.full:
                    print(f"reading_drift_lsb = {drift:.3g}")
                    problems.append(f"the two I1 readings of a code differ by {drift:.2f} of the one-code signal")
                else:
                    done = {r["code"]: r for r in search["readings"] if r["band"] == at}
                    with ThreadPoolExecutor(max_workers=2) as pool:
                        half_job = pool.submit(reading, oscillator, bias, at, rule, vctrl, TRIM_STEP / 2,
                                               f"rule_cs{rule:02d}_half_step")
                        full = done.get(rule) or reading(oscillator, bias, at, rule, vctrl, TRIM_STEP,
                                                         f"rule_cs{rule:02d}")
                        half = half_job.result()
                    drift = drift_share(search["readings"] + [full, half], lsb)
                    print(f"reading_drift_lsb = {drift:.3g}")
                    if drift >= DRIFT_SHARE:
                        problems.append(f"the two I1 readings of a code differ by {drift:.2f} of the one-code signal")
                    moved = abs(half["difference"] - full["difference"]) / lsb
                    print(f"# at code {rule}: f(I2) - f(I1) {full['difference'] / 1e6:+.4f} MHz at "
                          f"{TRIM_STEP * 1e12:g} ps, {half['difference'] / 1e6:+.4f} MHz at {TRIM_STEP * 0.5e12:g} ps")
                    print(f"half_step_change_lsb = {moved:.3g}")
                    if moved >= CONVERGENCE_SHARE:
                        problems.append(f"halving the step moves f(I2) - f(I1) by {moved:.2f} of the one-code signal")

        if problems and not args.full:
            raise BenchError("; ".join(problems))

        edges = add_edges(oscillator, bias, [calibration["curves"]["I3"], calibration["tuned"]["I3"]], band)
        if edges:
            print(f"# tuning at I3, code {CS_START}, window ends: "
                  + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in sorted(edges)))
        places, unplaced = placed_codes(calibration, search.get("band") or band)
        for code, placed in unplaced:
            print(f"# code {code}: re-centring fails at I3, taken in band {placed[0]} at vctrl {placed[1]:.3f} V")

        # the sweep's own frequencies moved each code's control voltage onto the target for the kicked runs
        spread_result = background.submit(sweep_and_spread, corner, oscillator, bias, calibration, places, period,
                                          abandon).result()
        background.shutdown()
        sweep, places, spread = spread_result["sweep"], spread_result["places"], spread_result["spread"]
        measured = spread_result["measured"]
        anchor = rule if rule is not None else CS_START
        low = pn.low_frequency_noise(oscillator, bias, places[anchor][0], anchor, places[anchor][1], "low_frequency")
        print(f"# the tail sweep sits within {max(abs(e) for e in spread_result['errors']) * 1e3:.1f} mV of the vctrl "
              f"that holds {TARGET / 1e9:g} GHz at I3")

        def kvco(row):
            return gain(calibration, "I3", row["vctrl"]) if row["band"] == band else gain(calibration, "I3", lock)

        noise = {row["code"]: code_noise(interpolated(measured, row["code"]), row, low, kvco(row)) for row in sweep}
        best = min(noise, key=lambda c: noise[c]["total"])

        # the rule's and the best codes kicked, one more to check the interpolation, and the kicks' own checks
        known = sorted(set(SPREAD_CODES) | {best} | ({rule} if rule is not None else set()))
        widest = max(zip(known, known[1:]), key=lambda pair: pair[1] - pair[0])
        check = (widest[0] + widest[1]) // 2
        extra = [c for c in dict.fromkeys([rule, best, check]) if c is not None and c not in measured]
        predicted = {c: noise[c]["total"] for c in extra}
        more = sensitivities(oscillator, bias, places,
                             [(code, f"isf_cs{code:02d}", pn.ISF_STEP, 1.0) for code in extra]
                             + [(HALF_CHECK_CODE, "isf_half_kick", pn.ISF_STEP, 0.5),
                                (HALF_CHECK_CODE, "isf_half_step", pn.ISF_STEP / 2, 1.0)], period)
        for entry in more:
            if entry["scale"] == 1.0 and entry["step"] == pn.ISF_STEP:
                measured[entry["code"]] = white_rates(oscillator, bias, places, entry, f"held_cs{entry['code']:02d}")
        if check in extra:
            checked = code_noise(measured[check], sweep[check], low, kvco(sweep[check]))["total"]
            print(f"# code {check}: interpolated {predicted[check]:.2f}, kicked {checked:.2f} dBc/Hz at 100 kHz")
            print(f"isf_check_error_db = {checked - predicted[check]:.3g}")
        reference = next(e for e in spread if e["code"] == HALF_CHECK_CODE)
        print(f"# kicked runs drift by {max(e['drift'] for e in spread + more) * 1e6:.3g} ppm between their "
              f"reference windows")
        for label, entry in (("half_kick", more[-2]), ("half_step", more[-1])):
            print(f"isf_{label}_change = {isf_change(entry, reference):.3g}")
            rates = white_rates(oscillator, bias, places, entry, f"held_{label}")
            row = sweep[HALF_CHECK_CODE]
            moved = code_noise(rates, row, low, kvco(row))["total"] - code_noise(measured[HALF_CHECK_CODE], row, low,
                                                                                kvco(row))["total"]
            print(f"isf_{label}_change_db = {moved:.3g}")

        noise = {row["code"]: code_noise(interpolated(measured, row["code"]), row, low, kvco(row)) for row in sweep}
        best = min(noise, key=lambda c: noise[c]["total"])
        for row in sweep:
            parts = noise[row["code"]]
            where = "kicked" if row["code"] in measured else "interpolated"
            print(f"# code {row['code']}: {parts['total']:.2f} dBc/Hz at 100 kHz ({where}), band {row['band']}, "
                  f"vctrl {row['vctrl']:.4f} V, {row['f'] / 1e6:.2f} MHz, df/dI at I3 {row['dfdi'] / 1e9:+.3f} MHz/mA")
        shown = rule if rule is not None else best
        print(f"# sources at code {shown}, 100 kHz, estimates from impulse sensitivity and .noise:")
        for key, value in noise[shown].items():
            print(f"#   {key}: {value:.2f} dBc/Hz")
        if best not in measured:
            print(f"# the best code {best} has interpolated white sources only")
        print(f"tail_noise_na_per_rthz = {math.sqrt(pn.at_frequency(low['tail'], OFFSET_HZ)) * 1e9:.4g}")
        print(f"best_code = {best}")
        print(f"best_phase_noise_dbc = {noise[best]['total']:.4g}")
        print(f"lock_band = {band}")
        print(f"lock_vctrl_v = {lock:.4g}")
        if problems:
            raise BenchError("; ".join(problems))
        print(f"rule_code = {rule}")
        print(f"rule_phase_noise_dbc = {noise[rule]['total']:.4g}")
        print(f"rule_penalty_db = {noise[rule]['total'] - noise[best]['total']:.4g}")
        print_cost()
    except BenchError as error:
        print_cost()
        fail(str(error))


if __name__ == "__main__":
    main()
