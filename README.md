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

RESULTS_TABLE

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
| spice/amp.spice | branch amplifier, used three times (A and C, and B with `pair=3.236 load=1.95`) |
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
