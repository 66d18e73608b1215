NAKAR datasheet
===============

NAKAR multiplies a 487.5 to 512.5 MHz reference by 32 to make the 15.6 to 16.4 GHz transmit clock of a 32 Gb/s half-rate serializer on IHP SG13G2. It is hard IP with its own supply regulator. An npn13G2 cross-coupled LC oscillator with a 5-bit band bank, AC-coupled MOS varactors and a Hegazi-Abidi tail filter is locked by a tri-state PFD of transistor latches and a cascoded current-steering pump with a 3-bit current setting into a second-order filter. Three HBT CML divide-by-2 stages, an AC-coupled converter and a TSPC divide-by-4 close the loop. A bandgap and an LDO with an sg13_hv_pmos pass device make the 2.5 V analog rail (vdda) from the 3.3 V supply. An HBT CML buffer drives the serializer's clock load of 50 fF a side through coupling capacitors.

The tail filter is the design's special technique. The tail inductor resonates with the emitter-node capacitance near twice the carrier, and a 5-bit C_S bank at that node is trimmed at start-up by the bias-step rule of "Dependence of LC VCO Oscillation Frequency on Bias Current" (Section IV). With the loop locked, the tail steps between two small currents I1 and I2, and the code is kept at which the carrier does not move. The control logic nakar_ctrl (SystemVerilog, clocked at ref/4) runs this trim together with the start-up sequence, the band search, re-centring of the control voltage, lock detection and a serial register port. A clocked comparator on vctrl gives the logic the trim's sign and the window tests.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
     - Supply
   * - ref_buf, ref_div4
     - reference input buffer, and the ref/4 logic clock clk_ctrl
     - vdd
   * - pfd
     - tri-state PFD of true single-phase latches
     - vdd
   * - cp
     - current-steering pump in eight codes, with an equaliser and a replica loop
     - vdd
   * - loop_filter
     - R, C1 and C2 of rppd and cap_cmim
     -
   * - cmp
     - clocked comparator on vctrl, with a trim mode, two window modes and idle
     - vdd, thresholds from vdda
   * - vco_core, coil, tail_inductor, vco
     - oscillator with band and C_S banks, tail legs and varactor bias, and its pi-model inductors
     - vdda, vdd
   * - vco_buf
     - emitter followers that isolate the tank
     - vdda
   * - cml_div2
     - three HBT CML divide-by-2 stages of 4.0, 2.5 and 2.0 mA
     - vdda
   * - cml2cmos, tspc_div4, tspc_div8
     - AC-coupled converter at 2 GHz, the last divide-by-4 and the divide-by-8 for the band count
     - vdd
   * - out_buf
     - HBT CML output buffer
     - vdda
   * - bandgap, ldo
     - 1.2 V reference with the pump bias and a PTAT current, and the 2.5 V regulator
     - vddh
   * - nakar_ctrl
     - control logic (``rtl/``)
     - vdd

Every figure in this datasheet comes from ngspice 45 on the schematics, with kit junction areas and estimated wire loads, or from the C++ loop model fed by those schematics, and each table names its run and says which. Nothing is extracted, because the oscillator core is not drawn yet. Phase noise and random jitter are estimates from simulated impulse sensitivity and .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Every table of sign-off bench figures comes from one sign-off run, ``.ci/run`` in a fresh clone of commit 837a8e0 with an empty HOME on 8 cores, which ended ``SIGNOFF OPEN``. The block testbenches, the corner crossings and the standalone runs were made on earlier states of the tree, which each such table names, and a plot drawn from an earlier sign-off run shows circuits that have since changed. The rows that are not met and the parts that are not built are listed in ``signoff/pending``.

Operating conditions
--------------------

The reference is a 1.2 V CMOS clock of 487.5 to 512.5 MHz. The supplies are 3.3 V (vddh) and 1.2 V (vdd), each within 5 %, over -40 to 125 C. The sign-off corners move process, supplies and temperature together.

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

Four further crossings of these ranges are run outside CI (see Corner crossings).

Top-level ports
---------------

These are the ports of ``circuits/nakar.spice``. Every control input is a logic level on vdd driven by nakar_ctrl, whose own ports (serial port, lock and cal_fail among them) are listed under Control logic.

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
   * - band0 to band4
     - input
     - band code, a higher code adds capacitance and lowers the frequency
   * - cs0 to cs4
     - input
     - C_S code at the emitter node, a higher code adds capacitance and lowers the tail resonance
   * - tsel0, tsel1
     - input
     - tail setting, 11 for I3 (16 legs, 4 mA), 01 for I1 (8 legs, 2.0 mA), 10 for I2 (14 legs, 3.5 mA), 00 off
   * - icp0 to icp2
     - input
     - pump current code, 0 to 7
   * - hold
     - input
     - high forces vctrl to vdd/2 (0.6 V) through about 10 kohm while the PFD is disabled
   * - tail_pre
     - input
     - high precharges the tail reference filter, must be low in lock
   * - gate_pre
     - input
     - high precharges the three varactor gate filters from followers of their taps, must be low in lock
   * - pfd_en
     - input
     - low holds the PFD in reset
   * - rst_n
     - input
     - reset of the ref/4 divider
   * - cmp_sample, cmp_sel0, cmp_sel1
     - input
     - comparator sample and mode (see Comparator)
   * - cmp_out
     - output
     - comparator decision, taken on the rising clk_ctrl edge
   * - clk_ctrl
     - output
     - ref/4, the logic clock and the comparator's clock
   * - fb8
     - output
     - feedback divided by 8, 62.5 MHz in lock at 500 MHz

Control logic
-------------

nakar_ctrl (``rtl/nakar_ctrl.sv`` with ``rtl/nakar_spi.sv`` and ``rtl/nakar_fbcount.sv``) is synthesisable SystemVerilog clocked at ref/4, 121.9 to 128.1 MHz over the reference range. Every output is registered. rst_n is asserted asynchronously and released through two flip-flops, and sclk, csn, mosi and cmp_out each pass two flip-flops into clk. fb8 clocks its own 9-bit Gray counter, which crosses into clk through two flip-flops and is differenced there, so a window count needs no handshake.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - ref/4 (clk_ctrl)
   * - rst_n
     - input
     - asynchronous reset, active low
   * - fb8
     - input
     - feedback divided by 8
   * - cmp_out
     - input
     - comparator decision
   * - sclk, csn, mosi, miso
     - serial
     - register port, SPI mode 0, sclk at most 10 MHz
   * - band[4:0], cs[4:0], tsel[1:0]
     - output
     - band code, C_S code and tail setting
   * - icp[2:0]
     - output
     - pump current code of the band, from ICP_TABLE
   * - hold, pfd_en
     - output
     - vctrl forced with the PFD off, or the loop closed, always complementary
   * - tail_pre
     - output
     - asserted during the bias wait and for 13 clk cycles after every change of tsel
   * - gate_pre
     - output
     - asserted during the bias wait only, including the wait after a restart through the register port
   * - cmp_sample, cmp_sel[1:0]
     - output
     - comparator sample and mode
   * - lock, cal_fail
     - output
     - lock detected, calibration failed

Registers
~~~~~~~~~

Frames are 16 bits with csn low, MSB first. Bit 15 is 1 for a read, bits 14 to 8 are the address and bits 7 to 0 the data. mosi is sampled on the rising sclk edge. miso changes after the falling edge, three clk cycles late through the synchronisers, during the eight data bits of a read. A read of an unused address returns 0. Waits are in units of four clk cycles.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x00
     - state
     - read
     - 0
     - sequencer state, 19 in lock
   * - 0x01
     - flags
     - read
     - 0
     - bit 0 lock, 1 cal_fail, 2 re-centring failed, 3 no sign change or wrong sign at a range end, 4 retries exhausted, 5 restarts exhausted, 6 lock lost since reset, 7 a trim has succeeded
   * - 0x02
     - band
     - read
     - 16
     - band code of the sequencer
   * - 0x03
     - cs
     - read
     - 16
     - C_S code of the sequencer
   * - 0x04
     - trim_result
     - read
     - 0
     - last search result, before the offset
   * - 0x05
     - attempts
     - read
     - 0
     - bits 1:0 retries, bits 5:4 restarts of the last trim
   * - 0x06
     - last_count
     - read
     - 0
     - count of the last window, 255 at most
   * - 0x07
     - relocks
     - read
     - 0
     - relocks after a loss of lock, 255 at most
   * - 0x10
     - bias_wait
     - read, write
     - 97
     - bias wait after reset or restart
   * - 0x11
     - band_settle
     - read, write
     - 4
     - wait after a band change in the search
   * - 0x12
     - acquire_wait
     - read, write
     - 25
     - wait after the loop closes, after a re-centring step and after I3 returns
   * - 0x13
     - trim_settle
     - read, write
     - 16
     - wait in each tail state of a reading
   * - 0x14
     - cs_offset
     - read, write
     - 0
     - signed code offset added to the search result
   * - 0x15
     - cs_default
     - read, write
     - 16
     - C_S code before any successful trim, bits 4:0
   * - 0x16
     - windows
     - read, write
     - 0x22
     - bits 3:0 lock_windows, bits 7:4 loss_windows
   * - 0x17
     - loss_tolerance
     - read, write
     - 2
     - summed count error allowed in lock
   * - 0x20
     - override
     - read, write
     - 0
     - bit 0 band, 1 cs, 2 tsel, 3 icp from the registers below, bit 4 loop held open
   * - 0x21 to 0x24
     - manual codes
     - read, write
     - 16, 16, 3, 3
     - band, cs, tsel and icp when overridden
   * - 0x25
     - restart
     - write
     -
     - bit 0 restarts the sequence from the bias wait

ICP_TABLE holds one 3-bit pump code for each band, band 31 first. It is generated into ``rtl/nakar_icp_table.svh``, which ``rtl/nakar_ctrl.sv`` includes and ``benches/lib/design.py`` reads, so the logic and the benches use one table. Its derivation is given under Loop filter and pump code.

Start-up sequence
~~~~~~~~~~~~~~~~~

After reset the tail is at I3 with tail_pre and gate_pre asserted, and vctrl is held at mid window.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
   * - bias wait
     - 388 clk cycles with tail_pre and gate_pre asserted (3.03 us at 128.125 MHz)
   * - band search
     - five windows of 256 cycles, each after 16 cycles of settling, with vctrl held
   * - acquisition
     - loop closed, 100 cycles, then a window test
   * - tail trim
     - tail to I1, five readings, with a search restart after any band step
   * - hand-over
     - I3 restored, lock windows started at once while the final window test runs, two good windows

On the logic bench (C++ loop model, sign-off run of commit 837a8e0) the cold start locks in 30.96, 30.20 and 27.86 us at 487.5, 500 and 512.5 MHz. The regulator starts within the bias wait (ldo_start_us of 2.185, 2.197 and 2.125 us in the model bench at tt, slow and fast of the same run, schematic), so it adds nothing. The worst sequence that the retry limits allow (three discarded readings and two restarts, case worst_sequence_487_5) locks at 39.68 us, within the specification's 40 us. On the present circuits the model bench's cold start flags a calibration failure at every reference and corner, so it prints no cold_lock_us (see Tail trim and phase-noise estimate).

.. figure:: lock.png

   Cold start at 500 MHz and tt, from reset to lock. Model bench at tt in the sign-off run of commit 367dfc0 (fresh clone), a model run on block figures from the schematic. Drawn by ``doc/plots.py`` from the run's ``cold_trace.txt``, which samples every 10 ns. The dotted lines mark 16 GHz and the re-centring thresholds.

Band search
~~~~~~~~~~~

fb8 edges are counted over W = 256 clk cycles. In lock the count is 128 at any reference frequency, and a count above 128 means the oscillator is fast, so the trial bit is kept and the band code rises. The five trials leave the counts of the two bands around the target, the last kept trial (above 128) and the last cleared one (at or below 128), and the nearer of the two is taken without another window. Band 0 is never a trial code, so when every trial is cleared one more window counts band 0. One count is 0.78 % of the carrier, more than one band step, so the choice can be one band off, and re-centring corrects it.

Re-centring
~~~~~~~~~~~

The window test compares vctrl with 0.45 V (cmp_sel = 01) and 0.75 V (cmp_sel = 10) and reads each decision six clk cycles after the mode is set. Below 0.45 V the band code rises by one, above 0.75 V it falls by one, and the test repeats after the acquisition wait. After three steps, or when the band is already at 0 or 31, cal_fail is flagged. The test runs after the loop closes, after the tail enters I1, after each C_S decision at I1, after each pair of tail states at I2 (where it only accepts or discards the reading) and after I3 is restored. The comparator is idle (cmp_sel = 11) during waits, during the band search and from the hand-over on, because its window mode kicks vctrl.

Tail trim
~~~~~~~~~

A reading is taken at I1 with cmp_sel = 00 and cmp_sample high for four cycles. cmp_sample then falls, tsel steps to I2, and after the trim settling time the decision is read. out = 1 means vctrl rose, so f(I2) < f(I1), the tail resonance lies above twice the carrier and C_S must grow. The search starts at code 16 and steps by 8, 4, 2 and 1 toward the decided sign, saturating at 0 and 31. The fifth reading keeps the last code if it says grow and takes the code below otherwise, which gives the result of a 5-bit successive approximation. The signed cs_offset is then added, saturating at 0 and 31.

A reading whose window test at I2 fails is discarded, and the band steps by one away from the crossed threshold before the reading is repeated at I1. Any band step after the first decision restarts the search from the current code, because the zero of f(I2) - f(I1) follows vctrl. The restarted search begins with twice the step that was still to come, held between 1 and 8, so a late restart does not throw away the resolution already reached. Three retries and two restarts are allowed.

cal_fail is flagged, C_S returns to the last good code and the loop is still closed when the retries or restarts run out, when re-centring fails, when the readings never change sign, or when a reading at code 31 says grow or one at code 0 says shrink. The last good code is the result of the last successful trim, or cs_default before any.

Lock detection
~~~~~~~~~~~~~~

Windows of 256 cycles run back to back from the moment the tail returns to I3, so they overlap the final re-centring. When that re-centring steps the band, the windows start again after the acquisition wait. Lock is asserted after lock_windows (2) windows in a row with a count within one of 128. Because the windows are contiguous, the sum of the count errors since lock equals the fb8 phase, which stays within about one count in lock and grows with any average frequency error. Loss of lock is declared after loss_windows (2) windows in a row with that sum beyond loss_tolerance (2 counts), which also catches a loop railed less than one count off. A relock restarts the sequence at the band search, with the trim, and counts in the relocks register. While any override is enabled, a loss only returns the detector to its wait.

Logic bench
~~~~~~~~~~~

``make -s logic-bench`` builds the Verilated logic into the C++ loop model and runs ``tb/logic_bench.cpp`` on a parameter file that ``tests/cases/logic/make_params.py`` writes at build time. Its bank and tail tables are the first cut's tt figures (the osc bench of commit ff454ba with 534 MHz/V near 16 GHz, and the f(I) sweep at 5, 6 and 16 legs, whose f(I2) - f(I1) crosses zero at code 21.62), and its pump codes are read from ICP_TABLE. The bench then runs the reset test in Icarus, after checking that the same test counts an output that is forced unknown. Every case also checks, every 20 ns, that hold and pfd_en are complementary, that the comparator is idle with vctrl held and in lock, that tail_pre stays high for 90 to 140 ns after every change of tsel, that the codes stay put in lock, and that vctrl lies within the thresholds (10 mV allowed for settling) whenever cmp_sample is high.

The bench holds 27 cases, among them the cases below.

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - Condition
   * - cold_487_5, cold_500, cold_512_5
     - cold start at each reference
   * - worst_sequence_487_5
     - three discarded readings and two restarts at 487.5 MHz
   * - final_band_step
     - the final re-centring steps the band while the lock windows run
   * - band_edge_one_count
     - target 0.9 of a count below a band
   * - range_end_band_0, range_end_band_31, range_end_band_31_no_step
     - targets at the ends of the band range
   * - noisy_comparator
     - comparator offset and noise
   * - comparator_tt, comparator_slow, comparator_fast
     - comparator error and one-code signal of the corner, with either sign of offset
   * - discarded_reading, trial_leaves_window, band_step_restarts_search
     - readings that leave the window or move the zero
   * - cannot_succeed_high, cannot_succeed_low, cannot_succeed_keeps_last_good
     - f(I2) - f(I1) of one sign at every code
   * - loss_of_lock_relock, loss_near_target
     - reference steps in lock
   * - code_offset, manual_override, serial_port
     - register functions

.. list-table:: Logic bench (``make -s logic-bench``), sign-off run in a fresh clone of commit 837a8e0 (loop model, and Icarus for the reset test)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - cases
     - 27
     - at least 6
   * - failed_cases
     - 0
     - 0
   * - reset_unknown_outputs
     - 0
     - 0

worst_sequence_487_5 locks at 39.68 us. The comparator cases take their figures from ``tests/cases/logic/corners.txt``, a comparator error of 0.77, 0.87 and 0.77 mV and a one-code signal of 4.47, 1.822 and 2.0 mV at tt, slow and fast. All six end within one code of the zero.

Yosys (``read_slang rtl/*.sv; synth -top nakar_ctrl; check -assert``) synthesises the logic into about 2100 generic cells with no latch. The OpenROAD flow of the logic is not set up, so its routing and slack rows stand in ``signoff/pending``. The model's tail tables in this bench hold f(I) at one band and one vctrl, so the band_step_restarts_search case moves the tables itself whenever the band steps inside the trim. The planted fault ``tests/faults/trim_sign.patch`` inverts the trim's reading and must make cases of the bench fail. In the fault check of the same sign-off run 17 of the 27 cases failed.

Oscillator
----------

The oscillator (``circuits/vco.spice``) is an npn13G2 cross-coupled pair (``vco_core``) on a 0.4 nH centre-tapped coil, with a Hegazi-Abidi tail filter. The pair's bases are AC-coupled from the opposite collectors through about 33 fF and biased at 1.7 V through 600 ohm. The tank is tuned coarsely by a 5-bit binary band bank of MIM capacitors behind sg13_lv_nmos switches, and finely by three groups of AC-coupled MOS varactors (sg13_lv_nmos, rfmode=1) whose channel side is vctrl, so the frequency rises with vctrl. The tail inductor L_X (30.9 pH) joins the tail node, which carries C_X (1.2 pF) to ground, to the emitter node E, which carries the 5-bit C_S bank that the trim sets.

Every bias of the core is taken from vdda or the bandgap. The switch drains of both banks sit at 0.6 V through 21 kohm from a node filtered from vdda (500 ohm and 20 pF). The gates of the bank and tail switches are logic levels on vdd.

.. list-table:: Ports of vco (vco_core has the same controls, with the collectors, emitter node and tail node in place of outp and outn)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - outp, outn
     - output
     - tank nodes, to vco_buf
   * - vctrl
     - input
     - control voltage, the frequency rises with it
   * - band0 to band4, cs0 to cs4, tsel0, tsel1
     - input
     - band code, C_S code and tail setting, logic levels on vdd
   * - pre
     - input
     - high precharges the tail reference filter (tail_pre in the top level)
   * - gate_pre
     - input
     - high precharges the varactor gate filters, held low through 1 kohm by the benches
   * - iptat
     - input
     - PTAT current from the bandgap
   * - vdda, vdd, vss
     - supply
     - 2.5 V, 1.2 V and ground

Tail current and its filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail is 16 legs of 0.25 mA, each an sg13_hv_nmos with 500 ohm of rppd degeneration and an sg13_lv_nmos switch. The low group of 8 legs is on with either select, the high group of 6 legs with tsel1 and the rest group of 2 legs with both, which gives I1 = 8 legs, I2 = 14 legs and I3 = 16 legs. The 6-leg step between I1 and I2 is needed because the varactors' amplitude-to-frequency conversion swamps the tail network's signal with a smaller step. A reference leg of the same build is fed with (vdda - Vbe)/6.6 kohm through an npn and hv PMOS mirror, and its gate voltage reaches the legs through a 2 Mohm and 40 pF filter (2 kHz).

Switching legs off kicks the gate voltage, and the filter would hold that error for tens of microseconds. pre shorts the filter resistor with an sg13_lv_pmos switch, so the logic raises it during the bias phase and for about 0.1 us after each change of the tail setting. pre must be low in lock, because the filter is bypassed while it is high.

The step testbench (``benches/blocks/vco_tail_step.sp``) holds the tank at rest, so that a microsecond run stays cheap, and steps the tail from I3 to I1, I2 and I1 again. The tail noise testbench (``benches/blocks/vco_tail_noise.sp``) gives the tail's noise current into the emitter node. Their earlier figures were read on the first emitter node, and no figures of the present circuits are recorded here.

Emitter node
~~~~~~~~~~~~

L_X is 30.9 pH with 0.506 ohm in series, a Q of 11.9 at 32 GHz and 27 C. C_X is 1.2 pF of cap_cmim (28.3 um square). With 3 pF the larger capacitance at node E made the envelope squeg in the upper bands at fast (Design failures, Emitter node). The C_S bank is binary, with units of 83 fF of cap_cmim each behind its own sg13_lv_nmos switch (w = 240 um in 96 fingers), so bit n carries 2^n units and switches. Node E has no fixed capacitor, and its wire load is estimated at 20 fF (xwe). The switch Q at 32 GHz is 22.2 at tt and 15.0 at ss, 125 C and 1.14 V. The off drains are biased at 0.6 V through 21 kohm of rppd, and an off drain of bit 4 recovers with a time constant near 76 ns.

``benches/node_e_ac.sp`` with ``benches/lib/node_e.py`` is an AC run of node E. The resonance is the impedance peak nearest 32 GHz, and Q is f (dB/df) / 2G of the node's admittance at 32 GHz. osc_trim prints the results as resonance_code, node_q, node_ohm and node_q_least, and the project row node_q (osc_trim.node_q) needs at least 4 at every corner.

.. list-table:: Node E at I3 in the band and at the control voltage of osc_trim's calibration, AC run of osc_trim, sign-off run in a fresh clone of commit 837a8e0 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band and vctrl
     - 19, 0.5864 V
     - 12, 0.5899 V
     - 27, 0.6306 V
   * - C_S code for 32 GHz (resonance_code)
     - 11
     - 4
     - 21
   * - resonance at that code (GHz)
     - 31.976
     - 32.024
     - 32.039
   * - Q at that code (node_q)
     - 6.369
     - 5.397
     - 7.242
   * - impedance at 32 GHz at that code (node_ohm)
     - 8.618
     - 8.892
     - 7.922
   * - least Q over the codes (node_q_least)
     - 6.207
     - 4.91
     - 7.211
   * - resonance at codes 0 and 31 (GHz)
     - 33.871 / 29.962
     - 32.813 / 28.985
     - 35.040 / 31.183

The row node_q has no value in that run, because osc_trim exits with an error at fast on its read table, and signoff then judges no corner of the row (see Tail trim and phase-noise estimate). The corners move the resonance by about 6.5 %, so 32.8 GHz at slow and 31.2 GHz at fast fall on the end codes 0 and 31 and no code is spare. The first cut (43 pH, 32 fF units and 3 pF) gave codes 19, 18 and 22 with a Q of 2.57, 1.88 and 3.32 (Design failures, Emitter node).

Varactor gate bias
~~~~~~~~~~~~~~~~~~

The varactor is three groups, each a pair behind its own coupling capacitors (about 70, 37 and 25 fF) with its own gate bias, 0.8, 1.1 and 1.17 V at -40 C. Staggering the biases spreads the knees of the three C-V curves over the control window, so that the local gain varies far less across the window than with one group. The largest ratio of the greatest to the least local gain at 0.45, 0.6 and 0.75 V over the bands where the loop can lock (kvco_spread of the osc bench) is 1.346 at tt, 1.425 at slow and 1.487 at fast in the sign-off run of commit 837a8e0 (schematic), where one group gave a slope spread of 12.9 at tt and 20 at slow (Design failures, Oscillator tuning, third round). Each higher bias has a smaller coupling capacitor, so that its gate peak stays under 1.45 V at fast and -40 C.

Each bias comes from a divider on vdda with a 10 kohm source, from which an NMOS mirror draws the bandgap's PTAT current, and then through a filter of 2 Mohm of rhigh and 100 pF of cap_cmim (256 um square) and a gate resistor of 2 kohm (lowest group) or 1 kohm (upper groups). The biases fall by about 0.3 mV/K, because the tank slows as it warms. The lowest is held at 0.8 V at -40 C because the varactor's gate-to-bulk peak reached 1.44 V there at the fast corner in the first cut. The product of the PTAT current and the divider's source resistance does not depend on the rppd corner, so the biases at -40 C are nearly the same at every process corner. The filter resistor is a compromise between the gate noise it passes and the drop of the lv gate's leakage (0.1 to 0.3 nA a group) across it. 10 Mohm left the top group up to 3 mV below its tap at fast, and 2 Mohm leaves 0.21, 0.14 and 0.61 mV at tt, slow and fast. A control step couples onto the upper gates faster than their resistors restore the bias, so the benches slew vctrl at 0.5 V/ns at most, which the loop never exceeds.

The filters would take milliseconds to settle from cold, so each has its own precharge. A PMOS-input hv follower of the filter's tap on vdda is switched onto the filter by an lv PMOS driven from gate_pre. The followers run at full current only while gate_pre is high and trickle otherwise, so that the open switches see almost no voltage across them. The logic asserts gate_pre in the bias wait only, and the tail's pre no longer touches the gate filters. The precharge draws 1.4 to 1.8 mA more from vddh during the bias wait. The benches hold gate_pre low through 1 kohm.

``benches/blocks/vco_gate_settle.sp`` raises gate_pre from 10 ns to 2.5 us with the filters cold, and then steps tsel with pre pulses at 3.0 and 3.8 us. The testbench damps the tank with 50 ohm, so it does not see gate current rectified from the swing.

.. list-table:: Gate settling, ``vco_gate_settle.sp``, work tree of 2026-12-23 00:30 UTC (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - error at the end of the wait, groups a / b / c (mV)
     - 0.22 / 0.18 / 0.12
     - 0.02 / 0.37 / 0.27
     - 0.04 / 0.11 / 0.33

After the tsel steps no group moves by more than 0.002 mV.

The gate bias's share of the phase noise at 100 kHz at tt in band 19 is -91.4 to -93.6 dBc/Hz, against -81.0 to -87.0 dBc/Hz from the tank's white noise, a margin of 6.6 to 11.6 dB at codes 0, 16 and 31 and vctrl 0.45 and 0.6 V. With the 1 Mohm and 10 pF filters it was -76.7 to -76.9 dBc/Hz. These are estimates from impulse sensitivity and .noise on the work tree of 2026-12-23 00:30 UTC, before the emitter node was resized (schematic), and slow and fast were not run.

A symmetric gate bias, which would cut the varactors' amplitude-to-frequency conversion, was not reached. The lowest group sits below its C-V knee over the whole window, and its knee needs about 1.1 V on the gate against the 0.8 V allowed at -40 C (Design failures, Varactor gate bias, fifth round).

Coil and tail inductor models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coil and the tail inductor are pi models and are never drawn. Their series resistances carry the 3800 ppm/K of the aluminium top metal (TopMetal2, TC1RSTM2 in the table of resistance parameters of the SG13G2 process specification). The coil's halves are coupled with k = 0.4, a typical figure for a single-turn symmetric octagon, so its common-mode inductance at twice the carrier is about 43 pH. Each end carries 8 fF (3 fF for the tail inductor) of substrate capacitance in series with 400 ohm. The tail inductor is 30.9 pH with 0.506 ohm, which keeps its Q of 11.9 at 32 GHz and 27 C.

.. list-table:: Inductor models, ``benches/blocks/vco_coil_q.sp``, standalone runs on the coil model of commit 3413d3a (model)
   :header-rows: 1

   * - Figure
     - tt (27 C)
     - slow (125 C)
     - fast (-40 C)
   * - coil Q at 16 GHz
     - 11.9
     - 8.7
     - 15.9
   * - coil inductance at 16 GHz (nH)
     - 0.406
     -
     -
   * - tail inductor Q at 32 GHz (43 pH model)
     - 11.9
     - 8.7
     - 16.0

The tail inductor row was read on the earlier 43 pH model. The present model was scaled to the same Q at 27 C, and its resistance carries the same temperature coefficient.

Dividers
~~~~~~~~

cml_div2 is symmetric, and a noiseless run can hold its latches balanced. Every bench therefore gives the master node mp of each stage a 3 fC current kick at t = 0 (for example ``ikick1 xdiv1.mp 0 pulse(0 100u 0 10p 10p 20p 1)``). An .ic on that node made the operating point fail whenever the TSPC dividers were in the deck.

.. list-table:: Divider chain, ``bash benches/crossings.sh div_tb C``, 16 GHz sine of 32 mV a side, circuits of commit 3413d3a (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - chain ratio to fb
     - 32
     - 32
     - 32
   * - TSPC divide-by-8 ratio
     - 8
     - 8
     - 8
   * - third stage swing, peak to peak (mV)
     - 343
     - 333
     - 345
   * - CML stage currents with references and followers (mA)
     - 5.2 / 3.3 / 2.6
     - 4.8 / 3.1 / 2.5
     - 5.6 / 3.5 / 2.8
   * - converter supply current (uA)
     - 160
     - 132
     - 193

Oscillator bench
~~~~~~~~~~~~~~~~

The osc bench (``benches/osc.py``, deck ``benches/osc.sp``) runs the oscillator on the regulator with vco_buf, the first two cml_div2 stages and out_buf into 50 fF a side, at a maximum step of 1.25 ps, 50 steps a carrier cycle. One transient visits every band at both ends of the control window, in Gray-code order with the control voltage stepping up and down on alternate bands, then C_S codes 0, 31 and 16 in band 16, a 50 mV step down of vdda and of vdd, and the three tail settings with pre high. In the bands within three of the coarse estimates for 15.6 and 16.4 GHz it also reads vctrl 30 mV either side of 0.45, 0.6 and 0.75 V, which gives the local gain there by symmetric difference. The bench waits 1.2 ns after a band bit turns on, 1.5, 2.0, 2.5, 4.0 and 8.0 ns after bits 0 to 4 turn off, 1.4 ns after a step across the window and 0.3 ns after each step of 60 to 90 mV on the way across it. vctrl slews at 0.5 V/ns at most. A second transient carries the whole divider chain (three cml_div2, cml2cmos and tspc_div4, loaded by tspc_div8 and a kit flip-flop) and counts oscillator cycles per feedback cycle at I1 and I2 in the bands for 15.6 and 16.4 GHz. vctrl is set there to the re-centring threshold on the side of each target (0.45 V for 15.6 GHz and 0.75 V for 16.4 GHz), because the trim discards readings outside the thresholds. The device-limit check reads every pair of terminals of every device of the oscillator, vco_buf, the three cml_div2 stages and out_buf over both transients.

A first run of 9.25 ns reads bands 0, 16 and 31 at 0.6 V and estimates the bands for 15.6 and 16.4 GHz from the tank capacitance (1/f^2) between them. Bands outside three of those estimates are read at the window ends only, and their local-gain columns in ``osc_bands.csv`` hold nan, and the bench fails when a lock band has a neighbour without the eight-point read. The sweep and the first run use a truncation tolerance of 25 under the step bound, so the step mostly sits at the bound. At the earlier 1.0 ps bound this read 1.5 to 4.5 MHz lower than the default tolerance in standalone runs at fast and -40 C (work tree of 2026-12-22 afternoon, schematic). The sweep and the divide count keep ngspice's default reltol. Each run prints its cost by kind of segment and, for every segment with a settle of 0.5 ns or more, the frequency change over the last 0.25 ns before its read. ngspice reduces every checked terminal pair to its peak from 2.5 ns on, so no node waveform is written. The runs use the KLU solver, except where its operating point logs a singular matrix (at slow), where they use the sparse solver, and a transient that logs one with KLU is made again with the sparse solver. The divide count starts beside the sweep at the bands that the first run estimates for 15.6 and 16.4 GHz, and is made again after the sweep when the sweep's lock bands differ.

Pushing is read 5 ns after the vdda step and 2 ns after the vdd step, against the C_S code 16 segment before them, and divided by the measured change of the rail (the regulator takes up 2.7 to 7.6 mV of the 50 mV vdda step at the three corners of the sign-off run). The logic levels of the codes follow the vdd step. The gate, tail and switch-drain biases are filtered, so these figures stand for ripple near 10 MHz and not for slow supply changes.

The fixed tank capacitor (xcfix, 4.42 um square) places the bands about 0.5 % lower than before the emitter node was resized, so that 15.6 GHz holds inside the re-centring thresholds at fast and 125 C.

.. list-table:: osc bench, sign-off run in a fresh clone of commit 837a8e0 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - range_low, lowest frequency of all bands (GHz)
     - 14.72
     - 14.055
     - 15.456
     - at most 15.6
   * - range_high, highest frequency of all bands (GHz)
     - 18.485
     - 17.796
     - 19.175
     - at least 16.4
   * - band_overlap, least overlap of adjacent bands (% of the local step)
     - 190.7
     - 148.1
     - 214.4
     - at least 30
   * - soa_margin_v, least margin to a device limit (V)
     - 0.1937
     - 0.2518
     - 0.1415
     - at least 0 (project row)
   * - trim_divide_ratio, count furthest from 32
     - 32
     - 32
     - 32
     - 32 (project row)

The tightest device is a varactor of the oscillator core (gate to bulk at 1.306, 1.248 and 1.359 V against 1.5 V at tt, slow and fast). The other figures that the bench prints in the same run are given below, and the band table of each corner (``osc_bands.csv``, with both band ends, the chord over the window and the local gains) is in its run folder.

.. list-table:: Further osc bench figures, same run (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band step, least and largest (MHz)
     - 77.03 / 141.6
     - 74.5 / 147.9
     - 77.9 / 132.3
   * - gain over the window, least and largest band (MHz/V)
     - 576.9 / 1076
     - 510.3 / 1006
     - 625.7 / 1097
   * - band for 16 GHz (band_16ghz) and its gain over the window (MHz/V)
     - 19, 715.6
     - 12, 748
     - 26, 723.3
   * - its local gain at 0.45 / 0.6 / 0.75 V (MHz/V)
     - 725.8 / 901.2 / 679
     - 808.9 / 938 / 694
     - 683.4 / 919.6 / 811.6
   * - kvco_spread, largest over least local gain of the stair bands
     - 1.346
     - 1.425
     - 1.487
   * - C_S step in band 16 at 0.6 V (MHz a code)
     - -0.176
     - -0.03669
     - -0.4881
   * - carrier shift of I1 / I2 against I3 in band 16 (MHz)
     - -17.39 / +2.514
     - -27.81 / -4.236
     - +0.7576 / +8.02
   * - differential tank amplitude at I1 / I3 (V)
     - 0.4374 / 0.8859
     - 0.1883 / 0.5558
     - 0.6174 / 1.214
   * - buffer amplitude a side at I1 / I3 (V)
     - 0.1571 / 0.2849
     - 0.05488 / 0.1604
     - 0.2444 / 0.4298
   * - buffer a side at I1 in the bands for 15.6 / 16.4 GHz, divide count (mV)
     - 138 / 153
     - 38 / 67
     - 222 / 229
   * - pushing of vdda / vdd (MHz/V)
     - 5.915 / -18.71
     - 42.99 / -41.42
     - -14.33 / -15.89
   * - npn_vce_max_v, largest npn collector-emitter voltage (V)
     - 2.095
     - 2.045
     - 2.177
   * - largest spread of the periods in a read (ps)
     - 0.04021
     - 0.03588
     - 0.09907
   * - largest envelope change in a band or C_S read (%)
     - 1.852
     - 5.058
     - 5.29
   * - settle check, largest change over the 0.25 ns before a read after a window step / a band bit turning on / a tail step (MHz)
     - -10.17 / -32.77 / +12.50
     - -11.01 / -18.60 / -8.31
     - -10.38 / +48.92 / -46.04
   * - time points, transient_s, cpu_s
     - 176,356, 782, 730
     - 174,556, 755, 722
     - 170,974, 1,102, 1,040

.. figure:: tuning.png

   Tuning curves of the 32 bands at tt (schematic). The lines are the model bench's band table from the sign-off run of commit 367dfc0 (fresh clone), in which every band is read at 0.6 V and the lock band at 0.35, 0.45, 0.6, 0.75 and 0.85 V, and the other bands take the lock band's varactor capacitance. The markers are the band ends read by the osc bench at tt in the same sign-off run. Drawn by ``doc/plots.py`` from the runs' ``model.params`` and ``osc_bands.csv``. The dotted lines mark the re-centring thresholds.

The divide count is read at the re-centring thresholds, because the tank at I1 is weakest at the low end of the window in the band for 15.6 GHz at slow. The pair's collector-emitter voltage exceeds the model's vce_max of 1.6 V, with the bases driven through 600 ohm from a decoupled divider. The figure is printed (npn_vce_max_v) and gates nothing, because whether 600 ohm counts as the low-impedance base drive under which the kit allows the excursion is open. The runs of earlier rounds, with one varactor group and the first emitter node, are recorded in Design failures (Oscillator, second round, and Emitter node).

Tail trim and phase-noise estimate
----------------------------------

``benches/osc_trim.py`` repeats the logic's search on transistors and judges the chosen code by its phase noise at 100 kHz against the best code of a full sweep, which the specification's trim_rule row holds within 1 dB at every corner. Every figure is from the schematic, and the phase-noise figures are estimates from impulse sensitivity and .noise, never from a noise transient.

The oscillator runs on the regulator with vco_buf, two cml_div2 stages, out_buf into 50 fF a side and the loop filter on vctrl. Codes and tail settings are driven through 1 kohm. pre and gate_pre are held low, as the sequencer leaves them after the bias wait, and iptat is fed by the bandgap as in the top level. The bench also runs the AC run of node E (see Emitter node).

A reading is a pair of runs at a 1 ps step. Both start at I3 for 1 ns and go to I1 for 1 ns, and then one is stepped to I2 while the other is held at I1. The shared part runs once, up to 0.25 ns before the step, and ngspice saves its state there, from which the stepped and the held run resume with their own tail sources. ``nakar_measure slope STEPPED HELD SIGNAL --from T1 --to T2`` gives the frequency difference as the least-squares slope of the unwrapped phase difference of the two runs, taken from their zero crossings, together with the slopes of the window's two halves. The pair of the table's middle code (the resonance code away from the ends of the bank) is read 15 ns after the step over 3 ns. The pairs of the other four codes end 4 ns after the step and are read from 2.5 to 4 ns after it. Each of these readings, with its halves and the held run's frequency, is then moved by the change that the middle code's pair shows between the two windows. On the 20 ns pairs of the sign-off run of commit 34fbd7c that change agreed between codes to within 0.061 of the one-code signal at every corner. The bench prints the largest change of a reading between its window's halves (reading_drift_lsb) and how much more a moved reading changes there than the middle code's pair does over the same window, both in units of the one-code signal. When either reaches 0.1, the bench prints no rule_penalty_db. The measure's unit tests use tones with known steps.

The bench reads the resonance code and two codes either side. Where that table of f(I2) - f(I1) is monotonic, the logic's search is replayed on it and gives the rule code. A table that is not monotonic fails the bench, which then exits with an error, and a table whose sign never changes prints no rule code. Where the table gives no zero, the one-code signal is its least-squares trend. The pair at 0.5 ps is run at tt only, over the short window, and is compared with the 1 ps pair of its code over the same window, and a change of 0.1 of the one-code signal or more also withholds rule_penalty_db. The phase-noise sweep (every code, at 100 kHz and 1 MHz, by source, with the spread over the codes) runs only when the search gives a rule code and no check has withheld the figure, or with ``make trim-full``.

Phase noise per code adds five sources at 100 kHz. The tail's low-frequency current noise acts through df/dI at I3, and the varactor gate nodes (gatep, gaten, vgate) act through half the control gain each. The tank sides and the pair's noise into the emitter node are cyclostationary white sources weighted by the kick responses at each bias point, and the tail's own noise near 2 f0 and 4 f0 acts through the emitter node's harmonic terms. Noise into the tank and into the emitter node is taken as uncorrelated. Base flicker and supply noise are not in the estimate.

.. list-table:: Trim readings of osc_trim at I1, sign-off run in a fresh clone of commit 837a8e0 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band, codes read
     - 19, codes 9 to 13
     - 12, codes 2 to 6
     - 27, codes 19 to 23
   * - f(I2) - f(I1) at each code (MHz)
     - +20.714, +22.093, +23.496, +24.653, +25.529
     - +24.640, +25.987, +27.622, +28.131, +28.890
     - +0.052, +1.015, +5.690, +3.528, +4.558
   * - vctrl of the pairs (V)
     - 0.6165 to 0.6337
     - 0.6289 to 0.6330
     - 0.6046 to 0.6168
   * - one_code_signal_mhz (least-squares trend) and vctrl_per_lsb_mv
     - 1.219, 1.543
     - 1.064, 1.264
     - not printed
   * - reading_drift_lsb, and the carried readings' excess over the middle code
     - 0.0891, 0.0171
     - **0.183**, 0.00758
     - not printed
   * - half_step_change_lsb (code 9, +20.71 MHz at 1 ps and +18.85 MHz at 0.5 ps)
     - **1.53**
     - not run
     - not run
   * - result
     - one sign, no rule code
     - one sign, no rule code
     - not monotonic, the bench exits with an error
   * - cpu_s
     - 725
     - 625
     - 935

Bold marks a check that withholds rule_penalty_db. No corner prints a rule code, so trim_rule has no value at any corner and stands in ``signoff/pending``. The model bench takes its tail step table from a stepped and a held run of its own in its lock band, at the codes two below and two above the resonance code of its own AC run of node E and at both window ends. Every reading there is positive as well, so its cold start ends on C_S code 16, the default, with a calibration failure at every reference and corner.

.. list-table:: Trim codes at each corner, sign-off run in a fresh clone of commit 837a8e0 (schematic for osc_trim, model for the cold start)
   :header-rows: 1

   * - Corner
     - node E resonance code (osc_trim, AC)
     - osc_trim rule code
     - model cold start, final C_S code (cold_trim) at 487.5 / 500 / 512.5 MHz
     - model's step table, f(I2) - f(I1) at 0.35 V and at 0.85 V (MHz)
   * - tt
     - 11
     - none, the table keeps one sign (+20.7 to +25.5 MHz)
     - 16 / 16 / 16, calibration failed
     - band 18, resonance code 11: code 9 +11.751 and code 13 +17.045 at 0.35 V, +22.197 and +24.394 at 0.85 V
   * - slow
     - 4
     - none, the table keeps one sign (+24.6 to +28.9 MHz)
     - 16 / 16 / 16, calibration failed
     - band 11, resonance code 4: code 2 +10.979 and code 6 +16.021 at 0.35 V, +25.946 and +27.835 at 0.85 V
   * - fast
     - 21
     - none, the table is not monotonic (+0.05 to +5.7 MHz)
     - 16 / 16 / 16, calibration failed
     - band 26, resonance code 21: code 19 +18.121 and code 23 +22.617 at 0.35 V, +13.170 and +15.029 at 0.85 V

``make trim-full CORNER=slow`` was last run at commit 24c2e17, on the core before the emitter node was resized (schematic, estimates). It gave a trend of 1.626 MHz a code (1.82 mV of vctrl), a spread over the codes of 0.405 dB at 100 kHz and 0.715 dB at 1 MHz, and the best code at 31 with -73.85 dBc/Hz at 100 kHz. It has not been run on the present emitter node, so no phase-noise spread of the present bank is recorded. The readings on the earlier cores are recorded in Design failures (Tail trim, third round, Trim reading from stepped and held pairs, and Sign-off run on the resized emitter node).

``make fi-sweep`` runs f(I) of every code at several tail currents. It has been updated for the present ports and leg groups but not rerun.

Temperature drift
-----------------

The drift bench (``benches/drift.py``, the osc bench's deck) takes the corner's process and supplies and rewrites the temperature to -40 and 125 C. It finds the bands near 15.6, 16.0 and 16.4 GHz from bands 0, 16 and 31 read at 0.6 V and -40 C, extrapolating past the outer ones when a target lies beyond them, measures the two bands around each estimate at 0.45, 0.6 and 0.75 V at both temperatures, locks each target in the band whose control voltage lies nearest 0.6 V, and reads the control voltage that the same band needs at the other temperature. Each tuning run reads its first band 3 ns after its start, where the tank reads within 1 MHz of its frequency 1.5 ns later at every corner and temperature end. C_S is held at code 16 and the tail at I3. window_margin_v is the least distance of that voltage to the nearer window edge, negative outside. The phase-noise penalty of the held C_S code at the far temperature is not computed yet.

.. list-table:: drift bench, sign-off run in a fresh clone of commit 837a8e0 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - window_margin_v
     - 0.1377
     - 0.1074
     - 0.1967
     - at least 0
   * - vctrl_move_max_v, largest move of the held band's control voltage
     - 0.09118
     - 0.1172
     - -0.0514
     -
   * - bands measured
     - 15, 16, 18, 19, 22, 23
     - 9, 10, 12, 13, 16, 17
     - 22, 23, 26, 27, 30, 31
     -
   * - tightest case, lock and far-end voltage
     - 15.6 GHz in band 22, 0.554 V at 125 C and 0.488 V at -40 C
     - 16.0 GHz in band 13, 0.625 V at -40 C and 0.743 V at 125 C
     - 16.0 GHz in band 26 (0.557 V at -40 C) and 16.4 GHz in band 22 (0.586 V at 125 C), each 0.547 V at the far end
     -
   * - time points, cpu_s
     - 50,078, 216
     - 51,357, 219
     - 47,680, 208
     -

The three-group varactor places its knee inside the window, which gives the lock room at the far temperature. A common slope of -0.3 mV/K on every tap cannot centre all three corners, so the slope was kept. The runs with one varactor group and the attempts at the gate bias slope are recorded in Design failures (Oscillator, second round).

Regulator
---------

The bandgap (``circuits/bandgap.spice``) is an HBT Brokaw cell on vddh. Its core of four npn13G2 of Nx=1 on one side and eight of Nx=4 on the other (an area ratio of 8, and four devices on the small side because the kit draws 10 % area mismatch per instance whatever Nx) sits at the device's zero-slope point near 1.03 V, and a resistive tap lifts the output to 1.2 V behind a 20 kohm and 5.4 pF filter (corner near 1.5 MHz). The collector mirror and the base driver's follower are sized so that the mirror stays saturated down to vddh 3.135 V at 125 C, which keeps the change of vbg between vddh 3.1 and 3.2 V at or below 1.0 mV at every corner and crossing (standalone DC sweeps). The cell also sinks the pump's bias current (ibias) and sources a PTAT current (iptat), a copy of the core's collector current through an sg13_hv_pmos mirror, which the oscillator turns into the falling slope of its varactor gate bias.

The LDO (``circuits/ldo.spice``) makes vdda from vddh with an sg13_hv_pmos pass device of 2720/0.4 um and a cascoded NMOS error amplifier with a 300 uA tail. The Miller capacitor (86 pF) returns vdda to the cascode source, so the pass gate follows vddh through the pass device's own gate capacitance. A 6.3 pF capacitor from vddh to the same cascode source lifts the gate slightly more than vddh, which offsets the ripple that the pass device's output conductance passes at 10 MHz. The output carries 375 pF of cap_cmim, and the 150 uA feedback divider is the minimum load.

A load step is answered first by the cascode, whose source follows vdda through the Miller capacitor, so the pass gate is pulled by the cascode's transconductance. The charge that moves the gate for 5 mA grows with the square of the channel length, and the pass device therefore uses the kit's shortest hv channel. Above about 1 MHz the regulator's output impedance then rises like an inductor's and resonates with the output capacitors between 30 and 60 MHz. A 1.5 pF capacitor from vdda to the pass gate damps that resonance, so vdda settles within 5 mV in 21 to 63 ns after the step.

The divider ratio places vdda at 2.5 V in the middle of the bandgap's spread over the corners and crossings. The spread is set by the npn13G2 saturation current, which moves vbg by 22 mV between the hbt_wcs and hbt_bcs models at 125 C (1.8 %), so vdda stays within 1 % of 2.5 V with about 0.09 % to spare at the corners, without a trim. With mismatch it spreads by 33 mV (1.3 %, one sigma, 40 slow seeds of the regulator alone, schematic), which no row of the specification bounds, and the oscillator follows vdda at 5.9 MHz/V at tt, 43.0 MHz/V at slow and -14.3 MHz/V at fast (pushing_vdda_mhz_per_v of the osc bench in the sign-off run of commit 837a8e0, schematic). The top and bottom resistors of the divider have nearly equal lengths, so their contact resistance drops out of the ratio.

During a supply ramp the pass device's gate capacitance drags its gate up with vddh. A start-up branch (a small comparator of vbg against a divider tap at 94 % of vdda) adds about 800 uA to the amplifier's output side until vdda passes the tap, and the Miller capacitor limits the slew from there. The branch is off in normal operation and during a load step.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Direction
     - Description
   * - bandgap
     - vddh, vss
     - supply
     - 3.3 V and ground
   * - bandgap
     - vbg
     - output
     - 1.2 V reference behind the 20 kohm filter, for gates only
   * - bandgap
     - ibias
     - output
     - about 20 uA sink into the pump's mirror diode, 0.3 to 1.0 V
   * - bandgap
     - iptat
     - output
     - PTAT current of about 10 uA at 27 C sourced into a node at 0.3 to 1.6 V
   * - ldo
     - vddh, vss
     - supply
     - 3.3 V and ground
   * - ldo
     - vbg
     - input
     - reference from the bandgap
   * - ldo
     - vdda
     - output
     - 2.5 V for the oscillator, its buffer, the CML dividers and the output buffer

Figures
~~~~~~~

Every figure comes from the schematic (nothing is extracted), in the uncommitted work tree of 2026-12-22 at 05:29 UTC on commit 66fd5ed. Each column was run with ``bash benches/crossings.sh ldo_tb CORNER`` and ``bash benches/crossings.sh ldo_start CORNER``. ``benches/blocks/ldo_tb.sp`` starts from the operating point with 100 ohm on vdda (25 mA), steps a further 5 mA with 50 ps edges for 5 us, and then adds 20 mV peak to peak of 10 MHz ripple on vddh behind 0.2 ohm. It prints every figure as ``name = value`` and exits non-zero when an analysis or a measure fails. ``benches/ldo_start.sp`` ramps vddh from zero in 2 us with 100 ohm on vdda and is also run by the model bench. Settling is the time from the step's edge to the last sample more than 5 mV from the level that follows, at a 1 ns time step. A run at slow_mos_fast_passives with a 0.1 ns step reads 0.12 mV more droop and 0.4 ns more settling. The iptat figures at 0.3 and 1.6 V are at the corner's own temperature.

.. list-table:: Regulator, ``ldo_tb`` and ``ldo_start``, work tree of 2026-12-22 05:29 UTC on commit 66fd5ed (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - vbg (V)
     - 1.1991
     - 1.2034
     - 1.1965
     - 1.2047
     - 1.1880
     - 1.2100
     - 1.1924
   * - vdda at 25 mA (V)
     - 2.5003
     - 2.5070
     - 2.4970
     - 2.5115
     - 2.4772
     - 2.5225
     - 2.4864
   * - vdda against 2.5 V (%)
     - +0.01
     - +0.28
     - -0.12
     - +0.46
     - -0.91
     - +0.90
     - -0.54
   * - droop under the 5 mA step (mV)
     - 32.1
     - 39.9
     - 27.5
     - 30.9
     - 38.8
     - 42.1
     - 26.5
   * - settling after the step, 5 mV (ns)
     - 29
     - 44
     - 21
     - 31
     - 33
     - 63
     - 25
   * - overshoot when the step is released (mV)
     - 33.8
     - 41.9
     - 28.7
     - 32.4
     - 40.0
     - 44.4
     - 27.1
   * - settling after the release, 5 mV (ns)
     - 31
     - 46
     - 23
     - 33
     - 35
     - 65
     - 26
   * - change of vdda from 25 to 30 mA (mV)
     - 0.15
     - 0.21
     - 0.15
     - 0.12
     - 0.27
     - 0.24
     - 0.14
   * - rejection of vddh at 10 MHz, AC (dB)
     - 33.9
     - 24.1
     - 23.8
     - 38.6
     - 30.4
     - 28.3
     - 33.9
   * - rejection of 20 mV peak to peak at 10 MHz, transient (dB)
     - 33.9
     - 24.0
     - 23.8
     - 38.3
     - 30.4
     - 28.2
     - 33.9
   * - rejection of vddh at 1 MHz, AC (dB)
     - 10.3
     - 8.9
     - 12.8
     - 10.4
     - 9.0
     - 8.0
     - 12.7
   * - vdda noise, 10 kHz to 100 MHz, .noise estimate (uV rms)
     - 161
     - 163
     - 157
     - 136
     - 179
     - 166
     - 150
   * - start-up, last time outside 2 % after a 2 us ramp from zero (us)
     - 2.19
     - 2.20
     - 2.13
     - 1.96
     - 1.93
     - 2.14
     - 2.18
   * - peak vdda during start-up (V)
     - 2.566
     - 2.507
     - 2.581
     - 2.535
     - 2.513
     - 2.523
     - 2.568
   * - LDO supply current, the divider's 150 uA included (uA)
     - 489
     - 365
     - 661
     - 399
     - 483
     - 407
     - 593
   * - bandgap supply current, both outputs loaded (uA)
     - 115
     - 121
     - 114
     - 94
     - 146
     - 147
     - 94
   * - ibias sink at 0.3 and 1.0 V (uA)
     - 20.1 / 21.1
     - 20.1 / 21.1
     - 20.6 / 21.7
     - 16.9 / 17.8
     - 24.3 / 25.6
     - 24.4 / 25.8
     - 16.9 / 17.8
   * - iptat at 0.3 and 1.6 V (uA)
     - 10.06 / 10.03
     - 12.10 / 12.07
     - 8.65 / 8.62
     - 7.10 / 7.07
     - 14.77 / 14.72
     - 14.71 / 14.67
     - 7.12 / 7.09
   * - iptat at -40, 27 and 125 C, 0.6 V (uA)
     - 7.79 / 10.06 / 13.31
     - 7.09 / 9.15 / 12.09
     - 8.64 / 11.15 / 14.78
     - 7.09 / 9.15 / 12.09
     - 8.63 / 11.14 / 14.76
     - 8.62 / 11.12 / 14.70
     - 7.11 / 9.18 / 12.15
   * - cpu_s of ldo_tb and ldo_start
     - 10.9 / 2.3
     - 10.5 / 1.9
     - 10.7 / 1.8
     - 10.7 / 1.6
     - 11.5 / 1.8
     - 11.1 / 1.7
     - 11.8 / 1.7

The ratio of iptat at 125 C to that at -40 C is 1.71 at tt, 1.71 at slow and 1.71 at fast, as for a current exactly proportional to absolute temperature. Its process spread (9.1 to 11.2 uA at 27 C) follows the sheet resistance of rppd.

The ripple budget is held at 10 MHz, where the rejection is at least 23.8 dB against the 20 dB budgeted. Below 10 MHz the loop gain is small and the rejection falls to 8 to 13 dB near 1 MHz. The specification's ripple_jitter row needs the regulator-and-oscillator ripple run in the model bench, which is not built, and it stands in ``signoff/pending``.

The loop's crossover, measured in a standalone run with the feedback broken at the amplifier's input and not part of any bench, lies at 0.58, 0.99 and 1.58 MHz at slow, tt and fast with a phase margin near 98 degrees. The output impedance, from a standalone AC run with the same load, peaks at 18 to 22 ohm between 30 and 60 MHz at the seven conditions. With the 30 mA that the pass device is sized for and vddh at 3.1 V, vdda is 2.5064 V at slow and 2.5214 V at slow_mos_fast_passives (standalone DC sweeps).

The regulator is meant to run with its load. With only the divider as load (vdda 100 kohm to ground), ``benches/ldo_start.sp`` run on its own settles within 2 % in 2.22, 2.18 and 2.13 us at tt, slow and fast and peaks at 2.580, 2.513 and 2.585 V, and the loop keeps its phase margin, but the output impedance peaks at 64 to 118 ohm near 10 MHz.

The osc bench was run once at tt on these circuits (``signoff sim signoff/nakar.toml osc --corner tt --out build/signoff/regulator``). Its first transient, which visits every band on the regulator, ran to the end with vdda between 2.451 and 2.511 V, the low end being the bench's own 50 mV step of vdda. The bench then stopped at signoff's 20-minute limit under the load of the other jobs, so it printed no figure.

Cost
~~~~

.. list-table:: Changes of this revision against the previous regulator
   :header-rows: 1

   * - Change
     - Quiescent current
     - Area
   * - pass device 2720/0.4 um instead of 8000/1.2 um
     - none
     - gate area 1,090 um2 instead of 9,600 um2
   * - 1.5 pF cap_cmim from vdda to the pass gate
     - none
     - 1,020 um2
   * - feedback divider at 150 uA instead of 400 uA
     - 250 uA less
     - smaller
   * - bandgap npn13G2 at Nx=4 (the small side later split into four of Nx=1), wider mirror and follower
     - none
     - under 200 um2 of devices (estimate, nothing is drawn)

The LDO draws 489 uA at tt, against the 0.8 mA that the architecture allows it, and at most 661 uA (fast) over the seven conditions. The output capacitors (375 pF, 0.25 mm2 of cap_cmim) are unchanged.

Phase detector, pump, filter and comparator
-------------------------------------------

Phase detector
~~~~~~~~~~~~~~

The detector (``pfd``) is built from two true single-phase latches, one clocked by the buffered reference and one by the feedback clock. In each latch a precharged node follows the clock low, and a static NAND of that node and the clock forms the active-low output. One OAI gate resets both latches when both outputs are active or en is low, so the overlap in lock is the delay of that gate, the latch's reset and its output. Weak keepers hold the precharged nodes high, because the falling output otherwise couples them down and the pulse is cleared before it reaches the rail. Each output feeds an inverter pair and a pass gate with an inverter, which give the true and complement switch drives with equal delay. The up drivers pull down harder than they pull up and the down drivers the reverse, so that neither steering pair is ever fully off. The width of the down driver's pull-down sets the end of the down pulse and trims the net charge in lock. The latch outputs, the latch reset devices, the reset pull-up and the first driver stage are sized so that the charge per cycle grows in proportion to the phase error. With a smaller first stage, short pulses were shortened more than long ones and the pump gave about twice its DC current in lock at fast. The charge gain (charge per cycle, less that at zero error, over the code's DC current times the error) is now 1.08 to 1.19 at fast, 1.08 to 1.12 at tt and 1.07 to 1.10 at slow for errors of 20 and 50 ps (scratch deck, schematic, Design failures).

The reset overlap is 288 ps at slow, 286 ps at the ss_cold crossing and 284 ps at slow MOS with fast passives, over 0.25 ns, and 177 ps at ff_hot_low and 149 ps at fast MOS with slow passives (``bash benches/crossings.sh pfd_cp_charge``, work tree of 2026-12-22 06:40 to 06:57 UTC, schematic). Every detector tried with 125 ps or less at fast made the charge per cycle grow 24 % or more faster than the pump current times the phase error, so the overlap stands in ``signoff/pending`` as pfd_overlap_crossings. In the sign-off run of commit 837a8e0 the model bench's detector run read an overlap of 207, 288 and 147 ps at tt, slow and fast (pfd_overlap_s), and the loop bench's settling run 191, 264 and 135 ps in lock (settle_pfd_overlap_ps, schematic).

Charge pump
~~~~~~~~~~~

The pump (``cp``) steers a current built from units of 28.6 uA, seven fixed units and 2, 4 and 8 units switched by icp0 to icp2. Every unit, the bias diodes and the replica included, has its own source switch, so that all units carry the same drop. The units are long (6.4/1.6 um n, 13.6/0.8 um p) because the one-unit replica sets the up-down match. A replica branch of one unit a side is held at a 0.6 us low-pass copy of vctrl, and its amplifier trims the up gate until the replica's up and down currents are equal. A complementary follower (the equaliser) holds the dummy node at vctrl, so that the steering pairs share no charge when they switch. hold closes a pass gate from a vdd/2 divider of two equal rppd resistors (about 10 kohm seen from the tap) onto vctrl, so about 2 us must be allowed from 0.4 V.

.. list-table:: Pump ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - up, upb, dn, dnb
     - input
     - up and down requests and their complements, from the detector
   * - vctrl
     - output
     - control voltage, into the loop filter
   * - ibias
     - input
     - 20 uA reference sink from the bandgap
   * - icp0, icp1, icp2
     - input
     - current code, 0 to 7
   * - hold
     - input
     - high forces vctrl to vdd/2 while the detector is disabled
   * - vdd, vss
     - supply
     - 1.2 V and ground

Loop filter and pump code
~~~~~~~~~~~~~~~~~~~~~~~~~

The filter is designed for a 5.0 MHz crossover at tt with x = wc/wz = 5, so C1/C2 = 24 and C1 + C2 = Icp Kvco x / (N wc^2) with N = 32. The pump code of each band holds the crossover near 5.0 MHz at the gain that the band has where it locks. The total C2 includes about 0.35 pF of vctrl loading (varactors of the top band, pump, idle comparator and wire), so the filter's own capacitor is 1.48 pF. With the three varactor groups the model bench measures 826 fF of vctrl load in the lock band at tt (vctrl_load_f in its parameter file, sign-off run of commit 837a8e0), so C2 with its loading is about 2.3 pF, and the model's crossover and phase margin include it.

.. list-table:: Filter
   :header-rows: 1

   * - Element
     - Value
     - Device
   * - R
     - 3.62 kohm
     - rppd, 1.5 by 20.8 um
   * - C1
     - 44.0 pF
     - four cap_cmim of 85.6 um square
   * - C2 on vctrl
     - 1.83 pF
     - cap_cmim of 31.4 um square (1.48 pF) and the vctrl loading

The code table is generated by ``python3 benches/icp_table.py PARAMS`` from the parameter file of a model bench run at tt. For each code in turn the generator runs the model's loop mode with that code in every band, and for each band it keeps the code whose crossover lies nearest the middle of the specification's bandwidth row (5.0 MHz), the lower code on a tie. The model takes each band at the control voltage that holds 16 GHz in that band, held between the re-centring thresholds (0.45 and 0.75 V), because the logic steps the band whenever vctrl settles outside them. The gain there differs from the chord over the control window by up to ten times, which is why an earlier table taken from the chord missed the bandwidth row (Design failures, Loop model and pump table, third round). The generator writes ``rtl/nakar_icp_table.svh`` with its command and the parameter file's time and hash in the first line. ``python3 benches/icp_table.py --test`` checks the choice on a made-up characterisation, ties in both orders, and missing or garbled inputs.

The present table was generated from the model bench at tt in the sign-off run of commit 34fbd7c (2026-12-23 02:56 UTC, as the table's first line gives). It follows the oscillator it was generated on, so it must be generated again whenever the oscillator, the pump or the filter changes. The crossovers below are from the model bench at tt in the sign-off run of commit 837a8e0 (model). Every band lies within 4.5 to 5.5 MHz (4.588 to 5.383 MHz), and the least phase margin over the bands is 61.02 deg (phase_margin_worst_band_deg).

.. list-table:: Pump code per band and the model's crossover at tt, model bench in the sign-off run of commit 837a8e0 (model)
   :header-rows: 1

   * - Bands
     - Code
     - Crossover (MHz)
   * - 0, 1
     - 1
     - 4.588 to 4.68
   * - 2 to 9
     - 2
     - 4.678 to 5.383
   * - 10 to 17
     - 3
     - 4.725 to 5.334
   * - 18, 19
     - 2
     - 4.825 to 4.887
   * - 20 to 22
     - 4
     - 4.742 to 4.893
   * - 23 to 28
     - 5
     - 4.809 to 5.218
   * - 29 to 31
     - 6
     - 5.083 to 5.232

Comparator
~~~~~~~~~~

The comparator (``cmp``) is clocked by clk_ctrl and decides on its rising edge. It samples vctrl in both tail states onto one capacitor, so that its offset cancels in the trim, and compares vctrl with two thresholds taken from vdda in its window modes. In idle both auto-zero switches stay closed and the left plate stays on vctrl, so nothing switches on vctrl. The logic uses idle in lock and the window modes only during calibration.

In trim mode a second hold capacitor (xc1b, 0.19 pF) joins vctrl, so the trim holds 0.29 pF. It floats in the window and idle modes, which leaves the load on vctrl in lock unchanged. The second stage opens at the first falling clk edge after cmp_sample falls. The plate switches and xc1b's switch are 2 um wide. Outside the window modes a trim-only auto-zero pair (1.5 um nmos and 1.8 um pmos) joins the 0.15 um auto-zero switch. The top resistor of the threshold divider is 49.48 um a fold.

.. list-table:: Comparator modes
   :header-rows: 1

   * - cmp_sel1, cmp_sel0
     - Mode
   * - 00
     - trim, cmp_sample high stores vctrl, and out = 1 when vctrl after cmp_sample falls is above it
   * - 01
     - window low, out = 1 when vctrl > 0.45 V
   * - 10
     - window high, out = 1 when vctrl > 0.75 V
   * - 11
     - idle

``benches/blocks/cmp_tb.sp`` prints trim_error_mv and window_resolution_mv. trim_error_mv is the worst of three ramp trips after a 64-cycle hold plus three times the rms held noise from .noise.

.. list-table:: Comparator, ``bash benches/crossings.sh cmp_tb CORNER``, work tree of 2026-12-23 00:00 UTC (schematic)
   :header-rows: 1

   * - Corner
     - trim_error_mv
     - window_resolution_mv
   * - tt
     - 0.77
     - 4.76
   * - slow
     - 0.74
     - 6.10
   * - fast
     - 0.64
     - 4.57
   * - ss_cold
     - 0.87
     - beyond 10
   * - ff_hot_low
     - 0.77
     - 2.76
   * - slow_mos_fast_passives
     - 0.67
     - 5.43
   * - fast_mos_slow_passives
     - 0.61
     - 5.90

The window mode does not resolve 10 mV at ss_cold, which stands in ``signoff/pending`` as cmp_window_resolution. The comparator draws 25 to 69 uA from vdd and 8.7 to 11 uA from vdda over these conditions (44 and 10 uA at tt). Its earlier forms are recorded in Design failures (Comparator, third round, and Comparator, trim error).

Block figures
~~~~~~~~~~~~~

These come from ``benches/blocks/pfd_cp_tb.sp`` (``bash benches/blocks/run.sh pfd_cp_tb tt``) on the schematic, uncommitted work tree of 2026-12-22 at 01:33 UTC, before the bias mirror was widened by 3.5 %, so the currents read about 3.5 % low, and before the detector change of commit 24e6ebe. The overlap is the mean width of the upb and dn pulses at half supply with the inputs in phase. The slow and fast runs of this testbench on the final netlist were not made.

.. list-table:: Pump current per code, tt, vctrl 0.6 V, mean of up and down, ``pfd_cp_tb`` on the work tree of 2026-12-22 01:33 UTC (schematic)
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Current (uA)
     - 196
     - 251
     - 306
     - 361
     - 415
     - 470
     - 524
     - 578

.. list-table:: Detector and pump at tt, code 4, same ``pfd_cp_tb`` run (schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - overlap at vctrl 0.35, 0.6, 0.85 V
     - 206, 205, 206 ps
   * - DC up-down mismatch over 0.35 to 0.85 V, nominal
     - at most 0.85 %
   * - detector supply current
     - 203 uA
   * - pump supply current
     - 696 to 735 uA

The DC up-down mismatch over 8 mismatch seeds at slow was at most 2.8 % in a scratch deck outside the repository.

Pump bench
~~~~~~~~~~

``benches/pump.py`` runs the reference buffer, detector, pump, filter, ref_div4 and the idle comparator as they are connected in the top level, on the bandgap and regulator, around the phase-domain oscillator and divider of ``benches/lib/osc_divider_pd.spice``. One oscillator run in the top band (band 0, the least fixed capacitance) steps vctrl through 0.35, 0.45, 0.75 and 0.85 V on the real oscillator with its buffer, dividers and output load, and gives the gain at each window end and the oscillator's load on vctrl for the phase-domain block. At 0.4 and 0.8 V one run with vctrl held gives the net charge per cycle at two feedback phases (two cycles at each, with a phase step between them), and the loop is then started free at the phase where the secant through them gives zero charge, moved by a shift per corner and window end (``LOCK_START``). The shift accounts for the free loop's vctrl ripple, which changes the pump's net charge and which the held balance does not see, and it was taken from longer runs of the nominal design. The lock runs ten reference cycles, and the static error is the mean over the last eight (16 ns), so that each half of the window holds one whole period of ref_div4. When that mean moves by more than 3 ps between the two halves of the window, the bench says so in a comment line and the project row pump_settled fails, because an unsettled loop is a result of the circuit and not a failed run. Over eight cycles this check sees only a start that is far from lock, so the shifts must be taken again whenever the pump, filter or oscillator changes. The pump code is the top band's. The spur is 20 log10(Kvco A / (2 fref)) at the end with the larger gain, where A is the ripple of vctrl at fref over the same 16 ns. ``python3 benches/pump.py --test`` checks the tone, spur and worst-of code on known signals and garbled inputs.

Only the nominal run makes the oscillator run. A mismatch sample skips it and locks its phase-domain oscillator at the nominal design's gains and load at the corner, which ``benches/pump.py`` holds in a table taken from the nominal runs. The nominal run stops when its own gains or load differ from the table by more than 10 %, so the table must be taken again whenever the oscillator changes.

.. list-table:: Oscillator table of the mismatch samples in ``benches/pump.py``, taken from nominal runs on the work tree of 2026-12-23 02:10 UTC (schematic)
   :header-rows: 1

   * - Corner
     - Gain at the low / high window end (MHz/V)
     - Load on vctrl (fF)
   * - tt
     - 849.6 / 892.9
     - 435.3
   * - slow
     - 984.1 / 659.6
     - 364.7
   * - fast
     - 856.6 / 1214
     - 364.3

The nominal runs of the sign-off run of commit 837a8e0 read the same gains and loads to the printed digit.

A further balance run is taken at a window end when the first two readings neither bracket zero nor show a slope within a factor 2 of the pump's own current, because at fast sample 7 the charge curve has a flat stretch of about 6 ps next to its zero. Every lock and balance run after the first starts its operating point from the last run's solution (less the nodes that the deck sets by .ic), and one whose start fails is made again unguided, and then with the regulator-alone run's nodeset only if its operating point still fails (in the sign-off run of commit 837a8e0, slow sample 9 and fast sample 12), and the bench stops if vbg at the start of any run is more than 10 mV from the regulator-alone run or vdda lies outside 2.4 to 2.6 V. The lock runs use a 40 ps step limit and a charge tolerance of 1e-15 C, ten times finer than ngspice's default. The net charge of a cycle is the difference of two pulses near 1 fC, and at the default tolerance the static error at the high end at tt read 1.34 ps, against 3.44 ps at 1e-15 C and 3.8 to 3.9 ps at a 10 ps step or at 1e-16 C (standalone runs on the tree of 2026-12-22 afternoon). The bench's static error therefore carries an uncertainty of about 0.4 ps from the step.

.. list-table:: Pump bench with 12 mismatch samples a corner (top band's pump code, fb without tspc_div8's load), sign-off run in a fresh clone of commit 837a8e0 (schematic with the phase-domain oscillator)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - nominal static error at the low / high window end (ps)
     - -3.782 / +2.273
     - -11.9 / +3.881
     - +0.2112 / +1.433
   * - static_phase_error over the samples, least to worst (ps)
     - 3.12 to 12.12 (sample 2)
     - 6.608 to 22.85 (sample 2)
     - 2.418 to 10.37 (sample 12)
   * - pump_settled, nominal run (ps)
     - 0.1561
     - 0.2362
     - 0.4096
   * - largest settle_drift_ps of the samples (ps)
     - 0.6113
     - 0.4713
     - 0.5682
   * - ref_spur_dbc, nominal run
     - -57.94
     - -57.47
     - -57.2
   * - ripple of vctrl at fref, low / high end (uV)
     - 977.9 / 1420
     - 1360 / 1951
     - 751.4 / 1137
   * - held balance at phase 0, low / high end (fC)
     - -3.307 / -6.157
     - -2.871 / -8.199
     - -3.737 / -5.973
   * - pump code (top band)
     - 1
     - 1
     - 1
   * - cpu_s, nominal run and the 12 samples
     - 60 and 510
     - 57 and 565
     - 76 and 579

The static error is positive when the feedback lags. signoff judges static_phase_error on the 36 samples, and the worst, sample 2 at slow (low window end), reads 22.85 ps at the top band's pump code with no tspc_div8 load on fb. With that load and the lock band's pump code the static error at slow fails the specification's 25 ps, so the row is not met. The settling check is the project row pump_settled, which holds the change of the static error between the two halves of the read window (settle_drift_ps, the worse window end) at 3 ps or less, because the error and spur of a loop that has not settled do not hold. It is judged at the nominal run only. The samples print their own settle_drift_ps, and no sample of this run exceeded 0.62 ps, but over the eight read cycles the check sees only a start that is far from lock (see above).

With the equaliser's inputs swapped (``tests/faults/cp_equaliser_swap.patch``) the fault check of the same sign-off run read a static error of -748.8 and +754.1 ps at the two window ends at tt, a settle drift of 40.37 ps and a reference spur of -37.38 dBc, so the project row ref_spur_tt, which holds ref_spur at tt alone, failed as it must. The fault is aimed at that row so that it costs one run (74 cpu_s).

Loop model
----------

The loop model (``model/loop``) is an event-driven C++20 simulator of the whole PLL around the Verilated nakar_ctrl. It advances from one edge to the next (reference edges, feedback edges after the divider's latency, the PFD's set and reset events, the ref/4 logic clock, fb8 and the comparator's decisions). Between two events the pump current is constant and the filter's state is updated in closed form. The oscillator phase is the integral of f(vctrl) over the filter's exact control voltage. The model takes every figure from block runs at the corner, which ``benches/lib/characterise.py`` writes into a parameter file. Loading that file fails on a missing key, a garbled line, a repeated key or an unknown one.

.. list-table:: Parameters and the runs that give them (schematic, at the corner)
   :header-rows: 1

   * - Parameters
     - Run
   * - pfd_delay_s, pfd_overlap_s
     - PFD, pump and filter with reference and feedback in phase through two ref_buf, 10 ns transient
   * - pump_up_a_N, pump_down_a_N, hold_v
     - pump DC sweeps of vctrl from 0.05 to 1.15 V with the switches held, every code, and the hold level at the operating point
   * - filter_r_ohm, filter_c1_f, filter_c2_f
     - admittance of ``circuits/loop_filter.spice`` at 1 kHz and 5 MHz, checked at 20 MHz
   * - osc_band_hz_N, osc_vctrl_v
     - every band at the hold level in one transient (Gray-code order), and the lock band's curve at five control voltages
   * - tail step table
     - f(I2) - f(I1) from a stepped and a held pair at 1 ps, read with ``nakar_measure slope`` at the codes two below and two above node E's resonance code and at vctrl 0.35 and 0.85 V
   * - vctrl_load_f
     - charge of the control steps in the lock band, and an AC run of the pump (switches off) and idle comparator
   * - divider_delay_s
     - oscillator with the whole feedback divider, one band held, stage by stage
   * - cmp_threshold_low_v, cmp_threshold_high_v
     - comparator on the regulator, vctrl ramped past each window threshold at 2 mV a decision
   * - noise_offset_hz, pump_noise_a2_per_hz
     - .noise of the pump with both switches on
   * - reference_jitter_s2_per_hz, divider_jitter_s2_per_hz
     - .noise of ref_buf at its threshold and of cml2cmos at its bias point, over the slope of the edge
   * - ldo_start_s
     - ``benches/ldo_start.sp``
   * - icp_code
     - ICP_TABLE in ``rtl/nakar_icp_table.svh``

The band and curve decks run at a fixed 1.25 ps step (trtol 1000), at which the trapezoidal rule runs an LC tank slow by a known amount (21 MHz at 16 GHz) that the bench takes out. All bands are read at the hold level (0.6 V), where the band search reads them. The tail step pairs run at 1 ps, and each step reading is the slope over 0.5 ns after its settle. Independent decks run two at a time, and every deck stores only the vectors that it writes or measures. The 16-leg held reading of the jitter run is the first part of the kicked run, which is the same deck up to its first kick. The curve of every other band follows from the lock band's, with 1/f^2 taken as the tank capacitance, so that the varactor adds the same capacitance at a given control voltage in every band. The model's lock band is the band just above 16 GHz at the hold level, which locks below 0.6 V.

``build/bin/nakar_model MODE PARAMS`` prints ``name = number`` lines.

.. list-table::
   :header-rows: 1

   * - Mode
     - Figures
   * - loop
     - bandwidth_mhz (open-loop unity-gain frequency), phase_margin_deg and peaking_db at the lock band, and crossover_band_N_mhz for every band with its pump code
   * - cold
     - cold_lock_<ref>_us for each of 487.5, 500 and 512.5 MHz from reset to lock with the logic, and cold_lock_us, the worst of them plus any excess of the regulator's start-up over the bias wait, not printed if the regulator needs more than 3 us, and cal_failures
   * - jitter
     - jitter_rms_ps from 10 kHz to 100 MHz and a line for each source, and with ``--table FILE`` the phase noise by source against offset
   * - step
     - the phase error at each reference edge after a reference phase step, codes fixed and no logic, into a file

The loop delay is the pump's half-period sampling lag, the PFD's clock-to-output and the divider's latency.

The jitter is an estimate. The oscillator's free-running phase noise comes from impulse sensitivity and .noise (``benches/lib/phase_noise.py``) at the band, C_S code and control voltage that the model's cold start at 500 MHz ends on, and is shaped by 1/(1+G). The pump, the reference path, the divider and the reference source are shaped by N G/(1+G), and the filter resistor's noise by 1/(1+G) through the oscillator's gain. The reference source is taken as -150 dBc/Hz, a figure assumed for the source outside the IP and not a run. The divider's noise is that of the converter alone, and the CML stages and the TSPC divider are not included.

The model interpolates the tail step table in code and vctrl and holds the end values outside it. A trim decision at a vctrl outside the table stops the model. A cold start whose calibration fails prints no cold_lock_<ref>_us, cold_lock_us is left out when any reference fails, and cal_failures counts the failures. The project row calibration (model.cal_failures) allows none. The model bench's figures are given below, and the earlier model runs are recorded in Design failures (Loop model, fifth round).

.. list-table:: Model bench, sign-off run in a fresh clone of commit 837a8e0 (model on block figures from the schematic, jitter and phase noise estimates)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - bandwidth_mhz
     - 4.825
     - 6.207
     - 7.433
     - 4.5 to 5.5 at tt
   * - phase_margin_deg, and the least over the bands
     - 61.69, 61.02
     - 58.74, 58.74
     - 58.82, 58.82
     - at least 60 at tt
   * - peaking_db
     - 1.376
     - 1.012
     - 1.232
     - at most 2 (stretch)
   * - lock band, vctrl, Kvco and pump current (code)
     - 18, 0.5637 V, 872.9 MHz/V, 325.2 uA (2)
     - 12, 0.6281 V, 916.5 MHz/V, 371.2 uA (3)
     - 27, 0.6634 V, 926.2 MHz/V, 544.0 uA (5)
     -
   * - loop delay (ns)
     - 1.764
     - 1.800
     - 1.572
     -
   * - cal_failures, of three references
     - **3**
     - **3**
     - **3**
     - 0 (project row)
   * - cold start band at 487.5 / 500 / 512.5 MHz, C_S code 16 at each
     - 22 / 19 / 15
     - 16 / 12 / 8
     - 31 / 26 / 22
     -
   * - lock reached with the calibration failed, 487.5 / 500 / 512.5 MHz (us)
     - 28.18 / 27.47 / 26.80
     - 28.18 / 27.47 / 26.80
     - 28.18 / 27.47 / 26.80
     - no cold_lock_us is printed
   * - ldo_start_us
     - 2.185
     - 2.197
     - 2.125
     -
   * - jitter_rms_ps, 10 kHz to 100 MHz
     - 0.3325
     - 0.4698
     - 0.3195
     - at most 1.5, 1.0 (stretch)
   * - pump / oscillator tank / reference source / divider share (ps rms)
     - 0.3128 / 0.07659 / 0.04564 / 0.04558
     - 0.4467 / 0.1158 / 0.0516 / 0.04487
     - 0.3026 / 0.04918 / 0.05713 / 0.05584
     -
   * - free-running phase noise at 100 kHz / 1 MHz at the 500 MHz cold-start point (dBc/Hz)
     - -80.9 / -101.0
     - -77.0 / -97.0
     - -82.5 / -102.6
     -
   * - time points, cpu_s
     - 138,819, 676
     - 131,627, 788
     - 141,864, 831
     -

The bandwidth and the phase margin are judged at tt alone, as the specification holds them, so the figures at slow and fast are not judged. The pump current is the largest jitter source at every corner. At slow three of the held-noise bias points of the jitter run found no operating point as sampled and were held 3 to 10 % of the way to a neighbour, as the bench's retry allows.

The bench writes the closed-loop phase noise by source against offset to ``phase_noise_by_source.txt`` and ``phase_noise.csv`` in its run folder.

.. figure:: phase_noise.png

   Closed-loop phase noise by source at tt, an estimate from impulse sensitivity and .noise of the schematic blocks, shaped by the loop model. Model bench at tt in the sign-off run of commit 367dfc0 (fresh clone). Drawn by ``doc/plots.py`` from the run's ``phase_noise.csv``. The reference source is an assumed -150 dBc/Hz.

The planted fault ``tests/faults/filter_resistor.patch`` cuts the filter resistor to a tenth. In the fault check of the sign-off run of commit 837a8e0 the bench read R as 364.9 ohm at tt and gave a phase margin of 10.62 deg (bandwidth 2.228 MHz, peaking 14.79 dB), against 61.69 deg unpatched, so the row phase_margin failed as it must.

``make test-model`` builds ``build/bin/test_model`` and runs it on ``tests/cases/model``. It checks a second-order loop's step response against its closed form (within 3 % of the step) and the crossover and phase margin of a type-2 loop against theirs, and each comparison is also made with a doubled pump current, which must fail it. A reversed oscillator gain and a reversed pump must be flagged by the analysis and must not lock. A missing file, a garbled line, a missing, repeated or unknown key, a list of the wrong length and trailing text in a number must fail. The exact filter update is compared with a fine-step integration, and the detector's pulse widths, the jitter integral of a flat spectrum and cold starts at both reference ends are checked too.

Loop bench
----------

The loop bench (``python3 benches/loop.py --part loop``, the sign-off bench loop) shows the closed loop at each corner in two runs, as the specification allows where the whole transistor loop would take too long. The settling run closes the transistor reference buffer, ref_div4, PFD, pump, filter and comparator around a phase-domain oscillator and divider fitted at the corner. The ten-cycle run is the whole top level (``circuits/nakar.spice``) on transistors, on its own regulator, started near lock. Note that both runs start near lock, so they show settling and not acquisition. The ten-cycle run is made before the settling run and prints tr_gain_ratio first. When tr_gain_ratio lies outside 0.25 to 4, the loop is broken on the oscillator side, so the bench prints the ten-cycle figures and stops with exit code 0 without the settling run.

The fit runs the transistor oscillator on the regulator with vco_buf, two dividers and out_buf into the serializer's load, with vctrl driven through 100 ohm, which stands in for C2 at the carrier. A search on the band code at 0.6 V finds the two bands on either side of 16.0 GHz. It reads code 18, where the typical corner locks, and its neighbour towards the target, and then, while the bracket holds more than one code, the code where a line in 1/f² through the readings nearest the target crosses 16.0 GHz. In the sign-off run of commit 1dbf732 (schematic) this took two runs at tt and four at slow and fast. Independent runs go two at a time: the reference buffer beside the first fit run, the two fit runs of the band edges together, and after the probe the ten-cycle run beside the settling run and the model comparison, whose figures are discarded when the ten-cycle gain ratio shows an oscillator that does not follow vctrl. Each is given a secant to the nearer re-centring threshold, and the band whose lock voltage lies nearer 0.6 V is kept, as re-centring would keep it. One more run ramps vctrl from 30 mV below to 30 mV above the estimated lock voltage and gives the oscillator gain as a symmetric difference, the lock voltage by interpolation, and the varactor load on vctrl as the charge drawn on the ramp. The pump code is the band's entry of ICP_TABLE.

The phase-domain block (``benches/lib/osc_divider_pd.spice``) integrates (f0 + Kvco (vctrl - v0)) / 32 - fref into the feedback phase and loads vctrl with the measured varactor capacitance. The measured divider delay reaches the phase through a first-order all-pass, so that the loop sees it as a delay. The regulator in the settling deck carries 100 ohm (about 25 mA) in place of the blocks it feeds in the top level. The run starts at the lock point, and after 20 reference cycles the feedback phase steps back by 100 ps, spread over 100 ps in mid cycle. The run lasts 120 cycles more at a maximum step of 20 ps. settle_error_ps is the largest phase error over the last 20 reference cycles.

A probe run of the top level without its reference path, detector, comparator and band-count divider (``benches/loop_probe.sp``) gives the first feedback edge after 1.8 ns, the divider delay (followed back stage by stage from a feedback edge), the drift of the feedback frequency and the time that ten feedback periods take. Leaving those blocks out costs the probe about 40 % of the whole top level's time a point. The reference buffer's delay is read from ``benches/loop_refbuf.sp``. The ten-cycle run then starts with the buffered reference 100 ps ahead of the first feedback edge and the detector opening half a period earlier, with the comparator idle and hold, tail_pre and gate_pre low. tr_divide_ratio counts oscillator cycles in each feedback cycle. tr_correction_ratio is the change of the charge-weighted control voltage over the ten cycles against what the code's pump current and C1 + C2 predict from the measured phase errors, counted from the settled error of the settling run. tr_gain_ratio is the change of the feedback frequency from the first two to the last two feedback periods, less the same change in the probe run, over Kvco/32 times the change of the mean vctrl over the same periods, less the probe's. Pairs of periods are used because the feedback period alternates by about 1.5 ps from one cycle to the next. Power is averaged over the ten cycles. Every deck's operating point is solved first with vctrl forced at the lock voltage and 100 Mohm on every node, and handed to ngspice as .nodeset, because the whole top level has no operating point by gmin or source stepping with 1 Gohm alone. The run itself keeps 1 Gohm, which the varactor bias filters' 2 Mohm nodes need. The regulator starts from that nodeset too, with no .ic on the bandgap, because an .ic taken from another deck held the pump's bias 5 mV off for the whole run. The oscillator in the probe and ten-cycle decks starts from 20 mV across its bases, set about the base bias of the deck's own operating point (1.680, 1.639 and 1.693 V at tt, slow and fast in the sign-off run of commit 837a8e0). A fixed start of 1.71 and 1.69 V left the ten-cycle deck at slow with no transient operating point (Design failures, Loop bench start at slow and run cost).

When ``build/bin/nakar_model`` exists, the bench also measures the pump's up and down current at the lock voltage and the filter's R, C1 and C2 at the corner. These, the fitted gain, the varactor load with a 20 fF wire estimate and the divider delay go into a parameter file whose other entries are the typical set of ``tests/cases/model/typical.params``, which a phase step with held codes does not read. ``nakar_model step`` then gives the response to the same 100 ps step in the same band. model_error_pct is the largest difference of the two responses over the 100 reference cycles after the step, as a share of the step, with the model's own static error taken off.

The probe skips the first feedback edge after 1.8 ns and measures from the next one, because the converter and the TSPC stage are still starting when the divider gives its first output. At slow that edge came 62 ps late, a whole oscillator cycle, and a count window that began there read 31. The ten-cycle run therefore starts with the buffered reference 100 ps ahead of the second feedback edge, and its count, correction and gain windows begin one feedback cycle after the divider's first output. The probe and the ten-cycle decks run at ngspice's default reltol of 1e-3, which on the ten-cycle run at slow gave the correction ratio within 0.003 % and every feedback period within 0.04 ps of a run at 1e-4. The settling deck's source-driven operating point starts from the regulator-alone run's values as a .nodeset, because its plain start failed at tt in the sign-off run of commit 34fbd7c, and only after about a minute of gmin and source stepping. The other decks start plain. When the first start fails, the other is tried, and the bench says so in its output.

.. list-table:: Loop bench, sign-off run in a fresh clone of commit 837a8e0 (schematic, settling run with the phase-domain oscillator)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - settle_error_ps, settling run
     - 16.45
     - 21.6
     - 12.11
     - at most 25
   * - model_error_pct
     - 5.996
     - 5.326
     - 5.553
     - at most 20
   * - tr_divide_ratio, ten-cycle run
     - 32
     - 32
     - 32
     - exactly 32
   * - tr_correction_ratio, ten-cycle run
     - 1.102
     - 0.9746
     - 1.297
     - 0.5 to 2
   * - tr_gain_ratio, ten-cycle run and probe
     - 1.086
     - 1.16
     - 1.156
     - 0.5 to 2 (project rows)
   * - power_mw, ten-cycle run (vddh / vdd)
     - 101.6 (99.94 / 1.703)
     - 85.99 (84.44 / 1.544)
     - 120.8 (118.5 / 2.272)
     - at most 120 at tt
   * - lock band, lock voltage and pump code
     - 18, 0.5659 V, 2
     - 11, 0.5389 V, 3
     - 26, 0.6115 V, 5
     -
   * - fitted Kvco and secant Kvco (MHz/V)
     - 808.7, 785.8
     - 770.1, 804.4
     - 825.7, 883.8
     -
   * - varactor load on vctrl, fit (fF)
     - 440.1
     - 435.3
     - 448.3
     -
   * - divider delay, probe (ps)
     - 618.5
     - 848.5
     - 463
     -
   * - drift of the feedback frequency, probe (kHz)
     - 36.29
     - 241.3
     - 18.44
     -
   * - settled error before the step, settling run (ps)
     - -9.403
     - -16.18
     - -7.611
     -
   * - detector delay and overlap, settling run (ps)
     - 164.2, 190.9
     - 231, 263.5
     - 121.1, 135.1
     -
   * - transient seconds, fit / probe / settling / ten-cycle
     - 66 / 148 / 123 / 321
     - 59 / 136 / 135 / 298
     - 88 / 209 / 105 / 426
     -
   * - time points, cpu_s
     - 73,454, 692
     - 71,927, 701
     - 76,203, 869
     -

The ten-cycle run is the largest cost at 15 to 21 ms a time point (about 20,000 points a corner in this run), and at the 1.25 ps limit its points cannot fall much below the 2.7 ns start and ten reference periods. The settling run keeps its 20 ps step limit, because a 40 ps limit moved settle_error_ps by about 3 ps at slow in an earlier round (Design failures, Fourth round, and Loop bench start at slow and run cost). The power row is held at tt, and the 120.8 mW at fast is not judged.

The planted fault ``tests/faults/control_pin_open.patch`` leaves the oscillator's control pin open in the top level. In the fault check of the sign-off run of commit 837a8e0 (tt) tr_gain_ratio read -0.001133 and the project row lock_tt_gain failed, while tr_divide_ratio still read 32. The bench then stopped without the settling run, as it does for a gain ratio outside 0.25 to 4, at 479.6 cpu_s.

Whole-loop transistor run
~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop-single`` runs the whole loop on transistors at tt for 0.6 us, from the buffered reference 300 ps ahead of the first feedback edge. Its only record is on the first cut's circuits (commit ff454ba), which had a PFD of kit flip-flops, a fixed 400 uA pump and the first oscillator. The loop pulled the 300 ps error through a 100 ps overshoot and ended with a phase error of at most 2.5 ps over the last 20 reference cycles, after 762,061 time points and 2,630 s of ngspice time. It has not been rerun on the present circuits, and its path through the present probe run has not been exercised.

.. figure:: single.png

   Whole loop on transistors at tt, ``make loop-single`` on the first cut's circuits (commit ff454ba), not the present ones. Drawn by ``doc/plots.py`` from the run's folder.

Corner crossings
----------------

The three sign-off corners move process, supply and temperature together. The shortest bench of each block is also run once outside CI at four crossings of the specification's ranges. The diode library follows the MOS corner, as in the sign-off header.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - R and C
     - vdd (V)
     - vddh (V)
     - Temperature (C)
   * - ss_cold
     - ss
     - wcs
     - wcs
     - 1.14
     - 3.135
     - -40
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 1.14
     - 3.135
     - 125
   * - slow_mos_fast_passives
     - ss
     - wcs
     - bcs
     - 1.14
     - 3.135
     - 125
   * - fast_mos_slow_passives
     - ff
     - bcs
     - wcs
     - 1.26
     - 3.465
     - -40

``bash benches/crossings.sh DECK CROSSING [NAME=VALUE ...]`` writes the crossing's header and runs one deck in ``build/crossings/DECK/CROSSING``. DECK is a block testbench in ``benches/blocks``, a deck in ``benches`` or a python bench, which then receives the crossing the way signoff hands over a corner. NAME=VALUE replaces a ``.param`` of the deck. The script also takes tt, slow and fast. It prints the deck's figures and cpu_s, and exits non-zero when ngspice fails, prints no figure, or logs an aborted analysis or a failed measure. All figures below are from the schematic, run once with ngspice 45 on one thread on the circuits of commit 3413d3a (unchanged for these blocks in the work tree of 2026-12-22 between 01:25 and 01:55 UTC). Missed figures are in bold.

.. list-table:: Regulator at the crossings, ``ldo_tb`` and ``ldo_start``, circuits of commit 3413d3a (schematic, vdda within 1 % of 2.5 V, start within 3 us, at least 20 dB at 10 MHz)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - vbg (V)
     - 1.2086
     - 1.1896
     - 1.1897
     - 1.1954
   * - vdda at 25 mA (V)
     - 2.5089
     - **2.4697**
     - **2.4696**
     - 2.4818
   * - vdda against 2.5 V (%)
     - +0.35
     - **-1.21**
     - **-1.22**
     - -0.73
   * - rejection of 10 MHz ripple, transient (dB)
     - 40.1
     - 30.3
     - 25.1
     - 29.0
   * - start-up to 2 % (us)
     - 2.07
     - 2.08
     - 2.28
     - 2.12
   * - peak vdda during start-up (V)
     - 2.509
     - 2.470
     - 2.470
     - 2.539
   * - droop / overshoot under the 5 mA step (mV)
     - 72 / 84
     - 93 / 104
     - 100 / 113
     - 63 / 70
   * - vdda noise, 10 kHz to 100 MHz, .noise estimate (uV rms)
     - 123
     - 141
     - 109
     - 134
   * - ibias sink at 0.3 and 1.0 V (uA)
     - 17.0 / 17.9
     - 24.1 / 25.4
     - 23.8 / 25.1
     - 16.9 / 17.9
   * - iptat at 0.3 and 1.6 V (uA)
     - 7.15 / 7.13
     - 14.49 / 14.42
     - 14.15 / 14.08
     - 7.16 / 7.13

Start-up and rejection hold at every crossing. vdda misses its 1 % band at both hot crossings with bcs resistors, where vbg sits about 10 mV lower than at the slow corner. Over the three corners and four crossings vdda spans 2.4696 to 2.5089 V (1.6 %), which fits a 2 % band only when centred. Raising the set point by about 0.45 % (the feedback divider's xrtop from 23.4 to about 23.6 um) would give roughly 2.481 to 2.520 V, but this was not simulated.

The comparator's figures at the crossings are given under Comparator.

.. list-table:: Dividers at the crossings, ``div_tb``, 16 GHz sine of 32 mV a side, circuits of commit 3413d3a (schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - first stage ratio
     - 2
     - 2
     - **1.20**
     - 2
   * - chain ratio to fb
     - **no fb edge**
     - 32
     - **no fb edge**
     - 32
   * - TSPC divide-by-8 ratio
     - **no fb8 edge**
     - 8
     - **no fb8 edge**
     - 8
   * - converter supply current (uA)
     - 36
     - 185
     - 71
     - 193

The CML-to-CMOS converter gives no clock to the TSPC divider at ss_cold and at slow_mos_fast_passives, whatever the input amplitude, so the loop has no feedback clock there. Driven alone at 2 GHz with 334 mV peak to peak a side, it gives 4 mV at its output at ss_cold and 507 mV at slow_mos_fast_passives, against 1118 mV at slow. Its self-biased inverters sit near 0.58 V, where both devices are close to threshold at ss with vdd 1.14 V. At ss and -40 C it also fails with vdd at 1.2 V and works at 1.26 V. The TSPC dividers alone divide by 4 at both crossings. The converter's first stage has since become an sg13_lv_nmos of 4 um on a current source from a 5.2 kohm reference, self-biased through 50 kohm, which gives 1.26 V of clock at ss_cold in the converter's testbench and 1.13 V at slow with the top level's wire load (Design failures, Loop bench and dividers, third round). The crossings of this table were not rerun on it.

The first CML stage does not divide 32 mV at slow_mos_fast_passives. Its least input at 16 GHz there lies between 32 and 44 mV a side, and it free-runs at 20.1 GHz with no input. At the slow corner the osc bench of the sign-off run of commit 837a8e0 reads 55 mV a side on the buffer at I1 in band 16 at mid window, and 38 mV in the band for 15.6 GHz at the 0.45 V threshold, where its divide count still reads 32 (schematic). 38 mV lies inside the 32 to 44 mV range, so the first stage may fail to divide at I1 in that band at slow_mos_fast_passives. The osc bench was not run at the crossings, so this is not checked.

The detector has changed since the run below. The reset overlaps on the later circuits are given under Phase detector.

.. list-table:: PFD and pump at ss_cold, ``pfd_cp_tb`` at code 4, circuits of commit 3115bbf (work tree of 2026-12-22, 02:15 UTC), against the tt run made before the last change to the pump
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - reset overlap at vctrl 0.35 / 0.6 / 0.85 V (ps)
     - 206 / 205 / 206
     - **295 / 294 / 296**
   * - largest DC up-down mismatch, 0.35 to 0.85 V, nominal pump (%)
     - 0.85
     - 1.27
   * - skew, upb fall to dn rise (ps)
     - -38
     - -48
   * - static phase error of the nominal pump in this testbench at 0.35 / 0.6 / 0.85 V (ps)
     - 10.8 / 16.0 / 4.1
     - 16.8 / 20.0 / 1.6

The overlap at ss_cold is 295 ps, over the 0.25 ns allowed at slow-like corners. The transistor PFD's reset path slows at ss, -40 C and vdd 1.14 V, and its delay must be shortened for that corner while it stays above the pump switches' turn-on at fast. This stands in ``signoff/pending`` as pfd_overlap_crossings. The run at ss_cold was stopped in its last analysis (vctrl pulled from 0.4 V by hold over 2 us) after 15 minutes of CPU time, so it gives no hold figure and no cost. The other three crossings of this testbench were not run.

The osc bench was not run at the crossings, because it costs 755 to 1,102 transient seconds a corner (sign-off run of commit 837a8e0). The block testbench ``vco_tb`` was run instead on the circuits of commit 3115bbf (work tree of 2026-12-22, 02:30 UTC). It holds vdda at 2.5 V through 0.2 ohm, loads the buffer with a divider pair and an output pair on current sinks, and reads 20 cycles after 3 ns, at C_S code 16 and I3, in band 0 at 0.85 V and band 31 at 0.35 V. It checks the oscillator and its buffer only, not cml_div2 or out_buf. Those circuits predate the present emitter node and varactor gate filters, and no figures of the present oscillator at the crossings are recorded here.

.. list-table:: Oscillator at the ends of the tuning range, ``vco_tb``, circuits of commit 3115bbf (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - band 0 at 0.85 V (GHz)
     - 18.36
     - 17.67
     - 19.05
     - 17.79
     - 18.98
     - 18.74
     - 17.95
   * - band 31 at 0.35 V (GHz)
     - 14.61
     - 14.01
     - 15.28
     - 14.03
     - 15.29
     - 15.33
     - 13.95
   * - tank amplitude, band 0 / band 31 (V)
     - 0.48 / 0.31
     - 0.35 / 0.18
     - 0.62 / 0.41
     - 0.49 / 0.32
     - 0.47 / 0.28
     - 0.45 / 0.26
     - 0.79 / 0.31
   * - buffer amplitude, band 0 / band 31 (V)
     - 0.36 / 0.28
     - 0.23 / 0.14
     - 0.52 / 0.41
     - 0.33 / 0.28
     - 0.40 / 0.26
     - 0.30 / 0.22
     - 0.62 / 0.31
   * - oscillator current from vdda, band 0 (mA)
     - 5.4
     - 5.0
     - 5.9
     - 4.8
     - 6.2
     - 6.0
     - 4.6
   * - largest varactor gate voltage (V)
     - 1.24
     - 1.05
     - 1.39
     - 1.30
     - 1.16
     - 1.11
     - 1.39
   * - largest pair vbe (V)
     - 1.03
     - 0.93
     - 1.06
     - 1.11
     - 0.92
     - 0.96
     - 1.07
   * - largest pair vce (V)
     - 2.11
     - 1.99
     - 2.28
     - 2.17
     - 2.01
     - 2.10
     - 2.21
   * - largest buffer follower vce (V)
     - 1.29
     - 0.99
     - 1.61
     - 1.26
     - 1.28
     - 1.08
     - 1.50
   * - off switch drains, least to largest (V)
     - 0.19 to 0.92
     - 0.34 to 0.80
     - 0.11 to 1.02
     - 0.15 to 0.95
     - 0.23 to 0.88
     - 0.31 to 0.84
     - 0.08 to 1.04

The range 15.6 to 16.4 GHz is covered at every crossing. The device figures stay within those of the sign-off corners except the pair's vbe, which reaches 1.11 V at ss_cold, still 0.49 V under its limit. The buffer follower's collector-emitter voltage reaches 1.61 V at fast, above the npn13G2's vce_max of 1.6 V, at a sign-off corner and not at a crossing. Short runs at I1 at slow and slow_mos_fast_passives gave no figure, because from the testbench's 10 mV start the oscillation grows too slowly near I1 for 7.5 ns.

Run cost
--------

Each bench prints cpu_s, the processor time of the bench and of every process it waits for (the ngspice runs with their operating points, noise runs and failed tries, the loop model and the measurement tool), together with its transient seconds (transient_s) and time points (time_steps). The whole sign-off, samples and faults included, must stay within the project's budget of 150 CPU-minutes, with no job over 25 minutes. NAKAR architecture (Verification) shares that budget as osc 25, osc_trim 38, pump 28, loop 25, model 15, drift 8, faults and logic 6 and the flow 5 CPU-minutes. ``make signoff`` gives signoff half the processors where there are four or more, because eight copies of the pump bench's oscillator deck at tt (schematic) side by side on 8 processors each took 1.4 times the CPU time of one alone, against 1.05 times with four (Design failures, Bench time-outs on slower machines). The osc, model and loop benches run independent ngspice runs two at a time and osc_trim up to four, which shortens their wall time and not their cpu_s.

.. list-table:: cpu_s of the sign-off run in a fresh clone of commit 837a8e0 (schematic, 8 cores, up to eight jobs side by side), the sum of every cpu_s line under ``build/signoff/nakar/spec`` and ``build/signoff/nakar/faults``
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Sum
     - CPU-minutes
     - Share (CPU-minutes)
   * - osc
     - 730 s
     - 722 s
     - 1,040 s
     - 2,492 s
     - **41.5**
     - 25
   * - osc_trim
     - 725 s
     - 625 s
     - 935 s
     - 2,285 s
     - **38.1**
     - 38
   * - pump, nominal run and 12 samples
     - 569 s
     - 621 s
     - 655 s
     - 1,846 s
     - **30.8**
     - 28
   * - loop
     - 692 s
     - 701 s
     - 869 s
     - 2,261 s
     - **37.7**
     - 25
   * - model
     - 676 s
     - 788 s
     - 831 s
     - 2,295 s
     - **38.3**
     - 15
   * - drift
     - 216 s
     - 219 s
     - 208 s
     - 643 s
     - **10.7**
     - 8
   * - faults (control pin 480 s, filter resistor 586 s, equaliser 74 s, trim sign 3 s) and logic (5 s)
     - -
     - -
     - -
     - 1,148 s
     - **19.1**
     - 6
   * - flow
     - not built
     - -
     - -
     - 0 s
     - 0
     - 5
   * - whole sign-off
     - -
     - -
     - -
     - 12,971 s
     - **216.2**
     - 150

The spec check printed 11,828 CPU-seconds (197.1 CPU-minutes) and the fault check 1,143 more, 12,971 CPU-seconds or 216.2 CPU-minutes in all. That is over the project's budget of 150 CPU-minutes by 66.2 CPU-minutes, so the budget is not met and stands in ``signoff/pending`` (signoff_cpu_budget). Bold marks a bench above its share. osc_trim is 5 cpu_s above its share of 2,280 s and the pump bench 166 s above its 1,680 s, while the model bench takes 2.6 times its share and the faults and logic 3.2 times theirs. The largest single run was the osc bench at fast (1,040 cpu_s and 1,102 transient seconds), which ended within the bench's 25-minute limit. The run took 39.5 minutes of wall time, from 06:07:03 to 06:46:33 UTC on 2026-12-23 by its console log, of which the spec check took 1,759 s and the fault check 588 s by the report. The rest went to the build and the unit tests (416 passed, 0 failed). A second clean-clone run, of commit c64a590, whose benches, circuits and configuration are those of commit 837a8e0, printed the same figures and summed 11,847 cpu_s (197.4 CPU-minutes), so the sum moves by about 9 % between runs of the same tree on this machine.

Most of the cost goes to transient runs of the LC oscillator on transistors at a 1 or 1.25 ps step. The osc, model, osc_trim and loop benches, which run the oscillator core over tens of nanoseconds at every corner, take 9,334 cpu_s, 72 % of the whole. In the osc bench at tt the band sweep takes 540 of its 782 transient seconds and the divide count through the whole divider chain 218. The model bench at tt spends 269 of its 595 transient seconds in the stepped and held pair of its tail step table and 111 in the band run, and osc_trim at tt 209 s in the middle code's 18 ns pair, 233 s in the four shorter pairs, 82 s in the half-step pair and about 200 s in calibration and tuning. The loop bench's ten-cycle run on the whole top level takes 298 to 426 transient seconds a corner. The pump bench's 36 mismatch samples take 1,653 cpu_s at 38 to 57 s each, and the faults are almost all in the open control pin (a loop bench at tt without the settling run) and the filter resistor (a model bench at tt). The cuts made and those measured and not taken are recorded in Design failures (Run cost of the oscillator benches, Run cost, fifth round, Run cost over the model's share, Pump bench cost cut, Loop bench start at slow and run cost, Model bench run cost, sixth round, Shorter trim readings, Osc and drift bench cost, sixth round, and Bench time-outs on slower machines).
