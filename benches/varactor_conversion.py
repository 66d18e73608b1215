#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import ROOT, BenchError, Corner, bias_point, fail, ngspice, pwl, regulator_nodeset  # noqa: E402
from phase_noise import read_columns, subcircuit  # noqa: E402

CARRIER = 16e9
# differential coil inductance, so each side resonates with its capacitance against half of it
COIL = 0.4e-9
SIDE = 1 / ((2 * math.pi * CARRIER) ** 2 * COIL / 2)
SETTLE = 1.0e-9
CYCLES = 8
STEP = 0.5e-12
EDGE = 20e-12


def branch(core):
    """The varactor groups and their gate bias out of vco_core, as a subcircuit on colp, coln, vctrl, iptat
    and vdda, with a sense source in front of each coupling capacitor."""
    text = subcircuit(core, "vco_core").group(0)
    start = text.index("* varactors")
    stop = text.index("* gate bias precharge")
    lines = text[start:stop].splitlines()
    groups = []
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("xcv") and words[1] in ("colp", "coln") and words[-1] != "cparasitic":
            gate = words[2]
            suffix = re.fullmatch(r"gate(\w?)[pn]", gate).group(1)
            side = words[1][-1]
            name = f"vs{suffix or 'a'}{side}"
            body.append(f"{name} {words[1]} {words[1]}_{suffix or 'a'} 0")
            words[1] = f"{words[1]}_{suffix or 'a'}"
            line = " ".join(words)
            if side == "p":
                groups.append(suffix or "a")
        body.append(line)
    return groups, ".subckt varbranch colp coln vctrl iptat vdda vss\n" + "\n".join(body) + "\n.ends varbranch\n"


def with_shifts(core, shifts):
    """Moves a tap by a series source between its divider and filter, for a scan of the bias alone."""
    for suffix, volts in shifts.items():
        key = "" if suffix == "a" else suffix
        pattern = rf"(?im)^(\s*xrv{key}f\s+)gatediv{key}\b"
        core, count = re.subn(pattern, rf"\g<1>gatediv{key}_moved", core)
        if count != 1:
            raise BenchError(f"no filter resistor for group {suffix}")
        core = core.replace("* gate bias precharge",
                            f"vmove{suffix} gatediv{key}_moved gatediv{key} {volts}\n* gate bias precharge", 1)
    return core


def with_lengths(core, lengths):
    for device, length in lengths.items():
        core, count = re.subn(rf"(?im)^(\s*{device}\s[^;\n]*?\bl=)\S+", rf"\g<1>{length}", core)
        if count != 1:
            raise BenchError(f"vco_core has no single {device}")
    return core


def plan(vctrls, amplitudes):
    segments = []
    time = 0.0
    length = SETTLE + CYCLES / CARRIER
    for vctrl in vctrls:
        for amplitude in amplitudes:
            segments.append(dict(vctrl=vctrl, amplitude=amplitude, begin=time + SETTLE, stop=time + length))
            time += length
    return segments, time


def stepped(segments, key):
    points = [(0.0, segments[0][key])]
    for index, segment in enumerate(segments[1:], 1):
        start = segments[index - 1]["stop"]
        points += [(start, segments[index - 1][key]), (start + EDGE, segment[key])]
    return pwl(points)


def deck(corner, groups, segments, stop, nodeset):
    probes = " ".join(f"i(v.xb.vs{g}p)" for g in groups)
    gates = " ".join(f"v(xb.gate{'' if g == 'a' else g}p) v(xb.vgate{'' if g == 'a' else g})" for g in groups)
    return f"""varactor branch driven at the carrier

.include header.spice
.include cells.spice

vvddh vddh 0 {{vddh}}
vvdd vdd 0 {{vdd}}
xbg vddh vbg ibias iptat 0 bandgap
xldo vddh vbg vdda 0 ldo
rload vdda 0 100
rbias vdd ibias 20k
xb colp coln vctrl iptat vdda 0 varbranch

vamp amp 0 {stepped(segments, "amplitude")}
vctrl vctrl 0 {stepped(segments, "vctrl")}
bcolp colp 0 v=v(vdda)+v(amp)*sin({2 * math.pi * CARRIER}*time)
bcoln coln 0 v=v(vdda)-v(amp)*sin({2 * math.pi * CARRIER}*time)
{nodeset}

.options method=trap maxord=2 reltol=1e-5
.tran {STEP} {stop} 0 {STEP}

.control
run
set wr_singlescale
set wr_vecnames
wrdata branch_wave.txt v(colp) v(vdda) {probes} {gates}
quit
.endc
.end
"""


def fundamental(times, values, begin, stop):
    """Complex amplitude at the carrier over [begin, stop] by trapezoidal integration."""
    omega = 2 * math.pi * CARRIER
    total = 0j
    previous = None
    for t, v in zip(times, values):
        if t < begin or t > stop:
            continue
        term = v * cmath.exp(-1j * omega * t)
        if previous is not None:
            total += (previous[1] + term) / 2 * (t - previous[0])
        previous = (t, term)
    if previous is None:
        raise BenchError("no samples in a read window")
    return 2 * total / (stop - begin)


def effective(columns, segment, group):
    key = "" if group == "a" else group
    for name in ("time", "v(colp)", "v(vdda)", f"i(v.xb.vs{group}p)", f"v(xb.gate{key}p)"):
        if name not in columns:
            raise BenchError(f"the waveform has no {name}")
    times = columns["time"]
    drive = [a - b for a, b in zip(columns["v(colp)"], columns["v(vdda)"])]
    voltage = fundamental(times, drive, segment["begin"], segment["stop"])
    # the sense current flows out of the source into the branch
    current = fundamental(times, columns[f"i(v.xb.vs{group}p)"], segment["begin"], segment["stop"])
    gate = fundamental(times, columns[f"v(xb.gate{key}p)"], segment["begin"], segment["stop"])
    omega = 2 * math.pi * CARRIER
    return (current / voltage).imag / omega, (current / gate).imag / omega, (current / gate).real


def peak(columns, node, segment):
    values = [v for t, v in zip(columns["time"], columns[node]) if segment["begin"] <= t <= segment["stop"]]
    return max(values), sum(values) / len(values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--vctrl", type=float, nargs="+", default=[0.45, 0.6, 0.75])
    parser.add_argument("--amplitude", type=float, nargs="+", required=True,
                        help="tank side peak amplitudes, volts")
    parser.add_argument("--shift", nargs="*", default=[], help="group=volts, a = lowest group")
    parser.add_argument("--length", nargs="*", default=[], help="device=length")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--tag", default="run")
    args = parser.parse_args()

    corner = Corner(args.corner, "varactor_conversion")
    rundir = corner.rundir / args.tag
    rundir.mkdir(parents=True, exist_ok=True)
    header = corner.header
    if args.temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {args.temp:g}", header)
    (rundir / "header.spice").write_text(header)
    (rundir / ".spiceinit").write_text((corner.rundir / ".spiceinit").read_text())

    core = corner.netlist
    core = with_shifts(core, dict(item.split("=") for item in args.shift))
    core = with_lengths(core, dict(item.split("=") for item in args.length))
    groups, text = branch(core)
    cells = "".join((ROOT / f"circuits/{cell}.spice").read_text() + "\n" for cell in ("bandgap", "ldo"))
    (rundir / "cells.spice").write_text(cells + text)

    corner.rundir = rundir
    nodeset = regulator_nodeset(bias_point(corner))
    segments, stop = plan(args.vctrl, args.amplitude)
    (rundir / "branch.sp").write_text(deck(corner, groups, segments, stop, nodeset))
    ngspice(rundir, rundir / "branch.sp", "branch")
    columns = read_columns(rundir / "branch_wave.txt")

    print(f"# {args.corner}, {header.split(chr(10))[0]}, side capacitance {SIDE * 1e15:.1f} fF from the coil")
    for segment in segments:
        both = {g: effective(columns, segment, g) for g in groups}
        values = {g: both[g][0] for g in groups}
        segment["c"] = values
        taps = []
        for g in groups:
            key = "" if g == "a" else g
            top, mean = peak(columns, f"v(xb.gate{key}p)", segment)
            taps.append(f"{g} tap {mean:.3f} peak {top:.3f}")
        print(f"vctrl {segment['vctrl']:.3f} amp {segment['amplitude']:.3f} "
              + " ".join(f"{g} {values[g] * 1e15:.3f}" for g in groups)
              + f" total {sum(values.values()) * 1e15:.3f} fF; varactor alone "
              + " ".join(f"{g} {both[g][1] * 1e15:.2f}" for g in groups) + " fF "
              + " ".join(f"{g} {1 / both[g][2]:.0f}" for g in groups) + " ohm; " + ", ".join(taps))

    # shift for each amplitude step against the first amplitude, and the gain from neighbouring vctrl
    for vctrl in args.vctrl:
        rows = [s for s in segments if s["vctrl"] == vctrl]
        for row in rows[1:]:
            parts = {g: -CARRIER / 2 * (row["c"][g] - rows[0]["c"][g]) / SIDE for g in groups}
            print(f"shift vctrl {vctrl:.3f} amp {rows[0]['amplitude']:.3f} to {row['amplitude']:.3f}: "
                  + " ".join(f"{g} {parts[g] / 1e6:+.2f}" for g in groups)
                  + f" total {sum(parts.values()) / 1e6:+.2f} MHz")
    for amplitude in args.amplitude:
        rows = [s for s in segments if s["amplitude"] == amplitude]
        for a, b in zip(rows, rows[1:]):
            change = sum(b["c"].values()) - sum(a["c"].values())
            gain = -CARRIER / 2 * change / SIDE / (b["vctrl"] - a["vctrl"])
            print(f"gain amp {amplitude:.3f} vctrl {a['vctrl']:.3f} to {b['vctrl']:.3f}: {gain / 1e6:.0f} MHz/V")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
