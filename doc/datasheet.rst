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

.. list-table:: Loop bench, standalone runs ``python3 benches/loop.py --corner C`` (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - band for 16.0 GHz
     - 18
     - 13
     - 26
     -
   * - vctrl at 16.0 GHz (V)
     - 0.582
     - 0.700
     - 0.669
     - 0.35 to 0.85
   * - Kvco there (MHz/V)
     - 536
     - 454
     - 614
     -
   * - settle_error_ps, settling run
     - 1.3
     - 15.2
     - 4.9
     - at most 25
   * - settled (static) phase error, settling run (ps)
     - -1.3
     - +15.2
     - -4.9
     -
   * - tr_divide_ratio, transistor run
     - 32
     - 32
     - 32
     - 32
   * - tr_correction_ratio, transistor run
     - 1.00
     - LOOP_SLOW_CORRECTION
     - LOOP_FAST_CORRECTION
     - 0.5 to 2
   * - power_mw, transistor run
     - 92.4
     - 83.3
     - 102.4
     - at most 120 at tt
   * - of which vddh / vdd (mW)
     - 90.7 / 1.6
     - 81.9 / 1.4
     - 100.3 / 2.1
     -

The settled error follows the pump. At slow the up current falls short of the down current in the overlap of the reset pulses, so the feedback settles 15 ps late. The correction ratio differs from 1 mostly through the corner's pump current (378 uA at slow, 428 uA at fast) and filter capacitance (plus 10 % at slow, minus 10 % at fast), which the prediction holds at their design values.

Oscillator
----------

The osc bench (``benches/osc.py``) runs the oscillator on the regulator with its real loads (vco_buf, the first two dividers, out_buf into 50 fF a side) in one transient with stepped codes: every band at vctrl 0.35 V and 0.85 V, C_S at 0, 31 and 16 in band 16, and the three tail settings. It also takes the largest voltage across every pair of terminals of every device of the oscillator and its buffer.

OSC_TABLE

.. image:: tuning.png

The band overlap is short at the carries of the binary bank. The steps at bands 7/8 and 15/16 are two to two and a half times the mean step, while a band spans about 2.4 mean steps over the window, so at slow bands 15 and 16 do not meet. Note that overlap_pct is taken against the local step between the two bands. OVERLAP_STATUS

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

At tt the transistor run draws 92.4 mW, 90.7 mW of it from vddh through the regulator (27.5 mA) and 1.6 mW from vdd. The block testbenches put the largest shares in the output buffer (9.9 mA), the dividers (11.1 mA with references and followers) and the oscillator with its buffer (6.8 mA).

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

SINGLE_RUN

Run cost
--------

.. list-table:: ngspice transient time and time points, one thread
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - loop (all runs of one corner)
     - 559 s, 208,488 points
     - 554 s, 196,415 points
     - 667 s, 210,659 points
   * - osc
     - OSC_COST_TT
     - OSC_COST_SLOW
     - OSC_COST_FAST

``signoff run`` runs the corners side by side, so CI takes about as long as the slowest corner of the loop bench, near 12 minutes on 8 cores.
