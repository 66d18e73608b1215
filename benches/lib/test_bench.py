#!/usr/bin/env python3
import math
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import (ROOT, THERMAL_NAN, BenchError, check_log, cpu_seconds, merge_repeated_times, ngspice,  # noqa: E402
                   regulator_nodeset, unique_subcircuits, unsolved)
from loop_timing import (TimingError, band_search, chain_delay, detector_timing, gain_ratio,  # noqa: E402
                         period_frequency, phase_errors, read_step_response, response_error)

CASES = ROOT / "tests/cases/loop"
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


def rundir():
    folder = Path(tempfile.mkdtemp(prefix="test_bench_"))
    subprocess.run(["bash", str(ROOT / "benches/lib/spiceinit.sh"), str(folder)], check=True)
    header = subprocess.run(["bash", str(ROOT / "benches/lib/header.sh"), "tt"], check=True,
                            capture_output=True, text=True).stdout
    (folder / "header.spice").write_text(header)
    return folder


# waveform files
@case("a run that writes its waveform passes")
def _():
    folder = rundir()
    ngspice(folder, str(CASES / "with_wave.sp"), "with_wave")
    assert (folder / "with_wave_wave.txt").stat().st_size > 0


@case("a run that writes no waveform fails, and a stale copy is removed first")
def _():
    folder = rundir()
    stale = folder / "no_wave_wave.txt"
    stale.write_text("time v(a)\n0 1\n1e-9 1\n")
    raises(BenchError, ngspice, folder, str(CASES / "no_wave.sp"), "no_wave")
    assert not stale.exists()


@case("rows that repeat a time keep the last, and many repeats fail")
def _():
    folder = Path(tempfile.mkdtemp(prefix="test_bench_"))
    wave = folder / "wave.txt"
    rows = [f" {k * 1e-12:.10e}  {k:.10e}" for k in range(200)]
    repeat = f" {99e-12:.10e}  {-1.0:.10e}"
    wave.write_text("\n".join([" time v(a)"] + rows[:100] + [repeat] + rows[100:]) + "\n")
    merge_repeated_times(wave)
    kept = wave.read_text().splitlines()
    assert len(kept) == 201 and kept[100] == repeat, kept[99:102]
    wave.write_text("\n".join([" time v(a)"] + [rows[0]] * 5 + rows[1:100]) + "\n")
    raises(BenchError, merge_repeated_times, wave)


# the thermal limiter's NaN
@case("the NaN of a cut-off hbt in the operating point is accepted")
def _():
    folder = rundir()
    log = ngspice(folder, str(CASES / "hbt_cut_off_at_op.sp"), "hbt")
    assert THERMAL_NAN in log


@case("the NaN inside a transient fails")
def _():
    log = "Note: Starting dynamic gmin stepping\nInitial Transient Solution\n\n" + THERMAL_NAN + ".\n"
    assert check_log(log) is not None
    assert check_log(THERMAL_NAN + ".\nInitial Transient Solution\n") is None


# repeated subcircuits
@case("a repeated kit cell is kept once, a conflicting one fails")
def _():
    cell = ".subckt inv y a vdd vss\nxn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends inv\n"
    text = unique_subcircuits(cell + "* block\n" + cell.upper().replace("SG13_LV_NMOS", "sg13_lv_nmos"))
    assert text.lower().count(".subckt inv") == 1, text
    raises(BenchError, unique_subcircuits, cell + cell.replace("w=1u", "w=2u"))


# divider delay
@case("the chain delay follows each stage back")
def _():
    tank = [k * 62.5e-12 for k in range(80)]
    # stage delays 20, 30, 40, 90 and 150 ps
    div1 = [t + 20e-12 for t in tank[::1]]
    div2 = [t + 30e-12 for t in div1[::2]]
    div3 = [t + 40e-12 for t in div2[::2]]
    clk = [t + 90e-12 for t in div3[::2]]
    fb = clk[-3] + 150e-12
    close(chain_delay(fb, [clk, div3, div2, div1, tank]), 330e-12, 1e-15)
    raises(TimingError, chain_delay, 0.0, [clk])


# detector timing
@case("detector delay and overlap from pulses, with either input leading")
def _():
    period = 2e-9
    reference = [k * period for k in range(1, 9)]
    # feedback 12 ps late on the first four cycles and 7 ps early on the rest
    feedback = [t + 12e-12 for t in reference[:4]] + [t - 7e-12 for t in reference[4:]]
    delay, overlap = 150e-12, 200e-12
    up_on = [t + delay for t in reference]
    down_on = [t + delay for t in feedback]
    ends = [max(u, d) + overlap for u, d in zip(up_on, down_on)]
    found = detector_timing(reference, feedback, up_on, ends, down_on, ends, period)
    close(found[0], delay, 1e-16)
    close(found[1], overlap, 1e-16)
    swapped = detector_timing(feedback, reference, down_on, ends, up_on, ends, period)
    close(swapped[1], overlap, 1e-16)
    doubled = detector_timing(reference, feedback, [t + delay for t in up_on], ends, down_on, ends, period)
    assert doubled[1] < overlap and abs(doubled[0] - 1.5 * delay) < 1e-16, doubled
    raises(TimingError, detector_timing, reference, feedback, [], ends, down_on, ends, period)


# phase errors
@case("phase errors pair each reference edge with its feedback edge, sign as feedback late")
def _():
    reference = [k * 2e-9 for k in range(10)]
    feedback = [t + 30e-12 for t in reference[:5]] + [t - 50e-12 for t in reference[5:]]
    errors = phase_errors(reference, feedback, 2e-9)
    assert len(errors) == 10
    close(errors[0][1], 30e-12, 1e-16)
    close(errors[9][1], -50e-12, 1e-16)
    raises(TimingError, phase_errors, [], feedback, 2e-9)


@case("period frequency and its range")
def _():
    close(period_frequency([0.0, 2e-9, 4.1e-9], -1), 1 / 2.1e-9, 1.0)
    raises(TimingError, period_frequency, [0.0, 2e-9], 1)
    raises(TimingError, period_frequency, [2e-9, 0.0], 0)


# gain ratio
@case("gain ratio nets out the probe and catches a factor of 2 and a sign")
def _():
    kvco, ratio = 500e6, 32
    probe = (500e6, 500.001e6, 0.600, 0.6001)
    control = 0.010
    change = kvco * control / ratio
    run = (500e6, 500e6 + change + 1e3, 0.600, 0.600 + control + 1e-4)
    close(gain_ratio(run, probe, kvco, ratio), 1.0, 1e-9)
    doubled = (500e6, 500e6 + 2 * change + 1e3, 0.600, 0.600 + control + 1e-4)
    close(gain_ratio(doubled, probe, kvco, ratio), 2.0, 1e-9)
    reversed_gain = (500e6, 500e6 - change + 1e3, 0.600, 0.600 + control + 1e-4)
    close(gain_ratio(reversed_gain, probe, kvco, ratio), -1.0, 1e-9)
    raises(TimingError, gain_ratio, probe, probe, kvco, ratio)


# step response files and the comparison
@case("a step response file is read, a garbled or missing one fails")
def _():
    folder = Path(tempfile.mkdtemp(prefix="test_bench_"))
    good = folder / "step.txt"
    good.write_text("# cycle time_s error_s\n0 2e-9 1e-10\n1 4e-9 9e-11\n")
    assert read_step_response(good) == [(0, 2e-9, 1e-10), (1, 4e-9, 9e-11)]
    raises(TimingError, read_step_response, CASES / "step_garbled.txt")
    raises(TimingError, read_step_response, CASES / "step_short_row.txt")
    raises(TimingError, read_step_response, folder / "missing.txt")
    (folder / "nan.txt").write_text("0 2e-9 nan\n")
    raises(TimingError, read_step_response, folder / "nan.txt")


@case("response error takes the largest gap in either order and checks the sign")
def _():
    step = 100e-12
    decay = [step * math.exp(-k / 20) for k in range(50)]
    slower = [step * math.exp(-k / 40) for k in range(50)]
    worst = max(abs(a - b) for a, b in zip(decay, slower)) / step
    close(response_error(decay, slower, step), worst, 1e-12)
    close(response_error(slower, decay, step), worst, 1e-12)
    assert worst > 0.2
    raises(TimingError, response_error, decay, [-value for value in decay], step)
    raises(TimingError, response_error, decay[:5], decay[:5], step)


@case("cpu time counts a waited child's processor time, not its sleep")
def _():
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass\ntime.sleep(0.4)"], check=True)
    spent = cpu_seconds() - before
    assert 0.35 < spent < 0.75, spent


@case("only a failed operating point counts as unsolved")
def _():
    assert unsolved(BenchError("ngspice a.sp (x) failed: Error: Transient op failed, timestep too small"))
    assert unsolved(BenchError("Error: The operating point could not be simulated successfully."))
    assert unsolved(BenchError("Warning: singular matrix:  check node q.xqn#baseBI"))
    assert not unsolved(BenchError("ngspice a.sp (x) wrote no wave.txt"))
    assert not unsolved(BenchError("exit 1"))


@case("regulator nodeset names the regulator nodes under the prefix")
def _():
    line = regulator_nodeset({"bias_core": 1.0371, "bias_vbg": 1.2026, "bias_vdda": 2.5084}, "xtop.")
    assert line == ".nodeset v(xtop.xbg.core)=1.0371 v(xtop.vbg)=1.2026 v(xtop.vdda)=2.5084", line
    try:
        regulator_nodeset({"bias_core": 1.0}, "")
    except KeyError:
        return
    raise AssertionError("a missing regulator value was accepted")


# band search
def tank(capacitance):
    return lambda code: 1 / (2 * math.pi * math.sqrt(0.1e-9 * capacitance(code)))


def exhaustive(frequency, target):
    return max((code for code in range(32) if frequency(code) >= target), default=0)


@case("band search finds the highest band that reaches the target in at most four readings")
def _():
    frequency = tank(lambda code: 600e-15 + 10e-15 * code)
    for code in range(32):
        target = frequency(code) * 0.999
        reads = []
        found, seen = band_search(lambda c: reads.append(c) or frequency(c), target)
        assert found == code, (code, found)
        assert len(reads) <= 4 and len(set(reads)) == len(reads), reads
        assert sorted(seen) == sorted(reads)
        if code < 31:
            assert code in seen and code + 1 in seen, (code, sorted(seen))


@case("band search on an uneven bank agrees with reading every band, off the bank's ends too")
def _():
    # bit 4 of this bank is 40 % large and bit 2 10 % small
    weights = (10e-15, 20e-15, 36e-15, 80e-15, 224e-15)
    frequency = tank(lambda code: 500e-15 + sum(w for bit, w in enumerate(weights) if code >> bit & 1))
    for target in [frequency(code) * 1.0005 for code in range(32)] + [frequency(0) * 1.2, frequency(31) * 0.8]:
        found, _ = band_search(frequency, target)
        assert found == exhaustive(frequency, target), (target, found)


@case("band search from a first code takes two readings at that code and agrees with reading every band")
def _():
    frequency = tank(lambda code: 600e-15 + 10e-15 * code)
    for first in (0, 18, 31):
        for code in range(32):
            target = frequency(code) * 0.999
            reads = []
            found, seen = band_search(lambda c: reads.append(c) or frequency(c), target, first=first)
            assert found == code, (first, code, found)
            assert len(set(reads)) == len(reads) and len(reads) <= 4, (first, code, reads)
            if code == first:
                assert len(reads) <= 2, (first, reads)
            if code < 31:
                assert code in seen and code + 1 in seen, (first, code, sorted(seen))
    weights = (10e-15, 20e-15, 36e-15, 80e-15, 224e-15)
    uneven = tank(lambda code: 500e-15 + sum(w for bit, w in enumerate(weights) if code >> bit & 1))
    for target in [uneven(code) * 1.0005 for code in range(32)] + [uneven(0) * 1.2, uneven(31) * 0.8]:
        found, _ = band_search(uneven, target, first=18)
        assert found == exhaustive(uneven, target), (target, found)
    raises(TimingError, band_search, uneven, 16e9, 0, 31, 32)


@case("band search fails on a garbled reading")
def _():
    raises(TimingError, band_search, lambda code: math.nan, 16e9)
    raises(TimingError, band_search, lambda code: -1.0, 16e9)


failed = [(name, reason) for name, reason in results if reason]
for name, reason in failed:
    print(f"FAILED {name}: {reason}")
print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
