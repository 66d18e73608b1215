#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import design  # noqa: E402
from bench import (COST, ROOT, BenchError, Corner, bias_point, fail, measure, ngspice,  # noqa: E402
                   print_cost, write_params)
import characterise  # noqa: E402
from loop_timing import (TimingError, chain_delay, gain_ratio, period_frequency, phase_errors,  # noqa: E402
                         read_step_response, response_error)

PERIOD = 1 / design.FREF
TARGET = design.RATIO * design.FREF
MIDDLE = sum(design.WINDOW) / 2

# oscillator runs: start, a window at vstart, a ramp, a window at vstop
OSC_START = 2.5e-9
OSC_WINDOW = 1.0e-9
OSC_RAMP = 0.5e-9
OSC_SETTLE = 0.2e-9
FIT_V = 0.03

# settling run: lock, then a phase step of the feedback
SETTLE_STEP_S = 100e-12
SETTLE_BEFORE = 40e-9
SETTLE_AFTER = 0.24e-6
SETTLE_MAX_STEP = 20e-12
SETTLE_LAST = 20
COMPARE_CYCLES = 100

# transistor runs
TR_ENABLE = 2.5e-9
TR_LEAD = 100e-12
TR_CYCLES = 10
# the divider chain is read back over this span before a feedback edge
DELAY_SPAN = 2.5e-9
# the run goes a little past the last window, so that no window ends on the record's last point
TR_TAIL = 0.3 * PERIOD

# single whole-transistor run, a make target
SINGLE_LEAD = 300e-12
SINGLE_TSTOP = 0.6e-6

MODEL = ROOT / "build/bin/nakar_model"
MODEL_TEMPLATE = ROOT / "tests/cases/model/typical.params"
VCTRL_WIRE = 20e-15

# comparator mode in lock
CMP_IDLE = {"sel0": 1, "sel1": 1}


def band_bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(5)}


def icp_bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(3)}


def oscillator(corner, code, vstart, vstop=None):
    """Frequency at vstart, and with vstop also the frequency there and the charge that vctrl took on the ramp."""
    tramp = OSC_START + OSC_WINDOW
    tstop = tramp if vstop is None else tramp + OSC_RAMP + OSC_SETTLE + OSC_WINDOW
    write_params(corner.rundir, "osc_params.spice", {
        **band_bits(code), **corner.bias, "cs_mid": 1, "vstart": vstart,
        "vstop": vstart if vstop is None else vstop, "tramp": tramp, "ramp": OSC_RAMP, "tstop": tstop})
    tag = f"osc_b{code}_v{vstart:.3f}" + ("" if vstop is None else f"_{vstop:.3f}")
    ngspice(corner.rundir, "loop_osc.sp", tag)
    wave = corner.rundir / "osc_wave.txt"
    first = measure("freq", wave, "v(tankp)-v(tankn)", "--from", OSC_START, "--to", tramp)["freq_hz"]
    if vstop is None:
        return first
    second = measure("freq", wave, "v(tankp)-v(tankn)", "--from", tstop - OSC_WINDOW, "--to", tstop)["freq_hz"]

    # mean current delivered on the ramp against the window before it, read as the power of a 1 V supply
    def mean_current(start, stop):
        power = measure("power", wave, "--supply", "ctrl=1:i(vctrl)", "--from", start, "--to", stop)
        return power["power_ctrl_mw"] * 1e-3

    charge = (mean_current(tramp, tramp + OSC_RAMP) - mean_current(OSC_START, tramp)) * OSC_RAMP
    return first, second, charge / (vstop - vstart)


def fit_oscillator(corner):
    """The band that locks nearest mid window, as re-centring leaves it, the lock voltage, and the gain and load there."""
    # a higher band code adds capacitance, so frequency falls with the code
    low, high = 0, 31
    seen = {}
    while low < high:
        code = (low + high + 1) // 2
        seen[code] = oscillator(corner, code, MIDDLE)
        if seen[code] >= TARGET:
            low = code
        else:
            high = code - 1

    # lock voltage of the bands on either side of the target, by a secant to the re-centring threshold
    guesses = {}
    for band, edge in ((low, design.RECENTRE[0]), (low + 1, design.RECENTRE[1])):
        if band > 31:
            continue
        if band not in seen:
            seen[band] = oscillator(corner, band, MIDDLE)
        slope = (seen[band] - oscillator(corner, band, edge)) / (MIDDLE - edge)
        if slope <= 0:
            raise BenchError(f"oscillator gain is not positive in band {band}: {slope / 1e6:.1f} MHz/V")
        guesses[band] = (MIDDLE + (TARGET - seen[band]) / slope, slope)
    band = min(guesses, key=lambda b: abs(guesses[b][0] - MIDDLE))
    guess, coarse = guesses[band]
    if not design.WINDOW[0] <= guess <= design.WINDOW[1]:
        raise BenchError(f"no band reaches {TARGET / 1e9:.3f} GHz inside the window (band {band} at {guess:.3f} V)")

    # the gain and load by a symmetric difference around the lock voltage, once more if the lock lies outside it
    for _ in range(2):
        below, above, load = oscillator(corner, band, guess - FIT_V, guess + FIT_V)
        kvco = (above - below) / (2 * FIT_V)
        if kvco <= 0:
            raise BenchError(f"oscillator gain is not positive around {guess:.3f} V in band {band}")
        v0 = guess - FIT_V + (TARGET - below) / kvco
        if abs(v0 - guess) <= FIT_V:
            break
        guess = v0
    if not abs(v0 - guess) <= FIT_V:
        raise BenchError(f"the lock voltage in band {band} does not settle: {guess:.3f} V, then {v0:.3f} V")
    if not design.WINDOW[0] <= v0 <= design.WINDOW[1]:
        raise BenchError(f"band {band} locks at {v0:.3f} V, outside the control window")
    if not 0 < load < 2e-12:
        raise BenchError(f"the oscillator's load on vctrl reads {load * 1e15:.1f} fF")
    return {"band": band, "v0": v0, "kvco": kvco, "coarse": coarse, "load": load}


def operating_point(corner, deck, forced):
    """Writes the .nodeset file that the deck includes, from its operating point with the nodes forced as given.

    ngspice's operating point with vctrl and the filter held by .ic fails at some lock voltages with the
    pump's replica loop and the comparator, while the same point with vctrl driven by a source converges.
    """
    stem = Path(deck).stem
    include = f".include {stem}_nodeset.spice"
    text = (ROOT / "benches" / deck).read_text()
    control = text[text.index(".control"):text.index(".endc")]
    sources = "\n".join(f"vforce{k} {node} 0 {value:.12g}" for k, (node, value) in enumerate(forced.items()))
    edits = [(include, sources), (control, ".control\nop\nprint all\nquit\n")]
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"{deck} does not hold exactly one {old.splitlines()[0]!r}")
        text = text.replace(old, new)
    text = re.sub(r"(?m)^\.tran .*$", "", text)
    text = re.sub(r"v\((xtop\.)?(vctrl|xlf\.mid)\)=\{vctrl0\}\s*", "", text)
    op_deck = corner.rundir / f"{stem}_op.sp"
    op_deck.write_text(text)
    (corner.rundir / f"{stem}_nodeset.spice").write_text("")
    log = ngspice(corner.rundir, str(op_deck), f"{stem}_op")
    nodes = [(name, value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)
             if "#" not in name and not name.startswith("vforce")]
    if len(nodes) < 20:
        raise BenchError(f"the operating point of {deck} printed {len(nodes)} node voltages")
    lines = [".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes[k:k + 8])
             for k in range(0, len(nodes), 8)]
    (corner.rundir / f"{stem}_nodeset.spice").write_text("\n".join(lines) + "\n")


def transistor_params(corner, fit, tref, ten, tstop):
    return {**band_bits(fit["band"]), **icp_bits(fit["icp_code"]), **CMP_IDLE, **corner.bias, "fref": design.FREF,
            "tref": tref, "ten": ten, "vctrl0": fit["v0"], "tstop": tstop}


def period_figures(wave, fb_edges, delay):
    """Feedback frequency and mean vctrl over the first two and the last two feedback periods.

    Pairs of periods are taken because the period alternates by about 1.5 ps from one cycle to the next.
    vctrl is read one divider delay earlier than the feedback edges it sets.
    """
    figures = []
    for index in (0, len(fb_edges) - 3):
        start, stop = fb_edges[index] - delay, fb_edges[index + 2] - delay
        # the mean of vctrl, read as minus the power of a 1 V supply whose current is vctrl
        power = measure("power", wave, "--supply", "v=1:v(xtop.vctrl)", "--from", start, "--to", stop)
        frequency = 2 / (1 / period_frequency(fb_edges, index) + 1 / period_frequency(fb_edges, index + 1))
        figures.append((frequency, power["power_v_mw"] * -1e-3))
    return figures[0][0], figures[1][0], figures[0][1], figures[1][1]


def probe(corner, fit):
    """With the detector held off: the first feedback edge, the reference buffer's delay, the divider delay, drift."""
    probe_tref = 1e-9
    tstop = TR_ENABLE + (TR_CYCLES + 1.5) * PERIOD
    write_params(corner.rundir, "tr_params.spice", transistor_params(corner, fit, probe_tref, 1.0, tstop))
    operating_point(corner, "loop_tr.sp", {"xtop.vctrl": fit["v0"]})
    ngspice(corner.rundir, "loop_tr.sp", "tr_probe")
    wave = corner.rundir / "tr_wave.txt"
    threshold = corner.vdd / 2
    edges = measure("edges", wave, "v(xtop.fb)", "--threshold", threshold,
                    "--from", TR_ENABLE + 0.4 * PERIOD, "--count", TR_CYCLES + 1)
    fb_edges = [edges[f"edge_{k}_s"] for k in range(1, TR_CYCLES + 2)]
    reference = measure("edges", wave, "v(xtop.refb)", "--threshold", threshold, "--from", TR_ENABLE, "--count", 1)

    # stages from the feedback back to the oscillator, each input in the polarity that clocks it:
    # the tspc stages and the converter follow a rising input, a cml stage toggles when its clock pair falls
    def crossings(signal, level, frequency):
        count = int(DELAY_SPAN * frequency) + 2
        found = measure("edges", wave, signal, "--threshold", level, "--from", fb_edges[-2] - DELAY_SPAN,
                        "--count", count)
        return [found[f"edge_{k}_s"] for k in range(1, count + 1)]

    stages = [
        crossings("v(xtop.clk2g)", threshold, TARGET / 8),
        crossings("v(xtop.div3p)-v(xtop.div3n)", 0.0, TARGET / 8),
        crossings("v(xtop.div2n)-v(xtop.div2p)", 0.0, TARGET / 4),
        crossings("v(xtop.div1n)-v(xtop.div1p)", 0.0, TARGET / 2),
        crossings("v(xtop.tankn)-v(xtop.tankp)", 0.0, TARGET),
    ]
    delay = chain_delay(fb_edges[-2], stages)
    drift = period_figures(wave, fb_edges, delay)
    return {"first_fb": fb_edges[0], "span": fb_edges[-1] - fb_edges[0],
            "refbuf": (reference["edge_1_s"] - probe_tref) % PERIOD, "divider": delay, "drift": drift}


def start_times(first_fb, refbuf, lead):
    """The buffered reference leads the first feedback edge, and the detector opens mid-period before it."""
    tref = first_fb - lead - refbuf
    while tref - PERIOD > 0.2e-9:
        tref -= PERIOD
    return tref, first_fb - lead - 0.5 * PERIOD


def settling_run(corner, fit, probed):
    """Locked at the fitted point, then the feedback steps back by SETTLE_STEP_S."""
    tref = 1e-9
    tstep = tref + round(SETTLE_BEFORE / PERIOD) * PERIOD + 0.25 * PERIOD
    tstop = tstep + SETTLE_AFTER
    theta0 = (probed["divider"] * design.FREF) % 1.0
    write_params(corner.rundir, "settle_params.spice", {
        **icp_bits(fit["icp_code"]), **CMP_IDLE, **corner.bias, "f0": TARGET, "v0": fit["v0"], "kvco": fit["kvco"],
        "fref": design.FREF, "tref": tref, "tdiv": probed["divider"], "cvar": fit["load"], "vctrl0": fit["v0"],
        "theta0": theta0, "tstep": tstep, "step": -SETTLE_STEP_S * design.FREF, "tstop": tstop,
        "tmax": SETTLE_MAX_STEP,
    })
    # the feedback phase is an integrator, so it is held as well
    operating_point(corner, "loop_settle.sp", {"vctrl": fit["v0"], "xosc.theta": theta0})
    ngspice(corner.rundir, "loop_settle.sp", "settle")
    return settle_figures(corner, tstep, tstop)


def settle_figures(corner, tstep, tstop):
    wave = corner.rundir / "settle_wave.txt"
    threshold = corner.vdd / 2
    figures = measure("phase", wave, "v(refb)", "v(fb)", "--threshold", threshold, "--last", SETTLE_LAST)

    # every reference edge from 20 cycles before the step to the end
    start = tstep - (SETTLE_LAST + 0.5) * PERIOD
    count = int((tstop - start) / PERIOD) - 1
    reference = measure("edges", wave, "v(refb)", "--threshold", threshold, "--from", start, "--count", count)
    feedback = measure("edges", wave, "v(fb)", "--threshold", threshold, "--from", start - 0.5 * PERIOD,
                       "--count", count)
    errors = phase_errors([reference[f"edge_{k}_s"] for k in range(1, count + 1)],
                          [feedback[f"edge_{k}_s"] for k in range(1, count + 1)], PERIOD)
    before = [error for time, error in errors if time < tstep]
    after = [error for time, error in errors if time > tstep + 0.1e-9]
    if len(before) < SETTLE_LAST // 2 or len(after) < COMPARE_CYCLES:
        raise BenchError(f"settling run: {len(before)} cycles before the step and {len(after)} after it paired")
    # the second half of the cycles before the step, after the start's own small transient
    settled = before[len(before) // 2:]
    lock = sum(settled) / len(settled)
    return {**figures, "lock_s": lock, "response": [error - lock for error in after]}


def blocks(corner, fit):
    """Pump currents at the lock point and the filter's R, C1 and C2 at the corner."""
    write_params(corner.rundir, "blocks_params.spice",
                 {**icp_bits(fit["icp_code"]), **corner.bias, "vlock": fit["v0"]})
    log = ngspice(corner.rundir, "loop_blocks.sp", "blocks")
    names = ("pump_up_a", "pump_down_a", "filter_c_total_f", "filter_re_1mhz_ohm", "filter_c_high_f")
    values = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    if set(names) - set(values):
        raise BenchError(f"loop_blocks.sp printed no {', '.join(sorted(set(names) - set(values)))}")
    found = {name: float(values[name]) for name in names}
    total, c2 = found["filter_c_total_f"], found["filter_c_high_f"]
    c1 = total - c2
    # at 1 MHz the filter's real part is R (C1 / (C1 + C2))^2 to within 0.2 %
    resistance = found["filter_re_1mhz_ohm"] * (total / c1) ** 2
    if not (found["pump_up_a"] > 0 and found["pump_down_a"] > 0 and 0 < c2 < c1 and resistance > 0):
        raise BenchError(f"pump or filter figures out of range: {found}")
    return {"up": found["pump_up_a"], "down": found["pump_down_a"], "r": resistance, "c1": c1, "c2": c2}


def model_parameters(corner, fit, probed, measured):
    """The model's parameter file: the loop's own figures from this corner, the rest from the typical set.

    A phase step with the codes held reads only the pump, filter, oscillator gain, loads and delays, and those
    come from this corner's runs. The PFD delay and overlap, the tail table and the noise figures stay typical.
    """
    lines = {}
    for line in MODEL_TEMPLATE.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, value = (part.strip() for part in line.split("=", 1))
            lines[key] = value.split()
    grid = [float(value) for value in lines["pump_vctrl_v"]]
    code = fit["icp_code"]
    for side, current in (("up", measured["up"]), ("down", measured["down"])):
        # the measured current at the lock point scales the typical curve's shape
        shape = [float(value) for value in lines[f"pump_{side}_a_{code}"]]
        inside = max(shape)
        lines[f"pump_{side}_a_{code}"] = [f"{current * value / inside:.6e}" for value in shape]
    lines["icp_code"] = [str(code)] * 32
    lines["filter_r_ohm"] = [f"{measured['r']:.6e}"]
    lines["filter_c1_f"] = [f"{measured['c1']:.6e}"]
    lines["filter_c2_f"] = [f"{measured['c2']:.6e}"]
    lines["vctrl_load_f"] = [f"{fit['load'] + VCTRL_WIRE:.6e}"]
    lines["divider_delay_s"] = [f"{probed['divider']:.6e}"]
    lines["temperature_k"] = [f"{corner.temp + 273.15:.2f}"]
    grid = [float(value) for value in lines["osc_vctrl_v"]]
    lines[f"osc_band_hz_{fit['band']}"] = [f"{TARGET + fit['kvco'] * (v - fit['v0']):.6e}" for v in grid]
    path = corner.rundir / "model_params.txt"
    path.write_text("".join(f"{key} = {' '.join(values)}\n" for key, values in lines.items()))
    return path


def model_comparison(corner, fit, probed, settle):
    """nakar_model's response to the same step, at the corner's parameters, against the settling run's."""
    params = model_parameters(corner, fit, probed, blocks(corner, fit))
    out = corner.rundir / "model_step.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run([str(MODEL), "step", str(params), "--phase-step-s", str(SETTLE_STEP_S),
                             "--cycles", str(COMPARE_CYCLES), "--band", str(fit["band"]), "--out", str(out)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"nakar_model step: {result.stderr.strip()}")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if "static_error_ps" not in printed:
        raise BenchError("nakar_model step printed no static_error_ps")
    static = float(printed["static_error_ps"]) * 1e-12
    model = [error - static for _, _, error in read_step_response(out)]
    return response_error(settle["response"][:COMPARE_CYCLES], model, SETTLE_STEP_S)


def transistor_run(corner, fit, probed, lock_offset):
    tref, ten = start_times(probed["first_fb"], probed["refbuf"], TR_LEAD)
    # ten feedback periods as the probe ran them, which differ from the reference's where the oscillator is off
    tstop = probed["first_fb"] + probed["span"]
    write_params(corner.rundir, "tr_params.spice", transistor_params(corner, fit, tref, ten, tstop + TR_TAIL))
    ngspice(corner.rundir, "loop_tr.sp", "tr")
    wave = corner.rundir / "tr_wave.txt"
    threshold = corner.vdd / 2
    ratio = measure("ratio", wave, "v(xtop.tankp)-v(xtop.tankn)", "v(xtop.fb)",
                    "--threshold-slow", threshold, "--from", ten, "--to", tstop)
    correction = measure("correction", wave, "v(xtop.refb)", "v(xtop.fb)", "v(xtop.vctrl)",
                         "v(xtop.xlf.mid)", "--icp", design.ICP_PER_CODE[fit["icp_code"]], "--c1", design.C1,
                         "--c2", design.C2, "--from", ten, "--cycles", TR_CYCLES, "--threshold", threshold,
                         "--offset", lock_offset)
    power = measure("power", wave, "--supply", f"vddh={corner.vddh}:i(vvddh)",
                    "--supply", f"vdd={corner.vdd}:i(vvdd)", "--from", ten, "--to", tstop)
    edges = measure("edges", wave, "v(xtop.fb)", "--threshold", threshold, "--from", ten, "--count", TR_CYCLES + 1)
    fb_edges = [edges[f"edge_{k}_s"] for k in range(1, TR_CYCLES + 2)]
    run = period_figures(wave, fb_edges, probed["divider"])
    gain = gain_ratio(run, probed["drift"], fit["kvco"], design.RATIO)
    worst = max((ratio["ratio_min"], ratio["ratio_max"]), key=lambda count: abs(count - design.RATIO))
    return {"ratio": worst, "correction": correction, "power": power, "gain": gain, "periods": run}


def single_run(corner, fit, probed):
    """The whole transistor loop from a phase error until it settles."""
    tref, ten = start_times(probed["first_fb"], probed["refbuf"], SINGLE_LEAD)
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


def loop_part(corner, single):
    corner.write_cells(["benches/lib/osc_divider_pd.spice"])
    corner.bias = bias_point(corner)
    fit = fit_oscillator(corner)
    fit["icp_code"] = design.ICP_TABLE[fit["band"]]
    print(f"# band {fit['band']}, vctrl {fit['v0']:.4f} V for {TARGET / 1e9:g} GHz, "
          f"Kvco {fit['kvco'] / 1e6:.1f} MHz/V, pump code {fit['icp_code']}")
    probed = probe(corner, fit)
    if single:
        single_run(corner, fit, probed)
        return

    settle = settling_run(corner, fit, probed)
    print(f"settle_error_ps = {settle['phase_error_last_max_ps']:.4g}")
    print(f"settle_lock_error_ps = {settle['lock_s'] * 1e12:.4g}")
    print(f"settle_first_error_ps = {settle['response'][0] * 1e12:.4g}")
    if MODEL.exists():
        print(f"model_error_pct = {100 * model_comparison(corner, fit, probed, settle):.4g}")

    # the settled error of the same detector and pump is the lock point that the correction counts from
    tr = transistor_run(corner, fit, probed, settle["lock_s"])
    print(f"tr_divide_ratio = {tr['ratio']:.0f}")
    print(f"tr_correction_ratio = {tr['correction']['correction_ratio']:.4g}")
    print(f"tr_gain_ratio = {tr['gain']:.4g}")
    print(f"power_mw = {tr['power']['power_mw']:.4g}")
    print(f"power_vddh_mw = {tr['power']['power_vddh_mw']:.4g}")
    print(f"power_vdd_mw = {tr['power']['power_vdd_mw']:.4g}")
    print(f"lock_band = {fit['band']}")
    print(f"lock_vctrl_v = {fit['v0']:.4g}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.4g}")
    print(f"kvco_secant_mhz_per_v = {fit['coarse'] / 1e6:.4g}")
    print(f"vctrl_load_ff = {fit['load'] * 1e15:.4g}")
    print(f"divider_delay_ps = {probed['divider'] * 1e12:.4g}")
    print(f"probe_drift_khz = {(probed['drift'][1] - probed['drift'][0]) / 1e3:.4g}")
    print(f"probe_offset_mhz = {(probed['drift'][0] * design.RATIO - TARGET) / 1e6:.4g}")
    print(f"probe_dvctrl_mv = {(probed['drift'][3] - probed['drift'][2]) * 1e3:.4g}")
    print(f"tr_dv_measured_mv = {tr['correction']['dv_measured_v'] * 1e3:.4g}")
    print(f"tr_dv_predicted_mv = {tr['correction']['dv_predicted_v'] * 1e3:.4g}")
    print(f"tr_dvctrl_mv = {(tr['periods'][3] - tr['periods'][2]) * 1e3:.4g}")
    print_cost()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--part", choices=("model", "loop"), default="loop")
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    parser.add_argument("--single", action="store_true", help="the 0.6 us whole-transistor run alone")
    args = parser.parse_args()
    corner = Corner(args.corner, "loop_single" if args.single else args.part)
    try:
        if args.part == "model":
            characterise.model_bench(corner)
            return
        loop_part(corner, args.single)
    except (BenchError, TimingError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
