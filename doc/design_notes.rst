Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from
schematic simulations of the block benches at the corner named.

LNA
---

Gain lost to output resistance
   With the CG and CS devices at L = 0.2 um their output resistances (1 kohm and 320 ohm) loaded the rppd
   loads and ate the gain. Both devices now use L = 0.3 um.

Common-mode floor at the LNA output
   The CG output (320 ohm) and the CS output (108 ohm) drive the same branch gates, so their common mode had
   a quadrature part of -27.7 dB that no cs_trim code removed. A 0.84 pF cap_cmim on out_n matches the two
   output time constants, and the cs_trim minimum is now sharp (-45 to -63 dB, branches bench).

CG out of saturation at the fast, hot, low-supply crossing
   The CG carried 1.3 mA through its 575 ohm load and was left with 0.2 V across it. It now has 40 fingers
   at 1.0 mA and keeps 0.6 V at tt.

cs_trim range missed ff_cold
   The optimum code fell below 0. The CS device's current density was lowered (720 um) and the LSB rescaled
   (21 + 8 units), which brings the optimum to code 4 at ff_cold and 12 at ss_hot, exactly three codes from
   either end.

Branch amplifiers
-----------------

B short of current when scaled by finger width
   Narrow-width effects left B 5 % short of 3.236 times A's current. B is now scaled by finger count
   (17 and 55 fingers of one width).

B/A ratio low with a literal half load
   Half of A's load resistance and equal replica density gave B/A = 1.547, because the pair's own output
   conductance and B's higher output level were left out. B's load conductance is 1.95 times A's, and its
   replica has 5 more units.

Branch output levels unequal
   B carries 3.236 times A's current into 1/1.95 of its load, so its outputs sat at 0.21 V against 0.125 V
   for A and C at tt, and A fell to 0.081 V at ss_cold. B's twenty switches then saw 85 mV less overdrive,
   turned on later and off sooner on each phase edge, and lost weight with temperature. Whole-circuit runs
   at ss_hot gave a worst-path HRR3 of 36.3 dB at gr_trim 16 and still rising at code 28, beyond the word.
   A and C now carry a level lift, 17 fingers copied from the pair at its gate bias, that feeds both
   outputs through equal rppd resistors. The three levels match within 1.5 mV at the four corners
   (branches bench, schematic: 0.214, 0.140, 0.210 and 0.211 V at tt, ss_cold, ss_hot and ff_cold), with
   B/A at 1.617 to 1.622 and A's gain within 0.05 dB of before. Untrimmed HRR3 at gr_trim 16 and cs_trim
   8, worst path, went from 42.1 to 58.2 dB at tt and from 36.3 to 59.5 dB at ss_hot (before: the first
   full sign-off run; after: transients of tones 1 and 3 at a 20 ps step ceiling, schematic).

Level lift noise
   A current source on each output of A and C, 11 fingers at the pair's gate bias, matched the levels but
   added 0.65 of the pair's drain noise straight to the differential output, and NF rose from 4.59 to
   5.03 dB (noise bench, tt). One lift device a branch, feeding both outputs through equal resistors,
   puts its noise into the common mode, and NF is 4.59 dB again.

B/A low after the level match
   With both pairs at one output level, B's extra replica units, which had made up for its lower
   source-drain voltage, raised A's current by 1 % when A took them too, and B/A fell to 1.607 to 1.612.
   The A and C replica has 96 units against B's 97 at code 16, and B/A is 1.617 to 1.622 at the corners.

Conditional devices in a cell
   A lift guarded by .if for A and C only was netlisted for every branch, because sign-off drops
   .if lines from cells, and ngspice stopped on a duplicate device. No cell uses conditionals, and B
   carries one lift finger, which raises its level by 2.5 mV.

Bias
----

Weak-inversion mirrors
   Unit mirrors of W = 1 um and L = 2 um at 0.65 uA ran in weak inversion, so the CS replica moved 20 % over
   supply against 12 % for the reference. The units are now W = 0.5 um and L = 8 um.

Phase generator
---------------

Phase drivers too weak
   Two inverters after the AND gate gave 58 to 75 ps edges at tt and about 100 ps at ss into the 0.9 pF of
   one phase line (eight 56 um connection switches, one 28 um zero-slot switch and wire). Each phase now
   has a four-stage tapered driver, last stage 72/180 um, skewed towards the rising edge.

Window gate too slow
   A nand4 window gate, with four NMOS in series, gave about 240 ps of dead time at tt. The enables moved
   into the clock splitter, and each window's own gate is a nand3.

Cross-coupled non-overlap core swallowed the phases
   A cross-coupled nand2 pair cost one loaded gate delay of dead time (65 ps at tt, 105 ps at ss_hot). At
   ss_hot and 1.5 GHz the windows shrank to about 195 ps and vanished in the AND gate and driver, so no phase
   came out. The dead time now comes from the nand3 stack alone, with no feedback.

Duty cycle bent by the clock gate
   Windows taken from the gated clock made even and odd slots differ by up to 56 ps at tt, because the
   gate's AND distorts the duty cycle. The windows now take the ungated clock, and only the rings use the
   gated one.

Ring outputs late for the window at ss_hot
   At ss_hot and 1.5 GHz the ring outputs arrived only 55 ps before the window opened. Ring A's clock lost
   a buffer and the window clock gained a buf_2 delay.

Clock-gate latch too slow for the low half-period
   The sg13g2_dllrq_1 gate-to-output delay is about 370 ps at ss_hot, longer than the 333 ps low half of a
   1.5 GHz clock, so the first gated pulse came late and ph1 was lost. Both latches now take the clock
   straight from the pin.

Even slots narrower than odd at ss_cold
   Even slots were 48 ps narrower than odd ones at ss_cold (201 ps minimum). A weaker pass gate (0.6/0.9 um)
   on the high side and a 1.6 um PMOS in the low-side inverter keep the slots within 6 ps of each other at
   every corner.

Operating point of the generator with the array at ss_cold
   The generator alone and the array alone each converge, but together at ss_cold the operating point
   failed, with gmin and source stepping. The phases bench starts from zero (uic) with a 1 ns supply ramp
   under reset.

Switch array
------------

Switch on-resistance too close to its bound
   At W = 50 um the connection switch had 48.3 ohm at ss_cold with its source at 0.3 V, where body effect
   and low overdrive add up. It is now 56 um wide, for 42 ohm (switch_ron bench).

Block benches
-------------

Phase edges off at a 20 ps step ceiling
   The edges bench at the phases bench's setting, gear with a 20 ps ceiling, put edges up to 2.2 ps off a
   run at a 2 ps ceiling and reltol 1e-4, and showed 28.5 ps of dead time at tt where that run gives
   32.0 ps, because each 45 ps edge got two or three points and the crossing is interpolated between them.
   The edges bench runs with a 10 ps ceiling, which keeps every edge within 0.7 ps (tt and ss_cold).

First settled pulses not yet steady
   The first pulses of the settled sequence were up to 0.5 ps off the steady edges (ss_cold). The
   measured LO period starts two pulses into the settled run.

Branch level in the edges bench
   Holding the branch buses at 0.15 V instead of the corner's own level moved edges by up to 0.56 ps,
   through the switches' gate capacitance. The bench takes both branch levels from an operating point of
   the front end at its corner.

Complex columns and short echoes
   wrdata writes a complex vector as two columns under one name, which the table reader merged, and
   echo prints six digits. The front-end bench writes real and imaginary parts as separate vectors, and
   the connections bench prints with print, which gives ten digits.

Model
-----

Trim search too slow
   The first model stepped two LO periods for each of the 56 code and tone solutions and took 30 s for
   the search (60 s at half the step). The network is linear, so each tone is now solved once for a
   unit source on each branch side, and every code combines those six responses. The search takes 14 s
   with the same figures.

Icarus limits
   Icarus 13 has no associative arrays, no array arguments to tasks or functions and no wall clock. The
   parameter names go into a hashed table, the work arrays live in the module, and the run time is read
   from /proc/uptime. The ten-term sums are written out, because an inner loop ran about five times slower.

Whole circuit
-------------

Operating point at ss_cold
   In reset every switch is open, and the ten path capacitors hold their level by leakage alone. At ss_cold
   the receiver's operating point failed in both gmin and source stepping, and a 1 Gohm resistor on each
   IF pin did not help. A .nodeset of 0.13 V on the IF pins, near the branch output level, lets it converge
   (operating-point runs at all four corners).

Transient run time
   One 120 ns whole-circuit transient took 24.5 minutes on one thread at tt, with four running side by side
   (30,000 time points, about 48 ms a point). The phase generator holds about four fifths of the 800 MOS devices, and the
   phase and clock edges set the step. A 20 ps step ceiling in place of 5 ps gave fewer points (26,000)
   but slower ones, 25.6 minutes, and the default reltol of 1e-3 took 17.6 minutes. All three gave the
   same conversion gain and HRR3 within 0.03 dB.

Step ceiling at reltol 1e-3
   At reltol 1e-4 a 20 ps step ceiling had been slower than ngspice's own 5 ps. At reltol 1e-3 it is not.
   Side by side at tt, tones 1 and 3 took 16.9 minutes at 5 ps (25,445 points), 11.9 at 10 ps and 10.2
   at 20 ps (10,450 points), with six transients sharing the machine with other work. The conversion
   gain of every path moved by at most 0.015 dB and HRR3 by at most 0.13 dB between 5 and 20 ps, so the
   whole-circuit transients now run with a 20 ps ceiling.

Receiver time-out at ss_cold
   In the first full sign-off run, sixteen receiver transients (four corners) shared eight cores, and the
   ss_cold receiver had not finished after its 60 minutes, while the other corners took 48 to 58 minutes.
   The receiver's transients now run at the default reltol of 1e-3, which cost 28 % less time at tt for
   the same figures, and the bench allows 90 minutes. A receiver run at ss_cold then took 26.5 minutes on
   four cores and met every receiver row there.

Open observations
-----------------

These were seen in block runs and are not failures of a limit row, but they bound the margins.

cs_trim margin
   The CS-trim optimum (by the LNA's common mode at 200 MHz) lies exactly three codes from either end at
   ff_cold (code 4) and ss_hot (code 12).

Gain-ratio error in quadrature
   In the model with realistic source resistances and ideal edges, B's shared output node leaves about
   0.58 % of B/A error in quadrature and 0.07 % in phase. gr_trim moves only the in-phase part, so the
   pick stays at code 16 and HRR3 is 53.5 dB before and after trim (model test with the realistic
   parameter set).

Phase generator current and dead time
   The generator draws 4.8 mA at 1 GHz and 7.3 mA at 1.5 GHz at tt, against the plan's 3 mA, as each phase
   line carries 0.9 pF of switch gate. The dead time between phases is 19.6 ps at ff_cold, thin against an
   edge spread of 4 to 5 ps from mismatch.

Reset cuts a running phase short
   Both windows close as rst_n falls, but a phase edge already inside its driver can still rise up to about
   0.3 ns later, cut short. Overlap stays at one phase.
