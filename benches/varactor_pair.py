#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import bench  # noqa: E402
import phase_noise as pn  # noqa: E402
from bench import BenchError, Corner, bias_point, fail, measure  # noqa: E402
from varactor_conversion import with_lengths, with_shifts  # noqa: E402

TARGET = 16e9
START = 1.0e-9
LOW = 1.0e-9


def fixed(text, values):
    """Every varactor device of vco_core_trim replaced by a capacitor from its gate to vctrl, with a resistor
    in parallel for its loss when one is given (group=farads:ohms)."""
    def swap(match):
        name, gate = match.group(1), match.group(2)
        suffix = re.fullmatch(r"gate(\w?)[pn]", gate).group(1) or "a"
        capacitance, _, resistance = values[suffix].partition(":")
        line = f"c{name[1:]} {gate} vctrl {capacitance}"
        if resistance:
            line += f"\nr{name[1:]} {gate} vctrl {resistance}"
        return line
    text, count = re.subn(r"(?im)^\s*(xvar\w*)\s+vctrl\s+(gate\w*)\s+vctrl\s+vss\s+sg13_lv_nmos\b[^\n]*", swap, text)
    if count != 6:
        raise BenchError(f"{count} varactor devices found, 6 expected")
    return text


def pair_parser():
    """The corner and the operating point that every pair run is read at."""
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    return parser


def main():
    parser = pair_parser()
    parser.add_argument("--settle", type=float, default=6e-9)
    parser.add_argument("--window", type=float, default=2e-9)
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--fixed", nargs="*", default=None, help="group=farads, varactors replaced by capacitors")
    parser.add_argument("--shift", nargs="*", default=[])
    parser.add_argument("--length", nargs="*", default=[])
    parser.add_argument("--add", nargs="*", default=[], help="lines added to the oscillator core")
    parser.add_argument("--replace", nargs="*", default=[], help="old=>new, text replaced in the oscillator")
    parser.add_argument("--deck", default="varactor_pair.sp")
    parser.add_argument("--tag", default="pair")
    args = parser.parse_args()

    corner = Corner(args.corner, "varactor_pair")
    corner.rundir = corner.rundir / args.tag
    corner.rundir.mkdir(parents=True, exist_ok=True)
    (corner.rundir / "header.spice").write_text(corner.header)
    corner.netlist = with_lengths(with_shifts(corner.netlist, dict(i.split("=") for i in args.shift)),
                                  dict(i.split("=") for i in args.length))
    (corner.rundir / ".spiceinit").write_text((corner.rundir.parent / ".spiceinit").read_text())
    corner.write_cells()
    bias = bias_point(corner)
    oscillator = pn.Oscillator(corner)
    if args.fixed is not None:
        oscillator.text = fixed(oscillator.text, dict(i.split("=") for i in args.fixed))
    for item in args.replace:
        old, new = item.split("=>")
        if oscillator.text.count(old) != 1:
            raise BenchError(f"{old!r} is not found exactly once")
        oscillator.text = oscillator.text.replace(old, new)
    if args.add:
        oscillator.text = oscillator.text.replace(".ends vco_core_trim", "\n".join(args.add) + "\n.ends vco_core_trim", 1)
    pn.ngspice = lambda rundir, deck, tag: bench.ngspice(rundir, args.deck, tag)

    waves = {}
    segment = None
    for name, tail in (("stepped", "I2"), ("held", "I1")):
        plan = pn.Plan()
        plan.hold(START, 0.0, args.band, args.code, "I3", args.vctrl)
        plan.hold(LOW, 0.0, args.band, args.code, "I1", args.vctrl)
        segment = plan.hold(args.settle + args.window, args.settle, args.band, args.code, tail, args.vctrl)
        waves[name] = pn.transient(oscillator, bias, plan, args.step, f"{args.tag}_{name}")
    figures = measure("slope", waves["stepped"], waves["held"], "v(tankp)-v(tankn)",
                      "--from", segment["begin"], "--to", segment["stop"] - 2 / TARGET)
    print(f"# {args.corner} band {args.band} code {args.code} vctrl {args.vctrl} step {args.step:g} "
          f"settle {args.settle:g} fixed {args.fixed}")
    print(f"difference {figures['slope_hz'] / 1e6:+.3f} MHz, halves {figures['first_half_hz'] / 1e6:+.3f} "
          f"{figures['second_half_hz'] / 1e6:+.3f}, held {figures['held_hz'] / 1e6:.3f} MHz, slips {figures['slips']:g}")
    for name, wave in waves.items():
        nodes = ["v(tankp)", "v(xvco.xcore.gatep)", "v(xvco.xcore.gatebp)", "v(xvco.xcore.gatecp)"]
        extremes = measure("extremes", wave, *nodes, "--from", segment["begin"], "--to", segment["stop"])
        print(name, " ".join(f"{k} {v:.4f}" for k, v in extremes.items()))
    print(f"transient_s {bench.COST['seconds']:.0f} points {bench.COST['steps']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
