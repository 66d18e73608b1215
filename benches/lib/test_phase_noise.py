#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import phase_noise as pn  # noqa: E402
from bench import ROOT, BenchError  # noqa: E402
import osc_trim  # noqa: E402
from checks import check, close, fails, report  # noqa: E402

CASES = ROOT / "tests/cases/trim"

# waveform files
columns = pn.read_columns(CASES / "wave.txt")
close("sample between the first points", pn.sample(columns, "v(tankp)", 0.5e-12), 2.25, 1e-12)
close("sample between the last points", pn.sample(columns, "v(tankn)", 1.5e-12), 2.25, 1e-12)
close("sample on a point", pn.sample(columns, "v(tankp)", 2e-12), 3.0, 1e-12)
fails("sample outside the record", lambda: pn.sample(columns, "v(tankp)", 3e-12), "outside")
fails("garbled waveform", lambda: pn.read_columns(CASES / "wave_garbled.txt"), "not numeric")
fails("short row", lambda: pn.read_columns(CASES / "wave_short_row.txt"), "columns")
fails("nan in a waveform", lambda: pn.read_columns(CASES / "wave_nan.txt"), "nan")
fails("empty waveform", lambda: pn.read_columns(CASES / "empty.txt"), "empty")
fails("missing waveform", lambda: pn.read_columns(CASES / "absent.txt"), "missing")

# noise spectra, written by ngspice as root densities
points = pn.spectrum(CASES / "noise.txt")
close("spectrum squares the root density", pn.at_frequency(points, 1e3), 4e-18, 1e-9)
close("log-log interpolation", pn.at_frequency(points, 1e3 * math.sqrt(10)), 2e-18, 1e-9)
fails("frequency outside the sweep", lambda: pn.at_frequency(points, 1e6), "outside")
fails("negative density", lambda: pn.spectrum(CASES / "noise_negative.txt"), "negative")
fails("file without a noise spectrum", lambda: pn.spectrum(CASES / "noise_no_spectrum.txt"), "no noise spectrum")

# phase noise from densities
close("white phase-rate density", pn.phase_noise_db(2 * (2 * math.pi * 1e5) ** 2 * 1e-9, 1e5), -90.0, 1e-9)
close("frequency density", pn.fm_phase_noise_db(20.0, 1e5), -90.0, 1e-9)
check("a white source falls 20 dB a decade",
      abs(pn.phase_noise_db(1.0, 1e6) - pn.phase_noise_db(1.0, 1e5) + 20) < 1e-9)

# Fourier terms of unevenly sampled periodic functions
phases = [(k + 0.3 * math.sin(k)) / 20 for k in range(20)]
samples = [(x, 3 + 2 * math.cos(2 * math.pi * x) + 0.5 * math.sin(4 * math.pi * x)) for x in phases]
terms = pn.fourier(samples, 1.0, range(3))
close("mean term", abs(terms[0]), 3.0, 0.02)
close("first harmonic", abs(terms[1]), 1.0, 0.03)
close("second harmonic", abs(terms[2]), 0.25, 0.05)
emit = [(k / 20, "emit", 1 + math.cos(4 * math.pi * k / 20)) for k in range(10)]
tank = [(k / 20, "tankp", math.cos(2 * math.pi * k / 20)) for k in range(20)]
terms = pn.isf_terms(tank + emit)
close("emitter mean term", terms["emit"][0], 1.0, 0.01)
close("emitter term at twice the carrier", terms["emit"][2], 0.25, 0.02)
check("emitter has no odd terms", terms["emit"][1] == 0.0 and terms["emit"][3] == 0.0)
close("tank first term", terms["tank"][1], 0.25, 0.02)


# kicks: crossings of a drifting oscillator with known phase steps
def kicked_edges(sensitivity, charge, drift):
    f0, t0 = 16e9, 1e-9
    period = 1 / f0
    spacing = (pn.KICK_SPACING + 1 / pn.TANK_KICKS) * period
    first = t0 + (pn.ISF_REFERENCE + 1) * period + 0.37 * period
    kicks = [(first + k * spacing, "tankp" if k < 20 else "emit", charge) for k in range(30)]
    steps = []
    edges = []
    phase_steps = 0.0
    n = 0
    time = t0
    end = kicks[-1][0] + spacing + (pn.ISF_REFERENCE + 1) * period
    while time < end:
        # solve f0 (t - t0) + drift (t - t0)^2 / 2 + kicked phase / 2 pi = n
        target = n
        t = time
        for _ in range(50):
            applied = sum(s for k, s in steps if k + pn.KICK_WIDTH / 2 <= t)
            value = f0 * (t - t0) + 0.5 * drift * (t - t0) ** 2 + applied / (2 * math.pi) - target
            t -= value / (f0 + drift * (t - t0))
        edges.append(t)
        time = t
        n += 1
        for kick_time, node, q in kicks:
            if edges[-1] < kick_time + pn.KICK_WIDTH / 2 <= edges[-1] + period and all(k != kick_time for k, _ in steps):
                phase = (kick_time + pn.KICK_WIDTH / 2 - edges[-1]) / period
                steps.append((kick_time, sensitivity(phase, node) * q))
        phase_steps = sum(s for _, s in steps)
    reference_end = kicks[0][0]
    final_begin = kicks[-1][0] + spacing
    return edges, kicks, spacing, reference_end, final_begin, phase_steps


def known(phase, node):
    return 2e12 * math.cos(2 * math.pi * phase) + 3e11 if node == "tankp" else 1e12 * math.cos(4 * math.pi * phase)


for drift in (0.0, 2e15):
    edges, kicks, spacing, reference_end, final_begin, _ = kicked_edges(known, 4e-15, drift)
    results, seen = pn.isf_from_crossings(edges, kicks, spacing, reference_end, final_begin)
    errors = [abs(value - known(phase, node)) for phase, node, value in results]
    check(f"kick responses recovered with a drift of {drift:g} Hz/s (worst error {max(errors):.3g} rad/C)",
          max(errors) < 0.02 * 2e12)
    check(f"the kick phases span a cycle with a drift of {drift:g} Hz/s",
          max(p for p, n, _ in results if n == "tankp") - min(p for p, n, _ in results if n == "tankp") > 0.9)
edges, kicks, spacing, reference_end, final_begin, _ = kicked_edges(lambda p, n: -known(p, n), 4e-15, 0.0)
results, _ = pn.isf_from_crossings(edges, kicks, spacing, reference_end, final_begin)
check("a reversed sensitivity reads reversed", all(abs(v + known(p, n)) < 0.02 * 2e12 for p, n, v in results))
edges, kicks, spacing, reference_end, final_begin, _ = kicked_edges(known, 4e-15, 0.0)
fails("too few reference crossings", lambda: pn.isf_from_crossings(edges[20:], kicks, spacing, reference_end,
                                                                   final_begin), "reference")

# white sources from kicks and held noise
held = [dict(tank=[(1e9, 2e-22), (1e11, 2e-22)], other=[(1e9, 2e-22), (1e11, 2e-22)],
             emit=[(1e9, 5e-22), (1e11, 5e-22)], tail=[(1e9, 1e-22), (1e11, 1e-22)]) for _ in range(10)]
held_points = [dict(phase=k / 20) for k in range(10)]
tank = [(k / 20, "tankp", 2e12 * math.cos(2 * math.pi * k / 20)) for k in range(20)]
emit = [(k / 20, "emit", 1e12 * math.cos(4 * math.pi * k / 20)) for k in range(10)]
rates = pn.white_rates(tank + emit, held_points, held, 16e9)
close("both tank sides", rates["tank_white"], (2e12) ** 2 * 2e-22, 0.02)
close("emitter node without the tail", rates["pair_emitter_white"], 0.5 * (1e12) ** 2 * 4e-22, 0.02)
close("tail through the emitter terms", rates["tail_2f0"], 2 * 0.25 * (1e12) ** 2 * 1e-22, 0.02)


# the logic's search
def search(zero, slope, place=lambda code: (18, 0.6)):
    return osc_trim.trim_search({code: slope * (code - zero) for code in range(32)}, place)


result = search(21.4, 0.9e6)
check(f"search ends below a zero at 21.4 ({result['final']})", result["final"] == 21 and not result["failure"])
result = search(5.6, 0.9e6)
check(f"search ends below a zero at 5.6 ({result['final']})", result["final"] == 5)
check("search reads five codes", len(result["visits"]) == 5)
result = search(21.4, -0.9e6)
check("a reversed sign never changes and is flagged", result["final"] is None and "never changes" in result["failure"])
result = search(40.0, 0.9e6)
check("a zero beyond the bank is flagged", result["final"] is None)
calls = []
result = search(21.4, 0.9e6, place=lambda code: calls.append(code) or (18 if len(calls) == 1 else 19, 0.6))
check(f"a band step after the first decision restarts the steps ({[r['code'] for r in result['visits']]})",
      [r["code"] for r in result["visits"]] == [16, 24, 16, 20, 22, 21] and result["final"] == 21)
result = search(21.4, 0.9e6, place=lambda code: (18 if code <= 20 else 19, 0.6))
check("a band that moves with every decision fails after two restarts", result["final"] is None
      and "more than twice" in result["failure"])
result = search(21.4, 0.9e6, place=lambda code: None)
check("no band for a code fails", result["final"] is None and "no band" in result["failure"])
readings = [dict(code=16, difference=-4e6), dict(code=24, difference=2e6), dict(code=20, difference=-1e6),
            dict(code=22, difference=0.8e6), dict(code=21, difference=-0.2e6)]
close("one-code signal", osc_trim.one_code_signal(readings), 1e6, 1e-9)
close("one-code signal in the other order", osc_trim.one_code_signal(list(reversed(readings))), 1e6, 1e-9)
check("no signal without both signs", osc_trim.one_code_signal(readings[:1] + readings[2:3]) is None)
close("drift against the one-code signal",
      osc_trim.drift_share([dict(drift=0.1e6), dict(drift=-0.3e6)], 1e6), 0.3, 1e-9)
fails("drift without readings", lambda: osc_trim.drift_share([], 1e6), "no readings")
fails("drift without a one-code signal", lambda: osc_trim.drift_share([dict(drift=0.1e6)], None), "no readings")


# one reading: a stepped and a held run alike up to the step, read by the slope tool
def fake_reading(figures):
    plans = {}
    calls = []
    saved = osc_trim.split_pair, osc_trim.measure
    osc_trim.split_pair = lambda oscillator, bias, pair, step, name: {
        key: plans.setdefault(f"{name}_{key}", pair[key][0]) and f"{name}_{key}" for key in ("stepped", "held")}
    osc_trim.measure = lambda *args: calls.append(args) or (
        figures if args[0] == "slope" else {f"edge_{k + 1}_s": 1.2e-9 + k * 62.5e-12 for k in range(12)})
    try:
        return osc_trim.reading(None, {}, 19, 16, 0.55, osc_trim.TRIM_STEP, "fake"), plans, calls
    finally:
        osc_trim.split_pair, osc_trim.measure = saved


slope_figures = dict(slope_hz=-2e6, first_half_hz=-1.9e6, second_half_hz=-2.1e6, held_hz=16e9, crossings=47,
                     slips=0)
result, plans, calls = fake_reading(slope_figures)
stepped, held = plans["fake_stepped"], plans["fake_held"]
check(f"the pair starts alike ({[s['tsel'] for s in stepped.segments]}, {[s['tsel'] for s in held.segments]})",
      [s["tsel"] for s in stepped.segments] == ["I3", "I1", "I2"] and [s["tsel"] for s in held.segments]
      == ["I3", "I1", "I1"] and stepped.segments[:2] == held.segments[:2])
slope_call = next(c for c in calls if c[0] == "slope")
check("the stepped run is given first", slope_call[1:3] == ("fake_stepped", "fake_held"))
close("the window opens after the settle", slope_call[5], held.segments[2]["start"] + osc_trim.PAIR_SETTLE, 1e-18)
early_call = [c for c in calls if c[0] == "slope"][1]
close("a settled pair is read over the short window too", early_call[5],
      held.segments[2]["start"] + osc_trim.SHORT_SETTLE, 1e-18)
close("the short window ends two cycles early", early_call[7],
      held.segments[2]["start"] + osc_trim.SHORT_SETTLE + osc_trim.SHORT_WINDOW - 2 / osc_trim.TARGET, 1e-18)
close("f(I2) - f(I1) is the slope", result["difference"], -2e6, 1e-12)
close("drift is the second half less the first", result["drift"], -0.2e6, 1e-9)
fails("a slip between the runs", lambda: fake_reading(dict(slope_figures, slips=1)), "slip")

# a short pair carried to the read window by a settled pair's change between the windows
def read(difference, first, second, a1):
    return dict(difference=difference, first=first, second=second, a1=a1)


settled = dict(code=11, step=1e-12, settle=osc_trim.PAIR_SETTLE, early=read(20e6, 19.8e6, 20.1e6, 15.990e9),
               **read(23e6, 22.9e6, 23.2e6, 16.000e9))
short = dict(code=13, step=1e-12, settle=osc_trim.SHORT_SETTLE, early=read(25e6, 24.7e6, 25.1e6, 16.002e9))
result = osc_trim.carried(short, settled)
close("carried reading adds the settled pair's rise", result["difference"], 28e6, 1e-12)
close("carried halves keep the settled pair's spread", result["first"], 27.9e6, 1e-12)
close("carried drift is the settled pair's", result["drift"], 0.3e6, 1e-9)
close("carried held frequency", result["a1"], 16.012e9, 1e-12)
close("mismatch of the halves' change", result["mismatch"], 0.1e6, 1e-9)
check("carried from the settled code", result["carried_by"] == 11)
falling = dict(settled, **read(17e6, 17.2e6, 16.9e6, 15.980e9))
result = osc_trim.carried(short, falling)
close("a settled pair that falls carries the reading down", result["difference"], 22e6, 1e-12)
close("a settled pair that falls carries its held frequency down", result["a1"], 15.992e9, 1e-12)
close("drift of the falling pair", result["drift"], -0.3e6, 1e-9)
shallow = dict(short, early=read(25e6, 24.9e6, 25.1e6, 16.002e9))
close("a short pair that rises less than the settled one", osc_trim.carried(shallow, settled)["mismatch"], -0.1e6, 1e-9)
fails("a short pair cannot carry another", lambda: osc_trim.carried(short, dict(short, **short["early"])),
      "no settled reading")
fails("a settled pair at another step", lambda: osc_trim.carried(dict(short, step=0.5e-12), settled),
      "no settled reading")
fails("a reading that is not finite",
      lambda: osc_trim.carried(dict(short, early=read(float("nan"), 1, 2, 3)), settled), "not finite")
fails("a short pair without its window", lambda: osc_trim.carried({"code": 13, "step": 1e-12}, settled), "no short window")

# the I3 curve's window ends, added to every copy of the curve
saved = osc_trim.hold_run
osc_trim.hold_run = lambda oscillator, bias, band, code, vctrl, name: 15.5e9 + 1e9 * vctrl
inner = [(0.5, 16.0e9), (0.6, 16.1e9), (0.7, 16.2e9)]
copies = [list(inner), list(inner)]
added = osc_trim.add_edges(None, {}, copies, 19)
check(f"window ends added in order ({[v for v, _ in copies[0]]})",
      [v for v, _ in copies[0]] == [0.35, 0.5, 0.6, 0.7, 0.85] and copies[0] == copies[1] and len(added) == 2)
check("window ends not run twice", osc_trim.add_edges(None, {}, copies, 19) == [])
osc_trim.hold_run = lambda oscillator, bias, band, code, vctrl, name: 16.5e9 - 1e9 * vctrl
fails("a window end that breaks the rise", lambda: osc_trim.add_edges(None, {}, [list(inner)], 19), "does not rise")
osc_trim.hold_run = saved

# the bound on time points
pn.POINT_LIMIT, before = 1000, dict(pn.PLANNED)
long_plan = pn.Plan()
long_plan.hold(2e-9, 0.0, 19, 16, "I3", 0.55)
fails("a transient past the point limit", lambda: pn.transient(None, {}, long_plan, 1e-12, "long"), "1000 time points")
check("a refused transient adds no points", pn.PLANNED == before)
pn.POINT_LIMIT = None

measured = {0: {"a": 1.0}, 16: {"a": 100.0}}
close("interpolation is log-linear", osc_trim.interpolated(measured, 8)["a"], 10.0, 1e-9)

# tuning curves
curve = [(0.3, 15.8e9), (0.5, 16.0e9), (0.7, 16.1e9)]
close("inverse inside the curve", osc_trim.inverse(curve, 15.9e9), 0.4, 1e-9)
close("inverse past the top", osc_trim.inverse(curve, 16.2e9), 0.9, 1e-9)
close("inverse below the bottom", osc_trim.inverse(curve, 15.7e9), 0.2, 1e-9)
parabola = [(v, 16e9 + 1e9 * v - 0.5e9 * v * v) for v in (0.3, 0.5, 0.7, 0.9)]
close("gain of a parabola", osc_trim.slope(parabola, 0.6), 1e9 - 0.6e9, 1e-6)
close("gain inside the last segment", osc_trim.slope(parabola, 0.85), 1e9 - 0.85e9, 1e-6)
close("gain past the top", osc_trim.slope(parabola, 1.0), (parabola[3][1] - parabola[2][1]) / 0.2, 1e-9)
close("gain below the bottom", osc_trim.slope(parabola, 0.1), (parabola[1][1] - parabola[0][1]) / 0.2, 1e-9)

# held points whose operating point fails
points = [{node: float(k) for node in pn.HELD} for k in range(3)]
calls = []


def flaky(oscillator, bias, band, code, vctrl, name, analyses, holds=None):
    calls.append((name, [dict(h) for h in holds]))
    if len(holds) > 1 or holds[0]["emit"] == 1.0:
        raise BenchError("ngspice failed: Error: The operating point could not be simulated successfully.")
    if holds[0]["emit"] == 2.0:
        raise BenchError("ngspice failed: Warning: singular matrix:  check node q.xqn#baseBI")
    return {0: {"tank": holds[0]["emit"]}}


saved = pn.noise_runs
pn.noise_runs = flaky
spectra = pn.held_noise(None, {}, 19, 16, 0.6, points, 16e9, "held")
check(f"failed points are moved 3 % towards a neighbour ({[s['tank'] for s in spectra]})",
      [s["tank"] for s in spectra] == [0.0, 1.03, 2.0 - 0.03])
check("the first try holds every point at once", len(calls[0][1]) == 3)


def one_sided(oscillator, bias, band, code, vctrl, name, analyses, holds=None):
    if len(holds) > 1 or 1.0 <= holds[0]["emit"] < 1.5:
        raise BenchError("ngspice failed: Error: The operating point could not be simulated successfully.")
    return {0: {"tank": holds[0]["emit"]}}


pn.noise_runs = one_sided
spectra = pn.held_noise(None, {}, 19, 16, 0.6, points, 16e9, "held")
check(f"a point that fails towards its next neighbour is moved towards the previous ({[s['tank'] for s in spectra]})",
      [s["tank"] for s in spectra] == [0.0, 0.97, 2.0])
pn.noise_runs = lambda *args, **kwargs: (_ for _ in ()).throw(BenchError("ngspice failed: no such vector"))
fails("another error is not retried", lambda: pn.held_noise(None, {}, 19, 16, 0.6, points, 16e9, "held"),
      "no such vector")
pn.noise_runs = lambda *args, **kwargs: (_ for _ in ()).throw(BenchError("The operating point could not be"))
fails("a point that fails at every share stops the bench",
      lambda: pn.held_noise(None, {}, 19, 16, 0.6, points, 16e9, "held"), "operating point")
pn.noise_runs = saved

# vectors kept by a deck's wrdata lines, and the held reading from a kicked run's start
check("osc_trim.sp keeps the vectors that it writes", pn.written_vectors(ROOT / "benches/osc_trim.sp") ==
      ".save tankp tankn emit basep basen v.xvco.vtailsense#branch\n")
with tempfile.TemporaryDirectory() as folder:
    deck = Path(folder) / "deck.sp"
    deck.write_text("title\n.control\nwrdata out.txt v(a) v(a)-v(b)\n.endc\n")
    fails("an expression is not a vector to keep", lambda: pn.written_vectors(deck), "not a node voltage")
    deck.write_text("title\n.end\n")
    fails("a deck that writes nothing keeps nothing", lambda: pn.written_vectors(deck), "no vectors")

    wave = Path(folder) / "trim_wave.txt"
    step = pn.ISF_STEP / 4
    rows = ["time v(tankp) v(tankn) i(v.xvco.vtailsense)"]
    for k in range(round(3.5e-9 / step) + 1):
        t = k * step
        swing = 0.4 * math.sin(2 * math.pi * 16e9 * t)
        rows.append(f"{t:.6e} {2.5 + swing:.9f} {2.5 - swing:.9f} {4e-3 + 1e-6 * (t > 2e-9):.9e}")
    wave.write_text("\n".join(rows) + "\n")
    frequency, current = pn.held_from_kicked(dict(wave=wave, first_kick=3.4e-9, step=pn.ISF_STEP))
    close("held frequency from the kicked run's start", frequency, 16e9, 1e6)
    close("held tail current from the kicked run's start", current, 4.001e-3, 1e-6)
    fails("a kick inside the held window", lambda: pn.held_from_kicked(dict(wave=wave, first_kick=2.9e-9,
                                                                           step=pn.ISF_STEP)), "kicked")
    fails("another step than the held run's", lambda: pn.held_from_kicked(dict(wave=wave, first_kick=3.4e-9,
                                                                               step=2 * pn.ISF_STEP)), "stepped")

report()
