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

All figures are from schematic simulations (SPICE netlists with junction areas and estimated wire loads, no
extracted layout) unless marked as the model's. Transistor figures come from the whole circuit at the codes
that the model's search picked at that corner, and HRR is the worst of the five paths. The receiver figures
come from the sign-off run of `.ci/run` on a clean clone of this revision (2026-12-21), bench by bench as the
last column names.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| conversion gain, worst path (dB) | >= 12 at tt, >= 9 | 14.27 | 13.25 | 13.40 | 14.97 | receiver |
| HRR3 after trim (dB) | >= 38 | 58.4 | 60.3 | 59.4 | 55.8 | receiver |
| HRR5 after trim (dB) | >= 38 | 63.7 | 65.2 | 66.3 | 61.7 | receiver |
| HRR7 after trim (dB) | >= 38 | 59.0 | 56.6 | 57.9 | 59.2 | receiver |
| gr_trim, cs_trim picked by the model | | 16, 7 | 15, 8 | 16, 12 | 16, 4 | receiver |
| HRR3 / HRR5 / HRR7, model, untrimmed (dB) | | 58.3 / 62.6 / 59.0 | 59.6 / 63.8 / 58.3 | 61.2 / 64.6 / 58.6 | 54.9 / 60.4 / 59.1 | receiver |
| HRR3 / HRR5 / HRR7, model, trimmed (dB) | | 58.3 / 62.6 / 59.0 | 59.9 / 63.9 / 57.6 | 61.2 / 64.6 / 58.6 | 54.9 / 60.4 / 59.1 | receiver |
| model conversion gain against the transistors (dB) | <= 0.5 | 0.13 | 0.17 | 0.19 | 0.13 | receiver |
| power at 1 GHz clock (mW) | <= 40 at tt | 30.7 | 18.2 | 25.0 | 36.8 | receiver |
| one-LSB neighbours below the gr_trim pick, transistors | 0 | 0 | | | | trim_ratio |
| one-LSB neighbours below the cs_trim pick, transistors | 0 | 0 | | | | trim_cs |
| samples with model HRR3, HRR5, HRR7 >= 35 dB after trim | >= 90 % of 40 | | 40 of 40 | | | mismatch |
| S11, worst from 100 to 300 MHz (dB) | <= -9 | -15.5 | -14.9 | -13.8 | -15.9 | lna |
| phase settling, worst of 5 releases (clock cycles), 1.0 / 1.5 GHz | <= 20 | 3.8 / 4.1 | 4.1 / 4.8 | 4.1 / 4.8 | 3.4 / 3.8 | phases |
| phases high at once, most (1.0 and 1.5 GHz) | <= 1 | 1 | 1 | 1 | 1 | phases |
| dead time between phases, least (ps), 1.0 / 1.5 GHz | | 28.5 / 30.8 | 60.5 / 82.5 | 53.5 / 76.1 | 19.6 / 19.9 | phases |
| bias settling after a 10 ns / 100 us ramp (us) | <= 2 | 0.042 / 0 | 0.060 / 0 | 0.058 / 0 | 0.046 / 0 | startup |
| reference current (uA) | 20 to 100 | 50.0 | 30.6 | 49.5 | 48.3 | startup |
| NF at 200 MHz from .noise (dB), an estimate | <= 5 (stretch, tt) | 4.59 | | | | noise |

In the mismatch run (40 fixed-seed samples at ss_cold, model after trim) the worst of HRR3, HRR5 and HRR7 was
37.7 dB at the least and the worst HRR3 42.7 dB on average. Untrimmed, 4 of the 40 samples fell below 35 dB
(33.0 dB at the least). The samples' edge spread was 3.2 to 9.9 ps rms, their least dead time between phases
38.9 ps, and their gr_trim picks ran from code 7 to code 30, so one sample kept only one code of range.

Before the branch output levels were matched, the untrimmed HRR3 at gr_trim 16 and cs_trim 8 was 42.1 dB at tt
and 36.3 dB at ss_hot (first full sign-off run). The model finds HRR3 nearly the same before and after trim at
every corner, because with equal branch levels the gain-ratio optimum sits at or next to the nominal code.
On transistors at tt the gr_trim pick (code 16) lies 4.6 dB below code 15 and only 0.03 dB below code 17, and
the cs_trim pick (code 7) lies 2.8 dB below both neighbours. At the crossings of the ranges every row held,
but at ff, 1.32 V, -40 C with wcs passives the cs_trim optimum is code 1, short of the plan's three codes
from either end (make crossings, doc/design_notes.rst), and stands in `signoff/pending`.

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

model/ holds a real-number SystemVerilog model of the receiver, run in Icarus Verilog. Each branch side is a
Thevenin source V (1 + r_out / r_load) behind its output resistance r_out, where V is the loaded voltage from
the front-end bench and r_load the connection resistance (half of it for B, which serves two paths). A side
node with closed conductances g_i to capacitors i sits at (V_th + r_out sum g_i x_i) / (1 + r_out sum g_i),
which solves B's shared outputs with both of their paths. Each capacitor follows
(c_path + c_pin) dx/dt = sum g_i (v - x) + (x_pair - x) (1 / r_pair + z / r_zero), where z is 1 while one of the
path's zero-slot phases is high, and phase k closes weight (k - 2p) mod 10 on path p. The network is stepped
by the trapezoidal rule at no more than 5 ps, split exactly at the twenty measured edges, and the periodic
steady state in the LO period comes from the period's transition matrix, so nothing settles. The IF phasor
and the common mode at the tone frequency are Fourier integrals over one LO period. The model's tests
compare it with an independent calculation of the same network (tests/exact_switched_rc.py) and with the
harmonic-rejection formula for a 1 % B/A error.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, DC level about 0.27 V set inside; the board supplies the DC block |
| clk | input | clock at 5 f_LO (0.5 to 1.5 GHz), CMOS levels |
| rst_n | input | active-low reset; clears both rings, stops the gated clock and holds every phase low |
| gr_trim[4:0] | input | gain-ratio word, current of branch B, about 0.45 % a code; 16 is nominal |
| cs_trim[3:0] | input | CS word, current of the LNA's CS device, about +-20 % over the word; 8 is nominal |
| if_p[4:0], if_n[4:0] | output | five differential IF outputs, path p at 72 degrees times p; DC level is the branch output level |
| vdd, vss | supply | 1.08 to 1.32 V |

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
| `make plots` | the datasheet's plots from the model's trim at tt over the LO range (needs matplotlib, outside CI) |
| `make branches`, `make front_end`, `make edges`, `make connections` | block benches at the typical corner |

`.ci/run` installs what the checks use and calls `make test`.

The last full run of `.ci/run` on a clean clone (8 cores, `signoff run -j 8`, 2026-12-21) took 53.4 minutes of
wall time: 1.4 minutes of unit tests, 43.1 minutes for the specification's rows and 8.8 minutes for the two
planted faults. Each bench's runs took the minutes below in that run, with the other benches sharing the
cores, against the allowance that the configuration gives them.

| Bench | Runs | Minutes a run | Allowance |
|---|---|---|---|
| receiver | 4 corners, four transients each | 21 (ss_hot) to 37 (ss_cold) | 60 |
| trim_ratio | tt, three transients | 26 | 60 |
| trim_cs | tt, four transients | 27 | 60 |
| mismatch | 40 samples at ss_cold | 1.4 to 3.9 | 20 |
| phases | 4 corners at 1.0 and 1.5 GHz | 5.2 to 13.1 | 30 |
| startup | 4 corners, two ramps | 0.1 to 0.4 | 30 |
| lna, noise | 4 corners, tt | under 0.1 | 30 |

The planted faults rerun the phases bench at its eight points (window swap) and run `make trim CORNER=tt`
with B's load left without its scaling. One whole-circuit transient of 120 ns took 10.2 minutes on one thread
at tt with a 20 ps step ceiling while six ran side by side, and 19 to 36 minutes when some twenty ngspice
processes shared the eight cores, as in CI. A machine with two cores would need about four times the wall
time, past CI's limit.
