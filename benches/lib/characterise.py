import math
import re
import statistics
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

import design
import node_e
from bench import ROOT, BenchError, bias_point, measure, ngspice, print_cost, pwl, save_line

MODEL = ROOT / "build/bin/nakar_model"

# oscillator runs at one fixed step, so that the trapezoidal frequency error is known and taken out
STEP = 1.25e-12
# the oscillator is within 1 MHz of its final frequency 1.5 ns after the kick, and each first segment settles too
START = 1.5e-9
EDGE = 50e-12
# keeps a read window inside the record, whose last point may fall a rounding error short of the plan
RECORD_MARGIN = 1e-13

# bands at the hold level, the lock band's curve, trim codes and tail settings
BAND_SETTLE = 0.8e-9
# settling after a step of one bank bit, bit 0 first: the two lowest bits are within 3 MHz of their final
# reading after 0.5 ns, and the two highest still move by tens of MHz after 0.8 ns
BIT_SETTLE = (0.5e-9, 0.5e-9, 0.8e-9, 1.2e-9, 1.2e-9)
VCTRL_SETTLE = 0.4e-9
READ = 0.25e-9
CURVE_VCTRL = (design.WINDOW[0], design.RECENTRE[0], design.HOLD_V, design.RECENTRE[1], design.WINDOW[1])
TAIL_CODES = (0, 8, 16, 24, 31)
TAIL_REFERENCE = 16
# I1 follows the large step down from I3 and still moved by 7 MHz in the last 0.1 ns of a 0.9 ns settle
TAIL_SETTLE = 1.2e-9
TAIL_PRECHARGE = 0.5e-9
TAIL_READ = 0.4e-9

# settled I1 to I2 step: a stepped and a held run from one shared start, read as the slope of their phase
# difference at the trim bench's step; both start at I3 to build the swing quickly and sit at I1 before the step
PAIR_STEP = 1e-12
PAIR_START = 1.0e-9
PAIR_LOW = 1.0e-9
# the base bias (3.3 ns) and the pair's self-heating (5 ns) settle after the tail step
PAIR_SETTLE = 15e-9
# after a code or control change the difference at tt stayed within 0.1 MHz from 2.5 ns on, apart from the
# slow drift that follows the tail step (about 0.05 MHz/ns), which no read of this length settles
PAIR_CHANGE_SETTLE = 3e-9
# a half-nanosecond read of the difference lies within 0.07 MHz of a full one, about the spread between its halves
PAIR_READ = 0.5e-9
STEP_VCTRL = design.WINDOW
STEP_SPREAD = 2
# the two runs are one until the step, so their phase difference there stays flat far below a code's signal
PAIR_AGREEMENT = 10e3

# the blocks that load the tank in the oscillator decks; the rest of the divider loads only its own stages
OSC_BLOCKS = ("xbg", "xldo", "xvco", "xbuf", "xdiv1", "xdiv2", "xout")
CHAIN_BLOCKS = OSC_BLOCKS + ("xdiv3", "xconv", "xtspc4")
CHAIN_SPAN = 2.9e-9
# at slow the feedback divider gives its second edge only about 4 ns after the kick
CHAIN_START = 2.5e-9
SLOPE_SPAN = 0.02

PUMP_VCTRL = [round(0.05 + 0.05 * k, 3) for k in range(23)]
CMP_RAMP_V = 0.016
CMP_CYCLES = 8
CMP_WAIT = 14
NOISE_OFFSETS = [1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8]

# nets of the top level that the oscillator decks drive or replace
TOP_DROPPED = ("xpfd", "xlf", "xrbuf", "xrdiv")


def subcircuit(netlist, name):
    """Ports and body lines of a subcircuit, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [w.lower() for w in words[2:] if "=" not in w]
            body = []
            for inner in lines[k + 1:]:
                if inner.split() and inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance(netlist, cell, name, nodes):
    """An instance line from the cell's own port list; a port that the bench does not know fails."""
    ports, _ = subcircuit(netlist, cell)
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BenchError(f"{cell} has ports that this bench does not drive: {', '.join(unknown)}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


def run(corner, name, text):
    """Writes a deck into the run folder and runs it; any error voids the run."""
    path = corner.rundir / f"{name}.sp"
    path.write_text(text)
    return ngspice(corner.rundir, str(path), name)


def rows(log, tag):
    """Lines 'row TAG a b ...' of a log, as lists of numbers."""
    found = []
    for line in re.findall(rf"^row {tag} (.*)$", log, re.M):
        try:
            found.append([float(word) for word in line.split()])
        except ValueError:
            raise BenchError(f"row {tag} {line} holds a word that is not a number") from None
    return found


def echoed(log, names):
    """name = number lines of a log; every name asked for must be there."""
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log printed no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {found[name]}")
    return values


def header():
    return ".include header.spice\n.include cells.spice\n"


def regulator(netlist):
    """Bandgap and regulator as the top level connects them."""
    lines = [instance(netlist, "bandgap", "xbg", {"vddh": "vddh", "vbg": "vbg", "ibias": "ibias", "iptat": "iptat",
                                                  "vss": "0"}),
             instance(netlist, "ldo", "xldo", {"vddh": "vddh", "vbg": "vbg", "vdda": "vdda", "vss": "0"})]
    return "\n".join(lines) + "\n"


def icp_table():
    """The pump code per band that the logic includes, band 0 first."""
    try:
        return design.read_icp_table()
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None


def trapezoid_corrected(frequency):
    """The trapezoidal rule at a fixed step runs an LC tank slow, f = atan(pi f0 h) / (pi h); this inverts it."""
    return math.tan(math.pi * frequency * STEP) / (math.pi * STEP)


# filter

def filter_values(corner):
    """R, C1 and C2 from the filter's admittance at 1 kHz and 5 MHz, checked at 20 MHz."""
    text = ("loop filter admittance\n" + header() +
            "xlf vctrl 0 loop_filter\niac 0 vctrl dc 0 ac 1\nrdc vctrl 0 1e15\n.control\n")
    for label, frequency in (("low", 1e3), ("mid", 5e6), ("high", 20e6)):
        text += (f"ac lin 1 {frequency:g} {frequency:g}\nlet yr = real(1/v(vctrl))\nlet yi = imag(1/v(vctrl))\n"
                 f"echo y_{label}_re = $&yr\necho y_{label}_im = $&yi\n")
    text += "quit\n.endc\n.end\n"
    log = run(corner, "filter", text)
    values = echoed(log, [f"y_{label}_{part}" for label in ("low", "mid", "high") for part in ("re", "im")])
    total = values["y_low_im"] / (2 * math.pi * 1e3)
    w = 2 * math.pi * 5e6
    rest = 1 / (complex(values["y_mid_re"], values["y_mid_im"]) - 1j * w * total)
    c1 = 1 / (w * rest.imag)
    r = 1 / (w * w * c1 * c1 * rest.real)
    c2 = total - c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"the filter does not fit R, C1, C2: {r:.4g} ohm, {c1:.4g} F, {c2:.4g} F")
    wh = 2 * math.pi * 20e6
    fitted = 1j * wh * c2 + 1j * wh * c1 / (1 + 1j * wh * r * c1)
    measured = complex(values["y_high_re"], values["y_high_im"])
    if abs(fitted / measured - 1) > 0.02:
        raise BenchError(f"the R, C1, C2 fit is {100 * abs(fitted / measured - 1):.1f} % off at 20 MHz")
    return {"filter_r_ohm": r, "filter_c1_f": c1, "filter_c2_f": c2}


# pump

def pump_instance(netlist, name, vctrl, ibias, switches, hold):
    up, dn = switches
    nodes = {"up": "vdd" if up else "0", "upb": "0" if up else "vdd", "dn": "vdd" if dn else "0",
             "dnb": "0" if dn else "vdd", "vctrl": vctrl, "ibias": ibias, "hold": "vdd" if hold else "0",
             "vdd": "vdd", "vss": "0"}
    nodes.update({f"icp{bit}": f"icp{bit}" for bit in range(3)})
    return instance(netlist, "cp", name, nodes)


def pump_currents(corner):
    """Up and down currents against vctrl for every code, switches held, and the hold level."""
    netlist = corner.netlist
    deck = ["pump currents, switches held, every code", header(),
            "vvddh vddh 0 {vddh}\nvvdd vdd 0 {vdd}"]
    for k, name in enumerate(("up", "down", "hold")):
        deck.append(instance(netlist, "bandgap", f"xbg{name}", {"vddh": "vddh", "vbg": f"vbg{k}",
                                                                "ibias": f"ibias{k}", "iptat": f"iptat{k}",
                                                                "vss": "0"}))
        deck.append(f"xriptat{k} iptat{k} 0 0 rppd w=1u l=230u b=0")
    for bit in range(3):
        deck.append(f"vicp{bit} icp{bit} 0 0")
    deck += ["vs vs 0 0.6",
             pump_instance(netlist, "xup", "vup", "ibias0", (True, False), False), "vsu vs vup 0",
             pump_instance(netlist, "xdown", "vdown", "ibias1", (False, True), False), "vsd vdown vs 0",
             pump_instance(netlist, "xhold", "vheld", "ibias2", (False, False), True),
             "xlf vheld 0 loop_filter", ".options rshunt=1e9",
             ".control", "op", "echo hold_v = $&v(vheld)"]
    for code in range(8):
        for bit in range(3):
            deck.append(f"alter vicp{bit} dc = {corner.vdd * ((code >> bit) & 1)}")
        deck += [f"dc vs {PUMP_VCTRL[0]} {PUMP_VCTRL[-1]} 0.05",
                 "let k = 0", "while k < length(v(vs))",
                 "let a = -i(vsu)[k]", "let b = -i(vsd)[k]", "let vs_k = v(vs)[k]",
                 f"echo row pump {code} $&vs_k $&a $&b",
                 "let k = k + 1", "end", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    log = run(corner, "pump", "\n".join(deck) + "\n")
    values = echoed(log, ["hold_v"])
    table = rows(log, "pump")
    result = {"pump_vctrl_v": PUMP_VCTRL, "hold_v": values["hold_v"]}
    for code in range(8):
        lines = [row for row in table if row[0] == code]
        if [round(row[1], 3) for row in lines] != PUMP_VCTRL:
            raise BenchError(f"pump code {code}: the sweep printed {len(lines)} of {len(PUMP_VCTRL)} points")
        result[f"pump_up_a_{code}"] = [row[2] for row in lines]
        result[f"pump_down_a_{code}"] = [row[3] for row in lines]
        middle = PUMP_VCTRL.index(design.HOLD_V)
        for kind in ("up", "down"):
            if result[f"pump_{kind}_a_{code}"][middle] <= 0:
                raise BenchError(f"pump code {code}: the {kind} current at {design.HOLD_V} V is not positive")
    return result


# detector

def detector_timing(corner):
    """Clock-to-output and reset overlap of the PFD with the pump and filter, edges in phase."""
    netlist = corner.netlist
    period = 1 / design.FREF
    deck = ["pfd timing with pump and filter, reference and feedback in phase", header(),
            "vvddh vddh 0 {vddh}\nvvdd vdd 0 {vdd}", regulator(netlist),
            "xriptat iptat 0 0 rppd w=1u l=230u b=0", "rload vdda 0 100",
            f"vref refsrc 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})",
            "rref refsrc refin 50",
            f"vfb fbsrc 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})",
            "rfb fbsrc fbin 50",
            instance(netlist, "ref_buf", "xrbuf", {"in": "refin", "out": "refb", "vdd": "vdd", "vss": "0"}),
            "* the feedback through a second buffer, so that both paths match",
            instance(netlist, "ref_buf", "xfbuf", {"in": "fbin", "out": "fb", "vdd": "vdd", "vss": "0"}),
            instance(netlist, "ref_div4", "xrdiv", {"clk": "refb", "rst_n": "vdd", "out": "clk4", "vdd": "vdd",
                                                    "vss": "0"}),
            instance(netlist, "ref_div4", "xfdiv", {"clk": "fb", "rst_n": "vdd", "out": "fb4", "vdd": "vdd",
                                                    "vss": "0"}),
            instance(netlist, "pfd", "xpfd", {"ref": "refb", "fb": "fb", "en": "vdd", "up": "up", "upb": "upb",
                                              "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
            instance(netlist, "cp", "xcp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vctrl": "vctrl",
                                            "ibias": "ibias", "icp0": "0", "icp1": "vdd", "icp2": "0",
                                            "hold": "0", "vdd": "vdd", "vss": "0"}),
            "xlf vctrl 0 loop_filter",
            "vh hold 0 0.6\nrh hold vctrl 10",
            ".ic v(vctrl)=0.6 v(xlf.mid)=0.6",
            saved(["v(vdd)", "v(refin)", "v(refb)", "v(fb)", "v(upb)", "v(dn)"]),
            # the second edge with a 5 ps ceiling reads within 0.1 ps of the third with 2 ps
            ".control", "set noaskquit", "option method=trap", "tran 2p 4.4n 0 5p", "rusage trantime tranpoints",
            "let h = v(vdd)[0]/2", "let lo = v(vdd)[0]*0.2", "let hi = v(vdd)[0]*0.8"]
    deck += ["meas tran up_start trig v(refb) val=$&h rise=2 targ v(upb) val=$&h fall=2",
             "meas tran dn_start trig v(fb) val=$&h rise=2 targ v(dn) val=$&h rise=2",
             "meas tran up_width trig v(upb) val=$&h fall=2 targ v(upb) val=$&h rise=2",
             "meas tran dn_width trig v(dn) val=$&h rise=2 targ v(dn) val=$&h fall=2",
             "meas tran ref_rise trig v(refb) val=$&lo rise=2 targ v(refb) val=$&hi rise=2",
             "meas tran in_rise trig v(refin) val=$&lo rise=2 targ v(refin) val=$&hi rise=2",
             "echo pfd_up_delay = $&up_start", "echo pfd_dn_delay = $&dn_start",
             "echo pfd_up_width = $&up_width", "echo pfd_dn_width = $&dn_width", "echo ref_rise = $&ref_rise",
             "echo in_rise = $&in_rise",
             "quit", ".endc", ".end"]
    log = run(corner, "detector", "\n".join(deck) + "\n")
    values = echoed(log, ["pfd_up_delay", "pfd_dn_delay", "pfd_up_width", "pfd_dn_width", "ref_rise", "in_rise"])
    for name, value in values.items():
        if not 0 < value < period / 2:
            raise BenchError(f"{name} = {value:.4g} s lies outside half a reference period")
    return {"pfd_delay_s": (values["pfd_up_delay"] + values["pfd_dn_delay"]) / 2,
            "pfd_overlap_s": (values["pfd_up_width"] + values["pfd_dn_width"]) / 2,
            "reference_rise_s": values["ref_rise"], "reference_input_slew": 0.6 * corner.vdd / values["in_rise"]}


# comparator

def comparator_thresholds(corner):
    """The window thresholds as decided: vctrl ramps slowly past each, one decision a ref/4 cycle. Before the
    second ramp vctrl waits below it, so that the output starts low."""
    netlist = corner.netlist
    cycle = 4 / design.FREF
    span = CMP_CYCLES * cycle
    low, high = design.RECENTRE
    t0 = 4.5 * cycle + 1e-9
    switch = t0 + span
    # the plate and the threshold divider take more than six cycles at slow to settle after the 0.3 V step
    t1 = switch + CMP_WAIT * cycle
    ramp = [(0, low - CMP_RAMP_V), (t0, low - CMP_RAMP_V), (switch, low + CMP_RAMP_V),
            (switch + EDGE, high - 3 * CMP_RAMP_V), (t1, high - CMP_RAMP_V), (t1 + span, high + CMP_RAMP_V)]
    deck = ["comparator window thresholds", header(), "vvddh vddh 0 {vddh}\nvvdd vdd 0 {vdd}", regulator(netlist),
            "xriptat iptat 0 0 rppd w=1u l=230u b=0", "rload vdda 0 100",
            "* the controls change 1 ns after a rising clock edge, as the logic's outputs do",
            f"vclk clksrc 0 pulse(0 {{vdd}} {cycle / 2:.4g} 100p 100p {cycle / 2 - 100e-12:.4g} {cycle:.4g})",
            "rclk clksrc clk 50",
            f"vsel0 s0src 0 {pwl([(0, corner.vdd), (switch, corner.vdd), (switch + EDGE, 0)])}",
            f"vsel1 s1src 0 {pwl([(0, 0), (switch, 0), (switch + EDGE, corner.vdd)])}",
            "rsel0 s0src sel0 200\nrsel1 s1src sel1 200\nvsmp sample 0 0",
            f"vvc vcsrc 0 {pwl(ramp)}", "rvc vcsrc vctrl 100",
            "* the ripple capacitor alone, so that vctrl follows the ramp",
            "xc2 vctrl 0 cap_cmim w=30.7u l=30.7u",
            instance(netlist, "cmp", "xcmp", {"clk": "clk", "sample": "sample", "sel0": "sel0", "sel1": "sel1",
                                              "vctrl": "vctrl", "vdda": "vdda", "out": "out", "vdd": "vdd",
                                              "vss": "0"}),
            "xload outb out vdd 0 sg13g2_inv_1",
            saved(["v(vdd)", "v(vctrl)", "v(out)"]),
            ".control", "set noaskquit", "option method=trap", f"tran 20p {t1 + span:.4g} 0 50p",
            "rusage trantime tranpoints", "let h = v(vdd)[0]/2",
            f"meas tran t_low when v(out)=$&h rise=1 from={t0:.4g}",
            f"meas tran t_high when v(out)=$&h rise=1 from={t1:.4g}",
            f"meas tran low_at_first find v(out) at={t0:.4g}",
            f"meas tran low_at_start find v(out) at={t1:.4g}",
            "meas tran cmp_low find v(vctrl) at=$&t_low", "meas tran cmp_high find v(vctrl) at=$&t_high",
            "echo cmp_low = $&cmp_low", "echo cmp_high = $&cmp_high", "echo cmp_out_before = $&low_at_start",
            "echo cmp_out_first = $&low_at_first",
            "quit", ".endc", ".end"]
    log = run(corner, "comparator", "\n".join(deck) + "\n")
    values = echoed(log, ["cmp_low", "cmp_high", "cmp_out_before", "cmp_out_first"])
    if max(values["cmp_out_before"], values["cmp_out_first"]) > corner.vdd / 2:
        raise BenchError("the comparator's output is high at the start of a ramp, below its threshold")
    # the decision is made at the clock edge before the output moves, up to one ramp step earlier
    step = 2 * CMP_RAMP_V / CMP_CYCLES
    result = {"cmp_threshold_low_v": values["cmp_low"] - step / 2,
              "cmp_threshold_high_v": values["cmp_high"] - step / 2}
    for (name, value), nominal in zip(result.items(), design.RECENTRE):
        if abs(value - nominal) > CMP_RAMP_V - step:
            raise BenchError(f"{name} = {value:.4f} V lies at the end of the ramp")
    return result


def vctrl_side_load(corner):
    """Capacitance that the pump (switches off) and the idle comparator add on vctrl, with its wire."""
    _, body = top_body(corner, ("xbg", "xldo", "xcp", "xcmp"))
    deck = ["pump and comparator load on vctrl", header(), ".include bias_params.spice",
            "vvddh vddh 0 {vddh}\nvvdd vdd 0 {vdd}\nvvss vss 0 0",
            "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}",
            "vicp0 icp0 0 0\nvicp1 icp1 0 {vdd}\nvicp2 icp2 0 0\nvhold hold 0 0",
            "vcmp_sample cmp_sample 0 0\nvcmp_sel0 cmp_sel0 0 {vdd}\nvcmp_sel1 cmp_sel1 0 {vdd}\nvclk clk_ctrl 0 0",
            "xcmpload cmp_outb cmp_out vdd 0 sg13g2_inv_1",
            body,
            f"vset set 0 {design.HOLD_V}\nrset set vctrl 1e9\niac 0 vctrl dc 0 ac 1",
            ".options rshunt=1e9",
            ".control", "ac lin 1 5e6 5e6", "let c = imag(1/v(vctrl))/(2*pi*5e6)", "echo side_load_f = $&c",
            "quit", ".endc", ".end"]
    log = run(corner, "side_load", "\n".join(deck) + "\n")
    load = echoed(log, ["side_load_f"])["side_load_f"]
    if not 0 < load < 1e-12:
        raise BenchError(f"the pump and comparator load on vctrl reads {load * 1e15:.1f} fF")
    return load


# oscillator and divider, on the top level's own lines

def top_body(corner, keep=None):
    """The top level's instance and wire lines at top level, less the detector, filter and reference path, or
    only the instances kept and the wire loads on their nets."""
    ports, body = subcircuit(corner.netlist + "\n" + (ROOT / "circuits/nakar.spice").read_text(), "nakar")
    lines = [line for line in body if line.split() and not line.lstrip().startswith("*")]
    lines = [line for line in lines if line.split()[0].lower() not in TOP_DROPPED]
    if keep is not None:
        instances = [line for line in lines if line.split()[0].lower() in keep]
        nets = {word.lower() for line in instances for word in line.split()[1:] if "=" not in word}
        wires = [line for line in lines if line.split()[0].lower().startswith("xwire_")
                 and line.split()[1].lower() in nets]
        lines = instances + wires
    return ports, "\n".join(lines) + "\n"


def oscillator_deck(corner, title, segments, waves, keep=None, step=STEP):
    """One transient of the top level, or of the blocks kept, with stepped codes and control voltage."""
    ports, body = top_body(corner, keep)
    driven = {"band": 5, "cs": 5, "tsel": 2, "icp": 3}
    sources = []
    for prefix, count in driven.items():
        for bit in range(count):
            level = (lambda s, prefix=prefix, bit=bit: corner.vdd * ((s[prefix] >> bit) & 1))
            sources.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {stepped(segments, level)}")
            sources.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    sources.append(f"vpre tail_pre_src 0 {stepped(segments, lambda s: corner.vdd * s.get('pre', 0))}")
    sources.append("rpre tail_pre_src tail_pre 1k")
    sources.append("rgate_pre 0 gate_pre 1k")
    sources.append(f"vvctrl vctrl_src 0 {stepped(segments, lambda s: s['vctrl'])}")
    sources.append("rctrl vctrl_src vctrl 50")
    fixed = {"hold": 0, "pfd_en": 0, "rst_n": 0, "cmp_sample": 0, "cmp_sel0": 1, "cmp_sel1": 1, "clk_ctrl": 0,
             "ref": 0}
    handled = set(fixed) | {"vddh", "vdd", "vss", "clk_out_p", "clk_out_n", "cmp_out", "fb8"}
    handled |= {f"{prefix}{bit}" for prefix, count in driven.items() for bit in range(count)} | {"tail_pre", "gate_pre"}
    unknown = [port for port in ports if port not in handled]
    if unknown:
        raise BenchError(f"the top level has ports that the oscillator deck does not drive: {', '.join(unknown)}")
    for port, level in fixed.items():
        sources.append(f"v{port} {port} 0 {corner.vdd * level}")
    # a current kick into each divider's master latch at the start picks its phase
    for line in body.splitlines():
        words = line.split()
        if "cml_div2" in [w.lower() for w in words]:
            sources.append(f"ikick_{words[0]} {words[0]}.mp 0 pulse(0 100u 0 10p 10p 20p 1)")
    stop = segments[-1]["start"] + segments[-1]["length"]
    deck = [title, header(), ".include bias_params.spice",
            "vvddh vddh_pin 0 {vddh}\nrvddh vddh_pin vddh 0.1\nvvdd vdd 0 {vdd}\nvvss vss 0 0",
            *sources,
            "* pump switches held off, comparator idle, both on vctrl as in the loop",
            "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}",
            "* the buffered reference has lost its buffer, so its wire load is tied down",
            "rrefb refb 0 1k",
            *([] if keep is None or "xcp" in keep else
              ["* the pump's bias diode, as a load on the bandgap's current output",
               "rbias vdd ibias_load 20k\nrbias_sink ibias_load ibias 1k"]),
            "* serializer clock load and the logic's inputs",
            "cloadp clk_out_p load_bias 50f\ncloadn clk_out_n load_bias 50f",
            "rloadp clk_out_p load_bias 10k\nrloadn clk_out_n load_bias 10k\nvload load_bias 0 0.6",
            "xcmpload cmp_outb cmp_out vdd 0 sg13g2_inv_1\nxfb8load fb8b fb8 vdd 0 sg13g2_inv_1",
            body,
            ".ic v(xvco.xcore.basep)=1.71 v(xvco.xcore.basen)=1.69",
            "+ v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda)={bias_vdda}",
            "* a loose truncation tolerance holds the step at its maximum, so that the trapezoidal frequency error",
            "* is the known one that the bench takes out",
            ".options method=trap maxord=2 reltol=1e-4 rshunt=1e9 trtol=1000",
            saved(signal for signals in waves.values() for signal in signals),
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            ".control", "run", "rusage trantime tranpoints", "set wr_singlescale", "set wr_vecnames"]
    deck += [f"wrdata {name} " + " ".join(signals) for name, signals in waves.items()]
    deck += ["quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def saved(signals):
    """A .save line for the vectors that a deck writes or measures; the rest of the circuit is not stored."""
    return save_line(list(signals), "a block deck")


def stepped(segments, level):
    points = [(0.0, level(segments[0]))]
    for segment in segments:
        value = level(segment)
        if value != points[-1][1]:
            points.append((segment["start"], points[-1][1]))
            points.append((segment["start"] + EDGE, value))
    return pwl(points)


def place(segments, start=START):
    for segment in segments:
        segment["start"] = start
        start += segment["length"]
    return segments


def frequency(wave, segment):
    end = segment["start"] + segment["length"] - RECORD_MARGIN
    figures = measure("freq", wave, "v(tankp)-v(tankn)", "--from", end - segment["read"], "--to", end)
    return trapezoid_corrected(figures["freq_hz"])


def oscillator_bands(corner, icp):
    """Every band at the hold level, where the band search reads it, in Gray-code order so that one bank bit
    moves at a time."""
    segments = []
    for k in range(32):
        band = k ^ (k >> 1)
        settle = BIT_SETTLE[(band ^ segments[-1]["band"]).bit_length() - 1] if segments else BAND_SETTLE
        segments.append(dict(band=band, cs=TAIL_REFERENCE, tsel=3, icp=icp[band], vctrl=design.HOLD_V,
                             length=settle + READ, read=READ))
    place(segments)
    run(corner, "bands", oscillator_deck(corner, "NAKAR oscillator, every band at the hold level", segments,
                                         {"bands_wave.txt": ["v(tankp)", "v(tankn)"]}, OSC_BLOCKS))
    wave = corner.rundir / "bands_wave.txt"
    return {segment["band"]: frequency(wave, segment) for segment in segments}


def band_table(hold, curve):
    """Each band's curve from its frequency at the hold level and the lock band's curve, with 1/f^2 taken as the
    tank capacitance, so that the varactor adds the same capacitance at a control voltage in every band."""
    inverse = {v: f ** -2 for v, f in curve.items()}
    table = {"osc_vctrl_v": list(CURVE_VCTRL)}
    for band in range(32):
        base = hold[band] ** -2 - inverse[design.HOLD_V]
        table[f"osc_band_hz_{band}"] = [(base + inverse[v]) ** -0.5 for v in CURVE_VCTRL]
    return table


def divider_chain(corner, band, vctrl, icp):
    """The whole top level for one held segment: stage delays of the feedback divider and edge slews."""
    segments = place([dict(band=band, cs=TAIL_REFERENCE, tsel=3, icp=icp, vctrl=vctrl, length=CHAIN_SPAN,
                           read=CHAIN_SPAN - BAND_SETTLE)], CHAIN_START)
    waves = {"chain_wave.txt": ["v(tankp)", "v(tankn)", "v(div1p)", "v(div1n)", "v(div2p)", "v(div2n)",
                                "v(div3p)", "v(div3n)", "v(clk2g)", "v(fb)"]}
    run(corner, "chain", oscillator_deck(corner, "NAKAR oscillator and feedback divider, one band held",
                                         segments, waves, CHAIN_BLOCKS))
    segment = segments[0]
    return divider_delay(corner, corner.rundir / "chain_wave.txt", segment["start"] + BAND_SETTLE,
                         segment["start"] + segment["length"])


def last_before(times, limit):
    earlier = [t for t in times if t < limit]
    if not earlier:
        raise BenchError(f"no input edge before {limit:.6g} s")
    return earlier[-1]


def divider_delay(corner, wave, begin, end):
    """Sum of the stage delays, each from the nearest earlier input crossing of either sense."""
    carrier = design.RATIO * design.FREF

    def last(signals, threshold, target, period):
        found = []
        for signal in signals:
            figures = measure("edges", wave, signal, "--count", 2, "--threshold", threshold,
                              "--from", target - 1.5 * period)
            found += [figures["edge_1_s"], figures["edge_2_s"]]
        earlier = [t for t in found if t < target]
        if not earlier:
            raise BenchError(f"no crossing of {signals[0]} before {target:.6g} s")
        return max(earlier)

    def either(p, n):
        return [f"v({p})-v({n})", f"v({n})-v({p})"]

    half = corner.vdd / 2
    fb = measure("edges", wave, "v(fb)", "--count", 1, "--threshold", half, "--from", begin)["edge_1_s"]
    if fb > end:
        raise BenchError("no feedback edge in the read window")
    clk2g = last(["v(clk2g)"], half, fb, 8 / carrier)
    div3 = last(either("div3p", "div3n"), 0, clk2g, 8 / carrier)
    div2 = last(either("div2p", "div2n"), 0, div3, 4 / carrier)
    div1 = last(either("div1p", "div1n"), 0, div2, 2 / carrier)
    tank = last(either("tankp", "tankn"), 0, div1, 1 / carrier)
    # the converter's output edge and its input slope at the crossing, for its jitter
    low = measure("edges", wave, "v(clk2g)", "--count", 1, "--threshold", 0.2 * corner.vdd, "--from", begin)
    high = measure("edges", wave, "v(clk2g)", "--count", 1, "--threshold", 0.8 * corner.vdd,
                   "--from", low["edge_1_s"])
    rise = high["edge_1_s"] - low["edge_1_s"]
    below = measure("edges", wave, "v(div3p)-v(div3n)", "--count", 1, "--threshold", -SLOPE_SPAN,
                    "--from", begin)
    above = measure("edges", wave, "v(div3p)-v(div3n)", "--count", 1, "--threshold", SLOPE_SPAN,
                    "--from", below["edge_1_s"])
    climb = above["edge_1_s"] - below["edge_1_s"]
    if not (0 < rise < 0.5e-9 and 0 < climb < 0.25e-9):
        raise BenchError(f"clk2g rises in {rise * 1e12:.1f} ps and the divider's crossing takes {climb * 1e12:.1f} ps")
    return {"divider_delay_s": fb - tank, "converter_rise_s": rise, "converter_input_slew": 2 * SLOPE_SPAN / climb,
            "stage_delays_s": [div1 - tank, div2 - div1, div3 - div2, clk2g - div3, fb - clk2g]}


def print_stages(chain):
    print("# divider stages: " + ", ".join(f"{delay * 1e12:.1f}" for delay in chain["stage_delays_s"]) + " ps")


def tail_table(corner, band, icp):
    """In the lock band: its curve against vctrl, then f at I3 and I1 for a spread of trim codes at the hold
    level. The I1 to I2 step is read apart, settled (step_table)."""
    segments = []
    for k, vctrl in enumerate(CURVE_VCTRL):
        segments.append(dict(band=band, cs=TAIL_REFERENCE, tsel=3, icp=icp, vctrl=vctrl, name="curve", code=vctrl,
                             length=(BAND_SETTLE if k == 0 else VCTRL_SETTLE) + READ, read=READ))
    for code in TAIL_CODES:
        segments.append(dict(band=band, cs=code, tsel=3, icp=icp, vctrl=design.HOLD_V, name="i3", code=code,
                             length=BAND_SETTLE + TAIL_READ, read=TAIL_READ))
        # pre closes briefly, as the logic does after every tail change
        segments.append(dict(band=band, cs=code, tsel=1, icp=icp, vctrl=design.HOLD_V, name="i1", code=code, pre=1,
                             length=TAIL_PRECHARGE, read=0))
        segments.append(dict(band=band, cs=code, tsel=1, icp=icp, vctrl=design.HOLD_V, name="i1", code=code,
                             length=TAIL_SETTLE - TAIL_PRECHARGE + TAIL_READ, read=TAIL_READ))
    place(segments)
    run(corner, "tail", oscillator_deck(corner, f"NAKAR oscillator in band {band}: control curve, trim codes and "
                                        "tail settings", segments,
                                        {"tail_wave.txt": ["v(tankp)", "v(tankn)", "i(vvctrl)"]}, OSC_BLOCKS))
    wave = corner.rundir / "tail_wave.txt"
    found = {}
    loads = []
    for k, segment in enumerate(segments):
        if segment["read"]:
            found[(segment["name"], segment["code"])] = frequency(wave, segment)
        if segment["name"] == "curve" and k > 0:
            # charge into vctrl after the step, over the whole segment; the power figure is -V i
            step_v = segment["vctrl"] - segments[k - 1]["vctrl"]
            current = measure("power", wave, "--supply", "vctrl=1:i(vvctrl)", "--from", segment["start"],
                              "--to", segment["start"] + segment["length"] - RECORD_MARGIN)["power_vctrl_mw"]
            loads.append(current * 1e-3 * segment["length"] / step_v)
    curve = {v: found[("curve", v)] for v in CURVE_VCTRL}
    if any(curve[a] >= curve[b] for a, b in zip(CURVE_VCTRL, CURVE_VCTRL[1:])):
        raise BenchError(f"band {band}: frequency does not rise with vctrl "
                         f"({', '.join(f'{f / 1e9:.4f}' for f in curve.values())} GHz)")
    load = statistics.median(loads)
    if not 0 < load < 2e-12:
        raise BenchError(f"vctrl load of {load * 1e15:.1f} fF is not plausible")
    result = {"tail_band": band, "tail_vctrl_v": design.HOLD_V, "tail_reference_code": TAIL_REFERENCE,
              "tail_codes": list(TAIL_CODES)}
    for name in ("i1", "i3"):
        result[f"tail_{name}_hz"] = [found[(name, code)] for code in TAIL_CODES]
    return result, curve, load


def pair_segments(band, icp, codes, stepped):
    """The stepped or the held run of a pair: a shared start at I3 and then I1, the tail step, and after its
    settling one read for every code and control voltage, codes in zigzag so that one moves at a time."""
    tail = 2 if stepped else 1
    places = []
    for k, vctrl in enumerate(STEP_VCTRL):
        places += [(code, vctrl) for code in (codes if k % 2 == 0 else codes[::-1])]
    code, vctrl = places[0]
    segments = [dict(band=band, cs=code, tsel=3, icp=icp, vctrl=vctrl, name="start", length=PAIR_START, read=0),
                dict(band=band, cs=code, tsel=1, icp=icp, vctrl=vctrl, name="low", pre=1, length=TAIL_PRECHARGE,
                     read=0),
                dict(band=band, cs=code, tsel=1, icp=icp, vctrl=vctrl, name="shared",
                     length=PAIR_LOW - TAIL_PRECHARGE, read=0),
                dict(band=band, cs=code, tsel=tail, icp=icp, vctrl=vctrl, name="step", pre=1,
                     length=TAIL_PRECHARGE, read=0)]
    for k, (code, vctrl) in enumerate(places):
        settle = PAIR_SETTLE - TAIL_PRECHARGE if k == 0 else PAIR_CHANGE_SETTLE
        segments.append(dict(band=band, cs=code, tsel=tail, icp=icp, vctrl=vctrl, name="step_read", code=code,
                             length=settle + PAIR_READ, read=PAIR_READ))
    return place(segments, 0.0)


def pair_slope(waves, segment):
    # the window ends two periods early, so that the held run's last crossing has a stepped one after it
    end = segment["start"] + segment["length"] - 2 / (design.RATIO * design.FREF)
    figures = measure("slope", waves[True], waves[False], "v(tankp)-v(tankn)", "--from", end - segment["read"],
                      "--to", end)
    if figures["slips"]:
        raise BenchError(f"the stepped and held runs slip {figures['slips']:g} cycles against each other "
                         f"before {end:.4g} s")
    return figures


def step_codes(resonance, band, vctrl):
    """Trim codes two either side of node E's resonance code, for the step table."""
    centre = resonance["code"]
    print(f"# node E resonates at twice the carrier at C_S code {centre} (band {band}, {vctrl:.3f} V, I3), "
          f"Q {resonance['q']:.3g}, {resonance['ohm']:.3g} ohm")
    return sorted({min(max(centre + offset, 0), 31) for offset in (-STEP_SPREAD, STEP_SPREAD)})


def pair_run(corner, band, icp, codes, stepped):
    """The stepped or the held run of a step pair; returns its segments and waveform file."""
    name = "pair_stepped" if stepped else "pair_held"
    segments = pair_segments(band, icp, codes, stepped)
    run(corner, name, oscillator_deck(corner, f"NAKAR oscillator in band {band}, tail "
                                      f"{'stepped from I1 to I2' if stepped else 'held at I1'}, codes "
                                      f"{', '.join(map(str, codes))}", segments,
                                      {f"{name}_wave.txt": ["v(tankp)", "v(tankn)"]}, OSC_BLOCKS, PAIR_STEP))
    return segments, corner.rundir / f"{name}_wave.txt"


def step_table(codes, pairs):
    """f(I2) - f(I1) at the codes, at both ends of the control window, each the slope of the phase difference
    of the pair's two runs from one shared start after the tail step has settled. pairs holds each run's
    segments and waveform, stepped (True) and held (False)."""
    waves = {stepped: wave for stepped, (_, wave) in pairs.items()}
    segments = pairs[False][0]

    # before the step both runs are one, so any slope there is the reading's own error
    step_time = next(s for s in segments if s["name"] == "step")["start"]
    before = pair_slope(waves, dict(start=0.0, length=step_time, read=PAIR_START))["slope_hz"]
    print(f"# step pair before the step: {before / 1e3:+.3f} kHz apart")
    if abs(before) > PAIR_AGREEMENT:
        raise BenchError(f"the stepped and held runs differ by {before / 1e3:.3f} kHz before the step")

    table = {}
    drifts = []
    for segment in segments:
        if segment["name"] == "step_read":
            figures = pair_slope(waves, segment)
            table[(segment["code"], segment["vctrl"])] = figures["slope_hz"]
            drifts.append(figures["second_half_hz"] - figures["first_half_hz"])
    for level in STEP_VCTRL:
        print(f"# f(I2) - f(I1) at {level:.2f} V: " +
              ", ".join(f"code {code} {table[(code, level)] / 1e6:+.3f} MHz" for code in codes))
    print("# change of each step reading between the halves of its window: " +
          ", ".join(f"{d / 1e6:+.3f}" for d in drifts) + " MHz")
    result = {"tail_step_vctrl_v": list(STEP_VCTRL), "tail_step_codes": codes}
    for k, level in enumerate(STEP_VCTRL):
        result[f"tail_step_hz_{k}"] = [table[(code, level)] for code in codes]
    return result


# noise

def noise_deck(corner, bias, icp_code, vctrl, timing, chain):
    """Pump current noise with both switches on, and the edge noise of the reference buffer and the converter:
    noise referred to the input up to 0.35 over the output rise time (the converter's from the low edge of its
    pass band)."""
    netlist = corner.netlist
    buffer_band = 0.35 / timing["reference_rise_s"]
    converter_band = 0.35 / chain["converter_rise_s"]
    deck = ["pump, reference buffer and converter noise", header(), "vvddh vddh 0 {vddh}\nvvdd vdd 0 {vdd}",
            instance(netlist, "bandgap", "xbg", {"vddh": "vddh", "vbg": "vbg", "ibias": "ibias", "iptat": "iptat",
                                                 "vss": "0"}),
            "xriptat iptat 0 0 rppd w=1u l=230u b=0",
            "* the bandgap guided to its own operating point, without which the slow corner's op needs gmin stepping",
            f".nodeset v(xbg.core)={bias['bias_core']:.6g} v(vbg)={bias['bias_vbg']:.6g}"]
    for bit in range(3):
        deck.append(f"vicp{bit} icp{bit} 0 {corner.vdd * ((icp_code >> bit) & 1)}")
    deck += [pump_instance(netlist, "xcp", "vctrl", "ibias", (True, True), False),
             "* a large inductor holds the operating point and leaves the pump's noise current at the node",
             f"vhold held 0 {vctrl:.4f} ac 0", "lhold held vctrl 1e6", "iprobe 0 vctrl dc 0 ac 0",
             f"vin bufin 0 {corner.vdd / 2:.4f} ac 1",
             instance(netlist, "ref_buf", "xrbuf", {"in": "bufin", "out": "bufout", "vdd": "vdd", "vss": "0"}),
             "cbufload bufout 0 10f",
             "* the converter sits at its own switching point through its input coupling",
             instance(netlist, "cml2cmos", "xconv", {"inp": "convp", "inn": "convn", "out": "convout", "vdd": "vdd",
                                                     "vss": "0"}),
             "vconvp convp 0 1.9 ac 0\nvconvn convn 0 1.9\ncconvload convout 0 10f",
             ".control", "set noaskquit",
             "noise v(vctrl) vhold dec 10 1e4 1e8", "setplot noise1", "let k = 0",
             "while k < length(onoise_spectrum)", "let f = frequency[k]", "let n = onoise_spectrum[k]",
             "echo row noise $&f $&n", "let k = k + 1", "end", "destroy all",
             "alter iprobe acmag = 1", "ac dec 10 1e4 1e8", "let k = 0", "while k < length(v(vctrl))",
             "let f = real(frequency[k])", "let z = abs(v(vctrl)[k])", "echo row impedance $&f $&z",
             "let k = k + 1", "end", "destroy all", "alter iprobe acmag = 0",
             f"dc vin 0 {corner.vdd} 0.002", "let h = v(vdd)[0]/2", "meas dc vth when v(bufout)=$&h",
             "alter vin dc = $&vth", f"noise v(bufout) vin dec 20 1e3 {buffer_band:.4g}", "setplot noise2",
             "let n = inoise_total", "echo buffer_noise_v = $&n", "destroy all",
             "alter vconvp acmag = 1", f"ac dec 20 1e3 {converter_band:.4g}", "let g = abs(v(convout))",
             "let gmax = vecmax(g)", "let k = 0", "while g[k] < gmax/sqrt(2)", "let k = k + 1", "end",
             "let flow = real(frequency[k])", "echo converter_low_hz = $&flow", "set low = $&flow",
             "destroy all", f"noise v(convout) vconvp dec 20 $low {converter_band:.4g}", "setplot noise2",
             "let n = inoise_total", "echo converter_noise_v = $&n",
             "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def noise_figures(log, timing, chain):
    """The pump noise at the model's offsets, and each edge's input noise over its input slope at the crossing
    as jitter."""
    spectrum = rows(log, "noise")
    impedance = rows(log, "impedance")
    if len(spectrum) < 2 or [round(a[0]) for a in spectrum] != [round(b[0]) for b in impedance]:
        raise BenchError("the pump noise run printed no spectrum, or one that its impedance run does not match")
    values = echoed(log, ["buffer_noise_v", "converter_noise_v", "converter_low_hz"])
    current = [(n / z[1]) ** 2 for (f, n), z in zip(spectrum, impedance)]
    offsets = [row[0] for row in spectrum]
    pump = [current[min(range(len(offsets)), key=lambda k: abs(math.log(offsets[k] / f)))] for f in NOISE_OFFSETS]

    # rms edge jitter, sampled once a reference period, so white up to half the reference
    half_reference = design.FREF / 2
    reference_jitter = values["buffer_noise_v"] / timing["reference_input_slew"]
    # the converter's input coupling blocks low frequencies, so its input noise is taken over its pass band only
    divider_jitter = values["converter_noise_v"] / chain["converter_input_slew"]
    print(f"# edge jitter estimates: reference buffer {reference_jitter * 1e15:.1f} fs, "
          f"converter {divider_jitter * 1e15:.1f} fs rms")
    return {"noise_offset_hz": NOISE_OFFSETS, "pump_noise_a2_per_hz": pump,
            "reference_jitter_s2_per_hz": reference_jitter ** 2 / half_reference,
            "divider_jitter_s2_per_hz": divider_jitter ** 2 / half_reference}


def regulator_start(corner):
    log = ngspice(corner.rundir, "ldo_start.sp", "ldo_start")
    return echoed(log, ["ldo_start_us"])["ldo_start_us"] * 1e-6


def lock_band(hold):
    """The band just above the carrier at the hold level, which locks below it where the varactor's gain is
    highest."""
    target = design.RATIO * design.FREF
    above = [band for band in hold if hold[band] >= target]
    if not above:
        raise BenchError(f"no band reaches {target / 1e9:g} GHz at the hold level")
    return min(above, key=lambda band: hold[band])


def lock_vctrl(curve):
    target = design.RATIO * design.FREF
    points = sorted(curve.items())
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise BenchError(f"the lock band does not reach {target / 1e9:g} GHz inside the control window")


def write_parameters(path, corner, values, sources):
    lines = [f"# {corner.name}: {line}" for line in sources]
    for key, value in values.items():
        if isinstance(value, (list, tuple)):
            lines.append(f"{key} = " + " ".join(f"{v:.10g}" for v in value))
        else:
            lines.append(f"{key} = {value:.10g}" if isinstance(value, float) else f"{key} = {value}")
    path.write_text("\n".join(lines) + "\n")


def characterise(corner):
    """Block runs at the corner, written as the model's parameter file; returns its path."""
    icp = icp_table()
    if not (ROOT / "benches/ldo_start.sp").exists():
        raise BenchError("benches/ldo_start.sp is missing, so the regulator's start-up cannot be measured")
    corner.write_cells()
    bias = bias_point(corner)
    (corner.rundir / "bias_params.spice").write_text("".join(f".param {k}={v:.10g}\n" for k, v in bias.items()))

    temperature = re.search(r"^\.temp\s+(\S+)", corner.header, re.M)
    if not temperature:
        raise BenchError("the corner's header holds no .temp")
    values = {"ratio": design.RATIO, "temperature_k": float(temperature.group(1)) + 273.15}

    # two runs at a time, each queued behind the longest one that it does not need, and each with its own files
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        bands = pool.submit(oscillator_bands, corner, icp)
        timing = pool.submit(detector_timing, corner)
        pump = pool.submit(pump_currents, corner)
        filters = pool.submit(filter_values, corner)
        comparator = pool.submit(comparator_thresholds, corner)
        side_load = pool.submit(vctrl_side_load, corner)
        start = pool.submit(regulator_start, corner)

        timing = timing.result()
        values.update({k: timing[k] for k in ("pfd_delay_s", "pfd_overlap_s")})
        pump = pump.result()
        values.update({k: v for k, v in pump.items() if k != "hold_v"})
        values["icp_code"] = icp
        values.update(filters.result())

        hold = bands.result()
        band = lock_band(hold)
        tail, curve, load = pool.submit(tail_table, corner, band, icp[band]).result()
        vctrl = lock_vctrl(curve)
        values.update(band_table(hold, curve))
        values["vctrl_load_f"] = load + side_load.result()
        values.update(tail)

        # the chain runs beside node E's run, and the pump noise behind the chain
        resonance = pool.submit(node_e.node_e, corner, bias, band, vctrl, name="node_e")
        chain = pool.submit(divider_chain, corner, band, vctrl, icp[band])
        codes = step_codes(resonance.result(), band, vctrl)
        pairs = {stepped: pool.submit(pair_run, corner, band, icp[band], codes, stepped)
                 for stepped in (True, False)}
        chain = chain.result()
        noise = pool.submit(run, corner, "noise", noise_deck(corner, bias, icp[band], vctrl, timing, chain))

        values.update(step_table(codes, {stepped: pair.result() for stepped, pair in pairs.items()}))
        print_stages(chain)
        values["divider_delay_s"] = chain["divider_delay_s"]
        values.update(comparator.result())
        values["hold_v"] = pump["hold_v"]
        values["window_low_v"], values["window_high_v"] = design.WINDOW
        values.update(noise_figures(noise.result(), timing, chain))
        values["reference_source_dbc_per_hz"] = REFERENCE_SOURCE_DBC
        values["ldo_start_s"] = start.result()
    finally:
        pool.shutdown(cancel_futures=True)

    path = corner.rundir / "model.params"
    write_parameters(path, corner, values, [
        "written by benches/lib/characterise.py from the block runs in this folder (schematic)",
        "oscillator frequencies corrected for the trapezoidal rule at the fixed step",
        f"tail step table: phase slope of a stepped and a held run at {PAIR_STEP * 1e12:g} ps, not corrected for the "
        "step",
        f"reference source phase noise {REFERENCE_SOURCE_DBC} dBc/Hz, an assumed figure, not a run"])
    return path, band, vctrl


# the reference source is outside the IP; the architecture's jitter budget takes it as this figure
REFERENCE_SOURCE_DBC = -150.0


def model(mode, params, *options):
    """Runs nakar_model and returns its figures and return code."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing; run make model")
    result = subprocess.run([str(MODEL), mode, str(params), *map(str, options)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            print(line)
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"nakar_model {mode} printed an unparsed line: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures, result.returncode, result.stderr.strip()


def model_bench(corner):
    """The model bench: characterise, then the model's loop, cold-start and jitter figures."""
    params, band, vctrl = characterise(corner)
    print(f"# parameters in {params}")

    loop, code, error = model("loop", params)
    if code != 0:
        raise BenchError(f"nakar_model loop: {error}")
    for name in ("bandwidth_mhz", "phase_margin_deg", "peaking_db"):
        print(f"{name} = {loop[name]:.4g}")
    for name, value in loop.items():
        if name not in ("bandwidth_mhz", "phase_margin_deg", "peaking_db"):
            print(f"{name} = {value:.4g}")

    cold, code, error = model("cold", params, "--trace", corner.rundir / "cold_trace.txt")
    for name, value in cold.items():
        print(f"{name} = {value:.4g}")
    if code == 3:
        print(f"# cold_lock_us is not printed: {error}")
    elif code != 0:
        raise BenchError(f"nakar_model cold: {error}")

    jitter_figures(corner, params, cold)
    print_cost()


def jitter_figures(corner, params, cold):
    """The oscillator's phase noise at the band, trim code and control voltage that the model's cold start at
    the nominal reference ends on, then the loop's integrated jitter. Both are estimates."""
    if not {"cold_band_500", "cold_trim_500", "cold_vctrl_500_v", "cold_kvco_500_mhz_per_v"} <= set(cold):
        print("# jitter_rms_ps is not printed: the cold start at 500 MHz did not lock")
        return
    import phase_noise

    # two decks of this bench at a time; the module's semaphore is made at import, so it is replaced rather
    # than its worker count
    phase_noise.SLOTS = threading.BoundedSemaphore(2)
    phase_noise.SAVE_WRITTEN_ONLY = True
    band, code, vctrl = int(cold["cold_band_500"]), int(cold["cold_trim_500"]), cold["cold_vctrl_500_v"]
    bias = bias_point(corner)
    # the control gain comes from the model's curve, which agreed with two held runs within 2 % at tt
    kvco = cold["cold_kvco_500_mhz_per_v"] * 1e6
    result = phase_noise.phase_noise(corner, bias, band, code, vctrl, offsets=JITTER_OFFSETS, name="jitter",
                                     kvco_hz_per_v=kvco, held_in_kicked=True)
    sources = [name for name in result["sources"] if name != "total"]
    table = corner.rundir / "oscillator_phase_noise.txt"
    lines = [f"# band {band}, C_S code {code}, vctrl {vctrl:.4f} V: estimate from impulse sensitivity and .noise",
             "offset_hz " + " ".join(sources)]
    for k, offset in enumerate(result["offsets"]):
        lines.append(f"{offset:.6g} " + " ".join(f"{result['sources'][name][k]:.3f}" for name in sources))
    table.write_text("\n".join(lines) + "\n")
    print(f"# oscillator phase noise at {band}/{code}, {vctrl:.4f} V: " + ", ".join(
        f"{offset:.0e} Hz {total:.1f} dBc/Hz" for offset, total in zip(result["offsets"], result["sources"]["total"])))

    by_source = corner.rundir / "phase_noise_by_source.txt"
    jitter, code, error = model("jitter", params, "--phase-noise", table, "--table", by_source)
    if code != 0:
        raise BenchError(f"nakar_model jitter: {error}")
    rows = [line.split() for line in by_source.read_text().splitlines()]
    (corner.rundir / "phase_noise.csv").write_text("".join(",".join(row) + "\n" for row in rows))
    print("# jitter and phase noise are estimates from .noise and impulse sensitivity")
    for name, value in jitter.items():
        print(f"{name} = {value:.4g}")


# the phase-noise offsets that the jitter integral interpolates between, 10 kHz to 100 MHz
JITTER_OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8)
