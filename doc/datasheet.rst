NAKAR datasheet
===============

NAKAR multiplies a 487.5 to 512.5 MHz reference by 32 to make the 15.6 to 16.4 GHz transmit clock of a 32 Gb/s half-rate serializer on IHP SG13G2. An npn13G2 cross-coupled LC oscillator with a 5-bit band bank, AC-coupled MOS varactors and a Hegazi-Abidi tail filter is locked by a tri-state PFD of kit flip-flops and a cascoded current-steering pump into a second-order filter. Three HBT CML divide-by-2 stages, an AC-coupled converter and a TSPC divide-by-4 close the loop. A bandgap and an LDO with an sg13_hv_pmos pass device make the 2.5 V analog rail (vdda) from the 3.3 V supply. An HBT CML buffer drives the serializer's clock load of 50 fF a side through coupling capacitors.

Every figure below comes from ngspice 45 on the schematics, with kit junction areas and estimated wire loads, and names the run that made it. Nothing has been extracted yet. Random jitter and phase noise are not given, because the noise estimate (impulse sensitivity and .noise) is not built yet. The control logic, the C++ loop model and the drawn oscillator core do not exist yet, so cold start, calibration, jitter, ripple and loop dynamics have no figures. ``signoff/pending`` lists every row that is open.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process (MOS, R, C, HBT)
     - vdd
     - vddh
     - Temperature
   * - tt
     - tt, typ, typ, typ
     - 1.2 V
     - 3.3 V
     - 27 C
   * - slow
     - ss, wcs, wcs, wcs
     - 1.14 V
     - 3.135 V
     - 125 C
   * - fast
     - ff, bcs, bcs, bcs
     - 1.26 V
     - 3.465 V
     - -40 C

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vddh, vdd, vss
     - supply
     - 3.3 V, 1.2 V and ground
   * - ref
     - input
     - 1.2 V CMOS reference, 487.5 to 512.5 MHz
   * - clk_out_p, clk_out_n
     - output
     - 16 GHz differential, AC-coupled into 50 fF a side
   * - band0 to band4, cs0 to cs4, tsel0, tsel1
     - input
     - band code (a higher code is a lower frequency), C_S code at the emitter node, tail setting (11 for I3 = 4 mA, 01 for I1, 10 for I2, 00 off)
   * - pfd_en
     - input
     - low holds both PFD flip-flops in reset
   * - rst_n
     - input
     - reset of the ref/4 divider
   * - cmp_clk, cmp_sample, cmp_sel0, cmp_sel1, cmp_out
     - input, output
     - clocked comparator on vctrl (window thresholds 0.45 and 0.75 V from vdda, or a sample-and-compare on one capacitor)
   * - clk_ctrl, fb8
     - output
     - ref/4 logic clock and the feedback divided by 8

These are the ports of ``circuits/nakar.spice``. The codes and controls come from nakar_ctrl once it exists.

Loop
----

The loop bench (``benches/loop.py``) first finds, at the corner, the band and control voltage at which the transistor oscillator runs at 16.0 GHz on the regulator with its real loads, and the oscillator gain there. The settling run then drives the transistor reference buffer, PFD, pump, filter, comparator and bandgap with a phase-domain oscillator and divider fitted to those values, from a 100 ps feedback lag and 10 mV off the lock voltage, for 1.2 us. The transistor run is the whole loop on transistors (``circuits/nakar.spice``): the detector is held off while the oscillator and dividers start, then opens with the buffered reference 100 ps ahead of the first feedback edge, and the run lasts ten reference cycles. The correction ratio is the change of the charge-weighted control voltage over those cycles against what 400 uA and 38.0 pF predict from the measured phase errors, counted from the settled error of the settling run. Power is averaged over the same ten cycles.

.. list-table:: Loop bench, in the signoff run of commit ff454ba in a fresh clone (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - band for 16.0 GHz
     - 18
     - 12
     - 25
     -
   * - vctrl at 16.0 GHz (V)
     - 0.614
     - 0.650
     - 0.571
     - 0.35 to 0.85
   * - Kvco there (MHz/V)
     - 534
     - 457
     - 621
     -
   * - settle_error_ps, settling run
     - 3.5
     - 7.0
     - 2.7
     - at most 25
   * - settled (static) phase error, settling run (ps)
     - +3.5
     - +7.0
     - +2.7
     -
   * - tr_divide_ratio, transistor run
     - 32
     - 32
     - 32
     - 32
   * - tr_correction_ratio, transistor run
     - 0.98
     - 0.75
     - 1.32
     - 0.5 to 2
   * - power_mw, transistor run
     - 92.4
     - 83.3
     - 102.3
     - at most 120 at tt
   * - of which vddh / vdd (mW)
     - 90.7 / 1.7
     - 81.9 / 1.4
     - 100.2 / 2.1
     -

Note that these runs start near lock, so they show settling, not acquisition.

.. figure:: lock.png

   Settling run at tt, signoff run of commit ff454ba. Drawn by ``doc/plots.py`` from the run's folders.

A positive settled error is a feedback edge that lags the reference. The pump's replica loop holds it within 7 ps at these control voltages, and the pump's block bench puts the slow corner at 0.8 V at 11.5 ps. The correction ratio differs from 1 mostly through the corner's pump current (378 uA at slow, 428 uA at fast) and filter capacitance (plus 10 % at slow, minus 10 % at fast), which the prediction holds at their design values.

Oscillator
----------

The osc bench (``benches/osc.py``) runs the oscillator on the regulator with its real loads (vco_buf, the first two dividers, out_buf into 50 fF a side) in one transient with stepped codes: every band at vctrl 0.35 V and 0.85 V, C_S at 0, 31 and 16 in band 16, and the three tail settings. It also takes the largest voltage across every pair of terminals of every device of the oscillator and its buffer.

.. list-table:: osc bench, in the signoff run of commit ff454ba in a fresh clone (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - fmin_ghz, lowest frequency of all bands
     - 14.61
     - 14.02
     - 15.29
     - at most 15.6
   * - fmax_ghz, highest frequency of all bands
     - 18.41
     - 17.70
     - 19.15
     - at least 16.4
   * - overlap_pct, least overlap of adjacent bands (% of the local step)
     - 107
     - 87
     - 151
     - at least 30
   * - band step, least / largest (MHz)
     - 79 / 155
     - 76 / 153
     - 76 / 155
     -
   * - Kvco over the window, least / largest band (MHz/V)
     - 418 / 783
     - 332 / 711
     - 527 / 929
     -
   * - df/dC_S in band 16 (MHz per LSB)
     - 6.2
     - 3.5
     - 9.7
     -
   * - shift from I3 to I1 / I2 in band 16 (MHz)
     - +30.1 / +29.8
     - +12.8 / +12.9
     - +43.8 / +38.9
     -
   * - tank amplitude, differential peak, I1 / I2 / I3 (V)
     - 0.44 / 0.50 / 0.78
     - 0.33 / 0.38 / 0.67
     - 0.52 / 0.57 / 0.83
     -
   * - buffer output amplitude a side, I1 / I2 / I3 (V)
     - 0.17 / 0.20 / 0.30
     - 0.11 / 0.13 / 0.22
     - 0.23 / 0.25 / 0.36
     -
   * - period spread within a segment, largest (ps)
     - 0.14
     - 0.04
     - 0.31
     -
   * - envelope change within a segment, largest (%)
     - 16.6
     - 10.9
     - 8.9
     -
   * - soa_margin_v, least margin to a device limit (V)
     - 0.12
     - 0.21
     - 0.063
     - at least 0 (project row)
   * - npn_vce_max_v, largest collector-emitter voltage (V)
     - 2.06
     - 2.08
     - 2.05
     - see below


.. figure:: tuning.png

   Band ends over the control window, osc bench, signoff run of commit ff454ba. Drawn by ``doc/plots.py`` from the run's folders.

overlap_pct is taken against the local step between the two bands, which is the stricter reading at the carries of a binary bank. The bank's MIM plates are sized per bit for equal steps (see the failure log). The least overlap now falls at a bit-3 carry, where an off switch node is still recovering from its charge kick when the bench reads the band 2 ns after the code change. The largest envelope changes fall in the first bands at vctrl 0.85 V, 0.3 ns after the control step, while the varactor gate bias (20 kohm to the AC-coupled gate) is still moving. They are settling of the bench's steps, and no squegging or parasitic mode showed (the period spread inside a segment stays below 0.4 ps). The tightest device is a varactor, gate to bulk, at 1.44 V at fast. At I1 the buffer still gives 110 mV a side at slow, against the 32 mV that the first divider needs there (divider block bench).

The pair's collector-emitter voltage reaches about 2.1 V, above the model's vce_max of 1.6 V. The bases are driven through 40 fF from the opposite collectors and biased through 600 ohm from a decoupled divider. Whether that counts as a low-impedance base drive, under which the kit allows the excursion, is open, and the figure is printed (npn_vce_max_v) but gates nothing.

Temperature drift
-----------------

``make drift`` (``benches/drift.py``, typical process, schematic) locks the oscillator at one temperature end and holds the codes while the die goes to the other. Locked at -40 C, band 19 sits at vctrl 0.706 V. At 125 C the same band reaches only 15.976 GHz at the top of the window, so lock is lost as the die warms. Locked at 125 C, band 18 sits at 0.660 V and cooling to -40 C needs about 0.67 V, which the window holds. The fix is not made yet.

Blocks
------

These figures come from the block testbenches in ``benches/blocks`` on the schematics, as run once while each block was designed. They are not rerun in CI.

.. list-table::
   :header-rows: 1

   * - Block, testbench
     - Figure
     - tt
     - slow
     - fast
   * - cml_div2 chain, div_tb.sp
     - division ratio, 15 to 17 GHz input at 0.2 V a side
     - 32
     - 32
     - 32
   * - cml_div2 stage 1, div_tb.sp
     - least input at 16 GHz, a side (mV)
     - 23
     - 32
     - 18
   * - cml_div2 stage 1, div_tb.sp
     - self-oscillation with no input (GHz)
     - 23.9
     - 17.7
     - 31.8
   * - cml_div2 x3, div_tb.sp
     - supply current, 4.0 / 2.5 / 2.0 mA stages with reference and followers (mA)
     - 5.2 / 3.3 / 2.6
     - 4.8 / 3.1 / 2.5
     - 5.6 / 3.5 / 2.8
   * - cp, pfd_cp_tb.sp
     - largest DC up-down mismatch, vctrl 0.35 to 0.85 V (%)
     - 0.75
     - 1.79
     - 1.05
   * - pfd and cp, pfd_cp_tb.sp
     - reset overlap (ps)
     - 341
     - 486
     - 250
   * - pfd, cp, filter, settling deck
     - settled phase error at vctrl 0.4 / 0.6 / 0.8 V (ps)
     - 2.1 / 3.5 / 2.2
     - 4.3 / 6.7 / 11.5
     - 1.4 / 2.6 / 0.3
   * - bandgap, ldo_tb.sp
     - vbg (V)
     - 1.207
     - 1.200
     - 1.200
   * - ldo, ldo_tb.sp
     - vdda at 25 mA (V)
     - 2.511
     - 2.497
     - 2.496
   * - ldo, ldo_tb.sp
     - rejection of vddh ripple at 10 MHz, 25 mA (dB)
     - 24.8
     - 21.3
     - 22.9
   * - ldo, ldo_tb.sp
     - start-up to 2 % from a 2 us vddh ramp (us)
     - 4.0
     - 5.8
     - 3.1
   * - out_buf, out_buf_tb.sp
     - amplitude at the 50 fF load, a side, 200 mV drive (mV)
     - 358
     - 312
     - 396
   * - cmp, cmp_tb.sp
     - sample-and-compare resolves 1 mV of either sign
     - yes
     - yes
     - yes

The settled errors in the last row come from the loop bench's settling deck with the oscillator gain of tt at every corner, run by hand for the three control voltages. The LDO droops by 170 to 225 mV under a 5 mA load step with 50 ps edges, because its loop crosses over at 0.35 to 1.1 MHz. Its start-up is over the 3 us allowed to the regulator at tt and slow. The comparator's window mode resolves 10 mV but not 1 mV.

Power
-----

At tt the ten-cycle transistor run draws 92.4 mW, 90.7 mW of it from vddh through the regulator (27.5 mA) and 1.7 mW from vdd. The block testbenches put the largest shares in the output buffer (9.9 mA), the dividers (11.1 mA with references and followers) and the oscillator with its buffer (6.8 mA).

Tail trim
---------

The calibration picks the C_S code by the bias-step rule of "Dependence of LC VCO Oscillation Frequency on Bias Current" (Section IV): the carrier must not move between two small tail currents I1 and I2. The f(I) sweep (``make fi-sweep``, ``benches/fi_sweep.py``, typical corner only, schematic, band 18 at vctrl 0.577 V) runs all 32 C_S codes in one transient with stepped codes for each tail current, from 2 to 16 legs of 0.25 mA, at one fixed step of 0.625 ps. At 1.25 ps the trapezoidal error at twice the carrier detuned the tail resonance by about a third of an LSB and the difference of the two currents did not converge, so the step was halved.

.. list-table:: Carrier against C_S code (MHz), f(I) sweep at tt
   :header-rows: 1

   * - Code
     - 4 legs (1.01 mA)
     - 5 legs (1.27 mA)
     - 6 legs (1.52 mA)
     - 8 legs (2.04 mA)
     - 16 legs (4.13 mA)
   * - 0
     - 16089.28
     - 16080.67
     - 16073.60
     - 16060.46
     - 16000.74
   * - 21
     - 16100.09
     - 16099.21
     - 16098.46
     - 16095.47
     - 16057.67
   * - 22
     - 16102.16
     - 16102.75
     - 16103.21
     - 16102.01
     - 16067.63
   * - 31
     - 16118.81
     - 16132.15
     - 16142.82
     - 16156.81
     - 16152.04

Two legs do not oscillate and three are still starting. Four legs oscillate at 0.14 V, but the carrier still drifts by up to 0.8 MHz inside the measuring window after a large code change, against a one-LSB signal near 1 MHz, so the sweep accepts a setting only if its drift stays under 0.25 MHz. Five legs (1.27 mA) is the lowest such setting. With I1 at 5 legs and I2 at 6 legs, f(I2) - f(I1) runs from -7.07 MHz at code 0 to +10.67 MHz at code 31 and changes sign once, between codes 21 (-0.75 MHz) and 22 (+0.46 MHz). The one-LSB signal there is 0.98 MHz, or about 1.8 mV of vctrl at the 536 MHz/V of the loop bench. Halving the step to 0.3125 ps moves the difference by at most 0.07 of its one-LSB value, within the tenth that the plan asks, and leaves the sign change at code 21. Every pair within 4 to 6 legs crosses at 21/22, pairs with 12 legs cross at 23 to 27, and 10 against 12 legs never crosses, so the diffusion capacitance moves the rule's code with the currents chosen. The circuit now has I1 at 5 legs and I2 at 6 legs. Eight legs fail the drift check (0.50 MHz), for a reason not found yet.

A first estimate of phase noise at 100 kHz at I3 was made by hand for every code from charge kicks at 12 points of the cycle (impulse sensitivity) with the tank loss, collector shot noise and the tail's .noise at 100 kHz as sources. It is an estimate, not a measurement, and it is not part of any bench. The tail's low-frequency noise dominates, through a df/dI at I3 that falls from -30 MHz/mA at code 0 to -10 MHz/mA at code 31 without reaching zero. The estimate is -78 dBc/Hz at codes 0 to 12 and -85.7 dBc/Hz at code 31, so the best code lies at the end of the bank and not at the rule's code 21. If that holds, the register offset would be about +10 codes and the bank would need more range. The slow and fast corners have not been swept.

Whole-loop transistor run
-------------------------

``make loop-single`` runs the whole loop on transistors at tt for 0.6 us, from the buffered reference 300 ps ahead of the first feedback edge, with the same start as the ten-cycle run. It was run once at commit 240e230, whose pump had no replica loop and whose band bank and tail legs came before the changes above. It ended with a phase error of at most 6.6 ps over the last 20 reference cycles, after 756,812 time points and 3,018 s of ngspice time (4.0 ms a point). It was run again on the circuits of commit ff454ba, the ones in the tables above. The loop pulled the 300 ps error through a 100 ps overshoot and ended with a phase error of at most 2.5 ps over the last 20 reference cycles, after 762,061 time points and 2,630 s of ngspice time (3.5 ms a point). The oscillator, buffers and dividers are transistors throughout, on the regulator, so this run also shows the PFD, pump and filter closing the loop without any behavioural block.

.. figure:: single.png

   Whole loop on transistors at tt, ``make loop-single`` on the circuits of commit ff454ba. Drawn by ``doc/plots.py`` from the run's folder.

Run cost
--------

.. list-table:: ngspice transient time and time points, one thread, signoff run of commit ff454ba
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - loop (every run of one corner)
     - 349 s, 207,872 points
     - 330 s, 196,494 points
     - 403 s, 211,591 points
   * - osc
     - 145 s, 144,245 points
     - 136 s, 120,981 points
     - 187 s, 154,508 points

The spec check of that ``signoff run`` took 421 s on 8 cores, because signoff runs the corners and benches side by side. A loop bench time point costs about 1.7 ms on average, and about 4 ms in the whole transistor loop. ``make fi-sweep`` spent 1,655 s of ngspice time at tt (eleven transients of 151,000 to 303,000 points), and the drift study about 4.5 minutes.
