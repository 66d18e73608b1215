Design review
=============

The architecture was reviewed before any circuit was drawn, from three sides: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). Every finding was accepted and the plan was changed. A second reading of the plan added the cases S1 to S5, each worked out analytically and then, where a part existed, by the shortest simulation that could show it. The first loop as landed was then reviewed from its netlists, benches and run folders (F1 to F14), and the plan as revised after it was read once more (A1 to A5). The calibrating loop of the third landing was reviewed in the same way (R1 to R11), and so was the plan revised after it (P1 to P5), in the second table. The last column names the run or test that now covers each fix, or says plainly that the fix is not met or not built, in which case the item stands in ``signoff/pending``. The figures are from the runs named in the datasheet, on the schematics or the loop model as the datasheet says.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1, L1
     - A binary band search leaves the target up to one band step from mid window, and a one-count error adds more. At 600 MHz/V the loop reaches only about 180 MHz either way, so vctrl rails in a large share of cold starts.
     - blocks lock
     - End the search on the nearer of the last two bands. Re-centre after the loop closes by comparing vctrl with 0.45 and 0.75 V and stepping the band at most three times, then flag. A 5-bit band bank halves the step.
     - Logic bench on the loop model: band_edge_one_count (target 0.9 of a count below band 17, re-centred to band 18), cold_487_5 and cold_512_5, range_end_band_0 and range_end_band_31.
   * - L2, O1
     - The trim moves the carrier. One C_S LSB and the change of diffusion capacitance between I3 and I1 move it by hundreds of MHz, past the loop's reach, so readings come from a railed vctrl.
     - blocks lock
     - The osc bench measures df/dC_S and the shift between tail settings, and the model uses both. Re-centre after each C_S decision and after I3 returns. Readings outside the window are discarded.
     - The osc bench prints df/dC_S and the shifts from I3 to I1 and I2 at every corner, and its rows are met at every corner in the sign-off run of commit 367dfc0. The figures in the datasheet (df/dC_S 4.03, 1.83 and 6.17 MHz per LSB at tt, slow and fast) come from the runs of 00:53 to 01:54 UTC, before the C_S unit and the varactor changed. At tt on commit 21ff165 the bench gives 3.68 MHz per LSB and shifts of +1.33 and +5.35 MHz from I3 to I1 and I2 (run ``build/docs/osc_tt``, schematic). The model's cold start uses both and meets cold_start at every corner in the sign-off run of commit 367dfc0 (30.5, 29.3 and 35.3 us at tt, slow and fast). Logic bench cases trial_leaves_window and discarded_reading.
   * - L3, O3
     - The pair's diffusion capacitance grows with the tail current and shifts the frequency by tens of MHz at every code, while the tail resonance moves it by about 1 MHz per LSB. f(I2) - f(I1) may never change sign, and one LSB gives microvolts on vctrl.
     - misses trim_rule
     - Choose I1 and I2 near start-up where the difference changes sign at the best code with at least 1 mV per LSB on vctrl, and hold the comparator's error below a quarter of that signal. I1 and I2 are now 8 and 14 legs, because the tank stops at 5 and 6 legs at slow and the varactors' amplitude-to-frequency conversion swamps a 2-leg step.
     - Not met. osc_trim runs the logic's search and gives no rule code at any corner. In the sign-off run of commit 367dfc0 the search at tt ends on code 27 with 1.24 MHz (2.5 mV of vctrl) a code, and halving the step moves the reading by 0.066 of that signal, which passes, but the two I1 readings of a code differ by 0.24 of it against less than 0.1, because the regulator output, the base bias and the pair's temperature still move through the 15.7 ns reading. At slow the search ends on code 10 with a drift of 0.89 of the signal, and at fast re-centring steps the band more than twice. ``signoff/pending`` lists the comparator's trim mode at ss_cold (5 to 10 mV of error, cmp_trim_ss_cold), and a reworked comparator that read every trim step right there on scratch decks was not taken into the design (Design failures, Comparator, third round). trim_rule stands in ``signoff/pending``.
   * - L4
     - Bank switches are thin-oxide devices. Gates driven from the 2.5 V rail see 2.5 V, an off drain at vdd reaches 1.73 V with the tank swing, and one at ground conducts every cycle.
     - damages a device
     - Drive bank gates from vdd and bias every off drain near 0.6 V through at least 20 kohm of rppd.
     - osc bench device-limit check (row osc_device_limits), met at every corner in the sign-off run of commit 367dfc0 (0.183, 0.234 and 0.142 V at tt, slow and fast, schematic). ``vco_tb`` at the four crossings, on the circuits of commit 3115bbf, kept the off switch drains within 0.08 to 1.04 V.
   * - L5
     - The rule reads the tail resonance at a mean tail current of 1.75 mA, but the oscillator runs at 4 mA, where the diffusion capacitance is 17 to 18 fF larger. The resonance then lies 5 to 6% below twice the carrier.
     - misses trim_rule
     - Add a register code offset after the search (cs_offset), and report the rule's code, the best code at I3 and their difference at both temperature ends.
     - Not met. osc_trim prints rule_code, best_code and rule_penalty_db at slow (125 C) and fast (-40 C), but no run has found a valid rule code at either, so no penalty is printed. The last slow run ended its search on code 8 with readings that could not be used, and fast was not rerun on the present netlist. trim_rule stands in ``signoff/pending``.
   * - O2, B4
     - Kit flip-flops reset in 0.24 ns at typical and 0.46 ns at slow, so the PFD overlap is 0.35 to 0.6 ns. With 6% pump mismatch the static phase error is 28 to 40 ps. A 200 ns pump run has not settled.
     - misses static_phase_error
     - A PFD of true single-phase latches, a cascoded pump of long units with an equaliser and a replica loop, and a pump bench that starts the loop near its settled phase and reads eight reference cycles after two.
     - Pump bench with 12 mismatch samples at 0.4 and 0.8 V. In the sign-off run of commit 1b70294, before the detector change of commit 24e6ebe, the worst static error was 8.27 ps at tt, 14.79 ps at slow and 8.25 ps at fast. In the sign-off run of commit 367dfc0, with the bandgap's small side split against HBT mismatch and a finer charge tolerance in the lock run, every sample gave a value and the worst were 13.1, 23.0 and 11.2 ps at tt, slow and fast, so the pump bench passes the row at slow with a thin margin, which does not carry to the chip (R6). The overlap is 288 ps at slow and 286 ps at the ss_cold crossing on the work tree of 06:40 to 06:57 UTC (pfd_overlap_crossings in ``signoff/pending``).
   * - O4
     - Trapezoidal integration shifts an LC oscillator's frequency by (wh)^2/12. Runs at I1 and I2 with different steps do not cancel that error, which exceeds the one-LSB signal. A noiseless logic bench also passes a failing trim.
     - row unmeasurable
     - Run both currents at one fixed step and show by halving it that the difference moves by less than a tenth of its one-LSB value. Give the logic bench a comparator with the budgeted offset and noise.
     - Partly met. osc_trim reads every code at 0.5 ps and the rule's code again at 0.25 ps, and at tt that check reads 0.066 of the one-code signal, which passes, while the drift of the A-B-A readings (0.24 of the signal) stops the search (``signoff/pending``, trim_rule). The logic bench's noisy_comparator case (0.34 mV offset, 0.04 mV rms) ends on code 21 against a zero at 21.62.
   * - B1
     - At 50 steps a 16 GHz cycle, 0.6 us of the whole transistor loop is 480,000 steps, an hour or more a corner.
     - breaks CI time
     - Use the two-run scheme at every corner: a settling run with a phase-domain oscillator and divider fitted at the corner, and ten reference cycles on transistors started near lock. Keep the single run as a recorded make target.
     - Loop bench rows lock_* at every corner. Every lock row is met at every corner in the sign-off run of commit 367dfc0, lock_count included, after the probe was made to skip the divider chain's first output, a start-up edge that came a whole oscillator cycle late at slow (Design failures). ``make loop-single`` is recorded on the first cut's circuits only and was not rerun on the present ones.
   * - B2
     - Phase noise of 32 codes by 20 to 50 kicks each costs 1.6 to 3.5 million steps a corner.
     - breaks CI time
     - One kicked transient a code at a few codes, 20 kicks on one tank side and 10 at the emitter node, interpolated between and checked at one more code.
     - Not met. In the trim attempts of the third round osc_trim printed 1,038 and 1,420 cpu_s at tt, and its last runs at tt and slow passed signoff's 25-minute limit (Design failures, Tail trim, third round).
   * - B3
     - The bench table summed to 430 to 480 CPU minutes with planted faults, 54 minutes or more on 8 cores.
     - breaks CI aim
     - Count every job in steps times a measured cost a step, cap each job at 25 minutes and keep the loop bench's characterisation to what the comparison needs.
     - Not met. Every bench prints cpu_s and time_steps, and the datasheet's Run cost section holds them. The sign-off run of commit 1b70294 printed 238 CPU-minutes against the project's 150, and the runs of 2026-12-22 morning cost more (signoff_cpu_budget in ``signoff/pending``).
   * - B5
     - 64 degrees was a continuous-time figure. About 1.5 ns of loop delay and 0.1 pF of vctrl loading take it to 60.6 degrees.
     - costs margin
     - Design at x = 5 for 5.0 MHz at tt (now 3.62 kohm, 44.0 pF and 1.83 pF with the vctrl loading), and model the delays.
     - Model bench, met at tt in the sign-off run of commit 367dfc0: 5.33 MHz and 61.1 deg with the measured delays and vctrl load and the pump table that ``benches/icp_table.py`` generated into ``rtl/nakar_icp_table.svh``.
   * - S1
     - The loop locks cold with vctrl high in the window, and the die then warms. The oscillator drifts far more than the window can follow, and re-centring runs only at start-up, so lock is lost in service while every bench, each started afresh at its own temperature, passes.
     - loses lock
     - Three varactor groups whose gate biases (0.8, 1.1 and 1.17 V at -40 C) fall by about 0.3 mV/K, taken from the bandgap's PTAT current, and the metal's coefficient in the inductor models.
     - Drift bench, temperature_hold met at every corner in the sign-off run of commit 367dfc0 (0.210, 0.145 and 0.153 V at tt, slow and fast). The bench's coarse band estimate now extrapolates past the outer bands, because at fast and -40 C band 31 reads 15.607 GHz at mid window, and the run of commit 271c30f had stopped there.
   * - S2
     - The trim needs the loop locked at I1 and I2, where the tank swing is far below that at I3. If the first CML divider misses cycles there, the trim reads a false sign. No row shows it, because the ten-cycle transistor run starts at I3.
     - misses trim_rule
     - I1 at 8 legs, and a divide count at the trim currents read at the re-centring thresholds, where the trim reads.
     - Project row trim_divide_ratio (osc bench): the whole divider chain counts 32 at I1 and I2 in the bands for 15.6 and 16.4 GHz, met at every corner in the sign-off run of commit 367dfc0. The ten-cycle loop run at I1 is not built. The converter has since had a current-biased first stage, which gives 1.26 V of clock at ss_cold in its testbench (Design failures). The datasheet's crossings table, in which it gave no feedback clock at ss_cold and slow_mos_fast_passives, predates that change and was not rerun.
   * - S3
     - Re-centring stops with vctrl just inside the window, the tail steps to I1, and the frequency shift takes vctrl out of the window. The reading is discarded, no C_S decision follows, and re-centring does not run again, so the trim retries forever or skips a bit.
     - blocks trim
     - Re-centre after entering I1, and step the band away from the crossed threshold after every discarded reading before repeating it, with three retries before a failure.
     - Logic bench case discarded_reading (one reading discarded, C_S 21, lock at 30.22 us).
   * - S4
     - When f(I2) - f(I1) never changes sign, the search ends on a range end at every die and a fixed code offset gives the same code everywhere, which is no calibration. The logic then flags a failure and keeps the old codes.
     - misses trim_rule
     - The logic flags cal_fail, keeps the last good code and still closes the loop. osc_trim uses the logic's search and failure rules and fails without a crossing. The tail network must give a sign change inside the code range at every corner.
     - Logic bench cases cannot_succeed_high, cannot_succeed_low and cannot_succeed_keeps_last_good. osc_trim uses the same rules. No corner gives a usable sign change yet, and trim_rule stands in ``signoff/pending``.
   * - S5
     - One pump run at an unstated vctrl meets the static phase error at mid window while the pump fails at 0.85 V, where the slow corner leaves 0.29 V across the cascoded PMOS source.
     - misses static_phase_error
     - Run the pump bench in lock near both ends of the window with mismatch, and report the larger error, and the spur at the larger gain.
     - Pump bench at 0.4 and 0.8 V with 12 samples at each corner, reporting the larger error. The runs of 01:42 and 02:13 UTC, before the detector change of commit 24e6ebe, gave 8.1, 14.8 and 8.3 ps at tt, slow and fast, and ref_spur -55.2, -51.7 and -57.7 dBc in the nominal runs. In the sign-off run of commit 367dfc0 the worst were 13.1, 23.0 and 11.2 ps and ref_spur -57.5, -57.3 and -56.6 dBc.
   * - F1
     - The pump's replica and bias are one finger each. Twelve samples at slow give up to 11.8 % between up and down, which with the 0.44 to 0.49 ns overlap is 52 to 57 ps of static error, and the spur nears -44 dBc.
     - misses static_phase_error, ref_spur
     - Long source, replica and bias units (6.4/1.6 um n, 13.6/0.8 um p) with a source switch each, an enlarged equaliser, and a transistor-latch PFD.
     - Pump bench, 12 samples at each corner at 0.4 and 0.8 V: worst 8.27 ps at tt, 14.79 ps at slow and 8.25 ps at fast in the sign-off run of commit 1b70294, before the detector change of commit 24e6ebe. In the sign-off run of commit 367dfc0 the worst were 13.1, 23.0 and 11.2 ps and ref_spur -57.5, -57.3 and -56.6 dBc. The DC mismatch over 8 seeds at slow was at most 2.8 % in a scratch deck outside the repository.
   * - F2
     - The tail reference filter (20 kohm, 0.95 pF) has its corner at 8.4 MHz, so 0.59 nA/sqrt(Hz) of tail noise at 100 kHz reaches the phase noise through df/dI at I3.
     - misses trim_rule
     - A 2 Mohm and 40 pF filter (2 kHz) with a precharge switch, and 500 ohm of degeneration in every leg.
     - ``benches/blocks/vco_tail_noise.sp`` gives 0.057 nA/sqrt(Hz) at tt (20.4 dB less), 0.057 at slow and 0.063 at fast. osc_trim prints tail_noise_na_per_rthz (0.0651 at tt and 0.0694 at fast on the circuits of 01:05 UTC) and the phase noise by source, which was led by the varactor gate bias in those runs. The trim_rule row itself is not met.
   * - F3
     - The f(I) sweep's I3 column does not reproduce with held codes, so the hand estimate that put the best code at 31 is unsupported, and df/dI at I3 moves by about five codes between vctrl 0.58 and 0.45 V.
     - row unmeasurable
     - Read the rule with held codes and an A-B-A repeat at the vctrl that re-centring leaves, and estimate phase noise per code from impulse sensitivity and .noise.
     - Not met. osc_trim reads with held codes and an A-B-A repeat. At tt the two I1 readings agreed within 0.057 of the one-code signal after a 4.5 ns start, and drifted by about 0.12 of it with 2.2 ns of settling. At slow they differ by about 1 MHz against a 0.93 MHz signal. The f(I) sweep was not rerun with held codes on the present oscillator.
   * - F4
     - Locked at -40 C, the oscillator needs more than 0.85 V at 125 C with the codes held, and the inductor models carry no temperature coefficient.
     - loses lock in service
     - A falling temperature slope on the three varactor gate biases from the bandgap's PTAT current, and the metal's 3800 ppm/K in the inductor models.
     - Met at every corner in the sign-off run of commit 367dfc0, as under R1.
   * - F5
     - A loop broken on the oscillator side passes both transistor-run rows. With the control pin open or the gain reversed, the count stays 32 and the pump's charge still matches its prediction.
     - a broken loop signs off
     - tr_gain_ratio, the change of the feedback period over the ten cycles against Kvco times the change of vctrl over 32, net of the detector-off drift, within 0.5 to 2.
     - Project rows lock_gain and lock_tt_gain, met at every corner in the sign-off run of commit 367dfc0 (1.03, 1.14 and 1.14 at tt, slow and fast), where the planted open control pin also failed lock_tt_gain. The planted fault control_pin_open gave 0.0003 on a patched copy of the work tree of 2026-12-22 at tt and failed lock_tt_gain, while the count and the correction still passed.
   * - F6
     - The varactor gate bias and the bank drain bias come from vdd through a divider with a 38 MHz corner, about 0.36 GHz/V of pushing, so 10 mV of vdd noise at 10 MHz gives about 7 ps peak to peak.
     - misses ripple_jitter
     - Both biases are taken from vdda or the bandgap through filters.
     - The osc bench prints pushing at every corner (48.1, 49.1 and 42.5 MHz/V from vdda and -21.2, -47.5 and -13.6 MHz/V from vdd in the runs of 00:53 to 01:54 UTC, before the three-group varactor, and 86.0 and 20.2 MHz/V at tt on commit 21ff165 in run ``build/docs/osc_tt``, schematic). The ripple run behind ripple_jitter is not built, and the row stands in ``signoff/pending``.
   * - F7
     - The crossover at tt is 4.50 MHz, on the bandwidth row's lower edge, and 2.8 to 8.0 MHz across bands and corners. The pump's current setting is not built.
     - misses bandwidth
     - A 3-bit pump current (196 to 578 uA at tt), the filter re-derived for 5.0 MHz at tt, and a code per band in ICP_TABLE, generated by ``benches/icp_table.py`` from the model's crossover of each band at the control voltage that holds 16 GHz between the re-centring thresholds.
     - Model bench, met at tt in the sign-off run of commit 367dfc0 (5.33 MHz), whose every band crossed over at 4.58 to 5.38 MHz after the table was generated again on the present oscillator. The table must be generated again whenever the oscillator, the pump or the filter changes.
   * - F8
     - The comparator's window mode switches about 24 fF between a threshold and vctrl every ref/4 cycle. Running in lock it adds about 2 ps of static error and a 125 MHz spur of -46 to -50 dBc (estimate).
     - costs spur margin
     - An idle mode (sel = 11) with both auto-zero switches closed and nothing switching on vctrl, used by the logic in lock, with the window modes only during calibration.
     - Pump bench with the comparator connected and idle. The logic bench checks at every sample that the comparator is idle in lock. The comparator testbench has no idle case.
   * - F9
     - The coil's halves are uncoupled and its substrate has no loss, so the common-mode inductance at twice the carrier, which enters f(I) and the trim, is wrong.
     - misjudges trim_rule
     - Halves coupled with k = 0.4, 8 fF and 400 ohm of substrate at each end, and the metal's coefficient.
     - ``benches/blocks/vco_coil_q.sp`` (Q 11.9, 8.7 and 15.9 at tt, slow and fast). osc and drift were rerun at every corner on the new models, and osc_trim at tt and fast (slow timed out).
   * - F10
     - The settling run's phase-domain block has no divider delay and no varactor load on vctrl, and its Kvco is a secant at 0.5 and 0.7 V, so the settling run and the model comparison are flattered.
     - misjudges model_agreement
     - Divider delay measured stage by stage in the probe run and applied through an all-pass, varactor load from the charge on a ramp, and Kvco as a symmetric difference of 30 mV either side of the lock voltage.
     - Loop bench, model_agreement, met at every corner in the sign-off run of commit 367dfc0 (3.6, 5.3 and 5.9 % at tt, slow and fast against at most 20).
   * - F11
     - Runs at a fixed 1.25 ps step take 42 steps a cycle at 19 GHz, below the 50 that frequency needs.
     - misjudges range rows
     - A maximum step of 1.0 ps in the osc and drift decks.
     - osc bench, mean step near 0.88 ps in the tt band sweep.
   * - F12
     - Fit and probe runs reuse one waveform file, so a run that ends without writing it is measured on the previous run's data.
     - a broken run reads as good
     - ``benches/lib/bench.py`` deletes every file that a deck's wrdata lines name before the run and fails the run if it was not written.
     - ``benches/lib/test_bench.py`` runs a deck that quits before its wrdata with a stale copy in place, and that case must fail.
   * - F13
     - Wire loads are missing on the PFD outputs, most top-level nets, the filter's mid node and the reference path, and the pump bench drives nothing through them.
     - flatters skew
     - Estimated wire loads on the detector's latch and drive nets, the pump's internal nets, the reference buffer, every net between blocks of ``circuits/nakar.spice``, and the top-level nets of the pump bench's deck.
     - Pump bench and loop bench. The filter's mid node carries 20 fF of wire in ``circuits/loop_filter.spice``.
   * - F14
     - The device-limit check covers the oscillator and its buffer only, not cml_div2 and out_buf.
     - damages a device unseen
     - Extend the check to the three cml_div2 stages and out_buf.
     - osc bench, row osc_device_limits, at every corner over both transients, met in the sign-off run of commit 367dfc0. It was not run at the crossings, where ``vco_tb`` checks the oscillator and its buffer only.
   * - A1
     - With the window mode forbidden in lock, re-centring during the trim had no comparator. At fast an 8-code trial moves vctrl by 0.15 V, past 0.85 V, and the reading comes from a railed loop.
     - blocks calibration
     - The window mode runs through calibration, trim included, and stops at the hand-over to the lock detector. The window is tested after each pair of tail states.
     - Logic bench case trial_leaves_window (df/dC_S three times the sweep's, two band steps inside the trim), with vctrl checked inside the thresholds at every sample. Pump bench with the comparator idle.
   * - A2
     - When re-centring steps a band in the middle of the search, the trim's zero jumps 5 to 11 codes while the bits already decided stay, so the search can end up to 11 codes off. osc_trim, holding band and vctrl, cannot show it.
     - misses trim_rule
     - Restart the search from the current code with steps of 8, 4, 2 and 1 after a band step, at most twice. osc_trim moves band and vctrl with the code as the loop does.
     - Logic bench case band_step_restarts_search (C_S 27 against a zero at 27.62). osc_trim re-centres each reading and restarts as the logic does (tests in ``benches/lib/test_phase_noise.py``). On the circuits of 01:05 UTC it showed the band bouncing at tt and failed. On the present netlist the tt search ends on code 15 in one band.
   * - A3
     - A kit flip-flop takes 0.38 ns from reset to output in the slow Liberty, so 0.25 ns of overlap at slow is out of reach with kit cells, and 0.45 to 0.49 ns with 6% mismatch gives 32 to 34 ps.
     - misses static_phase_error
     - A PFD of true single-phase latches with weak keepers and one OAI reset gate.
     - Not met at slow. ``benches/crossings.sh pfd_cp_charge`` gives a reset overlap of 288 ps at slow, 286 ps at ss_cold and 284 ps at slow MOS with fast passives, over 0.25 ns, on the work tree of 06:40 to 06:57 UTC (pfd_overlap_crossings in ``signoff/pending``). The pump bench's static error with 12 samples covers overlap times mismatch. Its worst was 23.0 ps at slow in the sign-off run of commit 367dfc0, against 25 ps.
   * - A4
     - Twenty kicks at three nodes for all 32 codes is 3.8 M points a corner, 32 to 64 minutes, against the 25-minute job cap.
     - breaks CI time
     - Kick one tank side and the emitter node at half the count, at a few codes interpolated between and checked at one more.
     - Not met. osc_trim printed 1,038 and 1,420 cpu_s at tt in the attempts of the third round, and its last runs at tt and slow passed signoff's 25-minute limit.
   * - A5
     - A temperature slope centred on 0.8 V lifts the gate bias past the varactor's 1.5 V gate-to-bulk limit at -40 C at fast, and the held code ends about 7 codes off at the far temperature end.
     - damages a device, costs phase noise
     - Hold the bias at 0.8 V at -40 C and let it fall with temperature. The drift bench prints the held code's phase-noise penalty at the far end.
     - Partly met. The lowest group's gate bias is 0.796 to 0.801 V at -40 C at every process corner, and the two upper groups sit at 1.1 and 1.17 V with smaller coupling capacitors. Their peak read 1.415 V after a fast control step at fast in the oscillator alone (Design failures, Oscillator tuning, third round). The osc bench's device-limit check covers the varactors and is met at every corner in the sign-off run of commit 367dfc0. The drift bench does not compute the phase-noise penalty yet (drift_held_code_penalty in ``signoff/pending``).
   * - Note, tail precharge
     - Switching eleven legs off at I1 shifts the tail reference, which a 10 kHz filter holds for about 16 us.
     - noted
     - tail_pre closes the precharge switch for 13 clk cycles (about 0.1 us) after every change of tsel.
     - ``benches/blocks/vco_tail_step.sp`` (tail current within +0.20 to +0.27 uA from 0.5 to 1.6 us after each step), and the logic bench checks tail_pre high for 90 to 140 ns after every change of tsel.
   * - Note, regulator start
     - The regulator's 5.8 us start-up at slow and the trim's retries take the cold-start budget to about 35 us of the 40 allowed, so the regulator must start within 3 us.
     - noted
     - A start-up branch in the LDO, no gate capacitor to vddh, and a 20 kohm bandgap filter.
     - ``benches/ldo_start.sp`` gives 2.19, 2.20 and 2.13 us at tt, slow and fast and 1.93 to 2.18 us at the four crossings (work tree of 05:29 UTC on commit 66fd5ed). The model bench adds any excess over the bias wait to cold_lock_us. In the sign-off run of commit 271c30f vdda sat at 2.607 V for one mismatch sample at slow and the pump bench stopped. The kit draws HBT area mismatch per instance, and the bandgap's one-emitter side was one device, so vdda spread by 63 mV (one sigma). That side is now four devices (33 mV), and in the sign-off run of commit 367dfc0 every sample ran.

Calibrating loop
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The C_S switches have a Q near 5 at 32 GHz, so node E's Q is 1.6 to 2.5 and its impedance 11 to 16 ohm over the codes. One code moves the tail filter's effect by 0.1 to 0.2 dB, and L_X was chosen to centre a displaced zero rather than the resonance.
     - the technique has no effect
     - An AC run of node E at the operating point over all 32 codes gives the resonance code, the impedance and the Q at 32 GHz. The switches are sized for a Q of 15 at ss, 125 C and 1.14 V, the bank holds the span that the corners need, and L_X is sized from the AC resonance.
     - ``benches/lib/node_e.py`` and ``benches/node_e_ac.sp``, printed by osc_trim (resonance_code, node_q, node_ohm, node_q_least) and judged by the project row node_q. The bank is 83 fF units behind 240 um switches, L_X 30.9 pH and C_X 1.2 pF: the AC run gives the 32 GHz resonance at codes 11, 4 and 22 with Q 6.49, 5.27 and 7.85 there and a least Q of 6.31, 4.82 and 7.80 over the codes at tt, slow and fast (schematic, work tree of 2026-12-23 01:30 UTC, band 16, vctrl 0.6 V). The first cut gave Q 2.57, 1.88 and 3.32. The smaller C_X, needed against squegging at fast, leaves no spare code at either end: 32.8 GHz at slow and 31.2 GHz at fast fall on codes 0 and 31. The rule's zero is not yet within two codes of the resonance (R2, P4)
   * - R2
     - The trim bench read f(I2) - f(I1) 2.2 ns after each tail step, while the base bias and the pair's self-heating still moved, and the time-step error did not cancel between readings.
     - row unmeasurable
     - Each reading is a stepped and a held run from one shared start at a fixed 1 ps step, read as the slope of their phase difference (``nakar_measure slope``), at the AC resonance code and two codes either side. The resonance code's pair is read 15 ns after the step, and the other four are read 2.5 to 4 ns after it and moved by the change that the resonance code's pair shows between the two windows. The logic's search is replayed on that table where it is monotonic, and a 0.5 ps pair runs at tt.
     - The slope reading's unit tests (tones with known steps of either sign, unequal steps, a missing file, a garbled line and too few crossings) in ``make test``. osc_trim at every corner: on the core of this tree the five-code table keeps one sign at every corner, so trim_rule stands in ``signoff/pending`` (Design failures, Trim reading from stepped and held pairs).
   * - R3
     - One code moves vctrl by 4.5 mV at tt and 0.85 mV at slow, while the comparator erred by 5 to 10 mV in trim mode at ss_cold, and the logic bench's comparator had 0.34 mV of offset.
     - calibration fails at slow and cold
     - The comparator's second stage opens at the falling clock edge after sample, a trim-only hold capacitor brings the trim's hold to 0.29 pF, and wider plate and auto-zero switches serve ss at 1.14 V. The logic bench takes the measured error and the one-code signal of each corner from one table.
     - ``benches/blocks/cmp_tb.sp``: trim_error_mv 0.77, 0.74 and 0.64 mV at tt, slow and fast and 0.61 to 0.87 mV at the four crossings (schematic). Logic bench cases comparator_tt, comparator_slow and comparator_fast, each with either sign of offset, from ``tests/cases/logic/corners.txt``. The one-code signal is at least four times that error only where osc_trim reads one, which no corner does yet. The window mode resolves 2.8 to 6.1 mV and not 10 mV at ss_cold (cmp_window_resolution in ``signoff/pending``).
   * - R4
     - The varactor gate bias (1 Mohm and 10 pF filters) sets the phase noise at 100 kHz at every code, about 15 dB above the tank's own estimate, so the tail trim moves the total by 0.009 dB and trim_rule would pass at any code.
     - row cannot fail
     - Each gate filter is 2 Mohm of rhigh with 100 pF of MIM. 10 Mohm left the top group up to 3 mV below its tap at fast through the gate's leakage.
     - Estimate from impulse sensitivity and .noise at tt, band 19 (schematic, work tree of 2026-12-23 00:30 UTC): the gate-bias share lies 6.6 to 11.6 dB below the tank's white share at codes 0, 16 and 31 and vctrl 0.45 and 0.6 V. osc_trim prints the spread over the codes with and without the bias source in ``make trim-full``. Slow and fast were not run.
   * - R5
     - The model's tail table was read 0.9 to 1.6 ns after the tail step at 0.6 V only, so the trim kept one sign at slow and fast.
     - calibration fails in the model
     - The model bench reads a stepped and a held pair at two codes either side of the AC resonance and at 0.35 and 0.85 V, and the model interpolates the step in code and vctrl.
     - Model unit tests on a known step table, a decision outside the table and garbled files. Project row calibration (model.cal_failures): not met, 3, 3 and 2 failed references at tt, slow and fast, because the step keeps one sign over the codes read (``signoff/pending``).
   * - R6
     - The pump bench drives the feedback net without tspc_div8's load and at the top band's pump code, while the 16 GHz lock bands use codes 3 and 4. The nominal static error at slow moves from -11.3 to -19.5 ps with both (figure carried from the review of the calibrating loop, whose run and kind are not recorded here).
     - misses static_phase_error
     - Load the feedback net as the top level does, buffer tspc_div8, read the error at the lock bands' pump code.
     - Not built, so static_phase_error is not met at slow although the pump bench passes it. It is repaired with the drawn core, when the pump bench is rebuilt on the extracted oscillator.
   * - R7
     - pump_settled is judged on the nominal runs only, and two slow samples drift by 3.02 and 3.33 ps against 3.
     - a validity check skipped
     - Judge pump_settled on every sample.
     - Not built. It is repaired with the drawn core, together with R6.
   * - R8
     - cold_start was met at slow and fast while the calibration failed at all three references.
     - a met row that is unmet
     - A cold start whose calibration fails prints no cold_lock_us, and cal_failures counts the references that failed.
     - Model bench at every corner. No corner calibrates yet, so cold_start and calibration stand in ``signoff/pending``.
   * - R9
     - The sign-off costs 276 CPU-minutes, so a 2-core machine needs at least 138 minutes against CI's 120, and two benches allowed 30 and 40 minutes.
     - CI cannot land on 2 cores
     - Pump samples lock at the nominal design's oscillator gains, the loop bench runs its ten-cycle run first, the osc sweep runs at the default reltol with shorter waits after a bit turns off, every bench's minutes key is 25 or less, and osc_trim stops after a failed search.
     - Not met. The spec check of the sign-off run in a fresh clone of commit 34fbd7c printed 14,452 cpu_s, and 15,592 (260 CPU-minutes) with its four faults: osc 2,901 s, osc_trim 3,983, pump 3,203 over 39 runs, model 2,148, loop 1,304 (its slow run failed), drift 808 (schematic, 8 cores shared by up to eight jobs). signoff_cpu_budget stands in ``signoff/pending``.
   * - R10
     - The regulator benches load vdda with 100 ohm, which damps its output. With current sinks the output impedance peaks at 26.3 ohm at 33.5 MHz at slow.
     - costs settling margin
     - Load vdda with current sinks of the blocks' currents in every regulator bench.
     - Not built. It is repaired with the supply-ripple study.
   * - R11
     - Datasheet tables came from uncommitted work trees, and the datasheet holds the run history.
     - figures no run reproduces
     - Regenerate every table from one clean-clone sign-off run named by commit, and move the history to the failure log.
     - Not done. It is repaired when the datasheet is regenerated on the drawn core.
   * - P1
     - A 100 pF gate filter precharged by the tail's 0.1 us pulse settles too slowly, and the pulse after each tsel change then moves every gate by 3 to 6 mV between the comparator's two samples.
     - blocks calibration
     - Each gate filter has its own precharge switch on the new pin gate_pre, driven from a follower of its tap, and the logic asserts gate_pre in the bias wait only.
     - ``benches/blocks/vco_gate_settle.sp`` at tt, slow and fast: the taps lie within 0.37 mV of their final values at the end of a 2.5 us wait and move by at most 0.002 mV when tsel and pre step (schematic). The logic bench checks gate_pre high in the bias wait only, and the reset test finds it known after reset.
   * - P2
     - The paired reading costs about 42,000 points a code, so five codes, the Richardson pair and the noise sweep come to 30 to 65 CPU-minutes a corner.
     - breaks CI time
     - Five codes, the half-step pair at tt only, and the noise sweep only after a search that passes (``make trim-full`` for the record).
     - Not met. osc_trim printed 1,424, 1,112 and 1,447 cpu_s at tt, slow and fast in the same run, against about 750 a corner, with 326,000 to 367,000 time points a corner.
   * - P3
     - At slow L_X's Q falls to about 8.7 and the switches' channel resistance doubles, so switches sized for Q 15 at 27 C leave node E at 4.2 to 4.9.
     - the filter buys little at slow
     - Size the switches for a Q of 15 at ss, 125 C and 1.14 V.
     - A unit and its switch alone: Q 22.2 at tt and 15.0 at ss, 125 C and 1.14 V (schematic, work tree of 2026-12-22 23:40 UTC). The node's least Q at slow is 4.82 (R1)
   * - P4
     - The one-code signal can grow only about five times, while the comparator erred by 5 to 10 mV at ss_cold, and a smaller varactor share of the swing would cut Kvco.
     - calibration fails at slow and cold
     - A comparator error of about 1 mV everywhere, and the varactors' conversion cut by a symmetric gate bias.
     - The comparator's trim error is 0.61 to 0.87 mV at every corner and crossing (R3). The symmetric bias is not met: the lowest group sits below its C-V knee over the whole window, and its knee needs about 1.1 V on the gate against the 0.8 V held at -40 C (Design failures, Varactor gate bias, fifth round). Three gate-bias attempts on a driven varactor deck did not cut the conversion without taking the gain below 320 MHz/V. With fixed capacitors in the varactors' place the tail-step reading is still +27.0 MHz at tt (schematic, stepped and held pair on commit 523b075), and the varactors' share is negative, so the offset sits in the cross-coupled pair and not in the varactors (Design failures, Varactor conversion against the rest of the oscillator, and Offset of the tail-step reading in the cross-coupled pair). A compensating varactor group whose level falls with the tail setting gave a zero at tt and slow on a scratch copy of the core, and none at fast (Design failures, Tail-step compensator prototype). It is not in the circuits.
   * - P5
     - A restart set the search's step back to 8, so the worst sequence that the limits allow took about 52 us against 40.
     - misses cold_start
     - A restart keeps twice the step still to come, between 1 and 8, and the lock windows start when the tail returns to I3.
     - Logic bench case worst_sequence_487_5: three discarded readings and two restarts lock at 39.68 us at 487.5 MHz.
