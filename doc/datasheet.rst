isehr10 datasheet
=================

isehr10 is a harmonic-rejecting 10-phase N-path downconverter for 100 to 300 MHz on IHP SG13G2. A CG-CS
noise-cancelling LNA drives three differential branch amplifiers with gains 1, 1.618 and 1. A switch array
commutates the branches onto five differential pairs of path capacitors with ten non-overlapping phases of
1/10 duty, so each path samples the RF signal with a stepped sine of the LO whose 3rd, 5th and 7th harmonics
cancel. The five paths are five IF outputs, 72 degrees apart. The phases come from a clock at 5 f_LO through
two 5-stage rings on opposite clock edges. A constant-gm bias feeds every block and carries two trim words,
which are set in production by a search on the receiver's real-number model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - LO frequency f_LO (clock at 5 f_LO)
     - 100
     - 200
     - 300
     - MHz
   * - Clock frequency at clk
     - 0.5
     - 1.0
     - 1.5
     - GHz
   * - RF source resistance
     -
     - 50
     -
     - ohm
   * - Load at each IF pin pair
     -
     - 1 pF each pin, 10 kohm across
     -
     -

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm. Its DC level (about 0.27 V) is set inside, so the source must be AC coupled.
   * - clk
     - input
     - clock at 5 f_LO, CMOS levels
   * - rst_n
     - input
     - active-low reset. It clears both rings and holds every phase low. Hold it low across at least one
       falling clock edge.
   * - pd
     - input
     - power-down, active high, CMOS levels. It turns off every current, holds every phase low and stops
       the clock at its first gate. Hold it high while the supply comes up (see Power-down).
   * - gr_trim[4:0]
     - input
     - gain-ratio word, current of branch B, about 0.72 % of B/A a code (0.59 to 0.88 %), 16 nominal
   * - cs_trim[3:0]
     - input
     - CS word, 8 nominal, sets the LNA's CS device current through its gate mirror. The mirror's
       reference moves 5.4 % a code (-43 % to +38 % about code 8), and the device's own current by less
   * - if_p[4:0], if_n[4:0]
     - output
     - five differential IF outputs, path p at 72 degrees times p, DC level that of the branch outputs
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Electrical characteristics
--------------------------

Every figure below comes from the sign-off run of ``.ci/run`` on a clean clone of revision ca96d31
(2026-12-22), bench by bench as the last column names, except the areas, which come from ``make layout``,
and the compression point, which comes from one run of the compression bench at tt on revision 895969d
outside CI. The source column says what was simulated: "extracted" is the whole circuit with the switch
array and the LNA from their extractions (capacitance only) and every other block from its schematic,
"front end" is the LNA from its extraction loaded by the branch amplifiers, "Magic" is the switch array
alone from Magic's own netlist, "schematic" is a block from its SPICE netlist with estimated wire loads,
and "model" is the real-number model with block parameters from the same corner. HRR and conversion gain
are the worst of the five paths, at f_LO 200 MHz and IF 10 MHz, at the trim codes that the model picked at
that corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 8 8 8 8 12 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
     - Bench
   * - Conversion gain (dB)
     - >= 12 at tt, >= 9
     - 14.29
     - 13.33
     - 13.42
     - 14.92
     - extracted
     - receiver
   * - HRR3 after trim (dB)
     - >= 38
     - 59.5
     - 65.4
     - 62.5
     - 56.6
     - extracted
     - receiver
   * - HRR5 after trim (dB)
     - >= 38
     - 62.8
     - 64.2
     - 63.9
     - 60.9
     - extracted
     - receiver
   * - HRR7 after trim (dB)
     - >= 38
     - 59.1
     - 58.4
     - 59.1
     - 58.4
     - extracted
     - receiver
   * - HRR3 of the array alone (dB)
     - >= 38
     - 52.9
     - 49.0
     - 53.4
     - 52.8
     - Magic
     - array
   * - gr_trim, cs_trim picked
     -
     - 16, 8
     - 16, 9
     - 16, 11
     - 16, 5
     - model
     - receiver
   * - Codes from the nearer end of the word, gr_trim / cs_trim
     - >= 3 (project's own rows)
     - 15 / 7
     - 15 / 6
     - 15 / 4
     - 15 / 5
     - model
     - receiver
   * - Model conversion gain against the transistors (dB)
     - <= 0.5
     - 0.02
     - 0.04
     - 0.05
     - 0.03
     - model, extracted
     - receiver
   * - Model HRR against the transistors, largest of HRR3, HRR5, HRR7 (dB)
     - <= 3
     - 2.18
     - 3.57 (open)
     - 2.77
     - 1.77
     - extracted, model
     - receiver
   * - Supply power, 1 GHz clock (mW)
     - <= 40 at tt
     - 32.4
     - 19.5
     - 26.3
     - 38.4
     - extracted
     - receiver
   * - S11, worst from 100 to 300 MHz (dB)
     - <= -9
     - -16.3
     - -15.6
     - -14.3
     - -16.8
     - front end
     - lna
   * - S11 of the LNA alone on Magic's netlist, worst from 100 to 300 MHz (dB)
     - <= -9
     - -14.6
     - -14.2
     - -13.2
     - -15.0
     - LNA extracted
     - lna_alone
   * - Phase settling after reset, 1.0 / 1.5 GHz (clock cycles)
     - <= 20
     - 3.7 / 4.2
     - 4.5 / 5.1
     - 4.5 / 5.1
     - 3.6 / 3.8
     - extracted
     - phases
   * - Phases above half supply at once, most
     - <= 1
     - 1
     - 1
     - 1
     - 1
     - extracted
     - phases
   * - Dead time between phases, least, 1.0 / 1.5 GHz (ps)
     -
     - 28.7 / 30.2
     - 56.7 / 59.6
     - 51.1 / 53.1
     - 18.9 / 19.1
     - extracted
     - phases
   * - Bias settling after a 10 ns / 100 us supply ramp (us)
     - <= 2
     - 0.043 / 0
     - 0.061 / 0
     - 0.058 / 0
     - 0.049 / 0
     - schematic
     - startup
   * - Reference current (uA)
     - 20 to 100
     - 50.0
     - 30.6
     - 49.5
     - 48.3
     - schematic
     - startup
   * - Noise figure at 200 MHz, LNA chain, from .noise (dB)
     - <= 5, stretch, tt
     - 4.59
     -
     -
     -
     - front end
     - noise
   * - In-band IIP3, two tones at f_LO + 15 and + 20 MHz, -30 and -24 dBm a tone (dBm)
     - >= -10, stretch, tt
     - -0.28, IM3 slope 2.8
     -
     -
     -
     - extracted
     - linearity
   * - Input 1 dB compression point, tone at f_LO + 10 MHz, worst path (dBm)
     -
     - -13.2
     -
     -
     -
     - extracted
     - compression
   * - One-LSB neighbours below the gr_trim pick
     - 0 at tt
     - 0
     -
     -
     -
     - extracted
     - trim_ratio
   * - One-LSB neighbours below the cs_trim pick
     - 0 at tt
     - 0
     -
     -
     -
     - extracted
     - trim_cs
   * - Samples with HRR3, HRR5 and HRR7 >= 35 dB after trim
     - >= 36 of 40
     -
     - 40 of 40
     -
     -
     - model
     - mismatch
   * - Failed checks of the RTL testbench and reset test
     - 0
     - 0
     -
     -
     -
     - RTL
     - logic
   * - Setup / hold slack of the routed phase generator, slow and fast corners, 5 % derate (ns)
     - >= 0
     - 0.039 / 0.099
     -
     -
     -
     - routed netlist
     - flow
   * - Route violations of the phase generator
     - 0
     - 0
     -
     -
     -
     - routed layout
     - flow
   * - Area of the switch array and path capacitors (mm2)
     -
     - 0.138
     -
     -
     -
     - layout
     - make layout
   * - Area of the LNA (mm2)
     -
     - 0.036
     -
     -
     -
     - layout
     - make layout

The phases bench drives the extracted array from the phase generator's schematic. The setup slack of the
flow is 0.039 ns, at ph[8] at the slow corner (design notes, Flow with pd). The IIP3 is read from two
tones at f_LO + 15 and + 20 MHz at -30 and -24 dBm,
where the product at 10 MHz grows 2.84 to 2.93 dB a dB on the five paths and the tones' gain changes by
0.06 to 0.07 dB between the levels. The input 1 dB compression point is set by the switch array, whose
on-resistance follows the branch outputs' swing, while the LNA compresses only near -7 dBm (design notes,
Compression point).

Power-down
----------

With pd high the reference is off and its start-up branch held off, every bias gate sits at its off rail,
both rings of the phase generator are in reset with every phase low, the drivers' supply rail is cut by a
thick-oxide header, and the clock is stopped at its first gate, so a clock that keeps running draws nothing
behind it. The pins then stand as follows.

.. list-table::
   :header-rows: 1

   * - Pin
     - In power-down
   * - if_p[4:0], if_n[4:0]
     - pulled to vss, each through an NMOS of 2.5 to 5.2 kohm (if_hold), every switch open
   * - rf_in
     - 0 V, through the LNA's 270 ohm sink to vss
   * - clk
     - a gate load only, and may keep running
   * - rst_n, gr_trim, cs_trim
     - gate loads only, any level

Supply current with pd high comes from transients that show it flat (powerdown and powerdown_clock
benches in the sign-off run on ca96d31, switch array and LNA extracted, every other block from its
schematic). The clock-stopped figures are in uA, at each corner's process and the given
temperature and supply.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - ss
     - ff
     - Limit
   * - corner's own supply and temperature, clock stopped
     - 0.28
     - 0.0013 (ss_cold), 0.64 (ss_hot)
     - 0.076 (ff_cold)
     - 1 at tt, 10
   * - -40 C, 1.08 V
     - 0.0076
     - 0.0013
     - 0.049
     - 10
   * - -40 C, 1.32 V
     - 0.014
     - 0.0031
     - 0.076
     - 10
   * - 85 C, 1.08 V
     - 3.37
     - 0.64
     - 13.87
     - 10
   * - 85 C, 1.32 V
     - 3.83
     - 0.72
     - 15.79
     - 10
   * - clock running at 1.5 GHz, corner's own conditions
     - 0.05
     - 0.35 (ss_cold), 0.28 (ss_hot)
     - 0.23 (ff_cold)
     - 10

The power-down current misses its 10 uA at ff and 85 C, where the LNA's CS and CG devices leak 8.1 and
3.6 uA and the branch pairs 2.1 uA with their gates held off. That row is open (design notes, Power-down).
With the clock running the magnitude of the mean supply current is given, because the clock pumps a
fraction of a microampere back into the supply at some corners.

On release the reference restarts through its start-up branch and rf_in rises to about 0.27 V as the CG
current charges the board capacitor. The LNA's CS gate is held to its bias through a fast-charge switch
until a detector in the bias block finds rf_in settled, so the step that the coupling capacitors put on
the gate does not have to relax through the 31 kohm. The wake-up time, from pd falling until the
reference is live and the CG, CS and branch currents are within 1 % of their final values, is 1.27, 1.67,
1.59 and 0.96 us at tt, ss_cold, ss_hot and ff_cold with a 1 nF board capacitor (limit 2 us). It holds at
every corner for a board capacitance up to 2.2 nF, and with 10 nF it takes 5.6 to 6.1 us. The phases are
one-hot and in order 3.1 to 4.6 clock cycles after pd falls (limit 20). The wake-up detector draws 1.3 to
2.3 uA in operation. With pd low during a supply ramp the CS gate is not fast-charged, so pd should be held
high while the supply comes up and released after it.

Harmonic rejection before and after trim
----------------------------------------

Without mismatch the nominal codes sit at or next to the optimum, so the model's HRR at gr_trim 16 and
cs_trim 8 and after trim differ by less than 0.01 dB at every corner (receiver bench in the sign-off run
on ca96d31, model on the block parameters of the extracted array and LNA).

.. list-table::
   :header-rows: 1

   * - Model HRR3 / HRR5 / HRR7 (dB)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - before trim (gr_trim 16, cs_trim 8)
     - 59.7 / 65.0 / 59.1
     - 61.9 / 66.4 / 58.8
     - 63.7 / 66.6 / 59.5
     - 56.9 / 62.7 / 59.4
   * - after trim
     - 59.7 / 65.0 / 59.1
     - 61.9 / 66.4 / 58.8
     - 63.7 / 66.6 / 59.5
     - 56.9 / 62.7 / 59.4

The model drives the branch sides through their measured six-port admittance at each tone, and its worst
paths lie within 1.77 to 2.77 dB of the transistors' at tt, ss_hot and ff_cold and 3.57 dB at ss_cold, where
the row model_hrr_error is open. Single paths can still differ by a few dB, so the worst path may not be
the same one in both.
The trim matters under mismatch. In the mismatch bench (40 fixed-seed samples of branch gains, phase edges
and all ninety connection and zero-slot resistances at ss_cold, model), the worst of HRR3, HRR5 and HRR7
before trim was 33.9 dB at the least. After trim every sample held 35 dB, with 43.5 dB at the least. The
samples' gr_trim picks ran from code 7 to code 22 and their cs_trim picks from 6 to 12, so every pick kept
at least 7 and 3 codes from the ends of its word. The connection resistances of a sample spread by 0.27
to 0.40 % (one sigma) and the edges by 2.2 to 5.2 ps rms (sign-off run on ca96d31).

.. image:: gain_hrr_flo.png
   :width: 45%

.. image:: residue_gr_trim.png
   :width: 45%

Conversion gain and rejection against f_LO (left) come from the model after trim at tt, with block
parameters from the extracted array and LNA, from ``make plots`` on revision 895969d. Over 100 to 300 MHz
the model gives 14.6 to 13.8 dB of conversion gain, and HRR3 rises from 49.6 to 63.7 dB, HRR5 from 56.3 to
68.9 dB and HRR7 from 54.3 to 61.6 dB. The residue of the 3 f_LO + IF tone against the gr_trim code (right)
is the first step of the trim search at tt and 200 MHz from the same run.

Production trim
---------------

The trim picks both words on the model with the block parameters of the part, so no whole-circuit
simulation is needed. ``make trim CORNER=tt`` runs the procedure at one corner of the specification and
``make trim CORNER=tt FLO=169.4e6`` at any f_LO from 100 to 300 MHz.

1. The front-end bench finds, by .ac, the loaded voltage of each branch output side at f_LO + IF and at 3, 5
   and 7 f_LO + IF exactly, for every gr_trim code (cs_trim 8) and every cs_trim code (gr_trim 16), and the
   admittance matrix of the six sides at each tone.
2. The edges bench runs the phase generator on the switch array from reset and keeps the twenty half-supply
   crossings of one settled LO period.
3. The connections bench finds each of the 80 connection resistances and 10 zero-slot resistances at the
   branch output level, the path capacitance, and every capacitance of the array's wiring among the ten
   path plates and six branch sides.
4. The model applies a tone at 3 f_LO + IF, steps gr_trim over its 32 codes and keeps the code with the
   smallest IF residue on the worst path.
5. At that gr_trim code the model applies a tone at f_LO + IF, steps cs_trim over its 16 codes and keeps
   the code with the smallest common mode (if_p + if_n)/2 at the tone frequency on the worst path.
6. Both codes are written to the trim pins. The procedure fails when a pick is an end code of its word,
   because the optimum may then lie outside the word.

The procedure ends with its own report: both picks with their distance to the ends of the words, and the
conversion gain and rejection before and after trim, and it names the file that holds every code's residue.
It takes about a minute at tt.

Layout
------

.. image:: switch_array.png
   :width: 90%

The switch array and its twenty path capacitors are drawn (``make layout``, a klayout.db script on the
kit's PCells) in 619.0 x 222.5 um (0.138 mm2). Each if node has one 58 um capacitor in the top row and one in the bottom row,
mirrored about the centre of the array, and its switches sit under its top capacitor. The branch buses run
on TopMetal2 as side-by-side p and n pairs that swap tracks in the middle of every path, between ground
shields, with the phase lines on Metal3 and Metal5 under the shields. The p and n sides of each branch carry
the same capacitance within 0.7 % and the same coupling from every phase line within 0.6 fF
(``make matching``).

.. image:: lna.png
   :width: 90%

The LNA is drawn by its own script (layout/lna.py) in 382.0 x 94.0 um (0.036 mm2). The CG device (four
pieces of 10 fingers) and the CS device (eight pieces of 36 fingers) stand in one row in the order
S G S S G S S G S S G S, which reads the same from both ends, so the two devices share one centroid and a
gradient moves both alike. The six CS coupling capacitors lie under the devices and the two CG gate
capacitors at the ends of the row. rf_in is a TopMetal2 comb that joins the CG sources, the coupling
capacitors and the sink resistor, with its pin on the bottom edge, and out_p and out_n run as two equal
Metal4 lines with equal risers to the top edge. Magic's extraction puts 655 fF of wiring on the LNA, of
which 82 fF on out_p and 185 fF on out_n. The balance capacitor on out_n (20 x 33.5 um) is sized for that
wiring, so the LNA's output common mode at tt and cs_trim 8 is 66 dB below its differential output
(branches bench on the merged extraction).

The amplifiers, bias and phase generator are not drawn yet, and their figures come from schematics with
estimated wire loads. The phase generator's logic (rtl/phase_generator.sv) also goes through the kit's
OpenROAD flow (``make flow``), as a check of its timing at 1.5 GHz in standard cells.

.. image:: phase_generator_routed.png
   :width: 40%

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1

   * - Source
     - What is simulated
   * - extracted
     - the whole circuit in ngspice, with the switch array and the LNA from Magic's extraction (capacitance
       only), each device's fingers merged back into one and Magic's floating rppd strips dropped
       (``make extracted``), and the amplifiers, bias and phase generator from their schematics
   * - front end
     - the LNA from its merged extraction, with the bias block and the three branch amplifiers from their
       schematics and each branch output loaded by copies of the array's connections
   * - LNA extracted
     - the LNA alone from Magic's own netlist, finger by finger, with the bias block and the three branch
       amplifiers from their schematics as its source and load (the LNA's own configuration)
   * - Magic
     - the switch array alone from Magic's own netlist, driven by ideal branch sources behind 100 and 50 ohm
       and by bench phases with 50 ps edges
   * - schematic
     - a block's SPICE netlist with junction areas and estimated wire loads
   * - model
     - the real-number SystemVerilog model in Icarus Verilog, with block parameters from the same corner
   * - RTL, routed netlist
     - rtl/phase_generator.sv in Icarus Verilog, and its OpenROAD implementation timed in OpenSTA

Noise is an estimate from .noise, because ngspice has no periodic noise analysis. The conversion gain
changed by -0.06 dB, HRR3 by +0.3 dB, HRR5 by +0.1 dB and HRR7 by +0.2 dB at tt from the array's schematic
with estimated wire loads to the extraction of the array with matched buses (README, From schematic to
extraction).
