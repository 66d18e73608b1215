#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import PARENTS, ROOT, BenchError, Corner, fail, kit_cells, measure, ngspice, pwl  # noqa: E402

BAND = 18
VCTRL = 0.577
CODES = 32
LEG_MA = 0.25
LEGS = (2, 3, 4, 5, 6, 8, 10, 12, 16)
I3_LEGS = 16
# trapezoidal error at twice the carrier detunes the tail resonance by about 0.35 lsb at 1.25 ps,
# so the step is halved from there to keep the rule's code within a tenth of an lsb
STEP = 0.625e-12
START = 5e-9
# an off trim switch recharges to its 0.6 V bias through 21 kohm, so every code waits 2 ns
SETTLE = 2.0e-9
WINDOW = 0.8e-9
EDGE = 20e-12
CYCLES_MIN = 10
AMPLITUDE_MIN = 0.1
ENVELOPE_MAX = 0.05
# near start-up the envelope settles slowly after a code change, and such a setting cannot serve as I1
DRIFT_MAX = 0.25e6
KVCO = 600e6
VCTRL_PER_LSB_MIN = 1e-3
WORKERS = 2


def code_start(code):
    return START + code * (SETTLE + WINDOW)


def code_sources(vdd):
    lines = []
    for bit in range(5):
        points = [(0.0, 0.0)]
        for code in range(CODES):
            level = vdd * ((code >> bit) & 1)
            if level != points[-1][1]:
                points.append((code_start(code), points[-1][1]))
                points.append((code_start(code) + EDGE, level))
        lines.append(f"vc{bit} c{bit} 0 " + pwl(points))
    return "\n".join(lines) + "\n"


def core_with_legs(netlist, legs):
    """vco_core with the I1 group resized to the given number of legs."""
    match = re.search(r"(?ims)^\s*\.subckt\s+vco_core\b.*?^\s*\.ends\b[^\n]*\n?", netlist)
    if not match:
        raise BenchError("vco_core is missing from the netlist")
    core = match.group(0)
    for device in ("xmlow", "xdlow", "xslow0", "xslow1"):
        core, count = re.subn(rf"(?im)^(\s*{device}\s[^;\n]*?\bm=)\d+", rf"\g<1>{legs}", core)
        if count != 1:
            raise BenchError(f"vco_core has no single {device} with m=")
    return core, netlist[:match.start()] + netlist[match.end():]


def run_name(legs, step):
    return f"legs{legs:02d}" + ("" if step == STEP else f"_step{step * 1e15:.0f}fs")


def simulate(corner, cells, legs, step):
    rundir = corner.rundir / run_name(legs, step)
    rundir.mkdir(parents=True, exist_ok=True)
    subprocess.run(["bash", str(ROOT / "benches/lib/spiceinit.sh"), str(rundir)], check=True)
    (rundir / "header.spice").write_text(corner.header)
    (rundir / "cells.spice").write_text(cells)
    core, _ = core_with_legs(corner.netlist, legs)
    (rundir / "fi_core.spice").write_text(core)

    stop = code_start(CODES)
    (rundir / "fi_sources.spice").write_text(
        code_sources(corner.vdd)
        + ".func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}\n"
        + f".param band={BAND} vctrl={VCTRL} tstep={step:.6g} tstop={stop:.6g}\n")
    (rundir / "fi_control.spice").write_text(
        ".control\nrun\nset wr_singlescale\nset wr_vecnames\nrusage trantime tranpoints\n"
        f"meas tran tail_avg avg i(l.xvco.xlx.lx) from={START:.6g} to={stop:.6g}\n"
        "let tail_ma = -tail_avg*1e3\necho \"tail_ma = $&tail_ma\"\n"
        "wrdata fi_tank.txt v(tankp) v(tankn)\nquit\n.endc\n")
    log = ngspice(rundir, "fi_sweep.sp", "fi_sweep")

    cpu = float(re.search(r"Transient analysis time = (\S+)", log).group(1))
    points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
    tail = float(re.search(r"(?m)^tail_ma = (\S+)", log).group(1))
    wave = rundir / "fi_tank.txt"
    rows = []
    for code in range(CODES):
        begin = code_start(code) + SETTLE
        end = begin + WINDOW
        middle = (begin + end) / 2
        row = dict(freq=None, amplitude=0.0, envelope=1.0, cycles=0, drift=None)
        try:
            figures = measure("freq", wave, "v(tankp)-v(tankn)", "--from", begin, "--to", end)
            early = measure("freq", wave, "v(tankp)-v(tankn)", "--from", begin, "--to", middle)
            late = measure("freq", wave, "v(tankp)-v(tankn)", "--from", middle, "--to", end)
            first = measure("extremes", wave, "v(tankp)-v(tankn)", "--from", begin, "--to", middle)
            last = measure("extremes", wave, "v(tankp)-v(tankn)", "--from", middle, "--to", end)
        except BenchError:
            rows.append(row)
            continue
        swing_first = first["max_1"] - first["min_1"]
        swing_last = last["max_1"] - last["min_1"]
        row.update(freq=figures["freq_hz"], cycles=int(figures["cycles"]), amplitude=swing_last / 2,
                   drift=late["freq_hz"] - early["freq_hz"],
                   envelope=abs(swing_last / swing_first - 1) if swing_first > 0 else 1.0)
        rows.append(row)
    return dict(legs=legs, step=step, cpu=cpu, points=points, tail=tail, rows=rows)


def report(run):
    name = run_name(run["legs"], run["step"])
    print(f"# {name}: {run['tail']:.3f} mA, {run['points']} time points, {run['cpu']:.1f} s")
    print(f"cpu_s_{name} = {run['cpu']:.4g}")


def steady(run):
    return all(r["freq"] and r["cycles"] >= CYCLES_MIN and r["amplitude"] >= AMPLITUDE_MIN
               and r["envelope"] <= ENVELOPE_MAX and abs(r["drift"]) <= DRIFT_MAX for r in run["rows"])


def difference(low, high):
    return [b["freq"] - a["freq"] for a, b in zip(low["rows"], high["rows"])]


def crossing(delta):
    """First code after which the difference changes sign, the number of changes, and the change per lsb there."""
    changes = [code for code in range(CODES - 1) if (delta[code] > 0) != (delta[code + 1] > 0)]
    if not changes:
        return None, 0, (delta[-1] - delta[0]) / (CODES - 1)
    code = changes[0]
    low, high = max(code - 1, 0), min(code + 2, CODES - 1)
    return code, len(changes), (delta[high] - delta[low]) / (high - low)


def write_table(path, runs, key, scale):
    columns = sorted(runs, key=lambda r: (r["step"] != STEP, r["legs"]))
    lines = ["code," + ",".join(f"{run_name(r['legs'], r['step'])}_{r['tail']:.3f}ma" for r in columns)]
    for code in range(CODES):
        cells = []
        for run in columns:
            value = run["rows"][code][key]
            cells.append("" if value is None else f"{value * scale:.6f}")
        lines.append(f"{code}," + ",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    parser.add_argument("--legs", default=",".join(map(str, LEGS)), help="tail settings in legs of 0.25 mA")
    args = parser.parse_args()
    corner = Corner(args.corner, "fi_sweep")
    legs_list = sorted({int(n) for n in args.legs.split(",")})

    try:
        # blocks without vco_core, which every run writes with its own legs
        core, text = core_with_legs(corner.netlist, 1)
        for path in PARENTS:
            text += "\n" + (ROOT / path).read_text()
        text += kit_cells(text + core)

        # every tail setting at one step
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(lambda n: simulate(corner, text, n, STEP), legs_list))
        by_legs = {r["legs"]: r for r in runs}
        for run in runs:
            report(run)
        for run in runs:
            drifts = [abs(r["drift"]) for r in run["rows"] if r["drift"] is not None]
            if drifts:
                print(f"# legs{run['legs']:02d}: amplitude down to {min(r['amplitude'] for r in run['rows']):.3f} V, "
                      f"drift up to {max(drifts) / 1e6:.3f} MHz after a code change")
        oscillating = [n for n in legs_list if steady(by_legs[n])]
        if not oscillating:
            raise BenchError("no tail setting oscillates steadily at every code")
        print(f"startup_legs = {oscillating[0]}")
        print(f"startup_ma = {by_legs[oscillating[0]]['tail']:.4g}")

        # bias-step pairs below I3
        pairs = []
        for low in oscillating:
            for high in oscillating:
                if low < high < I3_LEGS:
                    delta = difference(by_legs[low], by_legs[high])
                    code, changes, lsb = crossing(delta)
                    pairs.append(dict(low=low, high=high, delta=delta, code=code, changes=changes, lsb=lsb))
                    where = "none" if code is None else f"{code}/{code + 1} ({changes} in all)"
                    print(f"# {low:2d} to {high:2d} legs: f(I2)-f(I1) from {delta[0] / 1e6:+.3f} to "
                          f"{delta[-1] / 1e6:+.3f} MHz, sign change at {where}, {lsb / 1e6:+.4f} MHz per lsb")
        usable = [p for p in pairs if p["code"] is not None and abs(p["lsb"]) / KVCO >= VCTRL_PER_LSB_MIN]
        usable.sort(key=lambda p: (p["low"], p["high"]))
        chosen = usable[0] if usable else None
        if chosen:
            print(f"i1_legs = {chosen['low']}")
            print(f"i2_legs = {chosen['high']}")
            print(f"i1_ma = {by_legs[chosen['low']]['tail']:.4g}")
            print(f"i2_ma = {by_legs[chosen['high']]['tail']:.4g}")
            print(f"sign_change_code = {chosen['code']}")
        else:
            print("# f(I2)-f(I1) keeps its sign at every code for every pair below I3, "
                  "or changes it with less than 1 mV of vctrl per lsb")
            print(f"sign_changes = {sum(p['code'] is not None for p in pairs)}")
            if not pairs:
                raise BenchError("fewer than two tail settings below I3 oscillate steadily")
            chosen = pairs[0]
            print(f"i1_legs = {chosen['low']}")
            print(f"i2_legs = {chosen['high']}")
            smallest = min(range(CODES), key=lambda c: abs(chosen["delta"][c]))
            print(f"min_abs_difference_code = {smallest}")
            print(f"min_abs_difference_mhz = {chosen['delta'][smallest] / 1e6:.4g}")
            print(f"difference_code0_mhz = {chosen['delta'][0] / 1e6:.4g}")
            print(f"difference_code31_mhz = {chosen['delta'][-1] / 1e6:.4g}")
        print(f"lsb_difference_mhz = {chosen['lsb'] / 1e6:.4g}")
        print(f"vctrl_per_lsb_mv = {abs(chosen['lsb']) / KVCO * 1e3:.4g}")
        print(f"# vctrl per lsb assumes a kvco of {KVCO / 1e6:.0f} MHz/V at the operating point")

        # the chosen pair at half the step
        half = STEP / 2
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            halves = list(pool.map(lambda n: simulate(corner, text, n, half), (chosen["low"], chosen["high"])))
        for run in halves:
            report(run)
        delta_half = difference(*halves)
        moved = max(abs(a - b) for a, b in zip(delta_half, chosen["delta"]))
        shift = max(abs(b["freq"] / a["freq"] - 1) for a, b in zip(by_legs[chosen["low"]]["rows"], halves[0]["rows"]))
        print(f"step_ps = {STEP * 1e12:.4g}")
        print(f"half_step_frequency_shift_ppm = {shift * 1e6:.4g}")
        print(f"half_step_difference_change_mhz = {moved / 1e6:.4g}")
        print(f"convergence_ratio = {moved / abs(chosen['lsb']):.4g}")
        if chosen["code"] is not None:
            near = abs(delta_half[chosen["code"]] - chosen["delta"][chosen["code"]])
            print(f"convergence_ratio_at_sign_change = {near / abs(chosen['lsb']):.4g}")
        drift = max(abs(r["drift"]) for n in (chosen["low"], chosen["high"]) for r in by_legs[n]["rows"])
        print(f"settle_drift_max_mhz = {drift / 1e6:.4g}")
        for name, n in (("i1", chosen["low"]), ("i2", chosen["high"])):
            print(f"amplitude_{name}_min_v = {min(r['amplitude'] for r in by_legs[n]['rows']):.4g}")
        code_half, _, _ = crossing(delta_half)
        print(f"sign_change_code_half = {'none' if code_half is None else code_half}")

        # tables
        done = runs + halves
        write_table(corner.rundir / "fi_sweep.csv", done, "freq", 1e-6)
        write_table(corner.rundir / "fi_amplitude.csv", done, "amplitude", 1.0)
        print(f"cpu_s = {sum(r['cpu'] for r in done):.4g}")
        print(f"time_steps = {sum(r['points'] for r in done)}")
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
