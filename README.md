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

The datasheet (doc/datasheet.rst) gives every figure of the specification at each corner with its source.
The whole-circuit figures come from the transistors with the switch array from its extraction, at the codes
that the model's search picked at that corner, and HRR is the worst of the five paths. At the last sign-off
run of `.ci/run` on a clean clone (revision 1588f94, 2026-12-21) every row was met at every corner but one.
On the extracted array the gr_trim pick at tt has a neighbour with a lower residue (code 17, 1.9 dB below
the pick 16), so trim_ratio stands open in `signoff/pending`. The lowest rejection after trim is 52.9 dB
(HRR7 at ss_cold), the lowest conversion gain 13.24 dB (ss_cold), and power at tt is 30.8 mW. The model's
conversion gain lies within 0.22 dB of the transistors' at every corner, and 40 of 40 mismatch samples hold
35 dB after trim.

The table gives the change of each receiver figure at tt when the array moved from its schematic with
estimated wire loads (sign-off run on a clean clone of 67d79f5) to its extraction (sign-off run on
1588f94). Both are whole-circuit transients of the same benches at the codes that the model picked.

| Figure at tt | Schematic array | Extracted array | Change |
|---|---|---|---|
| conversion gain, worst path (dB) | 14.27 | 14.21 | -0.06 |
| HRR3 after trim (dB) | 58.4 | 59.3 | +0.9 |
| HRR5 after trim (dB) | 63.7 | 61.7 | -2.0 |
| HRR7 after trim (dB) | 59.0 | 54.6 | -4.4 |
| power (mW) | 30.7 | 30.8 | +0.1 |
| model conversion gain against the transistors (dB) | 0.13 | 0.18 | +0.05 |
| model HRR3 / HRR5 / HRR7 after trim (dB) | 58.3 / 62.6 / 59.0 | 56.3 / 62.2 / 58.0 | -2.0 / -0.4 / -1.0 |
| gr_trim, cs_trim picked | 16, 7 | 16, 7 | none |
| one-LSB neighbours below the gr_trim pick | 0 | 1 | +1 |
| one-LSB neighbours below the cs_trim pick | 0 | 0 | none |

The drawn wiring is the likely cause of the HRR7 drop and the gr_trim shift. The branch buses carry about
280 fF a line on a and c and 570 fF on b, against 45 and 90 fF estimated, and the drain taps that cross the
phase lines couple about 21 fF from each of ph4 to ph9 onto the b buses, which injects LO charge at the
phase edges. The phase lines' own load (about 240 fF each) reaches the model through the edges bench, but
the bus loads and the couplings do not, because the front-end bench loads each branch with copies of the
switches alone. One receiver transient at
tt took 623 s on the merged extraction and 568 s on the schematic, each beside other runs on the machine
(design notes, Switch array layout).

## Production trim

The trim runs on the model with the block parameters of the part under test, so no whole-circuit simulation
is needed to pick the codes. `make trim CORNER=tt` runs it at one corner of the specification.

1. The front-end bench finds, by .ac, the loaded voltage of each branch output side at f_LO + IF and at 3, 5
   and 7 f_LO + IF for every gr_trim code (cs_trim 8) and every cs_trim code (gr_trim 16), and each side's
   output resistance.
2. The edges bench runs the phase generator on the switch array's gates from reset, and keeps the twenty
   half-supply crossings of one settled LO period.
3. The connections bench finds the connection resistance and the zero-slot resistance at the branch output
   level, and the path capacitance.
4. The model applies a tone at 3 f_LO + IF, steps gr_trim over its 32 codes, and keeps the code with the
   smallest IF residue on the worst path.
5. The model then applies a tone at f_LO + IF, steps cs_trim over its 16 codes at that gr_trim, and keeps
   the code with the smallest common mode (if_p + if_n)/2 at the tone frequency on the worst path.

The procedure prints every code's residue, both picks and their distance to the ends of the words, and the
conversion gain and HRR before and after trim. It fails when a pick is an end code, where the optimum may lie
outside the word. The three block benches and the search take about a minute at tt.

## Model

model/ holds a real-number SystemVerilog model of the receiver, run in Icarus Verilog. Its switch network has
sixteen nodes, the ten path plates and the six branch sides. Each side is a Thevenin source V (1 + r_out / r_load)
behind its output resistance r_out, where V is the loaded voltage from the front-end bench and r_load the mean
connection resistance (half of it for B, which serves two paths). Phase k closes weight (k - 2p) mod 10 on path p
through that connection's own resistance, and the zero slot through its own. The nodes follow
C dx/dt = -G x + drive v, where C holds c_path + c_pin on the plates and every capacitance that the array's
netlist puts among the sixteen nodes and to ground, read by the connections bench. The network is stepped by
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
| layout/merge_fingers.py | the whole-circuit benches' netlist of the extracted array, fingers merged back |
| rtl/phase_generator.sv | the phase generator's logic in SystemVerilog, with its Icarus testbench and reset test |
| flow/ | the phase generator's OpenROAD flow: configuration, constraints, hooks and the slack and route bench |
| model/ | the receiver's real-number model and its trim search (SystemVerilog) |
| benches/ | ngspice testbenches, the block parameter benches, the trim procedure and the whole-circuit runner |
| measure/ | measurement code (phasors, harmonic rejection, phase timing, switch map, netlist checks, parameter files, the model's runner) |
| tests/ | unit tests, the model's test cases and the planted faults |
| doc/datasheet.rst | the datasheet |
| doc/design_review.rst | the design review table |
| doc/design_notes.rst | design failures met, with their causes and fixes |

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
| `make trim CORNER=tt` | the production trim on the model at one corner |
| `make phases` | the phase generator bench at the typical corner |
| `make logic` | the phase generator RTL bench and reset test in Icarus, printing the failed checks |
| `make flow` | the phase generator RTL through the kit's OpenROAD flow into build/flow, printing setup and hold slack (worst of the slow and fast corners) and route violations |
| `make layout` | the switch array's GDS into build/layout (`make layout_png` redraws doc/switch_array.png) |
| `make extracted` | Magic's netlist of the array (`signoff extract`), then the merged copy that the whole-circuit benches simulate |
| `make matching` | the p and n sides of each branch bus from the merged extraction: totals, time-constant ratios and couplings |
| `make plots` | the datasheet's plots from the model's trim at tt over the LO range (needs matplotlib, outside CI) |
| `make branches`, `make front_end`, `make edges`, `make connections` | block benches at the typical corner |

`.ci/run` installs what the checks use and calls `make test`.

The last full run of `.ci/run` on a clean clone (revision 1588f94, 8 cores, `signoff run -j 8`, 2026-12-21)
took 74.5 minutes of wall time: 1.4 minutes of unit tests, the layout and its extraction in under a minute,
48.9 minutes for the rows of isehr10, 16.3 minutes for its three planted faults and 8.5 minutes for the
switch array's configuration (DRC, LVS, extraction, hrr3_core and the layout fault). isehr10 ended SIGNOFF
OPEN with trim_ratio the only failing item, and switch_array ended SIGNOFF PASS. Each bench's runs took the
minutes below in that run, with the other benches sharing the cores, against the allowance that the
configuration gives them.

| Bench | Runs | Minutes a run | Allowance |
|---|---|---|---|
| receiver | 4 corners, four transients each | 24 (ss_hot) to 42 (ss_cold) | 60 |
| trim_ratio | tt, three transients | 30 | 60 |
| trim_cs | tt, four transients | 32 | 60 |
| mismatch | 40 samples at ss_cold | 1.4 to 4.9 | 20 |
| phases | 4 corners at 1.0 and 1.5 GHz | 5.7 to 14.2 | 30 |
| startup | 4 corners, two ramps | 0.1 to 0.5 | 30 |
| lna, noise, logic | 4 corners, tt, no corner | under 0.1 | 30 |
| flow | no corner | 1.8 | 15 |
| array (switch_array) | 4 corners, two transients each on Magic's netlist | 6.7 to 7.1 a transient | 45 |

The planted faults rerun the phases bench at its eight points (window swap), run `make trim CORNER=tt` with
B's load left without its scaling, run the RTL testbench with ring B on the rising edge, and run LVS on the
array with one switch on the wrong branch bus. In CI the receiver's whole-circuit transients took 24 to 42 minutes
on the merged extraction against 19 to 36 minutes on the schematic array in the run before, with some twenty
ngspice processes sharing the eight cores. A machine with two cores would need about four
times the wall time, past CI's limit.
