#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import design  # noqa: E402
from bench import (COST, ROOT, BenchError, Corner, bias_point, fail, measure, ngspice,  # noqa: E402
                   print_cost, regulator_nodeset, unsolved, write_params)
import characterise  # noqa: E402
from loop_timing import (TimingError, band_search, chain_delay, detector_timing, gain_ratio,  # noqa: E402
                         period_frequency, phase_errors, read_step_response, response_error)

PERIOD = 1 / design.FREF
TARGET = design.RATIO * design.FREF
MIDDLE = sum(design.WINDOW) / 2

# oscillator runs: start, a window at vstart, a ramp, a window at vstop
OSC_START = 1.25e-9
OSC_WINDOW = 1.0e-9
OSC_RAMP = 0.5e-9
OSC_SETTLE = 0.2e-9
FIT_V = 0.03
# the band that the typical corner locks in, where the band search starts
FIRST_BAND = 18

# settling run: lock, then a phase step of the feedback
SETTLE_STEP_S = 100e-12
SETTLE_BEFORE = 40e-9
SETTLE_AFTER = 0.24e-6
SETTLE_MAX_STEP = 20e-12
SETTLE_LAST = 20
COMPARE_CYCLES = 100

# transistor runs
TR_ENABLE = 1.0e-9
TR_LEAD = 100e-12
TR_CYCLES = 10
# the divider chain is read back over this span before a feedback edge
DELAY_SPAN = 2.5e-9
# the run goes a little past the last window, so that no window ends on the record's last point
TR_TAIL = 0.1 * PERIOD

# the probe leaves out the reference path, the detector, the comparator and the band-count divider,
# whose transistors take about two thirds of each time point and play no part with the detector held off
PROBE_LEFT_OUT = ("xrbuf", "xrdiv", "xpfd", "xcmp", "xtspc8",
                  "xwire_refb", "xwire_clk_ctrl", "xwire_fb8", "xwire_cmp_out")
# about 9 ff, the gate load of the detector's and the band-count divider's clock pins on fb
PROBE_FB_LOAD = "xprobe_fb fb vss cap_cmim w=2.4u l=2.4u"

# a ten-cycle gain ratio outside this span is an oscillator that does not follow vctrl, such as an open control
# pin, and the bench stops after the ten-cycle figures
BROKEN_GAIN = (0.25, 4.0)

# single whole-transistor run, a make target
SINGLE_LEAD = 300e-12
SINGLE_TSTOP = 0.6e-6

MODEL = ROOT / "build/bin/nakar_model"

# comparator mode in lock
CMP_IDLE = {"sel0": 1, "sel1": 1}


def band_bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(5)}


def icp_bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(3)}


def oscillator(corner, code, vstart, vstop=None):
    """Frequency at vstart, and with vstop also the frequency there, the varactor load on the ramp and the
    charge that vctrl took while the oscillation started."""
    tramp = OSC_START + OSC_WINDOW
    tstop = tramp if vstop is None else tramp + OSC_RAMP + OSC_SETTLE + OSC_WINDOW
    tag = f"osc_b{code}_v{vstart:.3f}" + ("" if vstop is None else f"_{vstop:.3f}")

    # each run gets its own parameter and waveform files, so that two runs can share the folder at once
    text = (ROOT / "benches/loop_osc.sp").read_text()
    for old, new in ((".include osc_params.spice", f".include {tag}_params.spice"),
                     ("wrdata osc_wave.txt", f"wrdata {tag}_wave.txt")):
        if text.count(old) != 1:
            raise BenchError(f"loop_osc.sp does not hold exactly one {old!r}")
        text = text.replace(old, new)
    deck = corner.rundir / f"{tag}.sp"
    deck.write_text(text)
    write_params(corner.rundir, f"{tag}_params.spice", {
        **band_bits(code), **corner.bias, "cs_mid": 1, "vstart": vstart,
        "vstop": vstart if vstop is None else vstop, "tramp": tramp, "ramp": OSC_RAMP, "tstop": tstop})
    ngspice(corner.rundir, str(deck), tag)
    wave = corner.rundir / f"{tag}_wave.txt"
    first = measure("freq", wave, "v(tankp)-v(tankn)", "--from", OSC_START, "--to", tramp)["freq_hz"]
    if vstop is None:
        return first
    second = measure("freq", wave, "v(tankp)-v(tankn)", "--from", tstop - OSC_WINDOW, "--to", tstop)["freq_hz"]

    # mean current delivered on the ramp against the window before it, read as the power of a 1 V supply
    def mean_current(start, stop):
        power = measure("power", wave, "--supply", "ctrl=1:i(vctrl)", "--from", start, "--to", stop)
        return power["power_ctrl_mw"] * 1e-3

    held = mean_current(OSC_START, tramp)
    charge = (mean_current(tramp, tramp + OSC_RAMP) - held) * OSC_RAMP
    start = (mean_current(0, OSC_START) - held) * OSC_START
    return first, second, charge / (vstop - vstart), start


def fit_oscillator(corner, pool):
    """The band that locks nearest mid window, as re-centring leaves it, the lock voltage, and the gain and load there.

    Every run goes through pool, which bounds the ngspice runs at once.
    """
    def run(*args):
        return pool.submit(oscillator, corner, *args).result()

    # a higher band code adds capacitance, so frequency falls with the code
    low, seen = band_search(lambda code: run(code, MIDDLE), TARGET, first=FIRST_BAND)

    # lock voltage of the bands on either side of the target, by a secant to the re-centring threshold
    sides = [(band, edge) for band, edge in ((low, design.RECENTRE[0]), (low + 1, design.RECENTRE[1])) if band <= 31]
    jobs = {}
    for band, edge in sides:
        if band not in seen:
            jobs[band, MIDDLE] = pool.submit(oscillator, corner, band, MIDDLE)
        jobs[band, edge] = pool.submit(oscillator, corner, band, edge)
    readings = {key: job.result() for key, job in jobs.items()}
    guesses = {}
    for band, edge in sides:
        if band not in seen:
            seen[band] = readings[band, MIDDLE]
        slope = (seen[band] - readings[band, edge]) / (MIDDLE - edge)
        if slope <= 0:
            raise BenchError(f"oscillator gain is not positive in band {band}: {slope / 1e6:.1f} MHz/V")
        guesses[band] = (MIDDLE + (TARGET - seen[band]) / slope, slope)
    band = min(guesses, key=lambda b: abs(guesses[b][0] - MIDDLE))
    guess, coarse = guesses[band]
    if not design.WINDOW[0] <= guess <= design.WINDOW[1]:
        raise BenchError(f"no band reaches {TARGET / 1e9:.3f} GHz inside the window (band {band} at {guess:.3f} V)")

    # the gain and load by a symmetric difference around the lock voltage, once more if the lock lies outside it
    for _ in range(2):
        below, above, load, start = run(band, guess - FIT_V, guess + FIT_V)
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
    return {"band": band, "v0": v0, "kvco": kvco, "coarse": coarse, "load": load, "start_charge": start}


def operating_point(corner, deck, forced, regulator_first=False):
    """Writes the .nodeset file that the deck includes, from its operating point with the nodes forced as given,
    and returns the node voltages.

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
    # the whole top level (and at fast the settling deck) can find no operating point with 1 gohm or no
    # shunt on every node, while 100 mohm gives a start from which the deck's own operating point converges;
    # the run keeps its own shunt, because 100 mohm pulls the varactor bias filters' 1 mohm nodes by about 80 mv
    if "rshunt=" in text:
        text = text.replace("rshunt=1e9", "rshunt=1e8")
    else:
        text = re.sub(r"(?m)^(\.options .*)$", r"\1 rshunt=1e8", text, count=1)
    # ngspice's op takes no .ic, and the start's .ic may name parameters that are written after this run
    text = re.sub(r"(?m)^\.ic .*$", "", text)
    (corner.rundir / f"{stem}_nodeset.spice").write_text("")
    prefix = "xtop." if re.search(r"(?m)^xtop\s", text) else ""
    regulator = re.sub(r"(?m)^(\.options .*)$",
                       lambda match: match.group(1) + "\n" + regulator_nodeset(corner.bias, prefix), text, count=1)

    # the settling deck's plain start has failed at tt (once the bandgap's single-emitter side became four hbts,
    # and again with pump code 3), and only after about a minute of gmin and source stepping, so that deck
    # starts from the regulator's bias values first
    starts = [("", text), ("regulator", regulator)]
    if regulator_first:
        starts.reverse()
    op_deck = corner.rundir / f"{stem}_op.sp"
    for attempt, (start, content) in enumerate(starts):
        op_deck.write_text(content)
        tag = f"{stem}_op" + (f"_{start}" if start else "")
        try:
            log = ngspice(corner.rundir, str(op_deck), tag)
            break
        except BenchError as error:
            if not unsolved(error) or attempt == len(starts) - 1:
                raise
            print(f"# {stem}: operating point retried from the other start after: {error}")

    nodes = [(name, value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)
             if "#" not in name and not name.startswith("vforce")]
    if len(nodes) < 20:
        raise BenchError(f"the operating point of {deck} printed {len(nodes)} node voltages")
    lines = [".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes[k:k + 8])
             for k in range(0, len(nodes), 8)]
    (corner.rundir / f"{stem}_nodeset.spice").write_text("\n".join(lines) + "\n")
    return {name: float(value) for name, value in nodes}


def transistor_params(corner, fit, tref, ten, tstop):
    """vctrl starts below the filter's mid node by the charge that the varactors give back as the
    oscillation starts, so that both sit at the lock voltage once it has started."""
    return {**band_bits(fit["band"]), **icp_bits(fit["icp_code"]), **CMP_IDLE, **corner.bias, "fref": design.FREF,
            "tref": tref, "ten": ten, "vctrl0": fit["v0"], "vctrl_start": fit["v0"] + fit["start_charge"] / design.C2,
            "tstop": tstop}


def transistor_start(corner, deck, params, fit):
    """The deck's parameters and nodeset, with the oscillator's base bias from its own operating point."""
    write_params(corner.rundir, "tr_params.spice", params)
    nodes = operating_point(corner, deck, {"xtop.vctrl": fit["v0"]})
    bases = [nodes.get(f"xtop.xvco.xcore.base{side}") for side in "pn"]
    if None in bases:
        raise BenchError(f"the operating point of {deck} printed no oscillator base voltages")
    write_params(corner.rundir, "tr_params.spice", {**params, "base0": sum(bases) / 2})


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


def probe_top(corner):
    """The top level as nakar_probe, without the blocks that the detector-off probe leaves out."""
    text = (ROOT / "circuits/nakar.spice").read_text()
    kept = []
    left_out = set()
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in PROBE_LEFT_OUT:
            left_out.add(name)
            continue
        if name == ".subckt" and words[1] == "nakar":
            line = line.replace(" nakar ", " nakar_probe ", 1)
        if name == ".ends":
            kept += ["* the detector's outputs at their levels with the detector held off",
                     "rprobe_up up vss 1k", "rprobe_upb upb vdd 1k", "rprobe_dn dn vss 1k", "rprobe_dnb dnb vdd 1k",
                     PROBE_FB_LOAD]
            line = ".ends nakar_probe"
        kept.append(line)
    missing = set(PROBE_LEFT_OUT) - left_out
    if missing:
        raise BenchError(f"circuits/nakar.spice holds no {', '.join(sorted(missing))}")
    (corner.rundir / "probe_top.spice").write_text("\n".join(kept) + "\n")


def probe(corner, fit):
    """With the detector held off: the first settled feedback edge, the divider delay, and the drift over ten
    periods from it."""
    # the first feedback edge after the search starts is skipped, because the converter and the tspc stage are
    # still starting: at slow that edge came 62 ps late, a whole oscillator cycle, and the first count was 31
    search = TR_ENABLE + 0.4 * PERIOD
    tstop = search + (TR_CYCLES + 2) * PERIOD + TR_TAIL
    probe_top(corner)
    transistor_start(corner, "loop_probe.sp", transistor_params(corner, fit, 1.0, 1.0, tstop), fit)
    ngspice(corner.rundir, "loop_probe.sp", "tr_probe")
    wave = corner.rundir / "probe_wave.txt"
    threshold = corner.vdd / 2
    edges = measure("edges", wave, "v(xtop.fb)", "--threshold", threshold, "--from", search,
                    "--count", TR_CYCLES + 2)
    fb_edges = [edges[f"edge_{k}_s"] for k in range(2, TR_CYCLES + 3)]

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
    return {"first_fb": fb_edges[0], "span": fb_edges[-1] - fb_edges[0], "divider": delay, "drift": drift}


def reference_delay(corner):
    """The reference buffer's delay at its first edge, with the reference divider and the detector as its load, as
    the settling run reads it, so that the ten-cycle run can be timed before the settling run."""
    tref = 1e-9
    write_params(corner.rundir, "refbuf_params.spice", {"fref": design.FREF, "tref": tref, "tstop": tref + 0.4e-9})
    ngspice(corner.rundir, "loop_refbuf.sp", "refbuf")
    first = measure("edges", corner.rundir / "refbuf_wave.txt", "v(refb)", "--threshold", corner.vdd / 2,
                    "--from", tref - 0.1e-9, "--count", 1)
    return first["edge_1_s"] - tref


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
    operating_point(corner, "loop_settle.sp", {"vctrl": fit["v0"], "xosc.theta": theta0}, regulator_first=True)
    ngspice(corner.rundir, "loop_settle.sp", "settle")
    return {**settle_figures(corner, tstep, tstop), **settle_blocks(corner, tref, tstop)}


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


def settle_blocks(corner, tref, tstop):
    """The reference buffer's delay at the first edge, and the detector's delay and overlap over the last cycles."""
    wave = corner.rundir / "settle_wave.txt"
    threshold = corner.vdd / 2
    first = measure("edges", wave, "v(refb)", "--threshold", threshold, "--from", tref - 0.1e-9, "--count", 1)

    def edges(signal, start, count):
        found = measure("edges", wave, signal, "--threshold", threshold, "--from", start, "--count", count)
        return [found[f"edge_{k}_s"] for k in range(1, count + 1)]

    # the last reference edges but one, each with its pulses within half a period
    start = tstop - (SETTLE_LAST + 1) * PERIOD
    reference = edges("v(refb)", start, SETTLE_LAST - 1)
    feedback = edges("v(fb)", start - 0.5 * PERIOD, SETTLE_LAST + 1)
    up_on = edges("v(vdd)-v(upb)", start, SETTLE_LAST)
    up_off = edges("v(upb)", start, SETTLE_LAST)
    down_on = edges("v(dn)", start - 0.5 * PERIOD, SETTLE_LAST + 1)
    down_off = edges("v(vdd)-v(dn)", start - 0.5 * PERIOD, SETTLE_LAST + 1)
    delay, overlap = detector_timing(reference, feedback, up_on, up_off, down_on, down_off, PERIOD)
    return {"refbuf": first["edge_1_s"] - tref, "pfd_delay": delay, "pfd_overlap": overlap}


def model_parameters(corner, fit, probed, settle):
    """The model's parameter file, from this bench's own runs at the corner and the pump, filter and vctrl
    loads that characterise.py measures.

    A phase step with the codes held reads the pump, the filter, the lock band's gain, the loads and the
    delays. The other entries hold the values under which the step does not read them, as the file says.
    """
    (corner.rundir / "bias_params.spice").write_text(
        "".join(f".param {key}={value:.10g}\n" for key, value in corner.bias.items()))
    pump = characterise.pump_currents(corner)
    band, v0, kvco = fit["band"], fit["v0"], fit["kvco"]
    line = [TARGET + kvco * (v - v0) for v in design.WINDOW]
    values = {
        "ratio": design.RATIO, "temperature_k": corner.temp + 273.15,
        "pfd_delay_s": settle["pfd_delay"], "pfd_overlap_s": settle["pfd_overlap"],
        **{key: value for key, value in pump.items() if key != "hold_v"},
        "icp_code": design.ICP_TABLE,
        "noise_offset_hz": characterise.NOISE_OFFSETS,
        "pump_noise_a2_per_hz": [0.0] * len(characterise.NOISE_OFFSETS),
        **characterise.filter_values(corner),
        "vctrl_load_f": fit["load"] + characterise.vctrl_side_load(corner),
        "osc_vctrl_v": list(design.WINDOW),
        **{f"osc_band_hz_{code}": line for code in range(32)},
        "tail_band": band, "tail_vctrl_v": v0, "tail_reference_code": characterise.TAIL_REFERENCE,
        "tail_codes": [0, 31], "tail_i1_hz": [TARGET, TARGET], "tail_i2_hz": [TARGET, TARGET],
        "tail_i3_hz": [TARGET, TARGET],
        "divider_delay_s": probed["divider"],
        "cmp_threshold_low_v": design.RECENTRE[0], "cmp_threshold_high_v": design.RECENTRE[1],
        "hold_v": pump["hold_v"], "window_low_v": design.WINDOW[0], "window_high_v": design.WINDOW[1],
        "reference_jitter_s2_per_hz": 0.0, "divider_jitter_s2_per_hz": 0.0,
        "reference_source_dbc_per_hz": characterise.REFERENCE_SOURCE_DBC, "ldo_start_s": 0.0,
    }
    path = corner.rundir / "model_params.txt"
    characterise.write_parameters(path, corner, values, [
        "written by benches/loop.py for nakar_model step from the loop bench's runs in this folder (schematic)",
        f"band {band} alone is fitted, as a line of {kvco / 1e6:.1f} MHz/V through {TARGET / 1e9:g} GHz at "
        f"{v0:.4f} V, and every band holds it",
        "the detector's delay and overlap are read from the settling run's last cycles",
        "the tail table is flat, the noise, jitter and regulator start are zero and the comparator thresholds "
        "are the design's, none of which a phase step with held codes reads"])
    return path


def model_comparison(corner, fit, probed, settle):
    """nakar_model's response to the same step, at the corner's parameters, against the settling run's."""
    params = model_parameters(corner, fit, probed, settle)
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


def transistor_run(corner, fit, probed, refbuf):
    tref, ten = start_times(probed["first_fb"], refbuf, TR_LEAD)
    # ten feedback periods as the probe ran them, which differ from the reference's where the oscillator is off
    tstop = probed["first_fb"] + probed["span"]
    transistor_start(corner, "loop_tr.sp", transistor_params(corner, fit, tref, ten, tstop + TR_TAIL), fit)
    ngspice(corner.rundir, "loop_tr.sp", "tr")
    wave = corner.rundir / "tr_wave.txt"
    threshold = corner.vdd / 2
    ratio = measure("ratio", wave, "v(xtop.tankp)-v(xtop.tankn)", "v(xtop.fb)",
                    "--threshold-slow", threshold, "--from", ten, "--to", tstop)
    power = measure("power", wave, "--supply", f"vddh={corner.vddh}:i(vvddh)",
                    "--supply", f"vdd={corner.vdd}:i(vvdd)", "--from", ten, "--to", tstop)
    edges = measure("edges", wave, "v(xtop.fb)", "--threshold", threshold, "--from", ten, "--count", TR_CYCLES + 1)
    fb_edges = [edges[f"edge_{k}_s"] for k in range(1, TR_CYCLES + 2)]
    run = period_figures(wave, fb_edges, probed["divider"])
    gain = gain_ratio(run, probed["drift"], fit["kvco"], design.RATIO)
    worst = max((ratio["ratio_min"], ratio["ratio_max"]), key=lambda count: abs(count - design.RATIO))
    return {"ratio": worst, "power": power, "gain": gain, "periods": run, "ten": ten, "wave": wave}


def transistor_correction(corner, fit, tr, settle):
    """The ten-cycle run's correction, counted from the settled error of the same detector and pump."""
    return measure("correction", tr["wave"], "v(xtop.refb)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.xlf.mid)",
                   "--icp", design.ICP_PER_CODE[fit["icp_code"]], "--c1", design.C1, "--c2", design.C2,
                   "--from", tr["ten"], "--cycles", TR_CYCLES, "--threshold", corner.vdd / 2,
                   "--offset", settle["lock_s"])


def single_run(corner, fit, probed, refbuf):
    """The whole transistor loop from a phase error until it settles."""
    tref, ten = start_times(probed["first_fb"], refbuf, SINGLE_LEAD)
    transistor_start(corner, "loop_tr.sp", transistor_params(corner, fit, tref, ten, SINGLE_TSTOP), fit)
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


def settle_and_compare(corner, fit, probed):
    """The settling run, and the model's error against it where the model is built."""
    settle = settling_run(corner, fit, probed)
    return settle, model_comparison(corner, fit, probed, settle) if MODEL.exists() else None


def loop_part(corner, single):
    corner.write_cells(["benches/lib/osc_divider_pd.spice"])
    corner.bias = bias_point(corner)

    # at most two ngspice runs at once, in every pool below
    with ThreadPoolExecutor(max_workers=2) as pool:
        refbuf_job = None if single else pool.submit(reference_delay, corner)
        fit = fit_oscillator(corner, pool)
        refbuf = None if single else refbuf_job.result()
    fit["icp_code"] = design.ICP_TABLE[fit["band"]]
    print(f"# band {fit['band']}, vctrl {fit['v0']:.4f} V for {TARGET / 1e9:g} GHz, "
          f"Kvco {fit['kvco'] / 1e6:.1f} MHz/V, pump code {fit['icp_code']}")
    probed = probe(corner, fit)
    if single:
        settle = settling_run(corner, fit, probed)
        single_run(corner, fit, probed, settle["refbuf"])
        return

    # the settling run and the model comparison need nothing from the ten-cycle run, so they go beside it,
    # and the ten-cycle run is submitted first as the longest
    with ThreadPoolExecutor(max_workers=2) as pool:
        tr_job = pool.submit(transistor_run, corner, fit, probed, refbuf)
        settle_job = pool.submit(settle_and_compare, corner, fit, probed)
        tr = tr_job.result()
        print(f"tr_gain_ratio = {tr['gain']:.4g}")
        print(f"tr_divide_ratio = {tr['ratio']:.0f}")
        print(f"power_mw = {tr['power']['power_mw']:.4g}")
        print(f"power_vddh_mw = {tr['power']['power_vddh_mw']:.4g}")
        print(f"power_vdd_mw = {tr['power']['power_vdd_mw']:.4g}")

        # the bench ends without an error here, because signoff counts a failed run as an error and not as a
        # missed row, and the rows of the settling run and the model comparison stay unmeasured, which fails them.
        # with an oscillator that does not follow vctrl neither of those is used, so a failure of theirs is dropped
        if not BROKEN_GAIN[0] < tr["gain"] < BROKEN_GAIN[1]:
            try:
                settle_job.result()
            except (BenchError, TimingError):
                pass
            print(f"# the gain ratio of {tr['gain']:.3g} shows an oscillator that does not follow vctrl, so the "
                  f"settling run and the model comparison were discarded")
            print_cost()
            return
        settle, model_error = settle_job.result()

    print(f"settle_error_ps = {settle['phase_error_last_max_ps']:.4g}")
    print(f"settle_lock_error_ps = {settle['lock_s'] * 1e12:.4g}")
    print(f"settle_first_error_ps = {settle['response'][0] * 1e12:.4g}")
    print(f"settle_pfd_delay_ps = {settle['pfd_delay'] * 1e12:.4g}")
    print(f"settle_pfd_overlap_ps = {settle['pfd_overlap'] * 1e12:.4g}")
    print(f"refbuf_delay_ps = {settle['refbuf'] * 1e12:.4g}")
    print(f"# the ten-cycle run was timed with a buffer delay of {refbuf * 1e12:.2f} ps from its own deck")
    if model_error is not None:
        print(f"model_error_pct = {100 * model_error:.4g}")

    # the settled error of the same detector and pump is the lock point that the correction counts from
    correction = transistor_correction(corner, fit, tr, settle)
    print(f"tr_correction_ratio = {correction['correction_ratio']:.4g}")
    print(f"lock_band = {fit['band']}")
    print(f"lock_vctrl_v = {fit['v0']:.4g}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.4g}")
    print(f"kvco_secant_mhz_per_v = {fit['coarse'] / 1e6:.4g}")
    print(f"vctrl_load_ff = {fit['load'] * 1e15:.4g}")
    print(f"vctrl_start_offset_mv = {fit['start_charge'] / design.C2 * 1e3:.4g}")
    print(f"divider_delay_ps = {probed['divider'] * 1e12:.4g}")
    print(f"probe_drift_khz = {(probed['drift'][1] - probed['drift'][0]) / 1e3:.4g}")
    print(f"probe_offset_mhz = {(probed['drift'][0] * design.RATIO - TARGET) / 1e6:.4g}")
    print(f"probe_dvctrl_mv = {(probed['drift'][3] - probed['drift'][2]) * 1e3:.4g}")
    print(f"tr_dv_measured_mv = {correction['dv_measured_v'] * 1e3:.4g}")
    print(f"tr_dv_predicted_mv = {correction['dv_predicted_v'] * 1e3:.4g}")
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
