#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from varactor_pair import pair_parser  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
READ_BEGIN = 8e-9
READ_END = 10e-9
SHEET = 513.0  # rppd at 0.5 um, ohms a micron with the ends


def compensator(width, fingers, coupling, top, bottom, replica):
    """A fourth varactor group on a scratch copy of the core, its channel driven from a level that falls with
    the tail setting. The level is quiet behind 2 Mohm and 100 pF at I3 and switched straight to the group
    whenever tsel is not 11."""
    leg = replica * 40.0
    return f"""
* tail-step compensator (exploratory copy, not in circuits/vco_core.spice)
xcdp colp gatedp cap_cmim w={coupling}u l={coupling}u
xcdn coln gatedn cap_cmim w={coupling}u l={coupling}u
xvardp compch gatedp compch vss sg13_lv_nmos w={width}u l=0.25u ng={fingers} rfmode=1
xvardn compch gatedn compch vss sg13_lv_nmos w={width}u l=0.25u ng={fingers} rfmode=1
xrvdp gatedp vgateb vss rppd w=0.5u l=19.5u
xrvdn gatedn vgateb vss rppd w=0.5u l=19.5u
xcdch compch vss cap_cmim w=11.5u l=11.5u

* level from a divider less a replica of the tail legs
xrltop vdda complevel vss rppd w=0.5u l={top}u
xrlbot complevel vss vss rppd w=0.5u l={bottom}u
xmrlow complevel tailgate rlowleg vss sg13_hv_nmos w={leg:g}u l=0.9u ng=1 m=8
xdrlow rlowleg rlowsource vss rppd w=0.5u l={39.2 / leg:.4g}u m=8
xsrlow0 rlowsource tsel0 vss vss sg13_lv_nmos w={0.2 * leg:g}u l=0.13u m=8
xsrlow1 rlowsource tsel1 vss vss sg13_lv_nmos w={0.2 * leg:g}u l=0.13u m=8
xmrhigh complevel tailgate rhighleg vss sg13_hv_nmos w={leg:g}u l=0.9u ng=1 m=6
xdrhigh rhighleg rhighsource vss rppd w=0.5u l={39.2 / leg:.4g}u m=6
xsrhigh rhighsource tsel1 vss vss sg13_lv_nmos w={0.2 * leg:g}u l=0.13u m=6
xmrrest complevel tailgate rrestleg vss sg13_hv_nmos w={leg:g}u l=0.9u ng=1 m=2
xdrrest rrestleg rrestsource vss rppd w=0.5u l={39.2 / leg:.4g}u m=2
xsrrest0 rrestsource tsel0 rrestmid vss sg13_lv_nmos w={0.4 * leg:g}u l=0.13u m=2
xsrrest1 rrestmid tsel1 vss vss sg13_lv_nmos w={0.4 * leg:g}u l=0.13u m=2

* level filter
xrlf complevel compfilt vss rhigh w=0.5u l=676u
xclf compfilt vss cap_cmim w=256u l=256u

* trim decode, high unless tsel is 11
xtnp0 comptrim tsel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtnp1 comptrim tsel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtnn0 comptrim tsel0 tnmid vss sg13_lv_nmos w=1u l=0.13u
xtnn1 tnmid tsel1 vss vss sg13_lv_nmos w=1u l=0.13u
xtip comphold comptrim vdd vdd sg13_lv_pmos w=1u l=0.13u
xtin comphold comptrim vss vss sg13_lv_nmos w=0.5u l=0.13u

* level select, its wells on the level because both switches pass about 0.6 v
xstn compch comptrim complevel vss sg13_lv_nmos w=10u l=0.13u
xstp compch comphold complevel complevel sg13_lv_pmos w=10u l=0.13u
xshn compch comphold compfilt vss sg13_lv_nmos w=10u l=0.13u
xshp compch comptrim compfilt compfilt sg13_lv_pmos w=10u l=0.13u
"""


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def held_at_i3(args, lines):
    sys.path.insert(0, str(ROOT / "benches/lib"))
    import bench
    import phase_noise as pn
    from bench import Corner, bias_point

    corner = Corner(args.corner, "varactor_pair")
    corner.rundir = corner.rundir / args.tag
    corner.rundir.mkdir(parents=True, exist_ok=True)
    (corner.rundir / "header.spice").write_text(corner.header)
    (corner.rundir / ".spiceinit").write_text((corner.rundir.parent / ".spiceinit").read_text())
    (corner.rundir / "tail_comp.spice").write_text(lines)
    corner.write_cells()
    bias = bias_point(corner)
    oscillator = pn.Oscillator(corner)
    oscillator.text = oscillator.text.replace(".ends vco_core_trim", lines + "\n.ends vco_core_trim", 1)
    deck = "varactor_pair.sp" if not lines else "tail_comp_explore.sp"
    pn.ngspice = lambda rundir, _deck, tag: bench.ngspice(rundir, deck, tag)

    plan = pn.Plan()
    plan.hold(args.hold, 0.0, args.band, args.code, "I3", args.vctrl)
    wave_file = pn.transient(oscillator, bias, plan, 1e-12, f"{args.tag}_i3")
    begin = args.hold / 2
    carrier = pn.frequency(wave_file, begin, args.hold - 2 / 16e9)
    wave = columns(wave_file)
    read = wave["time"] >= begin
    print(f"# {args.corner} band {args.band} code {args.code} vctrl {args.vctrl} held at I3 for {args.hold:g} s, "
          f"read from {begin:g} s, {'no compensator' if not lines else 'compensator'}")
    print(f"carrier {carrier / 1e6:.3f} MHz tank side {np.ptp(wave['v(tankp)'][read]) / 2:.4f}")
    for name in ("v(xvco.xcore.gatep)", "v(xvco.xcore.gatebp)", "v(xvco.xcore.gatecp)"):
        print(f"{name} {wave[name][read].min():.4f} to {wave[name][read].max():.4f} "
              f"whole run peak {wave[name].max():.4f}")
    if lines:
        gate = np.maximum(wave["v(xvco.xcore.gatedp)"], wave["v(xvco.xcore.gatedn)"])
        low = np.minimum(wave["v(xvco.xcore.gatedp)"], wave["v(xvco.xcore.gatedn)"])
        channel = wave["v(xvco.xcore.compch)"]
        print(f"compensator gate {low[read].min():.4f} to {gate[read].max():.4f} whole run peak {gate.max():.4f} "
              f"gate to channel {np.max(gate - channel):.4f} {np.min(low - channel):.4f} "
              f"channel {channel[read].mean():.4f}")
    print(f"transient_s {bench.COST['seconds']:.0f} points {bench.COST['steps']}")


def main():
    parser = pair_parser()
    parser.add_argument("--width", type=float, default=4.0, help="varactor width (um), one finger a micron")
    parser.add_argument("--coupling", type=float, default=2.95, help="coupling capacitor side (um)")
    parser.add_argument("--top", type=float, default=18.07, help="upper divider length (um)")
    parser.add_argument("--bottom", type=float, default=9.53, help="lower divider length (um)")
    parser.add_argument("--replica", type=float, default=1 / 40, help="replica leg over a tail leg")
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--fixed-side", type=float, default=None, help="xcfix side (um), 4.42 in the core")
    parser.add_argument("--hold", type=float, default=None, help="one run held at I3 for this long (s)")
    parser.add_argument("--bare", action="store_true", help="the held run without the compensator")
    parser.add_argument("--tag", required=True)
    args = parser.parse_args()

    lines = compensator(args.width, max(int(round(args.width)), 1), args.coupling, args.top, args.bottom,
                        args.replica)
    if args.hold is not None:
        held_at_i3(args, "" if args.bare else lines)
        return
    rundir = ROOT / "build" / "varactor_pair" / args.corner / args.tag
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "tail_comp.spice").write_text(lines)
    command = [sys.executable, str(ROOT / "benches/varactor_pair.py"), args.corner, "--band", str(args.band),
               "--code", str(args.code), "--vctrl", str(args.vctrl), "--step", str(args.step),
               "--deck", "tail_comp_explore.sp", "--tag", args.tag,
               "--add", *[line for line in lines.splitlines() if line.strip()]]
    if args.fixed_side is not None:
        command += ["--replace", f"xcfix colp coln cap_cmim w=4.42u l=4.42u=>"
                    f"xcfix colp coln cap_cmim w={args.fixed_side}u l={args.fixed_side}u"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        sys.exit(result.returncode)

    print(f"# compensator width {args.width} coupling {args.coupling} top {args.top} bottom {args.bottom} "
          f"replica {args.replica:g} xcfix side {args.fixed_side or 4.42} "
          f"divider {SHEET * args.top:.0f}/{SHEET * args.bottom:.0f} ohm")
    for name in ("stepped", "held"):
        wave = columns(rundir / f"{args.tag}_{name}" / "trim_wave.txt")
        time = wave["time"]
        read = (time >= READ_BEGIN) & (time <= READ_END)
        gate = np.maximum(wave["v(xvco.xcore.gatedp)"], wave["v(xvco.xcore.gatedn)"])
        low = np.minimum(wave["v(xvco.xcore.gatedp)"], wave["v(xvco.xcore.gatedn)"])
        channel = wave["v(xvco.xcore.compch)"]
        level = wave["v(xvco.xcore.complevel)"]
        print(f"{name} read: channel {channel[read].mean():.4f} level {level[read].mean():.4f} "
              f"filter {wave['v(xvco.xcore.compfilt)'][read].mean():.4f} gate {low[read].min():.4f} to "
              f"{gate[read].max():.4f} tank side {np.ptp(wave['v(tankp)'][read]) / 2:.4f}")
        print(f"{name} whole run: gate peak {gate.max():.4f} gate to channel {np.max(gate - channel):.4f} "
              f"{np.min(low - channel):.4f} channel at 0.9 ns {np.interp(0.9e-9, time, channel):.4f}")


if __name__ == "__main__":
    main()
