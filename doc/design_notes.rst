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

Phase checks read inside the time step
   The RTL bench in Icarus counted 2680 failures on the unchanged RTL (2632 of a phase in the wrong half
   of the clock, 24 during reset and 24 unknown) when it checked the phases on the clock, reset or phase
   event itself, because the check ran before the windows had followed the clock edge of the same time
   step. Every stimulus edge of the bench falls on a whole picosecond, and each check now samples half a
   picosecond after its event, which gives 0 failures.

Phase generator flow
--------------------

``make flow`` takes rtl/phase_generator.sv through the kit's OpenROAD flow for ihp-sg13g2 into build/flow at
a 0.667 ns clock with the slow and fast Liberty corners and 5 % early and late derates, and then times the
routed layout at each corner alone, with the flow's extraction scaled by 1.11 at slow and 0.89 at fast. The
synchroniser, both latches and both rings are timed as usual, and the enable is timed at the latch of the
ring clock gate. Each phase port is its own reference pin, so the ring bit must settle before the
phase's rising edge and hold until after its falling edge, which is the ring bit's check against its window.
Three things are not timed. The clock edge that forms a phase is the reference and not data. The enable and
start latches rise once after reset, and a late rise only shortens the first odd or even phase, so their
paths through the windows are false. Reset is asynchronous and only bounded to two clock periods, with no
hold check. Non-overlap and dead time are judged on the transistor netlist by the phases bench, not by the
flow. One run took 100 s of wall time on two cores, and 1.9 minutes inside ``signoff sim``.
doc/phase_generator_routed.png is drawn from the routed layout by ``make flow_image``.

Clock tree balanced against the windows
   The stock tree builder treated every gated net of the clock as a tree of its own and balanced them with
   delay chains and dummy loads, 41 tree cells for 12 registers. The ring clock then came up to 0.9 ns
   after the windows at the slow corner, and the flow's final image step hung on a dummy load without an
   output net. The tree is now built without dummy loads or insertion delay, which leaves 15 tree cells.

Phase gates without a check
   OpenSTA infers a clock-gating check only where the gated clock reaches a register, so the ten phase
   gates, which drive ports, got none, and the ring-to-window paths were unconstrained. The phase ports now
   carry zero output delays referenced to themselves. Reset gates the windows ahead of these reference
   pins, and the flow's metric reports then never end, so they are skipped.

Power grid on a small core
   A core sized by utilization came out 53 um wide for a netlist one latch smaller, too narrow for the
   stock TopMetal2 straps (PDN-0185). The die is fixed at 96 um square.

Clock-gate enable late at the slow corner
   The enable reached the ring clock gate 74 ps late at the slow corner. Synthesis folded the latch's reset
   into its gate (a nand2 of clk and rst_n) and into its D (an and2 with enable_sync) and mapped it to
   sg13g2_dlhq_1, so the synchroniser's flop, the and2 and the latch's D to Q took longer than the AND's
   clock allowed. Without the reset the latch lost the and2 (-0.036 ns), and as sg13g2_dllrq_1 on the bare
   clock its gate-to-output delay of 389 ps alone exceeded the 333 ps low half period (-0.075 ns). In
   synthesis the rings now take their clock from the kit's integrated clock gate (sg13g2_lgcp_1), whose
   enable has 0.14 ns of slack at the slow corner.

Ring bits late for their windows at the slow corner
   Behind the integrated clock gate, ring A's bits reached the low window too late at the slow corner (setup
   slack -0.066 ns at ph[0] and -0.03 ns at the other even phases, hold slack 0.062 ns at fast). The ring
   clock passes the clock gate and its own tree, while the windows took the clock straight from the input
   tree. Each window now takes the clock through two sg13g2_inv_1 of its own, which delay it by 87 ps at
   the slow corner and 37 ps at the fast one, as the buf_2 ahead of the window clock does in the transistor
   netlist. The routed layout has 78 cells.

   The attempts are listed below. The setup figure is the flow's worst. With the windows delayed it is set
   by the start latch, which borrows 0.144 ns of its 0.181 ns allowance, so the worst phase port is given
   as well. A single buffer kept with dont_touch stopped clock tree synthesis (ODB-0370), which rewires the
   buffer's input, so that run gave no figures. One pair of inverters for both windows got a two-buffer
   tree on the net between them, because that net had two loads. Windows taken from the gated clock lagged
   by the clock gate and a further tree and missed hold at both corners (-0.043 ns at slow), and they bend
   the duty cycle as well (Duty cycle bent by the clock gate, under Phase generator). With ring A's stage
   0 held inverted, synthesis folded the inversion into a nor2 phase gate, but repair put a buffer after
   that stage and the slack did not move, so the ring is written as before.

   ========================================== ================ ====================== ===============
   Window clock                               Setup, slow (ns) Worst phase, slow (ns) Hold, fast (ns)
   ========================================== ================ ====================== ===============
   input clock, no delay                      -0.066           -0.066                 0.062
   one sg13g2_buf_2 kept with dont_touch      none             none                   none
   one sg13g2_inv_1 and sg13g2_inv_2 for both 0.000            0.146                  0.011
   gated clock                                0.000            0.217                  -0.019
   two sg13g2_inv_1 for each window           0.000            0.051                  0.090
   as above, ring A's stage 0 held inverted   0.000            0.051                  0.091
   ========================================== ================ ====================== ===============

Switch array
------------

Switch on-resistance too close to its bound
   At W = 50 um the connection switch had 48.3 ohm at ss_cold with its source at 0.3 V, where body effect
   and low overdrive add up. It is now 56 um wide, for 42 ohm (switch_ron bench).

Switch array layout
-------------------

The drawn core (``make layout``) is 619 x 218.5 um. The twenty capacitors stand in two rows of ten, and the
two capacitors of each if node sit mirrored about the centre of the array. A node's eight connection
switches and its half of the zero slot sit under its top capacitor, and its bottom capacitor reaches the
node over a Metal4 crossing and a Metal3 track under the top row. The branch buses and the phase lines run
the length of the array between the rows and enter from the left. Figures in this section come from Magic's
extraction (capacitance only). With the array bench at tt (tones at f_LO + IF and 3 f_LO + IF), the
extracted array gives an HRR3 of 58.3 to 66.8 dB over the five paths and the schematic without wire loads
53.8 to 54.2 dB. One run took 21 minutes on the extraction, whose 850 switch fingers Magic keeps apart, and
2 minutes on the schematic.

Via arrays too dense
   Stacks of Via1 to Via4 with more than three rows and columns broke V1.b1 to V4.b1, which ask for 0.29 um
   between the vias of such an array against 0.22 um elsewhere. Every stacked array is spaced at 0.29 um.

Join track short of its crossing
   On the mirrored if_n groups the crossing's x range came back reversed, the Metal3 track stopped at the
   far edge of the crossing, and its Via3s sat on the track's corner (V3.c1). The range is sorted before
   the track is drawn.

Gate tap at the end of a phase line
   The last gate tap of the array sat 0.1 um from the end of its TopMetal1 phase line (TV1.d). The phase
   lines now run to the edge of the array.

Ideal capacitors in the drawn schematic
   LVS refused the schematic's estimated wire loads as ideal elements. They are deleted, because the drawn
   wiring is now extracted.

Branch buses coupled to each other
   In the first cut the six buses lay side by side on TopMetal2, 2 um apart. Extraction gave 41 to 47 fF
   between neighbours, a_n to b_p and c_p to b_n among them, and loads of 196 to 220 fF on a against 239
   to 243 fF on c. Behind 100 ohm at 3 f_LO (600 MHz), 43 fF passes about 1.6 % of the neighbour's signal,
   enough to upset the harmonic weights. Every bus line now lies between ground shields, b is two lines, and
   the lines are ordered a_p, c_p, b_p, b_n, b_p, b_n, c_n, a_n from the switches. The two lines of a and of
   c then carry 566 and 571 fF together and b carries 1140 fF, twice as much. The largest coupling between
   two branches is 25 fF (c_n to b_n), where the drain taps of the lower buses pass under the upper lines.

Whole-circuit transient slow on the extracted array
   Magic keeps each switch's fingers apart (850 devices for 90) and finds a floating strip of poly in every
   rppd, which the extraction ties to ground through 1e15 ohm. With the fingers merged back but the ninety
   floating nets kept, one receiver transient at tt (tone 1, beside other runs on the machine) took 984 s against
   568 s on the schematic, for nearly the same number of time points (10,833 and 10,447). Dropping the
   floating nets and moving their capacitance to ground at the nets they face brought it to 623 s, with
   every path's conversion gain within 0.0002 dB of the run with them. Lumping couplings under 1 or 5 fF as
   well saved only 20 s more, so every other coupling stays. ``make extracted`` writes this netlist for the
   whole-circuit benches, and the core's own sign-off keeps Magic's netlist. The receiver bench had first
   refused the merged netlist, because its check of the simulated circuit counts the 1e15 ohm ties as ideal
   resistors inside a block, and without the floating nets no tie is left.

gr_trim pick off by one code on the extracted array
   This one is not fixed. On the extracted array at tt the transistors give residues of -45.23, -51.09 and
   -52.97 dB at gr_trim 15, 16 and 17, and the model picks 16 (-44.55, -47.89 and -46.87 dB), so code 17
   is a lower neighbour and trim_ratio fails (sign-off run on a clean clone of c58b645). On the schematic
   array the pick held, with code 17 only 0.03 dB above it, so the transistors' optimum lay near 16.5 codes
   and has moved up by a fraction of a code. The front-end bench loads each branch with copies of the
   switches alone, so the model sees neither the drawn bus loads (about 280 fF a line on a and c, 570 fF on
   b) nor the couplings from ph4 to ph9 onto b (about 21 fF each). Loading the front-end bench with the
   extracted array's own branch nets is the next step.

   Later runs showed the bus loads were not the cause. With the extracted capacitance in the model's
   network the model's vertex moved by only 0.01 code (Model switch network on the extracted array). The
   pick now holds because the wider gr_trim step (0.72 % of B/A) shrinks the same small bias to 0.10 to
   0.19 of a code at tt, ss_hot and ff_cold, and trim_ratio is met in CI.

LNA layout
----------

The drawn LNA (``make layout``, layout/lna.py) is 382.0 x 94.0 um (35,908 um2). The CG device is drawn as
four pieces of 10 fingers and the CS device as eight pieces of 36 fingers, in one row in the order S G S S G
S S G S S G S. The order reads the same from both ends and every piece is centred on the row's axis, so the
centroids of the two devices coincide and a gradient in either direction moves both alike. The six CS
coupling capacitors lie in a row under the devices and the two CG gate capacitors stand at the ends of the
row. rf_in is a TopMetal2 comb. A bus over the CG sources joins one tooth down each coupling capacitor's top
plate, one tooth over the sink resistor, and a bar along the bottom edge that carries the pin. out_p and
out_n are two equal Metal4 lines along the row above the devices, each with an equal Metal5 riser to the top
edge. The loads and the vdd rail sit above the lines, and the balance capacitor sits above the right gate
capacitor and shares its vss plate. A substrate tie runs the length of the row between the devices and the
output lines.

Magic's extraction (capacitance only) gives 655 fF of wiring. The largest loads are cs_gate with 283 fF
(210 fF of it to vss), out_n with 185 fF, rf_in with 133 fF, cg_bias with 93 fF and out_p with 82 fF. out_n
carries more than out_p, as the CS device is three times as wide as the CG device (720 against 240 um).

The analog configuration runs the LNA from Magic's netlist, finger by finger, in the front end's test
circuit (bias block and branch amplifiers A, B and C from their schematics, gr_trim 16, cs_trim 8), with a
50 ohm port through the 1 nF board capacitor. ``signoff run signoff/lna.toml -j 2`` on revision e86cef4
ended SIGNOFF PASS in 35 s of wall time, with no DRC violation, an LVS match of 15 devices and 7 ports,
and the layout fault caught by LVS. s11_lna (worst from 100 to 300 MHz, at most -9 dB) read -14.62 dB at
tt, -14.23 dB at ss_cold, -13.25 dB at ss_hot and -15.06 dB at ff_cold.

For the models configuration, ``make extracted`` writes build/merged/lna.spice. There the 288 CS fingers and
the 40 CG fingers are merged back into the schematic's two devices (328 MOS devices become 2), the four
floating rppd strips are dropped, and every device takes its schematic name. With that netlist the lna bench
gives about 1.7 dB better S11 than Magic's netlist in the same deck (-16.29 against -14.57 dB at tt, before
the balance capacitor below was resized). The difference comes from simulating the fingers one by one,
because the merged netlist gives the same figure with the floating strips kept and with them dropped.

TopMetal2 plane too wide
   The first rf_in was one TopMetal2 plane, 278 x 54 um, which broke Slt.c.TM2 (30 um at most without a
   slit). It is now the comb described above. No part of the comb is wider than 21.2 um.

Substrate tie vias under the end stacks
   The Via1 row of the substrate tie ran under the Metal1 to Metal5 stacks that join it to the gate capacitor
   plates, and the two via arrays overlapped (V1.b). The tie's vias now stop 5.5 um from each end.

Load resistor tap on a drain tap
   The first place of the CS load put its Via3 array on out_n where a CS drain tap already had one, and the
   overlapping vias broke V3.a. The load now sits between two drain taps.

Gate line too narrow for TopMetal1
   cg_bias climbs to the gate capacitors' top plates on TopMetal1, and a 1.5 um line broke TM1.a (1.64 um).
   The line is 2 um wide.

Branch amplifiers and bias block as cells without layout
   With amp and bias listed as cells with no layout in the LNA's configuration, the spec check judged
   s11_lna as met on the schematic and failed it. They are the bench's source and load, not part of the
   drawn block, so the lna_alone deck includes their schematics and the configuration lists only the LNA.
   The figures did not change.

Device probes lost in the extraction
   Magic names devices X0 to X340, and the noise bench's onoise_n.xlna.xrcg.nr1 and the branches bench's
   @n.xlna.xcs.nsg13_lv_nmos[ids] found nothing on the extracted LNA. Each merged device now takes the name
   of the schematic instance on the same model and nets (merge_fingers.py with the schematic as third
   argument). Devices that only their order tells apart, such as the six coupling capacitors, take their
   names in order.

Output balance with the drawn wiring
   The 0.84 pF balance capacitor on out_n was sized against the estimated wire loads (15 fF on out_p,
   40 fF on out_n). The drawn LNA puts 82 fF on out_p behind 320 ohm and 185 fF on out_n behind 108 ohm,
   and at tt and cs_trim 8 the LNA's output common mode rose from -47.2 dB of the differential output on
   the schematic to -41.9 dB on the merged extraction (branches bench). A sweep of the capacitor's length
   on the merged extraction at tt, with cs_trim 7, 8 and 9 (the branches bench's deck rerun by hand), put
   the deepest common mode at 33 to 34 um: -41.9 dB at 28 um, -53.7 dB at 32 um, -63.5 dB at 33 um,
   -59.4 dB at 34 um and -47.9 dB at 36 um, all at code 8. The capacitor is now 20 x 33.5 um (about 1.0 pF),
   which makes the LNA 382.0 x 94.0 um, and the branches bench on the new merged extraction gives -66.1 dB
   at tt and code 8 (-47.1 dB on the schematic without wire loads), with an LNA gain of 18.05 dB. At the
   other corners code 8 is not the pick, and the common mode there is set by the in-phase imbalance that
   cs_trim takes out (-41.3, -31.9 and -32.9 dB at code 8 at ss_cold, ss_hot and ff_cold).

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

Edges run too short for a late mismatch sample
   In the first full sign-off run with the mismatch bench, 2 of the 40 samples at ss_cold left reset one
   clock cycle later than the others (ph1 at 4.85 ns against 3.86 ns), and the 10 ns edges run ended with
   10 of the 12 pulses that the measurement needs, so those samples gave no value and the row failed. The
   edges run now stops at 12 ns.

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

Trim words
----------

gr_trim word too narrow for B/A mismatch
   Forty fixed-seed samples of the front-end bench at ss_cold
   (``signoff sim signoff/isehr10.toml front_end --corner ss_cold --samples 40 -j 2``, schematic, the
   circuit of revision 400c13d with the per-side figures added to the bench) gave a B/A spread of 2.27 % (one sigma) at gr_trim 16, 5.3 codes of the 0.43 % step. The word held 6.7 % either
   side, under 3 sigma. The spread was split by comparing B/A on each output side alone. The part that
   moves both sides alike was 1.82 %, and the part that differs between the sides 1.35 %. The LNA is
   common to both branches and drops out of B/A, so the part common to both sides comes from the bias, and each branch's gate bias came from one 3.3 x 0.13 um pmos finger (xpac for A
   and C, xpb for B), the smallest device on the signal's gain path. The side-by-side part comes from the
   pairs at minimum length, the loads and the coupling capacitors; the output resistance of B over A moves
   only 0.5 % a side, so the loads are a small share and the pairs carry most of it. Both gate devices now
   have three fingers at the same current density (288 units for A and C, 291 at code 16 for B), and B's
   code is five units (1.7 % of its current). The same forty seeds on revision ccd0601 give 1.87 % (common
   part 1.29 %, side part 1.35 %), and the step is 0.72 % (0.59 to 0.88 %, tt). The word now reaches -12.6 % and +9.6 %
   about code 16, 6.7 and 5.1 sigma of the new spread and 3.7 sigma upward of the 2.6 % that another seed
   would give by the same scaling. Half an LSB leaves an HRR3 floor near 56 dB.

cs_trim optimum too close to the ends
   Over the corners and crossings the cs_trim optimum spanned codes 1 to 12, more than a 16-code word holds
   with three codes spare at each end. The CS gate now takes 32 fixed units and three units a code into six
   fingers of the CS device (48 times fewer), so a code moves the mirror's reference 5.4 % instead of
   3.4 %, and code 8 gives what code 7 gave before. The model's search (``signoff sim signoff/isehr10.toml
   trim --corner CORNER`` and ``signoff sim crossings/isehr10.toml trim --corner CROSSING``, revision 401af23
   on the matched array's extraction with the sixteen-node model) picks these codes, so every corner and
   crossing keeps at least four codes from either end of the CS word. Revision ccd0601, on the landed
   array with the earlier model, picked the same codes.

   ============== ======= ======= ========= =========
   Corner         gr_code cs_code gr_margin cs_margin
   ============== ======= ======= ========= =========
   tt             16      8       15        7
   ss_cold        16      9       15        6
   ss_hot         16      11      15        4
   ff_cold        16      6       15        6
   ss_cold_high   16      6       15        6
   ff_hot_low     17      11      14        4
   ss_bcs         15      10      15        5
   ff_wcs         16      4       15        4
   ============== ======= ======= ========= =========

LO off the 10 MHz grid
   The front-end bench swept in 10 MHz steps from f_LO, so the trim refused any f_LO that was no multiple
   of 10 MHz. The four tones n f_LO + f_IF of odd n lie 2 f_LO apart, so one four-point sweep from
   f_LO + f_IF to 7 f_LO + f_IF now lands on each tone exactly, and the figures once read at f_LO are read
   at f_LO + f_IF. ``make trim CORNER=tt FLO=169.4e6`` (revision 401af23) picked gr_trim 16 and cs_trim 8,
   15 and 7 codes from the ends, with a model conversion gain of 14.49 dB and HRR3, HRR5 and HRR7 of 50.5,
   60.7 and 66.1 dB after trim.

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

Solver
   ngspice ran every deck on its default sparse solver. With KLU (``.options klu``) one whole-circuit
   transient at tt (trim_cs deck at code 8, cut to 30 ns) took 68 s against 87 s, the two side by side on
   an otherwise idle machine, and cut to 12 ns 28 s against 40 s, with the same 1136 time points and the
   supply current within 2.5 nA of 41 mA. trim_cs at tt read -66.72 dB at code 8 against -66.74 dB on the
   sparse solver. The whole-circuit decks (receiver, trim checks, linearity, compression and the array
   alone), the edges bench, the phases deck and the clocked power-down deck now run on KLU. The phases
   deck at tt took 206 s on KLU and 183 s on the sparse solver, but under different loads, so its gain
   was not measured. ngspice refuses a noise analysis under KLU ("Noise simulation is not (yet)
   supported"), so the noise deck and every other small deck keep the sparse solver.

Sign-off threads
   Eight copies of the 12 ns deck side by side took 26.8 s each against 25.5 s alone, and 24 copies took
   93 s in all against 80 s for three rounds of eight, so the machine's eight cores scale and three runs a
   core cost about 16 % more. The sign-off run of revision e86403d took 99.5 minutes, 79.4 of them for
   the rows of isehr10 and 15.6 for its faults, although the runs of the rows add up to some 330 minutes of
   one core (design runs above and in Power-down: four receiver corners of four transients of about 9
   minutes, seven trim-check and two linearity transients, forty mismatch samples of about 1.5 minutes,
   eight phases runs of about 3 minutes). Sign-off dispatches the runs in the order of the rows, as many
   at a time as its -j, and each whole-circuit command counts as one although it starts up to five
   ngspice processes. With -j 8 the forty mismatch samples stand before the linearity run in that order,
   and the linearity run started some 22 minutes into the run on 1e1c1eb. Each planted fault gets -j / 4
   threads, and the phases fault ran its eight runs two at a time. ``make test`` now passes twice the
   cores, runs the unit tests beside the sign-off runs, and the whole-circuit benches allow 90 minutes
   a run.
   With these changes and KLU the run on ca96d31 took 48.5 minutes: 38.8 for the rows of isehr10, whose
   receiver runs took 21.5 to 27.4 minutes, 5.9 for its faults and 3.4 for the switch array. The
   linearity run still started 22 minutes in, behind the forty mismatch samples, and ended the rows at
   38.7 minutes, 11 minutes after the last receiver run.

Phase edges in the whole circuit
   The edges bench gives the edges of the whole circuit. A receiver transient at ss_cold (tone at
   3 f_LO + IF, gr_trim 16, cs_trim 9, the netlists and parameter files of receiver run rx2_ss_cold) was
   run to 40 ns with the ten phase lines saved, once at the edges bench's 10 ps step ceiling and once at
   the receiver bench's 20 ps, and the twenty half-supply crossings of each of the six LO periods from
   9.5 to 39.5 ns were read with the edges bench's own code. At 10 ps every edge lies within 0.11 ps of
   the edges bench's, and the six periods agree within 0.07 ps. At 20 ps the edges move by -1.1 to
   +1.9 ps and change by 0.2 to 0.8 ps from one LO period to the next.

   ====== ============ ================== ================== =============
   Edge   Edges bench  Whole circuit,     Whole circuit,     20 ps less
          (ps)         10 ps ceiling (ps) 20 ps ceiling (ps) 10 ps (ps)
   ====== ============ ================== ================== =============
   rise0  35.59        35.64              34.73              -0.91
   rise1  31.33        31.38              31.21              -0.17
   rise2  35.64        35.68              34.76              -0.92
   rise3  32.34        32.39              31.91              -0.48
   rise4  35.19        35.25              34.36              -0.89
   rise5  31.93        31.99              31.94              -0.04
   rise6  35.98        36.01              35.30              -0.71
   rise7  31.42        31.53              31.15              -0.39
   rise8  35.17        35.22              34.09              -1.14
   rise9  32.04        32.10              31.81              -0.29
   fall0  -32.98       -33.04             -31.37             1.67
   fall1  -32.94       -33.00             -33.57             -0.57
   fall2  -34.19       -34.25             -32.48             1.77
   fall3  -33.23       -33.27             -33.68             -0.41
   fall4  -34.72       -34.73             -32.86             1.87
   fall5  -33.46       -33.49             -34.21             -0.72
   fall6  -33.91       -33.96             -32.30             1.66
   fall7  -34.01       -34.08             -34.70             -0.62
   fall8  -34.03       -34.12             -32.20             1.92
   fall9  -33.16       -33.25             -33.87             -0.62
   ====== ============ ================== ================== =============

   Each figure is the edge's offset from its place on the ideal grid (rise k at k slots, fall k at k + 1),
   after the common offset, and the whole-circuit figures are the mean of the six periods. The even
   phases fall up to 1.9 ps late at 20 ps, so their pulses are 2.6 to 3.1 ps wider than at 10 ps.

HRR of single paths against the step ceiling
   Since the edges move with the receiver's step ceiling, the transistor figures of single paths move
   with it too. The tones at f_LO + IF, 3 f_LO + IF and 5 f_LO + IF of rx2_ss_cold were rerun over the
   whole 120 ns at a 10 ps ceiling, with nothing else changed. The model's figures are those of rx2_ss_cold
   at the same codes, on the edges bench's edges. The 5 ps line reran the 3 f_LO + IF tone alone and takes
   its main tone from the 10 ps run.

   ============================ ================================== ==================================
   ss_cold, per path (dB)       HRR3, paths 0 to 4                 HRR5, paths 0 to 4
   ============================ ================================== ==================================
   transistors, 20 ps ceiling   69.66 70.68 62.52 67.14 63.72      65.72 63.68 65.50 71.94 66.30
   transistors, 10 ps ceiling   66.92 70.55 61.25 65.66 61.22      66.50 64.95 69.93 70.16 65.20
   transistors, 5 ps ceiling    66.98 72.85 60.94 64.92 61.74      not run
   model, edges bench           69.61 69.31 61.17 65.16 59.51      64.71 66.31 67.56 64.82 68.74
   model, whole-circuit edges
   at 20 ps                     66.84 73.34 61.88 63.63 60.27      64.45 66.88 67.20 65.37 68.66
   model, whole-circuit edges
   at 10 ps                     69.66 68.94 61.22 65.29 59.37      64.91 66.30 67.87 64.99 68.65
   ============================ ================================== ==================================

   Against the transistors at 10 ps, the model's worst-path HRR3 is 1.71 dB low (59.51 against 61.22 dB,
   path 4 in both), its worst-path HRR5 0.24 dB low (64.71 against 64.95 dB) and its worst-path HRR7
   0.47 dB low (58.04 against 58.51 dB, where the 10 ps run reads 58.51, 60.32, 58.51, 58.53 and 58.79 dB
   on paths 0 to 4). Against the 20 ps run the same model figures were 3.01, 1.04 and 0.42 dB off. Feeding the model the whole-circuit edges of the 20 ps run
   did not make it match that run, because those edges differ from period to period and one period's set
   moves single paths by up to 5 dB against the mean's. The path-to-path error that remains against the
   10 ps run (2.7 dB on path 0, 1.7 dB on path 4, 1.4 dB in HRR5 on path 1) is not in the edges, since the
   model gives the same figures on the edges bench's edges and on the whole circuit's.

   Between the 10 ps and the 5 ps ceiling the worst-path HRR3 moves from 61.22 dB (path 4) to 60.94 dB
   (path 2), and single paths move by up to 0.7 dB, or 2.3 dB on path 1, whose residue is the smallest. At
   20 ps path 2's HRR5 is 4.4 dB off its 10 ps figure. Figures of single paths near 60 to 70 dB must
   therefore come from runs at 10 ps or below, and the worst path's HRR3 at 10 ps is within 0.3 dB of that at 5 ps.

   At tt the edges bench also gives the whole circuit's edges. A 40 ns receiver transient of rx2_tt at
   the 10 ps ceiling put every edge within 0.19 ps of the edges bench's (six periods, within 0.06 ps of
   each other). The tones at f_LO + IF and 3 f_LO + IF of rx2_tt rerun at 10 ps gave HRR3 of 64.77, 58.31,
   62.29, 60.87 and 65.39 dB, against 64.22, 58.58, 61.67, 60.54 and 66.19 dB at 20 ps, so the ceiling
   moves tt by at most 0.8 dB. The model reads 60.33, 59.76, 65.10, 61.52 and 59.66 dB on the edges
   bench's edges and 60.87, 59.90, 63.98, 61.54 and 59.89 dB on the whole circuit's, so path 4 is 5.5 dB
   low and path 0 4 dB low at tt with either set. That error is in the model or in its other parameters,
   and not in the edges.

   The receiver bench now runs its four transients at a 10 ps ceiling, and the trim, linearity and
   compression benches, which compare codes or levels at one ceiling, stay at 20 ps. At ss_cold the 10 ps
   transients took about 14 minutes each, three and four side by side with other runs, against 13.3 to
   14.0 minutes for the receiver's at 20 ps in a run with a similar load. At 5 ps (tone 3 alone) the
   worst-path HRR3 moves from 61.25 to 60.94 dB, so 10 ps is not fully converged for single paths, but the
   model's worst path stays within 1.7 dB of either.

Transient on the drawn LNA
   Before any row moved, one receiver run at tt on the merged extraction of the drawn LNA (``signoff sim
   signoff/isehr10.toml receiver --corner tt``, the circuit of revision e86cef4 with the first 0.84 pF
   balance capacitor) ran its four transients in 9.3 to 9.7 minutes, side by side with one transient of the
   schematic LNA with its estimated wire loads (the same tone 1 deck on the earlier netlist), which took
   9.6 minutes. Both netlists hold 794 MOS devices, and the LNA's 28 extracted capacitances cost no time
   that these runs show. That run read a conversion gain of 14.31 dB, HRR3, HRR5 and HRR7 of 58.6, 63.7 and
   59.3 dB and 31.17 mW at the codes 16 and 8, against 14.21 dB, 58.7, 63.8, 59.2 dB and 31.17 mW on the
   schematic LNA in a run of the same code.

IF phasor at any LO
   The IF phasor was a 10 MHz DFT over 20 to 120 ns, which holds whole LO periods only where the LO
   period divides 100 ns. At an LO off that grid the ripple at k f_LO and k f_LO +- f_IF (tens of mV)
   leaks into the 10 MHz bin. The phasor is now a least-squares fit over the same window of a constant
   and of every line the IF pins carry: f_IF, and k f_LO and k f_LO +- f_IF for k = 1 to 11, with every
   sample's squared error weighted by the time it spans. Where every line holds whole periods in the
   window the fit equals the DFT. The window still holds a whole IF period, because over half a period
   the ripple does not average out. The LO comes from the run's flo (SIGNOFF_FLO), so the receiver,
   trim_ratio, trim_cs and array benches use the fit without a change.

   On the four waveforms of a receiver run at tt and 200 MHz (build/work/model/rx_tt, LNA from its
   schematic) the fit and the DFT agree within 1e-5 dB in conversion gain and 0.002 dB in HRR3, HRR5
   and HRR7. A fit that holds the harmonics up to k = 21 moves HRR3 of the run at 169.4 MHz below by at
   most 0.05 dB.

Fit on a busy machine
   The first version of the fit solved its normal equations with numpy's general solver, and a 127 by
   127 system took 0.7 s while the eight cores ran ngspice, because the threaded BLAS under LAPACK spins
   on cores that are taken. The Gram matrix is now formed by einsum and solved through its Cholesky
   factor by plain substitution, which takes milliseconds. The linearity bench's fit of two 260 ns
   tables takes about a second.

Receiver at an LO off the 10 MHz grid
   Command ``signoff sim signoff/isehr10.toml receiver --corner tt --at flo=169.4e6 --out
   build/work/linearity/rx169``, switch array extracted, LNA and the other blocks from their schematics,
   at gr_trim 16 and cs_trim 8 from the model's search (15 and 7 codes from the ends). The four
   transients took 10.0 to 10.4 minutes and the bench 12.1 minutes. The same waveforms read by the old
   DFT are given beside it.

   ========= ================= ================= ================= =================
   Path      CG (dB)           HRR3 (dB)         HRR5 (dB)         HRR7 (dB)
             fit / DFT         fit / DFT         fit / DFT         fit / DFT
   ========= ================= ================= ================= =================
   0         14.33 / 14.33     58.58 / 61.27     62.77 / 61.12     58.68 / 58.80
   1         14.33 / 14.32     57.11 / 53.90     62.54 / 63.08     59.23 / 60.07
   2         14.34 / 14.34     58.39 / 58.73     62.72 / 65.18     58.12 / 57.49
   3         14.32 / 14.32     57.76 / 56.88     61.75 / 62.48     59.48 / 59.27
   4         14.34 / 14.34     60.11 / 61.58     61.70 / 60.35     58.13 / 58.09
   worst     14.32             57.11             61.70             58.12
   ========= ================= ================= ================= =================

   The model's figures at the same codes are 14.49 dB conversion gain, and 50.5, 60.7 and 66.1 dB HRR3,
   HRR5 and HRR7 (model_cg_error_db 0.17 dB), and the supply power is 30.3 mW. The DFT spread HRR3 over
   53.9 to 61.6 dB on the five paths, the fit over 57.1 to 60.1 dB. Every receiver row is met at this LO.

Power-down
----------

pd high turns the reference off (vbn to vss, vbp to vdd), holds the start-up branch off, puts every bias
gate at its off rail, holds both rings in reset with every phase low, gates the clock at its first stage and
pulls the ten IF pins to vss through if_hold. rf_in keeps its DC path through the LNA's 270 ohm sink and sits
at 0 V. Unless a run is named, the figures below come from design runs with ``signoff sim`` on the working
tree, with the LNA and switch array from their merged extractions and every other block from its schematic.

Long mirror copies leak more than short devices
   The kit's lv NMOS has a reverse short-channel effect. At ff, 1.32 V and 85 C a 10 um device held off with
   its drain at the supply leaks 37 nA at l = 0.13 um, 200 nA at 0.3 um, 228 nA at 1 um and 57 nA at 8 um, so
   the bias block's long mirror copies leaked 2.09 uA with only their gates held. The reference and the unit
   mirror now return to vss through gated feet of l = 0.13 um (ref_foot and foot). Each foot carries a whole
   mirror, so its drop of 0.6 to 2.9 mV leaves the ratios alone, and the reference current moved from 50.000
   to 49.986 uA at tt. The bias alone draws 0.011 uA at tt and 0.40 uA at ff, 1.32 V and 85 C in power-down.

Front end over the leakage budget at ff and 85 C
   The LNA's CS device (720 um) and CG device (240 um), both at l = 0.3 um, keep their drains near the supply
   through their loads in power-down. At ff, 1.32 V and 85 C they leak 8.1 and 3.6 uA with their gates at
   vss, and the three branch pairs 2.1 uA, so the front end alone draws 14.65 uA (12.9 uA at 1.08 V), against
   0.26 uA at tt and under 0.05 uA at -40 C at every corner (design decks, schematics). With the phase
   generator and if_hold the whole circuit drew 15.8 uA at 1.32 V and 13.9 uA at 1.08 V there, and 3.8 uA at
   most at every other corner and condition. pd_current is open on the pending list (attempt 1 of 3). The
   bias cannot hold a gate below vss, so the next attempt must cut the CS and CG devices, and then the branch
   pairs, from a rail in power-down. A header or gated source in the 7.5 mA of the LNA sets the LNA's headroom
   and adds a shared impedance to both outputs, so it needs its own decoupling and a new drawing of the LNA.

Wake-up detector
   On release the reference restarts within 0.07 us, cg_bias charges its 7.5 pF, rf_in rises to about 0.27 V
   as the CG current charges the board capacitor, and the coupling capacitors put most of that step on the CS
   gate. The LNA's xfast (2 um, about 7 kohm at ss_cold) ties the CS gate to cs_bias while fast is high. A
   latch set by pd drives fast, and settled resets it once rf_in has risen about 40 mV over a tap at 0.6 of
   the CG replica's sink and no longer runs ahead of lag, a follower of rf_in on 3.2 pF. The detector runs
   from the reference, so it draws nothing in power-down, and 1.3 to 2.3 uA in operation. At rest it sits
   several sigma of mismatch inside its settled state, so fast is low in every operating point with pd low.
   During a supply ramp with pd low fast stayed under 0.31 V, so pd should be held high while the supply
   comes up.

   =========  ==================  ===========  ===========
   corner     currents settled    fast falls   settle_us
   =========  ==================  ===========  ===========
   tt         0.91 us             1.27 us      1.27
   ss_cold    1.40 us             1.67 us      1.67
   ss_hot     1.10 us             1.59 us      1.59
   ff_cold    0.76 us             0.96 us      0.96
   =========  ==================  ===========  ===========

   In 20 mismatch samples a corner (design decks, seeds 1 to 20, schematics) fast fell in every sample and
   the wake-up took 1.22 to 1.31, 1.59 to 1.74, 1.54 to 1.64 and 0.93 to 1.00 us. With a 10 nF board
   capacitor it took 5.64 us at tt and 6.08 us at ss_cold, set by the CG current while the board capacitor
   charges. The wake-up holds up to 2.2 nF at every corner (1.71 us at ss_cold) and takes 2.04 us at 2.4 nF.
   A wider xfast (8 um) brought the 2.4 nF case to 1.78 us but left the 1 nF figures alone, which the fall
   of fast sets.

Comparator pulled the wrong way in power-down
   The first detector pulled its comparator outputs to a rail in power-down. The pull-up on the output of a
   PMOS-input comparator reversed the pair, and the bias drew 25 uA at tt with pd high. The outputs now start
   from the state that the idle comparator holds, and the stages behind them are pulled instead.

Follower too slow for the release
   A PMOS source follower from rf_in into an RC low-pass slewed at about 0.4 V/us, and fast fell 2.2 us after
   pd at tt. The low-pass became an OTA follower that starts at 0 V together with rf_in.

Latch reset at the release
   At the release the mirror of the above comparator lagged its output side, above rose for about 20 ns, and
   the latch was reset within 60 ns of pd falling at three corners. The mirror is now short and above carries
   about 60 fF, so above peaks under 0.11 V at the release in every sample.

Offset against the settle threshold
   A separate comparator of rf_in against lag had a threshold of 18 mV at -40 C against about 7 mV of offset
   (follower and comparator together), so about one part in two hundred would have kept fast high, which
   shorts the CS gate's 31 kohm and removes the CS gain. The decision moved to the ratio of the follower's
   own branch currents, which no pair offset moves.

Sense gates on rf_in
   Sense gates of 20 um2 on rf_in moved S11 by 0.13 dB. The gates are now two of 0.5 um2, 4.3 fF in all,
   and S11 moved from -16.335 to -16.317 dB at tt (lna bench, LNA extracted). The top level carries 10 fF of
   estimated wire from rf_in to the bias block.

Wake-up switch in the drawn LNA
   xfast sits left of the cs_bias pin, with its drain rising to the first coupling capacitor's plate. Its
   first drawing had no substrate tie within 20 um (LU.b), so a ptap on the left gate capacitor's vss plate
   was added. The LNA keeps its 382.0 x 94.0 um, and DRC and LVS pass in the lna configuration.

Power-down benches
   The supply current comes from transients that start at the operating point with pd high. With the clock
   stopped the deck runs 1 us at a 50 ns step ceiling and compares the mean current over 500 to 750 ns with
   that over 750 ns to 1 us. With the clock running at 1.5 GHz it runs 30 ns and compares two windows of 15
   clock periods. A figure is printed only when the two windows agree, within 2 % or 1 nA stopped and 2 % or
   50 nA clocked, which is half a percent of the limit. At ff_cold the clocked windows differed by 16 nA. A first deck ran both cases in one 60 ns transient of two whole circuits and took 6 minutes
   a run, as the stopped circuit shared the clocked one's time step, so they are now two decks of about
   10 s and 1.7 minutes. At reltol 1e-3 the clocked current read -0.43 uA at tt and at 1e-4 -0.05 uA, so the
   clocked deck runs at 1e-4. The running clock pumps a small current back into the supply through the gate
   capacitance of the gated first stage, so idd_clock_ua is the magnitude of the mean supply current.

Transient on the power-down top level
   Before any row moved, one receiver run at tt on the new top level (``signoff sim signoff/isehr10.toml
   receiver --corner tt``, LNA and array extracted, with a phase generator that differed from the committed
   one only in the size of its clock input stage) ran its four transients in 12.1 to 12.4 minutes side by
   side, with three other ngspice runs on the machine. The top level holds 879 MOS devices against 794
   before (bias 45 to 90, if_hold 10, phase generator with its gates and header). The last record at tt,
   9.3 to 9.7 minutes on the drawn LNA, was at the earlier 20 ps ceiling, and the 10 ps transients had
   taken about 14 minutes at ss_cold. That run read a conversion gain of 14.30 dB, HRR3, HRR5 and HRR7 of
   59.4, 62.4 and 59.4 dB, 32.3 mW and model_hrr_error 2.72 dB at the codes 16 and 8, against 14.29 dB,
   58.3, 63.9 and 59.1 dB, 31.18 mW and 1.35 dB in the sign-off run on revision 895969d. The wake-up
   detector's 2.2 uA does not explain the 1.1 mW rise. The phase generator's larger gates and first driver
   stages are the likely cause, which that run did not measure alone.

Sign-off run on revision 1e1c1eb
   The CI run on that revision measured the wake-up at 1.27, 1.67, 1.59 and 0.96 us, pd_settle_cycles of
   3.05 to 4.57 and the same power-down currents as the design runs (15.79 uA at ff, 85 C and 1.32 V). In its
   40 mismatch samples at ss_cold the edge spread was 2.15 to 5.22 ps rms, against 3.3 to 9.8 ps on revision
   895969d, so the worst sample is under 7 ps. model_hrr_error rose to 3.74 dB at ss_cold (2.60, 2.67 and
   1.78 dB at tt, ss_hot and ff_cold), where the transistors' HRR3 rose to 65.6 dB and the model read
   61.9 dB, so that row failed and is now open on the pending list (attempt 1 of 3). Sign-off also refused
   the start-up fault on pd_current, since that row already fails at ff and 85 C without it, so the fault
   now stands on pd_current_typical alone. The run ended SIGNOFF FAIL for isehr10 after 126 minutes, past
   CI's limit, with design runs sharing the machine, and the lna and switch_array configurations did not run.

Sign-off run on revision e86403d
   That CI run took 99.5 minutes and ended SIGNOFF FAIL for isehr10 with three rows failed: trim_cs at tt,
   and model_hrr_error (3.74 dB at ss_cold) and pd_current (15.79 uA at ff, 85 C and 1.32 V), both open on
   the pending list. The four faults were caught. The lna and switch_array configurations did not run, as
   make stopped at the first failing configuration; it now runs every configuration and fails at the end.

IF hold devices and the cs_trim check
   In that run trim_cs read common modes of -44.74, -49.55 and -53.67 dB at cs_trim 7, 8 and 9 on the
   transistors, so code 9 lay below the model's pick of 8, where the model read -52.45, -66.74 and
   -50.15 dB. On revision 895969d the transistors had read -53.38, -63.22 and -49.63 dB. In copies of the
   working tree, each with one change, trim_cs at tt (design runs) kept the miss with the phase generator,
   the bias or the LNA of 895969d (-49.3 to -49.6 dB at code 8) and without the 10 fF of rf_in wire,
   and passed without if_hold (-63.63 dB at code 8). With if_hold's gates on vss in place of pd the miss
   stayed. if_hold now uses minimum devices (0.15 by 0.13 um) in place of 1 by 1 um: 2.5 to 5.2 kohm on
   from ff_cold to ss_hot (operating point at 0.1 V) against 2.1 to 5.1 kohm, and 0.24 nA into a pin off
   at ff and 85 C against 5.8 nA. trim_cs at tt then read -52.28, -66.72 and -50.20 dB on the transistors,
   against the model's -52.45, -66.74 and -50.15 dB, and passed. Which property of the larger devices
   moved the null was not found. A receiver run at ss_cold with the new devices read model_hrr_error
   3.47 dB, with HRR3 of 65.32 dB on the transistors (path 4) and 61.85 dB in the model (path 4).

Sign-off run on revision ca96d31
   The CI run on that revision, with the minimum IF hold devices, KLU and -j 16, took 48.5 minutes and
   ended SIGNOFF OPEN for isehr10 and SIGNOFF PASS for lna and switch_array. trim_cs passed at tt. The
   power-down rows read as the design runs above: pd_current 0.0013 to 3.83 uA everywhere but ff at 85 C,
   where it reads 13.87 uA at 1.08 V and 15.79 uA at 1.32 V (open); pd_current_typical 0.28 uA;
   pd_current_clock 0.05 to 0.35 uA; wakeup 1.27, 1.67, 1.59 and 0.96 us at tt, ss_cold, ss_hot and
   ff_cold; pd_settle_cycles 3.05 to 4.57. model_hrr_error read 2.18, 3.57, 2.77 and 1.77 dB, so it stays
   open at ss_cold. The four planted faults were caught, the start-up fault on pd_current_typical.

   Edge spread and the worst trimmed sample under mismatch, 40 samples at ss_cold (mismatch bench in the
   sign-off runs):

   ========================== ================== ==================
   Figure                     895969d            ca96d31
   ========================== ================== ==================
   edge spread, ps rms        3.3 to 9.8         2.15 to 5.22
   worst trimmed HRR, dB      39.4               43.5 (HRR5)
   worst untrimmed HRR, dB    35.1               33.9 (HRR3)
   gr_trim picks              13 to 23           7 to 22
   cs_trim picks              6 to 11            6 to 12
   ========================== ================== ==================

   So the worst sample is now under the 7 ps rms that the resizing aimed at. Which stage of the phase
   generator carried the spread before (clock input, windows, phase gates or drivers) was not recorded:
   the resizing changed the first driver stages and the gates together, and no run split the spread by
   stage.

Phase generator RTL with pd
   pd is asynchronous and acts like rst_n. The RTL forms ``clk_in = clk & ~pd`` at the clock's first gate and
   ``reset_n = rst_n & ~pd``, and everything that took clk or rst_n takes clk_in or reset_n. In synthesis the
   clock gate is a kept sg13g2_nand2_2 and sg13g2_inv_2 and reset_n a kept sg13g2_nor2b_1. The enable and
   start latches clear through their inputs, held open by reset. The testbench adds 24 power-down lanes at
   1.0 and 1.5 GHz (power-up with pd high and rst_n unknown, pd mid-run, pd with rst_n in every order, a pd
   pulse shorter than half a period) with the checks of an rst_n release, and a gated check that fails when
   clk_in or the ring clock moves while pd is high. It ran 192 releases and 10893 slots with 0 failures, the
   first phase at most 3.00 cycles after an rst_n release and 2.50 after a pd release, and the planted ring
   fault still gave 10893 failures. pd asserted in a high half drops clk_in, which would open the low window
   until the start latch clears, so both windows take reset_n directly. The RTL bench has zero delays and
   cannot see that race, which the phases bench covers on transistors.

Flow with pd
   pd is constrained like rst_n, and its path through the clock gate is false. With the gate in plain RTL
   synthesis merged it into the latches' enables and the enable latch missed setup by 0.257 ns at the slow
   corner, so the gate is made of kept cells. With reset_n left to synthesis pd went into each phase gate and
   left 0.0018 ns, so the reset gate is kept as well. The and2 that synthesis added for the start latch's
   reset took 0.128 ns and left -0.0018 ns, so both latches clear through their inputs. Timing pd's path
   through the clock gate as data rebuilt the clock tree and left -0.024 ns, so that path is false. The
   routed layout has 84 cells, 0.0388 ns of setup slack (ph[8], slow corner), 0.0989 ns of hold slack and no
   route violations, against 0.000, 0.0896 and 78 cells before.

Open observations
-----------------

These were seen in block runs and are not failures of a limit row, but they bound the margins.

cs_trim margin
   The model's cs_trim pick is code 8 at tt, 9 at ss_cold, 11 at ss_hot and 5 at ff_cold (receiver bench in
   the sign-off run on revision 895969d, drawn LNA), so ss_hot keeps four codes below the top end of the
   word. Over the crossings the picks ran from 4 (ff_wcs) to 11 (ff_hot_low) on the schematic LNA, at least
   four codes from either end (see Trim words). The crossings were not run again on the drawn LNA.

Phase edges at the phases bench's step ceiling
   The phases bench runs gear with a 20 ps step ceiling, which put edges up to 2.2 ps off in the edges
   bench and read its dead time 3.5 ps low at tt. Its settle and overlap figures are not affected at that
   size, but its gap_min_ps is a slight underestimate.

gr_trim range under mismatch
   In the 40 mismatch samples at ss_cold (sign-off run on revision 895969d) the model's gr_trim picks ran
   from code 13 to code 23 (sigma 2.3 codes) and its cs_trim picks from 6 to 11, so every pick kept at least
   eight and four codes from the ends of its word. Every sample met 35 dB after trim (39.4 dB at the least)
   and untrimmed (35.1 dB at the least). The run on revision 8b11436, with the earlier model, had 37.1 dB
   trimmed and 2 samples below 35 dB untrimmed. The edge spread of the samples was 3.3 to 9.8 ps rms, above
   the plan's 5 ps. In the sign-off run on revision ca96d31 the picks ran from 7 to 22 and 6 to 12,
   every sample held 43.5 dB after trim and the edges spread by 2.15 to 5.22 ps rms (Power-down, Sign-off
   run on revision ca96d31).

Gain-ratio error in quadrature
   In the model with realistic source resistances and ideal edges, B's shared output node leaves about
   0.58 % of B/A error in quadrature and 0.07 % in phase. gr_trim moves only the in-phase part, so the
   pick stays at code 16 and HRR3 is 53.5 dB before and after trim (model test with the realistic
   parameter set).

Phase generator current and dead time
   The generator draws 4.8 mA at 1 GHz and 7.3 mA at 1.5 GHz at tt, against the plan's 3 mA, as each phase
   line carries 0.9 pF of switch gate. The dead time between phases is about 20 ps at ff_cold and 1.5 GHz.
   Forty mismatch samples there left at least 10.95 ps, with an edge spread of 1.2 to 3.9 ps rms (see
   Crossings), so no sample overlapped.

Reset cuts a running phase short
   Both windows close as rst_n falls, but a phase edge already inside its driver can still rise up to about
   0.3 ns later, cut short. Overlap stays at one phase.

Crossings
---------

The sign-off corners pair slow transistors with the low supply and fast ones with the high supply. The
block benches were also run once at four crossings of the ranges that those corners leave out, with
``make crossings`` (configuration crossings/isehr10.toml, which includes the sign-off configuration and
adds the corners below and one mismatch row). The passives column sets res, cap and hbt together. Every
figure in this section is from a schematic simulation.

============== ======= ====== ====== ============= ==========================================================
Crossing       Process Supply Temp   Passives      Reason
============== ======= ====== ====== ============= ==========================================================
ss_cold_high   ss      1.32 V -40 C  wcs           slow and cold at the high supply
ff_hot_low     ff      1.08 V 85 C   bcs           fast and hot at the low supply
ss_bcs         ss      1.08 V -40 C  bcs           least gate drive (as ss_cold), with the lowest load
                                                   resistances
ff_wcs         ff      1.32 V -40 C  wcs           least dead time between phases (as ff_cold), with wcs
                                                   capacitors on the phase edges
============== ======= ====== ====== ============= ==========================================================

Each block run is ``signoff sim crossings/isehr10.toml BENCH --corner CROSSING -j 1`` with the ``--at``
option given in its table. The limits are the specification's where it sets one, and the plan's budget
where the table says so.

Input match (lna)
   Command ``signoff sim crossings/isehr10.toml lna --corner CROSSING -j 1``.

   ============== ======= =====================
   Crossing       s11_db  At most -9 dB
   ============== ======= =====================
   ss_cold_high   -15.66  met
   ff_hot_low     -15.38  met
   ss_bcs         -16.60  met
   ff_wcs         -15.34  met
   ============== ======= =====================

Branch amplifiers (branches)
   Command ``signoff sim crossings/isehr10.toml branches --corner CROSSING -j 1``. The ratio B/A and its
   delay are at 200 MHz. No specification row reads this bench. Every output level is inside the plan's
   0.1 to 0.3 V, and every branch output resistance stays below 0.4 of the connection resistance.

   ============== ====== ========= ========= ====== ======== ========== ========= =========
   Crossing       idd_ma level_a_v level_b_v B/A    B-A (ps) gain_a_db  r_out_a   r_out_b
   ============== ====== ========= ========= ====== ======== ========== ========= =========
   ss_cold_high   15.92  0.179     0.178     1.6185 0.88     14.79      104.0 ohm 51.9 ohm
   ff_hot_low     26.50  0.249     0.249     1.6132 0.71     12.98      86.7 ohm  43.1 ohm
   ss_bcs         15.57  0.145     0.143     1.6255 0.96     11.43      86.8 ohm  43.5 ohm
   ff_wcs         18.25  0.206     0.205     1.6139 0.75     16.18      103.5 ohm 51.4 ohm
   ============== ====== ========= ========= ====== ======== ========== ========= =========

Bias start-up (startup)
   Command ``signoff sim crossings/isehr10.toml startup --corner CROSSING -j 1 --at ramp=10n`` and the
   same with ``ramp=100u``. The reference current is the plan's 20 to 100 uA.

   ============== ======= ================= ================== =========
   Crossing       iref_ua settle_us, 10 ns  settle_us, 100 us  At most 2
   ============== ======= ================= ================== =========
   ss_cold_high   35.1    0.057             0                  met
   ff_hot_low     68.6    0.058             0                  met
   ss_bcs         39.5    0.048             0                  met
   ff_wcs         37.5    0.054             0                  met
   ============== ======= ================= ================== =========

Switch on-resistance (switch_ron)
   Command ``signoff sim crossings/isehr10.toml switch_ron --corner CROSSING -j 1``. The plan allows 50 ohm
   of switch on-resistance at ss_cold.

   ============== ======= ========== ==========
   Crossing       ron_ohm rconn_ohm  rzero_ohm
   ============== ======= ========== ==========
   ss_cold_high   16.4    270.9      758.3
   ff_hot_low     26.6    240.0      660.5
   ss_bcs         42.2    253.1      681.5
   ff_wcs         13.7    268.3      753.3
   ============== ======= ========== ==========

   ss_bcs has the most, 42.2 ohm, which is within the plan's 50 ohm, and it also has the lowest branch gain.

Phase generator (phases)
   Command ``signoff sim crossings/isehr10.toml phases --corner CROSSING -j 1 --at fclk=1.0g`` and the same
   with ``fclk=1.5g``. Figures are given as 1.0 GHz / 1.5 GHz.

   ============== ============== =========== ============= ============= ====================
   Crossing       settle_cycles  overlap_max gap_min_ps    slot_min_ps   Settle and overlap
   ============== ============== =========== ============= ============= ====================
   ss_cold_high   3.75 / 4.04    1 / 1       20.0 / 22.0   475.5 / 307.4 met
   ff_hot_low     3.79 / 4.11    1 / 1       33.9 / 35.9   462.1 / 293.5 met
   ss_bcs         4.14 / 4.83    1 / 1       60.7 / 82.2   434.0 / 246.0 met
   ff_wcs         3.38 / 3.79    1 / 1       19.5 / 19.9   478.1 / 311.3 met
   ============== ============== =========== ============= ============= ====================

   The dead time between phases follows the supply more than the process. ss_cold_high has as little as
   ff_cold (20 ps), and ff_wcs has the least of any run, 19.5 ps at 1.0 GHz.

Front end and connections (front_end, connections)
   Commands ``signoff sim crossings/isehr10.toml front_end --corner CROSSING -j 1`` and the same with
   ``connections``. These write the model's parameter files, and no row reads them.

   ============== ============== ========== ============ ========== ========== ==========
   Crossing       gain_a_emf_db  ratio_ba   delay_ba_ps  r_conn_ohm r_zero_ohm c_path_pf
   ============== ============== ========== ============ ========== ========== ==========
   ss_cold_high   9.24           1.6185     0.88         266.6      750.0      11.48
   ff_hot_low     7.31           1.6132     0.71         236.2      653.1      9.45
   ss_bcs         5.67           1.6255     0.96         230.6      638.1      9.46
   ff_wcs         10.49          1.6139     0.75         266.1      749.0      11.47
   ============== ============== ========== ============ ========== ========== ==========

Trim procedure on the model (trim)
   Command ``signoff sim crossings/isehr10.toml trim --corner CROSSING -j 3``. The bench fails only on an
   end-code pick. The plan wants each optimum at least 3 codes from either end of its word. HRR is the
   model's, after trim.

   ============== ======= ======= ========= ========= ====== ====== ====== ====== ==================
   Crossing       gr_code cs_code gr_margin cs_margin cg_db  hrr3   hrr5   hrr7   Margin of 3 codes
   ============== ======= ======= ========= ========= ====== ====== ====== ====== ==================
   ss_cold_high   16      6       15        6         15.32  53.5   64.2   71.1   met
   ff_hot_low     17      11      14        4         13.81  50.2   61.3   63.7   met
   ss_bcs         15      10      15        5         12.16  50.1   59.7   61.9   met
   ff_wcs         16      4       15        4         16.40  52.5   64.7   73.1   met
   ============== ======= ======= ========= ========= ====== ====== ====== ====== ==================

   These are the runs of revision 401af23, with the coarser CS step, the matched buses and the sixteen-node
   model. Before it (revision 1588f94 and earlier, 3.4 % of the CS gate reference a code) the ff_wcs
   optimum was code 1, one code from the end, with its common-mode null between codes 1 and 2 (-55.3 and
   -54.7 dB against -48.0 dB at code 0), because the cold, high-supply cases and the wcs resistors want a
   low CS current. ff_hot_low then sat exactly 3 codes from the top. The CS word now holds every corner and
   crossing at least four codes from either end (Trim words, cs_trim optimum too close to the ends).

Receiver at the ends of the band
   Commands ``signoff sim crossings/isehr10.toml receiver --corner tt -j 4 --at flo=100e6`` and the same
   with ``flo=300e6``, whole circuit on transistors at the codes that the model's search picks at tt. The
   power limit is set for a 1 GHz clock, so the two power figures (0.5 and 1.5 GHz clock) are not judged
   against it.

   ====================== ============ ============ =================
   Figure                 f_LO 100 MHz f_LO 300 MHz Limit
   ====================== ============ ============ =================
   cg_db, worst path      14.62        13.91        at least 12, met
   hrr3_db, worst path    48.03        60.16        at least 38, met
   hrr5_db, worst path    55.30        70.30        at least 38, met
   hrr7_db, worst path    54.13        61.19        at least 38, met
   gr_code / cs_code      17 / 8       16 / 7
   model_cg_error_db      0.11         0.10         at most 0.5, met
   power_mw               28.0         33.6
   transient, minutes     5.6          12.3
   ====================== ============ ============ =================

Phase edges with mismatch (edges)
   Command ``signoff sim crossings/isehr10.toml edges --corner ff_cold -j 4 --samples 40 --at flo=300e6``,
   a 1.5 GHz clock with 40 fixed-seed mismatch samples. The row edge_dead_time of the crossings
   configuration holds the least dead time between adjacent phases at 0 ps or more, because a sample
   below that overlaps. The same bench without mismatch
   (``signoff sim signoff/isehr10.toml edges --corner ff_cold -j 1 --at flo=300e6``) gives the nominal
   column. The spread is the rms of the twenty edges about their ideal places, with the mean offsets of
   the rises and of the falls removed.

   ========================= ======= ============== ====== ======
   Figure                    Nominal 40 samples,    mean   most
                                     least
   ========================= ======= ============== ====== ======
   dead_min_ps               20.4    10.95          16.2   23.3
   spread_ps                 0.68    1.18           2.42   3.92
   ========================= ======= ============== ====== ======

   No sample overlaps, and none has less than 5 ps of dead time, so the row is met. Mismatch takes up to
   9.5 ps from the nominal dead time, and 13 of the 40 samples fall below the plan's 15 ps window dead
   time at ff_cold.

Model switch network on the extracted array
-------------------------------------------

The model's network has sixteen nodes, the ten path plates and the six branch sides. Each side is driven by
its Thevenin source through the branch's output resistance, so every r_out must be positive. The plates
carry c_path and c_pin, and every node carries the wiring that the extraction puts on it, both to the other
fifteen nodes and to ground. Phase lines, vss and the switches' inner nets carry no signal at the tone, so
wiring to them counts as to ground. The connections bench reads the capacitors of switch_array from the
simulated netlist, which in this configuration is the merged extraction, and writes them as the c_wire
entries. The front-end bench loads the branches with copies of the switches and no wiring, so its sources
exclude the bus wiring and the model adds it. The bench's c_path is measured on a plate whose wiring is in
the extraction as well, so that wiring is taken off again (10.649 pF measured, 10.490 pF written at tt).

Every connection and zero slot has its own resistance. The connections bench builds ten arrays in one
operating point, array k with only ph_k high. Each side sits 5 mV above its branch's output level and each
plate 5 mV below the side it is connected to, so each plate's source carries one switch's current. The
mean of the eighty connections sets the sides' Thevenin factor, because the front-end bench loads each side
with copies of one connection. The model agrees with the exact calculation of the same network within
0.02 dB on test cases with wiring and a 1 % spread of connections.

All runs below are on the landed layout's extraction (``make extracted``) at revision 43a3130 of the model
branch.

Gain-ratio bias not removed by the bus wiring
   Command ``signoff sim signoff/isehr10.toml trim_ratio --corner tt -j 3``, three transients of 7.1 minutes
   side by side. The model picks gr_trim 16 and code 17 is a lower neighbour on transistors, as before.

   ============================= ========= ========= ========= ========
   Residue (dB)                  code 15   code 16   code 17   vertex
   ============================= ========= ========= ========= ========
   transistors, extracted array  -45.23    -51.09    -52.97    16.64
   model, sixteen nodes          -43.72    -46.13    -45.46    16.32
   model, ten nodes              -44.55    -47.89    -46.86    16.31
   ============================= ========= ========= ========= ========

   The ten-node row is the earlier model run on the same block parameters, with the zero slots' mean
   resistance and the plate wiring put back into c_path, and it comes within 0.01 dB of the earlier
   sign-off run. The wiring moves the model's vertex by only 0.01 code and lifts its floor by 1.8 dB, away from the
   transistors, so the bias of 0.32 code (vertex_difference_codes -0.324) has another cause. Without
   mismatch the ninety resistances spread by 0.008 % and change nothing. The model's whole search at tt
   takes 11.6 s against 5.8 s for ten nodes on the same parameters and machine.

Gain-ratio pick on the matched buses with the wider step
   Commands ``signoff sim signoff/isehr10.toml trim_ratio --corner CORNER -j 3`` at tt, ss_hot and ff_cold,
   revision 401af23: the matched buses, the sixteen-node model, the three-finger gate devices and the
   0.72 % gr_trim step. The model picks gr_trim 16 at all three corners, and both neighbours lie above it on
   transistors, so trim_ratio is met at tt and would be at the other two. The vertices are those of a
   parabola through the three residues in power. The transistors' vertex stays above the model's at every
   corner, by 0.10 to 0.19 of the new code (0.07 to 0.14 % of B/A), where the same bias was 0.15 to 0.63 of
   the old 0.43 % code before.

   ======== =================================== =================================== ========== ======
   Corner   transistors, codes 15 / 16 / 17 dB  model, codes 15 / 16 / 17 dB        vertices   model
                                                                                    t / m      - t
   ======== =================================== =================================== ========== ======
   tt       -42.94 / -50.46 / -47.18            -40.48 / -43.41 / -41.72            16.30 16.17 -0.14
   ss_hot   -44.95 / -53.66 / -51.05            -41.52 / -45.27 / -43.28            16.39 16.20 -0.19
   ff_cold  -41.73 / -47.75 / -45.45            -39.16 / -41.57 / -40.43            16.31 16.21 -0.10
   ======== =================================== =================================== ========== ======

   Each corner's three transients took 5.6 to 9.5 minutes side by side with other runs on the machine.

Connection mismatch after trim
   Command ``signoff sim signoff/isehr10.toml mismatch --corner ss_cold --samples 3 -j 3``, model on the
   samples' block benches. The earlier model, run on the same samples' block parameters as above, gives the
   "before" column. Every sample passes the 35 dB floor.

   ====== ============ ============ ===================== ===================== =========
   Sample r_conn sigma r_zero sigma worst HRR, untrimmed  worst HRR, trimmed    gr / cs
          (%)          (%)          before / after (dB)   before / after (dB)
   ====== ============ ============ ===================== ===================== =========
   1      0.28         0.15         41.55 / 41.95         41.56 / 41.96         19 / 9
   2      0.36         0.23         38.13 / 38.66         46.30 / 45.57         24 / 6
   3      0.28         0.15         39.24 / 39.73         41.16 / 40.90         19 / 7
   ====== ============ ============ ===================== ===================== =========

   Connections lie between 272.1 and 276.9 ohm around a mean of 274.4 to 275.0 ohm. Sample 3 is the worst
   trimmed sample (HRR3 40.90 dB) and sample 2 the worst untrimmed one (HRR3 38.66 dB).

Mismatch row before and after
   The mismatch row's forty samples at ss_cold, from the sign-off runs of ``.ci/run`` on clean clones.
   Before is revision 1588f94 (one connection resistance for all links, bus sides without charge in the
   model, single-finger gate devices and the 0.43 % gr_trim step), after is revision 8b11436 (ninety
   resistances a sample, the sixteen-node model, the matched buses, three-finger gate devices and the
   0.72 % step). HRR is the worst of HRR3, HRR5 and HRR7 on the worst path, from the model.

   ================================== ==================== ====================
   Figure                             Before (1588f94)     After (8b11436)
   ================================== ==================== ====================
   samples at 35 dB or more, trimmed  40 of 40             40 of 40
   worst sample, trimmed (dB)         37.6                 37.1 (sample 18)
   samples below 35 dB, untrimmed     4 of 40              2 of 40
   worst sample, untrimmed (dB)       32.8                 34.6 (sample 34)
   gr_trim picks                      7 to 30              13 to 24 (sigma 2.5 codes)
   cs_trim picks                                           7 to 11
   least gr / cs margin                                    7 / 4 codes
   picks at an end code                                    0 of 40
   connection resistance spread                            0.26 to 0.37 % sigma
   ================================== ==================== ====================

   Each sample's ninety resistances now enter the model, and the worst trimmed sample lies 0.5 dB below
   the one before, as expected of an error that trim cannot take out. The untrimmed samples improve, which
   fits the smaller B/A spread of the three-finger gate devices.

Matched branch buses
--------------------

The core's buses now run as side-by-side p and n pairs on TopMetal2 that swap tracks in the middle of
every path, in the 17 um gap between its two groups. The line that moves down jogs on TopMetal2 and the
other passes under it on TopMetal1. Each n group is the mirror image of its p group with p and n
exchanged, so a drain tap of a_n meets exactly the lines, shields and phase lines that the matching tap of
a_p meets, and each side runs half the array on either track. From the switches down the pairs are b, c,
a and b, with a ground shield between pairs and eight shields at the bottom. A phase line runs under
every shield except the one between c and a, and lines side by side carry phases three slots apart
(ph0, ph3, ph6, ph9, ph2, ph5, ph8 and ph1 from the bottom, ph4 below a and ph7 above c). The drawn core grows to 619 x 222.5 um, and this order and
size replace those given under Switch array layout. Figures in this section come from the merged
extraction (``make matching``, capacitance only).

The first layout's p and n sides differed by 6 to 54 %. Its drain taps ran down from the switch row
across every line above their own bus, so the lowest lines carried the longest taps and the phase lines
they crossed. Padding the light sides would have matched them but moved C_b/C_a away from the ratio of the
branches' output resistances. The twisted pairs match the sides to within 0.7 %, and C_b is set by
shortening b's taps. Fifteen of b's twenty taps a side reach the lower b pair and the other five stop at the
upper one. The bench judges C_b/C_a and C_b/C_c against 1.95, B's load conductance over A's. The front-end
bench's own output resistances are in the ratio 2.16 at tt (102.8 and 47.7 ohm), and with the one
connection that loads each a and c side and the two on each b side the bus nodes' resistances are in the
ratio 2.11, so the kept count is the largest that holds C_b/C_c within 5 % of 1.95. Every tap is 2.0 um wide on TopMetal1 instead of 2.4 um, which took the same-polarity
a-c coupling from 2.3 to 2.1 fF.

The before column is ``make matching`` on the landed core (commit 400c13d), the after column the same on
this layout with fifteen long b taps (commit of the two added taps). A difference is taken relative to the
smaller side, and each time-constant ratio is judged on each side and on the branch as a whole.

============================================== ================== ==================
Figure                                         Before             After
============================================== ================== ==================
a_p / a_n, fF                                  222.9 / 343.5      251.0 / 251.3
b_p / b_n, fF                                  552.6 / 587.5      486.8 / 490.0
c_p / c_n, fF                                  242.3 / 329.1      239.1 / 239.7
p-n difference a / b / c, %                    54.1 / 6.3 / 35.8  0.11 / 0.66 / 0.25
C_b/C_a, p / n / branch                        2.48 / 1.71 / 2.01 1.94 / 1.95 / 1.94
C_b/C_c, p / n / branch                        2.28 / 1.79 / 2.00 2.04 / 2.04 / 2.04
largest ratio off 1.95, %                      27.2               4.8
largest phase p-n difference a / b / c, fF     10.6 / 13.4 / 10.3 0.4 / 0.6 / 0.3
a-b p-p / n-n / average, fF                    8.6 / 20.8 / 14.7  11.6 / 11.5 / 11.6
b-c p-p / n-n / average, fF                    13.0 / 25.1 / 19.0 14.2 / 14.2 / 14.2
a-c p-p / n-n / average, fF                    2.2 / 2.4 / 2.3    2.0 / 2.2 / 2.1
a-b p-n / n-p, fF                              4.0 / 4.2          5.8 / 5.2
b-c p-n / n-p, fF                              4.2 / 3.9          5.0 / 5.4
a-c p-n / n-p, fF                              6.6 / 9.0          9.6 / 9.1
a_p-a_n / b_p-b_n / c_p-c_n, fF                2.0 / 12.6 / 2.1   39.0 / 85.3 / 39.4
============================================== ================== ==================

Phase to bus couplings, p / n in fF:

===== ============ ============ ============ ============ ============ ============
Phase a before     a after      b before     b after      c before     c after
===== ============ ============ ============ ============ ============ ============
ph0   1.6 / 2.1    1.8 / 1.9    3.6 / 3.5    3.7 / 3.7    1.6 / 2.4    1.7 / 2.0
ph1   1.5 / 5.0    1.7 / 1.7    4.2 / 4.8    6.7 / 7.3    1.8 / 2.2    1.9 / 1.9
ph2   2.0 / 12.6   2.4 / 2.4    4.2 / 4.7    4.3 / 4.6    1.6 / 4.8    1.7 / 1.6
ph3   1.5 / 9.8    1.7 / 2.1    4.2 / 7.8    4.2 / 4.2    2.1 / 12.4   2.2 / 2.2
ph4   2.2 / 10.0   4.8 / 4.6    7.5 / 20.9   16.6 / 16.9  1.6 / 9.2    1.6 / 1.7
ph5   1.5 / 9.2    1.7 / 1.7    20.8 / 20.7  4.2 / 4.2    2.3 / 9.8    2.5 / 2.2
ph6   2.0 / 9.7    2.5 / 2.4    21.2 / 20.4  4.6 / 4.1    1.6 / 9.1    1.7 / 1.6
ph7   1.5 / 9.1    8.4 / 8.4    20.8 / 18.4  15.9 / 15.7  4.6 / 9.6    10.7 / 10.9
ph8   4.6 / 9.4    2.8 / 2.5    18.4 / 18.2  4.3 / 4.4    10.6 / 9.0   1.6 / 1.7
ph9   12.1 / 10.7  1.7 / 2.1    21.3 / 21.3  4.3 / 4.3    10.8 / 10.8  2.2 / 2.2
===== ============ ============ ============ ============ ============ ============

Every criterion of the bench is met on the new layout. Two figures the bench does not judge got worse.
The couplings between opposite sides of two branches rose by 0.1 to 3 fF (a_p-c_n most), because a tap
of one branch now lies beside a tap of the other's opposite side over a longer run. The p-n coupling
inside each branch rose to 39 fF on a and c and 85.3 fF on b, because the two sides are now neighbours
with no shield between them. The bench's totals count that coupling once. Counted twice, as a
differential signal sees it, C_b/C_a is 1.98 and C_b/C_c 2.06. Counted not at all, as the common mode
sees it, they are 1.90 and 2.02.

Receiver at tt on the matched buses
   The receiver bench in the sign-off run of ``.ci/run`` on a clean clone of 8b11436 (whole circuit at tt,
   gr_trim 16 and cs_trim 8) gives a conversion gain of 14.21 dB and HRR3, HRR5 and HRR7 of 58.7, 63.8 and
   59.2 dB after trim, against 14.21, 59.3, 61.7 and 54.6 dB on the first drawn array (run on 1588f94), with
   31.2 mW of supply power. That revision also carries the three-finger gate devices and the coarser trim
   steps. HRR7, which lost 4.4 dB to the first drawing, is back at the schematic array's 59.0 dB.

Consecutive phases side by side
   The first cut of the redraw kept the phases in order under the eight bottom shields, so ph0 to ph7 lay
   4 um from the phase next in time and coupled 46 to 48 fF to it, against 5 to 6 fF for ph7-ph8, ph8-ph9
   and ph9-ph0. A phase falls as the next one rises, so that coupling loads both edges twice. Counting it
   twice, the load behind each edge spread over 68 fF against 51 to 57 fF on the landed core, and
   hrr3_core fell to 50.52 dB. With the phases three slots apart on neighbouring lines, every pair of
   phases next in time couples 4 to 7 fF, the load spread is 28 fF, and a neighbour's edge meets only a
   gate that is off. hrr3_core came back to 51.74 dB. The figures above are those of the final order, and
   the move changed no side total by more than 0.2 fF.

hrr3_core below the landed core
   ``signoff sim signoff/switch_array.toml array --corner tt -j 2`` on Magic's netlist gave 51.74 dB
   (worst path 0, paths 51.7 to 54.6 dB) with thirteen long b taps, against 55.96 dB on the landed core.
   The array bench drives b through exactly half of a's and c's source resistance, so it balances the
   buses at C_b/C_a = 2.0, where the landed core's 2.01 and 2.00 sat, and thirteen taps gave 1.90 and 1.99.
   With fifteen long b taps (C_b/C_a 1.94, C_b/C_c 2.04, the layout kept) the same bench gives 52.90 dB
   (worst path 3, paths 52.9 to 58.0 dB), and the limit of 38 dB is met. The sign-off run of ``.ci/run``
   on a clean clone of 8b11436 gave 52.9, 49.0, 53.4 and 52.8 dB at tt, ss_cold, ss_hot and ff_cold,
   against 56.0, 56.7, 58.7 and 55.0 dB on the landed core, while the whole circuit's HRR3 after trim is
   56.6 to 61.9 dB over the corners (receiver), against 54.4 to 60.1 dB before. The array bench's exact 2:1 sources are not the front end's output
   resistances, which favour a ratio of about 2.1, so the bench and the receiver no longer agree on the
   best count of long taps. a stays about 11 fF heavier than
   c, because its taps cross c's pair and the bare shield, so no count of long b taps sets both ratios to
   one value.

Model HRR against the transistors
---------------------------------

Branch sides modelled as independent sources
   On the matched array the model read HRR3, HRR5 and HRR7 of 51.8, 62.4 and 68.2 dB at tt after trim,
   against 58.7, 63.8 and 59.2 dB on the transistors, while its conversion gain and its trim picks agreed.
   Its gr_trim residues at codes 15, 16 and 17 were -40.5, -43.4 and -41.7 dB, against -42.9, -50.5 and
   -47.2 dB on the transistors (Gain-ratio pick on the matched buses with the wider step), so its floor
   sat 7 dB high although both vertices lay within 0.14 code. The floor is the part of the B/A error in
   quadrature, which gr_trim cannot remove.

   The model drove each of the six branch sides from its own Thevenin source behind the side's output
   resistance at 1 Hz, so a current drawn from one side changed that side's voltage alone. The front end
   is a coupled six-port instead. The p and n sides of A, and those of C, are joined by the equivalent of
   1.45 kohm (0.69 mS, 7 % of each side's own conductance), so A's differential output resistance is 94 ohm
   and not the 103 ohm seen from one side. B's sides are joined by only 0.06 to 0.15 mS. b_n also reaches
   a_n and c_n through the LNA outputs that the three branches share, with 0.03 to 0.58 mS and 131 to 47 fF
   from f_LO + IF to 7 f_LO + IF at tt. The buses' own couplings (a_p to c_n 9.6 fF, a to b and b to c 5 to
   14 fF) and the switched connections draw currents that these paths spread over the other sides. With
   the sides kept apart, the model gave 57.5 dB of HRR3 once every wiring capacitance was removed, and
   48.1 dB when the only side-to-side couplings left were those between branches of opposite polarity.

   The front-end bench now injects a current into each side in turn at the four tones, with the bench's
   connections on, records all six sides, and writes the inverse of that impedance matrix as the sides'
   admittance at each tone (y_ROW_COLUMN_hN, 288 entries in place of the six output resistances). The
   model drives each side with the Norton current that gives the bench's loaded voltages through that
   matrix, and gives the network the matrix less the bench's connections as the sides' own conductance
   and capacitance. Each tone has its own step matrices, because the coupling through the LNA has a pole
   of its own and one conductance and capacitance fitted over the four tones put the conversion gain
   0.27 dB low. The search takes 28 to 40 s against 20 s before on the same parameters and machine. At half
   the model's 5 ps step no figure below moves by more than 0.001 dB.

   At tt on the same parameter files as a transistor run (receiver bench, ``signoff sim
   signoff/isehr10.toml receiver --corner tt``, working tree on revision 730738e with the LNA from its
   schematic, and the new front-end deck run on that run's netlists at tt):

   ============================= =================== =================== ===================
   Figure at tt (dB)             Transistors         Model before        Model after
   ============================= =================== =================== ===================
   conversion gain, worst path   14.21               14.39               14.19
   HRR3, worst path              58.65               51.78               59.55
   HRR5, worst path              63.75               62.41               64.23
   HRR7, worst path              59.19               68.21               58.56
   gr_trim and cs_trim picks     16, 8               16, 8               16, 8
   ============================= =================== =================== ===================

   Per path, HRR3 is 64.3, 58.7, 61.5, 60.3 and 65.8 dB on the transistors and 60.2, 59.7, 65.0, 61.4 and
   59.6 dB in the model, HRR5 64.6, 63.8, 65.4, 64.8 and 64.1 dB against 64.3, 65.2, 65.5, 64.2 and
   65.5 dB, and HRR7 59.2, 61.5, 60.1, 59.5 and 59.2 dB against 60.5, 60.5, 58.6, 60.1 and 61.2 dB. The
   worst paths agree within 1 dB, but single paths still differ by up to 6 dB in HRR3, so an error that
   differs from path to path is left.

   The gr_trim residues now sit close to the transistors' of the trim_ratio runs on revision 401af23. The
   model's vertex still lies 0.10 to 0.20 code below the transistors', as before.

   ======== =================================== =================================== ==========
   Corner   Transistors, codes 15 / 16 / 17 dB  Model, codes 15 / 16 / 17 dB        Vertices
                                                                                    t / m
   ======== =================================== =================================== ==========
   tt       -42.94 / -50.46 / -47.18            -42.99 / -51.41 / -45.42            16.30 16.17
   ss_hot   -44.95 / -53.66 / -51.05            -43.98 / -54.84 / -46.96            16.39 16.18
   ff_cold  -41.73 / -47.75 / -45.45            -41.66 / -47.50 / -44.14            16.31 16.21
   ======== =================================== =================================== ==========

   The model's figures at each corner come from ``signoff sim signoff/isehr10.toml trim --corner CORNER``
   on the working tree with the LNA from its extraction, and the transistor figures from the sign-off run
   on 8b11436, whose LNA was the schematic with estimated wire loads. At tt the LNA's change moved the
   model by 0.08 dB in gain and by 0.1 to 0.3 dB in HRR. At ff_cold the cs_trim pick moved from 6 to 5,
   and the model of revision 730738e picks 5 on the same block parameters too, so that move comes from the
   LNA.

   ======= ============================= ============================= ==================
   Corner  Model cg / HRR3 / HRR5 / HRR7 Transistors, 8b11436          HRR3 / 5 / 7 error
   ======= ============================= ============================= ==================
   tt      14.27 / 59.66 / 64.44 / 58.84 14.21 / 58.65 / 63.75 / 59.19 1.01 / 0.69 / 0.35
   ss_cold 13.38 / 59.51 / 64.71 / 58.04 13.25 / 61.93 / 62.65 / 57.88 2.42 / 2.06 / 0.16
   ss_hot  13.48 / 62.11 / 64.87 / 58.53 13.33 / 61.01 / 65.73 / 58.54 1.10 / 0.86 / 0.01
   ff_cold 14.90 / 56.60 / 62.62 / 58.96 14.90 / 56.63 / 61.27 / 58.68 0.03 / 1.35 / 0.28
   ======= ============================= ============================= ==================

   The receiver bench prints the differences as model_hrr3_error_db, model_hrr5_error_db and
   model_hrr7_error_db, the largest as model_hrr_error_db, and the model's per-path figures beside the
   transistors'. The row model_hrr_error holds the largest to 3 dB at every corner. Receiver runs on the
   working tree with this model and the extracted LNA gave:

   ======= ============================= ============================= ================== ========
   Corner  Transistors cg / HRR3/5/7     Model cg / HRR3 / HRR5 / HRR7 HRR3 / 5 / 7 error cg error
   ======= ============================= ============================= ================== ========
   tt      14.29 / 58.58 / 64.01 / 59.37 14.27 / 59.66 / 64.44 / 58.84 1.08 / 0.43 / 0.54 0.02
   ss_cold 13.31 / 62.52 / 63.68 / 58.46 13.38 / 59.51 / 64.71 / 58.04 3.01 / 1.04 / 0.42 0.07
   ======= ============================= ============================= ================== ========

   So model_hrr_error was met at tt and missed at ss_cold by 0.007 dB, both against transients at the
   whole circuit's 20 ps step ceiling. At ss_cold the worst transistor path was path 2 (62.5 dB) and the
   model's path 4 (59.5 dB), which read 63.7 dB on the transistors.

Path-to-path spread of HRR3
   With every edge of the edges bench replaced by an ideal one of the mean width, the model gives HRR3 of
   60.9 to 61.4 dB on all five paths at tt, and setting a single phase ideal moves single paths by up to
   16 dB (phase 1 alone takes path 0 to 76.2 dB and path 4 to 53.6 dB). A picosecond of an edge therefore
   decides which path is worst. The phase lines of one ss_cold receiver transient, saved and read with the
   edges bench's code, lie within 0.11 ps of the edges bench's at a 10 ps ceiling, but up to 1.9 ps off at
   the receiver's 20 ps (Whole circuit, Phase edges in the whole circuit). The edges bench was right, and
   the transistors' single-path figures moved with the receiver's step ceiling. Against tones at 10 ps the
   error is 1.71 dB at ss_cold and 1.35 dB at tt (HRR3, tones 1 and 3), so the receiver bench now runs at
   10 ps. The model still reads single paths up to 2.7 dB off at ss_cold and 5.5 dB off at tt (path 4) on
   either set of edges, so an error that differs from path to path remains in the model or its other
   parameters, and its cause was not found.

Attempts on the HRR error
   Each change was tried at tt on the parameter files of the receiver run above.

   ============================================== ======================== ==========================
   Change                                         HRR3 / HRR5 / HRR7 (dB)  gr_trim residue floor (dB)
   ============================================== ======================== ==========================
   none (model of revision 730738e)               51.78 / 62.41 / 68.21    -43.4
   model time step 2.5 and 1.25 ps                51.78 / 62.41 / 68.21    -43.4
   each side's own capacitance, 0.45 pF on a and
   c and 0.9 pF on b, with the complex Thevenin
   factor 1 + r_out / R + j w C r_out             51.94 / 62.92 / 63.99    -43.7
   each side's own measured admittance at each
   tone, the couplings left out                   50.36 / 63.22 / 65.15
   the sides' whole admittance matrix at each
   tone                                           59.55 / 64.23 / 58.56    -51.4
   ============================================== ======================== ==========================

   The third line took its capacitances as estimates before the bench measured them. The measured
   capacitance of a side, with its switches and branch output, is 485 to 535 fF on a and c, 1020 to
   1130 fF on b_p and 1120 to 1420 fF on b_n. The fourth line was computed with an exact periodic solution
   of the model's network, which gives the model's own figures on the unchanged parameters to 0.01 dB.
   Ideal edges moved HRR3 by only 0.7 dB and equal connections by nothing. The last change was on the transistor
   side. The receiver's transients at a 10 ps step ceiling in place of 20 ps brought the error at ss_cold
   from 3.01 to 1.71 dB (Path-to-path spread of HRR3).

Differential output resistance of the branches
   Seen as the network sees it, A's differential output resistance is 94 ohm and B's 46 ohm at tt, a ratio
   of 2.04, where the single-ended figures at 1 Hz give 102.8 and 47.7 ohm and a ratio of 2.16. The bus
   matching (Matched branch buses) took 2.16 for the front end's ratio, so the ratio to aim at lies closer
   to the drawn C_b/C_a of 1.94 than that section states.

Linearity bench
---------------

The linearity bench drives the whole circuit with two equal tones at f_LO + 15 MHz and f_LO + 20 MHz from
two sources in series in the receiver's RF source (the second is silent in the receiver's own decks).
The lower third-order product 2 f1 - f2 falls at f_LO + 10 MHz and leaves every path at 10 MHz, inside
the IF bandwidth (pole near 40 MHz). The second-order products land at 5, 30, 35 and 40 MHz, so none
reaches the product's IF. Each transient runs for 260 ns and is read from 60 to 260 ns, one whole
period of 5 MHz, which starts 60 ns after the tones and clear of the circuit's start-up content (below
9 uV from 40 ns on). The receiver's deck writer takes the stop time of the transient from the bench.

The input power per tone is the available power of the 50 ohm source, at -30 and -24 dBm. The bench
runs the model's trim search at its corner, then both levels side by side on one thread each, and gives
the IIP3 of each path as (3 P_in - P_im3,in) / 2 at the lower level, with the worst path as iip3_dbm. It
also prints the IM3 slope of every path between the two levels, weakly_nonlinear (1 when every slope lies
within 2.5 to 3.5) and gain_change_db, the largest change of either tone's gain between the levels.

Gain at the product
   The product is referred to the input through the conversion gain at 10 MHz, which the two-tone runs do
   not measure. A single pole makes the inverse of the squared gain a straight line in f^2, so
   cg_10mhz_db comes from the line through each path's gains at 15 and 20 MHz in the lower level's run.
   This gave 14.285 to 14.289 dB, against 14.289 to 14.304 dB that the compression bench measured with
   one tone at f_LO + 10 MHz and -30 dBm at the same codes (runs below), so the extrapolation is within
   0.02 dB.

Run at tt
   Command ``signoff sim signoff/isehr10.toml linearity --corner tt --out build/work/linearity/tt``,
   whole circuit on transistors with the switch array and the LNA from their extractions, at gr_trim 16
   and cs_trim 8 from the model's search.

   ============================== ================================
   Figure                         -30 and -24 dBm a tone
   ============================== ================================
   iip3_dbm, worst path           -0.49 (path 2)
   iip3, all paths (dBm)          -0.49 to +0.41
   im3_slope, worst path          2.78
   im3_slope, all paths           2.78 to 2.96
   weakly_nonlinear               1
   product at 10 MHz, lower level 47 to 58 uV (-60.5 to -58.7 dBc)
   product at 25 MHz, lower level -64.7 to -63.7 dBc
   cg at 15 / 20 MHz (dB)         13.96 to 13.97 / 13.55 to 13.57
   cg_10mhz_db, worst path        14.29
   gain_change_db                 -0.066 to -0.069 dB
   transients, minutes            15.8 and 16.8
   bench, minutes                 18.7
   ============================== ================================

   The transients ran beside four to five other ngspice processes on the eight cores. Read as a 5 MHz DFT
   over the same window, the tones and products of both levels agree with the fit within 6e-5 of their
   size (0.0005 dB), as they must at an LO of 200 MHz.

Second-order product of the old tone plan
   The bench first placed its tones at f_LO + 20 and + 30 MHz and read them over 20 to 120 ns. Its IM3
   slope was 1.1 at -30 and -24 dBm and 2.2 at -18 and -12 dBm, so iip3_dbm was no third-order figure.
   The difference of those tones is 10 MHz, the product's own IF, so a second-order term added to the
   product, and the window still held start-up content. The run above shows the term: the IF common mode
   at f2 - f1 (now 5 MHz) is 3.95 mV at -30 dBm and 15.1 mV at -24 dBm, growing 2 dB a dB, about 37 dB
   above the product. The tones were moved to f_LO + 15 and + 20 MHz and the window to 60 to 260 ns. The
   unit test feeds a second-order term beside the cubic and checks that the IIP3 and the slope of 3 hold.

First tone plan at tt
   The bench first placed its tones at f_LO + 20 and + 30 MHz, read over 20 to 120 ns. Command
   ``signoff sim signoff/isehr10.toml linearity --corner tt -j 2``, whole circuit on transistors
   with the switch array from the extraction of the landed layout, at gr_trim 16 and cs_trim 7 from the
   model's search. The first run (the code of revision d19098d) used -30 and -24 dBm per tone, the
   second (the code of revision e31e583) -18 and -12 dBm.

   ============================== ================ ================
   Figure                         -30 and -24 dBm  -18 and -12 dBm
   ============================== ================ ================
   iip3_dbm, worst path           -3.93 (path 1)   -5.37 (path 0)
   iip3, other paths (dBm)        -3.57 to 2.39    -5.21 to -4.69
   im3_slope, worst path          1.06             2.20
   im3_slope, all paths           -0.12 to 2.39    2.20 to 2.36
   weakly_nonlinear               0                0
   product at 10 MHz (dBc)        -51.4 to -64.1   -24.5 to -25.9
   cg at 20 MHz, lower level (dB) 13.49 to 13.52   12.56 to 12.61
   cg_10mhz_db, worst path        14.24            13.29
   gain change between levels     -0.04 dB         -3.73 to -3.91 dB
   transients, minutes            5.4 and 5.9      4.6 and 4.6
   ============================== ================ ================

   Neither pair is in the weakly nonlinear region, so iip3_dbm is not a valid third-order figure, although
   both readings lie above the specification's -10 dBm. At -30 and -24 dBm the 10 MHz bin holds no more
   than the 50 and 60 MHz bins, where no third-order product falls (-68 to -53 dBc, growing with the
   tones), and its size varies from path to path by a factor of four. At -18 dBm the product is
   alike on all five paths, but the tones have lost 0.9 dB of gain against -30 dBm and lose 3.8 dB more at
   -12 dBm, while the supply power rises from 31.0 mW to 35.7 and 42.4 mW.

Start-up content in the window
   The content of the 50 and 60 MHz bins at -30 dBm is neither numerical nor periodic. The same deck at
   reltol 1e-4 with a 10 ps step ceiling gave it within 4 %. A 220 ns run of the same deck (ngspice on
   the bench's deck with a longer stop, outside sign-off) showed it falling to 1 to 15 uV in the window
   30 to 130 ns and below 9 uV from 40 ns on, so it is the settling of the circuit after the tones start
   at 0 ns, which the 20 to 120 ns window still holds. Over 120 to 220 ns the product at -30 dBm is alike
   on all paths (32 to 38 uV, about -62.5 dBc), and the per-path IIP3 is 1.3 to 2.0 dBm.

No cubic range
   Two more 220 ns runs, at -24 and -18 dBm, read with the -30 dBm one over 120 to 220 ns, give an IM3
   slope of 1.85 to 2.33 between -30 and -24 dBm and 5.6 to 5.8 between -24 and -18 dBm. Between -30 and
   -24 dBm the product grows like a second-order one. The tone plan puts f2 - f1 at 10 MHz, the product's
   own IF, so any second-order product that reaches the IF adds to it, and the IF common mode at 10 MHz
   (4.0, 15.5 and 45.3 mV at -30, -24 and -18 dBm) shows a strong second-order term. Above -24 dBm a
   stronger nonlinearity sets in, with the gain loss and the rise in supply power given above. The slope
   therefore settles near 3 at none of the levels run, and a pair between -24 and -18 dBm could give 3
   only on its way from 2 to 5.7. The cause of either term was not traced, and the tone plan and the
   window were left as they stand. Tones whose difference misses the product (for example f_LO + 30 and
   + 50 MHz, with the product at 10 MHz and the difference at 20 MHz) and a window that starts 40 ns or
   more after the tones would separate the terms, at the cost of a longer transient.

In CI on the matched buses
   The sign-off run of ``.ci/run`` on a clean clone of revision 8b11436 ran the bench at -18 and -12 dBm a
   tone on the matched array's extraction, at gr_trim 16 and cs_trim 8. It gave iip3_dbm -5.32 dBm (path
   0, paths -5.32 to -4.63 dBm), an IM3 slope of 2.21 and cg_10mhz_db 13.27 dB, with each transient taking
   6.7 and 6.9 minutes among the other runs. The bench printed weakly_nonlinear = 0, and the figure stood
   open as iip3_slope in the pending list until the tone plan above replaced it.

Compression point
-----------------

The compression bench (``make compression``, outside CI) runs the model's trim search, then one tone at
f_LO + 10 MHz at -30, -20, -16, -13, -10 and -7 dBm available power, three transients at a time on one
thread each. It saves rf_in, the LNA outputs and the three branch outputs beside the IF pins. The input
1 dB compression point of each path is read where its gain, against the -30 dBm run, falls through
-1 dB, by linear interpolation in dB between the two levels around it. Each block's own gain change is
the change of its output over its input at f_LO + 10 MHz: the LNA's from the source, each branch's from
the LNA outputs, and the switch array's from the mean branch output to the worst path's IF.

Run at tt
   Command ``signoff sim signoff/isehr10.toml compression --corner tt --out build/work/linearity/compression``,
   switch array and LNA from their extractions, gr_trim 16 and cs_trim 8. The six transients of 120 ns
   took 8.1 and 8.9 minutes a batch, and the bench 18.3 minutes.

   ========== =================== =============== =================== ============= ================
   P_in (dBm) IF, worst path (dB) LNA output (dB) branches a / b (dB) switches (dB) rf_in level (dB)
   ========== =================== =============== =================== ============= ================
   -20        -0.05               -0.00           +0.06 / +0.04       -0.10         +0.03
   -16        -0.25               -0.01           +0.14 / +0.10       -0.36         +0.09
   -13        -1.05               -0.04           +0.20 / +0.05       -1.16         +0.19
   -10        -2.90               -0.15           +0.10 / -0.65       -2.60         +0.42
   -7         -5.39               -0.99           -0.38 / -1.67       -3.59         +0.85
   ========== =================== =============== =================== ============= ================

   The input 1 dB compression point is -13.18 dBm (path 1), with the five paths within -13.18 to
   -13.07 dBm. The switch array limits it. At -13 dBm the LNA has lost 0.04 dB and the branch outputs
   have risen by 0.05 to 0.20 dB, while the IF over the mean branch output has fallen by 1.16 dB. There
   b_p swings from -0.01 to 0.81 V (0.12 to 0.30 V at -30 dBm), so at its peaks the gate-source voltage
   of the switches on it, whose gates rise to 1.2 V, shrinks to about 0.4 V and their on-resistance
   follows the signal. The branch outputs rise a little because the switches then load them less. The LNA
   starts to compress only near -7 dBm, and branch b, with the largest swing (0.68 V peak differential
   at -13 dBm), from -10 dBm. The mechanism was read from these waveforms and not traced further.

   The gain at -30 dBm is 14.29 to 14.30 dB on the five paths, which checks the linearity bench's gain
   at the product (see Linearity bench). In the linearity run each of the two tones at -24 dBm lost
   0.07 dB. Under a cubic term the two-tone loss is three times the single-tone one, so a single tone
   would lose as much 4.8 dB higher, at about -19 dBm, between this sweep's -20 dBm (0.04 dB) and
   -16 dBm (0.22 to 0.25 dB) levels.

Documentation tools
-------------------

Results table refused the conditions of a row
   doc/results_table.py took a row's corner from the text before ", " in the run's values, but sign-off
   writes a row with conditions as ``tt fclk=1.0g``, so the first run on the sign-off values of 8b11436
   stopped with "no corner of the specification". The corner is now the first word before a space or a
   comma, and the test's values use sign-off's form.
