#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import design  # noqa: E402
from bench import (COST, ROOT, TRANSIENT_START, BenchError, Corner, bias_point, fail, measure, ngspice,  # noqa: E402
                   print_cost, regulator_nodeset, unsolved, write_params)

PERIOD = 1 / design.FREF
TARGET = design.RATIO * design.FREF

# the top band has the least fixed capacitance, so the largest gain
TOP_BAND = 0
# oscillator run: started at the first level, then a step to each level, each read over a window
OSC_LEVELS = (0.35, 0.45, 0.75, 0.85)
OSC_START = 2.0e-9
OSC_RAMP = 0.3e-9
OSC_SETTLE = 0.2e-9
OSC_WINDOW = 0.6e-9

# at each window end: a charge balance with vctrl held at two phases, then the loop started free near its own lock
LOCK_V = (0.4, 0.8)
# the first reference edge, placed so that fb sits low at the operating point for any start phase near lock
TREF = 0.75e-9
# the detector opens a quarter period before the first reference edge, with both inputs low
TEN = TREF - 0.25 * PERIOD
# a balance reads two cycles at phase 0, steps the phase, skips a cycle and reads two more; cycles count from TREF
BALANCE_FIRST = (0.5, 2.5)
BALANCE_STEP_AT = 2.75
BALANCE_SECOND = (3.5, 5.5)
# the balance needs the finer step, because its charge sets the start and a few fC move it by several ps
BALANCE_STEP = 20e-12
MAX_STEP = 40e-12
# two cycles settle the ripple on the filter's second capacitor, then eight are read, so that each half of the
# window holds one whole period of ref_div4, whose clock moves the charge of a cycle by about 0.2 fC
LOCK_CYCLES = 10
LAST = 8
# the mean error may move by this much between the two halves of the read window
SETTLED_PS = 3.0

# the bandgap comes first in both decks and draws the same mismatch, while the LDO draws its own in each
VBG_MATCH = 0.01
VDDA_RANGE = (2.4, 2.6)

# filter: crossover at tt, and x = wc/wz = wp/wc
CROSSOVER = 5.0e6
RATIO_X = 5.0
# vctrl loading beside the filter's own C2: varactors of the top band, pump, idle comparator and wire
VCTRL_LOAD = 0.35e-12

# a mismatch sample locks its phase-domain oscillator at the nominal design's gains and load at the corner, so it
# skips the oscillator run (about a sixth of a run's time); the values are the nominal runs' of the work tree of
# 2026-12-23 02:10 UTC, and the nominal run stops when its own differ by more than GAIN_MATCH
SAMPLE_OSCILLATOR = {
    "tt": {"kvco": (849.6e6, 892.9e6), "load": 435.3e-15},
    "slow": {"kvco": (984.1e6, 659.6e6), "load": 364.7e-15},
    "fast": {"kvco": (856.6e6, 1214e6), "load": 364.3e-15},
}
GAIN_MATCH = 0.1

# the nominal runs' balanced phase at each window end (low, high), where a balance takes its second reading, and
# the shift from there to the free loop's lock, in cycles of fref
# the free loop's vctrl ripple changes the pump's net charge, which the held balance does not see, so a loop started
# at the balanced phase was still moving after thirty cycles. The shifts come from longer runs of the nominal design,
# and a stale shift shows only weakly in the eight-cycle settling check.
LOCK_START = {
    "tt": {"trial": (-0.0064, -0.0104), "shift": (0.0010, 0.0021)},
    "slow": {"trial": (-0.0055, -0.0138), "shift": (0.0012, 0.0026)},
    "fast": {"trial": (-0.0059, -0.0097), "shift": (0.0007, 0.0032)},
}

CASES = ROOT / "tests/cases/pump"
# nodes that the lock deck starts by .ic, which a reused solution must not set
LOCK_IC_NODES = ("vctrl", "xlf.mid", "xosc.theta")


def band_bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(5)}


def icp_bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(3)}


def icp_code(band):
    table = getattr(design, "ICP_TABLE", None)
    if not table or len(table) != 32:
        raise BenchError("benches/lib/design.py has no ICP_TABLE of 32 codes")
    return table[band]


def read_columns(path, names):
    """Columns of a wrdata file with vector names, by name; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in ["time", *names]}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if columns["time"] and values[0] < columns["time"][-1]:
            raise BenchError(f"{path} line {number} goes back in time")
        columns["time"].append(values[0])
        for name in names:
            columns[name].append(values[header.index(name)])
    return columns


def interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            share = (at - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"the record ends at {times[-1]:.4g} s, before {at:.4g} s")


def tone_amplitude(times, values, frequency, start, stop):
    """Peak amplitude of the component at frequency over [start, stop], which must hold whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BenchError(f"the window holds {periods:.4f} periods of {frequency:.4g} Hz")
    if times[0] > start or times[-1] < stop:
        raise BenchError(f"the record spans {times[0]:.4g} to {times[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))

    # exact for the straight lines between points, so that the large mean adds nothing over whole periods
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 <= t0:
            continue
        slope = (v1 - v0) / (t1 - t0)

        def primitive(t, v):
            turn = cmath.exp(-1j * omega * t)
            return v * turn / (-1j * omega) + slope * turn / omega ** 2

        total += primitive(t1, v1) - primitive(t0, v0)
    return 2 / (stop - start) * abs(total)


def spur_dbc(kvco, ripple, fref):
    """Narrowband FM sideband of a ripple of peak amplitude ripple at fref."""
    if kvco <= 0 or ripple <= 0:
        raise BenchError(f"no spur from a gain of {kvco:.4g} Hz/V and a ripple of {ripple:.4g} V")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def settle_drift(whole, half):
    """Change of the mean error from the first to the second half of the read window."""
    return 2 * (half - whole)


def larger_error(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise BenchError("no static error to compare")
    return max(errors, key=abs)


def oscillator(corner):
    """Frequencies at each level in the top band, and the charge per volt that vctrl took on the first step."""
    steps = [OSC_START + OSC_WINDOW + index * (OSC_RAMP + OSC_SETTLE + OSC_WINDOW) for index in range(3)]
    tstop = steps[-1] + OSC_RAMP + OSC_SETTLE + OSC_WINDOW
    write_params(corner.rundir, "osc_params.spice", {
        **band_bits(TOP_BAND), **corner.bias, **{f"v{index + 1}": level for index, level in enumerate(OSC_LEVELS)},
        **{f"t{index + 2}": time for index, time in enumerate(steps)}, "ramp": OSC_RAMP, "tstop": tstop})
    ngspice(corner.rundir, "pump_osc.sp", "osc")
    wave = corner.rundir / "osc_wave.txt"
    ends = [OSC_START + OSC_WINDOW] + [time + OSC_RAMP + OSC_SETTLE + OSC_WINDOW for time in steps]
    frequencies = [measure("freq", wave, "v(tankp)-v(tankn)", "--from", end - OSC_WINDOW, "--to", end)["freq_hz"]
                   for end in ends]

    # the mean current of a 1 V supply is minus its power
    def mean_current(start, stop):
        return measure("power", wave, "--supply", "ctrl=1:i(vctrl)", "--from", start, "--to", stop)["power_ctrl_mw"] * 1e-3

    charge = (mean_current(steps[0], steps[0] + OSC_RAMP) - mean_current(OSC_START, steps[0])) * OSC_RAMP
    return frequencies, charge / (OSC_LEVELS[1] - OSC_LEVELS[0])


def gains(corner):
    """Gain at each end of the window in the top band, and the oscillator's load on vctrl."""
    frequencies, load = oscillator(corner)
    if not 0 < load < 2e-12:
        raise BenchError(f"the oscillator's load on vctrl reads {load * 1e15:.1f} fF")
    ends = []
    for first in (0, 2):
        kvco = (frequencies[first + 1] - frequencies[first]) / (OSC_LEVELS[first + 1] - OSC_LEVELS[first])
        if kvco <= 0:
            raise BenchError(f"oscillator gain is not positive from {OSC_LEVELS[first]} to {OSC_LEVELS[first + 1]} V "
                             f"in band {TOP_BAND}")
        ends.append(kvco)
    return ends, load


def sample_gains(corner):
    """The nominal design's gains and load at the corner, for a mismatch sample."""
    if corner.name not in SAMPLE_OSCILLATOR:
        raise BenchError(f"no nominal oscillator gains for corner {corner.name}, which a mismatch sample needs")
    entry = SAMPLE_OSCILLATOR[corner.name]
    return list(entry["kvco"]), entry["load"]


def stale_gains(measured, load, entry):
    """The names of the nominal figures that differ from a sample table's entry by more than GAIN_MATCH."""
    pairs = [("low gain", measured[0], entry["kvco"][0]), ("high gain", measured[1], entry["kvco"][1]),
             ("load", load, entry["load"])]
    return [f"{name} {value:.4g} against {held:.4g}" for name, value, held in pairs
            if not abs(value / held - 1) <= GAIN_MATCH]


def regulator_start(path, bias):
    """The regulator's first point in a lock deck, which must be the bias deck's bandgap solution and a working LDO."""
    columns = read_columns(path, ["v(vbg)", "v(vdda)"])
    vbg, vdda = columns["v(vbg)"][0], columns["v(vdda)"][0]
    if abs(vbg - bias["bias_vbg"]) > VBG_MATCH or not VDDA_RANGE[0] < vdda < VDDA_RANGE[1]:
        raise BenchError(f"the regulator did not start in {Path(path).name}: vbg {vbg:.4f} V against "
                         f"{bias['bias_vbg']:.4f} V alone, vdda {vdda:.4f} V")
    return vbg, vdda


def start_solution(log):
    """Node voltages of a run's initial transient solution, less the nodes that the lock deck sets by .ic."""
    start = log.find(TRANSIENT_START)
    if start < 0:
        return {}
    solution = {}
    for line in log[start:].splitlines()[1:]:
        words = line.split()
        if words and words[0].startswith("No. of Data Rows"):
            break
        if len(words) != 2 or "#" in words[0] or words[0] in ("Node", "----"):
            continue
        try:
            solution[words[0]] = float(words[1])
        except ValueError:
            continue
    return {node: value for node, value in solution.items() if node.lower() not in LOCK_IC_NODES}


def pump_run(corner, params, tag):
    write_params(corner.rundir, "pump_params.spice", {**corner.bias, **params})
    guide = corner.rundir / "pump_guide.spice"
    reused = getattr(corner, "start", {})
    log = None

    # the last run's solution starts the operating point, which saves its gmin stepping, and a run that fails
    # from it is made again from the operating point alone
    if reused:
        guide.write_text("".join(f".nodeset v({node})={value:.8g}\n" for node, value in reused.items()))
        try:
            log = ngspice(corner.rundir, "pump_lock.sp", tag)
        except BenchError:
            log = None
    if log is None:
        guide.write_text("\n")
        try:
            log = ngspice(corner.rundir, "pump_lock.sp", f"{tag}_alone" if reused else tag)
        except BenchError as error:
            if not unsolved(error):
                raise
            # the same run with the regulator led towards the bias deck's point, checked below like the first
            guide.write_text(regulator_nodeset(corner.bias) + "\n")
            log = ngspice(corner.rundir, "pump_lock.sp", f"{tag}_guided")
    wave = corner.rundir / "pump_wave.txt"
    regulator_start(wave, corner.bias)
    corner.start = start_solution(log)
    return wave


def balanced_phase(points, nominal):
    """Phase of zero net charge from (phase, charge) balances, and whether a measured slope gave it.

    Two balances that bracket zero are interpolated, and so is a pair whose slope lies within a factor 2 of the
    pump's own (nominal, charge per cycle of phase). Otherwise the step is taken at the nominal slope from the
    balance nearest zero, since a flat stretch of the charge curve would send the secant far off.
    """
    if not points:
        raise BenchError("no charge balance to start from")
    bracketing = [(abs(b[0] - a[0]), a, b) for index, a in enumerate(points) for b in points[index + 1:]
                  if a[1] * b[1] < 0]
    if bracketing:
        _, a, b = min(bracketing)
        return a[0] - a[1] * (b[0] - a[0]) / (b[1] - a[1]), True
    if len(points) >= 2:
        a, b = points[-2], points[-1]
        if b[0] != a[0]:
            slope = (b[1] - a[1]) / (b[0] - a[0])
            if 0.5 <= slope / nominal <= 2.0:
                return b[0] - b[1] / slope, True
    nearest = min(points, key=lambda point: abs(point[1]))
    return nearest[0] - nearest[1] / nominal, False


def lock_start(corner):
    """The balance's second phase and the shift to the free loop's lock at each window end, for the corner."""
    if corner.name not in LOCK_START:
        raise BenchError(f"no lock start phases for corner {corner.name}")
    entry = LOCK_START[corner.name]
    return list(zip(entry["trial"], entry["shift"]))


def charge_windows(wave):
    """Net charge per cycle into held vctrl over each of a balance run's two windows."""
    charges = []
    for first, last in (BALANCE_FIRST, BALANCE_SECOND):
        power = measure("power", wave, "--supply", "clamp=1:i(vclamp)", "--from", TREF + first * PERIOD,
                        "--to", TREF + last * PERIOD)
        charges.append(-power["power_clamp_mw"] * 1e-3 * PERIOD)
    return charges


def lock_end(corner, side, vlock, kvco, load, code, trial, shift):
    """Static error and ripple at fref, locked at vlock from the phase that balances the pump's charge."""
    common = {**icp_bits(code), "f0": TARGET, "fref": design.FREF, "tref": TREF, "ten": TEN,
              "v0": vlock, "kvco": kvco, "cvar": load}

    # net charge per cycle into vctrl, held at vlock, with the feedback at the fitted frequency
    def balance(theta, step, tag):
        wave = pump_run(corner, {**common, "rclamp": 10.0, "theta0": theta, "tstep": TREF + BALANCE_STEP_AT * PERIOD,
                                 "step": step, "tmax": BALANCE_STEP,
                                 "tstop": TREF + BALANCE_SECOND[1] * PERIOD + 0.1e-9}, tag)
        return charge_windows(wave)

    # up charge means the feedback lags, and a larger phase moves its edge earlier
    nominal = -design.ICP_PER_CODE[code] / design.FREF
    charge, second = balance(0.0, trial, f"balance_{side}")
    points = [(0.0, charge), (trial, second)]
    theta, measured = balanced_phase(points, nominal)
    if not measured:
        points.append((theta, balance(theta, 0.0, f"balance_{side}_2")[0]))
        theta, _ = balanced_phase(points, nominal)

    end = TREF + (LOCK_CYCLES - 0.25) * PERIOD
    tstop = end + 0.05e-9
    wave = pump_run(corner, {**common, "rclamp": 1e12, "theta0": theta + shift, "tstep": tstop, "step": 0.0,
                             "tmax": MAX_STEP, "tstop": tstop}, f"lock_{side}")
    threshold = corner.vdd / 2
    whole = measure("phase", wave, "v(refb)", "v(fb)", "--threshold", threshold, "--last", LAST)
    half = measure("phase", wave, "v(refb)", "v(fb)", "--threshold", threshold, "--last", LAST // 2)
    error = whole["phase_error_last_mean_ps"]
    drift = settle_drift(error, half["phase_error_last_mean_ps"])
    columns = read_columns(wave, ["v(vctrl)"])
    ripple = tone_amplitude(columns["time"], columns["v(vctrl)"], design.FREF, end - LAST * PERIOD, end)
    return {"error_ps": error, "drift_ps": drift, "ripple": ripple, "balance_fc": charge * 1e15}


def crossover(icp, kvco, r, c1, c2):
    """Unity-gain frequency of the open loop with the filter r, c1 and c2, by bisection on a log scale."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return abs(icp * kvco * impedance / (design.RATIO * s))

    low, high = 1e5, 1e9
    if not gain(low) > 1 > gain(high):
        raise BenchError(f"no crossover between {low:.3g} and {high:.3g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def filter_for(product, load):
    """R, C1 and the filter's own C2 for the design crossover at a pump current times gain of product."""
    omega = 2 * math.pi * CROSSOVER
    total = product * RATIO_X / (design.RATIO * omega ** 2)
    c2 = total / RATIO_X ** 2
    c1 = total - c2
    return {"r": RATIO_X / (omega * c1), "c1": c1, "c2": c2, "c2_own": c2 - load}


def icp_plan(kvcos, load):
    """The filter and the code per band that keep every band's crossover nearest the design value."""
    best = None
    for step in range(401):
        product = 200e-6 * min(kvcos) * (600 / 200 * max(kvcos) / min(kvcos)) ** (step / 400)
        loop = filter_for(product, load)
        codes, crossovers = [], []
        for kvco in kvcos:
            options = [(abs(math.log(crossover(icp, kvco, loop["r"], loop["c1"], loop["c2"]) / CROSSOVER)), code)
                       for code, icp in enumerate(design.ICP_PER_CODE)]
            code = min(options)[1]
            codes.append(code)
            crossovers.append(crossover(design.ICP_PER_CODE[code], kvco, loop["r"], loop["c1"], loop["c2"]))
        worst = max(abs(math.log(value / CROSSOVER)) for value in crossovers)
        if best is None or worst < best[0] - 1e-9:
            best = (worst, product, loop, codes, crossovers)
    return best[1:]


def icp_table(path):
    """Prints the code table and filter from the osc bench's band table at tt."""
    rows = Path(path).read_text().splitlines()
    # the local-gain columns after the fourth are read by no one here
    if not rows or rows[0].split(",")[:4] != ["band", "f_low_hz", "f_high_hz", "kvco_hz_per_v"]:
        raise BenchError(f"{path} is not an osc_bands.csv")
    width = len(rows[0].split(","))
    kvcos = {}
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != width:
            raise BenchError(f"{path}: a row of {len(fields)} fields under a header of {width}")
        kvcos[int(fields[0])] = float(fields[3])
    if sorted(kvcos) != list(range(32)) or min(kvcos.values()) <= 0:
        raise BenchError(f"{path} does not hold a positive gain for each of the 32 bands")
    gains = [kvcos[band] for band in range(32)]
    product, loop, codes, crossovers = icp_plan(gains, VCTRL_LOAD)
    print(f"# {path}")
    for band in range(32):
        print(f"# band {band:2d}: {gains[band] / 1e6:6.1f} MHz/V, code {codes[band]}, "
              f"{crossovers[band] / 1e6:.3f} MHz")
    print(f"icp_kvco_product = {product:.6g}")
    print(f"crossover_min_mhz = {min(crossovers) / 1e6:.4g}")
    print(f"crossover_max_mhz = {max(crossovers) / 1e6:.4g}")
    print(f"r_ohm = {loop['r']:.5g}")
    print(f"c1_f = {loop['c1']:.5g}")
    print(f"c2_f = {loop['c2']:.5g}")
    print(f"c2_own_f = {loop['c2_own']:.5g}")
    print(f"ICP_TABLE = {codes}")


def self_test():
    """Known answers for the tone, spur and worst-of code, and inputs that must fail."""
    failures = []
    cases = []

    def check(name, got, want, tolerance):
        cases.append(name)
        if abs(got - want) > tolerance:
            failures.append(f"{name}: {got:.6g}, expected {want:.6g}")

    # 1 mV at fref on 0.6 V with 3 mV at twice fref and an unrelated 0.2 mV at 37 MHz, on an uneven grid
    times, values = [], []
    t = 0.0
    while t <= 61e-9:
        times.append(t)
        values.append(0.6 + 1e-3 * math.sin(2 * math.pi * 500e6 * t + 0.4)
                      + 3e-3 * math.cos(2 * math.pi * 1e9 * t) + 2e-4 * math.sin(2 * math.pi * 37e6 * t))
        t += 5e-12 if int(t / 1e-9) % 2 else 13e-12
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tone.txt"
        path.write_text("time v(vctrl)\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(times, values)))
        columns = read_columns(path, ["v(vctrl)"])
    amplitude = tone_amplitude(columns["time"], columns["v(vctrl)"], 500e6, 20e-9, 60e-9)
    check("tone 1 mV at 500 MHz", amplitude * 1e3, 1.0, 0.02)
    second = tone_amplitude(columns["time"], columns["v(vctrl)"], 1e9, 20e-9, 60e-9)
    check("tone 3 mV at 1 GHz", second * 1e3, 3.0, 0.05)

    # 600 MHz/V and 1 mV at 500 MHz: 20 log10(6e-4) = -64.437 dBc
    check("spur of 1 mV at 600 MHz/V", spur_dbc(600e6, 1e-3, 500e6), -64.437, 0.01)
    check("spur of 0.1 mV at 600 MHz/V", spur_dbc(600e6, 1e-4, 500e6), -84.437, 0.01)

    # errors rising by 0.1 ps a cycle move by 0.1 ps times half the read window between its halves
    errors = [0.1 * cycle for cycle in range(LAST)]
    whole = sum(errors) / LAST
    half = sum(errors[LAST // 2:]) / (LAST // 2)
    check("drift of a rising error", settle_drift(whole, half), 0.05 * LAST, 1e-9)
    check("drift of a falling error", settle_drift(-whole, -half), -0.05 * LAST, 1e-9)

    check("larger error, positive first", larger_error([3.0, -7.0]), -7.0, 0)
    check("larger error, negative first", larger_error([-7.0, 3.0]), -7.0, 0)
    check("larger error, smaller second", larger_error([9.0, -2.0]), 9.0, 0)

    def must_fail(name, action):
        cases.append(name)
        try:
            action()
        except BenchError:
            return
        failures.append(f"{name}: accepted")

    # balances in fC against phase in cycles of fref, with the nominal slope of 257 uA at 500 MHz
    nominal = -514.0
    theta, measured = balanced_phase([(0.0, -1.484)], nominal)
    check("first step at the nominal slope", theta * 1e3, -1.484 / 514.0 * 1e3, 1e-9)
    check("first step is not measured", float(measured), 0.0, 0)
    theta, measured = balanced_phase([(0.0, -2.0), (-0.004, 0.2)], nominal)
    check("bracket interpolated", theta * 1e3, -0.004 * 2.0 / 2.2 * 1e3, 1e-9)
    theta, measured = balanced_phase([(0.0, -5.0), (-0.008, -0.6)], nominal)
    check("secant at 1.07 times nominal", theta * 1e3, (-0.008 - 0.6 / 550.0) * 1e3, 1e-9)
    check("secant is measured", float(measured), 1.0, 0)
    theta, measured = balanced_phase([(0.0, -1.484), (-0.00289, -1.390)], nominal)
    check("flat pair steps at the nominal slope", theta * 1e3, (-0.00289 - 1.390 / 514.0) * 1e3, 1e-9)
    check("flat pair is not measured", float(measured), 0.0, 0)
    theta, _ = balanced_phase([(0.0, -1.484), (-0.00289, -1.390), (-0.0056, 0.21)], nominal)
    check("third balance brackets", theta * 1e3, (-0.00289 - 1.390 * 0.00271 / 1.6) * 1e3, 1e-9)
    theta, _ = balanced_phase([(-0.0056, 0.21), (-0.00289, -1.390), (0.0, -1.484)], nominal)
    check("bracket in the other order", theta * 1e3, (-0.00289 - 1.390 * 0.00271 / 1.6) * 1e3, 1e-9)
    must_fail("no balance", lambda: balanced_phase([], nominal))

    class Unlisted:
        name = "ss_cold"

        @classmethod
        def named(cls, name):
            corner = cls()
            corner.name = name
            return corner

    must_fail("sample at a corner without gains", lambda: sample_gains(Unlisted()))

    # 1 uA held through the first window and 3 uA through the second give 2 and 6 fC a cycle of 2 ns
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "clamp.txt"
        rows = [(index * 10e-12, 1e-6 if index * 10e-12 < TREF + BALANCE_STEP_AT * PERIOD else 3e-6)
                for index in range(int((TREF + BALANCE_SECOND[1] * PERIOD) / 10e-12) + 2)]
        path.write_text("time i(vclamp)\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in rows))
        first, second = charge_windows(path)
    check("charge of the first window", first * 1e15, 2.0, 0.01)
    check("charge of the second window", second * 1e15, 6.0, 0.01)
    must_fail("balance without clamp current", lambda: charge_windows(CASES / "no_vctrl.txt"))

    start = lock_start(Unlisted.named("tt"))
    check("trial phase of the high end at tt", start[1][0], LOCK_START["tt"]["trial"][1], 0)
    check("shift of the low end at tt", start[0][1], LOCK_START["tt"]["shift"][0], 0)
    must_fail("lock start at a corner without phases", lambda: lock_start(Unlisted()))

    entry = {"kvco": (600e6, 900e6), "load": 400e-15}
    check("gains within the table", len(stale_gains([630e6, 860e6], 420e-15, entry)), 0, 0)
    check("low gain doubled", len(stale_gains([1200e6, 900e6], 400e-15, entry)), 1, 0)
    check("gains swapped", len(stale_gains([900e6, 600e6], 400e-15, entry)), 2, 0)
    check("load halved", len(stale_gains([600e6, 900e6], 200e-15, entry)), 1, 0)
    check("no load", len(stale_gains([600e6, 900e6], 0.0, entry)), 1, 0)

    bias = {"bias_vbg": 1.2034}
    check("regulator at its own point", regulator_start(CASES / "regulator_up.txt", bias)[1], 2.5071358, 1e-9)
    must_fail("bandgap in its low state", lambda: regulator_start(CASES / "bandgap_low.txt", bias))
    must_fail("bandgap 12 mV off", lambda: regulator_start(CASES / "regulator_up.txt", {"bias_vbg": 1.2154}))
    must_fail("vdda high", lambda: regulator_start(CASES / "vdda_high.txt", bias))
    must_fail("no regulator columns", lambda: regulator_start(CASES / "no_vctrl.txt", bias))

    log = ("Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n--------------------------\n\n"
           "Node                                   Voltage\n----                                   -------\n"
           "vdd                                    1.19994\nvctrl                                      0.8\n"
           "xosc.theta                         -0.00823708\nxrdiv.xff1.net7                        1.15724\n"
           "vclamp#branch                                0\n\n\nNo. of Data Rows : 973\nvdd 7\n")
    solution = start_solution(log)
    check("start nodes, less .ic nodes and branches", len(solution), 2, 0)
    check("start voltage of a divider node", solution.get("xrdiv.xff1.net7", 0.0), 1.15724, 0)
    check("no start from a log without a transient", len(start_solution("Note: op failed\n")), 0, 0)

    must_fail("missing file", lambda: read_columns(CASES / "absent.txt", ["v(vctrl)"]))
    must_fail("garbled row", lambda: read_columns(CASES / "garbled.txt", ["v(vctrl)"]))
    must_fail("header only", lambda: read_columns(CASES / "header_only.txt", ["v(vctrl)"]))
    must_fail("wrong column", lambda: read_columns(CASES / "no_vctrl.txt", ["v(vctrl)"]))
    must_fail("window of 2.5 periods", lambda: tone_amplitude(times, values, 500e6, 20e-9, 25e-9))
    must_fail("window past the record", lambda: tone_amplitude(times, values, 500e6, 40e-9, 80e-9))
    must_fail("spur of no ripple", lambda: spur_dbc(600e6, 0.0, 500e6))

    for failure in failures:
        print(f"failed: {failure}")
    print(f"{len(cases) - len(failures)} passed, {len(failures)} failed")
    return not failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    parser.add_argument("--test", action="store_true", help="the measurement code's own cases")
    parser.add_argument("--icp-table", metavar="CSV", help="the code table and filter from an osc_bands.csv")
    args = parser.parse_args()
    if args.test:
        sys.exit(0 if self_test() else 1)
    if args.icp_table:
        try:
            icp_table(args.icp_table)
        except BenchError as error:
            fail(str(error))
        return

    corner = Corner(args.corner, "pump")
    corner.write_cells(["benches/lib/osc_divider_pd.spice"])
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    try:
        corner.bias = bias_point(corner)
        if sample:
            kvcos, load = sample_gains(corner)
            print("# mismatch sample: the phase-domain oscillator holds the nominal design's gains and load at "
                  "the corner from pump.py's own table")
        else:
            kvcos, load = gains(corner)
            stale = stale_gains(kvcos, load, SAMPLE_OSCILLATOR[corner.name]) if corner.name in SAMPLE_OSCILLATOR \
                else []
            if stale:
                raise BenchError("the samples' oscillator table in pump.py is out of date: " + ", ".join(stale))
        code = icp_code(TOP_BAND)
        locks = [lock_end(corner, side, vlock, kvco, load, code, trial, shift)
                 for side, vlock, kvco, (trial, shift) in zip(("low", "high"), LOCK_V, kvcos, lock_start(corner))]

        for side, kvco, lock in zip(("low", "high"), kvcos, locks):
            if not sample:
                print(f"kvco_{side}_mhz_per_v = {kvco / 1e6:.4g}")
            print(f"balance_{side}_fc = {lock['balance_fc']:.4g}")
            print(f"static_error_{side}_ps = {lock['error_ps']:.4g}")
            print(f"settle_drift_{side}_ps = {lock['drift_ps']:.4g}")
            print(f"ripple_{side}_uv = {lock['ripple'] * 1e6:.4g}")
        # an unsettled loop is a result of the circuit, judged by the settling row, not a failed run
        drift = max(abs(lock["drift_ps"]) for lock in locks)
        if drift > SETTLED_PS:
            print(f"# the static error moved by {drift:.2f} ps between the halves of the last {LAST} cycles, "
                  f"so the loop has not settled")
        print(f"settle_drift_ps = {drift:.4g}")

        print(f"icp_code = {code}")
        # the spur rests on the oscillator's own gain, which a sample does not measure
        if not sample:
            worst = max(range(2), key=lambda index: kvcos[index])
            print(f"varactor_load_ff = {load * 1e15:.4g}")
            print(f"ref_spur_dbc = {spur_dbc(kvcos[worst], locks[worst]['ripple'], design.FREF):.4g}")
        print(f"static_phase_error_ps = {abs(larger_error([lock['error_ps'] for lock in locks])):.4g}")
        print_cost()
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
