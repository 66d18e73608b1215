#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import COST, BenchError, Corner, bias_point, fail, measure, ngspice, print_cost, write_params  # noqa: E402

RATIO = 32
FREF = 500e6
ICP = 400e-6
C1 = 36.5e-12
C2 = 1.52e-12
WINDOW = (0.35, 0.85)

# oscillator runs: settle, then count over the last part
OSC_TSTOP = 4.0e-9
OSC_FROM = 2.5e-9

# settling run
SETTLE_STEP_V = 0.01
SETTLE_PHASE = -0.05
SETTLE_TSTOP = 1.2e-6
SETTLE_LAST = 20

# transistor run
TR_ENABLE = 4.0e-9
TR_LEAD = 100e-12
TR_CYCLES = 10
# the run goes a little past the last window, so that no window ends on the record's last point
TR_TAIL = 0.2e-9

# single whole-transistor run, a make target
SINGLE_LEAD = 300e-12
SINGLE_TSTOP = 0.6e-6


def band_bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(5)}


def oscillator(corner, code, vctrl):
    write_params(corner.rundir, "osc_params.spice",
                 {**band_bits(code), **corner.bias, "vctrl": vctrl, "cs_mid": 1, "tstop": OSC_TSTOP})
    ngspice(corner.rundir, "loop_osc.sp", f"osc_b{code}_v{vctrl:.3f}")
    wave = corner.rundir / "osc_wave.txt"
    figures = measure("freq", wave, "v(tankp)-v(tankn)", "--from", OSC_FROM, "--to", OSC_TSTOP)
    return figures["freq_hz"]


def fit_oscillator(corner, target):
    """Band whose mid-window frequency lies nearest the target, then the control voltage for it."""
    middle = sum(WINDOW) / 2
    # a higher band code adds capacitance, so frequency falls with the code
    low, high = 0, 31
    seen = {}
    while low < high:
        code = (low + high + 1) // 2
        seen[code] = oscillator(corner, code, middle)
        if seen[code] >= target:
            low = code
        else:
            high = code - 1
    for code in (low, low + 1):
        if code <= 31 and code not in seen:
            seen[code] = oscillator(corner, code, middle)
    band = min((c for c in (low, low + 1) if c <= 31), key=lambda c: abs(seen[c] - target))

    below = oscillator(corner, band, middle - 0.1)
    above = oscillator(corner, band, middle + 0.1)
    kvco = (above - below) / 0.2
    if kvco <= 0:
        raise BenchError(f"oscillator gain is not positive in band {band}: {kvco / 1e6:.1f} MHz/V")
    v0 = middle - 0.1 + (target - below) / kvco
    if not WINDOW[0] <= v0 <= WINDOW[1]:
        raise BenchError(f"band {band} reaches {target / 1e9:.3f} GHz only at vctrl {v0:.3f} V")
    return {"band": band, "v0": v0, "kvco": kvco, "f_mid": seen[band]}


def settling_run(corner, fit):
    v_start = fit["v0"] + SETTLE_STEP_V
    write_params(corner.rundir, "settle_params.spice", {
        **corner.bias, "f0": RATIO * FREF, "v0": fit["v0"], "kvco": fit["kvco"], "fref": FREF,
        "tref": 1e-9, "vctrl0": v_start, "theta0": SETTLE_PHASE, "tstop": SETTLE_TSTOP,
    })
    ngspice(corner.rundir, "loop_settle.sp", "settle")
    figures = measure("phase", corner.rundir / "settle_wave.txt", "v(refb)", "v(fb)",
                      "--threshold", corner.vdd / 2, "--last", SETTLE_LAST)
    return figures


def transistor_params(corner, fit, tref, ten, tstop):
    return {**band_bits(fit["band"]), **corner.bias, "fref": FREF, "tref": tref, "ten": ten,
            "vctrl0": fit["v0"], "tstop": tstop}


def probe_edges(corner, fit):
    """With the detector held off: the first feedback edge after the enable time, and the reference buffer's delay."""
    period = 1 / FREF
    probe_tref = 1e-9
    write_params(corner.rundir, "tr_params.spice",
                 transistor_params(corner, fit, probe_tref, 1.0, TR_ENABLE + 3 * period))
    ngspice(corner.rundir, "loop_tr.sp", "tr_probe")
    wave = corner.rundir / "tr_wave.txt"
    threshold = corner.vdd / 2
    feedback = measure("edges", wave, "v(xtop.fb)", "--threshold", threshold,
                       "--from", TR_ENABLE + 0.4 * period, "--count", 1)
    reference = measure("edges", wave, "v(xtop.refb)", "--threshold", threshold, "--from", TR_ENABLE, "--count", 1)
    delay = (reference["edge_1_s"] - probe_tref) % period
    return feedback["edge_1_s"], delay


def start_times(first_fb, delay, lead):
    """The buffered reference leads the first feedback edge, and the detector opens mid-period before it."""
    period = 1 / FREF
    tref = first_fb - lead - delay
    while tref - period > 0.2e-9:
        tref -= period
    return tref, first_fb - lead - 0.5 * period


def transistor_run(corner, fit, lock_offset):
    period = 1 / FREF
    first_fb, delay = probe_edges(corner, fit)
    tref, ten = start_times(first_fb, delay, TR_LEAD)
    tstop = first_fb + TR_CYCLES * period
    write_params(corner.rundir, "tr_params.spice", transistor_params(corner, fit, tref, ten, tstop + TR_TAIL))
    ngspice(corner.rundir, "loop_tr.sp", "tr")
    wave = corner.rundir / "tr_wave.txt"
    threshold = corner.vdd / 2
    ratio = measure("ratio", wave, "v(xtop.tankp)-v(xtop.tankn)", "v(xtop.fb)",
                    "--threshold-slow", threshold, "--from", ten, "--to", tstop)
    correction = measure("correction", wave, "v(xtop.refb)", "v(xtop.fb)", "v(xtop.vctrl)",
                         "v(xtop.xlf.mid)", "--icp", ICP, "--c1", C1, "--c2", C2,
                         "--from", ten, "--cycles", TR_CYCLES, "--threshold", threshold,
                         "--offset", lock_offset)
    power = measure("power", wave, "--supply", f"vddh={corner.vddh}:i(vvddh)",
                    "--supply", f"vdd={corner.vdd}:i(vvdd)", "--from", ten, "--to", tstop)
    worst = max((ratio["ratio_min"], ratio["ratio_max"]), key=lambda count: abs(count - RATIO))
    return {"ratio": worst, "correction": correction, "power": power}


def single_run(corner, fit):
    """The whole transistor loop from a phase error until it settles."""
    first_fb, delay = probe_edges(corner, fit)
    tref, ten = start_times(first_fb, delay, SINGLE_LEAD)
    write_params(corner.rundir, "tr_params.spice", transistor_params(corner, fit, tref, ten, SINGLE_TSTOP))
    steps_before = COST["steps"]
    seconds_before = COST["seconds"]
    ngspice(corner.rundir, "loop_tr.sp", "single")
    wave = corner.rundir / "tr_wave.txt"
    phase = measure("phase", wave, "v(xtop.refb)", "v(xtop.fb)", "--threshold", corner.vdd / 2,
                    "--from", ten, "--last", SETTLE_LAST)
    steps = COST["steps"] - steps_before
    seconds = COST["seconds"] - seconds_before
    print(f"single_settle_error_ps = {phase['phase_error_last_max_ps']:.4g}")
    print(f"single_first_error_ps = {phase['phase_error_first_ps']:.4g}")
    print(f"single_time_steps = {steps}")
    print(f"single_cpu_s = {seconds:.4g}")
    print(f"single_ms_per_step = {1e3 * seconds / steps:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    parser.add_argument("--single", action="store_true", help="the 0.6 us whole-transistor run alone")
    args = parser.parse_args()
    corner = Corner(args.corner, "loop_single" if args.single else "loop")
    corner.write_cells(["benches/lib/osc_divider_pd.spice"])

    try:
        corner.bias = bias_point(corner)
        fit = fit_oscillator(corner, RATIO * FREF)
        print(f"# band {fit['band']}, vctrl {fit['v0']:.4f} V for {RATIO * FREF / 1e9:g} GHz, "
              f"Kvco {fit['kvco'] / 1e6:.1f} MHz/V")
        if args.single:
            single_run(corner, fit)
            return
        settle = settling_run(corner, fit)
        print(f"settle_error_ps = {settle['phase_error_last_max_ps']:.4g}")
        print(f"settle_mean_error_ps = {settle['phase_error_last_mean_ps']:.4g}")
        # the settled error of the same detector and pump is the lock point that the correction counts from
        tr = transistor_run(corner, fit, settle["phase_error_last_mean_ps"] * 1e-12)
        print(f"tr_divide_ratio = {tr['ratio']:.0f}")
        print(f"tr_correction_ratio = {tr['correction']['correction_ratio']:.4g}")
        print(f"power_mw = {tr['power']['power_mw']:.4g}")
        print(f"power_vddh_mw = {tr['power']['power_vddh_mw']:.4g}")
        print(f"power_vdd_mw = {tr['power']['power_vdd_mw']:.4g}")
        print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.4g}")
        print(f"lock_band = {fit['band']}")
        print(f"lock_vctrl_v = {fit['v0']:.4g}")
        print_cost()
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
