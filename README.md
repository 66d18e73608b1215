# NAKAR

NAKAR is a 16 GHz transmit-clock PLL for a 32 Gb/s half-rate serializer on IHP SG13G2, delivered as hard IP with its own supply regulator. It is an integer-N charge-pump loop around an npn13G2 cross-coupled LC oscillator with a switched-capacitor band bank and a Hegazi-Abidi tail filter, whose emitter-node capacitance is trimmed at start-up by a 5-bit C_S bank. A 500 MHz reference (487.5 to 512.5 MHz) is multiplied by 32 to 15.6 to 16.4 GHz.

```
 ref ──► ref_buf ──► pfd ──► cp ──► loop_filter ──vctrl──► vco ──► vco_buf ──┬──► out_buf ──► clk_out_p/n (50 fF a side)
          │           ▲      ▲icp[2:0]     band[4:0]▲ ▲cs[4:0] ▲tsel[1:0]    │
          │           │      ▲hold          tail_pre▲ ▲iptat                 │
          ▼           └── tspc_div4 ◄── cml2cmos ◄── cml_div2 x3 ◄───────────┘
       ref_div4                      └──► tspc_div8 ──fb8──► nakar_ctrl (SystemVerilog, ref/4)
          └──────────── clk_ctrl (ref/4) ────────────────►   ▲ cmp_out ◄── cmp ◄── vctrl
 vddh 3.3 V ──► bandgap ──► ldo ──► vdda 2.5 V (vco, vco_buf, cml_div2, out_buf)
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, one block a file, built from the kit's devices. `circuits/vco.spice` and `circuits/nakar.spice` are the two parents. The control logic nakar_ctrl in `rtl/` runs the start-up sequence, band search, re-centring, tail trim, lock detection and a serial register port, and drives the codes and controls of the top level (icp, hold, tail_pre, pfd_en and the comparator's sample and mode). The C++20 loop model in `model/loop` simulates the whole loop around the Verilated logic from block runs at each corner, and gives bandwidth, phase margin, cold start and the jitter estimate. The oscillator core is not drawn yet, so nothing is extracted.

## Results

Every figure below comes from ngspice 45 on the schematics (kit junction areas and estimated wire loads, nothing extracted) or from the C++ loop model fed by them, as the run column says. They come from the sign-off run (`signoff run signoff/nakar.toml`, as CI runs it) in a fresh clone of commit 1b70294, except that the model bench at slow stops on a singular matrix, first in its noise deck's operating point (mended since with a .nodeset) and then in the held-bias .noise run of the phase-noise estimate, so jitter, cold start and peaking have no slow figure. The logic's window decisions were lengthened from 5 to 16 cycles after that run, which adds about 3 us to every cold start (the model bench rerun at tt and fast on the final commits gives 33.5 and 36.0 us). Jitter is an estimate from simulated impulse sensitivity and .noise. A dash marks a row held at tt alone, and a blank figure one that was not produced.

| Row | Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|---|
| range_low | lowest frequency of all bands (GHz) | 14.63 | 14.03 | 15.31 | at most 15.6 | osc bench, schematic |
| range_high | highest frequency of all bands (GHz) | 18.38 | 17.68 | 19.12 | at least 16.4 | osc bench, schematic |
| band_overlap | least overlap of adjacent bands (% of the local step) | 119.8 | 70.8 | 162.4 | at least 30 | osc bench, schematic |
| osc_device_limits | least margin to a device's voltage limit (V) | 0.206 | 0.266 | 0.146 | at least 0 (project row) | osc bench, schematic |
| trim_divide_ratio | cycles per feedback cycle at I1 and I2 | 32 | 32 | 32 | exactly 32 (project row) | osc bench, schematic |
| temperature_hold | control-voltage margin with codes held over temperature (V) | 0.211 | **-0.164** | 0.205 | at least 0 | drift bench, schematic |
| trim_rule | phase-noise penalty of the rule's code (dB) | not printed | not printed | not printed | at most 1.0 | osc_trim bench, schematic, estimate |
| ref_spur | reference spur (dBc) | -55.2 | -51.7 | -57.7 | at most -40 | pump bench, schematic with phase-domain oscillator |
| static_phase_error | static phase error with mismatch, worst of 12 samples (ps) | 8.27 | 14.79 | 8.25 | at most 25 | pump bench, schematic with phase-domain oscillator |
| pump_settled | change of the static error over the read window (ps) | 0.24 | 0.93 | 0.18 | at most 3 (project row) | pump bench, schematic with phase-domain oscillator |
| jitter | integrated jitter, 10 kHz to 100 MHz (ps rms) | 0.42 | not measured | 0.29 | at most 1.5 | model bench, model, estimate |
| jitter_stretch | the same | 0.42 | not measured | 0.29 | at most 1.0 (stretch) | model bench, model, estimate |
| ripple_jitter | deterministic jitter for 20 mV at 10 MHz on vddh (ps) | | | | at most 1.0 | not built |
| cold_start | cold start to lock, worst of three references (us) | 30.5 (33.5 with the 16-cycle wait) | not measured | 32.6 (36.0) | at most 40 | model bench, model; the figures in parentheses from `signoff sim` on commit f560cd9 |
| bandwidth | open-loop unity-gain frequency (MHz) | **7.59** | - | - | 4.5 to 5.5 at tt | model bench, model |
| phase_margin | phase margin (deg) | **59.5** | - | - | at least 60 at tt | model bench, model |
| peaking | closed-loop peaking (dB) | 1.00 | not measured | 1.28 | at most 2 (stretch) | model bench, model |
| lock_tt_settle | largest phase error, last 20 cycles (ps) | 7.5 | - | - | at most 25 | loop bench settling run, schematic with phase-domain oscillator |
| lock_tt_count | oscillator cycles per feedback cycle | 32 | - | - | exactly 32 | loop bench ten-cycle run, schematic |
| lock_tt_correction | vctrl change against prediction | 1.70 | - | - | 0.5 to 2 | loop bench ten-cycle run, schematic |
| lock_tt_gain | feedback frequency change against Kvco times vctrl change | 0.80 | - | - | 0.5 to 2 (project row) | loop bench ten-cycle run, schematic |
| lock_settle | largest phase error, last 20 cycles (ps) | 7.5 | 14.5 | 7.5 | at most 25 | loop bench settling run, schematic with phase-domain oscillator |
| lock_count | oscillator cycles per feedback cycle | 32 | 32 | 32 | exactly 32 | loop bench ten-cycle run, schematic |
| lock_correction | vctrl change against prediction | 1.70 | 1.33 | **2.45** | 0.5 to 2 | loop bench ten-cycle run, schematic |
| lock_gain | feedback frequency change against Kvco times vctrl change | 0.80 | 0.69 | **0.478** | 0.5 to 2 (project row) | loop bench ten-cycle run, schematic |
| model_agreement | largest model-to-settling-run difference after a phase step (% of the step) | 18.6 | 17.4 | 15.5 | at most 20 | loop bench, model against schematic |
| power | both rails (mW) | 101.2 | - | - | at most 120 at tt | loop bench ten-cycle run, schematic |
| logic_bench | failed cases | 0 | - | - | 0 | logic bench, model |
| logic_cases | cases run | 19 | - | - | at least 6 | logic bench, model |
| logic_reset | outputs unknown after reset | 0 | - | - | 0 | Icarus reset test |
| flow_violations | detailed-route violations | | - | - | 0 | flow not set up |
| setup_slack_slow, hold_slack_slow | slack at the slow Liberty with 5 % derate (ns) | | - | - | at least 0 | flow not set up |
| setup_slack_fast, hold_slack_fast | slack at the fast Liberty with 5 % derate (ns) | | - | - | at least 0 | flow not set up |

Missed figures are in bold. The open rows are trim_rule (no corner gives a valid rule code), temperature_hold at slow, jitter and cold_start at slow (the model bench stops on a singular matrix there), ripple_jitter (the ripple run is not built), bandwidth and phase_margin at tt (the pump table follows the window chord of the oscillator gain, while the gain at lock differs from it by up to ten times), lock_correction and lock_gain at fast, and the routing and slack rows of the logic, whose OpenROAD flow is not set up. cold_start is met with a calibration failure flagged at tt, because f(I2) - f(I1) keeps one sign in the lock band. Open parts are the drawn oscillator core, the regulator's load-step droop, the comparator's window resolution, and four misses at the corner crossings (no feedback clock from the converter at ss with vdd 1.14 V, vdda 1.2 % low at 125 C with fast resistors, the comparator's trim mode at ss_cold, and the PFD's overlap at ss_cold). `signoff/pending` lists every open row and part, each with its reason. The datasheet (`doc/datasheet.rst`) holds the block figures, the register map, the start-up sequence, the corner crossings and the cost of each bench.

## Running it

The project needs the sign-off command `signoff` (installed on the machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, g++ with C++20, Verilator, Icarus Verilog, GNU make and Python 3. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the loop bench at the typical corner:

    make loop

The tests, as CI runs them (the whole `signoff run` on `signoff/nakar.toml`, then the unit tests of the measurement code, the loop model and the bench library, closed by one summed count):

    make test

One sign-off bench at one corner, for example the oscillator at the slow corner:

    make bench BENCH=osc CORNER=slow

A block testbench runs with `bash benches/blocks/run.sh DECK CORNER` (for example `bash benches/blocks/run.sh cmp_tb tt`), and one deck at a corner crossing with `bash benches/crossings.sh DECK CROSSING` (for example `bash benches/crossings.sh div_tb ss_cold`). Longer runs are make targets whose results are recorded in the datasheet, failures too: `make fi-sweep` (the oscillator's f(I) sweep), `make loop-single` (the whole transistor loop for 0.6 us) and `make trim-full` (osc_trim's full phase-noise sweep after a failed search). Each takes `CORNER=` and runs at tt by default.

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
