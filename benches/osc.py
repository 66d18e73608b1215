#!/usr/bin/env python3
import argparse
import bisect
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import (BenchError, Corner, bias_point, fail, kit_cells, measure, ngspice, print_cost,  # noqa: E402
                   pwl, write_params)
from design import RATIO, RECENTRE, WINDOW  # noqa: E402
from devices import flatten, terminal_pairs, KIT_DEVICES, NPN_VCE_MAX  # noqa: E402

MID = (WINDOW[0] + WINDOW[1]) / 2
CS_MID = 16
START = 2.5e-9
# a control step moves the ac-coupled varactor gates with time constants up to 0.25 ns
SEGMENT = 1.6e-9
SETTLE = 1.2e-9
# local gain by symmetric difference, read on the way across the window
KVCO_POINTS = (0.45, 0.6, 0.75)
KVCO_HALF = 0.03
STAIR = (WINDOW[0],) + tuple(round(v + d, 3) for v in KVCO_POINTS for d in (-KVCO_HALF, KVCO_HALF)) + (WINDOW[1],)
STAIR_SETTLE = 0.3e-9
# a read holds three whole cycles at the lowest band's 14 GHz
STAIR_READ = 0.25e-9
END_READ = 0.25e-9
# the frequency in this span before a read, against the read, shows whether the settle was long enough
SETTLE_CHECK = 0.25e-9
# the stair runs in the bands around the coarse estimates for 15.6 and 16.4 GHz, where the loop can lock, and the
# other bands are read at both window ends only
COARSE = (0, 16, 31)
STAIR_MARGIN = 3
# a full-window step ramps for 1 ns at the slew below, and 0.4 ns more puts the window ends within 2.5 mhz of
# a stair's ends at tt
WINDOW_SETTLE = 1.4e-9
# vctrl slews at 0.5 V/ns at most, because a faster step pushes the high-bias varactor gates past 1.5 V before
# they recover, which the loop's own slew never does
VCTRL_SLEW = 0.5e9
# a bank switch that turns off leaves its node to recharge to 0.6 V through 21 kohm, which takes longer on the
# larger bits, so the bands are visited in Gray-code order and wait by the bit that turned off; the waits for bits
# 0 to 3 were cut by 0.5 to 1 ns after reads at tt moved by at most 1.1 MHz in the last 0.25 ns, less than after
# any bit turning on
BAND_SETTLE = 2.0e-9
OFF_SETTLE = (1.5e-9, 2.0e-9, 2.5e-9, 4.0e-9, 8.0e-9)
ON_SETTLE = 1.2e-9
TAIL_SEGMENT = 2.0e-9
TAIL_SETTLE = 1.2e-9
EDGE = 20e-12
# trtol 25 lets the sweep's step sit at its bound, a third fewer time points, and read 1.5 to 4.5 mhz below the
# default of 7 at fast and -40 c at a 1 ps bound (the default itself read 6.5 to 8 mhz below a 0.5 ps bound); the
# divide count keeps the default, because its chain stalled once at a longer step
SWEEP_OPTIONS = ".options trtol=25\n"
# klu takes up to a fifth less time a point than the sparse solver and moves the tank by microvolts. Both
# solvers fail the direct operating point of these decks and go on to gmin stepping, where klu can log a singular
# matrix (at slow it does), so the direct try is skipped and the sparse solver runs wherever klu's operating point
# logs one
KLU = ".options klu noopiter\n"
TSEL = {"I1": 1, "I2": 2, "I3": 3}
TARGETS = (15.6e9, 16.0e9, 16.4e9)
# supply steps downwards keep every rail inside its range
PUSH_STEP = -0.05
# the base bias follows vdda with a 3.3 ns time constant, which the vdda step mostly waits out
PUSH_VDD_SETTLE = 2.0e-9
PUSH_VDDA_SETTLE = 5.0e-9
# 50 steps a cycle at 16 ghz
STEP = 1.25e-12
# the count runs through the tail step itself
RATIO_SETTLE = 0.5e-9
# four feedback edges at 2 ns give three whole counts
RATIO_WINDOW = 8.5e-9
DEVICE_LINES = r"x(vco|buf|out|div\d)\s"
KICK = "pulse(0 100u 0 10p 10p 20p 1)"
# the sweep runs with the second divider as the first one's load, to keep its time points cheap
LOAD_CHAIN = f"""xdiv2 div1p div1n div2p div2n vdda 0 cml_div2 itail=2.5m
ikick2 xdiv2.mp 0 {KICK}
"""
# the tspc nodes float at dc, so every node gets 1 gohm for the operating point
FULL_CHAIN = f"""xdiv2 div1p div1n div2p div2n vdda 0 cml_div2 itail=2.5m
xdiv3 div2p div2n div3p div3n vdda 0 cml_div2 itail=2m
xconv div3p div3n clk2g vdd 0 cml2cmos
xtspc4 clk2g fb vdd 0 tspc_div4
xtspc8 fb fb8 vdd 0 tspc_div8
xpfdload pfd_q pfd_qn fb pfd_qn vdd vdd 0 sg13g2_dfrbp_1
xwire_fb fb 0 cparasitic c=10f
xwire_clk2g clk2g 0 cparasitic c=5f
ikick2 xdiv2.mp 0 {KICK}
ikick3 xdiv3.mp 0 {KICK}
.options rshunt=1e9
"""


def segment(kind, band, vctrl, length, settle, **extra):
    entry = dict(kind=kind, band=band, cs=CS_MID, tsel=3, vctrl=vctrl, pre=0, vdd_step=0.0, vdda_step=0.0,
                 length=length, settle=settle, after=kind)
    entry.update(extra)
    return entry


def timed(plan):
    start = START
    for entry in plan:
        entry["start"] = start
        start += entry["length"]
    return plan, start


def band_settle(previous, band):
    turned_off = previous & ~band
    if turned_off:
        return OFF_SETTLE[turned_off.bit_length() - 1]
    return ON_SETTLE


def switch_name(previous, band):
    turned_off = previous & ~band
    if turned_off:
        return f"band bit {turned_off.bit_length() - 1} off"
    return f"band bit {(band & ~previous).bit_length() - 1} on"


def coarse_plan():
    return timed([segment("band", band, MID, BAND_SETTLE + END_READ, BAND_SETTLE) for band in COARSE])


def estimate(coarse, target):
    """Band code for the target at mid window, from 1/f^2 (the tank capacitance) between the coarse bands.

    Beyond the outer coarse bands the nearest pair is extrapolated, because a target just past the end band at mid
    window still locks in that band a little off mid window.
    """
    codes = sorted(coarse)
    if len(codes) < 2 or min(coarse.values()) <= 0:
        raise BenchError("the coarse run needs two bands with a positive frequency")
    load = [1 / coarse[b] ** 2 for b in codes]
    if any(b <= a for a, b in zip(load, load[1:])):
        raise BenchError("the coarse bands do not fall in frequency with the code")
    wanted = 1 / target ** 2
    k = max(0, min(len(codes) - 2, bisect.bisect_left(load, wanted) - 1))
    return codes[k] + (wanted - load[k]) / (load[k + 1] - load[k]) * (codes[k + 1] - codes[k])


def stair_bands(coarse):
    """Bands from STAIR_MARGIN above the estimate for the top target to STAIR_MARGIN below that for the bottom one."""
    first = math.floor(estimate(coarse, TARGETS[-1])) - STAIR_MARGIN
    last = math.floor(estimate(coarse, TARGETS[0])) + 1 + STAIR_MARGIN
    return set(range(max(first, 0), min(last, 31) + 1))


def sweep_plan(stair_set=frozenset(range(32))):
    """Every band at both window ends with the stair in stair_set, the trim bank, pushing and the tail settings at
    band 16."""
    plan = []
    previous = 0
    for step in range(32):
        band = step ^ (step >> 1)
        settle = band_settle(previous, band) if step else BAND_SETTLE
        # the control voltage runs up and down on alternate bands, so that it never steps with the band
        stair = STAIR if step % 2 == 0 else STAIR[::-1]
        plan.append(segment("band", band, stair[0], settle + END_READ, settle, after=switch_name(previous, band)
                            if step else "start"))
        if band in stair_set:
            for vctrl in stair[1:-1]:
                plan.append(segment("band", band, vctrl, STAIR_SETTLE + STAIR_READ, STAIR_SETTLE))
            plan.append(segment("band", band, stair[-1], STAIR_SETTLE + END_READ, STAIR_SETTLE))
        else:
            plan.append(segment("band", band, stair[-1], WINDOW_SETTLE + END_READ, WINDOW_SETTLE,
                                after="window step"))
        previous = band
    for cs in (0, 31, CS_MID):
        plan.append(segment("cs", 16, MID, SEGMENT - SETTLE + BAND_SETTLE, BAND_SETTLE, cs=cs))
    plan.append(segment("push_vdd", 16, MID, PUSH_VDD_SETTLE + SEGMENT - SETTLE, PUSH_VDD_SETTLE,
                        vdd_step=PUSH_STEP))
    plan.append(segment("push_vdda", 16, MID, PUSH_VDDA_SETTLE + SEGMENT - SETTLE, PUSH_VDDA_SETTLE,
                        vdda_step=PUSH_STEP))
    # pre shorts the tail reference filter, as the logic does after each tail change
    for name in ("I1", "I2", "I3"):
        plan.append(segment("tail", 16, MID, TAIL_SEGMENT, TAIL_SETTLE, name=name, tsel=TSEL[name], pre=1))
    return timed(plan)


def carrier_plan(locks):
    """The divide count at I1 and I2 at the bands for both ends of the output range, with vctrl at the
    re-centring threshold beyond the target, since the trim discards readings outside them and the linear
    estimate of the lock voltage is coarse."""
    # near its threshold at the slow corner the tank starts too slowly at I1, so it starts at I3
    plan = [segment("start", locks[TARGETS[0]][0], RECENTRE[0], SEGMENT, SETTLE)]
    for target, vctrl in ((TARGETS[0], RECENTRE[0]), (TARGETS[-1], RECENTRE[1])):
        band, _ = locks[target]
        for name in ("I1", "I2"):
            plan.append(segment("ratio", band, vctrl, RATIO_SETTLE + RATIO_WINDOW, RATIO_SETTLE, name=name,
                                tsel=TSEL[name], pre=1, target=target))
    return timed(plan)


def early_locks(coarse):
    """Bands for the targets from the coarse estimate, rounded to the nearest code, as lock_points gives them
    without a crossing."""
    return {t: (min(31, max(0, math.floor(estimate(coarse, t) + 0.5))), None) for t in TARGETS}


def carrier_bands(locks):
    return tuple(locks[t][0] for t in (TARGETS[0], TARGETS[-1]))


def stepped(plan, level, slew=None):
    """Piecewise-linear source that holds level(segment) through each segment."""
    points = [(0.0, level(plan[0]))]
    for entry in plan:
        value = level(entry)
        if value != points[-1][1]:
            edge = EDGE if slew is None else max(EDGE, abs(value - points[-1][1]) / slew)
            points.append((entry["start"], points[-1][1]))
            points.append((entry["start"] + edge, value))
    return pwl(points)


def sources(plan, vdd):
    """Codes at the logic's level, which follows vdd and its step."""
    def bit(field, k):
        return lambda s: (vdd + s["vdd_step"]) * ((s[field] >> k) & 1)

    lines = []
    for k in range(5):
        lines.append(f"vb{k} b{k} 0 " + stepped(plan, bit("band", k)))
        lines.append(f"vc{k} c{k} 0 " + stepped(plan, bit("cs", k)))
    for k in range(2):
        lines.append(f"vt{k} t{k} 0 " + stepped(plan, bit("tsel", k)))
    lines.append("vp0 p0 0 " + stepped(plan, bit("pre", 0)))
    lines.append("vctrl vctrl_src 0 " + stepped(plan, lambda s: s["vctrl"], VCTRL_SLEW))
    lines.append("vvdd vdd 0 " + stepped(plan, lambda s: vdd + s["vdd_step"]))
    lines.append("vpush vdda vdda_reg " + stepped(plan, lambda s: s["vdda_step"]))
    return "\n".join(lines) + "\n"


def checked_devices(corner, chain):
    """Kit devices under the deck's blocks, with the nets that the limit check reads."""
    deck = (Path(__file__).resolve().parent / "osc.sp").read_text() + chain
    tops = [line for line in deck.splitlines() if re.match(DEVICE_LINES, line)]
    devices = flatten(corner.netlist + "\n" + (Path(__file__).resolve().parents[1] / "circuits/vco.spice").read_text(),
                      tops)
    if not devices:
        raise BenchError("no kit device found in the oscillator, buffers and dividers")
    pairs = list(terminal_pairs(devices))
    npn_ce = [(name, nodes[0], nodes[2]) for name, model, nodes in devices if model == "npn13g2"]
    nets = sorted({n for _, _, a, b, _ in pairs for n in (a, b) if n != "0"}
                  | {n for _, c, e in npn_ce for n in (c, e) if n != "0"} | {"vdda", "vdd"})
    return dict(devices=devices, pairs=pairs, npn_ce=npn_ce, nets=nets)


def deck(corner, tag):
    """A copy of osc.sp in the run folder that includes the run's own sources, parameters, chain and control."""
    text = (Path(__file__).resolve().parent / "osc.sp").read_text()
    for part in ("sources", "params", "chain", "control"):
        include = f".include osc_{part}.spice"
        if text.count(include) != 1:
            raise BenchError(f"osc.sp does not hold exactly one {include}")
        text = text.replace(include, f".include osc_{tag}_{part}.spice")
    path = corner.rundir / f"osc_{tag}.sp"
    path.write_text(text)
    return path


def klu_solves(corner, tag, path):
    """Whether the deck as written finds its operating point with klu and no singular matrix in the log."""
    (corner.rundir / f"osc_{tag}_control.spice").write_text(".control\nop\nquit\n.endc\n")
    try:
        ngspice(corner.rundir, path, f"osc_{tag}_klu_op")
    except BenchError as error:
        if "singular matrix" not in str(error):
            raise
        return False
    return True


def simulate(*args, **settings):
    """Runs the plan, prints its notes and segment cost, and returns the tank file and the device peaks."""
    run = run_plan(*args, **settings)
    report(run)
    return run["wave"], run["peaks"]


def measured_run(*args, **settings):
    """A run that prints nothing and measures its segments, so that runs can go side by side."""
    run = run_plan(*args, **settings)
    frequencies(run["plan"], run["wave"])
    return run


def run_plan(corner, plan, stop, tag, checked, bias, chain=LOAD_CHAIN, step=STEP, options=SWEEP_OPTIONS,
             klu=False):
    """Runs the plan from its own files. With checked devices, ngspice also reduces every checked terminal pair
    to its peak from START on, and the tank file carries both rails. The notes and the segment cost are
    returned, not printed."""
    path = deck(corner, tag)
    notes = []
    (corner.rundir / f"osc_{tag}_sources.spice").write_text(sources(plan, corner.vdd))
    write_params(corner.rundir, f"osc_{tag}_params.spice", {**bias, "tstop": stop, "tstep": step})
    chain_file = corner.rundir / f"osc_{tag}_chain.spice"
    if klu:
        chain_file.write_text(chain + options + KLU)
        klu = klu_solves(corner, tag, path)
        if not klu:
            notes.append(f"# {tag}: klu logs a singular matrix in the operating point, so the sparse solver runs")
    chain_file.write_text(chain + options + (KLU if klu else ""))
    wave = corner.rundir / f"osc_{tag}_tank.txt"
    wave.unlink(missing_ok=True)
    signals = ("v(tankp) v(tankn) v(vctrl) v(bufp) v(bufn)" + (" v(vdd) v(vdda)" if checked else "")
               + (" v(fb)" if chain == FULL_CHAIN else ""))
    nets = " ".join(f"v({n})" for n in checked["nets"]) if checked else ""
    kept = " ".join(dict.fromkeys((signals + " " + nets).split()))
    # storing only the vectors used saves transient time and changes no value
    control = (f".control\nsave {kept}\nrun\nset wr_singlescale\nset wr_vecnames\n"
               f"rusage trantime tranpoints\nwrdata {wave.name} {signals}\n")
    if checked:
        control += peak_control(checked, START)
    (corner.rundir / f"osc_{tag}_control.spice").write_text(control + "quit\n.endc\n")
    try:
        log = ngspice(corner.rundir, path, f"osc_{tag}")
    except BenchError as error:
        if not (klu and "singular matrix" in str(error)):
            raise
        notes.append(f"# {tag}: klu logged a singular matrix in the transient, so it runs again with the sparse "
                     "solver")
        chain_file.write_text(chain + options)
        log = ngspice(corner.rundir, path, f"osc_{tag}")
    if not wave.exists():
        raise BenchError(f"ngspice wrote no {wave.name}")
    seconds = re.search(r"Transient analysis time = (\S+)", log)
    if not seconds:
        raise BenchError(f"osc_{tag}.log holds no transient analysis time")
    with open(wave) as source:
        source.readline()
        times = [float(row.split(None, 1)[0]) for row in source]
    cost = segment_cost(plan, stop, times, float(seconds.group(1)))
    peaks = device_peaks(log, checked, f"osc_{tag}.log") if checked else None
    return dict(tag=tag, plan=plan, wave=wave, peaks=peaks, notes=notes, cost=cost)


def node_difference(a, b):
    """An ngspice expression for v(a) - v(b), either node possibly ground."""
    if a == "0":
        return f"-v({b})"
    return f"v({a})" if b == "0" else f"v({a})-v({b})"


def peak_control(checked, start):
    """Control lines that print the largest magnitude of every checked pair and the largest collector-emitter
    voltage of every npn, over the samples from start on."""
    lines = [f"let inside = time ge {start:.6g}", "let outside = 1 - inside"]
    for k, (_, _, a, b, _) in enumerate(checked["pairs"]):
        lines += [f"let peak_{k} = vecmax(abs({node_difference(a, b)}) * inside)", f"print peak_{k}"]
    # before start each sample reads -1 kV, below any collector-emitter voltage
    for k, (_, c, e) in enumerate(checked["npn_ce"]):
        lines += [f"let vce_{k} = vecmax(({node_difference(c, e)}) * inside - 1e3 * outside)", f"print vce_{k}"]
    return "\n".join(lines) + "\n"


def device_peaks(log, checked, source):
    """The peaks that peak_control printed, in the order of checked; a missing or unreadable one fails."""
    printed = dict(re.findall(r"^((?:peak|vce)_\d+) = (\S+)\s*$", log, re.M))
    peaks = {}
    for kind, count in (("peak", len(checked["pairs"])), ("vce", len(checked["npn_ce"]))):
        values = []
        for k in range(count):
            text = printed.get(f"{kind}_{k}")
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise BenchError(f"{source} printed no number for {kind}_{k}") from None
            if not math.isfinite(value):
                raise BenchError(f"{source}: {kind}_{k} is {text}")
            values.append(value)
        peaks[kind] = values
    return peaks


def segment_cost(plan, stop, times, seconds):
    """Simulated time and transient seconds of each kind of segment, split into settle and read, from the share of
    written time points that falls in each."""
    edges = [(0.0, "start", "settle")]
    for entry in plan:
        edges.append((entry["start"], entry["kind"], "settle"))
        edges.append((entry["start"] + entry["settle"], entry["kind"], "read"))
    edges.append((stop, None, None))
    if not times or any(b[0] < a[0] for a, b in zip(edges, edges[1:])):
        raise BenchError("segment cost: no time points or a plan that runs backwards")
    table = {}
    for (begin, kind, part), (end, _, _) in zip(edges, edges[1:]):
        points = bisect.bisect_left(times, end) - bisect.bisect_left(times, begin)
        row = table.setdefault((kind, part), [0.0, 0, 0.0])
        row[0] += end - begin
        row[1] += points
    for row in table.values():
        row[2] = seconds * row[1] / len(times)
    return table


def report(run):
    """Prints a run's notes and its segment cost."""
    for note in run["notes"]:
        print(note)
    for (kind, part), (length, points, spent) in run["cost"].items():
        print(f"# cost of {run['tag']} {kind} {part}: {length * 1e9:.1f} ns, {points} points, {spent:.0f} s")


def sliced(wave, plan, lead=0.0):
    """One small copy of the waveform per segment, so that each measure reads its own window only, from lead ahead
    of the read or the segment's start, whichever is later."""
    folder = wave.parent / f"{wave.stem}_slices"
    folder.mkdir(exist_ok=True)
    with open(wave) as source:
        header = source.readline()
        rows = source.readlines()
    times = [float(row.split(None, 1)[0]) for row in rows]
    paths = []
    for index, entry in enumerate(plan):
        begin = bisect.bisect_left(times, entry["start"] + entry["settle"] - min(lead, entry["settle"])) - 1
        end = bisect.bisect_right(times, entry["start"] + entry["length"]) + 1
        path = folder / f"{index}.txt"
        path.write_text(header + "".join(rows[max(begin, 0):end]))
        paths.append(path)
    return paths


def frequencies(plan, wave):
    for entry, part in zip(plan, sliced(wave, plan, SETTLE_CHECK)):
        begin = entry["start"] + entry["settle"]
        end = entry["start"] + entry["length"]
        figures = measure("freq", part, "v(tankp)-v(tankn)", "--from", begin, "--to", end)
        entry["freq"] = figures["freq_hz"]
        entry["spread"] = figures["period_spread_s"]
        if entry["settle"] >= 2 * SETTLE_CHECK:
            before = measure("freq", part, "v(tankp)-v(tankn)", "--from", begin - SETTLE_CHECK, "--to", begin)
            entry["moving"] = entry["freq"] - before["freq_hz"]
        half = (begin + end) / 2
        first = measure("extremes", part, "v(tankp)-v(tankn)", "--from", begin, "--to", half)
        last = measure("extremes", part, "v(tankp)-v(tankn)", "--from", half, "--to", end)
        entry["amplitude"] = (last["max_1"] - last["min_1"]) / 2
        buffer = measure("extremes", part, "v(bufp)-v(bufn)", "--from", half, "--to", end)
        entry["buffer"] = (buffer["max_1"] - buffer["min_1"]) / 4
        entry["amplitude_change"] = abs((last["max_1"] - last["min_1"]) / (first["max_1"] - first["min_1"]) - 1)


def print_settling(plan, where=""):
    groups = {}
    for entry in plan:
        if "moving" in entry:
            groups.setdefault(entry["after"], []).append(entry["moving"])
    for after, moves in groups.items():
        moves.sort(key=abs)
        print(f"# settle check after a {after}{where}: the read differs from the {SETTLE_CHECK * 1e9:.2f} ns "
              f"before it by {moves[len(moves) // 2] / 1e6:+.2f} MHz at the median and {moves[-1] / 1e6:+.2f} MHz "
              f"at most, over {len(moves)} segments")


def supply(wave, name, entry):
    """Mean of a rail over a segment's measuring window, from its extremes."""
    figures = measure("extremes", wave, f"v({name})", "--from", entry["start"] + entry["settle"],
                      "--to", entry["start"] + entry["length"])
    return (figures["max_1"] + figures["min_1"]) / 2


def local_gain(curve):
    """Local gain at each of KVCO_POINTS by symmetric difference."""
    return [(curve[round(v + KVCO_HALF, 3)] - curve[round(v - KVCO_HALF, 3)]) / (2 * KVCO_HALF) for v in KVCO_POINTS]


def crossing(curve, target):
    """Control voltage for the target on a band's measured curve, or None outside the window."""
    points = sorted(curve.items())
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if f1 <= target <= f2:
            return v1 + (target - f1) / (f2 - f1) * (v2 - v1)
    return None


def lock_points(curve):
    """For each target, the band whose crossing lies nearest mid window, and that crossing.

    curve may hold a run of bands only. The crossing moves up with the code, so the band found is the nearest of
    all 32 when both its neighbours are in the run.
    """
    locks = {}
    for target in TARGETS:
        best = None
        for band in sorted(curve):
            vctrl = crossing(curve[band], target)
            if vctrl is not None and (best is None or abs(vctrl - MID) < abs(best[1] - MID)):
                best = (band, vctrl)
        if best is None:
            raise BenchError(f"no band reaches {target / 1e9:.1f} GHz inside the control window")
        missing = [b for b in (best[0] - 1, best[0] + 1) if 0 <= b <= 31 and b not in curve]
        if missing:
            raise BenchError(f"band {best[0]} holds {target / 1e9:.1f} GHz nearest mid window, but band "
                             f"{missing[0]} was read at the window ends only")
        locks[target] = best
    return locks


def device_margins(runs):
    """Least margin to a device limit and the largest npn collector-emitter voltage over the runs."""
    worst = None
    vce = None
    for checked, peaks in runs:
        for (name, pair, _, _, limit), peak in zip(checked["pairs"], peaks["peak"], strict=True):
            if worst is None or limit - peak < worst[0]:
                worst = (limit - peak, name, pair, peak, limit)
        peak = max(peaks["vce"])
        vce = peak if vce is None else max(vce, peak)
    return worst, vce


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    args = parser.parse_args()
    corner = Corner(args.corner, "osc")
    corner.write_cells()
    cells = corner.rundir / "cells.spice"
    cells.write_text(cells.read_text() + kit_cells(cells.read_text() + FULL_CHAIN))

    try:
        sweep_devices = checked_devices(corner, LOAD_CHAIN)
        carrier_devices = checked_devices(corner, FULL_CHAIN)
        bias = bias_point(corner)

        # bands where the loop can lock, from three bands at mid window
        plan, stop = coarse_plan()
        wave, _ = simulate(corner, plan, stop, "coarse", None, bias, klu=True)
        frequencies(plan, wave)
        coarse = {s["band"]: s["freq"] for s in plan}
        stair_set = stair_bands(coarse)
        print("# coarse: " + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, f in coarse.items())
              + f" at {MID:.2f} V, local gain read in bands {min(stair_set)} to {max(stair_set)}")

        # the carrier at the coarse estimate's bands goes beside the sweep, and serves if the sweep finds the
        # same bands
        with ThreadPoolExecutor(max_workers=2) as pool:
            guess = early_locks(coarse)
            early_plan, early_stop = carrier_plan(guess)
            early = pool.submit(measured_run, corner, early_plan, early_stop, "carrier_early", carrier_devices, bias,
                                FULL_CHAIN, options="", klu=True)

            # band sweep, trim bank, pushing and tail settings
            plan, stop = sweep_plan(stair_set)
            sweep = measured_run(corner, plan, stop, "sweep", sweep_devices, bias, klu=True)
            report(sweep)
            wave = sweep["wave"]
            print_settling(plan)

            bands = [s for s in plan if s["kind"] == "band"]
            curve = {b: {s["vctrl"]: s["freq"] for s in bands if s["band"] == b} for b in range(32)}
            low = {b: curve[b][WINDOW[0]] for b in range(32)}
            high = {b: curve[b][WINDOW[1]] for b in range(32)}
            kvco = {b: (high[b] - low[b]) / (WINDOW[1] - WINDOW[0]) for b in range(32)}
            local = {b: local_gain(curve[b]) for b in sorted(stair_set)}
            unread = [math.nan] * len(KVCO_POINTS)
            with open(corner.rundir / "osc_bands.csv", "w") as table:
                table.write("band,f_low_hz,f_high_hz,kvco_hz_per_v,"
                            + ",".join(f"kvco_{v:.2f}_hz_per_v" for v in KVCO_POINTS) + "\n")
                for band in range(32):
                    table.write(f"{band},{low[band]:.6e},{high[band]:.6e},{kvco[band]:.6e},"
                                + ",".join(f"{k:.6e}" for k in local.get(band, unread)) + "\n")
            for band in range(32):
                if high[band] <= low[band] or (band in local and min(local[band]) <= 0):
                    raise BenchError(f"band {band}: frequency does not rise with vctrl "
                                     f"({low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz)")
                print(f"# band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz, "
                      f"{kvco[band] / 1e6:.0f} MHz/V over the window"
                      + (", " + " / ".join(f"{k / 1e6:.0f}" for k in local[band]) + " MHz/V at "
                         + " / ".join(f"{v:.2f}" for v in KVCO_POINTS) + " V" if band in local else ""))

            # adjacent bands, a higher code sits lower
            overlaps = []
            steps = []
            for band in range(31):
                step = ((low[band] - low[band + 1]) + (high[band] - high[band + 1])) / 2
                if step <= 0:
                    raise BenchError(f"bands {band} and {band + 1} are not in order")
                steps.append(step)
                overlaps.append(100 * (high[band + 1] - low[band]) / step)
            print(f"fmin_ghz = {min(low.values()) / 1e9:.5g}")
            print(f"fmax_ghz = {max(high.values()) / 1e9:.5g}")
            print(f"overlap_pct = {min(overlaps):.4g}")
            print(f"band_step_min_mhz = {min(steps) / 1e6:.4g}")
            print(f"band_step_max_mhz = {max(steps) / 1e6:.4g}")
            print(f"kvco_min_mhz_per_v = {min(kvco.values()) / 1e6:.4g}")
            print(f"kvco_max_mhz_per_v = {max(kvco.values()) / 1e6:.4g}")

            # trim bank and tail settings at band 16, mid window
            cs = {s["cs"]: s["freq"] for s in plan if s["kind"] == "cs"}
            print(f"dfdcs_mhz_per_lsb = {(cs[31] - cs[0]) / 31 / 1e6:.4g}")
            tail = {s["name"]: s for s in plan if s["kind"] == "tail"}
            print(f"tail_shift_i1_mhz = {(tail['I1']['freq'] - tail['I3']['freq']) / 1e6:.4g}")
            print(f"tail_shift_i2_mhz = {(tail['I2']['freq'] - tail['I3']['freq']) / 1e6:.4g}")
            for name in ("I1", "I2", "I3"):
                print(f"tank_diff_amplitude_{name.lower()}_v = {tail[name]['amplitude']:.4g}")
                print(f"buffer_side_amplitude_{name.lower()}_v = {tail[name]['buffer']:.4g}")

            # parasitic modes and squegging show as uneven periods or a moving envelope
            print(f"period_spread_max_ps = {max(s['spread'] for s in plan) * 1e12:.4g}")
            steady = [s for s in plan if s["kind"] in ("band", "cs")]
            print(f"envelope_change_max_pct = {100 * max(s['amplitude_change'] for s in steady):.4g}")
            # the tail settings change the bias, so their envelope is still moving after the settle time
            for name in ("I1", "I2", "I3"):
                print(f"envelope_change_{name.lower()}_pct = {100 * tail[name]['amplitude_change']:.4g}")

            # pushing, 5 ns after a step down of vdda and 2 ns after one of vdd, against the last trim bank segment
            nominal = next(s for s in plan if s["kind"] == "cs" and s["cs"] == CS_MID)
            for kind, name in (("push_vdda", "vdda"), ("push_vdd", "vdd")):
                stepped_segment = next(s for s in plan if s["kind"] == kind)
                change = supply(wave, name, stepped_segment) - supply(wave, name, nominal)
                if abs(change) < abs(PUSH_STEP) / 2:
                    raise BenchError(f"the {name} step moved the rail by only {1e3 * change:.1f} mV")
                pushing = (stepped_segment["freq"] - nominal["freq"]) / change
                print(f"# {name} moved by {1e3 * change:.1f} mV")
                print(f"pushing_{name}_mhz_per_v = {pushing / 1e6:.4g}")

            # divide count near the range ends
            locks = lock_points({b: curve[b] for b in local})
            for target, (band, vctrl) in locks.items():
                print(f"# {target / 1e9:.1f} GHz: band {band} at vctrl {vctrl:.3f} V on its measured curve")
            band16, _ = locks[16.0e9]
            print(f"band_16ghz = {band16}")
            print(f"kvco_16ghz_mhz_per_v = {kvco[band16] / 1e6:.4g}")
            for vctrl, gain in zip(KVCO_POINTS, local[band16]):
                print(f"kvco_16ghz_{round(100 * vctrl):03d}_mhz_per_v = {gain / 1e6:.4g}")
            spreads = {b: max(local[b]) / min(local[b]) for b in local}
            worst = max(spreads, key=spreads.get)
            print(f"# largest local gain over least at {', '.join(f'{v:.2f}' for v in KVCO_POINTS)} V: "
                  f"band {worst}, table in osc_bands.csv")
            print(f"kvco_spread = {spreads[worst]:.4g}")
            carrier_run = early.result()
            if carrier_bands(guess) == carrier_bands(locks):
                carrier = early_plan
                print("# carrier: the run at the coarse estimate's bands "
                      + " and ".join(map(str, carrier_bands(guess))) + " is used")
            else:
                print("# carrier: the coarse estimate's bands " + " and ".join(map(str, carrier_bands(guess)))
                      + " are not the sweep's, so it runs again")
                carrier, stop = carrier_plan(locks)
                carrier_run = measured_run(corner, carrier, stop, "carrier", carrier_devices, bias, FULL_CHAIN,
                                           options="", klu=True)
            report(carrier_run)
            carrier_wave = carrier_run["wave"]

        counts = []
        for entry in (s for s in carrier if s["kind"] == "ratio"):
            begin = entry["start"] + entry["settle"]
            end = entry["start"] + entry["length"]
            figures = measure("ratio", carrier_wave, "v(tankp)-v(tankn)", "v(fb)",
                              "--threshold-slow", corner.vdd / 2, "--from", begin, "--to", end)
            low_count, high_count = int(figures["ratio_min"]), int(figures["ratio_max"])
            print(f"# {entry['target'] / 1e9:.1f} GHz at {entry['name']}: band {entry['band']}, "
                  f"{entry['freq'] / 1e9:.4f} GHz, buffer {1e3 * entry['buffer']:.0f} mV a side, "
                  f"{int(figures['slow_cycles'])} counts of {low_count} to {high_count}")
            counts += [low_count, high_count]
        print(f"trim_divide_ratio = {max(counts, key=lambda count: abs(count - RATIO))}")

        # every device over both runs
        worst, vce = device_margins(((sweep_devices, sweep["peaks"]), (carrier_devices, carrier_run["peaks"])))
        print(f"# tightest device: {worst[1]} {worst[2]} reaches {worst[3]:.3f} V of {worst[4]} V")
        print(f"soa_margin_v = {worst[0]:.4g}")
        print(f"npn_vce_max_v = {vce:.4g}")
        print(f"# npn13G2 vce_max is {NPN_VCE_MAX} V; devices above it need a base driven from a low impedance")
        devices = carrier_devices["devices"]
        print(f"# {len(devices)} devices of {len({m for _, m, _ in devices})} kinds checked: "
              + ", ".join(sorted({m for _, m, _ in devices} & set(KIT_DEVICES))))
        print_cost()
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
