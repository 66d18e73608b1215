Design failures
===============

Each entry is a design failure with its cause and the fix, or the reason that it is not fixed. The sections from Oscillator to Loop benches hold the failures met while the first transistor cut of every block was built and the loop was first closed. The later sections hold those met in the second round of work, part by part. Figures are from schematic simulation or from the loop model, as each entry says.

Oscillator
----------

Tank at 20 GHz
   The first tank had too little capacitance. A fixed differential MIM capacitor was added and band 16 was re-centred from the measured band ends.

Bank switch bias at 0.4 V
   The off-drain dividers were drawn 60 kohm over 30 kohm. The two legs were made equal for 0.6 V.

C_S bank too weak
   A 3 fF LSB moved the tail resonance by only 3 % either way, because node E already carries about 240 fF. The LSB is now a 16 fF MIM with a 7 um switch (about 9 fF of change a code), and L_X was lowered to 63.5 pH.

Tail current spread
   A reference of (vdda - Vgs)/R into an hv NMOS diode spread the tail current from 3.6 to 5.3 mA over the corners. An npn reference, (vdda - Vbe)/R, holds it at 3.73 to 4.42 mA.

Buffer common mode
   DC-coupled 1 mA followers gave 1.78 V of common mode and too little swing at slow. The followers were made Nx=2, the level shift is a bypassed resistor, and the sinks are driven from the opposite tank node. A 50 fF sink drive rectified and pulled the common mode to 1.40 V at fast, so it was cut to 25 fF.

Squegging
   With 216 fF of base coupling the class-C base drive and the 3 pF C_X made the envelope squeg near 1.3 GHz, and 55 fF still did in band 0 at fast. 40 fF of coupling cured it.

Varactor gate stress
   The varactor gate reached 1.55 to 1.66 V against the bulk at fast in band 0 with a 0.9 V gate bias. The bias was lowered to 0.8 V, which moves most of the tuning into the lower half of the window.

Bank drains below ground
   Off bank drains dipped to -0.03 V at fast in band 0. The pull-downs were scaled with the bit weight.

Amplitude against vctrl
   Varactors 0.5 um long swung the amplitude by 30 % over the window through their channel resistance. They are 0.25 um long.

Band steps at the carries
   The steps at the binary carries grew to 1.3, 1.6 and 1.9 mean steps at the bit-2, bit-3 and bit-4 carries, and at slow bands 15 and 16 did not meet (overlap -4.8 % of the step). The cause is the rppd bias divider, which puts the same 7.7 fF on every switch node whatever the bit weight. In series with the MIM it takes a larger share of the small bits, so bit 0 switched only 0.80 of its binary share. An .ac of the bank with ideal bias resistors gave equal steps. The MIM plate of every bit is now sized so that a unit steps like a bit-4 unit, and bit 4 is a third of a step short on purpose, because an off switch node recovers from its charge kick through 21 kohm in about 6 ns at slow and the bands after a carry read low until then. The least overlap is now 87 % of the step.

Dividers
--------

Latches that never toggled
   A noiseless simulation held the symmetric latch state, so the divider never started. One master load is 2 % longer, an offset of about 0.5 mV.

Load resistors a thousand times too wide
   A width expression was written in metres. The loads are now sized in micrometres.

rppd head resistance
   rppd adds about 70 ohm um at its heads, so loads and degeneration read 20 to 45 % high. Every length now subtracts the head.

No operating point with TSPC dividers
   Dynamic TSPC nodes float at DC. The loop deck gives every node 1 Gohm to ground for the operating point.

Slow converter start
   A 40 kohm by 150 fF bias delayed the first 2 GHz edge to 8.6 ns at slow. It is 25 kohm by 60 fF.

Phase detector, pump and comparator
-----------------------------------

Both steering switches off
   The complementary drives crossed at mid-rail, so both switches of a steering pair were off together and the source nodes collapsed, giving -20 fC a cycle at zero phase error. The final drivers are skewed, the complement goes through a pass gate for equal delay, and a weaker dn pull-down nulls the net charge.

Replica loop in positive feedback
   The replica amplifier compared its replica with vctrl and drove the up-source gate. In the closed loop it followed the filter's proportional ripple, and because a higher vctrl raised the up current, the pump's net charge grew with every excursion. The settling run oscillated between 0.25 and 1.05 V from a 50 ps start. The replica now sees vctrl through a 0.6 us low-pass of rppd and cap_cmim, and the amplifier's tails are cut to 5 uA, so its trim current into the up-source gate stays within 10 uA either way. The up-source diode is trimmed so that the trim current is small at typical.

Replica amplifier short of gain
   The first bounded amplifier scaled its output mirrors to a quarter. At slow and 0.85 V only its NMOS pair conducts, and the replica sat 61 mV off its reference, for 3.75 % of mismatch. Smaller tails with 1:1 mirrors and wider input pairs bring the worst DC mismatch to 1.79 %.

Comparator too slow at slow
   Stages of L = 1 um at a few uA and delay cells used up the 4 ns evaluation half at slow. The stages are 0.5 um long and wider.

Comparator thresholds loaded the bandgap
   The window thresholds were an 8 uA divider on vbg, whose 50 kohm output filter dropped 0.3 V under it, so vbg fell to 0.9 V. The divider now hangs on the regulated vdda.

Regulator
---------

Bandgap voltage and slope
   The first Brokaw cell gave 1.17 V rising by 0.4 mV/K. The core now sits at the npn13G2 zero-slope point near 1.045 V, and a tap lifts the output to 1.2 V.

Bandgap Vce
   Q1 ran at 2.1 V collector-emitter with its base behind 3 kohm. hv NMOS cascodes hold both cores at 0.45 to 1.2 V.

Sink compliance
   A 4u/2u sink lost 13 % at slow with 0.3 V across it. It is 16u/2u.

LDO rejection
   Plain Miller compensation tied the pass gate to vdda and gave 3 dB of rejection at 10 MHz. The Miller current now enters the cascode source, and a capacitor from the gate to vddh keeps the gate with the supply. A 0.45 um pass device limited rejection through its output conductance, so it is 1.2 um long. Supply ripple on the cascode bias reached the gate, so that node has 9.6 pF.

LDO start-up
   A 33 uA tail into 60 pF of Miller capacitance took 14 us to start. The tail was tripled and the Miller capacitor halved.

Loop benches
------------

Wrong bandgap state in large decks
   The operating point of the whole loop settled the bandgap at 0.91 V, and forcing the tank nodes with .ic held vdda up through the coil, so the regulator was off at the start of the transient. The decks now start the oscillator from a small imbalance on its bases, and hold the regulator nodes at their values from a separate operating point of the regulator alone.

Reference lead lost in the buffer
   The ten-cycle run placed the reference source 100 ps ahead of the first feedback edge, but the errors are read at the PFD input, after ref_buf. At slow the buffer's 106 ps took the whole lead, the run summed only 14 ps of error and the correction ratio read -6.7. The bench now measures the buffer's delay in its first pass and places the buffered edge.

Divide count of 31 and 33
   A feedback edge that falls within femtoseconds of an oscillator edge is counted in one period or the next as the supply ripples, so a correct divider read 33 at fast. The count now moves every feedback edge by the same share of an oscillator period to the middle between two oscillator edges. The first version of that shift took the circular mean in (-0.5, 0.5] and moved the last edge past the window at slow, which read 31. The mean is now taken in [0, 1) and the oscillator edges are taken over the whole record.

Correction counted from zero error
   The correction ratio compared the control-voltage change with the pump charge of the raw phase errors, but the pump's charge is zero at the settled error, not at zero. At slow the 15 ps settled error took 15 % off the ratio. The prediction now counts each error from the settled error of the settling run.

Oscillator, second round
------------------------

Tail noise above target with a larger filter alone
   The 20 kohm resistor of the tail reference filter is the main source at 100 kHz, and its noise on the capacitor falls only as the square root of the resistance. In .noise at tt, 20 kohm with 95 pF still gave 0.37 nA/sqrt(Hz), and 2 Mohm with 95 pF gave 0.071 nA/sqrt(Hz) above a floor of about 0.06 nA/sqrt(Hz) from the legs themselves. The filter is now 2 Mohm and 40 pF, and every leg has 500 ohm of rppd degeneration, which halves the gain from gate noise to tail current, for 0.057 nA/sqrt(Hz) at tt (20.4 dB below the first cut).

Divider latch initial condition broke the operating point
   With the start-up asymmetry moved out of cml_div2, an .ic on the master node mp made the operating point fail whenever the TSPC dividers were in the deck, and the .ic on the regulator nodes and tank bases failed in the same way once the whole chain was in the osc deck. The benches now start the latches and the tank with a 3 fC current kick at t = 0 and guide the regulator with .nodeset.

Gate bias slope too steep
   The first PTAT gate bias fell by 1.1 mV/K (0.79 V at -40 C to 0.61 V at 125 C), and the drift bench at tt then showed vctrl falling by up to 0.12 V as the die warmed. The lower bias at 27 C also cut Kvco by about 40 %, because the varactor then worked away from the steep part of its C-V curve. The divider source was cut from 36 kohm to 21 kohm and then to 10 kohm, with 0.8 V kept at -40 C.

Temperature hold missed at slow
   The temperature_hold row (drift bench) was attempted three times, each time with another gate bias slope. The cause is the varactor and not the slope. At slow its C-V knee sits near vctrl 0.6 V, so a band gains only about 28 MHz from 0.6 to 0.85 V, and a lock above the knee at -40 C finds no headroom at 125 C. The row stays in ``signoff/pending``, and a fix needs a higher gate bias at the slow corner with less gate swing, a bias that tracks the varactor's threshold, or lower re-centring thresholds.

   1. 1.1 mV/K (36 kohm source) gave 0.085 V of margin at tt in a standalone run of ``benches/drift.py``.
   2. 0.64 mV/K (21 kohm) gave 0.21 V at tt and -0.052 V at fast, and at slow no measured band held 16.4 GHz at 125 C between the re-centring thresholds (standalone runs).
   3. 0.33 mV/K (10 kohm, with the coil Q at 11.9 and I1 and I2 at 8 and 10 legs) gave 0.211 V at tt, 0.205 V at fast and -0.167 V at slow (``signoff sim`` runs), and -0.164 V at slow when rerun on the work tree of 02:26 UTC.

Oscillation lost at I1 at slow
   With the metal's coefficient in the coil model its Q falls from 11 at 27 C to 8.1 at 125 C, and at slow the tank stopped oscillating at 5 and 6 legs. The coil and tail inductor were set to Q 11.9 at 27 C, and I1 and I2 moved to 8 and 10 legs, with the low group on for either select. Band 15 at I1 still dies at vctrl 0.35 V at slow and holds 0.17 V at 0.45 V, so the divide count is read at the re-centring thresholds, where the trim reads.

Varactor gates slow to follow a control step
   The AC-coupled varactor gates were biased through 20 kohm (7 ns), and the benches read band ends 0.3 ns after each control step, so the drift bench saw curves that fell between 0.35 and 0.6 V at slow. The gate resistors are now 2 kohm (0.7 ns, for about 3 % of the tank's Q), and the benches wait 1.2 ns after a control step and step vctrl up and down on alternate bands.

Band overlap read low after bank carries
   The osc bench read band 16 about 50 MHz low 1 ns after the 15 to 16 carry and still 22 MHz low after 3.5 ns, because the nodes of the switches that turn off recharge to 0.6 V through 21 kohm, and the least overlap read 26.6 % at tt. The bench now visits the bands in Gray-code order and waits 1.2 ns after a bit turns on and 2 to 5 ns after one turns off, by the bit.

Divider chain doubled the cost of a time point
   With three CML stages, the converter and both TSPC dividers in the deck, a time point cost about twice as much. The band sweep keeps the second divider alone as the first one's load, and only the short divide-count run carries the whole chain.

Tail trim bench
---------------

A-B-A readings drifted apart on the first tail reference
   With the first cut's tail reference filter (20 kohm, 0.95 pF) the second I1 reading of a code sat 1.8 MHz above the first, against a one-code signal near 1 MHz, because each tail step kicked the leg gates and the filter took tens of nanoseconds to recover. The reference now has a 40 pF filter capacitor, and the bench holds pre low through every transient, as the sequencer leaves it after its precharge pulse.

Operating point lost at some bands
   The transient's operating point with the regulator's initial conditions failed at band 19 at tt ("Transient op failed", with the VBIC thermal limiter reporting NaN), while the neighbouring bands started. A slightly different tank imbalance finds the operating point, so ``phase_noise.transient`` retries with two other imbalances and fails on any other error.

Kicks under a settling code change
   With several codes kicked in one transient, each code change stepped the control voltage, and the varactor gate was still settling under the kicks, so the later codes' responses carried offsets of the order of the responses themselves. Every code is now kicked in a transient of its own, started at that code and control voltage.

Kick responses compared by index
   The first linearity and convergence checks compared the kicks of two runs one by one and reported changes of twice the peak response, because the carrier phase at a given kick time differs between runs. The comparison now interpolates the reference response at the other run's kick phases.

Control voltage predicted from a secant gain
   The tuning curve of the revised varactor bias is strongly compressed (about 1.2 GHz/V at 0.4 V and below 0.1 GHz/V above 0.7 V at tt), so the control voltage predicted from the secant over 0.5 to 0.7 V missed the target by up to 100 MHz at the high codes. The bench now interpolates tuning curves measured at five control voltages at I3 and three at I1, takes the local gain from a parabola through the nearest three points, and adds every trim reading to the I1 curve.

Tail steps ring for over a nanosecond
   After a step between I1 and I2 the carrier rings with a period near 1 ns and an initial swing of 40 MHz, and it comes within 0.1 MHz of its final value only about 1.5 ns later. The readings now wait 2.2 ns after every tail step, and an I2 segment of the same length precedes the first I1 reading so that both I1 readings follow the same step.

One picosecond is too coarse for the rule
   With the readings at 1 ps, halving the step moved f(I2) - f(I1) at the rule's code by 1.6 times the one-code signal at tt (0.38 MHz). The readings went back to 0.625 ps, the step that the first f(I) sweep had settled on. At slow, where the one-code signal is only 0.25 MHz, even 0.625 ps moves it by 0.27 of the signal when halved, so the step check still fails there.

The two I1 readings drift apart
   The second I1 reading of a code sits 0.2 to 0.5 MHz above the first at tt and about 1.1 MHz above it at slow, always upward, against one-code signals of 0.25 to 0.4 MHz, so the readings fail the drift check by a factor of 2 to 45 although the A-B-A order cancels a linear drift. The drift is slower than the 13 ns reading and was not traced to one node. The base bias (about 12 ns) and the varactor gate coupling (about 6 ns) both settle on that scale after the start from the operating point.

Held bias point without an operating point
   At slow the operating point of the noise deck, with the tank sides, bases and emitter node held at one bias point of code 0, failed by gmin and source stepping, and ngspice fell back to a 10 us transient operating point of the whole deck, which ran past signoff's 25-minute limit. It is not fixed. The held-noise runs need a bounded fallback, or bias points taken nearer the operating point.

Trim rule gives no rule code
   osc_trim gives no valid rule code at any corner (circuits of 01:05 UTC), because the zero of f(I2) - f(I1) follows vctrl, the one-code signal at slow is 0.23 mV of vctrl, and at fast the sign never changes. The trim_rule row stays in ``signoff/pending``. The three attempts, all at tt on the uncommitted work tree of 2026-12-22 with standalone runs of ``benches/osc_trim.py`` and the change made outside the repository, were the following. A register code offset can only act on a search that ends, so it was not tried.

   1. No change, circuits of 00:53 UTC. Re-centring found no band for code 16 at I1, because band 18 reaches 16 GHz at I1 only near 0.44 V and band 19 only above 0.75 V.
   2. Readings accepted anywhere in the control window (0.35 to 0.85 V) instead of between the re-centring thresholds, circuits of 01:05 UTC. The sign never changed, with f(I2) - f(I1) of -16.0, -11.1, -6.7, -5.0 and -4.4 MHz at codes 16, 24, 28, 30 and 31 (vctrl 0.48 to 0.43 V), and the I1 readings drifted by up to 0.34 MHz.
   3. Readings taken one band higher, at vctrl 0.61 to 0.72 V, circuits of 01:05 UTC. The sign changed between codes 20 and 21 and the search ended on code 20, but the one-code signal was only 0.38 MHz, the I1 readings drifted by 1.23 of it, and halving the step from 1 ps to 0.5 ps moved the difference at code 20 by 1.62 of it.

Phase detector, pump and pump bench
-----------------------------------

Pump mismatch from a one-finger replica
   The replica and bias devices were single short fingers, so the replica alone set the up-down match (about 5 % sigma). The source, replica and bias units were rebuilt as long devices with a source switch each, for about 1.2 % sigma of DC mismatch at slow over 8 seeds.

Detector latch outputs stopped short of the rail
   With the slow edge of the buffered reference, the falling latch output coupled the precharged node down through the gate of its pull-down, so the reset fired before the output reached ground and the dummy switch gate rose only to 0.84 V. Weak keepers on both precharged nodes hold them high, and the pulses now reach the rails without a delay chain in the reset.

Equaliser thrown into a wrong state at start
   Starting the pump bench with the detector enabled and the feedback clock at mid-level made a first pulse that drove the dummy node to 1.0 V, where it stayed and gave about 120 fC of extra up charge a cycle. The bench now enables the detector mid-period with both inputs low, and the equaliser got twice the bias and four times the capacitance on the dummy node.

Equaliser offset dominated the mismatch spread
   The equaliser's small input pairs and mirrors (up to 7 mV of offset sigma) held the dummy node off vctrl, and the switches then shared charge on every pulse, for about 8 ps sigma of static error at slow. The pairs and mirrors were enlarged about eightfold in area.

Static error moving with the window end
   With equal DC currents the locked error still ran from -22 ps at 0.4 V to -2 ps at 0.8 V at slow, from the switching transients of the steering pairs. The pull-down of the dn driver trims the width of the down pulse and centres the error, to within about 9 ps nominal at every corner and both window ends.

Lock too slow to settle at the high window end
   The top band's gain falls to 120 to 300 MHz/V at 0.8 V, so a lock started at zero phase error had not settled after 300 ns. Each lock is now started at the phase where a run with vctrl held gives zero net charge, found by a secant through two short held runs.

Bandgap operating point failed in one mismatch sample
   The lock deck held vdda at the bias deck's loaded value with no load of its own, and one slow sample's operating point failed on the bandgap's HBT. The deck now loads vdda with the same 100 ohm as the bias deck.

Planted equaliser swap fails the run, not the figure
   With the equaliser's inputs swapped the static error reaches several hundred picoseconds and the lock does not settle, so the bench exits with an error. The ref_spur row is then not measured at any corner, which signoff counts as a failure of the row.

Control logic
-------------

Retries spent on one reading
   With vctrl at I1 just inside a threshold that the I2 state crossed, re-centring at I1 found vctrl inside again, so every retry repeated the same discarded reading and the trim failed (10 of 31 band offsets on the loop model with the I1-to-I2 step twelve times the f(I) sweep's). A discarded reading now steps the band by one away from the crossed threshold before it is repeated. No offset fails at six times the sweep's step, while at twelve times (about 0.24 V at code 31) 6 of 31 still run out of restarts.

Loss of lock missed with the loop railed near the target
   With the trim sign inverted, a 2.5 % reference step left the loop railed about half a count a window short, so every window read within one count and lock stayed asserted while the loop slipped cycles. The detector now sums the count errors of contiguous windows, which stays within a count in lock, and declares loss on that sum (loss_near_target case).

Relock started by manual codes
   Manual codes written in lock broke the loop, and the detector restarted the calibration while the override was still set, so the locked codes were lost on release. With any override enabled, a loss now only returns the detector to its wait.

Band 31 cannot be re-centred
   With the target at mid window of band 31, the I1 state and a trial take vctrl below 0.45 V and no slower band exists, so the trim ends with cal_fail and C_S at its default. That target is 14.7 GHz at tt, outside the product's range, and the case range_end_band_31_no_step holds this behaviour.

Band bounce with an oversized step
   A band moved 93 MHz on its own made a 197 MHz step (0.37 V at 534 MHz/V), wider than the 0.3 V between the thresholds, so re-centring stepped back and forth and flagged cal_fail after three steps. The bank's steps must stay below 0.3 V of vctrl in every band, and the band-edge case now moves all bands together.

Restart repeated the whole search
   A restart of the trim, after re-centring had stepped the band, went back to a step of 8. The sequence that the retry and restart limits allow (three readings discarded at the first decision and two restarts after the one-code step) then locked 50.90 us after reset at 487.5 MHz (case worst_sequence_487_5 on the loop model, work tree of 2026-12-22 at 23:06 UTC with the old restart). A restart now keeps twice the step it had reached, from 1 to 8. The lock windows now start when the tail returns to I3, in place of after the final re-centring, and begin again once a band step of that re-centring has been acquired. The case then locks at 39.68 us, and cold_487_5 at 30.96 us against 32.10 us before (``signoff sim signoff/nakar.toml logic --corner tt`` on commit 18147c4, loop model).

   1. Twice the step, with the final reading counted as a step of 1 (a step of 2 after the fourth decision): 44.18 us (commit ced0c30).
   2. Twice the step from 1 to 8, with the lock windows after the final re-centring as before: 40.82 us (work tree of 23:07 UTC).
   3. As 2, with the lock windows running through the final re-centring: 39.68 us (commit 18147c4).

Narrow restart bracket against a moving zero
   A band step moves the trim's zero by 5 to 11 codes, because the zero follows vctrl, while a restart after the step-2 or step-1 decision keeps one or two codes either side. A scratch case on the loop model (not kept, commit 18147c4, 500 MHz) shifted the tail tables by a fixed number of codes at every band step inside the trim and forced a band step after a chosen decision. The trim ended within one code of the moved zero after the step-8 decision for moves of 2, 5 and 6 codes, and after the step-4 decision for the same moves. After the step-2 decision, moves of 5 and 6 codes ended in cal_fail with C_S left at 16, and after the step-1 decision so did moves of 2, 5 and 6 codes. A move of 11 codes failed after every decision (after the step-8 decision the moved zero lay beyond code 31). It is not mended, because a wider bracket after a late restart costs the worst sequence its margin (attempt 1 above).

Trim off the zero with the comparator's error at slow
   The comparator cases read osc_trim's one-code signal and the comparator's worst trim-mode error per corner from ``tests/cases/logic/corners.txt``, which holds provisional figures of earlier runs. At slow the signal (0.85 mV a code) is a twelfth of the error (10 mV), and with 7.5 mV of offset and 0.83 mV rms of noise the trim ends 7.4 and 10.6 codes from the zero, where the offset puts it, with no calibration failure flagged (``signoff sim signoff/nakar.toml logic --corner tt`` on commit 18147c4, loop model). A single reading cannot tell an offset from a signal. At tt (4.47 mV against 2 mV) and fast (2.0 mV against 2 mV) the signal is also below four times the error, and the trim ends within 1.6 codes of the zero. The miss belongs to the comparator and the oscillator and is judged by the model's calibration row, so these cases pass on the logic's behaviour.

Loop model
----------

Phase integral missed a fast ripple pole
   The model's step response disagreed with the closed form of a second-order loop by 8.7 % of the step when C2 was made small, because five-point Gauss-Legendre over a whole 2 ns interval cannot follow a 45 ps filter time constant. The phase integral is now taken in pieces of half the filter's time constant, and the same test passes within 3 %.

Whole top level in the oscillator decks
   The first band deck ran the whole top level and had used 14 CPU-minutes at tt without finishing. The band and tail decks now keep only the blocks that load the tank (regulator, oscillator, buffer, the first two dividers and the output buffer), and the divider's latency comes from a separate 5.5 ns run with the converter and the TSPC divider.

Readings depended on the direction of the vctrl step
   With every band read at three control voltages in 0.2 ns steps, bands read upwards gave about 20 % more gain than bands read downwards, because the bank switch nodes and the varactor bias had not settled. All bands are now read at the hold level in Gray-code order after 1.0 ns, and the control curve is read only in the lock band, with 0.4 ns after each step.

Singular matrix in the pump sweep
   After the current code changed between DC sweeps, ngspice reported a singular matrix at the bandgap's filter resistor before gmin stepping recovered, and the bench voids any run with that message. The pump deck now sets rshunt to 1 Gohm, as the other top-level decks do.

Edge search asked for more edges than the record held
   The divider latency asked the measurement tool for 60 edges of each stage, more than the 2 GHz converter output has in the read window, and the tool failed as it must. Each stage now asks for the two crossings from one and a half input periods before the later stage's edge and takes the last one before it.

Comparator threshold runs read too early
   The threshold run stepped vctrl by 0.3 V to just below the upper threshold and read the upper ramp two cycles later, when the comparator's left plate and threshold divider had not settled and its auto-zero stored about 0.64 V. At slow the upper window still reported 1 at 30 mV below its threshold within six ref/4 cycles of the step and decided right after 14. The run now waits 14 cycles before the upper ramp, and the slow recovery is left to the comparator and the logic, because a re-centring that switches modes can read its first decisions wrong.

Variable steps voided the trapezoidal correction
   The band deck took a median step of 0.86 ps against the 1.25 ps asked for, because the truncation-error control shortened it, so the correction for the trapezoidal rule (about 21 MHz at 1.25 ps) was wrong by about half. The oscillator decks now set trtol to 1000, which holds the step at 1.25 ps and also takes fewer points.

Lock band chosen on the flat part of the curve
   At slow the band nearest 16 GHz at the hold level (band 12, 15.966 GHz at 0.6 V) reached only 15.987 GHz at 0.85 V, so the bench found no lock voltage. The lock band for the curve and the tail table is now the band just above 16 GHz at the hold level, which locks below 0.6 V where the gain is highest.

Read window too short for the slowest band
   With the band read window cut to 0.2 ns, band 31 at slow (14.17 GHz) showed only two rising crossings in a window, and the measurement tool refused it, as it must. The window is 0.25 ns again, at least three and a half periods at 14 GHz.

Bandwidth and phase margin missed at tt
   The model bench missed both rows at tt in three runs as the circuits changed. The cause is the pump table, taken from the window secant of the oscillator gain while the gain at a band's lock voltage ranges from about 60 to 930 MHz/V. The fix belongs to the pump table and the varactor's curve, so the rows stay in ``signoff/pending``.

   1. Tree of 00:37 UTC (code 3 everywhere, filter of 4.36 kohm, 36.5 pF and 1.52 pF). Band 18 locked at 0.73 V with 66 MHz/V, for 0.81 MHz and 36 deg.
   2. Tree of 01:23 UTC (same pump and filter, new oscillator bias). Band 17 locked at 0.51 V with 921 MHz/V, for 6.73 MHz and 58.6 deg.
   3. Tree of 01:45 UTC (ICP_TABLE filled, filter of 3.62 kohm, 44.0 pF and 1.83 pF). Band 17 got code 5 (498 uA) at 923 MHz/V, for 7.59 MHz and 59.5 deg.

Loop benches, second round
--------------------------

Kit cells defined up to three times in a run's cell file
   The netlist that signoff hands to a command bench carries each kit standard cell once for every block that uses it, so sg13g2_dfrbp_1 appeared three times and ngspice warned of ignored redefinitions. ``write_cells`` in ``benches/lib/bench.py`` now keeps the first copy of each subcircuit and fails the run if two copies of one name differ.

Thermal limiter NaN in every log
   "The temperature limiting function received NaN" comes from ngspice's limiter on the self-heating node of the VBIC model that npn13G2 uses with selft=1. A single npn13G2 held at a base-emitter voltage of 0.1 V or less prints it at the operating point, and in the loop decks the bandgap's HBTs pass through cut-off during the operating-point iterations. The bench accepts the message only before "Initial Transient Solution" and fails the run otherwise, and ngspice runs line-buffered so that the order in the log is the order of events.

Top-level operating point fails with vctrl held by .ic
   The operating point of the ten-cycle and settling decks failed ("Transient op failed, timestep too small") at some lock voltages whenever vctrl and the filter's mid node were held by .ic, and converged without the comparator, without the pump, without the .ic, or with vctrl driven by a source. The bench now solves that source-driven operating point first and hands its node voltages to the deck as .nodeset. Even the source-driven operating point failed once while the pump and PFD were being changed, so the start of the transistor decks still depends on those blocks converging.

Settling run stalls at one reference edge
   The settling run cut its step to about 1e-18 s at one reference edge, once until it failed and once until it recovered, and wrdata printed rows with one 11-digit time that the measurement tool refuses. The deck's regulator now carries 100 ohm in place of the blocks it feeds and sits behind 0.1 ohm like the other decks, and the bench keeps the last of any rows that print one time, failing if more than 1 % do. Which change, if either, removes the stall itself was not isolated.

Feedback period alternates from cycle to cycle
   In the detector-off probe run at tt the feedback period alternated between about 1999.3 and 2000.7 ps, with a slower drift of about 0.06 ps per two cycles. A gain figure from the first and the tenth period alone would read that alternation as a frequency change larger than the pump's, so tr_gain_ratio compares the first two with the last two periods.

Fit runs drove vctrl through 4.36 kohm
   The oscillator fit drove vctrl through a 4.36 kohm resistor with nothing at the carrier, which leaves the varactors' channel side free to swing at the carrier and twice the carrier, unlike the loop where C2 holds it. The fit now drives vctrl through 100 ohm, which also lets the control ramp settle within about 50 ps, so the gain and the varactor load come from one run around the lock voltage.

Lock voltage at the top of the window with little gain
   With the new oscillator the band whose frequency at 0.6 V lay nearest 16.0 GHz (band 18 at tt) locked at 0.80 V, and after the symmetric fit at 0.907 V, outside the window, where the gain is about 60 MHz/V. The fit now takes a secant from 0.6 V to the nearer re-centring threshold for the two bands on either side of the target, keeps the one whose lock voltage lies nearer 0.6 V as re-centring would, repeats the symmetric run once if the lock falls outside it, and fails if the final lock voltage is outside the window.

Correction ratio above 2 at fast
   At fast the ten-cycle run gives tr_correction_ratio 2.31 (work tree of 01:16 UTC), against at most 2.0, while tt gives 1.70 and slow 1.33 after the pump changed at 01:42 UTC. Per reference cycle the charge-weighted control voltage moves by about 1.9 times what the pump's DC current at the lock point (403 uA) and the corner's 34.2 pF predict, in proportion to the phase error, so the pump delivers about twice its DC current in short up pulses at fast. No change was made in the loop bench, and the row stays in ``signoff/pending``.

Regulator, second round
-----------------------

Start-up held off by the gate capacitor
   The 94 pF from the pass gate to vddh dragged the gate up with the rising supply, and the 100 uA amplifier tail could not pull it down, so vdda reached 2.45 V only 4.0 us after the ramp began at tt and 5.8 us at slow. A start-up branch now adds about 800 uA to the amplifier's output side until vdda passes 94 % of its final value, the gate capacitor is gone, and the bandgap's output filter is 20 kohm instead of 50 kohm so that vbg settles soon after the ramp.

Start-up branch on the pass gate hunted
   The first start-up branch pulled the pass gate down directly and released it far too low, so vdda overshot to 2.61 V and then swung between 2.23 and 2.35 V for half a microsecond at tt. The branch now feeds the cascode source, where the Miller capacitor limits the slew, and vdda peaks at most 66 mV above its final value.

Fast droop and overshoot detectors oscillated
   Two comparators that pulled the pass gate down below about 98 % and up above about 102 % of vdda fought each other, and vdda oscillated with about 0.6 V of swing. A droop detector alone drove vdda to 3.0 V when it pulled the gate directly, or 100 mV high when it fed the cascode source. Both were dropped.

Load-step droop
   A 5 mA step with 50 ps edges drooped vdda by 170 to 225 mV, set by the charge that the pass gate's 125 pF needs for 5 mA through the cascode's time constant of about 54 ns. The droop is now 67 to 94 mV against a 50 mV design target, so ldo_load_step stays in ``signoff/pending``. Each attempt was run with ``benches/blocks/ldo_tb.sp`` on a modified copy of ``circuits/ldo.spice`` in the work tree of 2026-12-22.

   1. A smaller gate capacitor (47 pF, then none) with the first-cut amplifier gave 164 and 114 mV at tt, but the rejection at 10 MHz fell to 21.1 and 16.3 dB. Filtering the cascode gate bias made it worse (22.4 dB with the full capacitor), since that ripple had been cancelling part of the pass device's own.
   2. Twice the output capacitance (750 pF) gave 165 mV at tt with the gate capacitor kept, and 118 mV with it at 23 pF, for 0.2 mm2 of extra capacitor. A fast droop detector feeding the cascode source gave no reduction (196 mV at tt).
   3. Three times the amplifier current and Miller capacitor (300 uA, 86 pF) with a 5.4 pF feed-forward capacitor from vddh to the cascode source gave 134, 162 and 115 mV at tt, slow and fast with 38.9, 22.1 and 23.1 dB of rejection at 10 MHz. Removing the gate capacitor then gave the present 77, 94 and 67 mV with 29.5, 22.3 and 23.0 dB. Four times the amplifier current gave 119, 145 and 102 mV with the gate capacitor kept, but 828 uA at tt, over the 0.8 mA allowed to the LDO.

Rejection tuned near 10 MHz
   The feed-forward capacitor cancels the pass device's ripple best near 8 MHz at slow and above 12 MHz at tt and fast, so at slow a third more capacitance costs 0.5 dB at 10 MHz and 40 % less costs 1.4 dB, and between 12.6 and 16 MHz at slow the rejection is only 15.5 to 16 dB. It was sized at 6.3 pF for the best worst corner at 10 MHz.

Corner crossings
----------------

No feedback clock at ss with vdd 1.14 V
   At ss_cold and slow_mos_fast_passives the CML-to-CMOS converter passes no clock to the TSPC divider, so div_tb counts no fb edge whatever the input amplitude, although the three CML stages divide by 8. Its self-biased inverters sit near 0.58 V, where both devices are close to threshold at ss with vdd 1.14 V, and alone at 2 GHz it gives 4 mV (ss_cold) and 507 mV (slow_mos_fast_passives) at its output for 334 mV in. It is not mended. The converter needs more gain at that corner, from more stages or a current-biased first stage.

vdda below its 1 % band at hot crossings with fast resistors
   At ff_hot_low and slow_mos_fast_passives vdda is 2.4697 V, 1.2 % low, because vbg falls to 1.1896 V at 125 C with bcs resistors, and over every corner and crossing vdda spans 1.6 %. It is not mended. Raising the LDO's set point by about 0.45 % (the feedback divider's top resistor about 0.2 um longer) should centre it and needs a rerun at every corner.

Comparator trim mode wrong by 5 to 10 mV at ss_cold
   At ss_cold a rise of vctrl of 1, 2 or 5 mV after sampling reads as no rise, while 10 mV reads right, and the same case is right at tt, slow, fast and the other crossings. It is not mended. The sampling switch's charge injection or the latch's offset at ss and -40 C is the likely cause and must be found in the comparator.

First divider needs more than 32 mV at slow_mos_fast_passives
   With HBT wcs and bcs resistors at 125 C the first CML stage does not divide a 16 GHz input of 32 mV a side and divides from 44 mV up. The oscillator's buffer gives 66 mV a side at I1 at slow, so this only narrows the margin.

PFD reset overlap of 295 ps at ss_cold
   pfd_cp_tb at ss_cold gives a reset overlap of 294 to 296 ps over the control window, against the 0.25 ns allowed at slow-like corners (206 ps at tt), because the transistor PFD's reset path slows at ss, -40 C and vdd 1.14 V. It is not mended. The reset delay must be shortened for that corner while it stays above the pump switches' turn-on at fast, and the other three crossings of this testbench were not run.

Run cost of the oscillator benches
----------------------------------

A shorter count window cannot be measured
   Cutting the divide-count window from 8.5 ns to 6.5 ns would leave only three feedback edges in some segments, and the ratio measure fails below four edges (three whole counts). The window stays at 8.5 ns, the shortest that always holds four edges of a 2.05 ns feedback period.

Fewer drift bands moved the lock voltages
   Measuring only the two bands around each estimate at -40 C, and the lock band with its neighbours at 125 C, saved 9 % of the time points at tt, but the lock voltages moved by up to 23 mV against the full candidate set, because each band is read before the control step has settled and the read depends on the band visited before it. The full candidate set was restored.

Looser Newton tolerance moves unsettled reads
   With reltol 1e-3 in place of 1e-4, a 10 ns run of the divider-chain deck took 17 % fewer Newton iterations and 9 % fewer time points, and settled frequency reads stayed within 0.01 MHz. The read during the tank's start-up moved by 0.6 MHz, and the tail-setting and envelope figures are read before their transients have settled, so the tolerance was kept at 1e-4.

Sign-off run
------------

Model bench stopped at slow on a singular matrix
   In the sign-off run of commit 1b70294 the model bench's noise deck needed gmin stepping at slow ("singular matrix" at an internal node of the bandgap's filter resistor), and the bench fails any run whose log holds that warning, so jitter and cold start had no slow figure. The noise deck now guides the bandgap to its own operating point with .nodeset, which removes the warning. The rerun then stopped at the held-bias .noise run of the phase-noise estimate, on a singular matrix at the pair's emitter node, and that run is not mended yet, so jitter and cold_start stand in ``signoff/pending`` for slow.

Equaliser fault read as a failed run
   With the pump's equaliser inputs swapped, the pump bench stopped on its own settling check, and signoff counts a run that stops as an error, which catches no fault. The bench now prints its figures whatever the settling, and the new project row pump_settled judges the settling. On a patched copy at tt the spur then reads -31.2 dBc and ref_spur fails, as the fault needs.

Trim bench spent its time after a failed search
   osc_trim went on to the impulse-sensitivity and noise runs after a search that gave no rule code, and at slow a held-bias operating point then ran past the 25-minute limit. The bench now stops after a failed search, and ``make trim-full`` keeps the whole sweep for the record.

Window decisions read during the comparator's recovery
   The logic read a window decision six cycles after changing the comparator's mode, while the model bench found that the upper window at slow needs up to 14 cycles after a switch from the lower one. Every window decision now waits 16 cycles, which adds about 3 us to a cold start (33.5, 29.3 and 36.0 us at tt, slow and fast on the model's parameter files).

Regulator, third round
----------------------

Every attempt below was run on a modified copy of ``circuits/ldo.spice`` or ``bandgap.spice`` in ``build/regulator/work`` (work tree of 2026-12-22 on commit 66fd5ed), with a step deck that starts from the operating point (100 ohm on vdda, 5 mA step with 50 ps edges, 20 ps time step), an AC run for the rejection at 10 MHz and an AC run of the output impedance. The kept design was then run with ``benches/crossings.sh ldo_tb`` at all seven conditions.

Load-step droop set by the pass gate's charge
   The 8000/1.2 um pass device needed about 50 mV on a 48 pF gate for 5 mA, and the cascode moved it at 2 to 5 mV/ns, so vdda drooped 77, 94 and 67 mV at tt, slow and fast. The gate charge for a given current step grows with the square of the channel length. The pass device is now 2720/0.4 um, the kit's shortest hv channel at the same W/L, and the droop is 27 to 42 mV at every corner and crossing.

   1. Shorter pass devices at constant W/L gave 57 and 70 mV (tt, slow) at 6000/0.8 um, 45 and 55 mV at 4000/0.6 um, 39, 48 and 33 mV (tt, slow, fast) at 3400/0.5 um, and 32, 40 and 28 mV at 2720/0.4 um. At 0.4 um vdda rang after the droop, 21 mV above its final value at tt, and took 58 ns to settle within 5 mV. Halving the width again (1360/0.4 um) left the amplifier without gain at slow (9 dB of rejection at 10 MHz) and was dropped.
   2. To damp the ringing, a resistor of 200 or 500 ohm was put in series with the Miller capacitor, and the loop oscillated. A Miller capacitor of 60 or 43 pF changed nothing. Twice the tail current, or 100 uA more in each cascode, cut the droop by 4 to 5 mV for 200 to 300 uA more supply current. A 150 pF output leg behind about 5 ohm helped little, and an RC from the gate to vddh raised the droop to 44 mV at tt. 750 pF more output capacitance as hv MOS capacitors gave 17 to 27 mV but still rang by 9 to 14 mV, and was left out.
   3. A capacitor from vdda to the pass gate damps the resonance. 1, 3 and 6 pF left 15, 8 and 3 mV of ringing at tt, but cut the rejection at 10 MHz at slow to 30, 16.6 and 10.4 dB. 1.5 pF was kept, with 24.1 dB at slow and 12 to 13 mV of ringing, and a larger feed-forward capacitor did not restore the rejection at slow.

Output resonance with the short pass device
   With the short pass device the regulator's output impedance rises like an inductor from about 1 MHz, because above a few MHz the cascode source follows vdda and the gate current is only the cascode's transconductance times the droop. It resonated with the 375 pF at 56 MHz with a 35 ohm peak at tt. The 1.5 pF capacitor from vdda to the gate brings the peak to 18 to 22 ohm.

vbg sagging at low vddh when hot
   At slow the collector mirror's sg13_hv_pmos (4/2 um) needed 1.73 V of gate drive, which left xm1 0.69 V of drain voltage, so vbg fell by 11 mV for 100 mV less vddh between 3.2 and 3.1 V at slow and by 17 mV at slow_mos_fast_passives, and vdda with it. That sag had hidden part of the bandgap's rise at 125 C. The mirror and its copies are now three times wider and the follower four times wider, and vbg moves by at most 1.0 mV between 3.1 and 3.2 V.

Set point spread from the npn13G2 saturation current
   With the mirror mended, vbg spanned 2.5 % over the seven conditions. Most of it is the saturation current (vbic_is 0.74 and 1.26 in hbt_wcs and hbt_bcs), which moves the core's vbe by 18 mV at 125 C and cannot be balanced by the ptat share. The emitters are now Nx=4, which lowers the current density and the part of the spread due to emitter resistance, the ptat resistor is 30 um, and the divider centres vdda, which leaves 1.82 % (2.477 to 2.523 V). A trim would be needed for more margin than the present 0.09 % of the 1 % band.

Transient operating point at ss_cold
   ldo_tb started its transient from vddh at zero, and at ss_cold with the Nx=4 bandgap the operating point of the whole deck gave NaN and stopped. The deck's figures do not use the start-up, so the transient now starts from the operating point at full vddh, which also shortens it from 32 to 14 us. ``benches/ldo_start.sp`` still ramps from zero and converges at all seven conditions.

Measure windows clipped without an error
   A transient cut short made ngspice measure over a window that ended early, with no error, so a figure could rest on part of its window. ldo_tb now checks the last time point and exits non-zero when the transient stopped early.

Oscillator tuning, third round
------------------------------

Varactor knee low in the control window
   The single varactor group (190 fF coupling, gate at 0.8 V at -40 C) had its C-V knee below mid window. In a driven deck (the varactor branch alone driven at 16 GHz with the corner's tank swing, ``build/osc2/cv``) its capacitance slope at 0.45, 0.6 and 0.75 V was 87, 44 and 7 fF/V at tt and 92, 20 and 5 fF/V at slow, a spread of 12.9 and 20. A higher gate bias for the whole group would have put its gate past 1.5 V at fast, -40 C. The varactor is now three groups at staggered gate biases, described in the tuning section of the datasheet.

Kvco spread, first attempt: two groups
   A group at 0.8 V behind 95 fF and a group at 1.12 V behind 42 fF gave a slope spread of 1.71, 1.92 and 1.36 at tt, slow and fast in the driven deck, with the upper group's gate reaching 1.44 V at a 0.7 V tank swing at fast. The second group could not be raised further without a smaller coupling capacitor, which weakened its share of the tuning, so the top of the window stayed flat at slow.

Kvco spread, second attempt: three groups
   Groups at 0.8, 1.1 and 1.2 V at -40 C behind 71, 37 and 25 fF gave a slope spread of 1.15, 1.14 and 1.30 in the driven deck. In the oscillator alone (``build/osc2/tb``, band 16) the local Kvco spread was 1.23 at tt, 1.17 at slow and 1.41 at fast. This is the design that was kept, after the gate peak fix below.

High-bias varactor gates overshoot on a fast control step
   With 20 ps control steps from 0.35 to 0.85 V, the gates of the two upper groups reached 1.52 and 1.63 V at fast, -40 C in band 0 (oscillator alone), while their settled peaks were 1.35 V. A control step couples onto the gate through the varactor faster than the gate resistor can restore the bias. The top group's bias was lowered to 1.17 V at -40 C, the gate resistors of the two upper groups were cut from 2 to 1 kohm, and the benches now slew vctrl at 0.5 V/ns at most, which the loop never exceeds. The peak then read 1.415 V.

Temperature hold, fourth attempt: the three-group varactor
   With the three groups and the unchanged slope of -0.3 mV/K on every tap, standalone runs of ``benches/drift.py`` gave a window margin of 0.115 V at slow (was -0.164 V), 0.201 V at tt and 0.145 V at fast. The control voltage moves by +0.120, +0.052 and -0.061 V from one temperature end to the other, so a common slope cannot centre all three corners, and the slope was kept.

Faster bank bias moved the band frequencies
   After a carry from band 15 to 16 at tt the frequency was still 20 MHz below its final value 5 ns later, because the switch nodes recharge through 21 kohm. Halving the bias resistors shortened that to about 6 MHz, but moved band 16 up by 80 MHz and band 15 by 16 MHz, which would have changed the binary steps and the deliberate shortfall of bit 4. It was not kept.

Bench measurement time past the sign-off time-out
   With eight control voltages in every band, the first osc run at tt spent about ten minutes in nakar_measure after the sweep, because every call read the whole 30 MB waveform, and signoff stopped it at its 20-minute limit. The bench now cuts the waveform into one small file per segment before measuring, which gave identical figures on the same waveform in 0.4 s for 18 segments, and the bench's limit is 40 minutes.

Divider chain stalled at a 2 ps step
   To cut the cost of the divide-count run, it was run at a 2 ps step in place of 1 ps. At slow the feedback clock then stopped after the change to band 9 and I1 (one rising edge in the count window, where four are needed) and stayed stuck at I2 with a 0.52 V tank swing, although the count in band 16 had read 32. With the 1 ps step the same segments count 32 at slow (``build/signoff/osc-slow``). The count run stays at 1 ps, and the 2 ps run is kept in ``build/signoff/osc-slow-2ps``.

Sweep cost of the local gain
   Reading eight control voltages in every band took the band sweep from 148 ns to 213 ns of simulated time, and the osc bench printed cpu_s = 1360 at slow, against a share of 350 s. About 60 ns of the sweep are band settles after bank carries, which the switch bias sets (see the bank bias entry above). The share is not met.

Envelope ringing in the top bands at fast
   With the three-group varactor the osc bench stopped at fast (``build/signoff/osc-fast``), because band 0 read a negative local gain. The tank envelope there rings near 1.3 GHz and does not decay, with per-cycle peaks from 0.96 to 1.71 V in bands 0 to 3 (the earlier varactor's ringing decayed within a few nanoseconds). A 9 ns run of band 0 at fast in the osc deck (``build/osc2/sq``) showed the same ringing with the upper gate resistors at 2 kohm, and a settled envelope of 1.30 V within 3 ns with the base coupling cut from 5 to 4.5 um. That change was not run through the benches, because it lowers the loop gain at I1, which is weakest at slow, so the fast rows stay pending.

Temperature hold, sign-off runs with the three-group varactor
   ``signoff sim`` of the drift bench (two candidate bands a target, reads at 0.45, 0.6 and 0.75 V) gave 0.141 V at tt, 0.078 V at slow and 0.160 V at fast, with the control voltage moving by +0.079, +0.135 and -0.055 V. The row is met at every corner. The margin at slow fell from the standalone 0.115 V, because the tank now drifts by about 124 MHz from -40 to 125 C in band 10 at slow on the work tree of 06:18 UTC.

Tail trim, third round
----------------------

Singular matrix at a held bias point at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench stopped at slow in its held-noise run (jitter_held) with "singular matrix" at the pair's internal emitter node. At two of the ten bias points the direct Newton iteration of the operating point sent the pair's thermal node to nan, and the matrix went singular before gmin stepping found the same point, so the log check voided a run whose spectra were right. Every noise run now starts its operating point from gmin stepping (``optran 0 1 1 0 1u 0``), which gives the same spectra to ten digits without the warning (reproduced on the jitter_held folder of the failing run).

Transient operating point without a bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When gmin and source stepping failed, ngspice fell back to its default transient operating point of 10 us of the whole deck, which ran past signoff's 25-minute limit at slow. The fallback is now off in the noise runs and in ``osc_trim.sp`` (``optran`` with a zero step), so a point without a solution fails within seconds. The transient decks retry such a failure at five tank imbalances instead of three, since the message is now "The operating point could not be simulated successfully" rather than "Transient op failed", and the retry looks for both.

Varactor conversion larger than the tail step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 2-leg step (8 to 10 legs) the tail network alone gives 0.75 to 0.93 MHz of f(I2) - f(I1) a code near its zero, while the varactors' amplitude-to-frequency conversion adds -17 to -30 MHz at tt (staggered varactors of 05:30) and more with the single varactor, so the sign never changed in part of the window. I2 is now 14 legs (a 6-leg step, about three times the signal, measured with fixed capacitors in place of the varactors), the C_S unit is 32 fF instead of 16 fF, and L_X is 43 pH instead of 63.5 pH to bring the zero back near code 16 with the conversion included.

Readings drift after a short start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 1.5 ns start at I3, the second I1 reading of code 16 sat 0.49 MHz above the first at tt (0.23 of the one-code signal). The regulator output rose by about 6 mV and the base bias by 7 mV between the two I1 readings, still settling from the operating point, and the oscillator follows its supply at about 80 MHz/V. A 4.5 ns start brings the drift to 0.04 MHz. Holding vdda by ``.nodeset`` instead of ``.ic`` made it worse (1.18 MHz), because the DC operating point carries a different regulator load than the running oscillator and dividers.

Step convergence with a 24 fF unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 0.625 ps, halving the step moved f(I2) - f(I1) at the rule's code by 0.41 MHz at tt, 0.20 of a one-code signal of 2.1 MHz. The readings now run at 0.5 ps (check at 0.25 ps) with the 32 fF unit, which scales the expected change to about 0.26 MHz against about 2.8 MHz.

Control-voltage signal from learned tuning points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first run of this session printed 0.55 mV of vctrl a code for 2.08 MHz, because the gain came from a parabola through readings added to the I1 tuning curve a few millivolts apart, each carrying the error of its code-shift correction. The figure now uses the gain of the three tuning runs at I1 alone, which span the re-centring window (0.45, 0.6 and 0.75 V instead of 0.4 to 0.6 V).

Fifteen-leg run with fourteen legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The df/dI runs resized the rest group to 15 - 11 legs, a count left from an earlier leg split, so the "15-leg" run had 14 legs. df/dI stayed right because it divides by the measured current change, but the step was two legs. The rest group is now sized from the low and high groups' own m.

Envelope ringing in the reading window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the 6-leg step the envelope rings near 1 GHz after each tail change, and 1.5 to 2 ns after the step the frequency still moves by 1 to 2 MHz within 0.3 ns. With 1.8 ns of settling the rule's reading at tt changed by 0.38 MHz when the step was halved (0.101 of the one-code signal, against less than 0.1). A 1 ns ramp on tsel instead of a 20 ps edge only delayed the transient into the reading window (f(I2) - f(I1) at code 15 moved from -1.49 to +1.75 MHz, drift 0.59 MHz), so it was not kept. The settling went back to 2.2 ns.

Trim rule attempts of this session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
All at tt on the uncommitted work tree of 2026-12-22, schematic, ``signoff sim signoff/nakar.toml osc_trim``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - I2 14 legs, C_S unit 24 fF, L_X 58 pH, readings at 0.625 ps after a 1.5 ns start and 1.8 ns settling (run trim-dbg-tt, tree of 05:42)
     - search ends on code 14 (readings 16 +5.74, 8 -17.11, 12 -7.73, 14 -1.94, 15 +0.14 MHz), one-code signal 2.08 MHz, drift 0.235 and step change 0.196 of it, no rule code, cpu_s 1038
   * - 2
     - C_S unit 32 fF, L_X 43 pH, readings at 0.5 ps after a 4.5 ns start (run trim-tt of 06:22)
     - search ends on code 15 (16 +2.27, 8 -10.90, 12 -6.69, 14 -3.45, 15 -1.49 MHz), one-code signal 3.76 MHz (4.47 mV of vctrl), drift 0.057, step change 0.101 of it (0.38 MHz), no rule code, cpu_s 1420
   * - 3
     - as attempt 2 with a 1 ns ramp on tsel (reading at code 15 only, build/trim2/ramp_tt_1.0)
     - f(I2) - f(I1) +1.75 MHz instead of -1.49 MHz and drift 0.59 MHz, the ramp delays the transient into the reading window

Runs past the 25-minute limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The last tt and slow runs shared the two simulator slots, one each, and both passed signoff's 25-minute limit, tt after its fourth reading and slow after its search. With 2.2 ns of settling the tt readings drifted by 0.30 to 0.34 MHz (about 0.12 of the signal), so that run would have failed its drift check as well. At slow the zero sits on the shallow end of the tail curve (0.93 MHz a code) and the second I1 reading of every code sits about 1 MHz below the first, so the search result (code 8) cannot be used. These runs are the fourth and fifth attempts on trim_rule.

Detector, pump and pump bench, third round
------------------------------------------

The figures in this log come from schematic runs on the uncommitted work tree of 2026-12-22. The block figures are
from ``benches/blocks/pfd_cp_charge.sp`` or its scratch form in ``build/pump_s2`` (a one-phase-a-run copy that reads
the third reference cycle), named with each entry. The charge gain is the charge per cycle, less the charge at zero
error, over the code's DC current times the phase error.

Pump gave about twice its DC current in short pulses at fast
   The loop bench at fast read tr_correction_ratio 2.31 with code 3 and 2.45 with code 7. On the block deck the
   charge per cycle at fast, code 3, grew 1.38 to 1.70 times faster than Icp times the error for 20 to 100 ps of
   either sign (1.39 to 1.47 at tt and slow at 50 ps), and the pulse-width difference at the switch gates grew 1.35
   to 1.55 times faster than the error. The pump's own share was under 10 %. The late latch's pulse was a runt that
   ended early, the early latch discharged fully and reset later, and the small first driver stage (fanout near 5)
   shortened short pulses more than long ones. The latch outputs, latch reset devices, reset pull-up and first driver
   stage were enlarged (the eighth of the attempts below), which gives a charge gain of 1.08 to 1.19 at fast and 1.08
   to 1.12 at tt and 1.07 to 1.10 at slow (scratch deck, 20 and 50 ps).

Attempts at the charge gain and the overlap together
   Each was run at fast, code 3, vctrl 0.6 V, in the scratch deck. Overlap is the mean width of upb and dn at half
   supply with the inputs in phase.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Overlap at fast (ps)
        - Charge gain at 50 ps
      * - HEAD
        - none
        - 141
        - 1.52 to 1.54
      * - A
        - first driver stage and pass gates 2.5 times, latch outputs 2 times, latch reset 2 times, reset pull-up 1.5 times
        - 138
        - 1.19 to 1.22
      * - B
        - A with the reset pull-up 2 times
        - 125
        - 1.30 to 1.31
      * - C
        - B with the latch outputs 2.7 times
        - 117
        - 1.24 to 1.26
      * - D
        - a buffer of two inverters between each latch and its drivers, original latch and reset
        - 105
        - 1.59 to 1.68
      * - E5
        - D with two inverters after the reset gate and stronger latch outputs and reset
        - 135
        - 1.12 to 1.16 (1.23 to 1.28 at 20 ps)
      * - F
        - E5 without the buffers
        - 177
        - 1.02 to 1.03
      * - G
        - F without the reset inverters
        - 164
        - 1.06 to 1.07
      * - H (kept)
        - G with the reset pull-up 3.2 um
        - 147
        - 1.11 to 1.13 (1.14 to 1.17 at 20 ps)

   The linearity follows the overlap. Every version that brought the overlap at fast down to 125 ps or less, which
   the slow corner needs for 0.25 ns (slow reads about 1.96 times fast), raised the gain to 1.24 or more, so the
   overlap was kept at about its old value (288 ps at slow, 207 ps at tt) and pfd_overlap_crossings stays pending.

Loop bench at fast, attempt 1 (lock_correction met, lock_gain missed)
   With version H, ``signoff sim signoff/nakar.toml loop --corner fast`` (work tree of 05:37 UTC, band 25, code 7)
   gave tr_correction_ratio 1.495, met, and tr_gain_ratio 0.023, missed. In that run the ten-cycle deck started with
   the buffered reference 470 ps ahead of the feedback instead of 100 ps, so vctrl stood at 1.05 to 1.12 V from the
   second cycle on, where the oscillator has almost no gain. The correction was therefore read at about 460 ps of
   error, not at the short pulses that failed before, and the gain ratio does not judge the pump.

Loop bench at fast, attempt 2 (lock_correction missed, lock_gain met)
   The same detector in ``signoff sim signoff/nakar.toml loop --corner fast -j 1`` on the work tree of 06:27 UTC
   (band 25 at 0.585 V, code 4, run ``build/signoff/pump-loop-fast-2``) started at a 104 ps lead and gave
   tr_correction_ratio 2.495, missed, and tr_gain_ratio 1.268, met. At each pulse vctrl jumps by 44 to 47 mV and the
   charge-weighted control voltage by 1.8 to 2.0 mV, about 84 to 91 fC, for errors of 104 to 75 ps, that is about
   twice Icp times the error (428.6 uA design current). Between pulses it creeps up by another 0.1 to 0.3 mV a cycle,
   a current of a few uA into the filter that the pump does not give while its switches are idle. The steps come in
   equal pairs (98, 98, 101, 98, 68, 67, 38, 38 fC over the first eight corrected cycles) while the error falls
   steadily, so the charge does not follow the error cycle by cycle. The block deck with vctrl held does not show
   this (1.08 to 1.19 at fast). The cause in the whole top level was not found. Candidates are the oscillator's
   varactor network on vctrl (464 fF, gates returning through 2 kohm after each step), the comparator clocked at
   ref/4 (an edge every two cycles) and the divider's feedback edge.

Operating point of the pump bench failed at fast
   With the start phase of one balance run, and again after moving the first reference edge, the transient
   operating point of ``pump_lock.sp`` at fast ended in NaN after gmin and source stepping. gmin of 1e-11 S, ten
   times the default, makes it converge at once. The first reference edge now lies at 0.75 ns, so the feedback sits
   low at the operating point for any start phase.

Shorter pump bench runs that moved the start
   Reading the balance over one cycle at a 40 ps step limit put the start of the high-end lock at fast 18 ps from
   the balance (balance -3.9 fC against -4.7 fC at 20 ps over two cycles), and the loop had not settled in the
   14 cycles that remained (settle_drift_ps 13.4, scaled to 20 cycles). A 60 ps step limit moved the balance at tt
   by 1.9 fC. A 10-cycle read window after eight settling cycles, with the drift scaled to 20 cycles, read
   4.2 ps at tt once the pump code of band 0 fell to 1. The kept cut has the balance at a 20 ps step over two cycles, the lock at 40 ps with
   eight settling cycles and the 20-cycle window, and the oscillator run at the default reltol.

Comparator, third round (not landed)
------------------------------------

The reworked comparator below was not taken into the design. Its window modes auto-zero once after a change of mode, and the model bench's threshold run holds a window mode from its first instant, so that run never auto-zeroes and the model bench stopped at every corner. ``circuits/cmp.spice`` therefore stays at its earlier version until the threshold run starts in the idle mode.

The runs named here were made with ``benches/blocks/cmp_tb.sp`` on the schematic, on the uncommitted work tree of 2026-12-22. Those before 06:42 UTC ran in a scratch copy of the run folder that ``benches/crossings.sh`` writes (same header, netlist and deck, with the comparator under test in place of ``circuits/cmp.spice``), and those from 06:42 UTC with ``bash benches/crossings.sh cmp_tb CORNER`` on the final files.

Window mode short of gain in half a clock
   The first comparator auto-zeroed both stages with its plate on the threshold in every clk high phase and amplified for the 3.9 ns low phase, in which the open-loop inverters integrate rather than settle. It read 1 mV below either threshold as above at tt, slow and fast. The window modes now auto-zero once after each change of sel and then amplify continuously, so a decision has whole clock cycles to settle.

Threshold taps low by 3 and 5 mV
   The kit's rppd model lengthens a resistor by about 0.73 um for each bend, and the divider's top resistor has six, so the taps sat at 0.4467 and 0.7450 V with vdda at 2.5 V. The top resistor is 49.48 um a fold instead of 50 um, which puts the taps at 0.4500 and 0.7505 V at tt, slow and fast.

Upper window wrong after the lower one, first session auto-zero
   With the plate moved to the threshold as soon as sel changed, stage one pulled x1 back from the last decision while the plate sat on the tap, so about 35 fC of the previous test landed on the tap. At tt the upper window then read 1 mV below its threshold as above for the whole 16-cycle session. The plate now stays on vctrl until the falling clk edge and moves to the threshold only for the second half of the auto-zero.

Charge on one tap moved the other
   With 1.5 pF on each tap of the 10 uA divider, a lower test with vctrl 0.3 V above its threshold left t75 4 mV high 125 ns later, because the two taps share the divider and recover in about 75 ns. The divider now runs at 40 uA (m=4) with 3 pF a tap, which recovers in about 40 ns and leaves under 0.1 mV on the other tap.

Stage one too slow to return x1
   The 0.6 um auto-zero switch and the 2 um stage one left x1 short of its trip point at the end of the vctrl half of the auto-zero, and the rest of its charge moved the stored threshold by about 0.8 mV at tt. The auto-zero switch is 1.5 um and stage one 3 um by 6 um, three times its first width.

Trim offset of 0.9 mV at ss_cold
   Stage two opened 0.7 ns after stage one, before stage one had settled to the charge that its own switch injects, and the rest of that settling read as a fall of 0.9 mV, so a 1 mV rise read as none. In trim mode stage two now opens at the falling clk edge after sample falls, about 3.5 ns later and still before the tail steps, which gives 0.15 to 0.35 mV at ss_cold.

Operating point of the bench at ss_cold
   The transient operating point failed at ss_cold (gmin and source stepping both fail), and the default pseudo-transient start stopped after 20 ns with the 3 pF tap capacitors only partly charged, so the lower window read every level as above. The deck starts with a 1 us pseudo-transient (``optran``), which leaves the taps within 0.1 mV of their values.

Lower window recovers slowly at slow and ss_cold
   Right after an upper test with vctrl 0.3 V below 0.75 V, the lower window read 1 mV below its threshold as above for the first 3 decisions at slow and the first 5 at ss_cold, and decided right from the fourth and sixth edge. Stage one's return of x1 from the far upper decision pushes about 30 fC through the plate onto vctrl, whose spike of about 15 mV on the filter's ripple capacitor decays through the filter's resistor, and the small second and third stages come back from that spike slowly at ss. It is not mended. The logic's 16-cycle wait covers it.

Attempts on the window recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was run with ``benches/blocks/cmp_tb.sp`` in the scratch folder named above, and the last with ``bash benches/crossings.sh cmp_tb slow`` on the work tree.

1. Auto-zero once per window test with the plate on the threshold throughout (0.6, then 1.5 pF a tap, 10 uA divider, 2 um stage one): at tt the upper window after the lower one read 1 mV below its threshold as above for the whole test (runs started at 05:17 and 05:25 UTC).
2. The plate on vctrl for the first half of the auto-zero, 40 uA divider with 3 pF a tap, 1.5 um auto-zero switch: at tt one test of ten was still wrong, the upper window after the lower one reading 0.8 mV below as above from the fourth edge (a shorter deck of the window tests alone, between 05:25 and 05:43 UTC).
3. Stage one doubled to 2 um by 4 um: every test right from the second edge at tt (the same shorter deck), while at ss_cold the lower window after the upper one never decided right within the 16 cycles (06:20 UTC).
4. Stage one at 3 um by 6 um: right from the sixth edge at ss_cold (06:31 UTC), from the fourth at slow (crossings run of 06:54 UTC), and from the second at tt (06:42 UTC), for 124 uA from vdd at tt.

Attempts on the trim at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. The reworked comparator with stage two opening 0.7 ns after stage one: a 1 mV rise read as none, offset 0.91 mV (scratch run at ss_cold, 05:43 UTC).
2. Stage two opening at the falling clk edge after sample falls: every reading right, offset 0.24 mV (05:53 UTC), and 0.15 mV with the final stage one (06:31 UTC).

Loop bench and dividers, third round
------------------------------------
Converter gives no clock at ss, -40 C
   The self-biased inverters of cml2cmos sit near 0.58 V, where both devices are close to threshold at ss with vdd 1.14 V and -40 C, so the first stage had no gain at 2 GHz and the TSPC divider got no clock (ss_cold, and ss at -40 C with 1.2 V). The first stage is now an sg13_lv_nmos of 4 um on a 3 um by 0.5 um pmos current source from a 5.2 kohm reference, self-biased through 50 kohm, which gives 1.26 V of clock at ss_cold. Six attempts on the converter testbench (2 GHz, 167 mV a side, ss_cold) led there, all schematic:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - First stage swing (V pp)
        - Clock at the TSPC input (V pp)
      * - nmos 1 um on a 2 um by 0.5 um source, 8.2 kohm reference (about 40 uA)
        - 0.50 around 0.70 V
        - 0.42, no division
      * - the same, with an AC-coupled self-biased inverter as second stage
        - 0.42
        - 0.41, no division
      * - two such current-biased stages in series
        - 0.47
        - 0.02, no division
      * - 4.2 kohm reference, sources of 0.25 um, 10 kohm feedback
        - 0.31 around 0.77 V
        - 0.01, no division
      * - nmos 2 um, then 4 um, with the 8.2 kohm reference
        - 0.53 and 0.53
        - 0.59 and 0.06, no division
      * - nmos 4 um, 3 um by 0.5 um source, 5.2 kohm reference
        - 0.69 around 0.59 V
        - 1.24, divides by 4

   With a 0.6 um by 1.2 um output driver this converter worked in its testbench at every corner, but in the top level at slow its output reached only 0.87 to 0.90 V, the extra 5 fF of the clk2g wire being enough, and the TSPC divider skipped edges for the first 7 ns, so the loop bench's probe found 8 of its 11 feedback edges and stopped (``signoff sim`` at slow, work tree of 06:17 UTC). The second stage's nmos was raised from 0.8 um to 1.2 um, which moves its threshold down to the first stage's bias point near 0.5 V at slow, and the driver is back at 1 um by 2 um. The same testbench with the wire load and the top level's own div3 waveform at slow then gives 1.13 V.

Drain of tspc_div4's clocked pmos below ground
   In each TSPC stage the clocked pmos sat next to the output node a1, and its falling gate pulled a1 to -0.30 V at fast with vdd 1.26 V, 1.56 V from drain to bulk on xp12 (and 1.53 V on xp22 of the second stage). The clocked pmos now sits at the supply side of the stack in every stage of tspc_div4 and tspc_div8, so the clock couples into the stack node instead, and a1 stays above -0.08 V. The worst pair of tspc_div4 is then xp22 from drain to source at 1.505 V at fast and 1.516 V at ss, -40 C and 1.2 V, where the stack node overshoots vdd while a2 is low. Moving the clocked nmos of each stack next to its output as well raised a1 above vdd and gave 1.547 V on xn11 and xn13, and a narrower clocked pmos (0.9 um and 0.6 um) changed nothing, so neither was kept.

Top level without an operating point
   On the work tree of 05:14 UTC the operating point of the whole top level with vctrl forced at 0.664 V failed at tt (gmin and source stepping and the transient operating point), while it converged without either the detector and reference path or the band-count divider. With 100 Mohm in place of 1 Gohm on every node it converges, but 100 Mohm pulls the varactor bias filters' 1 Mohm nodes by about 80 mV and the top level then ran 116 MHz above the fit at the lock voltage, which took tr_correction_ratio to 3.48. The bench now solves the forced operating point with 100 Mohm and gives it as .nodeset to the run, which keeps 1 Gohm and converges from it. On the tree of 06:55 UTC the settling deck's forced operating point, which has no shunt, failed the same way at fast and converged with 100 Mohm, so every deck's forced operating point now takes 100 Mohm.

Settling run at a coarser step
   With a maximum step of 50 ps or 100 ps in place of 20 ps the settling run took 9,418 and 8,071 points against 15,708, but the phase errors after the step moved by up to 5 ps of the 100 ps step (up to 5 % of model_error_pct), and the run cost barely fell, because most of its time goes to the edges. The step stays at 20 ps.

Looser Newton tolerance in the transistor run
   reltol 1e-3 in place of 1e-4 saved about 12 % a time point on the whole top level. It was not kept, because the fit, the probe and the ten-cycle run must share one tolerance for their frequencies to agree.

Loop bench above its share of CPU time
   The sign-off run of commit 1b70294 printed 811, 803 and 1,122 cpu_s for the loop bench at tt, slow and fast, against a share of 450 s. The probe now runs the top level without the reference path, detector, comparator and band-count divider, the fit's start is 1.25 ns, and the probe and the ten-cycle run begin their windows at the first feedback edge after 1.8 ns and end 200 ps after the last instead of 600 ps. This took the bench from 84,319 to 72,055 time points at tt and from 80,113 to 70,481 at slow, and the probe's cost a point to about 40 % of the whole top level's. The runs printed 837 and 762 cpu_s on a busier machine (the ten-cycle run cost 20 to 22 ms a point against 14.0 ms), which comes to about 540 s at tt at the sign-off run's cost a point, so the share is still missed. The coarser settling step and the looser Newton tolerance recorded above were the other two attempts. The ten-cycle run alone is about half of the bench and cannot shrink without cutting its ten cycles at 1.25 ps.

Loop model and pump table, third round
--------------------------------------

Pump table taken from the window secant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt on the work tree of 01:45 UTC the model bench gave a bandwidth of 7.59 MHz and a phase margin of 59.5 deg, because band 17 locks at 0.505 V, where the oscillator's gain is 923 MHz/V, and the table gave it code 5 (498 uA) from the gain's secant over the control window. The secant differs from the gain at a band's lock voltage by up to ten times. The table is now generated by ``benches/icp_table.py`` from the model's own loop analysis of a model bench's parameter file at tt, and written to ``rtl/nakar_icp_table.svh``, which the logic includes and the benches read.

Worker count of the phase-noise runs had no effect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench set ``phase_noise.WORKERS = 1`` so that its phase-noise runs would go one after another, but the module builds its semaphore from that count at import, so two ngspice processes still ran at once. The bench now replaces the semaphore itself.

Top bank bits still settling when read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the band run of the tree of 03:52 UTC the frequency after the step of bank bit 4 (band 8 to band 24) still fell by about 46 MHz between the read window ending 0.85 ns and the one ending 1.05 ns after the step, so band 24 read close to band 23. The reads after the two lowest bits had settled within 3 MHz after 0.5 ns. Each band now settles for a time set by the bit that moved (0.5 ns for bits 0 and 1, 0.8 ns for bit 2, 1.2 ns for bits 3 and 4), and in the run of 05:14 UTC no read moved by more than 3.6 MHz over its last 0.1 ns.

Coarse step made the comparator's decisions wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To save time the comparator run's step ceiling was raised from 50 ps. At 500 ps the first decision at fast went high 16 mV below the lower threshold, and at 200 ps the run of the tree of 05:31 UTC stopped at tt with "timestep too small" at the clock node, although 200 ps had read within 10 uV at all three corners on earlier trees. The ceiling is back at 50 ps.

Divider chain without a second feedback edge at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every oscillator run started 1.5 ns after the kick, the divider chain run at slow on the tree of 05:52 UTC gave one fb edge at 1.51 ns and none in its read window from 2.3 to 4.4 ns, and the edge search failed as it must. On the tree of 03:40 UTC the second edge came at 3.97 ns. The band and tail runs keep the 1.5 ns start, and the chain run starts its segment at 2.5 ns again. On the tree of 05:52 UTC the converter's output also swung only to 0.946 V at slow, which went to the divider's owner.

Crossover of out-of-range bands read at the window ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the three-group varactor (tree of 06:05 UTC) the generator gave bands 21 to 31 code 7 and still listed them at 1.6 to 1.9 MHz. These bands reach 16 GHz only above 0.85 V, and the model took their gain at the window end, where the five-point curve flattens. A band is only ever in lock between the re-centring thresholds, because the logic steps the band when vctrl settles outside them, so the model's loop mode now takes each band at the control voltage for 16 GHz held between 0.45 and 0.75 V. Every band then lies at 4.58 to 5.39 MHz with the generated codes.

Pump table behind a changing oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table follows the oscillator it was generated on, and the tree changed under it three times. The table from the run of 03:52 UTC (band 17, code 2, 5.13 MHz and 63.2 deg) gave 8.63 MHz and 54.7 deg on the tree of 05:37 UTC, where band 18 locked at 0.665 V with code 7. The table from the run of 06:05 UTC, which started while the C_S bank and tail inductor were being changed, gave band 18 code 3 on the tree of 06:14 UTC, for 5.78 MHz and 60.9 deg. The table from that run (parameter file of 06:18 UTC) gives band 18 code 2, and the run of 06:31 UTC reads 4.98 MHz and 61.5 deg at tt. The table must be regenerated whenever the oscillator, the pump or the filter changes.

Band 19 above the bandwidth row on a later tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at tt on commit 21ff165 (``build/docs/model_tt``, model) reads 4.58 MHz and 61.9 deg in the lock band, but band 19 crosses over at 5.70 MHz with code 3, above 5.5 MHz, and band 17 at 4.54 MHz sits near the lower edge. The table still comes from the model bench run at tt of 06:34 UTC named in ``rtl/nakar_icp_table.svh``, and the pair's base coupling went from 40 to 33 fF after it. The table was then generated again from a model bench run at tt on the work tree of 2026-12-22 16:23 UTC, and in the sign-off run of commit 367dfc0 (model) every band crosses over at 4.58 to 5.38 MHz, with 5.33 MHz in the lock band.

Tail table's I1 reading not settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the trees of 03:52 and 05:37 UTC the I1 frequency still moved by about 7 to 9 MHz in the last 0.1 ns of its 0.9 ns settle after the step down from I3, so the model's f(I2) - f(I1) carried an error of several MHz, comparable to a few trim codes. The I1 segment now settles 1.2 ns. On the tree of 06:31 UTC, with the new tail network, the I1 and I2 readings still move by 2 to 6 MHz over their last 0.1 ns, and the lock band's curve by about 2 MHz over the last 0.1 ns of its 0.4 ns settle. That remains open, and the trim figures of the model's cold start carry it.

Comparator threshold outside the ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``circuits/cmp.spice`` as changed at 06:42 UTC, the threshold run at tt saw the window-low output rise at 0.4376 V, so the threshold as decided (0.4356 V) lay 14 mV below 0.45 V and outside the span that the 32 mV ramp can resolve, and the bench stopped as it must. The run of 06:31 UTC, with the comparator before that change, read 0.4476 V. The fault check and the last fast run were made on copies of the tree with that earlier comparator, and the finding went to the comparator's owner.

Phase-noise estimate without an operating point at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow on the tree of 06:37 UTC the held-bias .noise run of the phase-noise estimate found no operating point at its eighth bias point after gmin stepping, so the bench exited with an error after the model had printed its loop and cold-start figures, and no slow figure was judged. The estimate is the trim part's, and the finding went to its owner.

Loop bench at fast, the pump's bias in the ten-cycle run
--------------------------------------------------------

lock_correction missed at fast (2.495) because the pump gave 0.9 to 1.0 mA in the ten-cycle run with code 4, against 477 uA in the pump's own DC deck at the same corner. A copy of the fast run folder with current sense sources on the pump, comparator and oscillator vctrl pins showed the pump's gate nodes at 0.641 V (up) and 0.479 V (down) from the first time point, while the deck's own driven solution and a DC run of the pump alone put them at 0.726 and 0.401 V. The transient's .ic held the bandgap core at the value from the bias deck, 5 mV off this deck's own point, and the pump bias moved with it for the whole run. With that .ic removed (the regulator starts from the nodeset of the deck's own driven solution), the first pulse delivered 51.9 fC for 103 ps of error, 504 uA. The ten-cycle, probe and settling decks now start that way; the loop bench has not been rerun at fast since.

Fourth round
------------

The entries below come from the work on the sign-off run of commit 271c30f, made on the uncommitted work tree of 2026-12-22 from 14:30 UTC. Every figure is from schematic simulation, with up to eight jobs on the machine.

Temperature hold stopped at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench stopped at fast with "15.6 GHz lies outside bands 0 to 31 at mid window". Band 31 read 15.607 GHz at 0.6 V and -40 C, and the band estimate interpolated only between the three coarse bands. The estimate now extrapolates past the outer coarse bands and keeps the candidates inside the bank, while the lock check still fails a target that no band reaches. temperature_hold then reads 0.210, 0.145 and 0.153 V at tt, slow and fast (``signoff sim`` drift runs of the work tree, schematic).

Oscillator bench cost
~~~~~~~~~~~~~~~~~~~~~

The osc bench took 966 s at tt (331,518 time points), of which the eight-point stair of control voltages in every band took 396 s and the divide count 212 s. The stair now runs only in the bands around the coarse estimates for 15.6 and 16.4 GHz and three bands either side, the other bands are read at both window ends, and the sweep runs with trtol = 25 under the unchanged 1 ps step bound. The bench then took 742 s at tt, 796 s at slow and 1,135 s at fast, with every row within 2 MHz or 0.7 percentage points of its earlier value. The share of 450 s is not met, because the band settles and the count run alone take about 610 s at tt, and the settle check shows the readings still moving by up to 48 MHz after shorter settles.

Drift of the trim's readings from slow states (sixth attempt on trim_rule)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The A-B-A repeat cancels a linear drift only, while the regulator output (about 15 mV), the base bias and the pair's temperature (a thermal time constant of about 5 ns in the kit's npn13G2) move through the whole 15.7 ns reading. The reading was started at I2 in place of I3, and the pair's thermal nodes were started at 12.5 K. On the code-16 reading alone the drift fell from -0.313 to +0.135 MHz, but the whole bench read 0.378 of the one-code signal at tt (0.252 before) and 0.771 at slow, so the change was not kept. The search ends on code 27 at tt (one-code signal 1.24 MHz, drift 0.237 of it) and on code 10 at slow (1.20 MHz, drift 0.889), and at fast re-centring steps the band more than twice. Halving the 0.5 ps step moves the reading at tt by 0.066 of the signal, which passes. A reading that meets the drift check needs the slow states settled at each tail setting, as they are in the loop's 1.6 us decisions. The faster KLU solver was tried too and dropped, because its operating point prints singular-matrix warnings on the regulator, which void the run.

Regulator off its range at slow sample 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench's regulator run read vbg 1.251 V and vdda 2.607 V at slow sample 3. The LDO regulated (vdda/vbg was 2.085 at every seed), but the kit's npn13G2 mismatch draws 10 % of area per instance whatever Nx, and the one-emitter side of the Brokaw core was a single instance, so vdda spread by 63 mV (one sigma, 40 slow seeds). That side is now four Nx=1 instances of the same total area, which halves the spread to 33 mV and moves nominal vbg by under 0.1 mV. The regulator's own figures at tt, slow and fast are unchanged to the printed digit.

Operating point of the pump's lock deck with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the regulator fixed, slow samples 2 and 11 stopped in the lock deck's operating point (NaN in the VBIC limiter, then "Transient op failed"). The deck's nodeset took vbg and vdda from the regulator-alone run, whose LDO draws other mismatch, so vdda was led 12 mV off the deck's own solution. Unguided, those samples converged and sample 12 failed. The deck now starts unguided and repeats a failed operating point with the nodeset, and every run checks that vbg starts within 10 mV of the regulator-alone run and vdda within 2.4 to 2.6 V.

Pump lock run not converged in its time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The free lock at tt (high end, code 1) gave a last-20-cycle static error of 1.34 ps at the bench's 40 ps step, 2.90 ps at 20 ps, 3.79 ps at 10 ps and 3.90 ps at 40 ps with chgtol 1e-16. At 40 ps the error fell to -0.3 ps and turned, while the refined runs fall smoothly with a time constant of about 31 cycles. The net charge of a cycle is the difference of two pulses at the fC level, and the default charge tolerance lets the step grow through them. The lock deck now runs with chgtol 1e-15, which read 3.44 ps in the same test. Larger steps (80 and 120 ps) put single edges 1.4 to 2 ps off, and a forced fine grid around each reference edge scattered them by up to 3 ps.

Balance on a flat stretch of the pump's charge curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast sample 7 the two balances of the low end read -1.484 and -1.390 fC, 5.8 ps apart, which is 0.064 of the pump's own slope, and the secant started the lock 85 ps from its zero, so the run ended unsettled at 34.53 ps. The charge curve has a flat stretch of about 6 ps next to its zero. The bench now uses the secant only within a factor 2 of the pump's own slope or across a bracket, and otherwise takes a third balance. Sample 7 then reads 3.48 ps with a drift of 1.15 ps. The flat stretch itself has not been explained.

Reset delay from a resistor in the detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An rppd of 0.5 by 4 um between the reset gate and the latches, with the gate's pull-ups doubled, was meant to make the overlap depend less on the MOS corner, since the passives move less from fast to slow. At fast it gave 151.8 ps of overlap against 146.8 ps, and a charge gain of 1.11 to 1.28 against 1.08 to 1.19, so it was dropped without a slow run. The overlap stays at 288 ps at slow, over the specification's 0.25 ns.

Divide count of 31 at slow, start-up edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten-cycle run at slow counted 31 oscillator cycles in its first feedback cycle. The count was right: that feedback edge was the divider chain's first output after the oscillator started, and it came 62 ps late, because the converter's first two clk2g periods were 18 and 5 ps short and the TSPC stage's first output took about 44 ps longer than its steady 473 ps. From the second edge on, the stage delays held within 1.6 ps. The probe now skips the first feedback edge after its search starts and runs one period longer, so every window of the ten-cycle run starts one feedback cycle later. The count reads 32 at tt, slow and fast, and the probe's drift at slow fell from -7.7 MHz to 0.24 MHz, because the short first period had made most of it.

Settling deck's operating point after the bandgap change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the bandgap's single-emitter side became four HBTs, the source-driven operating point of the settling deck stopped at tt with "timestep too small" at xbg.xq1a. The point now gets a second try with a .nodeset of the regulator nodes at the regulator-alone run's values, as a start and not a held value.

Coarser settling run moved the settle figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 40 ps step limit in place of 20 ps cut the settling run from 15,708 to 9,327 points at slow, but moved settle_error_ps from 19.88 to 23.05 ps. The limit stays at 20 ps. The ten-cycle run and the probe now run at the default reltol of 1e-3, which moved the correction ratio by 3e-5 and every feedback period by under 0.04 ps at slow.

Held bias point without an operating point at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the bandgap change the model bench at slow stopped in the held-bias .noise run of the phase-noise estimate. One of the ten held points of the cycle (tank sides at 2.768 and 2.215 V, base-emitter 0.89 V on one side) found no operating point after gmin and source stepping, and holding the pair's thermal nodes or raising the iteration limits did not help, while the same point moved 3 % of the way to either neighbour converged. The held points now run together first, and when one fails, each runs alone and a failing one is moved 3 % (then 10 %) of the way to the next point of the cycle, with a comment line in the bench's output. A point that fails at every share still stops the bench.

Calibration failure in the model's cold start at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run of commit 367dfc0 (model, on block figures from the schematic) every cold start at slow and fast ends with the calibration failure flagged, and C_S stays at code 16, while at tt the trim ends on code 21. The model's tail table, read from the model bench's own oscillator runs at I1 and I2, gives f(I2) - f(I1) of one sign over the codes at those corners, so the search never sees the sign change and the logic closes the loop with the last good code, as it is designed to. cold_start is still met (29.3 and 35.3 us). The cause has not been looked into. The model's tail table and osc_trim disagree at slow, where osc_trim's search does find a sign change and ends on code 10, and the model's I1 and I2 readings were seen still moving by 2 to 6 MHz at the end of their settle on an earlier tree (Tail table's I1 reading not settled, above). It is not mended and stands in ``signoff/pending`` as trim_calibration_corners.

Filter-resistor fault patch out of date
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off run of commit 367dfc0 ended SIGNOFF FAIL only because ``tests/faults/filter_resistor.patch`` no longer applied: a comment in ``circuits/loop_filter.spice`` had been put in lower case, which changed the patch's context. The patch was rebased on the present file, and in the sign-off run of commit 814ff26 the fault failed phase_margin as it must.

Comparator, trim error
----------------------

``benches/blocks/cmp_tb.sp`` now prints trim_error_mv and window_resolution_mv (defined in the deck). Every run below is ``bash benches/crossings.sh cmp_tb CORNER`` on the schematic, on the work tree of 2026-12-22 23:02 UTC to 2026-12-23 00:50 UTC, with the deck and circuits of that moment. Each entry gives the start time of its run, and the runs before 00:06 UTC were made on trees between the commits of that night.

Stage two stored the trim's step
   In trim mode stage two opened at the second rising clk edge after sample fell, one edge after the tail step that the logic makes, so it stored part of the change of vctrl. At tt, with vctrl stepped one cycle after sample as the logic steps the tail, the up ramp read a rise from 1.11 mV below the sampled level and the down ramp a fall from 0.92 mV above it (circuit of commit 62dc3cb, 23:02 UTC). Stage two now opens at the falling clk edge after sample falls, 3 ns after stage one and before the tail step, which gave trips of +0.09 and -0.18 mV at tt and +1.03 and -0.49 mV at ss_cold (23:08 UTC, ss_cold with a 4 mV ramp).

Threshold taps low
   The top resistor of the threshold divider has six bends, and the kit's rppd model lengthens it by about 0.73 um at each, so the lower window decided at 0.4478 V and the upper below 0.747 V at tt (23:02 UTC). The top resistor is now 49.48 um a fold, as found in the third round, and the window trips at tt moved to +0.8 to +2.4 mV (23:08 UTC).

Held noise read across one capacitor
   The first noise figure was the noise of v(x1, lp), which holds the plate switch's noise on xc1 alone, and it stayed at 0.236 and 0.233 mV at tt when the hold capacitance was tripled. The deck now reads the charge on x1 over both hold capacitors, which is the error referred to vctrl, from 300 kHz up because the hold of about 0.6 us cancels slower noise. It gives 0.137 mV rms at tt with 0.29 pF (23:28 UTC). The noise of stage one during the decision is not in the figure.

Hold capacitance too small for kT/C
   With xc1 alone the noise would take about 0.6 mV of the budget at three sigma. A second capacitor of 0.19 pF (xc1b) was put on vctrl in the trim and idle modes, floating in the window modes so that the window's kick on vctrl is still that of xc1.

Hold capacitor on vctrl in lock
   In idle xc1b added 0.21 pF to the load on vctrl (vctrl_load_f 1.042 pF), and ``signoff sim signoff/nakar.toml model --corner tt`` (commit b5443f5, 00:12 UTC) gave a phase margin of 59.92 degrees, below the specification's 60. A model bench run of 23:14 UTC on the circuits of commit 62dc3cb had read 0.829 pF and 61.08 degrees. xc1b now floats in idle too and joins vctrl only in trim mode. Its plate then meets vctrl again at the rise of sample, and the charge that it brings, xc1b times the plate's drift since the last trim, lands on the loop filter 32 ns before the sample. No bench measures that drift yet. With xc1b floating in idle, the model bench at tt (commit a7b7fc5, started 00:20 UTC) gave 61.01 degrees with vctrl_load_f 0.841 pF, and ``signoff sim signoff/nakar.toml pump --corner tt --samples 0`` on the same circuits gave ref_spur -57.66 dBc, a static phase error of 3.39 ps and pump_settled 2.02 ps (with xc1b on vctrl in idle it had given -57.68 dBc, 3.47 ps and 1.97 ps).

Wider auto-zero switch raised the window offset
   Stage one's auto-zero switch was widened from 0.15 to 0.45 um so that the larger hold capacitance settled in the 32 ns of sample. At slow_mos_fast_passives this took the trim read after a window test from 0.49 to 0.39 mV, but the window resolution from 4.46 to 8.09 mV (23:33 and 23:40 UTC), because in the window modes stage two opens right after stage one and does not store its charge. The wide switch is now a separate pair that joins only outside the window modes.

Pass gates too weak at ss_cold
   At ss_cold (vdd 1.14 V, -40 C) an lv pass gate conducts about 70 kohm um near 0.6 V and 8 to 9 kohm um near 0.45 and 0.75 V (operating-point runs in the crossing's folder). The 0.3 um plate switch with xc1 had a time constant near 23 ns, and after a window test the plate was still 25 mV from vctrl at the end of sample (probe copy of the deck, 23:45 UTC), so the trim read after a window test did not decide a rise within 1.5 mV. This is the likely cause of the earlier 5 to 10 mV error at ss_cold. The plate switches and the switch of xc1b are 2 um, and the trim-only auto-zero pair is 1.5 um (nmos) and 1.8 um (pmos).

Charge of the trim-only auto-zero pair
   With equal 1.5 um devices the pair's charge moved the trips to +0.62 and +0.15 mV at ss_cold and +0.73 and +0.46 mV at slow_mos_fast_passives (23:47 UTC). With the pmos at 3 um every fall read as a rise at slow_mos_fast_passives, beyond the 1.5 mV ramp (23:53 UTC). At 1.8 um the trips are +0.28 and -0.09 mV there and -0.02 and -0.29 mV at ff_hot_low (23:58 UTC, the committed circuit).

Window mode short of speed at ss
   The window resolution is not met. At ss_cold the lower window did not decide within 6 mV above its threshold (23:28 UTC), then sat near +10 mV (23:40 UTC) and near -10 mV (23:47 UTC) as the switches changed, which points to a decision that is not complete in the 3.9 ns low half of clk at ss with vdd 1.14 V, and to the threshold taps' impedance of some tens of kohm, which takes xc1's charge at each auto-zero. Neither was changed in this round.

Attempts on the trim error
~~~~~~~~~~~~~~~~~~~~~~~~~~

The goal is about 1 mV at every corner and crossing. Trips are for the up and down ramps, and for the up ramp after a window test where it was run.

1. Stage two opening at the falling clk edge after sample: trips +0.09 and -0.18 mV at tt, +1.03 and -0.49 mV at ss_cold (23:08 UTC), no noise figure yet.
2. With xc1b (0.29 pF of hold capacitance): trim_error_mv 0.59 at tt and 0.75 at ss_cold without the ramp after a window test (23:28 UTC), 0.79 at ff_hot_low, and 1.01 at slow_mos_fast_passives, where the ramp after a window test read +0.49 mV (23:33 UTC).
3. Auto-zero switch of 0.45 um: 0.92 at slow_mos_fast_passives, and at ss_cold the ramp after a window test decided no rise within 1.5 mV, so no figure (23:40 UTC).
4. Plate switches of 2 um and a trim-only auto-zero pair of 1.5 um: 0.98 at ss_cold and 1.22 at slow_mos_fast_passives (23:47 UTC).
5. The pair's pmos at 3 um: no figure at slow_mos_fast_passives, every fall read as a rise (23:53 UTC).
6. The pair's pmos at 1.8 um: 0.77 at ff_hot_low and at slow_mos_fast_passives (23:58 UTC), and the figures of the table below once xc1b floats in idle.

Figures of the committed comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ``bash benches/crossings.sh cmp_tb CORNER`` on the circuits of commit a7b7fc5 (tt and ss_cold) and 22639a6 (the others, which changed only the deck's comments), between 00:20 and 00:50 UTC, schematic. The noise is an estimate from .noise on the auto-zero state, and the one-code signal that the trim needs is four times trim_error_mv.

Trim reading from stepped and held pairs
----------------------------------------

Each reading of osc_trim is now a pair of transients from one shared start, one stepped from I1 to I2 and one held at I1, read 15 ns after the step as the slope of their phase difference (``nakar_measure slope``). In every pair of the runs below the two runs' crossings over the last nanosecond before the step agree to 0 fs. Figures are from the schematic.

Reading still moving 15 ns after the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A pair of 28 ns at code 16, band 18, vctrl 0.6 V at tt and 1 ps (a standalone script calling the bench's ``reading`` on the work tree of 2026-12-22 23:03 UTC, not committed) was read over 2 ns windows at several delays after the step. f(I2) - f(I1) was 4.37 MHz 2 to 4 ns after the step, 4.28 MHz at 3 to 5 ns, 4.84 MHz at 10 to 12 ns, 4.94 MHz at 12 to 14 ns, 4.85 MHz at 16 to 18 ns and 4.60 MHz at 20 to 22 ns. The held run's base voltage rose from 1.656 to 1.676 V over the first 14 ns and then swung between 1.672 and 1.676 V, and its frequency moved by about 0.3 MHz with it, so a slow ring near 50 MHz is left after the base bias and the pair's temperature have settled. Its source was not traced (the regulator's output impedance peaks in that range). The bench keeps a 15 ns settle and a 3 ns window, and the drift check judges what the ring leaves. A fitted settling was not tried, because a fit would have to follow the ring as well as the two exponentials.

Window end past the stepped run's last crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first pilot read its window up to the end of the record, and the held run's last crossing lay after the stepped run's last one, so the slope tool rightly refused to interpolate there. The bench now ends the window two carrier periods before the end of the runs.

Trim rule on the paired reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The paired reading was run on the present core with ``signoff sim signoff/nakar.toml osc_trim``, schematic, phase noise estimated from impulse sensitivity and .noise: tt on the work tree of 2026-12-22 23:06 UTC (between commits f001e58 and 5155162, whose difference does not touch the figures below), slow at commit 5155162 and fast at commit 3265867, which run the same bench. Each corner is an attempt on trim_rule, numbered on from the six above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trips, up, down and after a window test (mV)
     - Held noise (mV rms)
     - trim_error_mv
     - Signal needed (mV)
     - window_resolution_mv
   * - tt
     - +0.37, +0.10, +0.37
     - 0.131
     - 0.77
     - 3.07
     - 4.76
   * - slow
     - +0.29, -0.08, +0.29
     - 0.149
     - 0.74
     - 2.96
     - 6.10
   * - fast
     - +0.28, +0.01, +0.28
     - 0.120
     - 0.64
     - 2.56
     - 4.57
   * - ss_cold
     - +0.30, -0.07, +0.50
     - 0.122
     - 0.87
     - 3.47
     - **none, the lower window read high at 10 mV below 0.45 V**
   * - ff_hot_low
     - -0.02, -0.29, -0.02
     - 0.162
     - 0.77
     - 3.10
     - 2.76
   * - slow_mos_fast_passives
     - +0.18, -0.09, +0.18
     - 0.163
     - 0.67
     - 2.68
     - 5.43
   * - fast_mos_slow_passives
     - +0.28, +0.01, +0.28
     - 0.109
     - 0.61
     - 2.44
     - 5.90

The steps of +1.0 and -1.4 mV read right at every corner. The comparator draws 25 to 69 uA from vdd and 8.7 to 11 uA from vdda over these runs (44 and 10 uA at tt). Its kick on vctrl in the window modes was not measured, and xc1, the window's plate sequence and its stages are as before. The window resolution stays missed, at 2.8 to 6.1 mV and beyond 10 mV at ss_cold.

Attempts on the window resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The goal is 1 mV. None of the changes above aimed at the window mode except the divider.

1. Circuit of commit 62dc3cb: the lower window decided 2.2 mV below 0.45 V at tt, and the upper more than 3 mV below 0.75 V (23:02 UTC).
2. Divider corrected for its bends: 2.43 mV at tt (23:08 UTC), 2.86 mV at tt with xc1b (23:28 UTC), 0.86 mV at ff_hot_low and 4.46 mV at slow_mos_fast_passives (23:33 UTC).
3. Auto-zero switch of 0.45 um: 8.09 mV at slow_mos_fast_passives (23:40 UTC).
4. Plate switches of 2 um with the trim-only pair: 5.43 mV at slow_mos_fast_passives, and no figure at ss_cold, where the lower window read high 10 mV below its threshold (23:47 UTC), and the figures of the table below.

Run cost, fifth round
---------------------

The entries below come from the work on the sign-off's CPU budget on the work tree of 2026-12-22 from 23:00 UTC. Every figure is from schematic simulation with ``signoff sim signoff/nakar.toml BENCH --corner C`` or from standalone runs of a bench's own deck in a copy of its run folder, with 5 to 10 jobs on the 8 cores, so every cpu_s carries the machine's load.

Pump samples still above their share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mismatch sample now locks its phase-domain oscillator at the nominal design's gains and load at the corner, held in ``benches/pump.py`` from the nominal runs at tt, slow and fast (853.9 and 918.1 MHz/V with 400.3 fF, 1007 and 693.6 MHz/V with 404.3 fF, 1039 and 1292 MHz/V with 372.6 fF), and skips the oscillator run, which took 15.5 s of 101.6 cpu_s in the nominal run at tt. The nominal run stops when its own gains or load leave those values by more than 10 %, and a sample prints neither the spur nor the gains. With ``--samples 12`` at tt the twelve samples then printed 77.7 to 100.8 cpu_s and the nominal run 92.4 cpu_s, 1,147 cpu_s for the 13 runs, against about 43 s a run that the share allows. The worst sample read 12.77 ps (sample 12), against 13.1 ps in the sign-off run of commit 367dfc0, and the nominal figures were those of before to the last digit. At slow the 13 runs printed 1,125 cpu_s (samples 73.0 to 94.9 cpu_s), the worst sample read 23.07 ps (sample 2, 22.96 ps in the run recorded in the datasheet and 23.0 ps in the sign-off run of commit 367dfc0) and pump_settled 2.638 ps as before. Of the 75.8 s of transient time of sample 1, the four balances took 17.8 s and the two locks 58.1 s, so the lock runs set the cost.

Coarser pump lock runs moved the static error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The high-end lock of the nominal run at tt was repeated in a copy of its folder. It read 3.40 ps over the last 20 cycles with 3,261 time points. With trtol 25 it took 2,011 points and read 4.29 ps, with trtol 12 2,598 points and 1.93 ps, and with a 60 ps step limit 3,017 points and 3.74 ps. Each moves the error by more than the 0.4 ps that the bench's step is known to carry, so the lock runs keep the default trtol and the 40 ps limit. The error falls from 6.9 to 1.8 ps over the 28 cycles, with the time constant of about 31 cycles recorded earlier, so fewer cycles would change the figure as well. Storing only the written vectors gave an identical waveform and no measurable change in time (28.2 s of user time without, 32.8 s with, on a loaded machine), and it was kept.

Control-pin fault behind the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted open control pin reran the whole loop bench at tt (604 to 747 cpu_s). The ten-cycle run now comes before the settling run, timed with the reference buffer's delay from a deck of its own (the buffer with the reference divider and the detector as its load, 1,414 points), and the bench ends after the ten-cycle figures when the gain ratio lies outside 0.25 to 4, which a broken control path gives. At tt the small deck read 91.34 ps against 91.92 ps in the settling run, and the loop bench printed every figure that it printed before, with tr_gain_ratio 1.026 (1.025 before), tr_correction_ratio 1.059 (1.058), tr_dv_measured_mv 6.113 (6.143), tr_dvctrl_mv 30.78 (30.96) and every settling, model, power and probe figure unchanged, in 559 cpu_s against 652 in the run before the change. Of the run's transient time the oscillator fit took about 90 s, the probe 119 s, the settling run 124 s and the ten-cycle run 324 s. On a copy of the work tree with ``tests/faults/control_pin_open.patch`` applied, ``signoff sim`` of the loop bench at tt printed tr_gain_ratio = -0.00013, so lock_gain and lock_tt_gain were missed and the settling, correction and model rows were unmeasured, and it took 508 cpu_s (59,776 points, of which the probe took 20,820 and the ten-cycle run 20,493). The fault therefore costs about a fifth less than before, and no more can be saved without cutting the probe or the ten-cycle run, which the gain ratio needs. The loop bench's own share of 500 cpu_s a corner is not met at tt either, because the ten-cycle run, the probe and the settling run hold their steps and lengths for the reasons recorded under Loop bench above its share of CPU time.

Oscillator bench at the default Newton tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench printed cpu_s = 918 at tt (235,359 time points) on the committed tree before this round, against a share of 500 s a corner. Of the transient time, the band sweep took about 614 s (179,402 points, of which the band settles held 115,493 and the reads 40,203) and the divide count 417 s (40,978 points of the whole chain, which cost about three times as much a point). Two cuts were made. The sweep and the count run now use ngspice's default reltol of 1e-3 in place of 1e-4, which took about a sixth fewer Newton iterations on the divider-chain deck in the earlier trial, and the waits after a band bit turns off are 1.5, 2.0, 2.5 and 4.0 ns for bits 0 to 3 in place of 2.0, 2.5, 3.0 and 5.0 ns, since the settle check had shown those reads moving by at most 1.1 MHz in their last 0.25 ns, less than after any bit turning on. The sweep then took 170,726 points at tt, and the settle check after bits 0 to 3 turning off read at most 0.56, 0.89, 1.04 and 1.36 MHz. The rows read 14.751 and 18.655 GHz for the range (unchanged), 181.8 % for the overlap (189.3 % before), 0.1834 V for the device margin (unchanged) and 32 for the count, and tail_shift_i1_mhz moved from 3.923 to 3.455 MHz, since the tail reads are taken before their transient has settled. A second run of the same tree at tt printed the same figures and cpu_s = 832 (220,166 time points, against 235,359), with 9 to 10 jobs on the machine. At slow the bench then printed cpu_s = 821 (217,923 time points, 40,151 of them in the count run) against 865 in the sign-off run of commit 367dfc0, with 10 to 11 jobs on the machine, and read 14.112 and 17.937 GHz for the range, 154.7 % for the overlap (161.9 % in that run), 0.2339 V for the device margin and 32 for the count. The share is not met, because the count run at a 1 ps step and the band settles that the settle check needs take most of the time, as recorded in the earlier entries.

Drift bench above its share
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench uses the osc bench's deck and settles, so it took both cuts of the entry above and nothing of its own. At tt it then printed window_margin_v = 0.2078 V (0.210 V in the sign-off run of commit 367dfc0) and cpu_s = 243 for 66,128 time points, against a share of 160 s and 263 s in that sign-off run, with 10 to 11 jobs on the machine. Its settle check after a 0.15 V control step read up to 7.8 MHz of movement at -40 C and 5.4 MHz at 125 C in the last 0.25 ns, so the 0.7 ns step settle was not shortened, and fewer candidate bands had already been tried and dropped (see Fewer drift bands moved the lock voltages). The share is not met.

   * - Attempt
     - Corner
     - Result
   * - 7
     - tt, band 19, resonance code 18 (node Q 2.49)
     - f(I2) - f(I1) of -3.722, -4.127, -4.032, -4.882 and -4.073 MHz at codes 16 to 20 (vctrl 0.564 to 0.527 V), not monotonic and of one sign, so no rule code. The halves of each window differ by 0.06 to 0.07 MHz. Phase noise at 100 kHz runs from -75.65 to -76.32 dBc/Hz over the codes (spread_100k_db 0.673, 1.92 dB without the varactor bias source, spread_1m_db 1.72), led by the varactor bias at -77.0 to -78.1 dBc/Hz. cpu_s 1,796, time_steps 483,856, 23 minutes of wall time
   * - 8
     - slow, band 13, resonance code 18 (node Q 1.97)
     - f(I2) - f(I1) of +11.501, +13.066, +14.839, +16.165 and +18.082 MHz at codes 16 to 20 (vctrl 0.654 to 0.653 V), rising by about 1.6 MHz a code but of one sign, so no rule code; extrapolated, the zero lies near code 9. The halves of each window differ by 0.17 MHz. The bench then stopped in the held-noise run of code 16 (below), so no phase-noise figure was printed. cpu_s 1,559, time_steps 358,290
   * - 9
     - fast, band 27, resonance code 20 (node Q 2.74)
     - f(I2) - f(I1) of -18.093, -20.056, -21.219, -23.228 and -22.193 MHz at codes 18 to 22 (vctrl 0.597 to 0.528 V), falling with the code, not monotonic and of one sign, so no rule code. The halves of each window differ by 0.02 to 0.08 MHz. signoff stopped the bench at its 25-minute limit in the df/dI sweep, so no phase-noise figure and no cost line were printed. The pairs alone took 1,409 s of transient time (23,400 to 28,800 time points a run)
   * - 10
     - slow, as attempt 8, with the held-noise retry below, ``make trim-full CORNER=slow`` at commit 24c2e17 (outside signoff, no bound on time points)
     - the same table to the printed digit, a trend of 1.626 MHz a code (1.82 mV of vctrl) and reading_drift_lsb 0.107 against that trend, so no rule code. Phase noise at 100 kHz runs from -73.45 to -73.85 dBc/Hz over the codes (spread_100k_db 0.405, 0.777 dB without the varactor bias source, spread_1m_db 0.715), led by the tank sides at -76.6 to -77.3 dBc/Hz and the varactor bias at -76.1 to -76.8 dBc/Hz, best code 31. The interpolation check at code 8 was within 0.013 dB. cpu_s 1,755, time_steps 371,341, about 26 minutes of wall time

f(I2) - f(I1) is negative at every code read at tt and fast and positive at every code read at slow, so the zero lies above the table at tt and fast, if anywhere, and below it at slow, and a register code offset cannot bring the rule near the resonance at both. At tt the table is not monotonic either: the odd codes 17 and 19 read 0.4 to 0.8 MHz below their even neighbours, while each window's halves agree within 0.07 MHz, so the scatter is not the reading's own. Its cause was not looked into.

Held-noise point without an operating point at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the slow attempt above, bias point 4 of the ten held points of code 16 found no operating point when held as sampled, nor 3 % or 10 % of the way towards point 5, and the bench stopped. A point that fails towards its next neighbour is now moved 3 % and 10 % towards the previous one as well, and only a point that fails all five tries stops the bench. In attempt 10 code 16 then held point 4 at 3 % towards point 3, and every held-noise run of that corner completed.

Cost of the paired reading
~~~~~~~~~~~~~~~~~~~~~~~~~~
A pair of 20 ns runs at 1 ps takes about 20,600 time points for the held run and 24,500 for the stepped one, which takes smaller steps at I2, and 80 to 135 s of transient time each at tt with other jobs on the machine. The five pairs of a corner take about 225,000 time points and 1,000 s, more than the bench's share of about 750 cpu_s a corner on their own. The tt attempt took 1,796 cpu_s and 23 minutes of wall time without the half-step pair (about 90,000 more time points at 0.5 ps, run only where the table gives a one-code signal), and the slow attempt 1,559 cpu_s before it stopped. The share is not met. At fast the pairs took 1,409 s of transient time and the corner ran past signoff's 25-minute limit, the whole slow corner took about 26 minutes outside signoff, and a tt run with the half-step pair would pass the limit too. Every corner has to be split into jobs or its pairs made cheaper before the bench can run in the sign-off.

Loop model, fifth round
-----------------------

The model's tail table now holds f(I2) - f(I1) as the slope of the phase difference of a stepped and a held run from one shared start, read after the tail step has settled, at two C_S codes either side of node E's resonance code (from the AC run of the emitter node at the lock point) and at both ends of the control window. A cold start that flags a calibration failure prints no cold_lock_us, and cal_failures counts the references at which it does. Every figure below is from the model bench on the schematic (``signoff sim signoff/nakar.toml model --corner C``), with the oscillator of commit 62dc3cb.

Settling after a code or control change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first table took six readings in one pair (codes 17, 19 and 21 at tt, at 0.35 and 0.85 V), 15 ns after the tail step for the first, 1.2 ns after each later code change and 2 ns after the change of vctrl, each as the difference of the two runs' mean frequencies over 1.2 ns (work tree of 23:12 UTC). It cost 65,126 points a pair. The readings became phase slopes once the measurement tool had them, and the next run (commit c5d5e27) waited 10 ns after each change. On that run's waves at tt, a 1.5 ns window starting 1 to 2 ns after a change lay up to 0.24 MHz from one starting 10 ns after it, about a tenth of the one-code signal (2.3 MHz a code), and one starting 6 ns after lay within 0.05 MHz, so the settle after a change is 6 ns. A 2 ns settle would save about 24,000 points a corner for an error near a tenth of a code at tt, and was not tried at slow or fast. The first reading still moved by about 0.07 MHz a nanosecond 14 ns after the tail step (1.85 MHz at 6 ns, 2.30 MHz at 14 ns, code 16 at tt), about 3 % of the one-code signal a nanosecond, and the 15 ns settle was kept.

Bands from the bank bits alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To save time, band 0 and the five single-bit bands were read and the rest taken as the sum of the bits' capacitance (1/f^2). At tt band 31 read 55.9 MHz off that sum against a bit-0 step of 140.3 MHz, and in the earlier run of all 32 bands (commit 62dc3cb) the sum missed the read bands by up to 25 MHz (bands 24 to 31). That is a sixth to a third of a band step, so all 32 bands are read as before.

Last read of the pair at the end of the record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow and fast (commit bd53bd0) the phase slope of the last reading failed, because its window ended 0.1 ps before the record's end, where the held run has a crossing and the stepped run none after it. The windows now end two carrier periods before their segment.

Calibration in the model's cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settled step keeps one sign over the read codes at tt and slow, so the trim's search never sees the zero and the cold start flags a calibration failure at every reference, with C_S left at code 16. Extended linearly from the two read codes, the zero lies near code 15 at tt and between codes 8 and 12 at slow, three or more codes below node E's resonance (code 18 at both), a displacement that only the oscillator's node E and varactor bias can remove. It is not mended here, and cold_start stays unmeasured wherever calibration fails. The attempts:

Varactor gate bias, fifth round
-------------------------------

The figures in this section are schematic. The phase-noise figures are estimates from impulse sensitivity and .noise (``phase_noise()`` of ``benches/lib/phase_noise.py``, called from a script outside the repository at tt in band 19, at vctrl 0.6 V unless given), and the settling figures come from ``bash benches/blocks/run.sh vco_gate_settle CORNER`` on commit dfc55e0.

Gate bias noise above the tank's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 Mohm and 10 pF a group, the varactor gate bias gave -76.9, -76.7 and -76.8 dBc/Hz at 100 kHz at codes 0, 16 and 31, against -82.6, -81.0 and -81.5 dBc/Hz from the tank sides (commit 62dc3cb). The filters are now 2 Mohm of rhigh and 100 pF of MIM a group, and the same runs on commit dfc55e0 give -91.6, -91.4 and -91.6 dBc/Hz, 9.0, 10.4 and 10.1 dB below the tank sides. What remains is the gate resistors' own noise (2 kohm and 1 kohm, 4 to 6 nV/sqrt(Hz) at the gates), which no filter behind them can remove. At vctrl 0.45 V the same runs give -93.6 and -93.1 dBc/Hz at codes 0 and 31 against -87.0 and -81.5 dBc/Hz from the tank sides, so the tightest case found is 6.6 dB (code 0, 0.45 V), where the tank's own share is lowest. The three capacitors take about 0.2 mm2 of MIM. The followers that precharge them draw 1.4 to 1.8 mA more from vddh during the wait (settling testbench).

Gate current through a 10 Mohm filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 10 Mohm of rhigh the top group's gate sat 1.0, 0.6 and 3.0 mV below its tap at tt, slow and fast, from the varactors' gate current (about 0.1 to 0.3 nA a group). The precharge charges the filter to the tap, so at the end of the wait the gate was still 1.7 mV from its final value, and it would have crept there with a time constant of 1 ms. At 2 Mohm the drops are 0.21, 0.14 and 0.61 mV, and the noise share stays about 9 dB below the tank's.

Follower offset and slew
~~~~~~~~~~~~~~~~~~~~~~~~

The first tap follower (a PMOS pair on vdda with a narrow NMOS mirror, run alone in a scratch deck at the three corners) left up to 2.7 mV of offset and settled with a 0.45 us time constant at slow, because its tail device sat in triode behind a pair that needed 1.2 V of gate drive at 125 C. The pair is now 100 um wide, and each mirror is sized to put its diode near its own tap, so that both halves of the follower see the same drain voltage. The gates then end the wait within 0.37 mV of their final values at every corner, and the tail's steps afterwards move them by less than 0.01 mV.

Oscillator started in the settling testbench at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling testbench first held the oscillator at rest with no kick, as the tail step testbench does. At fast it started, and the 4.5 us run at 5 ns steps had not ended after 10 minutes. A 50 ohm resistor across the tank now keeps it at rest, so the testbench does not see any gate current rectified from the swing.

Varactor conversion not cut by the gate bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shift f(I2) - f(I1) was read with osc_trim's ``reading()`` (I2, I1, I2, I1 after a 4.5 ns start, 2.2 ns of settling a segment, 1 ps step) at C_S code 16 in the band that the band search picks for 16 GHz, from a script outside the repository. The 1 ps step leaves a trapezoid error of a few MHz, the same before and after, and the two I1 readings of each run differ by 0.2 to 1.1 MHz. The table gives the shift in MHz on commit 62dc3cb, and on commit dfc55e0 with the lowest tap 0.12 V lower (0.68 V at -40 C, same slope, the attempt). The new filters alone do not move it (-18.0 MHz at tt and 0.45 V on commit dfc55e0).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner, codes
     - f(I2) - f(I1) at 0.35 V (MHz)
     - at 0.85 V (MHz)
     - cal_failures, end code
   * - work tree of 23:12 UTC, mean-frequency difference, 1.2 and 2 ns after a change
     - tt, 17 19 21
     - +4.21, +8.55, +13.30
     - +5.41, +10.20, +14.96
     - 3, 16
   * - same
     - slow, 16 18 20
     - +6.69, +10.45, +14.38
     - +13.25, +16.96, +19.72
     - 3, 16
   * - commit c5d5e27, phase slope, 10 ns after a change
     - tt, 16 20
     - +2.33, +11.50
     - +3.08, +13.38
     - 3, 16
   * - commit a55b606, 6 ns after a change
     - slow, 16 20
     - +6.65, +13.52
     - +12.48, +19.11
     - 3, 16
   * - same
     - fast, 18 22
     - +8.13, +16.46
     - -9.14, +1.02
     - 2, 16 at 487.5 and 500 MHz, 14 at 512.5 MHz
   * - commit 943ab18
     - tt, 16 20
     - +2.32, +11.56
     - +3.20, +13.29
     - 3, 16

At fast the step changes sign with vctrl inside the read codes, and the cold start trims at 512.5 MHz. At 487.5 and 500 MHz the trim runs near 0.52 to 0.55 V, where the table interpolates to +2.3 MHz at code 18, so the search runs to code 0 and flags the failure.

Sign of the step against osc_trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

osc_trim's paired readings (Trim reading from stepped and held pairs, above) give f(I2) - f(I1) of -3.7 to -4.9 MHz at codes 16 to 20 at tt (band 19, against the model bench's lock band 18) and -18 to -23 MHz at codes 18 to 22 at fast, while the model bench reads +2.3 to +13.3 MHz at codes 16 and 20 at tt and +8.1 to +16.5 MHz at 0.35 V at fast. Both read +6.6 to +19 MHz at slow. The two benches differ in their decks: the model bench runs the top level's own lines with their wire loads, closes the tail precharge for 0.5 ns after every tail change as the logic does, and drives vctrl through 50 ohm without the filter, while osc_trim runs the oscillator in its own deck with the precharge held open from the start and vctrl through the filter. The cause of the disagreement was not looked into. Until it is, the model's cold start and osc_trim's rule cannot be expected to end within one code of each other.

Run cost over the model's share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's share is about 300 cpu_s a corner. Before this round it took 344 cpu_s and 82,143 time points at tt (commit 62dc3cb, work tree of 23:00 UTC). The step pair adds 83,126 points at 1 ps a corner, two runs of 41,563, and dropping the old I2 readings saved 5,260 (the tail run fell from 20,712 to 15,452 points). A settled reading cannot cost less than its 15 ns settle and start, about 35,000 points a pair, so the share cannot hold even one reading beside the rest of the bench. Reading only band 0 and the bank bits saved 15,870 points but was dropped (Bands from the bank bits alone). The runs printed:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - cpu_s
     - time_steps
   * - commit c5d5e27 (10 ns after a change)
     - tt
     - 736.6
     - 184,506
   * - commit a55b606
     - slow
     - 765.3
     - 155,151
   * - same
     - fast
     - 851.6
     - 166,626
   * - commit 943ab18
     - tt
     - 670.7
     - 160,506
   * - commit 84914c5, the same figures as above
     - tt
     - 678.2
     - 160,506
   * - same
     - slow
     - 774.9
     - 155,151

Six to eight other jobs shared the machine's eight cores during these runs, and the same decks took up to twice as long as in the run of 23:00 UTC (the comparator run 53.4 s against 24.6 s). The model bench is over its share and stands so.

   * - Corner, band
     - vctrl 0.45 V, before
     - 0.6 V, before
     - 0.75 V, before
     - 0.45 V, attempt
     - 0.6 V, attempt
   * - tt, 19
     - -17.9
     - +3.9
     - -5.4
     - -9.0
     - +11.2
   * - slow, 13
     - -5.7
     - +14.8
     - +7.3
     - +9.7
     - +16.5
   * - fast, 27
     - -20.8
     - -19.1
     - -14.4
     - -31.1
     - -0.3

With fixed MIM capacitors of the varactors' average capacitance at 0.6 V in their place, the tail network alone gives +5.4 MHz at tt, so the varactors' share there was about -1.5 MHz before and +5.8 MHz with the attempt. The attempt only moves the lowest group's negative lobe down the window (fast at 0.45 V went from -20.8 to -31.1 MHz) and cost about a quarter of the control gain in a describing-function estimate, so it was not kept, and the taps are unchanged.

The cause is the C-V curve's shape. An AC sweep of one varactor finger at 16 GHz (rfmode=1, channel at 0.6 V, tt) rises from 1.7 to 4.2 fF/um between a gate-to-channel voltage of 0.36 and 0.56 V and then creeps to 5.3 fF/um by 1.9 V. Averaged over the gate swing (about 0.12 V at I1 and 0.22 V at I2 on the lowest group, from a 0.20 and 0.36 V swing of each tank side), a group biased below the knee gives a strong negative shift, and one above it a weak positive shift. The lowest group's knee lies near vctrl 0.3 V, so it is below the knee over the whole window, and a scan of the upper taps by 50 mV either way moved the estimate at 0.6 V by at most 1.6 MHz. Biasing the lowest group at its knee at 0.6 V needs about 1.1 V on its gate, against the 0.8 V held at -40 C for its gate-to-bulk peak. A smaller gate swing on that group or a gate that tolerates the higher bias is needed, and the conversion stays as it was.



Emitter node
------------

The figures in this section come from ``python3 benches/lib/node_e.py --corner CORNER`` (AC at the oscillator's DC operating point with the tail at I3, band 16, vctrl 0.6 V, schematic) and from scratch transients of ``benches/osc_trim.sp``, each with its commit or work tree. Q is f (dB/df) / 2G of the node's admittance at 32 GHz.

Emitter node Q below 3 with the 43 pH tail inductor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On commit 62dc3cb the resonance lay at code 19 (tt), 18 (slow) and 22 (fast), with Q 2.57, 1.88 and 3.32 there, 14.6, 12.3 and 16.2 ohm at 32 GHz, and a least Q over the codes of 2.28, 1.55 and 3.09. At code 0 at tt the node's conductance at 32 GHz was 41.0 mS. With the bank removed it was 39.9 mS, and with the tail inductor also lossless 26.1 mS, which is the pair's emitters at the operating point with the wire and tail loads. The inductor's series resistance gave the other 13.8 mS, because the 3 pF C_X cancels 1.66 of its 8.65 ohm at 32 GHz and leaves it a Q near 10. At slow the pair gave 23.8 mS and the inductor 18.1 mS, and at fast 26.5 and 10.8 mS. Against about 140 mS of susceptance at resonance the pair alone held Q near 5 and the inductor near 10, before the switches (Q near 5) were counted.

The node's Q goes roughly as 1 / (G_pair X + 1 / Q_LX + bank share / Q_switch), where X is the reactance of the inductor branch at 32 GHz, so the inductor was made smaller and the bank larger. The switches are sized for Q 15 at slow, which with their off capacitance leaves a unit 31 fF of change out of 82 fF (AC of one unit and switch alone at tt, Q 22.2 on, 15.0 at slow), and the bank now has no fixed capacitor.

C_X of 10 pF made the envelope squeg
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first resize (commit 7d305b8 and the work tree of 23:24 UTC: 16.6 pH, C_X 10 pF, 72 fF units behind 220 um switches) gave Q 5.71 at tt, a least Q of 4.49 at slow and 6.79 at fast. C_X had been raised so that its reactance no longer ate the inductor's Q. The osc bench (``signoff sim signoff/nakar.toml osc --corner tt``) then stopped at band 13 with "frequency does not rise with vctrl", and its settle checks read -174 MHz after the start and up to -327 MHz after a window step. A transient of band 13 at code 16 and tt, with vctrl stepped from 0.45 to 0.6 V, showed the tank envelope swinging between 0.18 and 1.89 V with a period near 1.5 ns and no decay. Nodes E and T form one capacitance at envelope frequencies, 1.8 pF at E with the new bank plus C_X. With 3 pF the same run settled at 0.90 V within about 2 ns, 4 pF rang for about 3 ns and 5 pF still rang by 10 % after 5 ns. C_X is back at 3 pF and the inductor is 20.8 pH.

Bank span on the 3 pF C_X
~~~~~~~~~~~~~~~~~~~~~~~~~

With 3 pF in series with the inductor, the branch's reactance falls faster with frequency than an inductor's, so a code moves the resonance about 0.6 times as far as the same step would with a large C_X, while a change of L_X moves it fully. With 72 fF units behind 220 um switches (work tree of 23:42 UTC) 32.8 GHz at slow and 31.2 GHz at fast lay 23.4 codes apart, and with 83 fF units behind 253 um switches 24.1 codes, because a larger unit behind a switch of the same Q adds off capacitance in proportion to its span. With 240 um switches, which still give Q 15 at slow, they lie 22.6 codes apart (work tree of 23:50 UTC, identical in circuit to commit 7a474af). L_X sets the centre, with 32.8 GHz at slow on code 4.1 and 31.2 GHz at fast on code 26.7, so four codes are spare at either end. This leaves 32 GHz at tt on code 12.7 rather than near 16, because fast needs about 14 codes above that point and slow about 8.5 below it.

The node's impedance at its resonance is now lower than before (10.8 ohm at tt against 14.6), because its conductance is larger with the smaller inductor, while its Q is higher. It is not mended, since the inductor's Q of 11.9, the 3 pF C_X and the pair's emitter conductance bound both figures together.

Slow recovery of the trim switches' drains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An off drain of bit 4 now carries 16 units of 144 fF of switch and 83 fF of MIM, about 3.6 pF behind the 21 kohm bias, so it returns to 0.6 V with a time constant near 76 ns against about 4 ns before. The logic's 512 ns between decisions covers this, but a bench that reads within nanoseconds of a code change reads a bank whose off drains are still near 0 V. A scratch transient at tt (band 20, vctrl 0.659 V, work tree of 00:16 UTC identical in circuit to commit 93b2223, 1 ps step) stepped the codes 4, 8, 12, 16, 20 and 24 in turn, each read at I1 and at I2 after 3 ns of settling, and gave f(I2) - f(I1) of +0.40, +5.49, +16.23, +60.97, +27.56 and +27.39 MHz, positive at every code and not monotonic, while the AC resonance lies at code 13. These readings fall inside the drains' recovery and the tail's ringing, so they show neither the rule's zero nor its one-code signal. The drain bias keeps its 21 kohm, and no precharge of the trim drains was tried.

Osc bench stopped at fast with the resized node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On commit 7a474af, ``signoff sim signoff/nakar.toml osc`` met range_low, range_high, band_overlap, osc_device_limits and trim_divide_ratio at tt (14.777 and 18.659 GHz, 194.5 %, 0.167 V, 32) and at slow (14.119 and 17.938 GHz, 162.9 %, 0.2339 V, 32). At fast it stopped at band 24 with "frequency does not rise with vctrl (16.0355 to 16.5080 GHz)", so it printed none of those rows. Its settle checks read up to -266 MHz after a window step and -173 MHz after band bit 4 turned on, against at most 50 and 61 MHz at tt. The same bench on the circuit of commit 62dc3cb at fast (the three circuit files checked out into the work tree for the run's start, ``--out build/signoff/osc_fast_old``) read at most 14 MHz after a window step and 48 MHz after any band bit, and band 24 rose from 16.0358 to 16.3955 GHz. The larger capacitance at the emitter node (about 1.8 pF on the 3 pF C_X, against about 0.6 pF) is the likely cause, since the envelope rings longer after a step, but a transient of band 24 at code 16 and fast with the stair's control steps and 0.3 ns settles alone (work tree of 00:33 UTC) rose monotonically from 16195 to 16531 MHz, so the failure was not reproduced outside the bench's band sequence. The cause was squegging in the upper bands, described next.

Envelope squegging in the upper bands at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch transient at fast of the bench's own deck and sources (band 8 at 0.85 and then 0.35 V, then band 24 through the stair, code 16, I3, work tree of 00:50 UTC identical in circuit to commit 0ea2cc8, schematic) showed band 8 squegging without decay for 10 ns. The tank's differential amplitude swung between 0.87 and 1.8 V with a period near 1 ns, and the frequency read within a quarter of a nanosecond moved by up to 300 MHz. Band 24 on its own settled at 1.13 V within about 2 ns and rose monotonically from 16.12 to 16.52 GHz. In the bench, band 24 is entered from band 8 as bit 4 turns on, so its first reads fell inside the recovery from squegging, and the same squegging scattered the gains of bands 0 to 18 (707 to 1387 MHz/V). With the larger bank the node is mostly capacitive at twice the carrier in the upper bands, which likely drives the pair deeper into class C there.

The candidates were tried in scratch transients at fast (band 8 at 0.35 V for 6 ns, then band 0 at 0.35 and 0.85 V for 6 ns each, code 16, I3, schematic, work tree of 00:55 to 01:10 UTC). A candidate that cut the loop gain was also run at slow (band 17 at I3 for 1.6 ns, then I1 at 0.45 V for 6 ns), where the present circuit holds 0.15 V at I1.

.. list-table::
   :header-rows: 1

   * - Change
     - Fast, band 8 and band 0
     - Slow, I1
   * - base coupling 4.0 by 4.0 um (about 26 fF)
     - band 8 settled, band 0 squegged between 1.13 and 1.81 V
     - not run
   * - C_X 1.8 pF with 26.3 pH
     - band 8 settled, band 0 squegged between 1.23 and 1.72 V
     - not run
   * - base coupling 3.5 by 3.5 um (about 20 fF)
     - both settled within about 1.5 ns
     - the tank died out
   * - 26 fF coupling with C_X 1.8 pF and 26.3 pH
     - both settled within about 2 ns
     - the tank died out
   * - rppd of 50 ohm and 20 pF in series from T to ground
     - both squegged, with a period near 2 ns
     - not run
   * - the same with 100 ohm
     - band 8 settled, band 0 squegged
     - not run
   * - base divider ten times stiffer
     - both squegged
     - not run
   * - C_X 1.2 pF with 33.1 pH
     - both settled within about 2.5 ns, band 0 at 1.41 V
     - not run

Every change to the base coupling that stopped the squegging also stopped the slow corner at I1, so the coupling stays at 33 fF. C_X is now 1.2 pF, which lowers the capacitance on the E and T nodes that the tail current must discharge while the pair is cut off. The tail inductor is 30.9 pH with 0.506 ohm for the same Q of 11.9, to keep the branch's reactance and to centre the resonance (commit 3707989). ``python3 benches/lib/node_e.py --corner CORNER`` on that commit gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code for 32 GHz
     - Q there
     - Least Q over the codes
     - Resonance at code 0 and 31
   * - tt
     - 11
     - 6.49
     - 6.31
     - 33.86 and 29.97 GHz
   * - slow
     - 4
     - 5.27
     - 4.82
     - 32.82 and 28.97 GHz
   * - fast
     - 22
     - 7.85
     - 7.80
     - 35.01 and 31.21 GHz

The corners move the resonance by about 6.5 % at one code, so 32.8 GHz at slow and 31.2 GHz at fast now sit on the end codes, with none spare. The switches are unchanged, and their Q at slow was not rerun.

On commit 3707989, ``signoff sim signoff/nakar.toml osc --corner CORNER`` (schematic) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - fast
     - slow
   * - range_low
     - 14.79 GHz
     - 15.532 GHz
     - 14.121 GHz
   * - range_high
     - 18.627 GHz
     - 19.321 GHz
     - 17.935 GHz
   * - band_overlap
     - 194.6 %
     - 213.7 %
     - 163.7 %
   * - osc_device_limits
     - 0.1833 V
     - 0.1348 V
     - 0.2339 V
   * - trim_divide_ratio
     - 32
     - 32
     - 32

At fast every band now rises with vctrl, and the settle checks read at most 12.6 MHz after a window step, 53 MHz after a band bit turned on (bit 3) and 47 MHz after a tail step, against 9.6, 25.5 and 13.7 MHz at tt. The lowest frequency at fast has 68 MHz of margin to the specification's 15.6 GHz. At slow the tank holds 0.19 V at I1 as before, and the buffer 35 mV a side at 15.45 GHz.

Sign-off run on the resized emitter node
----------------------------------------

The entries below come from the sign-off run in a fresh clone of commit 34fbd7c (``.ci/run``, schematic, 8 cores), the first run of the resized emitter node, the new gate filters, the comparator and the logic together.

Trim rule on the resized node (eleventh attempt on trim_rule)
   The paired readings keep one sign at every corner: +20.65, +22.22, +23.55, +24.73 and +25.63 MHz over codes 9 to 13 at tt (resonance code 11), +24.95 to +28.91 MHz over codes 2 to 6 at slow (resonance code 4), and +2.89, +2.29, +3.57, +4.76 and +5.72 MHz over codes 19 to 23 at fast (resonance code 21), where the table is not monotonic and the bench fails. The one-code signal is now 1.25 MHz (1.53 mV of vctrl) at tt, against an offset of about 20 MHz, so the varactors' amplitude-to-frequency conversion, not the tail network, sets the sign. At tt halving the step moved the reading at code 9 from +20.65 to +18.75 MHz, 1.53 of the one-code signal, so the 1 ps pair is not converged either. Cutting the varactors' conversion (varactor_conversion in ``signoff/pending``) is the open fix.

Node Q unmeasured
   The AC run printed node E's Q as 6.37, 5.40 and 7.24 at the resonance code and a least Q of 6.21, 4.91 and 7.21 over the codes at tt, slow and fast, but the row node_q has no value, because osc_trim fails at fast on its read table.

Bandwidth above its limit
   The model gave 5.606 MHz at tt against 4.5 to 5.5, with a phase margin of 60.69 deg. The work tree of 2026-12-23 01:55 UTC, before the fixed tank capacitor grew by 0.5 %, gave 4.826 MHz. The lock band and its gain moved with the tank, and the pump-current table was not regenerated with ``benches/icp_table.py`` on the present circuits. It is not mended in this round.

Ten-cycle run without an operating point at slow
   At slow the loop bench's ten-cycle deck (``loop_tr.sp``) stopped with "Transient op failed, timestep too small" on the resized node, so every loop row at slow has no value. Its cause was not looked into. tt and fast met every loop row.

Run cost
   The spec check printed 14,452 cpu_s (241 CPU-minutes) before the faults, against 150. osc_trim alone took 3,983 s, because each corner reads five pairs of about 45,000 points and the node's AC run, and the pump 3,203 s over its 39 runs.

Varactor conversion against the rest of the oscillator
------------------------------------------------------

The figures in this section are schematic, from the circuits of commit 523b075, and come from two exploratory decks. ``benches/varactor_conversion.py`` drives each tank side of the three varactor groups and their gate bias (with the bandgap and regulator) at 16 GHz with a given amplitude and reads every group's capacitance at the carrier. A change of that capacitance is turned into a frequency shift with the 494.7 fF a side that resonates with the 0.4 nH coil. Near 0.62 V at tt this gives 745 MHz/V at I1, against the 822 MHz/V that osc_trim tuned. ``benches/varactor_pair.py`` runs osc_trim's stepped and held pair (I3 for 1 ns, I1 for 1 ns, then I2 or I1, read 6 to 8 ns after the step at 1 ps) at the band, code and vctrl that osc_trim read at node E's resonance code in the sign-off run of commit 34fbd7c. It runs once with the varactors and once with each varactor replaced by a capacitor and a resistor of its own admittance at I1 from the driven deck, so that the tank keeps its frequency and amplitude. The difference of the two is the varactors' share, and the run with fixed capacitors gives the rest of the oscillator.

.. list-table::
   :header-rows: 1

   * - Corner, band, code, vctrl
     - Tank side at I1 and I2 (V)
     - f(I2) - f(I1) (MHz)
     - with fixed capacitors (MHz)
     - varactor share (MHz)
     - driven deck (MHz)
   * - tt, 19, 11, 0.629 V
     - 0.202, 0.364
     - +23.17
     - +27.04
     - -3.87
     - -3.95
   * - same at 0.5 ps
     - 0.202, 0.364
     - +21.39
     - +26.40
     - -5.00
     -
   * - tt, 19, 11, 0.45 V
     - 0.199, 0.357
     - -2.55
     - +25.26
     - -27.81
     - -27.20
   * - slow, 12, 4, 0.633 V
     - 0.099, 0.246
     - +25.71
     - +31.03
     - -5.32
     - -1.82
   * - fast, 27, 21, 0.609 V
     - 0.279, 0.484
     - +3.68
     - +20.17
     - -16.49
     - -22.96

The varactors' share is negative wherever it was read, and the rest of the oscillator gives +20 to +31 MHz at the resonance code. The varactors therefore do not set the positive sign of the trim reading. They pull it toward zero, and cutting their conversion alone would raise the readings to about the column with fixed capacitors. With fixed capacitors at tt the rest reads +9.46 MHz at code 0 and +30.13 MHz at code 31, so it keeps one sign over the whole bank. Its source was not found. With fixed capacitors at tt and code 11 it read +27.43 MHz with the pair's self-heating off (selft=0), +27.57 MHz without the buffer, dividers and serializer load, and +21.09 MHz with a series 0.2 nH and 123.7 fF from node E to ground that shorts the node at 32 GHz. With node E shorted at twice each band's frequency the same way it read +17.52 MHz in band 31 (14.90 GHz, no bank bit off), +21.09 MHz in band 19 and +22.50 MHz in band 16 (16.30 GHz, four bits off), against +10.01 and +32.39 MHz in bands 31 and 16 without the short. So neither the tail network, the loads, the self-heating nor the off bank bits carry most of it, and +17 to +23 MHz lies in the pair and its base network. With the short in band 19 and the base bias resistors doubled to 1.2 kohm it read +20.99 MHz, so the base bias's phase does not set it either. A run with 100 pF on node E did not settle within the read (halves of -111 and -285 MHz) and was not used. Fixed capacitors without the resistors raised the tank by 17 % and read +23.83 MHz at tt, which is why the resistors were added.

The reading at one code moves by 25.7 MHz between 0.45 and 0.63 V at tt, about 20 one-code signals, because the lowest group's conversion follows vctrl. The attempts below moved the taps in the driven deck with a series source between each divider and its filter, at tt with the tank at 0.202 and 0.364 V. The taps are given at tt. The gain is the least over the control window at I1.

.. list-table::
   :header-rows: 1

   * - Taps (V)
     - Shift at 0.45, 0.55, 0.65, 0.75 V (MHz)
     - Largest from 0.45 to 0.75 V (MHz)
     - Least gain (MHz/V)
   * - 0.776, 1.070, 1.136 (present)
     - -29.22, -20.44, -5.91, -14.11
     - 29.2
     - 356
   * - 1.026, 1.070, 1.136 (first attempt, the lowest group's knee at the read vctrl)
     - +11.02, +13.88, -25.27, -42.78
     - 42.8
     - 292
   * - 1.026, 0.821, 1.284 (second attempt, the middle group's negative lobe under the lowest group's positive one)
     - +4.30, -0.52, -24.87, -28.11
     - 28.1
     - 438
   * - 0.576, 0.971, 1.235 (third attempt, knees spread to about 0.18, 0.5 and 0.8 V)
     - -5.23, -0.61, -11.53, -1.95
     - 11.5
     - 291

No attempt cut the conversion by four over the re-centring window, and the third, the best at 2.5 times, let the gain fall to 291 MHz/V from 0.35 to 0.45 V and to 318 MHz/V from 0.65 to 0.75 V. Slow and fast were not run for the attempts, because each failed at tt. The taps in ``circuits/vco_core.spice`` are unchanged.

The cause is the shape of each group's conversion along vctrl. A group gives a deep negative lobe over about 0.3 V above its knee and a shallow positive lobe below it, and the two lobes have about equal area, because averaging the capacitance over the swing keeps its integral over the gate voltage. A tap only slides the lobes along vctrl, so a group that adds gain inside the window also brings its negative lobe into it. The sum cancels only where the whole C-V curve is close to straight over the swing, which needs knees spread well past both ends of the window. A knee above 0.85 V needs a tap near 1.35 V at tt, and the gate would then pass 1.45 V at fast and -40 C. Three groups at staggered taps leave a ripple of the size measured above.

Pump bench cost cut
-------------------

The entries below come from standalone runs of ``benches/pump_lock.sp`` in the pump bench's run folders and from ``signoff sim`` runs of the pump bench on the work tree of 2026-12-23 04:10 to 05:05 UTC (schematic, phase-domain oscillator). The bench now takes both balance readings of a window end in one run, opens the detector before the first reference edge and reads eight cycles after two.

Lock started at the balanced phase
   With the old start the free loop was still moving after 28 cycles. At tt, high end, the error went from 6.89 ps at the first edge to 1.69 ps at the last, and the mean of vctrl rose by 1.9 mV over ten cycles and fell again. The free loop's vctrl ripple, which the held balance removes, changes the pump's net charge, so the free lock lies 0.0007 to 0.0032 cycles of fref above the balanced phase. The lock run now starts at the balanced phase plus a shift per corner and window end, taken from standalone runs that hold the nominal error flat over ten cycles (2.0 ps at tt, high end). With the shift, settle_drift_ps read 0.07 to 0.61 ps over the 36 mismatch samples at tt, slow and fast, and 0.16, 0.24 and 0.41 ps in the nominal runs.

Shift at fast, high end, from the old settling figures
   The first shifts were scaled from the old runs' settle_drift_ps. At fast, high end, 0.0017 cycles left the error falling from 5.73 to 4.81 ps over ten cycles with the mean of vctrl rising by 1.1 mV, while the eight-cycle settling figure read only -0.21 ps. Hand runs at 0.0025 and 0.0032 cycles gave a flat error at 0.0032 (2.1 to 3.0 ps), which the table now holds. A shift that is wrong by this much is not caught by the settling row with the shorter window, so the table must be taken again whenever the pump, filter or oscillator changes.

Balance with the filter's mid node held
   Holding the mid node through 10 ohm instead of vctrl, so that the balance would see the free ripple, did not hold the phase. The mean of vctrl relaxed through the zero resistor and the second capacitor over several cycles, and the error moved from 1.69 to 2.11 ps over nine cycles at tt, high end. It was dropped.

Coarser lock step or looser tolerances
   A 100 ps step limit cut the lock run's time points by 12 %, and trtol=14 or reltol=2e-3 by about 22 %, but single cycles then read up to 3 ps off their neighbours (8.22 against 6.08 and 5.50 ps at tt, high end, with trtol=14), and 0.6 ps with the 100 ps limit. The lock keeps its 40 ps limit and the tolerances of the deck.

Charge of a balance halved
   The first version of the two-window balance divided each window's mean current by its two cycles, so balance_low_fc read -1.654 fC at tt against -3.358 fC before. The mean current times one period is already the charge per cycle. It was corrected, and ``python3 benches/pump.py --test`` now checks 2 and 6 fC from 1 and 3 uA held in the two windows.

Loop bench start at slow and run cost
-------------------------------------

The entries below are schematic, from ``signoff sim signoff/nakar.toml loop`` runs on commits 523b075 to 7947599 and from copies of the loop bench's run folders of the sign-off run of commit 34fbd7c.

Ten-cycle run without an operating point at slow
   The probe and ten-cycle decks started the oscillator with an .ic of 1.71 and 1.69 V on its bases. Their operating point puts the bases at 1.680 V at tt, 1.693 V at fast and 1.639 V at slow, so at slow both were held 51 and 71 mV above their bias. The ten-cycle deck's transient operating point then failed through dynamic gmin stepping, true gmin stepping, source stepping and the transient op, with NaN in the temperature of the bandgap's hbts (70 s on a copy of the slow folder of the sign-off run of commit 34fbd7c). On the same copy it converged with the two base entries left out, and with 1.6493 and 1.6293 V. The failure lies before the first time step, so the run's timing from ``loop_refbuf.sp`` played no part. Both decks now start 10 mV above and below the base bias of their own operating point. On commit 7f72322 the bench at slow met every loop row (schematic) with tr_gain_ratio 1.16, tr_correction_ratio 0.9746, settle_error_ps 21.6 ps and model_error_pct 5.326 %. Both decks still need dynamic gmin stepping for their transient operating point at slow.

Settling deck's operating point
   In the sign-off run of commit 34fbd7c the settling deck's plain start failed at tt after 61 s, and the start from the regulator-alone run's values then converged in 2 s. That start now comes first for this deck, and it converged at tt, slow and fast on commits 7f72322 and 7947599. With the pump code of commit 523b075 (2 at tt) the plain start converged at tt as well, so the order saves time only where the plain start fails.

Settling run at a 40 ps step
   On a copy of the tt folder of the same sign-off run, a 40 ps step limit in place of 20 ps cut the settling run from 15,752 to 10,806 points, but its transient time rose from 99 to 108 s with other jobs beside it, and settle_error_ps moved from 15.85 to 14.42 ps. The limit stays at 20 ps.

Sparse solver
   KLU in place of Sparse 1.3 took 46.8 s against 43.4 s over the first 4 ns of the ten-cycle deck at tt. In a 1.5 ns run of that deck, loading the matrix took 18.1 s of 21.9 s, mostly in the PSP103 model, and factoring took 2.4 s, so the solver is not where the time goes.

Run cost above its share
   The bench's points are set by its runs. The probe and the ten-cycle run take about 20,800 and 20,300 points at the architecture's 1.25 ps step, over ten reference cycles and the 4 to 5 ns before them in which the oscillator and dividers start, and the settling run about 15,700 at its 20 ps limit. The band search now takes four fit runs in place of five, about 2,000 points fewer. With other jobs on the machine, the bench printed cpu_s 591 at tt (73,454 points, commit 1aa93f1), 653 at slow (73,758, commit 7f72322, still with five search runs) and 762 at fast (76,203, commit 7947599), against 631 at tt (75,394) on commit 523b075 and 597 at tt and 707 at fast in the sign-off run of commit 34fbd7c. The planted open control pin printed 473 (57,883 points) at tt, against 416. The ten-cycle run took 11.6 ms a point at tt in that sign-off run and 13.9 ms in the run on commit 1aa93f1. The loop's share of 25 CPU-minutes over three corners is not met, and no cut was found that keeps every row's runs and about halves their points.

Model bench run cost, sixth round
---------------------------------

The figures in this section come from ``signoff sim signoff/nakar.toml model --corner CORNER -j 1`` (schematic), on commit 523b075 before the change and commit 9a9a0aa after it, with other jobs sharing the machine's eight cores. This round aimed at 250 cpu_s a corner or less. Before the change it took 760.5 cpu_s and 161,819 time points at tt, of which the step pair took 361 s of transient time in two runs of 41,560 points at 1 ps, the bands 101 s (23,484 points), the tail run 59 s (15,452 points) and the jitter's phase-noise runs 92 s.

Extrapolated first read of the pair
   The first read was to be taken a few nanoseconds after the tail step and fitted to its settled value. In the waves of the tt run before the change, the difference of the two runs falls from 11.60 MHz 2.5 ns after the step to 11.12 MHz near 7 ns, and then rises by about 0.07 MHz/ns up to the end of the read at 16.4 ns. In a scratch fit on those waves (not kept), a single exponential fitted from 3, 4 or 5 ns after the step up to 8 to 12 ns gave anything from 11.11 to 12.78 MHz, depending on the window, against 11.76 MHz read 15 ns after the step. Such a fit cannot stand in for a settled reading, so the first read keeps its 15 ns settle.

Shorter band read
   A band read of 0.2 ns in place of 0.25 ns saved 1,280 points (about 5 s) at tt. It moved the band readings by up to 2.5 MHz, lock_vctrl_v from 0.5637 to 0.566 V and bandwidth_mhz from 4.825 to 4.836, and the model's cold start at 500 MHz then ended in band 18 at 0.566 V in place of band 19 at 0.659 V. The band read was put back to 0.25 ns.

Solver settings
   KLU ran a 3 ns piece of the pair deck 14 % faster, but its operating point printed a singular-matrix warning (xbg.xq2b), which voids a run. A Newton tolerance of 1e-3 in place of 1e-4 was 13 % faster on the same piece. Its effect on the readings was not measured, so it was not used.

What was kept
   The pair starts at I3 for 1 ns, as osc_trim's pairs do, and after each code or control change it settles for 3 ns and reads for 1 ns (1.5 ns, 6 ns and 1.5 ns before). Each pair run fell to 30,060 points. The four step readings (codes either side of the resonance code at 0.35 and 0.85 V) moved by -0.013, +0.160, -0.181 and -0.178 MHz at tt, by -0.071, -0.345, +0.811 and +0.591 MHz at slow and by -0.001, -0.012, +0.092 and +0.039 MHz at fast. These moves come from the slow drift after the tail step that no read of this length settles, and at every corner every figure that the bench prints was unchanged. The loop figures do not use the step table, and every cold start failed calibration and ended on the same band and on code 16 before and after. The runs printed:

   .. list-table::
      :header-rows: 1

      * - Corner
        - cpu_s before
        - cpu_s after
        - time_steps before
        - time_steps after
      * - tt
        - 760.5
        - 625.7
        - 161,819
        - 138,819
      * - slow
        - 788.2
        - 681.1
        - 154,627
        - 131,627
      * - fast
        - 868.8
        - 766.2
        - 164,864
        - 141,864

Share not met
   The aim of 250 cpu_s a corner is not met. Without the pairs the bench spent about 400 cpu_s at tt after the change, in the bands, the tail run, the jitter's phase-noise runs (25,502 points), the divider chain, the comparator and the detector (11,250 points), and the operating points, AC and noise runs. No cut of the pair alone can reach the share. Halving the rest needs the bands and the tail run read sooner after each change, which moves their readings by megahertz (in the waves of the tt run before the change, a 0.25 ns window in place of 0.4 ns moved the tail run's I1 readings by up to 3.1 MHz and its I3 reading at code 8 by 11.4 MHz), or fewer bands read, which was dropped before (Bands from the bank bits alone). The planted filter-resistor fault reruns this bench at tt and was not run here.

Shorter trim readings
---------------------

The osc_trim bench took 1,424, 1,112 and 1,447 cpu_s at tt, slow and fast in the sign-off run in a fresh clone of commit 34fbd7c (schematic), and its ten pair runs of 20 ns took about 1,080 s of ngspice time at tt. The figures below come from that run's waves, read again with a standalone script that is not committed, and from ``signoff sim signoff/nakar.toml osc_trim --corner C -j 1`` on this branch (schematic).

Fitted settling
   A slope plus one exponential was fitted to the phase difference of every pair from 0.5 ns after the step to 4, 6 or 8 ns after it, and the fitted slope was compared with the reading 15 to 18 ns after the step. It lay 0.48 to 0.79 MHz below that reading at tt, 1.67 to 1.89 MHz below at slow and 0.02 to 0.21 MHz above at fast, which is 0.4 to 1.9 of the one-code signal, and the best time constant sat at the lower end of the search (0.2 ns) for every pair. After the first 2 ns the difference does not approach a value exponentially. It rings near 50 MHz by about 0.5 MHz at tt and fast, and at slow it still rises by about 0.17 MHz a nanosecond 17 ns after the step. The fit was not used.

Readings carried by the middle code
   On the same waves, the change of a reading from a window 2.5 to 4 ns after the step to the window 15 to 18 ns after it was nearly the same at the five codes of a corner. Carrying each code's early reading by the middle code's change gave its 15 ns reading within 0.041, 0.036 and 0.061 of the one-code signal at tt, slow and fast, and the held runs' frequencies changed alike to within 0.11 MHz. A 0.5 ps pair read over the early window moved by 1.534 of the one-code signal against the 1 ps pair, and by 1.527 at 15 ns. The bench therefore runs the 20 ns pair at the middle code only, ends the other four pairs and the 0.5 ps pair 4 ns after the step, and carries them. The AC run of node E is now swept from 20 to 50 GHz on the same 50 MHz grid, and every line that the bench printed at tt, slow and fast stayed the same.

   The middle code is now read first, before any reading has added a point to the I1 tuning curve, so every code is read at another control voltage than before, and the tables moved. At tt the table went from +20.652, +22.215, +23.547, +24.729 and +25.630 MHz over codes 9 to 13 to +20.714, +22.093, +23.496, +24.653 and +25.529 MHz, so one_code_signal_mhz went from 1.247 to 1.219. At slow codes 2 to 6 went from +24.953, +25.945, +27.238, +28.177 and +28.910 MHz to +24.640, +25.987, +27.622, +28.131 and +28.890 MHz (one_code_signal_mhz 1.015 to 1.064). At fast the reading follows vctrl closely (code 21, the middle code, read 2.12 MHz higher at 7.6 mV more), and codes 19 to 23 went from +2.894, +2.291, +3.570, +4.762 and +5.724 MHz to +0.052, +1.015, +5.690, +3.528 and +4.558 MHz. That table is still not monotonic and the bench still fails there.

   With the node run still swept from 4 to 100 GHz (commit 373e575) the bench took 811, 629 and 830 cpu_s at tt, slow and fast. With the narrower node run (commits 97ec4cc to 6aa1846, which differ in comments and documents only) it took 756, 597 and 832 cpu_s, 2,185 in all against 3,983 before, one ngspice run at a time (``OSC_TRIM_SLOTS=1``) on the shared machine. That lies within osc_trim's share of 38 CPU-minutes (2,280 cpu_s) in NAKAR architecture, Verification, but 85 cpu_s above 2,100, and the whole sign-off still needs every bench at about half its cost. A 1 ns early window instead of 1.5 ns would save about 55 cpu_s over the three corners and carried the 15 ns readings within 0.072 of the one-code signal on the waves above. It was not run.

Osc and drift bench cost, sixth round
-------------------------------------

The entries below come from ``signoff sim`` runs of the osc and drift benches (schematic, one ngspice at a time, up to eight jobs on the machine) on the work of commit 523b075, against the spec check of the sign-off run in a fresh clone of commit 34fbd7c, which printed 880, 874 and 1,147 cpu_s for osc and 276, 283 and 249 cpu_s for drift at tt, slow and fast.

Step bound of 1.25 ps
   The sweep, the coarse run, the divide count and the drift runs now take a 1.25 ps step bound in place of 1 ps, 50 steps a cycle at 16 GHz. The step still sits at its bound, so each run takes a fifth fewer time points. At tt the osc bench fell from 220,165 to 176,356 time points and from 899 to 671 cpu_s (run of commit 523b075 and of commit ed632af), and the drift bench from 62,528 to 50,078 time points and from 258 to 202 cpu_s. The trapezoidal rule reads a 16 GHz tank about 8 MHz lower at 1.25 ps than at 1 ps, so every band end moved down by 4 to 10 MHz: range_low read 14.72 GHz against 14.725, range_high 18.485 against 18.495, band_overlap 190.7 % against 190.8, soa_margin_v 0.1937 against 0.1927 V and trim_divide_ratio 32 at tt, and temperature_hold 0.1377 against 0.1313 V. At slow and fast the osc bench printed 680 and 944 cpu_s (174,556 and 170,974 time points), range_low 14.055 and 15.456 GHz, range_high 17.796 and 19.175 GHz, band_overlap 148.1 and 214.4 %, soa_margin_v 0.2518 and 0.1415 V and trim_divide_ratio 32, and the drift bench 196 and 217 cpu_s. The divide count kept ngspice's default truncation tolerance and counted 32 in every segment at all three corners. temperature_hold rose to 0.1074 V at slow and 0.1967 V at fast, against 0.075 and 0.164 V, because the lower reads tip a near tie between two bands. At fast and 1 ps, 16.4 GHz locks at -40 C in band 23 at 0.651 V and needs 0.686 V at 125 C (a rerun of the drift bench at 1 ps with this tree, 0.1638 V), while at 1.25 ps band 22 at 0.547 V lies nearer 0.6 V and needs 0.586 V. The slow case was not rerun at 1 ps.

KLU voids the oscillator runs
   With ``.options klu`` the oscillator deck's operating point printed "singular matrix: check node xldo.ncas" at tt before gmin stepping recovered, and the bench voids any run with that message. A 1 Gohm rshunt on every node did not remove it. A nodeset of 2.9 V on that node did, and at tt the solver took about a third less factor and solve time (7 % of the transient on the coarse run) and read every figure of the bench as with the sparse solver. At slow the same deck then stopped on "singular matrix: check node xvco.xcore.restleg", so the sparse solver was restored.

Looser Newton tolerances took no fewer iterations
   On the 9.25 ns coarse run at tt and a 1 ps bound, vntol 1e-5 with abstol 1e-10 took 3.51 Newton iterations a time point and reltol 3e-3 took 3.43, against 3.57 at the defaults. Three quarters of the transient time goes to loading the devices, so the tolerances were left at the defaults.

Shares not met
   The osc bench stays above its 450 cpu_s a corner and the drift bench above its 150. At the 1.25 ps bound the osc sweep is 170 ns long, of which the band switches take about 48 ns, the window steps 22 ns, the stair's settles 34 ns, the reads 40 ns and the trim bank, supply and tail segments 25 ns, and the divide count is 40 ns of the whole chain at about 1.5 times the sweep's cost a point. The reads cannot be shorter than 0.25 ns (Read window too short for the slowest band), nor the count window than 8.5 ns (A shorter count window cannot be measured), and the settle checks still read up to 33 MHz of movement after a band bit turns on and 10 MHz after a window step. Halving the bench needs shorter settles, which move the band ends, or fewer stair bands, which take the local-gain check that caught squegging at fast away from some bands, so neither was made. The drift bench is three runs of 62 ns in all, whose settles read up to 8 MHz of movement after a control step, and fewer candidate bands were already dropped (Fewer drift bands moved the lock voltages).

Offset of the tail-step reading in the cross-coupled pair
---------------------------------------------------------

The figures in this section are schematic, from the circuits of commit eeccc07 at tt, band 19, code 11 and vctrl 0.629 V. Every run is a stepped and held pair of ``benches/varactor_pair.py`` (I3 for 1 ns, I1 for 1 ns, then I2 or I1, read 6 to 8 ns after the step at 1 ps). Every run has the varactors replaced by capacitors and resistors of their admittance at I1 (26.19 fF and 2,069 ohm, 57.61 fF and 420 ohm, 95.29 fF and 174 ohm), and node E shorted at twice the carrier by a series 0.2 nH and 123.7 fF to ground, so that the figure is the rest of the oscillator without the tail filter (Varactor conversion against the rest of the oscillator). I1 is 2.0 mA and I2 3.5 mA, and the tank side swings 0.211 V at I1 and 0.383 V at I2.

Every substitution below is diagnostic only. The pair's two npn13G2 instances were pointed at a renamed copy of the kit's npn13G2 subcircuit with one or more model parameters changed, written under the build folder together with a copy of ``benches/varactor_pair.sp`` that includes it. Neither file is committed and ``circuits/vco_core.spice`` is unchanged. The copy with no parameter changed read +21.093 MHz, the same as the earlier run on the kit's own subcircuit (+21.09 MHz), so the copy itself moves nothing (the circuits are the same at commits 523b075 and eeccc07). Each pair took 57 to 82 s of transient time on one ngspice process, and the two halves of every read agreed within 0.11 MHz. Read from the waves of the unchanged run with a scratch script, the 3rd harmonic of the differential tank voltage is 0.17 % of the fundamental at I1 and 0.19 % at I2 in that run, and Groszkowski's relation gives -0.065 and -0.089 MHz from the 2nd to 7th harmonics, so the harmonic content carries -0.02 MHz of the step.

.. list-table::
   :header-rows: 1

   * - Change to the pair (diagnostic)
     - Held f(I1) (MHz)
     - f(I2) - f(I1) (MHz)
     - Share of the changed effect (MHz)
   * - none
     - 15,991.25
     - +21.09
     -
   * - tf halved
     - 16,023.54
     - +25.64
     - -4.55 (half of it)
   * - tf = 0, no diffusion charge
     - 16,058.02
     - +30.91
     - -9.81
   * - me = 0, base-emitter depletion charge linear
     - 16,007.06
     - +18.81
     - +2.29
   * - mc = 0, base-collector depletion charge linear
     - 15,974.77
     - +22.15
     - -1.06
   * - ms = 0, collector-substrate charge linear
     - 15,977.77
     - +21.56
     - -0.47
   * - me, mc and ms = 0 together
     - 15,976.86
     - +20.40
     - +0.70
   * - tr = 0, no saturation charge
     - 15,991.25
     - +21.09
     - 0.00
   * - rbx, rbi and rbp halved
     - 16,012.44
     - +20.39
     - +0.70 (half of it)
   * - ikf ten times, no high injection
     - 15,991.65
     - +18.09
     - +3.00
   * - vef and ver infinite, no Early effect
     - 15,986.93
     - +21.66
     - -0.57
   * - ibei and iben a tenth, ten times the current gain
     - 15,987.05
     - +19.39
     - +1.71 (nine tenths of it)
   * - xccp and xccn 4 um (26 fF)
     - 16,047.82
     - +19.41
     -
   * - xccp and xccn 5 um (41 fF)
     - 15,943.47
     - +21.76
     -
   * - Nx = 3 in place of 2
     - 15,879.19
     - +26.40
     -
   * - tf, cje, cbeo, cbco, cjc, cjep and cjcp = 0, no device charge
     - 16,478.30
     - +16.11
     - +4.98
   * - as above, with ikf ten times, ibei and iben a tenth and rbx, rbi and rbp = 0
     - 16,477.02
     - +12.15 (halves +10.94 and +8.20, not settled)
     -

The pair's own charges do not carry the offset. The diffusion charge (tau_F gm) has the opposite sign. It lowers the carrier as the tail current grows and pulls the reading from +30.9 to +21.1 MHz, linearly in tau_F. The depletion charges of the three junctions together give +0.7 MHz, saturation charge nothing, base resistance about +1.4 MHz and base current about +1.9 MHz (both scaled linearly from the partial changes) and high injection +3.0 MHz. The earlier runs gave +0.4 MHz for self-heating and about zero for the base bias resistors. The base coupling moves the reading by 2.4 MHz from 26 to 41 fF, with the tank at 0.203 and 0.216 V at I1, so it is a weak lever, and 40 fF already let the top bands squeg at fast. A pair with every device charge removed still read +16.1 MHz (0.98 parts in 1,000 of its 16.48 GHz, against 1.32 for the kit's device, with the node-E short 3 % below its twice-carrier there), so most of the offset comes from the pair's large-signal conduction and not from a capacitance of the device. Of that part, high injection, base current and base resistance account for about 6 MHz. The remaining 10 MHz or so was not traced to one element. The last run removed high injection and base resistance as well and cut the base current to a tenth, with re and rc kept. It did not settle within the read (its halves differ by 2.7 MHz), so its figure is not used, but every part of its read stayed between +8 and +12 MHz. The rest is therefore left to the harmonic currents of the switching pair in the linear network around it (the base coupling, the collectors' common mode and node E away from twice the carrier), which were not separated here. A pair with Nx = 3 read 5.3 MHz more than with Nx = 2, so a larger device does not help either.

With the varactors in place the reading at this code was +23.17 MHz, so the cancelling element must give about -21 to -23 MHz at tt. To cancel +21 MHz, the carrier must fall by 0.13 % between I1 and I2, which needs 1.3 fF more on each tank side at I2 than at I1 (of the 494.7 fF that resonate with the coil). A capacitance that falls with the tail current adds to the offset. The cancelling element must grow with the tail current, as the pair's diffusion charge does. The proposed change is a fourth MOS varactor group on each tank side (sg13_lv_nmos, rfmode=1, behind its own coupling capacitor, like the three tuning groups), whose source and drain are driven from a level that falls with the tail setting instead of from vctrl. At the tuning groups' slope near 0.63 V (745 to 822 MHz/V) the offset equals 26 to 28 mV of vctrl. A group with an eighth of the tuning gain (about 100 MHz/V) needs its level to fall by about 0.21 V from I1 to I2, which a resistor of about 14 kohm gives with a replica of the tail legs at 1 % (15 uA between I1 and I2). These figures are estimates from the tuning slope and were not simulated.

The costs are estimated as follows, none of them simulated. The group's coupling capacitor and varactor add about 3 fF to each side, which lowers every band by about 0.3 % and Kvco by about 1 %, within the band bank's margin of four codes and the 320 MHz/V that the trim needs. The group converts amplitude to frequency like the tuning groups, by 1 to 3 MHz over the step at an eighth of their size, and its share follows its level. Noise on its level reaches the carrier at its gain, and 14 kohm alone (15 nV/sqrt(Hz)) at 100 MHz/V gives about -100 dBc/Hz at 100 kHz, so the level must be held at I3 through a filter as large as the varactor bias filters (2 Mohm and 100 pF) and bypassed only while the trim steps the tail. The gate must stay within the sg13_lv_nmos oxide limit with the tank's 2.5 V common mode behind its coupling capacitor, as the tuning groups' gates do. The offset does not track the corners exactly (with fixed capacitors and without the node-E short it read +31.0 MHz at slow, +27.0 at tt and +20.2 at fast), so a fixed step leaves about 5 MHz, four codes at 1.25 MHz a code, for the register code offset. A dummy junction whose diffusion charge grows with a replica current was rejected, because at the pair's tau_F it would need about 2.2 times the tail current.

Sign-off run of commit 837a8e0
------------------------------

``.ci/run`` in a fresh clone of commit 837a8e0 (empty HOME, 8 cores) ended SIGNOFF OPEN. The spec check passed 26 of 36 items in 1,759 s of wall time, and the fault check passed 4 of 4 in 588 s. Every failure stood in ``signoff/pending``. The unit tests gave 416 passed and 0 failed. Against the run of commit 34fbd7c, bandwidth at tt is met again (4.825 MHz from the loop model with the regenerated pump-current table), and the loop rows at slow are met on the schematic with the oscillator started about the deck's own base bias. No row met in that run was lost.

Run cost, sixth round
   The run summed 12,971 cpu_s (216 CPU-minutes) against the project's 150. The shares are below, with the architecture's in CPU-minutes.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt / slow / fast (cpu_s)
        - Sum (CPU-minutes)
        - Share (CPU-minutes)
      * - osc
        - 730 / 722 / 1,040
        - 41.5
        - 25
      * - osc_trim
        - 725 / 625 / 935
        - 38.1
        - 38
      * - pump, nominal and 12 samples
        - 570 / 622 / 655
        - 30.8
        - 28
      * - loop
        - 692 / 701 / 869
        - 37.7
        - 25
      * - model
        - 676 / 788 / 831
        - 38.3
        - 15
      * - drift
        - 216 / 219 / 208
        - 10.7
        - 8
      * - faults and logic
        - control pin 480, filter resistor 586, equaliser 74, trim sign 3, logic 5
        - 19.1
        - 6

   The step bound of 1.25 ps in the osc and drift decks, the short neighbour pairs of osc_trim, the pump's single balance run and ten-cycle lock, and the model's shorter pair timing made the run 2,621 cpu_s cheaper than that of commit 34fbd7c, although the loop bench's slow corner, which had failed early there, added about 700. osc_trim is within its share and the pump nearly so. The model bench costs about 400 cpu_s a corner without its step table (bands, tail, phase-noise and block runs), and the loop bench's probe and ten-cycle runs are fixed at about 20,000 time points each by the 1.25 ps step and the ten cycles. The two faults that rerun the loop and model benches cost three times the faults' share on their own, so they would need rows on short benches. The budget stands in ``signoff/pending``.

Placement of the trim pairs at fast
-----------------------------------

In the sign-off run of commit 837a8e0 the fast table (codes 19 to 23) was not monotonic, and the resonance code's pair sat 12 mV above its neighbours. The figures below are schematic. They come from that run's log and waves, read with ``nakar_measure``, and from ``signoff sim signoff/nakar.toml osc_trim --corner fast -j 1`` on commit 6a10397.

The reading follows vctrl at about 280 MHz/V at fast, because code 21's 15 ns reading was +3.570 MHz at 0.609 V in the run of commit 34fbd7c and +5.690 MHz at 0.6168 V in that of commit 837a8e0. With the local gain of code 16's I1 curve (750 to 761 MHz/V) the pairs' I1 of +5.9 to +20.6 MHz above 16 GHz put them 7.8 to 27.4 mV above the vctrl that holds it. The table's straight trend is 1.15 MHz a code, and code 21 lay 2.72 MHz above it and the others 0.59 to 0.80 MHz below it. Placement accounts for 1.98 MHz of code 21's departure and 0.36 to 0.60 MHz of the others'. Moved to one vctrl (0.6047 V) the table reads -0.53, +0.99, +2.31, +3.53 and +4.59 MHz, monotonic and within 0.15 MHz of its trend. The table of commit 34fbd7c was not analysed, because its log was not at hand.

At equal vctrl the held runs' I1 rises from 16,004.3 to 16,020.6 MHz over codes 19 to 23, about 4 MHz a code, while the calibration's code shifts at I1 give only +0.86 MHz from code 16 to code 24. The calibration steps the code every 1.6 ns in one transient and interpolates five codes, so it misses this rise near node E's resonance. The bench now runs two held runs at the middle code and the one above it, alike to a pair's held run up to the end of its short window, and places every pair from the two nearest codes already read, through the local gain of the I1 tuning runs. The middle pair is read first, then codes 22, 20, 23 and 19. The two runs add 12,000 nominal time points, so the bench's bound went from 340,000 to 352,000.

.. list-table:: Fast, band 27 (schematic)
   :header-rows: 1

   * - Code
     - Commit 837a8e0, vctrl (V), I1 (MHz), f(I2) - f(I1) (MHz)
     - Commit 6a10397, vctrl (V), I1 (MHz), f(I2) - f(I1) (MHz)
   * - 19
     - 0.6068, 16,005.901, +0.0517
     - 0.5917, 15,998.056, -4.5348
   * - 20
     - 0.6048, 16,009.764, +1.0148
     - 0.5895, 16,001.969, -3.5815
   * - 21
     - 0.6168, 16,020.377, +5.6895
     - 0.5917, 16,007.084, -1.6244
   * - 22
     - 0.6047, 16,017.507, +3.5278
     - 0.5850, 16,007.585, -2.3399
   * - 23
     - 0.6046, 16,020.553, +4.5583
     - 0.5672, 16,001.800, -5.7841

The held runs read 16,019.111 MHz at code 21 and 16,022.709 MHz at code 22 (0.6168 and 0.6165 V). Every I1 now lies within -1.9 to +7.6 MHz of 16 GHz, and the bench prints 10.4 mV against 35.6 mV before. The table is still not monotonic, and the bench still fails at fast. Code 21 moved by -7.31 MHz for -25.1 mV (291 MHz/V), which confirms the reading's slope. Its I1 moved by 13.3 MHz over the same step, a gain of 530 MHz/V against the 761 MHz/V of code 16's curve, and that is why codes 21 and 22 still sit 7 MHz high. Taken to the vctrl for 16 GHz at first order (291 MHz/V for the reading and 530 MHz/V for I1), the table would read -3.47, -4.66, -5.52, -6.51 and -6.77 MHz. That is an estimate and was not run. It falls by about 0.8 MHz a code and keeps one sign, because the vctrl that holds 16 GHz falls by about 8 mV a code, so a table placed exactly would still give no rule code at fast.

The run took 1,162 cpu_s and 207,742 time steps against 935 cpu_s and 191,477 steps in the sign-off run. The two held runs took 37.8 and 33.6 s of transient time. The calibration transient, the same in both runs, took 152.6 s here against 107.1 and 114.0 s in two earlier runs of the bench on this machine, so most of the rest is the load of the shared machine. At tt on the same commit the held runs read 15,989.071 and 15,991.451 MHz at codes 11 and 12 (0.6165 and 0.6164 V), and the pairs' I1 lay within -0.68 to +1.20 MHz of 16 GHz, against -10.4 to +6.9 MHz in the sign-off run. The table went from +20.714, +22.093, +23.496, +24.653 and +25.529 MHz to +20.480, +22.178, +23.511, +24.788 and +25.695 MHz (vctrl 0.6234 to 0.6345 V), still of one sign, so no rule code. one_code_signal_mhz went from 1.219 to 1.304, vctrl_per_lsb_mv from 1.543 to 1.596, reading_drift_lsb from 0.0891 to 0.0786 and half_step_change_lsb from 1.53 to 1.42, and node_q stayed at 6.369. The run took 837.1 cpu_s and 202,317 time steps against 725.3 cpu_s and 189,482 steps, the two held runs 25.7 and 21.6 s of transient time, and the calibration transient 91.3 s against 85.7 s in the sign-off run.

Slow was not run, and a secant gain from the middle code's two placements was not tried.

The placement from held runs was withdrawn after these runs and the bench is back on the sign-off run's placement, because it did not make the fast table monotonic, cost about 100 cpu_s more a corner against a budget already missed, and had not been run at slow.

Tail-step compensator prototype
-------------------------------

The figures in this section are schematic, from the circuits of commit e8c7b92, and come from ``benches/tail_comp_explore.py`` and ``benches/tail_comp_explore.sp`` as committed in 24be2b3 and extended (time step and xcfix options) in the commit that adds this section. The compensator text is the same in both. The script adds a fourth varactor group to the copy of the core that ``benches/varactor_pair.py`` writes into each run folder under build/, and runs that bench's stepped and held pair (I3 for 1 ns, I1 for 1 ns, then I2 or I1, read 6 to 8 ns after the step at 1 ps) with the real varactors. The circuit is a scratch copy and is not in ``circuits/vco_core.spice``, which is unchanged. The rows without a group are ``benches/varactor_pair.py`` on the unchanged core. The two halves of every read agreed within 0.11 MHz. Each pair took 79 to 163 s of transient time on one ngspice process, and each 8 ns run held at I3 took 44 to 61 s.

On each tank side a cap_cmim couples the tank to the gate of an sg13_lv_nmos varactor (rfmode=1, l=0.25 um, one finger a micron of width), whose gate is biased from the middle group's tap (vgateb, 1.070 V at tt) through 10 kohm. The two varactors share one channel node with 200 fF to ground. The level on that node comes from a divider on vdda (9.3 and 4.9 kohm, 0.87 V from 3.2 kohm) less a replica of the tail legs at a fortieth of a leg (sg13_hv_nmos 1 um wide on tailgate, 20 kohm degeneration and switches on the same tsel bits, 8, 6 and 2 legs as the three tail groups), so it falls as the tail setting rises. While tsel is 11 (I3) the channel node sits on the level through 2 Mohm rhigh and 100 pF. Whenever tsel is not 11, a NAND gate and an inverter on the tsel bits switch the channel node straight to the level through a transmission gate and take the filter off, which then holds the I3 level. No pin is added, and pre and gate_pre are not used. In every read the channel followed the level within 0.2 mV. The level read 0.686, 0.552 and 0.507 V at I1, I2 and I3 at tt, 0.700, 0.574 and 0.525 V at slow and 0.670, 0.526 and 0.477 V at fast.

.. list-table::
   :header-rows: 1

   * - Corner, band, code, vctrl
     - Varactor width and coupling capacitor
     - f(I2) - f(I1) (MHz)
     - Held f(I1) (MHz)
     - Tank side at I1 and I2 (V)
   * - tt, 19, 11, 0.629 V
     - none
     - +23.183
     - 16,000.028
     - 0.202, 0.364
   * - tt, 19, 11, 0.629 V
     - 1 um, 1.41 um (about 3.5 fF)
     - +17.865
     - 15,974.365
     - 0.201, 0.363
   * - tt, 19, 11, 0.629 V
     - 2 um, 2.05 um (about 7 fF)
     - +10.682
     - 15,953.298
     - 0.200, 0.361
   * - tt, 19, 11, 0.629 V
     - 4 um, 2.95 um (about 14 fF)
     - -0.283
     - 15,915.340
     - 0.198, 0.358
   * - tt, 19, 11, 0.629 V
     - 6 um, 3.65 um (about 21 fF)
     - -13.153
     - 15,877.087
     - 0.196, 0.355
   * - tt, 19, 9, 0.629 V
     - 4 um
     - -3.396
     - 15,909.794
     - 0.198, 0.358
   * - tt, 19, 13, 0.629 V
     - 4 um
     - +2.281
     - 15,919.829
     - 0.198, 0.359
   * - tt, 19, 11, 0.629 V, 0.5 ps
     - 4 um
     - -2.047
     - 15,923.889
     - 0.198, 0.358
   * - tt, 19, 11, 0.515 V
     - 4 um
     - -21.795
     - 15,848.062
     - 0.198, 0.355
   * - tt, 19, 11, 0.629 V, xcfix 4.215 um
     - 4 um
     - +1.602
     - 16,002.566
     - 0.199, 0.360
   * - slow, 12, 4, 0.633 V
     - none
     - +25.687
     - 16,003.501
     - 0.099, 0.246
   * - slow, 12, 4, 0.633 V
     - 1 um
     - +20.418
     - 15,978.348
     - 0.097, 0.244
   * - slow, 12, 4, 0.633 V
     - 4 um
     - +1.277
     - 15,925.134
     - 0.093, 0.240
   * - slow, 12, 2, 0.633 V
     - 4 um
     - -1.524
     - 15,924.298
     - 0.093, 0.239
   * - slow, 12, 6, 0.633 V
     - 4 um
     - +3.168
     - 15,925.532
     - 0.093, 0.240
   * - fast, 27, 21, 0.609 V
     - none
     - +3.622
     - 16,015.766
     - 0.279, 0.484
   * - fast, 27, 21, 0.609 V
     - 1 um
     - -0.483
     - 15,988.474
     - 0.278, 0.482
   * - fast, 27, 21, 0.609 V
     - 4 um
     - -14.688
     - 15,921.424
     - 0.275, 0.478
   * - fast, 27, 19, 0.609 V
     - 4 um
     - -17.436
     - 15,912.256
     - 0.275, 0.480
   * - fast, 27, 23, 0.609 V
     - 4 um
     - -12.052
     - 15,929.098
     - 0.275, 0.477
   * - fast, 27, 31, 0.609 V
     - 4 um
     - -5.805
     - 15,944.973
     - 0.276, 0.480

At tt the 4 um group cancels the pair's offset. Code 11 reads -0.28 MHz against +23.18 MHz without it, and the reading changes sign between codes 11 and 13 (near code 11.2 by linear interpolation) with a one-code signal of 1.42 MHz. The reading falls about linearly with the group's size. At slow the same group reads +1.28 MHz at code 4 and changes sign between codes 2 and 4 (near code 3.1), with 1.17 MHz a code. At fast it reads -14.69 MHz at code 21, and -17.44 to -5.81 MHz from code 19 up to code 31, the end of the bank, so the trim would see no zero there. The group's share is -23.5, -24.4 and -18.3 MHz at tt, slow and fast, which follows the pair's offset with fixed capacitors (+27.0, +31.0 and +20.2 MHz, Varactor conversion against the rest of the oscillator). At fast the tuning varactors' own share (-16.5 MHz there) already cancels most of that offset, and the group adds to it. Scaled linearly from the 4 um rows, a reading within 2.5 MHz of zero (about two codes) needs a group of 0.88 to 1.09 times the 4 um size at tt, 0.95 to 1.15 at slow and 0.06 to 0.33 at fast. The 1 um group confirms this (+17.87, +20.42 and -0.48 MHz). No single size gives the trim a zero at all three corners, and at fast the 4 um group moves the trim from a reading that barely changes sign to one that never does.

The 0.5 ps pair at tt moved the 4 um reading by -1.76 MHz, as much as it moved the reading without the group (-1.78 MHz, Varactor conversion against the rest of the oscillator), so the Richardson estimate is -2.6 MHz, about two codes. Because the group lowers the carrier, the loop would lock band 19 about 0.11 V higher on vctrl (an estimate at 745 MHz/V), close to the 0.75 V re-centring threshold, where the varactors' conversion differs. The run at 0.515 V moved vctrl the other way (the carrier fell to 15,848.1 MHz) and read -21.80 MHz, so the reading moves by about 0.19 MHz a millivolt there. With xcfix cut from 4.42 to 4.215 um (about 2.7 fF less between the sides) the carrier at I1 came back to 16,002.6 MHz at 0.629 V and code 11 read +1.60 MHz.

Without the xcfix cut the carrier at I1 falls by 84.7, 78.4 and 94.3 MHz at tt, slow and fast (0.53, 0.49 and 0.59 %), which is 5.3, 4.9 and 5.9 fF on each side over the tank's 494.7 fF. In 8 ns runs held at I3 (read over the last 4 ns) the carrier fell from 16,023.6 to 15,911.3 MHz at tt and from 16,014.1 to 15,898.4 MHz at fast, 7.0 and 7.2 fF a side, because the lower level at I3 holds the group deeper in inversion. The tank side fell from 0.424 to 0.418 V at tt and from 0.570 to 0.565 V at fast. The group does not tune with vctrl, so Kvco falls with the added capacitance as C^-1.5. This estimate, from the carrier shifts and not from a gain run, gives -1.6 % at I1 and -2.1 % at I3 at tt and -1.8 % at I1 at fast. At tt that takes the least gain over the window at I1 from 356 to about 350 MHz/V (Varactor conversion against the rest of the oscillator), still above the 320 MHz/V that the trim needs. With xcfix cut the loss at I1 is about zero and at I3 about 0.5 %. The group further costs a 100 pF MIM and a 2 Mohm rhigh like one gate-bias filter, about 0.2 mA from vdda in the divider and replica (estimated from the resistor values), and 30 small devices.

The gate of the 4 um group (to bulk at 0 V, the larger of its two terminal differences) peaked at 1.230 V at I2 and 1.250 V at I3 at tt, and at 1.274 V at I2 and 1.298 V at I3 at fast and -40 C. Gate to channel stayed between 0.25 and 0.82 V in those reads and never fell below +0.04 V in any run. In the first 0.1 ns of every run, while the tank rings down from its start (up to 0.99 V on a side at fast), the gate reached 1.388 V at tt and 1.471 V at fast. That is under 1.5 V but only 29 mV from it, and it comes from the bench's start. The tuning groups see the same start (the middle group 1.336 V at fast).

Not run or not checked: the noise of the level and of the replica at I3 (no .noise run) and the phase-noise estimate, the crossings (ss_cold and the others), mismatch of the replica and of the two varactors, temperatures other than each corner's own, the real trim sequence with its 1.6 us decisions and the filter's recovery when I3 is restored, the precharge of the level filter at start-up (its 200 us time constant is not covered by gate_pre), the group's conversion over the rest of the control window, the osc, osc_trim, loop and model benches, and the sign-off. The terminal voltages of the replica, decode and switch devices were not checked against their limits. The codes 9 and 13, 2 and 6, and 19, 23 and 31 were read at the resonance code's vctrl, where osc_trim would move vctrl with the code.

Static error at the chip's feedback load
----------------------------------------

Static error with tspc_div8 on fb at the lock band's pump code
   The pump bench drives fb without tspc_div8's load and reads the static error at the top band's pump code, and
   it passes static_phase_error at every corner. Standalone schematic runs at slow with the kit's mismatch, on the
   circuits of commit 24aa709, with fb driven by an sg13g2_buf_2 and loaded by tspc_div8 and the top level's fb
   wire, at the 16 GHz lock band and its pump code, put the static error of some samples over the specification's
   25 ps. Each of the two differences alone raises the error, and together they raise it most. Those runs were not
   committed and were not rerun for this entry. Not fixed: tspc_div8 needs a buffer of its own so that it does not
   load the detector's input, and the pump bench has to read the error at the lock bands' codes
   (pump_feedback_load in ``signoff/pending``).

Bench time-outs on slower machines
----------------------------------

``.ci/run`` in a fresh clone of commit d098e6c (empty HOME, 8 cores) ended SIGNOFF FAIL after about 75 minutes, with no circuit or bench changed since the sign-off run of commit 837a8e0. The osc bench passed its 25-minute time-out at tt, slow and fast, the model bench at slow and fast, the loop bench at fast and osc_trim at fast, so range_low, range_high, band_overlap, osc_device_limits, trim_divide_ratio, jitter and the loop rows at fast had no value. The machine took about 2.4 to 2.8 times the CPU time of the one behind the run of commit 837a8e0 for the same runs (drift at tt 526 cpu_s against 216, the pump's nominal run at tt 118 against 60). The entries below come from ``signoff sim`` runs of one bench at tt on the work of this round (schematic, other benches running beside them), against that run's folders.

Side-by-side jobs
   The same 37 s ngspice run (the pump bench's oscillator deck at tt, schematic, copied from the run folder of commit d098e6c) took 38.6 s of CPU time each with four copies side by side on this 8-processor machine, 45.5 s with six and 52 s with eight. With eight jobs, every bench ran 1.4 times slower than alone, which is what brought the longest ones to their time-out. ``make signoff`` now gives signoff half the processors (``SIGNOFF_JOBS``, four here, and every processor where there are fewer than four).

Cheaper runs kept
   The osc bench reduces each checked device pair to its peak inside ngspice in place of writing 305 MB of node waveforms, and runs its decks with the KLU solver wherever their operating point logs no singular matrix with it (at tt and fast, and at no run at slow), and otherwise with the sparse solver. osc_trim runs the shared start of each reading pair once and resumes the stepped and the held run from ngspice's saved state 0.25 ns before the tail step. The model bench stores only the vectors that each deck writes or measures, takes the 16-leg held reading from the first part of the kicked run, which is the same deck up to its first kick, and reads each step pair over 0.5 ns in place of 1 ns. The loop bench's band search starts at band 18, where the typical corner locks, and its decks save only the nets that are read. Each pump run after the first starts its operating point from the last run's solution. The drift bench reads the first band of each tuning run 3 ns into the run in place of 4.5 ns.

Figures moved by the cheaper runs
   At tt every figure that a row reads was unchanged, except these. drift: window_margin_v 0.1377 to 0.1380 V, and band reads by up to 0.7 MHz. pump: static_error_high_ps 2.273 to 2.224 and settle_drift_ps 0.156 to 0.316 ps, within the bench's 0.4 ps from the step, and at slow the low end's static error -11.90 to -11.98 ps. osc_trim: the pair readings by 0.4 to 19 kHz (at most 0.016 of the one-code signal), one_code_signal_mhz 1.219 to 1.217 and reading_drift_lsb 0.0891 to 0.0789. model: the four step readings by -0.064 to +0.039 MHz, no printed figure. osc: envelope_change_i3_pct 0.06911 to 0.06909.

Runs side by side within a bench
   The osc bench starts the divide count beside the band sweep at the bands that its first run estimates for 15.6 and 16.4 GHz, and runs it again after the sweep only if the sweep's lock bands differ. The model bench runs its independent decks two at a time (bands beside the detector, pump, filter, comparator and regulator runs, the chain beside node E, the stepped pair run beside the held one), and the loop bench runs the ten-cycle run beside the settling run and the model comparison, and discards the latter when the gain ratio shows an oscillator that does not follow vctrl. Every figure at tt was unchanged. Wall time at tt fell from 21.6 to 19.5 minutes (osc), 18.3 to 15.5 minutes (model) and 21.7 to 17.9 minutes (loop), on a machine that other runs shared.

Tried and dropped
   The osc sweep in two parts side by side, the second from its own start at band 30, moved pushing_vdda_mhz_per_v from 5.915 to 4.664 MHz/V, kvco_16ghz_045_mhz_per_v from 725.8 to 752.3 MHz/V and tail_shift_i1_mhz from -17.39 to -17.67 MHz, although the segments concerned follow about 80 ns of the same plan, so the state of the slow bias filters carries through the whole sweep. The same first-band cut in the drift bench's coarse run moved band 16 by 1.0 MHz, while the candidate bands come from the whole part of estimates 0.016 to 0.025 of a band from a boundary. A pump lock step of 80 ps moved the low end's static error by 0.32 ps, a balance step of 40 ps moved the second charge by 0.37 fC, and one settling cycle in place of two doubled the drift at slow. The model's chain at 2.5 ps moved the converter's rise at slow from 71 to 78 ps, and a 200 ps comparator step moved both thresholds by one ramp step (4 mV). The loop's settling run at a 50 ps limit moved settle_first_error_ps from 97.1 to 108.8 ps. KLU logged singular matrices in the operating points of the loop, pump and osc_trim decks, and looser Newton tolerances cut the iterations by under 10 % in every bench.

Sign-off run of commit 1dbf732
   ``.ci/run`` in a fresh clone of commit 1dbf732 (empty HOME, 8 processors, four jobs side by side) ended SIGNOFF OPEN in 89 minutes (schematic, with the loop model). The spec check passed 26 of 36 items, the same as the run of commit 837a8e0, and every failure stood in ``signoff/pending``. The fault check passed 4 of 4, and the unit tests gave 432 passed and 0 failed. No command passed its time-out. The longest were osc at fast (1,695 cpu_s, 19 minutes), osc_trim at fast (1,609 cpu_s, 20 minutes) and loop at fast (1,344 cpu_s, 18 minutes). Against the run of commit d098e6c, every figure that both runs printed was the same except static_phase_error on 14 of the 36 samples (by at most 0.11 ps), pump_settled (0.156 to 0.316 ps at tt, 0.236 to 0.303 ps at slow) and temperature_hold (0.1377 to 0.138 V at tt, 0.1967 to 0.1972 V at fast). The run summed 21,859 cpu_s (364 CPU-minutes): osc 4,343, osc_trim 4,206, model 3,479, loop 3,462, pump 3,026 over 39 runs, drift 1,206, the four faults 2,131 and logic 6. On this machine the sign-off costs about 2.4 times the project's 150 CPU-minutes, and the budget stands in ``signoff/pending``.
