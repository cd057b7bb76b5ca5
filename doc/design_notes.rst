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

Switch array
------------

Switch on-resistance too close to its bound
   At W = 50 um the connection switch had 48.3 ohm at ss_cold with its source at 0.3 V, where body effect
   and low overdrive add up. It is now 56 um wide, for 42 ohm (switch_ron bench).
