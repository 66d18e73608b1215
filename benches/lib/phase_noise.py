import cmath
import math
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

import bench
from bench import ROOT, BenchError, kit_cells, measure, ngspice, pwl, save_line, unsolved, write_params

EDGE = 20e-12
TSEL = {"I1": 1, "I2": 2, "I3": 3}
CIRCUITS = ROOT / "circuits"
WORKERS = 2
# every simulator run takes a slot, so that threads may queue runs freely
SLOTS = threading.BoundedSemaphore(WORKERS)
# a bench may bound the nominal time points of all its transients together, so that its cost is bounded by count
POINT_LIMIT = None
PLANNED = {"points": 0}
PLANNED_LOCK = threading.Lock()

# charge kicks: 20 over a cycle on one tank side, 10 over half a cycle at the emitter node
KICK_WIDTH = 2e-12
TANK_KICKS = 20
EMIT_KICKS = 10
KICK_SPACING = 5
KICK_WINDOW = 2
# about 3 % of the charge swing of a tank side and of the emitter node
TANK_CHARGE = 8e-15
EMIT_CHARGE = 2e-15
ISF_START = 2.0e-9
ISF_SETTLE = 1.0e-9
ISF_REFERENCE = 6
# 50 steps a cycle; halving it once at one code shows what the step costs
ISF_STEP = 1.25e-12
TANK_STARTS = (0.05, 0.03, 0.07, 0.04, 0.06)
OP_FAILURES = ("Transient op failed", "operating point could not be simulated")
BIAS_POINTS = 10

OFFSETS = (1e4, 1e5, 1e6, 1e7)
KVCO_SPAN = 0.03
# sets the kick spacing only; the kick phases are measured
NOMINAL = 16e9
# held runs for df/dI and the control gain, read over their last nanosecond
HELD_LENGTH = 3.0e-9
HELD_SETTLE = 2.0e-9
# a bench may keep only the vectors that osc_trim.sp writes, which spares storing every node at each step
SAVE_WRITTEN_ONLY = False


def subcircuit(text, name):
    match = re.search(rf"(?ims)^[ \t]*\.subckt\s+{name}\b.*?^[ \t]*\.ends\b[^\n]*\n?", text)
    if not match:
        raise BenchError(f"subcircuit {name} is missing")
    return match


def joined(text):
    lines = []
    for line in text.strip().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(text, name):
    first = joined(subcircuit(text, name).group(0))[0]
    return [word.lower() for word in first.split()[2:] if "=" not in word]


def resize(core, device, legs):
    core, count = re.subn(rf"(?im)^(\s*{device}\s[^;\n]*?\bm=)\d+", rf"\g<1>{legs}", core)
    if count != 1:
        raise BenchError(f"vco_core has no single {device} with m=")
    return core


def legs_of(core, device):
    match = re.search(rf"(?im)^\s*{device}\s[^;\n]*?\bm=(\d+)", core)
    if not match:
        raise BenchError(f"vco_core has no {device} with m=")
    return int(match.group(1))


class Oscillator:
    """The blocks at a corner, with a vco_core copy that brings out its base nodes and a vco wrapper,
    vco_trim, that brings out the emitter node and senses the tail current."""

    def __init__(self, corner, i3_legs=None):
        self.corner = corner
        self.i3_legs = i3_legs
        match = subcircuit(corner.netlist, "vco_core")
        core = match.group(0).strip() + "\n"
        rest = corner.netlist[:match.start()] + corner.netlist[match.end():]
        core_ports = ports(core, "vco_core")
        for node in ("basep", "basen"):
            if not re.search(rf"(?m)^\s*x\w+\s[^;\n]*\b{node}\b", core):
                raise BenchError(f"vco_core has no node {node}")
        if i3_legs is not None:
            # the legs that only I3 adds form one group of a transistor, a resistor and two series switches
            others = sum(legs_of(core, device) for device in ("xmlow", "xmhigh"))
            for device in ("xmrest", "xdrest", "xsrest0", "xsrest1"):
                core = resize(core, device, i3_legs - others)
        lines = core.splitlines()
        header = 1
        while header < len(lines) and lines[header].startswith("+"):
            header += 1
        lines[:header] = [".subckt vco_core_trim " + " ".join(core_ports + ["basep", "basen"])]
        core = re.sub(r"(?im)^\s*\.ends\b.*$", ".ends vco_core_trim", "\n".join(lines) + "\n")

        vco_text = (CIRCUITS / "vco.spice").read_text()
        vco = subcircuit(vco_text, "vco").group(0).strip()
        vco_lines = joined(vco)
        body = []
        found = False
        for line in vco_lines[1:-1]:
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1].lower() == "vco_core":
                nodes = words[1:-1]
                if len(nodes) != len(core_ports):
                    raise BenchError("the vco_core instance in vco does not match vco_core's ports")
                mapping = dict(zip(core_ports, nodes))
                if mapping.get("emit") != "emit":
                    raise BenchError("the vco_core instance in vco does not drive node emit")
                nodes[core_ports.index("tail")] = "tail_core"
                line = " ".join([words[0]] + nodes + ["basep", "basen", "vco_core_trim"])
                body.append(f"vtailsense {mapping['tail']} tail_core 0")
                body.append("htailsense tailnoise 0 vtailsense 1")
                self.core_instance = words[0].lower()
                found = True
            body.append(line)
        if not found:
            raise BenchError("vco has no vco_core instance")
        self.vco_ports = ports(vco, "vco") + ["emit", "basep", "basen"]
        wrapper = ".subckt vco_trim " + " ".join(self.vco_ports) + "\n" + "\n".join(body) + "\n.ends vco_trim\n"
        text = rest + "\n" + core + "\n" + wrapper
        text += kit_cells(text)
        self.text = getattr(bench, "unique_subcircuits", lambda whole: whole)(text)
        self.varactor_groups = varactor_groups(core)
        self.bandgap_ports = ports(corner.netlist, "bandgap")
        self.has_pre = "pre" in self.vco_ports
        self.has_iptat = "iptat" in self.vco_ports

    def instances(self):
        node = {"outp": "tankp", "outn": "tankn", "vss": "0"}
        lines = ["xbg " + " ".join(node.get(p, p) for p in self.bandgap_ports) + " bandgap",
                 "xldo vddh vbg vdda 0 ldo",
                 "xvco " + " ".join(node.get(p, p) for p in self.vco_ports) + " vco_trim"]
        if "iptat" in self.bandgap_ports and not self.has_iptat:
            # loaded as the top level loads the ptat output while the oscillator has no pin for it
            lines.append("xriptat iptat 0 0 rppd w=1u l=230u b=0")
        if self.has_pre:
            lines.append("rpre pre_src pre 1k")
        if "gate_pre" in self.vco_ports:
            lines.append("rgate_pre 0 gate_pre 1k")
        return "\n".join(lines) + "\n"

    def folder(self, name):
        rundir = self.corner.rundir / name
        rundir.mkdir(parents=True, exist_ok=True)
        subprocess.run(["bash", str(ROOT / "benches/lib/spiceinit.sh"), str(rundir)], check=True)
        (rundir / "header.spice").write_text(self.corner.header)
        (rundir / "cells.spice").write_text(self.text)
        (rundir / "trim_instances.spice").write_text(self.instances())
        return rundir


class Plan:
    """Held segments of one transient (codes, tail setting, control voltage) and its charge kicks."""

    def __init__(self, start=0.0):
        self.segments = []
        self.kicks = []
        self.end = start

    def hold(self, length, settle, band, cs, tsel, vctrl, **tags):
        segment = dict(start=self.end, length=length, settle=settle, band=band, cs=cs, tsel=tsel,
                       vctrl=vctrl, **tags)
        segment["begin"] = segment["start"] + settle
        segment["stop"] = segment["start"] + length
        self.segments.append(segment)
        self.end += length
        return segment

    def kick(self, time, node, charge):
        self.kicks.append((time, node, charge))

    def stepped(self, level):
        points = [(0.0, level(self.segments[0]))]
        for segment in self.segments:
            value = level(segment)
            if value != points[-1][1]:
                points.append((segment["start"], points[-1][1]))
                points.append((segment["start"] + EDGE, value))
        return pwl(points)

    def sources(self, vdd, with_pre):
        lines = []
        for bit in range(5):
            lines.append(f"vb{bit} b{bit} 0 " + self.stepped(lambda s, bit=bit: vdd * ((s["band"] >> bit) & 1)))
            lines.append(f"vc{bit} c{bit} 0 " + self.stepped(lambda s, bit=bit: vdd * ((s["cs"] >> bit) & 1)))
        for bit in range(2):
            lines.append(f"vt{bit} t{bit} 0 " + self.stepped(lambda s, bit=bit: vdd * ((TSEL[s["tsel"]] >> bit) & 1)))
        lines.append("vctrl vctrl_src 0 " + self.stepped(lambda s: s["vctrl"]))
        if with_pre:
            # the reference filter holds through the run, as after the precharge that follows a tail change
            lines.append("vpre pre_src 0 0")
        for node in ("tankp", "emit"):
            points = [(0.0, 0.0)]
            for time, where, charge in sorted(self.kicks):
                if where == node:
                    peak = 2 * charge / KICK_WIDTH
                    points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
            lines.append(f"ikick_{node} 0 {node} " + pwl(points))
        return "\n".join(lines) + "\n"


def transient(oscillator, bias, plan, step, name):
    """Runs osc_trim.sp on the plan in its own folder and returns the waveform file."""
    points = int(plan.end / step)
    with PLANNED_LOCK:
        if POINT_LIMIT is not None and PLANNED["points"] + points > POINT_LIMIT:
            raise BenchError(f"{name}: the transients would pass {POINT_LIMIT} time points "
                             f"({PLANNED['points']} planned before this run of {points})")
        PLANNED["points"] += points
    rundir = oscillator.folder(name)
    sources = plan.sources(oscillator.corner.vdd, oscillator.has_pre)
    if SAVE_WRITTEN_ONLY:
        sources += written_vectors(ROOT / "benches/osc_trim.sp")
    (rundir / "trim_sources.spice").write_text(sources)
    wave = rundir / "trim_wave.txt"
    for attempt, start in enumerate(TANK_STARTS):
        write_params(rundir, "trim_params.spice", {**bias, "tstep": step, "tstop": plan.end, "tank_start": start})
        wave.unlink(missing_ok=True)
        try:
            with SLOTS:
                ngspice(rundir, "osc_trim.sp", name)
            break
        except BenchError as error:
            # the operating point with the regulator's initial conditions is fragile, and another tank
            # imbalance at the start usually finds it; any other failure ends the run
            if not any(text in str(error) for text in OP_FAILURES) or attempt == len(TANK_STARTS) - 1:
                raise
    if not wave.exists():
        raise BenchError(f"{name}: ngspice wrote no waveform")
    return wave


def written_vectors(deck):
    """A .save line for the vectors that the deck's wrdata lines write."""
    signals = [signal for line in re.findall(r"(?im)^\s*wrdata\s+\S+\s+(.*)$", deck.read_text())
               for signal in line.split()]
    return save_line(signals, deck.name) + "\n"


def frequency(wave, begin, end):
    return measure("freq", wave, "v(tankp)-v(tankn)", "--from", begin, "--to", end)["freq_hz"]


def crossings(wave, begin, end, period):
    """Rising zero crossings of the tank difference from begin to end."""
    count = max(int((end - begin) / period) - 2, 1)
    figures = measure("edges", wave, "v(tankp)-v(tankn)", "--from", begin, "--count", count)
    return [figures[f"edge_{k + 1}_s"] for k in range(count) if figures[f"edge_{k + 1}_s"] <= end]


# impulse sensitivity

def kick_plan(plan, band, code, vctrl, period, settle, tank_charge, emit_charge):
    """Appends one code's held segment with its kicks, and returns the kick schedule."""
    spacing = (KICK_SPACING + 1 / TANK_KICKS) * period
    count = TANK_KICKS + EMIT_KICKS
    length = settle + (ISF_REFERENCE + 1) * period + count * spacing + (ISF_REFERENCE + 1) * period
    segment = plan.hold(length, settle, band, code, "I3", vctrl, code_isf=code)
    first = segment["begin"] + (ISF_REFERENCE + 1) * period
    schedule = []
    for k in range(count):
        node, charge = ("tankp", tank_charge) if k < TANK_KICKS else ("emit", emit_charge)
        time = first + k * spacing
        plan.kick(time, node, charge)
        schedule.append((time, node, charge))
    return dict(segment=segment, kicks=schedule, spacing=spacing)


def isf_from_crossings(edges, kicks, spacing, reference_end, final_begin):
    """Phase step of each kick from the rising crossings, against the free-running phase that the reference
    windows before the first and after the last kick give; returns (phase in cycles, node, radians per coulomb)."""
    before = [t for t in edges if t < reference_end]
    after = [t for t in edges if t >= final_begin]
    if len(before) < 4 or len(after) < 4:
        raise BenchError("too few crossings in the reference windows of a kicked run")
    period_before = (before[-1] - before[0]) / (len(before) - 1)
    period_after = (after[-1] - after[0]) / (len(after) - 1)
    origin = before[0]
    middle_before = (before[0] + before[-1]) / 2
    middle_after = (after[0] + after[-1]) / 2
    slope = (1 / period_after - 1 / period_before) / (middle_after - middle_before)

    def free_cycles(t):
        # the free-running phase, with the frequency moving linearly between the reference windows
        f_origin = 1 / period_before + slope * (origin - middle_before)
        return f_origin * (t - origin) + 0.5 * slope * (t - origin) ** 2

    def excess(t, index):
        return 2 * math.pi * (index - free_cycles(t))

    indexed = [(t, round(free_cycles(t))) for t in edges if t >= origin]
    for (t1, n1), (t2, n2) in zip(indexed, indexed[1:]):
        if n2 != n1 + 1:
            raise BenchError("a kicked run slipped a cycle")

    def window_excess(begin, end):
        values = [excess(t, n) for t, n in indexed if begin <= t < end]
        if len(values) < KICK_WINDOW:
            raise BenchError("too few crossings in a kick window")
        return sum(values) / len(values)

    period = 1 / (1 / period_before + slope * (kicks[0][0] - middle_before))
    guard = 0.25 * period
    results = []
    previous = window_excess(reference_end - KICK_WINDOW * period - guard, reference_end)
    for index, (time, node, charge) in enumerate(kicks):
        end = kicks[index + 1][0] if index + 1 < len(kicks) else final_begin
        current = window_excess(end - KICK_WINDOW * period - guard, end - guard)
        last = max(t for t, _ in indexed if t <= time)
        phase = ((time + KICK_WIDTH / 2 - last) / period) % 1.0
        results.append((phase, node, (current - previous) / charge))
        previous = current
    drift = abs(period_after - period_before) / period_before
    return results, drift


def fourier(samples, span, harmonics):
    """Complex Fourier coefficients h_k of a periodic function of phase sampled unevenly over span cycles,
    by the trapezoidal rule on the sorted samples."""
    points = sorted(samples)
    if len(points) < 3:
        raise BenchError("too few impulse-sensitivity samples")
    closed = points + [(points[0][0] + span, points[0][1])]
    coefficients = []
    for k in harmonics:
        total = 0j
        for (x1, y1), (x2, y2) in zip(closed, closed[1:]):
            w = 2 * math.pi * k / span
            total += 0.5 * (y1 * cmath.exp(-1j * w * x1) + y2 * cmath.exp(-1j * w * x2)) * (x2 - x1)
        coefficients.append(total / span)
    return coefficients


def isf_terms(results):
    """Squared magnitudes of the Fourier terms of the tank and emitter sensitivities, per harmonic of the carrier."""
    tank = [(phase, value) for phase, node, value in results if node == "tankp"]
    emit = [(phase % 0.5, value) for phase, node, value in results if node == "emit"]
    tank_terms = {k: abs(c) ** 2 for k, c in zip(range(5), fourier(tank, 1.0, range(5)))}
    # the emitter node repeats every half cycle, so it carries only even harmonics of the carrier
    emit_half = fourier(emit, 0.5, range(3))
    emit_terms = {0: abs(emit_half[0]) ** 2, 1: 0.0, 2: abs(emit_half[1]) ** 2, 3: 0.0, 4: abs(emit_half[2]) ** 2}
    return dict(tank=tank_terms, emit=emit_terms,
                tank_rms=math.sqrt(sum(v * v for _, v in tank) / len(tank)),
                emit_rms=math.sqrt(sum(v * v for _, v in emit) / len(emit)))


# noise

def phase_noise_db(rate_density, offset):
    """dBc/Hz from the one-sided density of the phase rate (rad^2/s^2/Hz) at an offset in Hz."""
    if rate_density <= 0:
        return -math.inf
    return 10 * math.log10(rate_density / (2 * (2 * math.pi * offset) ** 2))


def fm_phase_noise_db(frequency_density, offset):
    """dBc/Hz from the one-sided density of frequency (Hz^2/Hz) at an offset."""
    if frequency_density <= 0:
        return -math.inf
    return 10 * math.log10(frequency_density / (2 * offset ** 2))


def read_columns(path):
    """Columns of a wrdata file by vector name; a short, garbled or non-finite row fails."""
    lines = path.read_text().splitlines() if path.exists() else []
    if len(lines) < 2:
        raise BenchError(f"{path.name} is missing or empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path.name} line {number} has {len(words)} columns, {len(names)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric") from None
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise BenchError(f"{path.name} line {number} holds nan or inf")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def sample(columns, name, time):
    """Linear interpolation of one column at a time inside the record."""
    times = columns["time"]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"time {time:.6g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = 0.0 if span == 0 else (time - times[low]) / span
    values = columns[name]
    return values[low] + fraction * (values[high] - values[low])


def spectrum(path):
    """One-sided density against frequency from a wrdata file of onoise_spectrum (V^2/Hz, the sensed current
    in A^2/Hz through a 1 ohm transresistance). ngspice writes the root density, so it is squared here."""
    columns = read_columns(path)
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise BenchError(f"{path.name} holds no noise spectrum")
    values = columns["onoise_spectrum"]
    if any(v < 0 for v in values):
        raise BenchError(f"{path.name} holds a negative noise density, as a fully-on thick-oxide switch gives")
    return list(zip(columns["frequency"], [v * v for v in values]))


def at_frequency(points, frequency):
    """Log-log interpolation of a density at a frequency inside the sweep."""
    for f, s in points:
        if abs(f / frequency - 1) < 1e-6:
            return s
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        if f1 <= frequency <= f2:
            if s1 <= 0 or s2 <= 0:
                return s1 + (s2 - s1) * (frequency - f1) / (f2 - f1)
            x = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(s1) + x * math.log(s2 / s1))
    raise BenchError(f"{frequency:.6g} Hz lies outside the noise sweep")


HELD = ("tankp", "tankn", "emit", "basep", "basen")


def noise_runs(oscillator, bias, band, code, vctrl, name, analyses, holds=None):
    """Runs osc_trim_noise.sp once: every analysis is (label, output node, sweep), done at each set of
    held voltages in turn (or once at the operating point); returns the spectra by hold and label."""
    rundir = oscillator.folder(name)
    params = {**bias, "vctrl": vctrl}
    params.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    params.update({f"cs{bit}": (code >> bit) & 1 for bit in range(5)})
    write_params(rundir, "noise_params.spice", params)
    lines = []
    if holds:
        for node in HELD:
            lines.append(f"vhold_{node} {node} 0 dc {holds[0][node]:.9g}")
            lines.append(f"hsense_{node} sense_{node} 0 vhold_{node} 1")
    (rundir / "noise_holds.spice").write_text("\n".join(lines) + "\n")

    # the direct iteration at a held bias point can send the pair's thermal node to nan and leave the matrix
    # singular, so every operating point starts from gmin stepping, and with the transient fallback off a
    # point that has no solution fails at once
    control = [".control", "set wr_singlescale", "set wr_vecnames", "optran 0 1 1 0 1u 0"]
    plot = 1
    files = []
    for index, hold in enumerate(holds or [None]):
        if hold:
            control += [f"alter vhold_{node} {hold[node]:.9g}" for node in HELD]
        for label, output, sweep in analyses:
            path = f"noise_{index:02d}_{label}.txt"
            control += [f"noise v({output}) vctrl {sweep}", f"setplot noise{plot}", f"wrdata {path} onoise_spectrum"]
            plot += 2
            files.append((index, label, rundir / path))
    control += ["quit", ".endc"]
    (rundir / "noise_control.spice").write_text("\n".join(control) + "\n")
    for _, _, path in files:
        path.unlink(missing_ok=True)
    with SLOTS:
        ngspice(rundir, "osc_trim_noise.sp", name)
    result = {}
    for index, label, path in files:
        result.setdefault(index, {})[label] = spectrum(path)
    return result


def varactor_groups(core):
    """Gate node suffixes of the varactor groups in vco_core: gate{s}p, gate{s}n and their tap vgate{s}."""
    groups = [suffix for suffix in ("", "b", "c")
              if all(re.search(rf"(?im)^\s*x\w+\s[^;\n]*\b{node}\b", core)
                     for node in (f"gate{suffix}p", f"gate{suffix}n", f"vgate{suffix}"))]
    if "" not in groups:
        raise BenchError("vco_core has no varactor gate nodes gatep, gaten and vgate")
    return groups


def low_frequency_noise(oscillator, bias, band, code, vctrl, name):
    """Densities at the operating point from 1 kHz to 100 MHz: the tail current, and the varactor gate nodes."""
    core = f"xvco.{oscillator.core_instance}"
    analyses = [("tail", "xvco.tailnoise", "dec 10 1k 100meg")]
    for suffix in oscillator.varactor_groups:
        analyses += [(f"{node}{suffix}", f"{core}.{node}{suffix}" if node == "vgate" else f"{core}.gate{suffix}{node[-1]}",
                      "dec 10 1k 100meg") for node in ("gatep", "gaten", "vgate")]
    return noise_runs(oscillator, bias, band, code, vctrl, name, analyses)[0]


def bias_points(wave, begin, period, count):
    """Held voltages at count phases over the half cycle that follows the first rising crossing after begin."""
    columns = read_columns(wave)
    for node in HELD:
        if f"v({node})" not in columns:
            raise BenchError(f"{wave.name} holds no v({node})")
    first = crossings(wave, begin, begin + 3 * period, period)[0]
    points = []
    for k in range(count):
        phase = k / (2 * count)
        time = first + phase * period
        point = {node: sample(columns, f"v({node})", time) for node in HELD}
        point["phase"] = phase
        points.append(point)
    return points


def held_noise(oscillator, bias, band, code, vctrl, points, f0, name):
    """Short-circuit noise currents into the held tank side, the emitter node and through the tail,
    at the carrier and its harmonics, at each bias point."""
    sweep = f"lin 4 {f0:.9g} {4 * f0:.9g}"
    analyses = [("tank", "sense_tankp", sweep), ("other", "sense_tankn", sweep),
                ("emit", "sense_emit", sweep), ("tail", "xvco.tailnoise", sweep)]
    try:
        runs = noise_runs(oscillator, bias, band, code, vctrl, name, analyses, holds=points)
        return [runs[index] for index in range(len(points))]
    except BenchError as error:
        if not unsolved(error):
            raise
    # a held point can sit in a narrow region where gmin and source stepping fail or pass through a
    # singular matrix (slow, two of ten phases, while 3 % of the way to either neighbour converges), so
    # each point runs alone, and a point that fails is moved a little towards its neighbour
    spectra = []
    for index, point in enumerate(points):
        # the points cover half a cycle, so the last one leans towards the one before it; where one side
        # fails at every share the other neighbour is tried (slow, code 16, point 4 of ten)
        sides = [(points[k], side) for k, side in ((index + 1, "next"), (index - 1, "previous"))
                 if 0 <= k < len(points)]
        tries = [(neighbour, side, share) for number, (neighbour, side) in enumerate(sides) for share in NUDGES
                 if share or not number]
        for attempt, (neighbour, side, share) in enumerate(tries):
            hold = nudged(point, neighbour, share)
            try:
                runs = noise_runs(oscillator, bias, band, code, vctrl, f"{name}_{index:02d}", analyses, holds=[hold])
            except BenchError as error:
                if not unsolved(error) or attempt == len(tries) - 1:
                    raise
                continue
            if share:
                print(f"# {name}: bias point {index} held {100 * share:.0f} % of the way to its {side} neighbour, "
                      f"because its operating point failed")
            spectra.append(runs[0])
            break
    return spectra


NUDGES = (0.0, 0.03, 0.1)


def nudged(point, following, share):
    """The held voltages moved share of the way from point towards following."""
    return {node: point[node] + share * (following[node] - point[node]) for node in HELD}


def interpolate_periodic(samples, span, phase):
    points = sorted(samples)
    closed = [(points[-1][0] - span, points[-1][1])] + points + [(points[0][0] + span, points[0][1])]
    phase %= span
    for (x1, y1), (x2, y2) in zip(closed, closed[1:]):
        if x1 <= phase <= x2:
            return y1 if x2 == x1 else y1 + (y2 - y1) * (phase - x1) / (x2 - x1)
    raise BenchError("phase outside the sensitivity samples")


def white_rates(results, points, densities, f0):
    """Densities of the phase rate (rad^2/s^2/Hz) of the white sources, from the kick results and the held noise
    at each bias point."""
    tank = [(phase, value) for phase, node, value in results if node == "tankp"]
    emit = [(phase % 0.5, value) for phase, node, value in results if node == "emit"]
    terms = isf_terms(results)

    # the tank sides and the emitter node, cyclostationary over the bias points
    tank_rate = 0.0
    pair_rate = 0.0
    for point, noise in zip(points, densities):
        phase = point["phase"]
        # the n side at this point is the p side half a cycle later
        tank_rate += interpolate_periodic(tank, 1.0, phase) ** 2 * at_frequency(noise["tank"], f0)
        tank_rate += interpolate_periodic(tank, 1.0, phase + 0.5) ** 2 * at_frequency(noise["other"], f0)
        pair = max(at_frequency(noise["emit"], 2 * f0) - at_frequency(noise["tail"], 2 * f0), 0.0)
        pair_rate += interpolate_periodic(emit, 0.5, phase) ** 2 * pair
    # both sides over half a cycle of points cover each side over a whole cycle
    tank_rate /= len(points)
    pair_rate /= len(points)

    # the tail's own noise near twice the carrier and its fourth harmonic, through the tail inductor
    tail_rate = sum(2 * terms["emit"][k] * sum(at_frequency(noise["tail"], k * f0) for noise in densities)
                    / len(densities) for k in (2, 4))
    return {"tank_white": tank_rate, "pair_emitter_white": pair_rate, "tail_2f0": tail_rate}


def low_frequency_parts(low, dfdi, kvco, offset):
    """Frequency densities (Hz^2/Hz) of the tail and the varactor gate bias at an offset."""
    tail = dfdi ** 2 * at_frequency(low["tail"], offset)
    # each varactor half carries half of its group's gain, and the group's own tap reaches both halves; the
    # groups share the gain in proportions that move with vctrl, and the noisiest group at the full gain
    # bounds their independent sum
    groups = sorted({key[len("gatep"):] for key in low if key.startswith("gatep")})
    gate = max(kvco ** 2 / 4 * (at_frequency(low[f"gatep{s}"], offset) + at_frequency(low[f"gaten{s}"], offset)
                                + 2 * at_frequency(low[f"vgate{s}"], offset)) for s in groups)
    return {"tail_low_frequency": tail, "varactor_bias": gate}


def budget(rates, low, dfdi, kvco, offsets):
    """Phase noise in dBc/Hz at each offset, by source and in total."""
    sources = {key: [] for key in list(rates) + ["tail_low_frequency", "varactor_bias", "total"]}
    for offset in offsets:
        values = {key: phase_noise_db(rate, offset) for key, rate in rates.items()}
        values.update({key: fm_phase_noise_db(density, offset)
                       for key, density in low_frequency_parts(low, dfdi, kvco, offset).items()})
        values["total"] = 10 * math.log10(sum(10 ** (v / 10) for v in values.values() if v > -math.inf))
        for key, value in values.items():
            sources[key].append(value)
    return sources


def sensitivity_run(oscillator, bias, band, code, vctrl, period, name, step=ISF_STEP, scale=1.0):
    """One kicked transient at I3; returns the kick results, the drift, the carrier and the bias points."""
    plan = Plan()
    plan.hold(ISF_START, 0.0, band, code, "I3", vctrl)
    kicked = kick_plan(plan, band, code, vctrl, period, ISF_SETTLE, scale * TANK_CHARGE, scale * EMIT_CHARGE)
    wave = transient(oscillator, bias, plan, step, name)
    segment = kicked["segment"]
    reference_end = kicked["kicks"][0][0]
    final_begin = kicked["kicks"][-1][0] + kicked["spacing"]
    edges = crossings(wave, segment["begin"], segment["stop"], period)
    results, drift = isf_from_crossings(edges, kicked["kicks"], kicked["spacing"], reference_end, final_begin)
    carrier = frequency(wave, segment["begin"], reference_end)
    points = bias_points(wave, segment["begin"], 1 / carrier, BIAS_POINTS)
    return dict(results=results, drift=drift, carrier=carrier, points=points, wave=wave,
                first_kick=reference_end, step=step)


def held_frequency(oscillator, bias, band, code, vctrl, name):
    plan = Plan()
    segment = plan.hold(HELD_LENGTH, HELD_SETTLE, band, code, "I3", vctrl)
    wave = transient(oscillator, bias, plan, ISF_STEP, name)
    return frequency(wave, segment["begin"], segment["stop"]), average_current(wave, segment["begin"], segment["stop"])


def held_from_kicked(run):
    """The held reading at I3 from the start of a kicked run at the same codes, which is the held run itself
    until the first kick: same sources, step and start."""
    if run["first_kick"] <= HELD_LENGTH or run["step"] != ISF_STEP:
        raise BenchError("the kicked run is kicked or stepped differently within the held run's length")
    return (frequency(run["wave"], HELD_SETTLE, HELD_LENGTH),
            average_current(run["wave"], HELD_SETTLE, HELD_LENGTH))


def tail_gain(oscillator16, oscillator15, bias, band, code, vctrl, name):
    """df/dI at I3 from 16 legs against 15, two short held runs."""
    (f16, i16), (f15, i15) = (held_frequency(oscillator, bias, band, code, vctrl, f"{name}_legs{legs}")
                              for oscillator, legs in ((oscillator16, 16), (oscillator15, 15)))
    return (f16 - f15) / (i16 - i15), f16, i16


def average_current(wave, begin, end):
    columns = read_columns(wave)
    name = "i(v.xvco.vtailsense)"
    if name not in columns:
        raise BenchError(f"{wave.name} holds no {name}")
    times = columns["time"]
    values = columns[name]
    total = 0.0
    for k in range(1, len(times)):
        low, high = max(times[k - 1], begin), min(times[k], end)
        if high > low:
            total += 0.5 * (values[k - 1] + values[k]) * (high - low)
    return total / (end - begin)


def phase_noise(corner, bias, band, code, vctrl, offsets=OFFSETS, name="phase_noise", kvco_hz_per_v=None,
                held_in_kicked=False):
    """Phase noise of the oscillator at I3 for one band, C_S code and control voltage at the corner, by source,
    in dBc/Hz at each offset. An estimate from impulse sensitivity and .noise, never a noise transient.
    A caller that has measured the control gain at vctrl passes it in kvco_hz_per_v. With held_in_kicked the
    16-leg reading of df/dI comes from the kicked run's unkicked start instead of a run of its own."""
    oscillator = Oscillator(corner)
    fifteen = Oscillator(corner, i3_legs=15)
    with ThreadPoolExecutor(max_workers=4) as pool:
        if held_in_kicked:
            legs15 = pool.submit(held_frequency, fifteen, bias, band, code, vctrl, f"{name}_dfdi_legs15")
        else:
            gain = pool.submit(tail_gain, oscillator, fifteen, bias, band, code, vctrl, f"{name}_dfdi")
        if kvco_hz_per_v is None:
            # the control gain from two held runs, because the varactor gate takes nanoseconds to follow a step
            below = pool.submit(held_frequency, oscillator, bias, band, code, vctrl - KVCO_SPAN, f"{name}_kvco_low")
            above = pool.submit(held_frequency, oscillator, bias, band, code, vctrl + KVCO_SPAN, f"{name}_kvco_high")
        low = pool.submit(low_frequency_noise, oscillator, bias, band, code, vctrl, f"{name}_low")
        run = pool.submit(sensitivity_run, oscillator, bias, band, code, vctrl, 1 / NOMINAL, f"{name}_isf").result()
        if held_in_kicked:
            (f16, i16), (f15, i15) = held_from_kicked(run), legs15.result()
            dfdi = (f16 - f15) / (i16 - i15)
        else:
            dfdi, f16, i16 = gain.result()
        if kvco_hz_per_v is None:
            kvco = (above.result()[0] - below.result()[0]) / (2 * KVCO_SPAN)
        else:
            kvco = kvco_hz_per_v
        low = low.result()
    held = held_noise(oscillator, bias, band, code, vctrl, run["points"], run["carrier"], f"{name}_held")
    rates = white_rates(run["results"], run["points"], held, run["carrier"])
    sources = budget(rates, low, dfdi, kvco, offsets)
    return dict(offsets=list(offsets), sources=sources, carrier_hz=run["carrier"], kvco_hz_per_v=kvco,
                dfdi_hz_per_a=dfdi, tail_a=i16, drift=run["drift"],
                tail_noise_a_per_rthz=math.sqrt(at_frequency(low["tail"], 1e5)))
