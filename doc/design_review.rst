Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements, the plan and the kit's files
and by arithmetic, and the plan was fixed. A second reading of the fixed plan added four cases (R1 to R4), and
a review of the trim, mismatch, core and logic work after the first circuit landed added five (T1 to T5).
A reading of the merged extraction and of the trim procedure after the core, logic and datasheet landed
added eight (U1 to U8). A reading of the plan for the drawn LNA, the power-down mode and the on-chip trim
search, with the landed circuits, benches and notes, added seven (V1 to V7).
Each row gives the failing case, its severity, the fix, and the test or run that covers it now. A row whose
covering part is not built yet says so, and the part stands in the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Branch B drives two paths in each slot, so with A's load resistance each B path sees a higher source
       resistance than an A path. B's effective weight falls to about 0.9 of A's instead of 1.618, HRR3 drops
       to 14 to 18 dB and the optimum gain ratio lies far outside the trim range.
     - blocker
     - B has half of A's load resistance and twice the transconductance of a 1.618 stage. Each connection
       carries a series rppd (about 250 ohm with its switch) and the branch outputs stay at or below 0.4 of
       it, so B's shared node couples its two paths only weakly.
     - receiver rows hrr3, hrr7, gain and gain_typical at every corner, with the codes printed beside them;
       model_gain, since the model solves B's shared output node with both of its paths.
   * - 2
     - Ring stage 0 drove its AND gates from Q_N, whose edges lead Q's, so adjacent phases overlapped at the
       fast corner and the early edges limited HRR3 and HRR7 to 28 to 35 dB.
     - blocker
     - Every phase edge comes from the clock: ph[2i] = A_i AND w_lo and ph[2i+1] = B_i AND w_hi, with the
       windows from a non-overlapping two-phase generator.
     - phases bench: overlap_max and the twenty edge times at every corner, 1.0 and 1.5 GHz; receiver HRR rows.
   * - 3
     - A reset release inside the clock gate's setup window, or a slow reset net, left the rings out of step
       for good. Reset assertion could raise ph[0] before the running phase fell.
     - major
     - The enable passes two flip-flops on the ungated clock, the rings leave reset with the gated clock
       stopped, ring A takes the first gated edge, and rst_n forces both windows low before the rings clear.
     - phases bench: reset asserted mid-run and released at several instants across one clock period, at
       every corner, 1.0 and 1.5 GHz (phase_settle, phase_overlap).
   * - 4
     - The integrated clock-gating cell needs a longer high pulse in the slow corner than a 1.5 GHz clock gives.
     - major
     - The clock gate is a low-transparent latch (sg13g2_dllrq_1) and an AND gate.
     - phases bench at ss_cold and ss_hot, 1.5 GHz; the logic flow's pulse-width check is not built (pending).
   * - 5
     - The common-mode IF output at f_IF moves by one CS trim step far below ngspice's tolerances, so the CS
       trim would be decided by numerical error.
     - major
     - The branches are pseudo-differential, and the CS residue is the common mode at the tone frequency,
       first order in the LNA imbalance.
     - trim_cs bench at tt, which also reruns the picked code at half the step ceiling.
   * - 6
     - The receiver bench at one corner and the whole CI run exceed the default run limit and the CI aim.
     - major
     - Whole-circuit benches allow 60 minutes and run their four transients side by side, one thread each,
       with a 20 ps step ceiling.
     - the receiver and trim benches print each transient's run time (run_minutes_*); the CI wall time and
       each bench's minutes are recorded in the README.
   * - 7
     - A trim pick at an end code passes, because the missing neighbour cannot be lower.
     - minor
     - The trim benches count an end-code pick as a lower neighbour, and the trim range is budgeted to keep
       the optimum three codes from either end.
     - trim_ratio and trim_cs benches at tt count an end-code pick as a lower neighbour; make trim fails on
       one; the receiver prints gr_code and cs_code and the mismatch bench the margin of both codes.
   * - 8
     - The noise estimate left out branch A and the CG bias sink.
     - minor
     - The budget carries both terms (5 dB), and the row stays a stretch row.
     - noise bench, nf_db (stretch row nf).
   * - 9
     - The kit's mismatch gives 4 to 5 ps of edge spread through the flip-flop, gate and driver chain, not 3 ps.
     - minor
     - The budget carries 5 ps, and the mismatch bench prints the spread.
     - mismatch bench at ss_cold, 40 samples: edge_spread_ps and dead_time_min_ps of each sample.
   * - 10
     - The trim benches' figure names differed from the rows' names.
     - minor
     - Both trim benches print lower_neighbours.
     - trim_ratio and trim_cs rows.
   * - 11
     - A path's two zero-weight slots were left open, so each capacitor partly tracked and then held its
       source, a sample-and-hold that folds the harmonics back (HRR3 of 22 dB with ideal sources).
     - blocker
     - In its zero slots each path's two capacitors are joined through a switch and a resistor of twice the
       connection and branch resistance, so every capacitor sees one constant conductance.
     - receiver HRR rows at every corner; tests/test_switch_map.py checks the array's wiring against the
       switch map, zero-slot switches included.
   * - R1
     - With one pair of coupling capacitors and one gate bias shared by all three branches, the gain-ratio trim
       moves all three branch currents together, or two bias sources fight on one node, so B/A does not move.
     - major
     - Each branch has its own coupling capacitors and gate bias, with B's capacitors and bias resistors scaled
       with its gate width so that coupling loss and delay match A's.
     - runs of the branches bench at tt with gr_code set to 8, 16 and 24 gave B/A of 1.559, 1.615 and 1.668
       at 200 MHz (schematic), about 0.45 % a code.
   * - R2
     - The receiver rows could pass on the schematic switch array with estimated wire loads, while the
       requirements set HRR and gain with the array extracted. A wiring load three times the estimate would
       take HRR3 below 38 dB, and trim cannot remove a delay error.
     - major
     - The receiver, trim, mismatch and linearity benches simulate the extracted switch array (its fingers
       merged back), and the model takes the array's resistances and its extracted capacitances from block
       benches on that netlist. The models configuration names the extracted netlist, so a run without it
       fails.
     - every receiver, trim_ratio, trim_cs and mismatch row in CI on the merged extraction, with the array's
       capacitances in the model's parameter file; hrr3_core on Magic's netlist.
   * - R3
     - The start-up row measured settling to the reference's own final value, so a reference stuck in its
       zero-current state would pass.
     - major
     - The startup bench also requires the final reference current to lie within a stated tolerance of the
       corner's live value.
     - startup bench, bias_startup row, at both ramps and every corner.
   * - R4
     - A repeat of the same one-thread transient gives a run-to-run difference of exactly zero, so any
       code-to-code difference would pass the CS trim check, even one made by numerical error.
     - major
     - The picked code and both neighbours are also run with another maximum time step; the ranking must hold
       and the code-to-code differences must exceed the change between the two settings.
     - trim_cs bench at tt, in the cheaper form: the picked code is rerun at half the step ceiling, and the
       run fails unless both code-to-code differences exceed the change between the two settings.
   * - T1
     - The trim, mismatch and fault work adds about 19 transient-equivalents to the sixteen receiver
       transients, which with the slower machine's transient times would take CI past its 120-minute limit.
     - blocker
     - Whole-circuit transients run with a 20 ps step ceiling (60 % of the time, same figures); trim_cs
       reruns only the picked code; the front-end fault has its own short command; the mismatch bench's
       edge transient is the shortest that holds one settled LO period; each bench's minutes follow its
       contended time.
     - CI wall time and each bench's minutes in the README.
   * - T2
     - Magic extracts every finger of a multi-finger PCell as its own device, which would double the
       whole-circuit transient once the array is extracted.
     - blocker
     - The models configuration simulates a netlist made from Magic's extraction with each switch's fingers
       merged back into one device (``make extracted``), which matches the schematic and keeps every extracted
       capacitance. The core's own configuration keeps Magic's netlist for its one row.
     - one receiver transient at tt timed before the rows moved: 984 s with the fingers merged, 623 s once
       the extraction's floating rppd strips were also dropped, against 568 s on the schematic (design
       notes, Switch array layout); every receiver, trim and mismatch row in CI on the merged extraction;
       hrr3_core on Magic's netlist, where one transient of the array alone took 7.2 minutes at tt.
   * - T3
     - B's outputs sat 85 mV above A's and C's, so B's switches saw less overdrive and an edge timing of
       their own, which a model with one edge time a slot cannot see, and untrimmed HRR3 fell to 36.3 dB at
       ss_hot with the gr_trim optimum beyond the word.
     - major
     - A and C carry a level lift copied from their pair, so the three levels match within 1.5 mV at every
       corner with the gains unchanged.
     - branches bench at the four corners; untrimmed HRR3 at tt and ss_hot rose from 42.1 and 36.3 dB to
       58.2 and 59.5 dB (schematic); the receiver prints the model's untrimmed HRR and trim_ratio prints
       the model's residue beside the transistors'.
   * - T4
     - A fault aimed at mismatch_yield reruns forty samples of block benches and the model.
     - major
     - The front-end fault (B's load without its scaling) is caught by its own command, make trim at tt,
       which fails when a pick is an end code of its word.
     - that fault, in CI.
   * - T5
     - A layout fault that moves one capacitor of a pair off the centroid passes DRC and LVS and moves no row,
       because ngspice has no process gradient.
     - minor
     - The layout fault breaks connectivity: the slot 6 switch of if_p2 is tapped from b_n in place of b_p,
       which LVS catches.
     - that fault (tests/faults/switch_tap_polarity.patch) in the core's sign-off run in CI, where LVS finds
       b_p one switch short and b_n one over.
   * - U1
     - The p and n sides of each branch bus were wired differently (a_p 223 fF against a_n 344 fF, c_p 242
       against c_n 329), ph4 to ph9 coupled 18 to 21 fF onto each b side against 4 to 8 fF from ph0 to ph3,
       and the drain taps crossed every bus line, so HRR7 fell 4.4 dB from schematic to extraction at tt.
       Padding the light sides would have broken the equal bus time constants of A and B.
     - major
     - The buses and taps were redrawn so that the sides of each branch match by their order and length,
       with C_b/C_a and C_b/C_c kept near r_out,a/r_out,b (1.95) and no more cross-branch coupling than
       before.
     - ``make matching`` on the merged extraction before and after (design notes, Matched branch buses):
       sides within 0.7 %, phase couplings within 0.6 fF; receiver HRR rows at every corner (HRR7 at tt
       54.6 to 59.2 dB) and hrr3_core (49.0 to 53.4 dB) on the new extraction, in CI.
   * - U2
     - The model solved each bus side as a node without charge, while the extraction puts 223 to 588 fF on
       it, so the model's gr_trim optimum sat 0.15 to 0.63 code below the transistors' at three corners, and
       trim_ratio found a lower neighbour at tt.
     - major
     - The model's network has sixteen nodes (ten path plates, six bus sides) with every capacitance that
       the extraction gives between them and to ground, read from the simulated netlist by the connections
       bench. The front-end bench's sources carry no bus wiring, so the bus load is counted once.
       trim_ratio prints the parabola vertices of model and transistors and fails on an end-code pick.
     - trim_ratio at tt in CI (met, vertices 16.30 and 16.17); trim_ratio at ss_hot and ff_cold once,
       outside CI (design notes, Model switch network on the extracted array). The wiring moved the model's
       vertex by 0.01 code only; the wider gr_trim step of U8 is what brought the bias under a fifth of a
       code.
   * - U3
     - The mismatch samples carried one connection resistance for all eighty connections, while each rppd
       draws its own (about 0.3 % for one connection resistor, close to one old gr_trim code).
     - major
     - The connections bench measures all 80 connection and 10 zero-slot resistances of the sample in one
       operating-point deck, prints their spread, and the model takes one resistance a link.
     - mismatch_yield at ss_cold in CI (40 of 40, worst trimmed sample 37.1 dB, connection spread 0.26 to
       0.37 %); worst sample before and after in the design notes (Mismatch row before and after).
   * - U4
     - Two tones at f_LO + 10 and + 15 MHz would need a 200 ns transient, the longest job of CI.
     - blocker
     - The tones sit at f_LO + 20 and + 30 MHz, so the third-order products fall at 10 and 40 MHz and one
       120 ns transient a level holds every tone whole.
     - linearity bench (iip3, stretch row) at tt in CI, 8.1 minutes (README). Its IM3 slope misses 2.5 to
       3.5, so the figure stands open as iip3_slope (design notes, Linearity bench).
   * - U5
     - Over the corners and crossings the cs_trim optimum spanned codes 1 to 12, more than a 16-code word
       holds with three codes spare at each end, and no row failed on a thin margin.
     - minor
     - The CS step is 1.55 times coarser (5.4 % of the CS gate mirror's reference a code), and the
       project's rows gr_margin and cs_margin hold each pick three codes from the ends at every corner.
     - receiver gr_margin and cs_margin at every corner in CI; the model's search at the four crossings
       (design notes, Trim words).
   * - U6
     - The trim procedure refused an LO off the 10 MHz grid of the front-end sweep, so a channel such as
       169.4 MHz could not be trimmed.
     - major
     - The front-end bench sweeps four points that land exactly on the tones of the given f_LO, and
       ``make trim`` takes FLO and ends with the procedure's own report.
     - ``make trim CORNER=tt FLO=169.4e6`` (design notes, Trim words); tests/test_blocks.py checks the
       sweep at LOs off the grid.
   * - U7
     - The layout fault's context lay in the drain-tap lines that the bus redraw rewrites, so the patch
       would no longer apply.
     - minor
     - The same slip (the slot 6 switch of if_p2 tapped from b_n) was cut again against the new script.
     - that fault in the core's sign-off run in CI, caught by LVS.
   * - U8
     - Under mismatch the gr_trim pick spread with a standard deviation of 5.2 to 6.5 codes, so the word
       held only about 2.5 sigma of the B/A spread, and one sample with another seed picked the end code.
     - major
     - Most of the common B/A spread came from the single-finger gate devices of the branch pairs, which
       now have three fingers, and the gr_trim step was widened to 0.72 %, so the word holds more than
       3.5 sigma of the spread either side.
     - forty front-end samples at ss_cold before and after (design notes, Trim words); mismatch_yield at
       ss_cold in CI with each sample's margins and the share of end-code picks (trim_end_codes).
   * - V1
     - The gr detector on IF path 0 also sees the test tone mixed by the LO fundamental, at 2 f_LO +- f_IF,
       about 30 mV at f_LO 100 MHz against a residue of 0.68 mV at the optimum. One gr code moves that
       ripple's power more than the residue's, so a level detector would walk the code down to 0 (HRR3 near
       26 dB). Noise on the IF pins behind a 0.2 us low-pass leaves 16 uV rms against a 31 uV difference
       between neighbouring codes.
     - blocker
     - The gr input gets its own low-pass at least 30 dB down at 2 f_LO - f_IF, and the detector's output
       bandwidth is set from .noise (about 0.7 MHz).
     - open: the on-chip trim search is not built yet (pending list, onchip_trim).
   * - V2
     - A synthesised sequencer with the trim_ext mux inside it would act in every whole-circuit run, some
       1,800 MOS against 791, so a transient would cost about 3.3 times as much and CI would pass its limit.
     - blocker
     - The trim_ext mux is nine transmission gates in the bias block, the idle sequencer is held out of the
       whole-circuit decks with that exception written into the circuit check, the divider stops while idle,
       and the mismatch samples' search runs inside the mismatch bench.
     - open: the on-chip trim search is not built yet (pending list, onchip_trim).
   * - V3
     - pd gates the clock, so a search frozen by pd would resume with its best level left on a hold capacitor
       through the whole power-down, and with trim_ext high every level is equal, so code 0 would be kept and
       trim_done would rise.
     - major
     - pd or trim_ext high aborts a search at once, trim_done falls on trim_start and stays low after an
       abort, and the register keeps its last completed pick through power-down.
     - open: the on-chip trim search is not built yet (pending list, onchip_trim).
   * - V4
     - On wake-up rf_in rises from 0 V to about 0.27 V and the coupling capacitors put about 0.23 V of it on
       the CS gate, which then relaxes with a 0.55 us time constant and needs about 3 us to come within 1 %
       of the CS current if a fixed fast-charge pulse has already ended.
     - major
     - The LNA's xfast ties the CS gate to cs_bias from the release of pd until a detector in the bias
       block finds rf_in above a tap of the CG replica's sink and no longer rising, and a latch set by pd
       holds it open after that. The datasheet states the largest board capacitance for which the wake-up
       holds (2.2 nF).
     - wakeup row (wakeup bench, 1 nF board capacitor) at every corner in CI. Design runs before it gave
       0.96 to 1.67 us over the corners, 20 mismatch samples a corner with fast falling in every one, 5.6
       to 6.1 us with a 10 nF board capacitor and 1.71 us at 2.2 nF at ss_cold (design notes, Power-down).
   * - V5
     - A power-down fault that leaves one bias mirror without its pull moves no row, because with the
       reference off every mirror copies only leakage.
     - minor
     - The planted slip leaves the start-up branch free in power-down, so it draws about 0.1 mA through the
       held reference.
     - tests/faults/startup_free_in_powerdown.patch on the row pd_current_typical in CI. On pd_current it
       cannot count while that row is open at ff and 85 C, and sign-off refused it there. A design deck
       with the same change drew 128 to 393 uA over the four corners with pd high.
   * - V6
     - The linearity bench's tones at f_LO + 20 and + 30 MHz (finding U4) put f2 - f1 on the product's own
       IF, so a second-order term reached the 10 MHz bin. The IM3 slope was about 2 from -30 to -24 dBm and
       2.2 at -18 and -12 dBm, where the gain had dropped 0.9 and 3.8 dB, so iip3 was no third-order figure.
     - major
     - Two tones at f_LO + 15 and + 20 MHz, inside the IF bandwidth, read from 60 to 260 ns, at -30 and
       -24 dBm a tone. The second-order products fall at 5, 30, 35 and 40 MHz and miss the product at
       10 MHz. The bench prints every path's IM3 slope and the gain change between the levels.
     - linearity bench at tt in CI (iip3 with weakly_nonlinear). A run at tt on the drawn LNA and array
       (design notes, Linearity bench) gave iip3_dbm -0.49 dBm with slopes of 2.78 to 2.96 and a gain
       change of 0.07 dB, and its gain at the product agreed within 0.02 dB with a single tone at
       f_LO + 10 MHz. tests/test_linearity.py checks that a second-order term beside the cubic leaves the
       IIP3 and a slope of 3.
   * - V7
     - The receiver's IF phasor was a 10 MHz DFT over 20 to 120 ns, which holds whole LO periods only where
       the LO period divides 100 ns. At other LOs the ripple of the harmonic runs at k f_LO +- f_IF leaks
       into the 10 MHz bin, and HRR3 read 47.6 dB on one path where a fit on the known frequencies read
       54.3 dB.
     - major
     - Every transistor bench's phasor is a least-squares fit over the window of a constant, f_IF, and
       k f_LO and k f_LO +- f_IF for k = 1 to 11, at the run's LO. Where every line holds whole periods in
       the window the fit equals the DFT.
     - tests/test_phasor.py (a ripple at 169.4 MHz on which the DFT errs by more than 50 % and the fit
       holds within 1e-3, and equality with the DFT at 200 MHz); the receiver at tt and 169.4 MHz (design
       notes, Receiver at an LO off the 10 MHz grid), where the DFT spread HRR3 over 53.9 to 61.6 dB on
       the five paths and the fit over 57.1 to 60.1 dB.
