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

Receiver time-out at ss_cold
   In the first full sign-off run, sixteen receiver transients (four corners) shared eight cores, and the
   ss_cold receiver had not finished after its 60 minutes, while the other corners took 48 to 58 minutes.
   The receiver's transients now run at the default reltol of 1e-3, which cost 28 % less time at tt for
   the same figures, and the bench allows 90 minutes. A receiver run at ss_cold then took 26.5 minutes on
   four cores and met every receiver row there.

Open observations
-----------------

These were seen in block runs and are not failures of a limit row, but they bound the margins.

Branch output levels differ
   B's output sits at 0.21 V and A's at 0.125 V at tt (branches bench), because B carries 3.236 times A's
   current into about half its load. In the array bench alone, a level step of that size took HRR3 at tt
   from 54 to 40 dB, and raising B/A by 2.6 % recovered 50.6 dB, so most of it is a gain-ratio error that
   gr_trim absorbs at the cost of trim range. The receiver's untrimmed HRR3 of about 41 dB at tt shows it.

Branch A level at ss_cold
   Branch A's output falls to 0.081 V at ss_cold, under the plan's 0.1 V floor, because the constant-gm
   reference runs at 31 uA there. Holding 0.1 V would cost about 25 % more branch current.

cs_trim margin
   The CS-trim optimum (by the LNA's common mode at 200 MHz) lies exactly three codes from either end at
   ff_cold (code 4) and ss_hot (code 12).

Phase generator current and dead time
   The generator draws 4.8 mA at 1 GHz and 7.3 mA at 1.5 GHz at tt, against the plan's 3 mA, as each phase
   line carries 0.9 pF of switch gate. The dead time between phases is 19.6 ps at ff_cold, thin against an
   edge spread of 4 to 5 ps from mismatch.

Reset cuts a running phase short
   Both windows close as rst_n falls, but a phase edge already inside its driver can still rise up to about
   0.3 ns later, cut short. Overlap stays at one phase.
