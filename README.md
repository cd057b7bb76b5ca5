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
-40 to 85 C.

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
            +-------------------------------+               +-----------------+
```

## Results

Every row of the specification and the project's own rows, at each corner, from the sign-off run of
`.ci/run` on a clean clone of revision 8b11436 (2026-12-21). Whole-circuit figures are on transistors with
the switch array from its extraction (capacitance only) and the other blocks from their schematics, at the
codes that the model's search picked at that corner, and HRR and gain are the worst of the five paths at
f_LO 200 MHz and IF 10 MHz. The table is made by `doc/results_table.py` from the run's values.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| hrr3 | at least 38 dB | 58.65 | 61.93 | 61.01 | 56.63 | whole circuit on transistors, switch array extracted |
| hrr5 | at least 38 dB | 63.75 | 62.65 | 65.73 | 61.27 | whole circuit on transistors, switch array extracted |
| hrr7 | at least 38 dB | 59.19 | 57.88 | 58.54 | 58.68 | whole circuit on transistors, switch array extracted |
| gain_typical | at least 12 dB | 14.21 |  |  |  | whole circuit on transistors, switch array extracted |
| gain | at least 9 dB | 14.21 | 13.25 | 13.33 | 14.9 | whole circuit on transistors, switch array extracted |
| s11 | at most -9 dB | -15.51 | -14.97 | -13.84 | -15.98 | LNA schematic |
| phase_settle (fclk=1.0g) | at most 20 | 3.784 | 4.14 | 4.132 | 3.381 | phase generator schematic on the extracted array's gates |
| phase_settle (fclk=1.5g) | at most 20 | 4.1 | 4.833 | 4.822 | 3.795 | phase generator schematic on the extracted array's gates |
| phase_overlap (fclk=1.0g) | at most 1 | 1 | 1 | 1 | 1 | phase generator schematic on the extracted array's gates |
| phase_overlap (fclk=1.5g) | at most 1 | 1 | 1 | 1 | 1 | phase generator schematic on the extracted array's gates |
| power | at most 40 mW | 31.17 |  |  |  | whole circuit on transistors, switch array extracted |
| bias_startup (ramp=10n) | at most 2 us | 0.04162 | 0.05934 | 0.05715 | 0.04715 | bias schematic |
| bias_startup (ramp=100u) | at most 2 us | 0 | 0 | 0 | 0 | bias schematic |
| model_gain | at most 0.5 dB | 0.1812 | 0.227 | 0.2517 | 0.1835 | model against the whole circuit, switch array extracted |
| trim_ratio | at most 0 | 0 |  |  |  | whole circuit on transistors, switch array extracted |
| trim_cs | at most 0 | 0 |  |  |  | whole circuit on transistors, switch array extracted |
| mismatch_yield (mean of 40 samples) | at least 0.9 |  | 1 |  |  | model on mismatch samples of block benches, switch array extracted |
| logic_bench | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_setup | at least 0 ns | 0 |  |  |  | routed layout, OpenROAD |
| logic_hold | at least 0 ns | 0.0896 |  |  |  | routed layout, OpenROAD |
| logic_route | at most 0 | 0 |  |  |  | routed layout, OpenROAD |
| nf | at most 5 dB, stretch | 4.619 |  |  |  | LNA and branch schematics, .noise |
| iip3 | at least -10 dBm, stretch | -5.319 |  |  |  | whole circuit on transistors, switch array extracted |
| gr_margin | at least 3 | 15 | 15 | 15 | 15 | model's search on block benches, switch array extracted |
| cs_margin | at least 3 | 7 | 6 | 4 | 6 | model's search on block benches, switch array extracted |
| trim_end_codes (mean of 40 samples) | at most 0, stretch |  | 0 |  |  | model on mismatch samples of block benches, switch array extracted |
| hrr3_core | at least 38 dB | 52.9 | 49.01 | 53.44 | 52.77 | switch array alone, Magic's extraction |

Both configurations ended SIGNOFF PASS. Every binding row is met at every
corner, trim_ratio among them (the model's pick 16 lies 7.5 dB and 3.3 dB below its neighbours on
transistors at tt). The stretch row iip3 reads -5.3 dBm, but its IM3 slope between the two levels is 2.2,
outside 2.5 to 3.5, so the figure is no weakly nonlinear IIP3 and stands in `signoff/pending` as iip3_slope
(design notes, Linearity bench). The datasheet (doc/datasheet.rst) gives the same figures with more detail.

### From schematic to extraction

The change of each receiver figure at tt from the schematic array with estimated wire loads (sign-off run
on a clean clone of 67d79f5), to the first drawn array (1588f94) and to the array with matched buses
(8b11436). The last column also carries the three-finger gate devices, the coarser trim steps and the
sixteen-node model, so its model figures and codes differ for those reasons as well.

| Figure at tt | Schematic array | First drawn array | Matched buses |
|---|---|---|---|
| conversion gain, worst path (dB) | 14.27 | 14.21 | 14.21 |
| HRR3 after trim (dB) | 58.4 | 59.3 | 58.7 |
| HRR5 after trim (dB) | 63.7 | 61.7 | 63.8 |
| HRR7 after trim (dB) | 59.0 | 54.6 | 59.2 |
| power (mW) | 30.7 | 30.8 | 31.2 |
| model conversion gain against the transistors (dB) | 0.13 | 0.18 | 0.18 |
| model HRR3 / HRR5 / HRR7 after trim (dB) | 58.3 / 62.6 / 59.0 | 56.3 / 62.2 / 58.0 | 51.8 / 62.4 / 68.2 |
| gr_trim, cs_trim picked | 16, 7 | 16, 7 | 16, 8 |
| one-LSB neighbours below the gr_trim pick | 0 | 1 | 0 |
| one-LSB neighbours below the cs_trim pick | 0 | 0 | 0 |

On the first drawn array the p and n sides of each branch bus differed by 6 to 54 % in capacitance and the
later phases coupled 18 to 21 fF onto b against 4 to 8 fF from the earlier ones, which cost 4.4 dB of HRR7.
The redrawn buses run as twisted p and n pairs, so the sides match within 0.7 % and every phase couples onto
both sides of a branch within 0.6 fF (`make matching`, design notes, Matched branch buses), and HRR7 is back
at the schematic's figure. The model now carries the buses' capacitance and one resistance a connection, and
the 0.72 % gr_trim step puts the transistors' optimum 0.10 to 0.19 code from the model's at tt, ss_hot and
ff_cold (design notes, Model switch network on the extracted array).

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
| spice/phase_generator.spice | synchroniser, clock gate, windows, rings, phase gates and drivers on sg13g2_stdcell cells |
| spice/bias.spice | constant-gm reference, start-up and trim mirrors |
| layout/switch_array.py | the drawn switch array and path capacitors (klayout.db script on the kit's PCells) |
| layout/lna.py | the drawn LNA (klayout.db script on the kit's PCells) |
| layout/merge_fingers.py | the whole-circuit benches' netlists of the extracted array and LNA, fingers merged back and named after the schematic |
| benches/matching.py | the matching of the branch buses' p and n sides, from the merged extraction (`make matching`) |
| benches/linearity.py | the two-tone whole-circuit bench for the in-band IIP3 |
| benches/compression.py | single-tone level sweep for the input 1 dB compression point and each block's gain change (`make compression`, outside CI) |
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
| `make test` | unit tests (measurement code, model, block-parameter chain), then `signoff run` on each configuration in `signoff/` |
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

The last full run of `.ci/run` on a clean clone (revision 8b11436, 8 cores, `signoff run -j 8`, 2026-12-21,
with an empty HOME) took 58.9 minutes of wall time: 2.0 minutes of unit tests, the layout and its
extraction in under a minute, 41.9 minutes for the rows of isehr10, 8.8 minutes for its three planted faults
and 6.5 minutes for the switch array's configuration (DRC, LVS, extraction, hrr3_core and the layout
fault). isehr10 and switch_array both ended SIGNOFF PASS. Each bench's runs took the minutes below in that
run, from the start of a run to its last file, with the other benches sharing the cores, against the
allowance that the configuration gives them.

| Bench | Runs | Minutes a run | Allowance |
|---|---|---|---|
| receiver | 4 corners, block benches, the model's search and four transients each | 18.4 (ss_hot) to 30.6 (ss_cold) | 60 |
| trim_ratio | tt, three transients | 21.0 | 60 |
| trim_cs | tt, four transients | 21.8 | 60 |
| linearity | tt, two transients | 8.1 | 60 |
| mismatch | 40 samples at ss_cold | 0.9 to 3.9 | 20 |
| phases | 4 corners at 1.0 and 1.5 GHz | 4.1 to 9.9 | 30 |
| startup | 4 corners, two ramps | 0.03 to 0.3 | 30 |
| lna, noise, logic | 4 corners, tt, no corner | under 0.1 | 30 |
| flow | no corner | 1.2 | 15 |
| array (switch_array) | 4 corners, two transients each on Magic's netlist | 5.3 to 5.6 for both | 45 |

The planted faults rerun the phases bench at its eight points (window swap), run `make trim CORNER=tt` with
B's load left without its scaling, run the RTL testbench with ring B on the rising edge, and run LVS on the
array with one switch on the wrong branch bus. The whole-circuit transients ran with some twenty ngspice
processes sharing the eight cores. A machine with two cores would need about four times the wall time, past
CI's limit.
