Design failures
===============

Each entry is a failure met while the first transistor cut of every block was built and the loop was closed, with its cause and the fix. Figures are from schematic simulation.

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
