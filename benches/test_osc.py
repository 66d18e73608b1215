#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402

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


failed = [(name, error) for name, error in results if error]
for name, error in results:
    print(f"{'FAIL' if error else 'ok'}  {name}" + (f": {error}" if error else ""))
print(f"{len(results) - len(failed)} of {len(results)} osc bench cases passed")
sys.exit(1 if failed else 0)
