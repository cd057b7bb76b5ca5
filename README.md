# isehr10

isehr10 is a harmonic-rejecting N-path downconverter macro for 100 to 300 MHz on IHP SG13G2. A CG-CS
noise-cancelling LNA makes a differential RF signal, three pseudo-differential branch amplifiers weight it by
1, 1.618 and 1, and ninety NMOS switches driven by ten non-overlapping 1/10-duty phases commutate the branches
onto five differential capacitor paths. The weights sample a sine of the LO, so the 3rd, 5th and 7th LO
harmonics cancel on every path, and the five paths are five IF outputs 72 degrees apart. The phases come from
two 5-stage shift-register rings on complementary edges of a clock at 5 f_LO. A constant-gm bias feeds every
block and carries two trim words, one for the gain ratio of the middle branch and one for the LNA's CS
current. The supply is 1.08 to 1.32 V and the temperature -40 to 85 C.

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

All figures below are from schematic simulations (SPICE netlists with junction areas and estimated wire
loads, no extracted layout) of the whole transistor circuit or of its block benches, made by the first full
sign-off run (`.ci/run` on a clean clone, 2026-12-20) unless the row says otherwise. The receiver ran at the
nominal trim codes (gr_trim 16, cs_trim 8), because the model's trim search is not built, so its harmonic
rejection is untrimmed. The specification asks for HRR after trim.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| conversion gain, worst path (dB) | >= 12 at tt, >= 9 | 14.29 | 13.24 * | 13.19 | 15.15 | receiver |
| HRR3, worst path, untrimmed (dB) | >= 38 after trim | 42.1 | 41.9 * | **36.3** | 45.8 | receiver |
| HRR5, worst path, untrimmed (dB) | >= 38 after trim | 63.0 | 64.7 * | 65.2 | 61.1 | receiver |
| HRR7, worst path, untrimmed (dB) | >= 38 after trim | 59.4 | 58.7 * | 64.1 | 57.6 | receiver |
| power at 1 GHz clock (mW) | <= 40 at tt | 28.2 | 16.8 * | 22.6 | 34.2 | receiver |
| S11, worst from 100 to 300 MHz (dB) | <= -9 | -15.5 | -14.9 | -13.8 | -15.9 | lna |
| phase settling, worst of 5 releases (clock cycles), 1.0 / 1.5 GHz | <= 20 | 3.8 / 4.1 | 4.1 / 4.8 | 4.1 / 4.8 | 3.4 / 3.8 | phases |
| phases high at once, most (1.0 and 1.5 GHz) | <= 1 | 1 | 1 | 1 | 1 | phases |
| dead time between phases, least (ps), 1.5 GHz | | 30.8 | 82.5 | 76.1 | 19.9 | phases |
| bias settling after a 10 ns / 100 us ramp (us) | <= 2 | 0.042 / 0 | 0.060 / 0 | 0.058 / 0 | 0.047 / 0 | startup |
| reference current (uA) | 20 to 100 | 50.0 | 30.6 | 49.5 | 48.3 | startup |
| NF at 200 MHz from .noise (dB), an estimate | <= 5 (stretch, tt) | 4.59 | | | | noise |

The full run's receiver used reltol 1e-4, and its ss_cold receiver did not finish inside its 60-minute
allowance, so the bench now runs at reltol 1e-3 (same gain and HRR3 within 0.03 dB at tt) and allows 90
minutes. Figures marked * come from one `signoff sim` run of that bench at ss_cold. The HRR3 row is unmet at
ss_hot and stands in `signoff/pending`. The rows that need the model, the trim search, the mismatch bench,
the phase generator's RTL and flow, and the drawn and extracted switch array are not built yet and stand
there too.

One 120 ns whole-circuit transient (about 800 MOS devices, four fifths of them in the phase generator) took 24.5 minutes
on one thread at tt at reltol 1e-4, with four side by side (about 30,000 time points), 17.6 minutes at
reltol 1e-3, and 26.5 minutes at ss_cold at reltol 1e-3. In the full run, where sixteen shared eight cores,
they took 48 to 58 minutes of wall time, and the whole run took 65 minutes against the 30-minute aim.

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
| benches/ | ngspice testbenches and the receiver bench runner |
| measure/ | measurement code (phasors, harmonic rejection, phase timing, switch map, netlist checks) |
| doc/design_review.rst | the design review table |
| doc/design_notes.rst | design failures met, with their causes and fixes |

## Verification

Tools needed: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy and
pytest, and the sign-off command `signoff`, which runs the project's benches at the corners of the
specification and judges each figure against its limit. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or
not built yet, which `make test` prints.

| Command | What it does |
|---|---|
| `make test` | unit tests of the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make sim` | the receiver bench at the typical corner, printing its figures |
| `make phases` | the phase generator bench at the typical corner |
| `make branches` | the front-end gain and B/A bench at the typical corner |

`.ci/run` installs what the checks use and calls `make test`.
