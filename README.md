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

Every figure comes from ngspice 45 on the schematics (kit junction areas and estimated wire loads, nothing extracted) or from the C++ loop model fed by them. The last sign-off run (`signoff run signoff/nakar.toml`, as CI runs it) was made on commit 271c30f, and the table gives each row's state in that run. A dash marks a row held at tt alone. Jitter and phase noise are estimates from simulated impulse sensitivity and .noise.

| Row | Limit | State in the sign-off run of 271c30f | Run |
|---|---|---|---|
| range_low, range_high, band_overlap | at most 15.6 GHz, at least 16.4 GHz, at least 30 % | met at every corner | osc bench, schematic |
| osc_device_limits, trim_divide_ratio | at least 0 V of margin, exactly 32 (project rows) | met at every corner | osc bench, schematic |
| temperature_hold | at least 0 V | met at tt and slow, **no value at fast** (the bench stops) | drift bench, schematic |
| trim_rule | at most 1.0 dB | **not met**, no corner gives a rule code | osc_trim bench, schematic, estimate |
| ref_spur, pump_settled | at most -40 dBc, at most 3 ps (project row) | met at every corner | pump bench, schematic with phase-domain oscillator |
| static_phase_error | at most 25 ps, 12 mismatch samples a corner | **4 of 36 samples give no value**, the others meet it | pump bench, schematic with phase-domain oscillator |
| jitter, jitter_stretch | at most 1.5 ps, at most 1.0 ps (stretch) | met at every corner | model bench, model, estimate |
| ripple_jitter | at most 1.0 ps | **not built** | none |
| cold_start | at most 40 us | met at every corner | model bench, model |
| bandwidth, phase_margin | 4.5 to 5.5 MHz, at least 60 deg | met, 4.98 MHz and 61.5 deg | model bench, model, tt |
| peaking | at most 2 dB (stretch) | met at every corner | model bench, model |
| lock_tt_settle, lock_tt_count, lock_tt_correction, lock_tt_gain | at most 25 ps, exactly 32, 0.5 to 2, 0.5 to 2 | met | loop bench, schematic, tt |
| lock_settle, lock_correction, lock_gain | at most 25 ps, 0.5 to 2, 0.5 to 2 | met at every corner | loop bench, schematic |
| lock_count | exactly 32 | **31 at slow**, 32 at tt and fast | loop bench ten-cycle run, schematic |
| model_agreement | at most 20 % | met at every corner | loop bench, model against schematic |
| power | at most 120 mW | met | loop bench ten-cycle run, schematic, tt |
| logic_bench, logic_cases, logic_reset | 0 failed, at least 6 cases, 0 unknown | met | logic bench on the loop model, Icarus reset test |
| flow_violations, setup and hold slack | 0, at least 0 ns | **flow not set up** | none |

Missed rows are in bold, and `signoff/pending` lists each with its reason, along with the open parts (the drawn oscillator core, the comparator's window resolution and its trim mode at ss_cold, the PFD's overlap at the slow-like crossings, and the CPU budget). The model bench at tt on commit 21ff165 (`build/docs/model_tt`, model) gives 4.58 MHz, 61.9 deg, a cold start of 30.5 us and 0.33 ps of jitter (estimate). The datasheet (`doc/datasheet.rst`) holds the block figures with their runs, the register map, the start-up sequence, the corner crossings and the cost of each bench.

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
