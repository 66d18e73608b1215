#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import drift  # noqa: E402
import osc  # noqa: E402
import osc_trim  # noqa: E402
from bench import BenchError  # noqa: E402

results = []


def case(name):
    def wrap(function):
        try:
            function()
            results.append((name, None))
        except Exception as error:
            results.append((name, f"{type(error).__name__}: {error}"))
        return function
    return wrap


def raises(kind, function, *args):
    try:
        function(*args)
    except kind:
        return
    raise AssertionError(f"{function.__name__} did not raise {kind.__name__}")


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value!r} is not {expected!r}"


def linear(slope, offset=16e9):
    return {v: offset + slope * (v - 0.6) for v in osc.STAIR}


@case("local gain of a straight curve")
def _():
    for gain in osc.local_gain(linear(800e6)):
        close(gain, 800e6, 1e3)


@case("local gain reads each point on its own slope")
def _():
    # 400, 800 and 1600 MHz/V around 0.45, 0.6 and 0.75 V
    curve = {0.35: 15.0e9, 0.42: 15.05e9, 0.48: 15.074e9, 0.57: 15.2e9, 0.63: 15.248e9,
             0.72: 15.3e9, 0.78: 15.396e9, 0.85: 15.5e9}
    low, mid, high = osc.local_gain(curve)
    close(low, 400e6, 1e3)
    close(mid, 800e6, 1e3)
    close(high, 1600e6, 1e3)


@case("local gain of a falling curve is negative")
def _():
    assert all(gain < 0 for gain in osc.local_gain(linear(-500e6)))


@case("local gain fails on a missing point")
def _():
    curve = linear(800e6)
    del curve[0.57]
    raises(KeyError, osc.local_gain, curve)


@case("step bound holds 50 points a cycle at 16 GHz")
def _():
    assert 1 / (16e9 * osc.STEP) >= 50
    assert 1 / (16e9 * 2 * osc.STEP) < 50


@case("crossing interpolates on the measured curve")
def _():
    curve = {0.35: 15.8e9, 0.6: 16.0e9, 0.85: 16.4e9}
    close(osc.crossing(curve, 15.9e9), 0.475, 1e-9)
    close(osc.crossing(curve, 16.2e9), 0.725, 1e-9)
    # insertion order does not matter
    close(osc.crossing(dict(reversed(list(curve.items()))), 16.2e9), 0.725, 1e-9)


@case("crossing outside the window is none")
def _():
    curve = {0.35: 15.8e9, 0.85: 16.4e9}
    assert osc.crossing(curve, 15.7e9) is None
    assert osc.crossing(curve, 16.5e9) is None


@case("slices hold each window and one row either side")
def _():
    with tempfile.TemporaryDirectory() as folder:
        wave = Path(folder) / "wave.txt"
        rows = "".join(f" {k * 1e-12:.6e} {k:.1f}\n" for k in range(100))
        wave.write_text(" time v(a)\n" + rows)
        plan = [dict(start=10e-12, settle=5e-12, length=20e-12), dict(start=60e-12, settle=0.0, length=30e-12)]
        first, second = osc.sliced(wave, plan)
        lines = first.read_text().splitlines()
        assert lines[0].split() == ["time", "v(a)"]
        assert float(lines[1].split()[0]) == 14e-12 and float(lines[-1].split()[0]) == 31e-12, lines
        lines = second.read_text().splitlines()
        assert float(lines[1].split()[0]) == 59e-12 and float(lines[-1].split()[0]) == 91e-12, lines


@case("slices fail on a garbled waveform")
def _():
    with tempfile.TemporaryDirectory() as folder:
        wave = Path(folder) / "wave.txt"
        wave.write_text(" time v(a)\n 0.0 1.0\n garbled 2.0\n")
        raises(ValueError, osc.sliced, wave, [dict(start=0.0, settle=0.0, length=1e-12)])


def tank(code):
    """Frequency of a bank whose capacitance grows linearly with the code, 18 GHz at code 0, 16.5 GHz at 16 and
    15 GHz at 31, with a steeper slope above code 16."""
    points = (0, 1 / 18e9 ** 2), (16, 1 / 16.5e9 ** 2), (31, 1 / 15e9 ** 2)
    (c0, l0), (c1, l1) = points[:2] if code <= 16 else points[1:]
    return (l0 + (l1 - l0) * (code - c0) / (c1 - c0)) ** -0.5


COARSE = {band: tank(band) for band in (0, 16, 31)}


@case("band estimate inverts the tank capacitance")
def _():
    close(osc.estimate(COARSE, tank(9.4)), 9.4, 1e-9)
    close(osc.estimate(COARSE, tank(23.7)), 23.7, 1e-9)


@case("band estimate extrapolates past the end bands")
def _():
    close(osc.estimate(COARSE, tank(31.3)), 31.3, 1e-9)
    close(osc.estimate(COARSE, tank(-0.6)), -0.6, 1e-9)


@case("candidates stay inside the bank")
def _():
    # 15.6 GHz a few MHz past band 31 at mid window, as at fast and -40 C
    coarse = {0: 19.083e9, 16: 17.037e9, 31: 15.607e9}
    assert drift.candidate_bands(coarse, (15.6e9,)) == [30, 31]
    assert drift.candidate_bands(COARSE, (18.1e9,)) == [0, 1]
    assert drift.candidate_bands(COARSE, (tank(9.4), tank(23.7))) == [9, 10, 23, 24]


@case("band estimate fails on bands out of order")
def _():
    raises(BenchError, osc.estimate, {0: 15e9, 16: 17e9, 31: 18e9}, 16e9)
    raises(BenchError, osc.estimate, {16: 17e9}, 16e9)
    raises(BenchError, osc.estimate, {0: 18e9, 31: 0.0}, 16e9)


@case("visiting order settles no longer than sorted order")
def _():
    bands = [14, 15, 17, 18, 20, 21]
    def settle(order):
        return sum(osc.band_settle(a, b) for a, b in zip(order, order[1:]))
    order = drift.visiting_order(bands)
    assert sorted(order) == bands
    assert settle(order) <= settle(bands)
    # a single bit-4 turn-off costs more than every other path
    assert osc.band_settle(16, 15) == osc.OFF_SETTLE[4]
    assert not any(a & ~b & 16 for a, b in zip(order, order[1:]))


@case("stair bands span both targets with the margin")
def _():
    bands = osc.stair_bands(COARSE)
    first = int(osc.estimate(COARSE, 16.4e9)) - osc.STAIR_MARGIN
    last = int(osc.estimate(COARSE, 15.6e9)) + 1 + osc.STAIR_MARGIN
    assert bands == set(range(first, last + 1)), sorted(bands)
    assert max(osc.stair_bands({0: 19.08e9, 16: 17.04e9, 31: 15.607e9})) == 31


@case("sweep plan reads the stair only in its bands")
def _():
    plan, stop = osc.sweep_plan({5, 6})
    reads = {band: [s["vctrl"] for s in plan if s["kind"] == "band" and s["band"] == band] for band in range(32)}
    assert sorted(reads[5]) == sorted(osc.STAIR) and sorted(reads[6]) == sorted(osc.STAIR)
    assert all(sorted(reads[b]) == list(osc.WINDOW) for b in range(32) if b not in (5, 6))
    full, full_stop = osc.sweep_plan()
    saved = 30 * (len(osc.STAIR) - 1) * (osc.STAIR_SETTLE + osc.STAIR_READ) - 30 * (osc.WINDOW_SETTLE + osc.END_READ)
    close(full_stop - stop, saved, 1e-15)


@case("early carrier serves only at the sweep's bands")
def _():
    guess = osc.early_locks(COARSE)
    for target, (band, _) in guess.items():
        assert band == int(osc.estimate(COARSE, target) + 0.5), (target, band)
    assert osc.early_locks({0: 19.08e9, 16: 17.04e9, 31: 15.7e9})[15.6e9][0] == 31
    locks = {target: (band, 0.6) for target, (band, _) in guess.items()}
    assert osc.carrier_bands(guess) == osc.carrier_bands(locks)
    locks[16.0e9] = (locks[16.0e9][0] + 1, 0.6)
    assert osc.carrier_bands(guess) == osc.carrier_bands(locks)
    locks[16.4e9] = (locks[16.4e9][0] + 1, 0.6)
    assert osc.carrier_bands(guess) != osc.carrier_bands(locks)
    early, _ = osc.carrier_plan(guess)
    assert {s["band"] for s in early} == set(osc.carrier_bands(guess))


@case("each run gets its own deck and files")
def _():
    with tempfile.TemporaryDirectory() as folder:
        corner = type("Corner", (), {"rundir": Path(folder)})()
        text = osc.deck(corner, "carrier_early").read_text()
        for part in ("sources", "params", "chain", "control"):
            assert f".include osc_carrier_early_{part}.spice" in text and f".include osc_{part}.spice" not in text


@case("lock points need both neighbours read")
def _():
    curves = {b: {v: 17e9 - 0.1e9 * b + 0.8e9 * (v - 0.6) for v in osc.STAIR} for b in range(32)}
    locks = osc.lock_points(curves)
    assert locks[16.0e9][0] == 10 and locks[15.6e9][0] == 14 and locks[16.4e9][0] == 6, locks
    close(locks[16.0e9][1], 0.6, 1e-9)
    raises(osc.BenchError, osc.lock_points, {b: curves[b] for b in range(6, 15)})
    osc.lock_points({b: curves[b] for b in range(5, 16)})


@case("segment cost shares the seconds by time points")
def _():
    plan = [dict(kind="band", start=2e-9, settle=1e-9, length=2e-9), dict(kind="cs", start=4e-9, settle=0.5e-9,
                                                                         length=1e-9)]
    times = [k * 0.5e-9 for k in range(10)] + [4.1e-9, 4.2e-9]
    table = osc.segment_cost(plan, 5e-9, sorted(times), 12.0)
    assert table[("start", "settle")][1] == 4
    assert table[("band", "settle")][1] == 2 and table[("band", "read")][1] == 2
    assert table[("cs", "settle")][1] == 3 and table[("cs", "read")][1] == 1
    close(table[("band", "read")][2], 2.0, 1e-12)
    close(table[("cs", "settle")][0], 0.5e-9, 1e-18)
    raises(osc.BenchError, osc.segment_cost, plan, 5e-9, [], 1.0)
    raises(osc.BenchError, osc.segment_cost, plan[::-1], 5e-9, times, 1.0)


CHECKED = dict(pairs=[("xm1", "gb", "g", "b", 1.5), ("xq1", "be", "0", "e", 1.6)], npn_ce=[("xq1", "c", "0")])


@case("device peaks are reduced inside ngspice from the start on")
def _():
    assert osc.node_difference("a", "b") == "v(a)-v(b)"
    assert osc.node_difference("a", "0") == "v(a)" and osc.node_difference("0", "b") == "-v(b)"
    lines = osc.peak_control(CHECKED, 2.5e-9).splitlines()
    assert lines[0] == "let inside = time ge 2.5e-09", lines
    assert "let peak_0 = vecmax(abs(v(g)-v(b)) * inside)" in lines and "print peak_0" in lines
    assert "let peak_1 = vecmax(abs(-v(e)) * inside)" in lines
    assert "let vce_0 = vecmax((v(c)) * inside - 1e3 * outside)" in lines and "print vce_0" in lines


@case("device peaks read every printed value and fail on a missing one")
def _():
    log = "peak_0 = 1.3061234567e+00\npeak_1 = 8.5e-01\nvce_0 = 2.0951e+00\n"
    peaks = osc.device_peaks(log, CHECKED, "osc_sweep.log")
    assert peaks == dict(peak=[1.3061234567, 0.85], vce=[2.0951]), peaks
    raises(BenchError, osc.device_peaks, log.replace("peak_1", "peak_7"), CHECKED, "osc_sweep.log")
    raises(BenchError, osc.device_peaks, log.replace("8.5e-01", "nan"), CHECKED, "osc_sweep.log")
    raises(BenchError, osc.device_peaks, log.replace("2.0951e+00", "garbled"), CHECKED, "osc_sweep.log")


@case("device margins take the tightest pair and the largest npn voltage over both runs")
def _():
    worst, vce = osc.device_margins([(CHECKED, dict(peak=[1.3, 0.9], vce=[2.0])),
                                     (CHECKED, dict(peak=[1.1, 1.45], vce=[2.1]))])
    close(worst[0], 0.15, 1e-12)
    assert worst[1:3] == ("xq1", "be") and vce == 2.1, (worst, vce)
    raises(ValueError, osc.device_margins, [(CHECKED, dict(peak=[1.3], vce=[2.0]))])


# the trim search replayed on a read table

def rising_table(zero, codes=range(14, 19), per_code=2e6):
    return {code: (code - zero) * per_code for code in codes}


@case("read codes centre on the resonance and stay inside the bank")
def _():
    assert osc_trim.read_codes(16) == [14, 15, 16, 17, 18]
    assert osc_trim.read_codes(1) == [0, 1, 2, 3, 4]
    assert osc_trim.read_codes(31) == [27, 28, 29, 30, 31]


@case("table check passes a rising table with a sign change and fails the others")
def _():
    assert osc_trim.check_table(rising_table(16.5)) is None
    assert "not monotonic" in osc_trim.check_table({14: -3e6, 15: -1e6, 16: -2e6, 17: 1e6, 18: 2e6})
    assert "never changes" in osc_trim.check_table(rising_table(10.5))
    assert "never changes" in osc_trim.check_table(rising_table(20.5))
    falling = {code: -value for code, value in rising_table(16.5).items()}
    assert osc_trim.check_table(falling) is None


@case("search ends below the zero of a rising table")
def _():
    for zero, final in ((16.5, 16), (14.5, 14), (17.5, 17)):
        search = osc_trim.trim_search(rising_table(zero), lambda code: (10, 0.6))
        assert search["failure"] is None and search["final"] == final, (zero, search)
        assert [v["code"] for v in search["visits"]][:2] in ([16, 8], [16, 24])


@case("search on a falling table gives no code")
def _():
    falling = {code: -value for code, value in rising_table(16.5).items()}
    search = osc_trim.trim_search(falling, lambda code: (10, 0.6))
    assert search["final"] is None and search["failure"], search
    assert [v["code"] for v in search["visits"]] == [16, 8, 4, 2, 1], search


@case("a band step restarts the search with twice the step reached")
def _():
    assert [osc_trim.restart_step(s) for s in (8, 4, 2, 1, 0)] == [8, 8, 4, 2, 2]
    # re-centring moves to band 11 from the third reading on, at code 20 with a step of 2 to come
    calls = []

    def place(code):
        calls.append(code)
        return (10 if len(calls) < 3 else 11, 0.6)

    search = osc_trim.trim_search(rising_table(16.5), place)
    assert [v["code"] for v in search["visits"]] == [16, 24, 20, 16, 18, 17], search
    assert search["final"] == 16 and search["band"] == 11, search
    always = osc_trim.trim_search(rising_table(16.5), lambda code: (code, 0.6))
    assert "more than twice" in always["failure"], always


@case("one-code signal from the readings either side of the zero")
def _():
    readings = [dict(code=code, difference=value) for code, value in rising_table(16.4).items()]
    close(osc_trim.one_code_signal(readings), 2e6, 1e-3)
    readings = [dict(code=code, difference=value) for code, value in rising_table(10.5).items()]
    assert osc_trim.one_code_signal(readings) is None


@case("table trend is the least-squares change a code")
def _():
    readings = [dict(code=code, difference=value) for code, value in rising_table(10.5, per_code=1.5e6).items()]
    close(osc_trim.trend(readings), 1.5e6, 1e-3)
    close(osc_trim.trend(readings[::-1]), 1.5e6, 1e-3)
    readings = [dict(code=code, difference=-value) for code, value in rising_table(10.5, per_code=1.5e6).items()]
    close(osc_trim.trend(readings), -1.5e6, 1e-3)


@case("reading drift is the largest change between halves, either sign")
def _():
    readings = [dict(drift=0.1e6), dict(drift=-0.3e6), dict(drift=0.2e6)]
    close(osc_trim.drift_share(readings, 2e6), 0.15, 1e-12)
    close(osc_trim.drift_share(readings[::-1], 2e6), 0.15, 1e-12)
    raises(osc_trim.BenchError, osc_trim.drift_share, readings, None)


failed = [(name, error) for name, error in results if error]
for name, error in results:
    print(f"{'FAIL' if error else 'ok'}  {name}" + (f": {error}" if error else ""))
print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
