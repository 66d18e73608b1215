Design review
=============

The architecture was reviewed before any circuit was drawn, from three sides: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). Every finding was accepted and the plan was changed. A second reading of the plan added the cases R1 to R5, each worked by hand and then, where a part existed, by the shortest simulation that could show it. The last column names the run or test that shows the fix, or says that the part that carries it is not built yet, in which case the item stands in ``signoff/pending``.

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
     - End the search on the nearer band with one more count window. Re-centre after the loop closes by comparing vctrl with 0.45 and 0.75 V and stepping the band at most three times, then flag. A 5-bit band bank halves the step.
     - Logic bench cases at a band edge with a one-count error and at both ends of the reference range. Not built yet.
   * - L2, O1
     - The trim moves the carrier. One C_S LSB and the change of diffusion capacitance between I3 and I1 move it by hundreds of MHz, past the loop's reach, so readings come from a railed vctrl.
     - blocks lock
     - The osc bench measures df/dC_S and the shift between tail settings, and the model uses both. Re-centre after each C_S decision and after I3 returns. Readings outside the window are discarded.
     - osc bench figures for df/dC_S and the tail shifts; model cold start at every corner (model not built yet).
   * - L3, O3
     - The pair's diffusion capacitance grows with the tail current and shifts the frequency by tens of MHz at every code, while the tail resonance moves it by about 1 MHz per LSB. f(I2) - f(I1) may never change sign, and one LSB gives microvolts on vctrl.
     - misses trim_rule
     - Measure f(I) for all 32 C_S codes at every corner first. Choose I1 and I2 near start-up where the difference changes sign at the best code with at least 1 mV per LSB on vctrl. Hold the comparator's error below a quarter of that signal. Add a register code offset where the sign never changes.
     - The f(I) sweep at typical (``make fi-sweep``, recorded in the datasheet): the sign changes at codes 21/22 with I1 and I2 at 5 and 6 legs, and one LSB gives about 1.8 mV of vctrl. osc_trim at every corner is not built yet.
   * - L4
     - Bank switches are thin-oxide devices. Gates driven from the 2.5 V rail see 2.5 V, an off drain at vdd reaches 1.73 V with the tank swing, and one at ground conducts every cycle.
     - damages a device
     - Drive bank gates from vdd and bias every off drain near 0.6 V through at least 20 kohm of rppd.
     - osc bench, largest voltage across any device at every corner.
   * - L5
     - The rule reads the tail resonance at a mean tail current of 1.75 mA, but the oscillator runs at 4 mA, where the diffusion capacitance is 17 to 18 fF larger. The resonance then lies 5 to 6% below twice the carrier.
     - misses trim_rule
     - Centre the C_S bank on C_P at I3. Add a register code offset after the search, and report the rule's code, the best code at I3 and their difference at both temperature ends.
     - osc_trim at slow and fast. Not built yet.
   * - O2, B4
     - Kit flip-flops reset in 0.24 ns at typical and 0.46 ns at slow, so the PFD overlap is 0.35 to 0.6 ns. With 6% pump mismatch the static phase error is 28 to 40 ps. A 200 ns pump run has not settled.
     - misses static_phase_error
     - Budget the error as mismatch times the measured overlap. Match up and down within 3.3% at slow over the window with a cascoded pump, an equaliser and a replica loop. Run the pump bench for 1 us and read the last 40 ns.
     - pump bench with 12 mismatch samples at each corner. Not built yet. The loop bench's settling run reports the error without mismatch.
   * - O4
     - Trapezoidal integration shifts an LC oscillator's frequency by (wh)^2/12. Runs at I1 and I2 with different steps do not cancel that error, which exceeds the one-LSB signal. A noiseless logic bench also passes a failing trim.
     - row unmeasurable
     - Run both currents at one fixed step and show by halving it that the difference moves by less than a tenth of its one-LSB value. Give the logic bench a comparator with the budgeted offset and noise.
     - f(I) sweep: at 1.25 ps the difference did not converge, and at 0.625 ps halving the step moves it by 0.07 of its one-LSB value (datasheet). The noisy-comparator logic case is not built yet.
   * - B1
     - At 50 steps a 16 GHz cycle, 0.6 us of the whole transistor loop is 480,000 steps, an hour or more a corner.
     - breaks CI time
     - Use the two-run scheme at every corner: a settling run with a phase-domain oscillator and divider fitted at the corner, and ten reference cycles on transistors started near lock. Keep the single run as a recorded make target.
     - loop bench rows lock_* at every corner; ``make loop-single`` and its record.
   * - B2
     - Phase noise of 32 codes by 20 to 50 kicks each costs 1.6 to 3.5 million steps a corner.
     - breaks CI time
     - Put all codes in one transient with stepped codes, use 10 kicks over half a cycle, and budget 20,000 steps a code. The 50-kick sweep is a recorded make target.
     - osc_trim CPU time in the datasheet. Not built yet.
   * - B3
     - The bench table summed to 430 to 480 CPU minutes with planted faults, 54 minutes or more on 8 cores.
     - breaks CI aim
     - Count every job in steps times a measured cost a step, cap each job at 25 minutes and keep the loop bench's characterisation to what the comparison needs.
     - CPU time of each bench in the datasheet.
   * - B5
     - 64 degrees was a continuous-time figure. About 1.5 ns of loop delay and 0.1 pF of vctrl loading take it to 60.6 degrees.
     - costs margin
     - Design at x = 5 (C1 36.5 pF, C2 1.52 pF, R 4.36 kohm) for 64 degrees after delay and loading, and model the delays.
     - model rows bandwidth and phase_margin at typical. Not built yet.
   * - R1
     - The loop locks cold with vctrl high in the window, and the die then warms. An LC oscillator with junction, diffusion and MOS capacitance drifts far more than the window can follow, and re-centring runs only at start-up, so lock is lost in service while every bench, each started afresh at its own temperature, passes.
     - loses lock
     - The case holds. ``benches/drift.py`` locks at -40 C and warms to 125 C at typical process with the codes held: band 19 locks at 0.706 V cold and needs 0.88 V hot, outside the 0.35 to 0.85 V window. The fix (temperature-compensated varactor bias, a wider fine range, or re-centring in service) is not made yet.
     - ``benches/drift.py``, recorded in the datasheet. Listed in ``signoff/pending`` as still open.
   * - R2
     - The trim needs the loop locked at I1 and I2, near oscillator start-up, where the tank swing is a tenth of that at I3. If the first CML divider misses cycles there, the trim reads a false sign. No row shows it, because the ten-cycle transistor run starts at I3.
     - misses trim_rule
     - The first divider's least input at 16 GHz is 23 mV a side at typical, 32 mV at slow and 18 mV at fast (divider block bench). The osc bench gives the buffer's output at I1 (5 legs) as 170, 110 and 230 mV a side at typical, slow and fast, three times or more what the divider needs. The ten-cycle transistor run at I1 at every corner and both ends of the range is not built yet.
     - Listed in ``signoff/pending`` until the run at I1 exists.
   * - R3
     - Re-centring stops with vctrl just inside the window, the tail steps to I1, and the frequency shift takes vctrl out of the window. The reading is discarded, no C_S decision follows, and re-centring does not run again, so the trim retries forever or skips a bit.
     - blocks trim
     - Re-centre after entering I1 and after every discarded reading, then repeat the reading, with a bounded retry count that flags a failure and fits the 40 us budget.
     - Logic bench case with vctrl just inside the window at I3. The logic is not written yet, and the rule stands in its ``signoff/pending`` row.
   * - R4
     - When f(I2) - f(I1) never changes sign, the search ends on a range end at every die and a fixed code offset gives the same code everywhere, which is no calibration. The logic would then flag a failure and keep the old codes, so the part does not use the code that the row judged.
     - misses trim_rule
     - Choose I1, I2 and the tail network so that the sign changes inside the code range at every corner. osc_trim must use the logic's search and failure rules and fail without a crossing.
     - The f(I) sweep at typical (``make fi-sweep``) shows one sign change, between codes 21 and 22, with I1 and I2 at 5 and 6 legs, which the circuit now uses. A first phase-noise estimate puts the best code at 31, which a code offset of about 10 would reach. Slow and fast are not swept, osc_trim is not built, and the rule stands in its ``signoff/pending`` row.
   * - R5
     - One pump run at an unstated vctrl meets the static phase error at mid window while the pump fails at 0.85 V, where the slow corner leaves 0.29 V across the cascoded PMOS source.
     - misses static_phase_error
     - Run the pump bench in lock at both ends of the window with mismatch, and report the larger error and spur, with the highest oscillator gain of the corner for the spur.
     - The pump bench is not built yet, and the rule stands in its ``signoff/pending`` rows.
