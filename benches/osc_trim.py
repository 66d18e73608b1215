#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import bench  # noqa: E402
import node_e  # noqa: E402
import phase_noise as pn  # noqa: E402
from bench import ROOT, BenchError, Corner, bias_point, fail, measure, ngspice, print_cost, write_params  # noqa: E402
from design import FREF, RATIO, RECENTRE, WINDOW  # noqa: E402

TARGET = RATIO * FREF
MIDDLE = sum(WINDOW) / 2
CODES = 32
CS_START = 16
# the register's reset value, added to the search result as the logic adds it
CS_OFFSET = 0
OFFSET_HZ = 1e5
OFFSETS = (1e5, 1e6)

# band search and calibration
SEARCH_STEP = 1.0e-12
SEARCH_LENGTH = 2.5e-9
SEARCH_FROM = 1.7e-9
TUNE_POINTS = (0.5, 0.6, 0.7)
# the I3 curve's window ends place only the noise sweep's codes, so they are run after the trim readings,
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

# trim readings, a stepped and a held run a code from one shared start, read as the slope of their phase
# difference; both start at I3 to build the swing quickly and sit at I1 before the step
TRIM_STEP = 1e-12
PAIR_START = 1.0e-9
PAIR_LOW = 1.0e-9
# the base bias and the pair's temperature settle within about 3 and 5 ns, but a ring near 50 MHz is still
# moving the reading by about 0.1 MHz a nanosecond at 15 ns; the drift check judges what it leaves
PAIR_SETTLE = 15e-9
PAIR_WINDOW = 3e-9
# only the middle code's pair runs the whole settle. The others end 4 ns after the step and are carried to the read
# window by the middle pair's own change between the two windows, which agreed between codes to within 0.061 of the
# one-code signal at every corner on the 20 ns pairs of commit 34fbd7c
SHORT_SETTLE = 2.5e-9
SHORT_WINDOW = 1.5e-9
# both runs of a pair resume from one snapshot taken this long before the tail step, and their crossings in
# that time still show that they start alike
SPLIT_LEAD = 0.25e-9
READ_CODES = (-2, -1, 0, 1, 2)
DRIFT_SHARE = 0.1
CONVERGENCE_SHARE = 0.1

# df/dI at I3 over every code, 16 legs against 15 in two transients with the same code sequence, so that
# the settling after each code change is common to both and drops out of the difference
SWEEP_STEP = 1.25e-12
SWEEP_START = 1.5e-9
SWEEP_SETTLE = 0.6e-9
SWEEP_READ = 0.3e-9

# bound on the nominal time points (length over step) of all transients of a corner: band search and calibration
# about 65,000, the five pairs 79,000, the half-step pair 20,500 (tt only), the df/dI sweep 48,000 and the kicked
# runs 65,000 (97,000 at tt), so a run that goes astray fails here and not at signoff's time limit
POINT_LIMIT = 340_000

SPREAD_CODES = (0, 16, 31)
HALF_CHECK_CODE = 16
# the step checks of the reading and of the kicks run at one corner
HALF_STEP_CORNERS = ("tt",)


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


def pair_plans(band, code, vctrl, settle, window):
    """Plans of the stepped and the held run of one reading, alike up to the tail step."""
    plans = {}
    for name, tail in (("stepped", "I2"), ("held", "I1")):
        plan = pn.Plan()
        plan.hold(PAIR_START, 0.0, band, code, "I3", vctrl)
        plan.hold(PAIR_LOW, 0.0, band, code, "I1", vctrl)
        segment = plan.hold(settle + window, settle, band, code, tail, vctrl)
        plans[name] = (plan, segment)
    return plans


COST_LOCK = threading.Lock()


def plan_points(points, name):
    with pn.PLANNED_LOCK:
        if pn.POINT_LIMIT is not None and pn.PLANNED["points"] + points > pn.POINT_LIMIT:
            raise BenchError(f"{name}: the transients would pass {pn.POINT_LIMIT} time points "
                             f"({pn.PLANNED['points']} planned before this run of {points})")
        pn.PLANNED["points"] += points


def deck_parts():
    """osc_trim.sp as a circuit without its control block, the control block, and the vectors it writes."""
    text = (ROOT / "benches/osc_trim.sp").read_text()
    control = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$\n?", text)
    vectors = re.search(r"(?im)^wrdata\s+trim_wave\.txt\s+(.+)$", text)
    if not control or not vectors or len(re.findall(r"(?im)^run\s*$", control.group(0))) != 1:
        raise BenchError("osc_trim.sp has no control block with one run line and its wrdata line")
    return text[:control.start()] + text[control.end():], control.group(0), vectors.group(1).strip()


def cost_of(log):
    seconds = re.search(r"Transient analysis time = (\S+)", log)
    steps = re.search(r"Transient timepoints = (\d+)", log)
    if not seconds or not steps:
        raise BenchError("a resumed run or its common part printed no transient time or time points")
    return float(seconds.group(1)), int(steps.group(1))


def wave_rows(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    return lines[0], lines[1:]


def split_runs(oscillator, bias, common, plans, step, split, name):
    """Runs whose sources agree up to split. The common plan runs to split once and saves the simulator's state,
    and each run of plans (folder name to plan) resumes from that state with its own sources; each waveform is
    the common part followed by the run's own."""
    circuit, control, vectors = deck_parts()
    if not 0 < split < common.end or any(abs(plan.end - common.end) > 1e-18 for plan in plans.values()):
        raise BenchError(f"{name}: the runs do not share a start before {split:g} s")
    if not circuit.rstrip().lower().endswith("\n.end"):
        raise BenchError("osc_trim.sp does not end with .end")
    vdd, has_pre = oscillator.corner.vdd, oscillator.has_pre

    # the common part, stopped at split and saved
    start = oscillator.folder(f"{name}_start")
    snapshot = start / "start.snap"
    plan_points(int(split / step), name)
    (start / "trim_sources.spice").write_text(common.sources(vdd, has_pre))
    stopped = control.replace("\nrun\n", f"\nstop when time > {split:.12g}\nrun\nsnsave {snapshot.name}\n", 1)
    stopped = stopped.replace("wrdata trim_wave.txt", "wrdata start_wave.txt")
    deck = start / "osc_trim_start.sp"
    deck.write_text(circuit.rstrip()[:-len(".end")] + stopped + ".end\n")
    for attempt, tank_start in enumerate(pn.TANK_STARTS):
        params = {**bias, "tstep": step, "tstop": common.end, "tank_start": tank_start}
        write_params(start, "trim_params.spice", params)
        snapshot.unlink(missing_ok=True)
        try:
            with pn.SLOTS:
                log = ngspice(start, deck, f"{name}_start")
            break
        except BenchError as error:
            if not any(text in str(error) for text in pn.OP_FAILURES) or attempt == len(pn.TANK_STARTS) - 1:
                raise
    header, shared = wave_rows(start / "start_wave.txt")
    last = float(shared[-1].split()[0])
    if "condition met" not in log or not snapshot.exists() or not split <= last < split + 10 * step:
        raise BenchError(f"{name}: the common part did not stop at {split:g} s and save its state")
    shared_cost = cost_of(log)

    def resume(folder):
        plan = plans[folder]
        rundir = oscillator.folder(folder)
        (rundir / "trim_sources.spice").write_text(plan.sources(vdd, has_pre))
        write_params(rundir, "trim_params.spice", params)
        (rundir / "osc_trim_circuit.sp").write_text(circuit)
        script = rundir / "osc_trim_resume.sp"
        # snload refuses to load beside a circuit, and ngspice takes a deck without one for a script only by the
        # word script in its title
        script.write_text("* script: a run resumed from its common part\n.control\n"
                          f"snload osc_trim_circuit.sp {snapshot}\nresume\nrusage trantime tranpoints\n"
                          f"set wr_singlescale\nset wr_vecnames\nwrdata resumed_wave.txt {vectors}\nquit\n.endc\n")
        plan_points(int((plan.end - split) / step), folder)
        with pn.SLOTS:
            log = ngspice(rundir, script, folder)
        # the snapshot carries the common part's counts, and the resumed run has no operating point for the
        # log check to place the limiter's message against, so both are handled here
        if bench.THERMAL_NAN in log:
            raise BenchError(f"{folder}: the thermal limiter received NaN in the resumed transient")
        cost_of(log)
        with COST_LOCK:
            bench.COST["seconds"] -= shared_cost[0]
            bench.COST["steps"] -= shared_cost[1]
        own_header, own = wave_rows(rundir / "resumed_wave.txt")
        if own_header.split() != header.split() or float(own[0].split()[0]) <= last:
            raise BenchError(f"{folder}: the resumed waveform does not follow the common part")
        wave = rundir / "trim_wave.txt"
        wave.write_text("\n".join([header] + shared + own) + "\n")
        return wave

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {folder: pool.submit(resume, folder) for folder in plans}
        return {folder: job.result() for folder, job in jobs.items()}


def split_pair(oscillator, bias, plans, step, name):
    """The stepped and the held run of a pair from one saved state shortly before the tail step."""
    held, stepped = plans["held"][0], plans["stepped"][0]
    vdd, has_pre = oscillator.corner.vdd, oscillator.has_pre
    if stepped.sources(vdd, has_pre) == held.sources(vdd, has_pre):
        raise BenchError(f"{name}: the stepped and held plans are alike")
    split = plans["held"][1]["start"] - SPLIT_LEAD
    waves = split_runs(oscillator, bias, held, {f"{name}_stepped": stepped, f"{name}_held": held}, step, split, name)
    return {key: waves[f"{name}_{key}"] for key in ("stepped", "held")}


def window_reading(waves, begin, stop, name):
    figures = measure("slope", waves["stepped"], waves["held"], "v(tankp)-v(tankn)",
                      "--from", begin, "--to", stop - 2 / TARGET)
    if figures["slips"]:
        raise BenchError(f"{name}: the stepped and held runs slip {figures['slips']:g} cycles against each other")
    return dict(difference=figures["slope_hz"], first=figures["first_half_hz"], second=figures["second_half_hz"],
                a1=figures["held_hz"])


def reading(oscillator, bias, band, code, vctrl, step, name, settle=None, window=None):
    """f(I2) - f(I1) at one held code and control voltage, as the slope of the phase difference of a stepped
    and a held run from one shared start. Every pair is also read over the short window (early)."""
    settle = PAIR_SETTLE if settle is None else settle
    window = PAIR_WINDOW if window is None else window
    plans = pair_plans(band, code, vctrl, settle, window)
    segment = plans["held"][1]
    waves = split_pair(oscillator, bias, plans, step, name)
    result = dict(code=code, band=band, vctrl=vctrl, step=step, settle=settle,
                  start=shared_start(waves, segment["start"]), waves=waves)
    result.update(window_reading(waves, segment["begin"], segment["stop"], name))
    result["drift"] = result["second"] - result["first"]
    early_begin = segment["start"] + SHORT_SETTLE
    if abs(early_begin - segment["begin"]) < 1e-15:
        result["early"] = {key: result[key] for key in ("difference", "first", "second", "a1")}
    else:
        result["early"] = window_reading(waves, early_begin, early_begin + SHORT_WINDOW, name)
    return result


def carried(short, reference):
    """A short pair's reading moved to the reference pair's read window by the reference's own change from
    the short window, for f(I2) - f(I1), its halves and the held frequency. mismatch is how much more the short
    pair's reading changes between its window's halves than the reference's does over the same window."""
    keys = ("difference", "first", "second", "a1")
    if any(key not in pair.get("early", {}) for pair in (short, reference) for key in keys):
        raise BenchError(f"a reading to carry at code {short.get('code')} has no short window")
    values = [short["early"][key] for key in keys]
    values += [reference[key] for key in keys] + [reference["early"][key] for key in keys]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"a reading to carry at code {short.get('code')} is not finite")
    if reference["settle"] <= SHORT_SETTLE or reference["step"] != short["step"]:
        raise BenchError(f"code {reference.get('code')} has no settled reading at the same step to carry code "
                         f"{short.get('code')} by")
    difference = short["early"]["difference"] + reference["difference"] - reference["early"]["difference"]
    first = difference + reference["first"] - reference["difference"]
    second = difference + reference["second"] - reference["difference"]
    mismatch = ((short["early"]["second"] - short["early"]["first"])
                - (reference["early"]["second"] - reference["early"]["first"]))
    return dict(difference=difference, first=first, second=second, drift=second - first,
                a1=short["early"]["a1"] + reference["a1"] - reference["early"]["a1"], mismatch=mismatch,
                carried_by=reference["code"])


def shared_start(waves, step_time):
    """Largest difference of the two runs' crossings over the last nanosecond before the tail step."""
    edges = {}
    for key, wave in waves.items():
        figures = measure("edges", wave, "v(tankp)-v(tankn)", "--from", step_time - 1e-9, "--count", 12)
        edges[key] = [figures[f"edge_{k + 1}_s"] for k in range(12) if figures[f"edge_{k + 1}_s"] < step_time]
    if len(edges["held"]) < 4 or len(edges["held"]) != len(edges["stepped"]):
        raise BenchError("the stepped and held runs do not cross alike before the tail step")
    return max(abs(a - b) for a, b in zip(edges["stepped"], edges["held"]))


def read_codes(resonance):
    """Five neighbouring codes centred on the resonance code, moved inward at the ends of the bank."""
    low = min(max(resonance + READ_CODES[0], 0), CODES - len(READ_CODES))
    return [low + k for k in range(len(READ_CODES))]


def check_table(table):
    """The read table's reason to fail: a trend that is not monotonic, or a sign that never changes."""
    codes = sorted(table)
    values = [table[code] for code in codes]
    listed = ", ".join(f"{code} {value / 1e6:+.3f}" for code, value in zip(codes, values))
    steps = [b - a for a, b in zip(values, values[1:])]
    if not (all(s > 0 for s in steps) or all(s < 0 for s in steps)):
        return f"f(I2) - f(I1) is not monotonic over codes {codes[0]} to {codes[-1]} ({listed} MHz)"
    if min(values) >= 0 or max(values) < 0:
        return f"the sign of f(I2) - f(I1) never changes over codes {codes[0]} to {codes[-1]} ({listed} MHz)"
    return None


def table_value(table, code):
    """f(I2) - f(I1) at a code, past the table's ends the value at the nearer end, as its monotonic trend
    gives the sign there."""
    codes = sorted(table)
    if code in table:
        return table[code]
    if code < codes[0]:
        return table[codes[0]]
    if code > codes[-1]:
        return table[codes[-1]]
    raise BenchError(f"code {code} lies inside the read table but was not read")


def restart_step(step):
    """The step after a restart: twice the step reached, at most 8, the final reading counting as 1."""
    return 8 if step >= 4 else 4 if step == 2 else 2


def trim_search(table, place=lambda code: (None, None)):
    """The logic's search on a table of f(I2) - f(I1): from code 16 in steps of 8, 4, 2 and 1, the code grows
    when f(I2) < f(I1). place gives the band and control voltage that re-centring leaves at a code; a band
    step after the first decision restarts the search from the current code, at most twice."""
    code, step = CS_START, 8
    visits = []
    grew = []
    band = None
    restarts = 0
    while True:
        placed = place(code)
        if placed is None:
            return dict(visits=visits, final=None, failure=f"re-centring finds no band for code {code}")
        if band is not None and placed[0] != band:
            restarts += 1
            if restarts > RESTARTS:
                return dict(visits=visits, final=None, failure="the band moved more than twice during the trim")
            step = restart_step(step)
            grew = []
        band = placed[0]
        difference = table_value(table, code)
        grow = difference < 0
        visits.append(dict(code=code, band=band, vctrl=placed[1], difference=difference, grow=grow,
                           read=code in table))
        grew.append(grow)
        if step == 0:
            final = code if grow or code == 0 else code - 1
            break
        code = min(max(code + (step if grow else -step), 0), 31)
        step >>= 1
    if all(grew) or not any(grew):
        return dict(visits=visits, final=None, failure="the sign of f(I2) - f(I1) never changes in the search")
    if (visits[-1]["code"] == 31 and grew[-1]) or (visits[-1]["code"] == 0 and not grew[-1]):
        return dict(visits=visits, final=None, failure="the search ends on a range end")
    return dict(visits=visits, final=final, failure=None, band=band)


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


def trend(readings):
    """Least-squares change of f(I2) - f(I1) per code over the readings."""
    codes = [r["code"] for r in readings]
    values = [r["difference"] for r in readings]
    middle = sum(codes) / len(codes)
    spread = sum((c - middle) ** 2 for c in codes)
    if not spread:
        return None
    return sum((c - middle) * v for c, v in zip(codes, values)) / spread


def drift_share(readings, lsb):
    """Largest change of a reading between the halves of its window, against the one-code signal."""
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
    """dBc/Hz by source for one code, a list over OFFSETS."""
    return pn.budget(rates, low, row["dfdi"], kvco, list(OFFSETS))


def without(parts, source):
    """Total of the other sources, a list over OFFSETS."""
    return [10 * math.log10(sum(10 ** (values[k] / 10) for key, values in parts.items()
                                if key not in ("total", source) and values[k] > -math.inf))
            for k in range(len(OFFSETS))]


def placed_codes(calibration, band):
    """Band and control voltage of every code at I3, with the codes where re-centring fails."""
    places, unplaced = [], []
    for code in range(CODES):
        placed, centred = operating_place(calibration, band, code)
        if not centred:
            unplaced.append((code, placed))
        places.append(placed)
    return places, unplaced


def sweep_and_spread(corner, oscillator, bias, calibration, places, period):
    """The df/dI sweep, then the kicked runs and their held noise at the spread codes, each at the control voltage
    that the sweep's own frequency puts on the target. It needs no trim reading, so it runs beside the search."""
    sweep = tail_sweep(corner, bias, places)
    errors = [(row["f"] - TARGET) / gain(calibration, "I3", row["vctrl"]) for row in sweep]
    corrected = [(b, v - e) if b == calibration["band"] else (b, v) for (b, v), e in zip(places, errors)]
    spread = sensitivities(oscillator, bias, corrected, [(code, f"isf_cs{code:02d}", pn.ISF_STEP, 1.0)
                                                         for code in SPREAD_CODES], period)
    with ThreadPoolExecutor(max_workers=len(spread)) as pool:
        jobs = {entry["code"]: pool.submit(white_rates, oscillator, bias, corrected, entry,
                                           f"held_cs{entry['code']:02d}") for entry in spread}
        measured = {code: job.result() for code, job in jobs.items()}
    return dict(sweep=sweep, errors=errors, places=corrected, spread=spread, measured=measured)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    parser.add_argument("--full", action="store_true", help="no bound on the time points, for the record")
    args = parser.parse_args()
    # two corners can share the two simulator slots of one job
    pn.SLOTS = threading.BoundedSemaphore(int(os.environ.get("OSC_TRIM_SLOTS", pn.WORKERS)))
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
        resonance = node_e.node_e(corner, bias, band, lock, oscillator=oscillator)
        for code, frequency, q, ohm in resonance["codes"]:
            print(f"# code {code}: emitter node resonance {frequency / 1e9:.3f} GHz, "
                  f"Q {q:.3g} and {ohm:.3g} ohm at 32 GHz (schematic)")
        print(f"resonance_code = {resonance['code']}")
        print(f"node_q = {resonance['q']:.4g}")
        print(f"node_ohm = {resonance['ohm']:.4g}")
        print(f"node_q_least = {resonance['least_q']:.4g}")

        def place_low(code):
            return recentre(calibration, "I1", band, code)

        # the read table at I1, each pair where re-centring leaves the loop
        codes = read_codes(resonance["code"])
        middle = codes[len(codes) // 2]
        readings = {}
        for code in [middle] + [c for c in codes if c != middle]:
            placed = place_low(code)
            if placed is None:
                raise BenchError(f"re-centring finds no band for code {code} at I1")
            at, vctrl = placed
            if code == middle:
                result = reading(oscillator, bias, at, code, vctrl, TRIM_STEP, f"pair_cs{code:02d}")
            else:
                result = reading(oscillator, bias, at, code, vctrl, TRIM_STEP, f"pair_cs{code:02d}",
                                 SHORT_SETTLE, SHORT_WINDOW)
                result.update(carried(result, readings[middle]))
            learn(calibration, "I1", at, code, vctrl, result["a1"])
            readings[code] = result
        table = [readings[code] for code in codes]
        for result in table:
            how = (f"read {SHORT_SETTLE * 1e9:g} to {(SHORT_SETTLE + SHORT_WINDOW) * 1e9:g} ns after the step and "
                   f"carried by code {result['carried_by']}" if "carried_by" in result else
                   f"read {PAIR_SETTLE * 1e9:g} to {(PAIR_SETTLE + PAIR_WINDOW) * 1e9:g} ns after the step")
            print(f"# pair at code {result['code']}, band {result['band']}, vctrl {result['vctrl']:.4f} V: "
                  f"I1 {result['a1'] / 1e6:.3f} MHz, f(I2) - f(I1) {result['difference'] / 1e6:+.4f} MHz, "
                  f"halves {result['first'] / 1e6:+.4f} and {result['second'] / 1e6:+.4f} MHz, "
                  f"runs apart by {result['start'] * 1e15:.3g} fs before the step, {how}")
        worst = max(abs((r["a1"] - TARGET) / gain(calibration, "I1", r["vctrl"])) for r in table)
        print(f"# the I1 runs sit within {worst * 1e3:.1f} mV of the vctrl that holds {TARGET / 1e9:g} GHz")
        lsb = one_code_signal(table)
        if lsb is None:
            lsb = trend(table)
            print("# no zero lies within the table, so the one-code signal is its least-squares trend")

        # the logic's search replayed on the table
        rule = None
        failure = check_table({r["code"]: r["difference"] for r in table})
        if failure and "not monotonic" in failure:
            raise BenchError(failure)
        if failure is None:
            search = trim_search({r["code"]: r["difference"] for r in table}, place_low)
            for visit in search["visits"]:
                print(f"# search at code {visit['code']}, band {visit['band']}, vctrl {visit['vctrl']:.4f} V: "
                      f"{visit['difference'] / 1e6:+.4f} MHz{'' if visit['read'] else ' (sign from the trend)'}, "
                      f"{'grow' if visit['grow'] else 'shrink'}")
            failure = search["failure"]
            if failure is None:
                rule = min(max(search["final"] + CS_OFFSET, 0), 31)
        if failure:
            problems.append(failure)
        if rule is not None:
            print(f"rule_code = {rule}")
            print(f"rule_to_resonance_codes = {rule - resonance['code']}")
        if lsb is None or lsb <= 0:
            problems.append("the table gives no one-code signal of the expected sign")
        else:
            print(f"one_code_signal_mhz = {lsb / 1e6:.4g}")
            nearest = min(table, key=lambda r: abs(r["code"] - (rule if rule is not None else resonance["code"])))
            print(f"vctrl_per_lsb_mv = {lsb / tuned_gain(calibration, 'I1', nearest['vctrl']) * 1e3:.4g}")
            drift = drift_share(table, lsb)
            print(f"reading_drift_lsb = {drift:.3g}")
            if drift >= DRIFT_SHARE:
                problems.append(f"a reading moves by {drift:.2f} of the one-code signal between its window's halves")
            mismatch = max(abs(r["mismatch"]) for r in table if "mismatch" in r) / lsb
            print(f"# the carried readings change between their short window's halves by up to {mismatch:.3g} of the "
                  f"one-code signal more than code {middle}'s does")
            if mismatch >= DRIFT_SHARE:
                problems.append(f"a carried reading settles unlike code {middle}'s by {mismatch:.2f} of the one-code "
                                f"signal")

        # one pair at half the step, at the rule's code or the table's nearest to the zero
        if corner.name in HALF_STEP_CORNERS and lsb and lsb > 0:
            full = next((r for r in table if r["code"] == rule), None) or min(table, key=lambda r: abs(r["difference"]))
            # the two steps are compared over the short window. On the 20 ns pairs of commit 34fbd7c the change
            # read 1.534 of the one-code signal there and 1.527 at 15 ns
            half = reading(oscillator, bias, full["band"], full["code"], full["vctrl"], TRIM_STEP / 2,
                           f"pair_cs{full['code']:02d}_half_step", SHORT_SETTLE, SHORT_WINDOW)
            change = half["early"]["difference"] - full["early"]["difference"]
            moved = abs(change) / lsb
            extrapolated = full["difference"] + 4 * change / 3
            print(f"# at code {full['code']}: f(I2) - f(I1) {full['difference'] / 1e6:+.4f} MHz at "
                  f"{TRIM_STEP * 1e12:g} ps, {(full['difference'] + change) / 1e6:+.4f} MHz at {TRIM_STEP * 0.5e12:g} ps, "
                  f"{extrapolated / 1e6:+.4f} MHz extrapolated to a zero step")
            print(f"half_step_change_lsb = {moved:.3g}")
            if moved >= CONVERGENCE_SHARE:
                problems.append(f"halving the step moves f(I2) - f(I1) by {moved:.2f} of the one-code signal")
        elif corner.name not in HALF_STEP_CORNERS:
            print(f"# the half-step pair runs at {', '.join(HALF_STEP_CORNERS)} only")
        else:
            print("# no half-step pair, because the table gives no one-code signal to judge it against")

        # without a rule code the row has no figure, and the sweep would double the corner's cost, so the
        # sweep after a failed search runs only with --full (make trim-full), for the record; the run itself
        # has not failed, so the node and reading figures above stand and the missing rule code fails its row
        if problems and not args.full:
            for problem in problems:
                print(f"# rule_penalty_db is not printed: {problem}")
            print_cost()
            return

        # phase noise of every code at I3, for the spread that the trim could buy
        edges = add_edges(oscillator, bias, [calibration["curves"]["I3"], calibration["tuned"]["I3"]], band)
        if edges:
            print(f"# tuning at I3, code {CS_START}, window ends: "
                  + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in sorted(edges)))
        places, unplaced = placed_codes(calibration, band)
        for code, placed in unplaced:
            print(f"# code {code}: re-centring fails at I3, taken in band {placed[0]} at vctrl {placed[1]:.3f} V")

        # the sweep's own frequencies moved each code's control voltage onto the target for the kicked runs
        period = 1 / TARGET
        spread_result = sweep_and_spread(corner, oscillator, bias, calibration, places, period)
        sweep, places, spread = spread_result["sweep"], spread_result["places"], spread_result["spread"]
        measured = spread_result["measured"]
        anchor = rule if rule is not None else resonance["code"]
        low = pn.low_frequency_noise(oscillator, bias, places[anchor][0], anchor, places[anchor][1], "low_frequency")
        print(f"# the tail sweep sits within {max(abs(e) for e in spread_result['errors']) * 1e3:.1f} mV of the vctrl "
              f"that holds {TARGET / 1e9:g} GHz at I3")

        def kvco(row):
            return gain(calibration, "I3", row["vctrl"]) if row["band"] == band else gain(calibration, "I3", lock)

        def total(code):
            return code_noise(interpolated(measured, code), sweep[code], low, kvco(sweep[code]))["total"][0]

        # the rule's and the best codes kicked, and one more to check the interpolation
        best = min(range(CODES), key=total)
        known = sorted(set(SPREAD_CODES) | {best} | ({rule} if rule is not None else set()))
        widest = max(zip(known, known[1:]), key=lambda pair: pair[1] - pair[0])
        check = (widest[0] + widest[1]) // 2
        extra = [c for c in dict.fromkeys([rule, best, check]) if c is not None and c not in measured]
        predicted = {c: total(c) for c in extra}
        jobs = [(code, f"isf_cs{code:02d}", pn.ISF_STEP, 1.0) for code in extra]
        if corner.name in HALF_STEP_CORNERS:
            jobs += [(HALF_CHECK_CODE, "isf_half_kick", pn.ISF_STEP, 0.5),
                     (HALF_CHECK_CODE, "isf_half_step", pn.ISF_STEP / 2, 1.0)]
        more = sensitivities(oscillator, bias, places, jobs, period)
        for entry in more:
            if entry["scale"] == 1.0 and entry["step"] == pn.ISF_STEP:
                measured[entry["code"]] = white_rates(oscillator, bias, places, entry, f"held_cs{entry['code']:02d}")
        if check in extra:
            print(f"# code {check}: interpolated {predicted[check]:.2f}, kicked {total(check):.2f} dBc/Hz at 100 kHz")
            print(f"isf_check_error_db = {total(check) - predicted[check]:.3g}")
        print(f"# kicked runs drift by {max(e['drift'] for e in spread + more) * 1e6:.3g} ppm between their "
              f"reference windows")
        if corner.name in HALF_STEP_CORNERS:
            reference = next(e for e in spread if e["code"] == HALF_CHECK_CODE)
            for label, entry in (("half_kick", more[-2]), ("half_step", more[-1])):
                print(f"isf_{label}_change = {isf_change(entry, reference):.3g}")
                rates = white_rates(oscillator, bias, places, entry, f"held_{label}")
                row = sweep[HALF_CHECK_CODE]
                moved = code_noise(rates, row, low, kvco(row))["total"][0] - total(HALF_CHECK_CODE)
                print(f"isf_{label}_change_db = {moved:.3g}")
        else:
            print(f"# the kicks' half-charge and half-step checks run at {', '.join(HALF_STEP_CORNERS)} only")

        # the budget of every code, by source
        noise = {row["code"]: code_noise(interpolated(measured, row["code"]), row, low, kvco(row)) for row in sweep}
        best = min(noise, key=lambda c: noise[c]["total"][0])
        print("# phase noise at I3, estimates from impulse sensitivity and .noise, dBc/Hz at 100 kHz and 1 MHz:")
        keys = [key for key in noise[best] if key != "total"]
        for row in sweep:
            parts = noise[row["code"]]
            where = "kicked" if row["code"] in measured else "interpolated"
            sources = ", ".join(f"{key} {parts[key][0]:.1f}/{parts[key][1]:.1f}" for key in keys)
            print(f"# code {row['code']} ({where}, band {row['band']}, vctrl {row['vctrl']:.4f} V, "
                  f"df/dI {row['dfdi'] / 1e9:+.3f} MHz/mA): total {parts['total'][0]:.2f}/{parts['total'][1]:.2f}, "
                  f"{sources}")
        if best not in measured:
            print(f"# the best code {best} has interpolated white sources only")
        for index, (label, offset) in enumerate((("100k", "100 kHz"), ("1m", "1 MHz"))):
            totals = [noise[c]["total"][index] for c in noise]
            others = [without(noise[c], "varactor_bias")[index] for c in noise]
            print(f"spread_{label}_db = {max(totals) - min(totals):.3g}")
            print(f"# spread at {offset} without the varactor bias source {max(others) - min(others):.3g} dB")
        print(f"tail_noise_na_per_rthz = {math.sqrt(pn.at_frequency(low['tail'], OFFSET_HZ)) * 1e9:.4g}")
        print(f"best_code = {best}")
        print(f"best_phase_noise_dbc = {noise[best]['total'][0]:.4g}")
        print(f"lock_band = {band}")
        print(f"lock_vctrl_v = {lock:.4g}")
        if problems:
            raise BenchError(problems.pop())
        print(f"rule_phase_noise_dbc = {noise[rule]['total'][0]:.4g}")
        print(f"rule_penalty_db = {noise[rule]['total'][0] - noise[best]['total'][0]:.4g}")
        print_cost()
    except BenchError as error:
        print_cost()
        fail("; ".join(problems + [str(error)]))


if __name__ == "__main__":
    main()
