#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from bench import BenchError, Corner, bias_point, fail, measure, ngspice, print_cost, pwl, write_params  # noqa: E402
from devices import difference, flatten, terminal_pairs, KIT_DEVICES, NPN_VCE_MAX  # noqa: E402

WINDOW = (0.35, 0.85)
MID = 0.6
CS_MID = 16
START = 2.5e-9
SEGMENT = 0.9e-9
SETTLE = 0.3e-9
# an off bank switch recharges to its 0.6 V bias through 21 kohm, so a new band needs longer
BAND_SETTLE = 2.0e-9
TAIL_SEGMENT = 2.0e-9
TAIL_SETTLE = 1.2e-9
EDGE = 20e-12
TSEL = {"I1": 1, "I2": 2, "I3": 3}


def segments():
    """Code, control and tail settings in order, with their lengths."""
    plan = []
    for band in range(32):
        plan.append(dict(kind="band", band=band, cs=CS_MID, tsel=3, vctrl=WINDOW[0],
                         length=SEGMENT - SETTLE + BAND_SETTLE, settle=BAND_SETTLE))
        plan.append(dict(kind="band", band=band, cs=CS_MID, tsel=3, vctrl=WINDOW[1], length=SEGMENT, settle=SETTLE))
    for cs in (0, 31, CS_MID):
        plan.append(dict(kind="cs", band=16, cs=cs, tsel=3, vctrl=MID,
                         length=SEGMENT - SETTLE + BAND_SETTLE, settle=BAND_SETTLE))
    for name in ("I1", "I2", "I3"):
        plan.append(dict(kind="tail", name=name, band=16, cs=CS_MID, tsel=TSEL[name], vctrl=MID,
                         length=TAIL_SEGMENT, settle=TAIL_SETTLE))
    start = START
    for segment in plan:
        segment["start"] = start
        start += segment["length"]
    return plan, start


def stepped(plan, level):
    """Piecewise-linear source that holds level(segment) through each segment."""
    points = [(0.0, level(plan[0]))]
    for segment in plan:
        value = level(segment)
        if value != points[-1][1]:
            points.append((segment["start"], points[-1][1]))
            points.append((segment["start"] + EDGE, value))
    return pwl(points)


def sources(plan, vdd):
    lines = []
    for bit in range(5):
        lines.append(f"vb{bit} b{bit} 0 " + stepped(plan, lambda s, bit=bit: vdd * ((s["band"] >> bit) & 1)))
        lines.append(f"vc{bit} c{bit} 0 " + stepped(plan, lambda s, bit=bit: vdd * ((s["cs"] >> bit) & 1)))
    for bit in range(2):
        lines.append(f"vt{bit} t{bit} 0 " + stepped(plan, lambda s, bit=bit: vdd * ((s["tsel"] >> bit) & 1)))
    lines.append("vctrl vctrl_src 0 " + stepped(plan, lambda s: s["vctrl"]))
    return "\n".join(lines) + "\n"


def oscillator_devices(corner):
    deck = (Path(__file__).resolve().parent / "osc.sp").read_text()
    tops = [line for line in deck.splitlines() if re.match(r"x(vco|buf)\s", line)]
    return flatten(corner.netlist + "\n" + (Path(__file__).resolve().parents[1] / "circuits/vco.spice").read_text(),
                   tops)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="standalone corner when signoff gives none")
    args = parser.parse_args()
    corner = Corner(args.corner, "osc")
    corner.write_cells()
    plan, stop = segments()

    try:
        devices = oscillator_devices(corner)
        if not devices:
            raise BenchError("no kit device found in vco and vco_buf")
        pairs = list(terminal_pairs(devices))
        npn_ce = [(name, nodes[0], nodes[2]) for name, model, nodes in devices if model == "npn13g2"]
        nets = sorted({n for _, _, a, b, _ in pairs for n in (a, b) if n != "0"}
                      | {n for _, c, e in npn_ce for n in (c, e) if n != "0"}
                      | {"tankp", "tankn", "vctrl"})
        (corner.rundir / "osc_sources.spice").write_text(sources(plan, corner.vdd))
        write_params(corner.rundir, "osc_params.spice", {**bias_point(corner), "tstop": stop})
        (corner.rundir / "osc_control.spice").write_text(
            ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
            "rusage trantime tranpoints\nwrdata osc_tank.txt v(tankp) v(tankn) v(vctrl) v(bufp) v(bufn)\n"
            "wrdata osc_nets.txt " + " ".join(f"v({n})" for n in nets) + "\nquit\n.endc\n")
        ngspice(corner.rundir, "osc.sp", "osc")
        wave = corner.rundir / "osc_tank.txt"
        nets_wave = corner.rundir / "osc_nets.txt"

        # frequency and amplitude of each segment
        for segment in plan:
            begin = segment["start"] + segment["settle"]
            end = segment["start"] + segment["length"]
            figures = measure("freq", wave, "v(tankp)-v(tankn)", "--from", begin, "--to", end)
            segment["freq"] = figures["freq_hz"]
            segment["spread"] = figures["period_spread_s"]
            half = (begin + end) / 2
            first = measure("extremes", wave, "v(tankp)-v(tankn)", "--from", begin, "--to", half)
            last = measure("extremes", wave, "v(tankp)-v(tankn)", "--from", half, "--to", end)
            segment["amplitude"] = (last["max_1"] - last["min_1"]) / 2
            if segment["kind"] == "tail":
                buffer = measure("extremes", wave, "v(bufp)-v(bufn)", "--from", half, "--to", end)
                segment["buffer"] = (buffer["max_1"] - buffer["min_1"]) / 4
            segment["amplitude_change"] = abs((last["max_1"] - last["min_1"]) / (first["max_1"] - first["min_1"]) - 1)

        bands = [s for s in plan if s["kind"] == "band"]
        low = {s["band"]: s["freq"] for s in bands if s["vctrl"] == WINDOW[0]}
        high = {s["band"]: s["freq"] for s in bands if s["vctrl"] == WINDOW[1]}
        with open(corner.rundir / "osc_bands.csv", "w") as table:
            table.write("band,f_low_hz,f_high_hz\n")
            for band in range(32):
                table.write(f"{band},{low[band]:.6e},{high[band]:.6e}\n")
        for band in range(32):
            if high[band] <= low[band]:
                raise BenchError(f"band {band}: frequency does not rise with vctrl "
                                 f"({low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz)")
            print(f"# band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz")

        # adjacent bands: a higher code sits lower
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
        kvco = [(high[b] - low[b]) / (WINDOW[1] - WINDOW[0]) for b in range(32)]
        print(f"kvco_min_mhz_per_v = {min(kvco) / 1e6:.4g}")
        print(f"kvco_max_mhz_per_v = {max(kvco) / 1e6:.4g}")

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
        steady = [s for s in plan if s["kind"] != "tail"]
        print(f"envelope_change_max_pct = {100 * max(s['amplitude_change'] for s in steady):.4g}")
        # the tail settings change the bias, so their envelope is still moving after the settle time
        for name in ("I1", "I2", "I3"):
            print(f"envelope_change_{name.lower()}_pct = {100 * tail[name]['amplitude_change']:.4g}")

        # every device over the whole run
        signals = []
        for name, pair, a, b, limit in pairs:
            signals.append((name, pair, difference(a, b) if a != "0" else difference(b, a), limit))
        worst = None
        figures = measure("extremes", nets_wave, *[s for _, _, s, _ in signals], "--from", START)
        for k, (name, pair, signal, limit) in enumerate(signals, 1):
            peak = max(figures[f"max_{k}"], -figures[f"min_{k}"])
            margin = limit - peak
            if worst is None or margin < worst[0]:
                worst = (margin, name, pair, peak, limit)
        print(f"# tightest device: {worst[1]} {worst[2]} reaches {worst[3]:.3f} V of {worst[4]} V")
        print(f"soa_margin_v = {worst[0]:.4g}")
        figures = measure("extremes", nets_wave, *[difference(c, e) if e != "0" else f"v({c})"
                                                   for _, c, e in npn_ce], "--from", START)
        vce = max(figures[f"max_{k}"] for k in range(1, len(npn_ce) + 1))
        print(f"npn_vce_max_v = {vce:.4g}")
        print(f"# npn13G2 vce_max is {NPN_VCE_MAX} V; devices above it need a base driven from a low impedance")
        print(f"# {len(devices)} devices of {len({m for _, m, _ in devices})} kinds checked: "
              + ", ".join(sorted({m for _, m, _ in devices} & set(KIT_DEVICES))))
        print_cost()
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
