# NAKAR

NAKAR is a 16 GHz transmit-clock PLL for a 32 Gb/s half-rate serializer on IHP SG13G2, delivered as hard IP with its own supply regulator. It is an integer-N charge-pump loop around an npn13G2 cross-coupled LC oscillator with a switched-capacitor band bank and a Hegazi-Abidi tail filter, whose emitter-node capacitance is trimmed by a 5-bit C_S bank. A 500 MHz reference (487.5 to 512.5 MHz) is multiplied by 32 to 15.6 to 16.4 GHz.

```
 ref ──► ref_buf ──► pfd ──► cp ──► loop_filter ──vctrl──► vco ──► vco_buf ──┬──► out_buf ──► clk_out_p/n (50 fF a side)
          │           ▲                               band[4:0]▲ ▲cs[4:0] ▲tsel[1:0]
          ▼           └── tspc_div4 ◄── cml2cmos ◄── cml_div2 x3 ◄───────────────────┘
       ref_div4                      └──► tspc_div8 ──fb8──► nakar_ctrl (ref/4)
          └──────────── clk (ref/4) ────────────────►   ▲ cmp_out ◄── cmp ◄── vctrl
 vddh 3.3 V ──► bandgap ──► ldo ──► vdda 2.5 V (vco, vco_buf, cml_div2, out_buf)
```

Every block is a hand-written ngspice subcircuit in `circuits/`, one block a file, built from the kit's devices. `circuits/vco.spice` and `circuits/nakar.spice` are the two parents. The control logic (nakar_ctrl), the C++ loop model and the drawn oscillator core are not built yet, and `signoff/pending` lists them with every row that they carry.

## Results

All figures come from ngspice 45 on the schematics (kit junction areas and estimated wire loads, nothing extracted), from one `signoff run signoff/nakar.toml` in a fresh clone of commit ff454ba as CI runs it, and each names its bench. The run ended `SIGNOFF OPEN`: every failing item is on the pending list.

| Row | Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|---|
| lock_tt_settle, lock_settle | largest phase error, last 20 cycles (ps) | 3.5 | 7.0 | 2.7 | at most 25 | settling run, loop bench |
| lock_tt_count, lock_count | oscillator cycles per feedback cycle | 32 | 32 | 32 | exactly 32 | ten-cycle transistor run, loop bench |
| lock_tt_correction, lock_correction | vctrl change against prediction | 0.98 | 0.75 | 1.32 | 0.5 to 2 | ten-cycle transistor run, loop bench |
| power | both rails (mW) | 92.4 | 83.3 | 102.3 | at most 120 at tt | ten-cycle transistor run, loop bench |
| range_low | lowest frequency of all bands (GHz) | 14.61 | 14.02 | 15.29 | at most 15.6 | osc bench |
| range_high | highest frequency of all bands (GHz) | 18.41 | 17.70 | 19.15 | at least 16.4 | osc bench |
| band_overlap | least overlap of adjacent bands (% of the local step) | 107 | 87 | 151 | at least 30 | osc bench |
| osc_device_limits | least margin to a device's voltage limit (V) | 0.12 | 0.21 | 0.063 | at least 0 (project row) | osc bench |

The datasheet (`doc/datasheet.rst`) has the rest: block figures, the tail trim's f(I) sweep, the temperature drift study, the whole-loop transistor run and the cost of each bench.

## Running it

The project needs the sign-off command `signoff` (installed on the machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, g++ with C++20, GNU make and Python 3. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the loop bench at the typical corner:

    make loop

The tests, as CI runs them (the measurement code's tests, then `signoff run` on the whole configuration):

    make test

`make bench BENCH=osc CORNER=slow` runs one sign-off bench at one corner, and `bash benches/blocks/run.sh cmp_tb tt` one block testbench. Longer runs are make targets whose results are recorded in the datasheet: `make fi-sweep` (the oscillator's f(I) sweep) and `make loop-single` (the whole transistor loop for 0.6 us).

## Contents

| Folder | Holds |
|---|---|
| circuits/ | one block a file, and the parents vco and nakar |
| benches/ | the sign-off benches (loop, osc), their decks, and block testbenches in benches/blocks |
| model/ | the C++20 measurement code and its tests |
| signoff/ | nakar.limits.toml (locked copy), nakar.toml, pending |
| doc/ | datasheet, design review, failure log |
| tests/ | cases/, fixtures/, faults/ |
