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
`.ci/run` on a clean clone of revision 895969d (2026-12-22). Whole-circuit figures are on transistors with
the switch array and the LNA from their extractions (capacitance only) and the other blocks from their
schematics, at the codes that the model's search picked at that corner, and HRR and gain are the worst of
the five paths at f_LO 200 MHz and IF 10 MHz. The table is made by `doc/results_table.py` from the run's
values.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| hrr3 | at least 38 dB | 58.31 | 61.22 | 60.04 | 56.51 | whole circuit on transistors, switch array and LNA extracted |
| hrr5 | at least 38 dB | 63.94 | 64.95 | 65.64 | 61.2 | whole circuit on transistors, switch array and LNA extracted |
| hrr7 | at least 38 dB | 59.12 | 58.51 | 58.6 | 58.39 | whole circuit on transistors, switch array and LNA extracted |
| gain_typical | at least 12 dB | 14.29 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| gain | at least 9 dB | 14.29 | 13.31 | 13.38 | 14.93 | whole circuit on transistors, switch array and LNA extracted |
| s11 | at most -9 dB | -16.33 | -15.64 | -14.34 | -16.85 | LNA extracted, branch schematics |
| phase_settle (fclk=1.0g) | at most 20 | 3.784 | 4.14 | 4.132 | 3.381 | phase generator schematic on the extracted array's gates |
| phase_settle (fclk=1.5g) | at most 20 | 4.1 | 4.833 | 4.822 | 3.795 | phase generator schematic on the extracted array's gates |
| phase_overlap (fclk=1.0g) | at most 1 | 1 | 1 | 1 | 1 | phase generator schematic on the extracted array's gates |
| phase_overlap (fclk=1.5g) | at most 1 | 1 | 1 | 1 | 1 | phase generator schematic on the extracted array's gates |
| power | at most 40 mW | 31.18 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| bias_startup (ramp=10n) | at most 2 us | 0.04127 | 0.05961 | 0.05732 | 0.04701 | bias schematic |
| bias_startup (ramp=100u) | at most 2 us | 0 | 0 | 0 | 0 | bias schematic |
| model_gain | at most 0.5 dB | 0.01551 | 0.06802 | 0.09508 | 0.02973 | model against the whole circuit, switch array and LNA extracted |
| trim_ratio | at most 0 | 0 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| trim_cs | at most 0 | 0 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| mismatch_yield (mean of 40 samples) | at least 0.9 |  | 1 |  |  | model on mismatch samples of block benches, switch array and LNA extracted |
| logic_bench | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_setup | at least 0 ns | 0 |  |  |  | routed layout, OpenROAD |
| logic_hold | at least 0 ns | 0.0896 |  |  |  | routed layout, OpenROAD |
| logic_route | at most 0 | 0 |  |  |  | routed layout, OpenROAD |
| nf | at most 5 dB, stretch | 4.589 |  |  |  | LNA extracted, branch schematics, .noise |
| iip3 | at least -10 dBm, stretch | -0.4944 |  |  |  | whole circuit on transistors, switch array and LNA extracted |
| gr_margin | at least 3 | 15 | 15 | 15 | 15 | model's search on block benches, switch array and LNA extracted |
| cs_margin | at least 3 | 7 | 6 | 4 | 5 | model's search on block benches, switch array and LNA extracted |
| model_hrr_error | at most 3 dB | 1.348 | 1.708 | 2.062 | 1.414 | model against the whole circuit, switch array and LNA extracted |
| trim_end_codes (mean of 40 samples) | at most 0, stretch |  | 0 |  |  | model on mismatch samples of block benches, switch array and LNA extracted |
| hrr3_core | at least 38 dB | 52.9 | 49.01 | 53.44 | 52.77 | switch array alone, Magic's extraction |
| s11_lna | at most -9 dB | -14.62 | -14.23 | -13.25 | -15.06 | LNA alone, Magic's extraction, branch schematics |

All three configurations ended SIGNOFF PASS. Every binding row is met at every corner, trim_ratio among
them (the model's pick 16 lies 7.3 dB and 3.1 dB below its neighbours on transistors at tt). The stretch
row iip3 reads -0.49 dBm from two tones at f_LO + 15 and + 20 MHz at -30 and -24 dBm a tone, where the
IM3 slope is 2.78 to 2.96 on the five paths (design notes, Linearity bench). The input 1 dB compression
point is -13.2 dBm at tt, set by the switch array (`make compression`, outside CI). The model's HRR lies
within 1.35 to 2.06 dB of the transistors' at the four corners (row model_hrr_error). The pending list
holds only the parts not built yet, the on-chip trim search and the power-down mode. The datasheet
(doc/datasheet.rst) gives the same figures with more detail.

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
take about a minute at tt. A gr_trim code moves B/A by about 0.72 % (front-end bench at tt, schematic) and a cs_trim code moves the CS current
by 5.4 %.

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

The last full run of `.ci/run` on a clean clone (revision 895969d, 8 cores, `signoff run -j 8`, 2026-12-22,
with an empty HOME and shared/ beside it) took 86.1 minutes of wall time: 4.3 minutes of unit tests, both
layouts and their extractions in under a minute, 64.2 minutes for the rows of isehr10, 9.8 minutes for its
three planted faults, under a minute for the LNA's configuration (DRC, LVS, extraction, s11_lna and its
layout fault) and about 7 minutes for the switch array's (DRC, LVS, extraction, hrr3_core and its layout
fault). All three configurations ended SIGNOFF PASS. Each bench's runs took the minutes below in that run,
from the start of a run to its last file, with the other benches sharing the cores, against the allowance
that the configuration gives them. The receiver's transients run at a 10 ps step ceiling (design notes,
HRR of single paths against the step ceiling), which makes the ss_cold receiver the longest run of CI.

| Bench | Runs | Minutes a run | Allowance |
|---|---|---|---|
| receiver | 4 corners, block benches, the model's search and four transients each | 27.6 (ss_hot) to 45.9 (ss_cold) | 60 |
| trim_ratio | tt, three transients | 29.0 | 60 |
| trim_cs | tt, four transients | 30.8 | 60 |
| linearity | tt, two 260 ns transients | 16.4 | 60 |
| mismatch | 40 samples at ss_cold | 1.4 to 6.8 | 20 |
| phases | 4 corners at 1.0 and 1.5 GHz | 4.2 to 12.0 | 30 |
| startup | 4 corners, two ramps | under 0.5 | 30 |
| lna, noise, logic | 4 corners, tt, no corner | under 0.1 | 30 |
| flow | no corner | 1.2 | 15 |
| lna_alone (lna) | 4 corners on Magic's netlist | under 0.1 | 30 |
| array (switch_array) | 4 corners, two transients each on Magic's netlist | 5.8 to 6.9 for both | 45 |

The planted faults rerun the phases bench at its eight points (window swap), run `make trim CORNER=tt` with
B's load left without its scaling, run the RTL testbench with ring B on the rising edge, run LVS on the
array with one switch on the wrong branch bus, and run LVS on the LNA with one CS piece's gate on the CG
gate line. The whole-circuit transients ran with some twenty ngspice
processes sharing the eight cores. A machine with two cores would need about four times the wall time, past
CI's limit.
