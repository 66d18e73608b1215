# NAKAR

NAKAR is a 16 GHz transmit-clock PLL for a 32 Gb/s half-rate serializer on IHP SG13G2, delivered as hard IP with its own supply regulator. It is an integer-N charge-pump loop around an npn13G2 cross-coupled LC oscillator with a switched-capacitor band bank and a Hegazi-Abidi tail filter. Its tail inductor (30.9 pH, with 1.2 pF at the tail node) resonates with the emitter node's capacitance near twice the carrier, and a 5-bit C_S bank of 83 fF units at that node is trimmed at start-up. A 500 MHz reference (487.5 to 512.5 MHz) is multiplied by 32 to 15.6 to 16.4 GHz.

```
 ref ──► ref_buf ──► pfd ──► cp ──► loop_filter ──vctrl──► vco ──► vco_buf ──┬──► out_buf ──► clk_out_p/n (50 fF a side)
          │           ▲      ▲icp[2:0]     band[4:0]▲ ▲cs[4:0] ▲tsel[1:0]    │
          │           │      ▲hold tail_pre,gate_pre▲ ▲iptat                 │
          ▼           └── tspc_div4 ◄── cml2cmos ◄── cml_div2 x3 ◄───────────┘
       ref_div4                      └──► tspc_div8 ──fb8──► nakar_ctrl (SystemVerilog, ref/4)
          └──────────── clk_ctrl (ref/4) ────────────────►   ▲ cmp_out ◄── cmp ◄── vctrl
 vddh 3.3 V ──► bandgap ──► ldo ──► vdda 2.5 V (vco, vco_buf, cml_div2, out_buf)
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, one block a file, built from the kit's devices. `circuits/vco.spice` and `circuits/nakar.spice` are the two parents. The control logic nakar_ctrl in `rtl/` runs the start-up sequence, band search, re-centring, tail trim, lock detection and a serial register port, and drives the codes and controls of the top level (icp, hold, tail_pre, gate_pre, pfd_en and the comparator's sample and mode). The C++20 loop model in `model/loop` simulates the whole loop around the Verilated logic from block runs at each corner, and gives bandwidth, phase margin, cold start and the jitter estimate. The oscillator core is not drawn yet, so nothing is extracted.

## Results

Every figure comes from ngspice 45 on the schematics (kit junction areas and estimated wire loads, nothing extracted) or from the C++ loop model fed by them, as the run column says. All are from the sign-off run in a fresh clone of commit 837a8e0 (`.ci/run` with an empty HOME on 8 cores, read from `build/signoff/nakar/report.json`, `build/signoff/nakar/spec/values.csv` and the benches' logs), which ended `SIGNOFF OPEN`. A dash marks a row held at tt alone. Jitter and phase noise are estimates from simulated impulse sensitivity and .noise.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 15.6 | 14.72 | 14.055 | 15.456 | osc bench, schematic |
| range_high (GHz) | at least 16.4 | 18.485 | 17.796 | 19.175 | osc bench, schematic |
| band_overlap (% of the local step) | at least 30 | 190.7 | 148.1 | 214.4 | osc bench, schematic |
| osc_device_limits (V of margin) | at least 0 (project row) | 0.1937 | 0.2518 | 0.1415 | osc bench, schematic |
| trim_divide_ratio | exactly 32 (project row) | 32 | 32 | 32 | osc bench, schematic |
| temperature_hold (V of margin) | at least 0 | 0.1377 | 0.1074 | 0.1967 | drift bench, schematic |
| trim_rule (dB) | at most 1.0 | **no value** | **no value** | **no value** | osc_trim bench, schematic, estimate |
| node_q at the resonance code | at least 4 (project row) | **6.369, no value** | **5.397, no value** | **7.242, no value** | osc_trim bench, schematic (the bench fails at fast, so no corner is judged) |
| ref_spur (dBc) | at most -40 | -57.94 | -57.47 | -57.2 | pump bench, schematic with phase-domain oscillator |
| static_phase_error, worst of 12 samples (ps) | at most 25 | 12.12 | **fails with tspc_div8's load on fb at the lock band's pump code (22.85 at the top band's code without that load)** | 10.37 | pump bench, schematic with phase-domain oscillator |
| pump_settled (ps) | at most 3 (project row) | 0.1561 | 0.2362 | 0.4096 | pump bench, schematic with phase-domain oscillator |
| jitter, jitter_stretch (ps rms) | at most 1.5, at most 1.0 (stretch) | 0.3325 | 0.4698 | 0.3195 | model bench, model, estimate |
| ripple_jitter (ps) | at most 1.0 | **not built** | **not built** | **not built** | none |
| calibration (references that fail) | 0 (project row) | **3** | **3** | **3** | model bench, model |
| cold_start (us) | at most 40 | **no value** | **no value** | **no value** | model bench, model (no figure where calibration fails) |
| bandwidth (MHz) | 4.5 to 5.5 | 4.825 | - | - | model bench, model |
| phase_margin (deg) | at least 60 | 61.69 | - | - | model bench, model |
| peaking (dB) | at most 2 (stretch) | 1.376 | 1.012 | 1.232 | model bench, model |
| lock_settle, lock_tt_settle (ps) | at most 25 | 16.45 | 21.6 | 12.11 | loop bench settling run, schematic with phase-domain oscillator |
| lock_count, lock_tt_count | exactly 32 | 32 | 32 | 32 | loop bench ten-cycle run, schematic |
| lock_correction, lock_tt_correction | 0.5 to 2 | 1.102 | 0.9746 | 1.297 | loop bench ten-cycle run, schematic |
| lock_gain, lock_tt_gain | 0.5 to 2 (project rows) | 1.086 | 1.16 | 1.156 | loop bench ten-cycle run and probe, schematic |
| model_agreement (% of the step) | at most 20 | 5.996 | 5.326 | 5.553 | loop bench, model against schematic |
| power (mW) | at most 120 | 101.6 | - | - | loop bench ten-cycle run, schematic |
| logic_bench, logic_cases, logic_reset | 0 failed, at least 6 cases, 0 unknown | 0, 27, 0 | - | - | logic bench on the loop model, Icarus reset test |
| flow_violations, setup and hold slack | 0, at least 0 ns | **flow not set up** | - | - | none |

Missed and unbuilt rows are in bold, static_phase_error at slow among them although the pump bench passes it, and `signoff/pending` lists each with its reason (that one under pump_feedback_load), along with the open parts: the drawn oscillator core, the comparator's window resolution, the PFD's reset overlap at slow, the varactors' amplitude-to-frequency conversion, the pump bench's feedback loading and its settling check on every sample, the drift bench's phase-noise penalty of the held code, and the CPU budget. The run took 12,971 CPU-seconds (216 CPU-minutes) with its four planted faults, against the project's 150 CPU-minutes, and each fault failed its row. The sign-off run of commit 1dbf732, with cheaper benches and four jobs side by side, met the same rows (schematic and model) on a machine that takes about 2.5 times the CPU time for the same runs, in 89 minutes and 21,859 CPU-seconds (364 CPU-minutes). The datasheet (`doc/datasheet.rst`) holds the block figures with their runs, the register map, the start-up sequence, the corner crossings and the cost of each bench.

## Running it

The project needs the sign-off command `signoff` (installed on the machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, g++ with C++20, Verilator, Icarus Verilog, GNU make and Python 3. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the loop bench at the typical corner:

    make loop

The tests, as CI runs them (the whole `signoff run` on `signoff/nakar.toml`, then the unit tests of the measurement code, the loop model and the bench library, closed by one summed count):

    make test

One sign-off bench at one corner, for example the oscillator at the slow corner:

    make bench BENCH=osc CORNER=slow

A block testbench runs with `bash benches/blocks/run.sh DECK CORNER` (for example `bash benches/blocks/run.sh cmp_tb tt`), and one deck at a corner crossing with `bash benches/crossings.sh DECK CROSSING` (for example `bash benches/crossings.sh div_tb ss_cold`). Longer runs are make targets whose results are recorded in the datasheet, failures too: `make fi-sweep` (the oscillator's f(I) sweep), `make loop-single` (the whole transistor loop for 0.6 us) and `make trim-full` (osc_trim's full phase-noise sweep after a failed search). Each takes `CORNER=` and runs at tt by default.

The datasheet's plots are drawn from run folders, for example `python3 doc/plots.py build/docs/model_tt/spec/model/tt --osc build/docs/osc_tt/spec/osc/tt --state "runs on 21ff165, clean work tree"` (needs matplotlib). The PNGs in `doc/` are generated files, committed with their generator. Those it draws name their runs in a footer.

## Contents

| Folder | Holds |
|---|---|
| circuits/ | one block a file, and the parents vco and nakar |
| benches/ | the sign-off benches and their decks, the crossing runner, shared bench code in benches/lib, and block testbenches in benches/blocks |
| rtl/ | nakar_ctrl and its serial port and feedback counter |
| tb/ | the logic bench on the loop model and the Icarus reset test |
| model/ | the C++20 measurement code (model/measure) and the loop model (model/loop), with their tests |
| signoff/ | nakar.limits.toml (locked copy), nakar.toml, pending |
| doc/ | datasheet, design review, failure log, and the plot script |
| tests/ | cases/ (test inputs written here) and faults/ (planted bugs) |
