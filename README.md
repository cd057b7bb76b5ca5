# isehr10

isehr10 is a harmonic-rejecting N-path downconverter macro for 100 to 300 MHz on IHP SG13G2. A CG-CS
noise-cancelling LNA makes a differential RF signal, three pseudo-differential branch amplifiers weight it by
1, 1.618 and 1, and ninety NMOS switches driven by ten non-overlapping 1/10-duty phases commutate the branches
onto five differential capacitor paths. The weights sample a sine of the LO, so the 3rd, 5th and 7th LO
harmonics cancel on every path, and the five paths are five IF outputs 72 degrees apart. The phases come from
two 5-stage shift-register rings on complementary edges of a clock at 5 f_LO. A constant-gm bias feeds every
block and carries two trim words, one for the gain ratio of the middle branch and one for the LNA's CS
current. The codes are set in production by a search on a real-number model of the receiver, whose
parameters come from short block simulations of the part. The supply is 1.08 to 1.32 V and the temperature
-40 to 85 C. A power-down pin (pd) turns the bias off and stops the clock, and with a board capacitor of up
to 2.2 nF the receiver wakes up within 2 us of its release (datasheet, Power-down).

```
            +-------+  lna_p   +-----------------+  a_p a_n  +-----------------+
 rf_in ---->|  lna  |--------->| amp A  x1       |---------->|                 |--> if_p0 if_n0
 (50 ohm)   | CG+CS |  lna_n   | amp B  x1.618   |  b_p b_n  |  switch_array   |--> ...
            |       |--------->| amp C  x1       |---------->|  90 NMOS+rppd   |--> if_p4 if_n4
            +-------+          +-----------------+  c_p c_n  |  10 x 10 pF     |
                ^                   ^    ^                   +-----------------+
                | cg_bias cs_bias   |    | ac_bias b_bias             ^ ph0..ph9
            +-------------------------------+               +-----------------+
            | bias: constant-gm, start-up   |  clk (5 f_LO)>| phase_generator |
            | gr_trim[4:0]  cs_trim[3:0]    |  rst_n ------>| 2 rings, 10 AND |
            +-------------------------------+  pd --------->|                 |
                  ^ pd (also if_hold on the IF pins)        +-----------------+
```

## Results

Every row of the specification and the project's own rows, at each corner, from the sign-off run of
`.ci/run` on a clean clone of revision ca96d31 (2026-12-22). Whole-circuit figures are on transistors with
the switch array and the LNA from their extractions (capacitance only) and the other blocks from their
schematics, at the codes that the model's search picked at that corner, and HRR and gain are the worst of
the five paths at f_LO 200 MHz and IF 10 MHz. The table is made by `doc/results_table.py` from the run's
values.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| hrr3 | at least 38 dB | 59.49 | 65.42 | 62.51 | 56.56 | whole circuit on transistors, switch array and LNA extracted |
| hrr5 | at least 38 dB | 62.8 | 64.18 | 63.87 | 60.89 | whole circuit on transistors, switch array and LNA extracted |
| hrr7 | at least 38 dB | 59.07 | 58.37 | 59.08 | 58.36 | whole circuit on transistors, switch array and LNA extracted |
| gain_typical | at least 12 dB | 14.29 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| gain | at least 9 dB | 14.29 | 13.33 | 13.42 | 14.92 | whole circuit on transistors, switch array and LNA extracted |
| s11 | at most -9 dB | -16.32 | -15.62 | -14.32 | -16.83 | LNA extracted, branch schematics |
| phase_settle (fclk=1.0g) | at most 20 | 3.739 | 4.47 | 4.46 | 3.551 | phase generator schematic on the extracted array's gates |
| phase_settle (fclk=1.5g) | at most 20 | 4.232 | 5.13 | 5.116 | 3.751 | phase generator schematic on the extracted array's gates |
| phase_overlap (fclk=1.0g) | at most 1 | 1 | 1 | 1 | 1 | phase generator schematic on the extracted array's gates |
| phase_overlap (fclk=1.5g) | at most 1 | 1 | 1 | 1 | 1 | phase generator schematic on the extracted array's gates |
| power | at most 40 mW | 32.36 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| bias_startup (ramp=10n) | at most 2 us | 0.04267 | 0.06089 | 0.05778 | 0.04887 | bias schematic |
| bias_startup (ramp=100u) | at most 2 us | 0 | 0 | 0 | 0 | bias schematic |
| model_gain | at most 0.5 dB | 0.02349 | 0.0386 | 0.05261 | 0.02814 | model against the whole circuit, switch array and LNA extracted |
| trim_ratio | at most 0 | 0 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| trim_cs | at most 0 | 0 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| mismatch_yield (mean of 40 samples) | at least 0.9 |  | 1 |  |  | model on mismatch samples of block benches, switch array and LNA extracted |
| logic_bench | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_setup | at least 0 ns | 0.0388 |  |  |  | routed layout, OpenROAD |
| logic_hold | at least 0 ns | 0.0989 |  |  |  | routed layout, OpenROAD |
| logic_route | at most 0 | 0 |  |  |  | routed layout, OpenROAD |
| nf | at most 5 dB, stretch | 4.591 |  |  |  | LNA extracted, branch schematics, .noise |
| iip3 | at least -10 dBm, stretch | -0.2843 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| gr_margin | at least 3 | 15 | 15 | 15 | 15 | model's search on block benches, switch array and LNA extracted |
| cs_margin | at least 3 | 7 | 6 | 4 | 5 | model's search on block benches, switch array and LNA extracted |
| model_hrr_error | at most 3 dB | 2.181 | 3.566 | 2.771 | 1.77 | model against the whole circuit, switch array and LNA extracted |
| trim_end_codes (mean of 40 samples) | at most 0, stretch |  | 0 |  |  | model on mismatch samples of block benches, switch array and LNA extracted |
| pd_current (temp=-40 vdd=1.08) | at most 10 uA | 0.007587 | 0.001282 | 0.001282 | 0.04917 | whole circuit on transistors, switch array and LNA extracted |
| pd_current (temp=-40 vdd=1.32) | at most 10 uA | 0.01423 | 0.00309 | 0.00309 | 0.0763 | whole circuit on transistors, switch array and LNA extracted |
| pd_current (temp=85 vdd=1.08) | at most 10 uA | 3.37 | 0.6367 | 0.6367 | 13.87 | whole circuit on transistors, switch array and LNA extracted |
| pd_current (temp=85 vdd=1.32) | at most 10 uA | 3.829 | 0.7229 | 0.7229 | 15.79 | whole circuit on transistors, switch array and LNA extracted |
| pd_current_typical | at most 1 uA | 0.2773 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| pd_current_clock | at most 10 uA | 0.04864 | 0.3548 | 0.2779 | 0.2275 | whole circuit on transistors, switch array and LNA extracted |
| wakeup | at most 2 us | 1.267 | 1.668 | 1.594 | 0.9629 | bias, LNA extracted and branch amplifiers, 1 nF board capacitor |
| pd_phase_settle | at most 20 | 3.239 | 4.569 | 4.56 | 3.051 | phase generator schematic on the extracted array's gates |
| hrr3_core | at least 38 dB | 52.9 | 49.01 | 53.44 | 52.77 | switch array alone, Magic's extraction |
| s11_lna | at most -9 dB | -14.61 | -14.22 | -13.23 | -15.04 | LNA alone, Magic's extraction, branch schematics |

isehr10 ended SIGNOFF OPEN and the lna and switch_array configurations SIGNOFF PASS. Every row of the
specification is met at every corner, trim_ratio and trim_cs among them. Two of the project's own rows
are open on the pending list: pd_current at ff and 85 C (15.79 uA at 1.32 V and 13.87 uA at 1.08 V
against 10 uA; 3.83 uA at most at every other corner and condition), and model_hrr_error at ss_cold
(3.57 dB against 3 dB, 1.77 to 2.77 dB at the other corners). The stretch row iip3 reads -0.28 dBm from
two tones at f_LO + 15 and + 20 MHz at -30 and -24 dBm a tone (design notes, Linearity bench). The input
1 dB compression point is -13.2 dBm at tt, set by the switch array (`make compression` on revision
895969d, outside CI). The pending list also holds the on-chip trim search, which is not built. The
datasheet (doc/datasheet.rst) gives the same figures with more detail.

### From schematic to extraction

The change of each receiver figure at tt from the schematic array with estimated wire loads (sign-off run
on a clean clone of 67d79f5), to the first drawn array (1588f94), to the array with matched buses
(8b11436) and to the drawn LNA (895969d). The last two columns also carry other changes. The third carries
the three-finger gate devices, the coarser trim steps and the sixteen-node model. The fourth carries the
model's six-port branch sources, the receiver's 10 ps step ceiling and the phasor fit, so its model figures
differ for those reasons as well.

| Figure at tt | Schematic array | First drawn array | Matched buses | Drawn LNA |
|---|---|---|---|---|
| conversion gain, worst path (dB) | 14.27 | 14.21 | 14.21 | 14.29 |
| HRR3 after trim (dB) | 58.4 | 59.3 | 58.7 | 58.3 |
| HRR5 after trim (dB) | 63.7 | 61.7 | 63.8 | 63.9 |
| HRR7 after trim (dB) | 59.0 | 54.6 | 59.2 | 59.1 |
| power (mW) | 30.7 | 30.8 | 31.2 | 31.2 |
| model conversion gain against the transistors (dB) | 0.13 | 0.18 | 0.18 | 0.02 |
| model HRR3 / HRR5 / HRR7 after trim (dB) | 58.3 / 62.6 / 59.0 | 56.3 / 62.2 / 58.0 | 51.8 / 62.4 / 68.2 | 59.7 / 64.4 / 58.8 |
| gr_trim, cs_trim picked | 16, 7 | 16, 7 | 16, 8 | 16, 8 |
| one-LSB neighbours below the gr_trim pick | 0 | 1 | 0 | 0 |
| one-LSB neighbours below the cs_trim pick | 0 | 0 | 0 | 0 |

On the first drawn array the p and n sides of each branch bus differed by 6 to 54 % in capacitance and the
later phases coupled 18 to 21 fF onto b against 4 to 8 fF from the earlier ones, which cost 4.4 dB of HRR7.
The redrawn buses run as twisted p and n pairs, so the sides match within 0.7 % and every phase couples onto
both sides of a branch within 0.6 fF (`make matching`, design notes, Matched branch buses), and HRR7 is back
at the schematic's figure. The model now carries the buses' capacitance and one resistance a connection, and
the 0.72 % gr_trim step puts the transistors' optimum 0.10 to 0.19 code from the model's at tt, ss_hot and
ff_cold (design notes, Model switch network on the extracted array).

The drawn LNA alone changes little. Two receiver runs at tt with the same code and a 20 ps step ceiling,
one on the schematic LNA with its estimated wire loads and one on the drawn LNA's merged extraction
(design notes, Transient on the drawn LNA), read a conversion gain of 14.21 and 14.29 dB, HRR3 of 58.65 and
58.58 dB, HRR5 of 63.75 and 64.01 dB, HRR7 of 59.19 and 59.37 dB and 31.17 mW in both. The balance
capacitor on out_n was resized for the drawn wiring, which keeps the LNA's output common mode 66 dB below
its differential output at tt. The model's HRR came within 2.1 dB of the transistors' at every corner once
it drove the branch sides through their measured six-port admittance (design notes, Model HRR against the
transistors).

## Production trim

The trim runs on the model with the block parameters of the part under test, so no whole-circuit simulation
is needed to pick the codes. `make trim CORNER=tt` runs it at one corner of the specification, and
`make trim CORNER=tt FLO=169.4e6` at any f_LO from 100 to 300 MHz.

1. The front-end bench finds, by .ac, the loaded voltage of each branch output side at exactly f_LO + IF and
   3, 5 and 7 f_LO + IF (one four-point sweep, since the tones lie 2 f_LO apart) for every gr_trim code
   (cs_trim 8) and every cs_trim code (gr_trim 16), and the admittance matrix of the six sides at each tone.
2. The edges bench runs the phase generator on the switch array's gates from reset, and keeps the twenty
   half-supply crossings of one settled LO period.
3. The connections bench finds each of the 80 connection resistances and 10 zero-slot resistances at the
   branch output level, the path capacitance, and the capacitance that the array's netlist puts among the
   ten path plates and six branch sides.
4. The model applies a tone at 3 f_LO + IF, steps gr_trim over its 32 codes, and keeps the code with the
   smallest IF residue on the worst path.
5. The model then applies a tone at f_LO + IF, steps cs_trim over its 16 codes at that gr_trim, and keeps
   the code with the smallest common mode (if_p + if_n)/2 at the tone frequency on the worst path.

The procedure ends with its own report: both picks with their margins to the ends of the words, the
conversion gain and HRR before and after trim, and the file that holds every code's residue. It fails when
a pick is an end code, where the optimum may lie outside the word. The three block benches and the search
take about a minute at tt. A gr_trim code moves B/A by about 0.72 % (front-end bench at tt, schematic). A
cs_trim code moves the reference of the CS gate mirror by 5.4 %, and the CS device copies that reference at
a different drain voltage, so its own current moves by less.

## Model

model/ holds a real-number SystemVerilog model of the receiver, run in Icarus Verilog. Its switch network has
sixteen nodes, the ten path plates and the six branch sides. The six sides are one coupled source: at each
tone the front-end bench injects a current into each side in turn, with the bench's connections on, and
writes the inverse of the resulting impedance matrix as the sides' admittance Y. Each side is driven by the
Norton current Y V, where V holds the loaded voltages from the same bench, and the network sees Y less the
bench's connections as the sides' own conductance and capacitance. Phase k closes weight (k - 2p) mod 10 on
path p through that connection's own resistance, and the zero slot through its own. The nodes follow
C dx/dt = -G x + drive, where C holds c_path + c_pin on the plates and every capacitance that the array's
netlist puts among the sixteen nodes and to ground, read by the connections bench. Each tone has its own
network, because the coupling through the LNA outputs has a pole of its own. The network is stepped by
the trapezoidal rule at no more than 5 ps, split exactly at the twenty measured edges, and the periodic steady
state in the LO period comes from the period's transition matrix, so nothing settles. The IF phasor and the
common mode at the tone frequency are Fourier integrals over one LO period. The model's tests compare it with an
independent calculation of the same network (tests/exact_switched_rc.py) and with the harmonic-rejection
formula for a 1 % B/A error.

## Design files

| File | Contents |
|---|---|
| spice/isehr10.spice | top level |
| spice/lna.spice | CG-CS noise-cancelling LNA |
| spice/amp.spice | branch amplifier, used three times (A and C with `lift=17`, and B with `pair=3.236 load=1.95 lift=1`) |
| spice/switch_array.spice | 80 connection switches, 10 zero-slot switches and 10 path capacitors |
| spice/phase_generator.spice | pd clock gate, synchroniser, clock gate, windows, rings, phase gates and drivers (sg13g2_stdcell cells and own transistor gates), drivers on a rail gated in power-down |
| spice/bias.spice | constant-gm reference, start-up, trim mirrors, power-down pulls and the wake-up detector |
| spice/if_hold.spice | the IF pins' pull-downs in power-down |
| layout/switch_array.py | the drawn switch array and path capacitors (klayout.db script on the kit's PCells) |
| layout/lna.py | the drawn LNA (klayout.db script on the kit's PCells) |
| layout/merge_fingers.py | the whole-circuit benches' netlists of the extracted array and LNA, fingers merged back and named after the schematic |
| benches/matching.py | the matching of the branch buses' p and n sides, from the merged extraction (`make matching`) |
| benches/linearity.py | the two-tone whole-circuit bench for the in-band IIP3 |
| benches/compression.py | single-tone level sweep for the input 1 dB compression point and each block's gain change (`make compression`, outside CI) |
| benches/powerdown.sp, benches/powerdown_clock.sp | supply current with pd high, clock stopped and running at 1.5 GHz |
| benches/wakeup.sp | wake-up of bias, LNA and branch amplifiers from pd falling, with the 1 nF board capacitor |
| benches/lna_alone.sp | the drawn LNA alone on its extraction, loaded by the three branch amplifiers, for its own configuration |
| rtl/phase_generator.sv | the phase generator's logic in SystemVerilog, with its Icarus testbench and reset test |
| flow/ | the phase generator's OpenROAD flow: configuration, constraints, hooks and the slack and route bench |
| model/ | the receiver's real-number model and its trim search (SystemVerilog) |
| benches/ | ngspice testbenches, the block parameter benches, the trim procedure and the whole-circuit runner |
| measure/ | measurement code (phasors, harmonic rejection, phase timing, switch map, netlist checks, extracted capacitance, parameter files, the model's runner) |
| tests/ | unit tests, the model's test cases and the planted faults |
| doc/datasheet.rst | the datasheet |
| doc/design_review.rst | the design review table |
| doc/design_notes.rst | design failures met, with their causes and fixes |
| doc/results_table.py | generator of the results table above, from a sign-off run's values |

## Verification

Tools needed: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13, Python 3
with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE` or `python3`), Magic and Netgen, Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the sign-off
command `signoff`, which runs the project's benches at the corners of the specification and judges each
figure against its limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, the list of what is not met or not built yet, which
`make test` prints.

| Command | What it does |
|---|---|
| `make test` | `signoff run` on each configuration in `signoff/` with `-j` of twice the cores (every configuration runs, and the target fails at the end if one failed), and beside it the unit tests (measurement code, model, block-parameter chain), whose output follows |
| `make sim` | the receiver bench at the typical corner, printing its figures |
| `make trim CORNER=tt [FLO=169.4e6]` | the production trim on the model at one corner and LO, ending with its report |
| `make phases` | the phase generator bench at the typical corner |
| `make logic` | the phase generator RTL bench and reset test in Icarus, printing the failed checks |
| `make flow` | the phase generator RTL through the kit's OpenROAD flow into build/flow, printing setup and hold slack (worst of the slow and fast corners) and route violations |
| `make layout` | the switch array's and the LNA's GDS into build/layout (`make layout_png` redraws doc/switch_array.png and doc/lna.png) |
| `make extracted` | Magic's netlists of the array and the LNA (`signoff extract`), then the merged copies that the whole-circuit benches simulate |
| `make matching` | the p and n sides of each branch bus from the merged extraction: totals, time-constant ratios and couplings |
| `make compression` | the input 1 dB compression point at tt from a single-tone level sweep, with each block's gain change (outside CI) |
| `make plots` | the datasheet's plots from the model's trim at tt over the LO range (needs matplotlib, outside CI) |
| `make branches`, `make front_end`, `make edges`, `make connections` | block benches at the typical corner |

`.ci/run` installs what the checks use and calls `make test`.

The last full run of `.ci/run` on a clean clone (revision ca96d31, 8 cores, `signoff run -j 16`,
2026-12-22, with an empty HOME and shared/ beside it) took 48.5 minutes of wall time: both layouts and
their extractions in under a minute, 38.8 minutes for the rows of isehr10, 5.9 minutes for its four planted
faults, under a minute for the LNA's configuration (DRC, LVS, extraction, s11_lna and its layout fault)
and 3.4 minutes for the switch array's (DRC, LVS, extraction, hrr3_core and its layout fault). The unit
tests ran beside the sign-off runs and took 6.1 minutes there. isehr10 ended SIGNOFF OPEN (pending:
pd_current and model_hrr_error) and the other two SIGNOFF PASS. Each bench's runs took the minutes below
in that run, from the first to the last file of a run's folder, with the other benches sharing the cores,
against the allowance that the configuration gives them. The runs start in the order of the rows, sixteen
at a time, so the linearity run, whose row stands behind the forty mismatch samples, started 22 minutes in
and ended the rows of isehr10 (design notes, Sign-off threads). A second run on the next revision,
5d78e88, which changed only documents and the results table's generator, gave the same figures in
50.8 minutes (42.5 for the rows of isehr10, 5.5 for its faults).

| Bench | Runs | Minutes a run | Allowance |
|---|---|---|---|
| receiver | 4 corners, block benches, the model's search and four transients each | 21.5 (ss_hot) to 27.4 (ff_cold) | 90 |
| trim_ratio | tt, three transients | 25.6 | 90 |
| trim_cs | tt, four transients | 25.6 | 90 |
| linearity | tt, two 260 ns transients | 16.7 | 90 |
| mismatch | 40 samples at ss_cold | 3.0 to 4.9 | 20 |
| phases | 4 corners at 1.0 and 1.5 GHz, and the 4 corners of pd_phase_settle | 2.9 to 12.8 | 30 |
| powerdown | 4 corners at -40 and 85 C and 1.08 and 1.32 V, and tt | 0.2 to 0.3 | 30 |
| powerdown_clock | 4 corners | 2.0 to 2.1 | 30 |
| wakeup | 4 corners | 0.4 | 30 |
| startup | 4 corners, two ramps | under 0.5 | 30 |
| lna, noise, logic | 4 corners, tt, no corner | under 0.1 | 30 |
| flow | no corner | 3.0 | 30 |
| lna_alone (lna) | 4 corners on Magic's netlist | under 0.1 | 30 |
| array (switch_array) | 4 corners, two transients each on Magic's netlist | 2.7 to 3.2 for both | 45 |

The planted faults rerun the phases bench at its eight points (window swap), run `make trim CORNER=tt` with
B's load left without its scaling, run the powerdown bench at tt with the start-up branch free in
power-down, run the RTL testbench with ring B on the rising edge, run LVS on the array with one switch on
the wrong branch bus, and run LVS on the LNA with one CS piece's gate on the CG gate line. A machine with
two cores would need about four times the wall time, past CI's limit.
