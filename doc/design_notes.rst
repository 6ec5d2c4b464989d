..
   ---------------------------------------------------------------------------
   design_notes.rst  design failures met, with cause and fix
   ---------------------------------------------------------------------------

=====================
fenstep design notes
=====================

Each failure met while the first cut was designed is kept here with its cause
and its fix. Figures are from schematic simulation at the corner named.

1. Testbenches
==============

1.1 Supply level lost by a save list
------------------------------------

The compress and settle benches read the supply level from an operating point
to drive the control pins high. A ``save`` list given for the transients also
applied to that operating point, so ``v(vdd)`` did not exist and every
``alter`` of the control sources failed. The save lists now include ``v(vdd)``.

1.2 State files named after a variable
--------------------------------------

The sparams bench wrote each state to ``sp_$k5...$k0.txt``. ngspice reads
``$k0.txt`` as one variable name, so no file was written. The files now carry no
extension (``sp_000000`` to ``sp_111111``).

1.3 Small-signal gain of the compression sweep
----------------------------------------------

Taking the small-signal gain as the mean of the three lowest plateaus put the
P1dB of a cubic of known answer 0.3 dB late, because the gain at -10 dBm had
already moved by about 0.07 dB. The small-signal gain is now the zero-power
intercept of the linear gain against power over those plateaus, which is exact
for a cubic.

1.4 Cell rows refused by the sign-off
-------------------------------------

The cells bench set ctl and ctlb from fixed 0.99 V sources and never used the
corner's supply, so the sign-off refused to judge its rows, and at slow_hot the
fixed level sat 40 mV under the regulated rail and read every weight low. Each
fixture now has its own switch driver on the regulated rail, fed with the
amplifier bias block from the corner's supply, as in the chain.

2. Attenuator cells
===================

2.1 Gate and drain resistors sized from the wrong width
-------------------------------------------------------

The lengths of the gate-bias and drain-source resistors in ``swstack`` were
written as expressions of ``w``. Inside an rppd instance ``w`` is the
resistor's own width, so each resistor grew to about 470 µm, with about 45 fF
of parasitic capacitance, and the node capacitance rose to 180 fF. The lengths
are now computed from ``ng``, since every finger is 2.5 µm wide.

2.2 State-dependent phase of the cells
--------------------------------------

The on bypass stack adds about 1.04 fF/µm to the line in the reference state
only, so each cell led by 6 to 9° in its attenuating state. A cap_cmim across
each shunt resistor restores the capacitance in the attenuating state. Equal
node capacitance gives a phase step near zero, as the 0.5 dB cell shows.

2.3 Isolated body not taken
---------------------------

A body floated in an isolated p-well was tried to hide the source and drain
junctions. The p-well to deep n-well junction measured about 0.8 fF/µm² at
zero bias, more than the junctions it hides, and the cells have no supply pin
to bias a deep n-well. The bodies are tied to vss. The line rests at 0 V and
swings about 0.4 V peak a side at +5 dBm, below junction turn-on.

2.4 Port sweep too slow for the cells bench
-------------------------------------------

An ``sp`` analysis with 44 ports took more than 10 minutes. The cells bench
now drives each fixture differentially through 50 Ω a side with AC sources,
forward and reverse in each state, in about 6 s.

2.5 Reference loss of the core
------------------------------

The core loses 15.0 dB in the reference state at tt and 16.3 dB at slow_hot,
against a design target of 7 dB. A two-device bypass of width w has an
on-resistance of 1800/w Ω at the regulated rail and about 1.04·w fF on the
line, an RC of about 1.9 ps. The section coils grow with that capacitance, and
at Q = 12 their loss grows with them, so no width reaches the target. The
reference gain of the chain therefore misses its limit (section 5).

2.6 Series capacitor adding to the phase lead
---------------------------------------------

The 6 fF capacitor across the pi8 series resistor was meant to set the phase
slope of the attenuating state, but it added lead to that of the off bypass
stack. Each pi8 led by 3.1° and the chain reached 9.4° RMS phase at tt. The
capacitor was removed, and the shunt arms and section coils were re-centred
(77.9 µm shunt stacks, 47 fF across each shunt resistor, 208 pH a side), which
brings the pi8 to -0.06° and the chain to 2.2° RMS at tt.

2.7 Remaining lead of the 4 dB cell
-----------------------------------

The t4 still leads by 1.8° at tt and 2.2° at slow_hot, because the off
capacitance of its 56.5 µm bypass stack sits across 41 Ω of series arm. More
capacitance across the shunt resistor lowers the phase advance but pushes the weight at
24 GHz below 3.94 dB and the reference-state |Γ| above 0.09.

2.8 Wider bypass stacks and the reference loss
----------------------------------------------

The bypass on-resistance (35 Ω in each pi8) causes most of the 15.2 dB core
loss. A search of the pi8 that started from a 120 µm bypass stack, with the
loss weighted three times, settled back at 51 µm. The added off capacitance
needs a longer section coil and more shunt capacitance to hold the match and
the phase, and at Q = 12 that costs about as much as the lower on-resistance
saves. The core loss target is not reached with this cell topology.

3. Driver amplifier and bias
============================

3.1 Mu close to 1 below the band
--------------------------------

Below 24 GHz the output capacitor and the load coil left the output port
almost lossless, so mu fell to 1.007 at 1 GHz. A 330 Ω rppd from each output
port to vss terminates the port there and holds outp and outn at 0 V DC. Mu
rose to 1.33 for about 0.4 dB of gain.

3.2 Weakly damped Cμ loop at fast_cold
--------------------------------------

With low-loss input and output networks the collector-base feedback was barely
damped, and mu reached 1.21 at 85 to 90 GHz at fast_cold. A 3 Ω rsil in series
with each base brought mu to 1.33. The input shunt resistor was then raised
from 82 to 92 Ω to recover the gain, which also improved the input match.

3.3 Input overloaded by a 50 Ω shunt
------------------------------------

A 54 Ω shunt resistor at each base gave only 5 to 9 dB of input return loss,
because the resonated base already looks like a few hundred ohms in parallel.
A joint search over the base coil, the shunt resistor, the series capacitor and
the output network settled at 92 Ω, 290 pH and 0.38 pF.

3.4 Coil model outside the amplifier netlist
--------------------------------------------

The sign-off command refused the amplifier because its schematic used the
``coil`` subcircuit without defining it, and an include of the configuration
does not count as part of a cell. The ``da`` cell now reads
``spice/coil.spice`` together with its schematic netlist.

3.5 Pair scaled without a retune
--------------------------------

Scaling the pair from Nx = 8 to Nx = 10 for gain, with the old networks, gave
only 1.1 dB more, while input return loss fell to 10.6 to 12.3 dB and mu to
1.15 at fast_cold. The larger device lowers the base and collector impedances,
so every resonance and termination was retuned together (base coil 235 pH,
input shunt 104 Ω, load coil 285 pH, load 134 Ω). The gain rose by 1.6 dB at
slow_hot and 2.2 to 2.6 dB elsewhere. The side current is now 5.2 mA at tt and
the amplifier draws 12.5 mW, just over the plan's 4.5 mA and 12.5 mW, which is
taken from the margin under the 20 mW limit.

3.6 Full neutralization and the common mode
-------------------------------------------

Cross-coupled capacitors close to the full Cμ (9 to 12 fF) made the
differential mode unilateral but add to Cμ in the common mode, so mu_cc fell
to 1.09 at 51 GHz at fast_cold. A resistor in series with the vb decoupling
made it worse. The cross capacitors are 2.1 fF, where they still raise the
input return loss at fast_cold from 14.3 to 15.9 dB with no loss of mu.

3.7 Low-frequency mu and the port shunt
---------------------------------------

Below the band the load coil shorts the collector, so mu is about 1/|S22|,
set by the port shunt and the output capacitor. That caps the shunt near
350 Ω with a 0.2 pF output capacitor.

4. Drive rail and switch drivers
================================

4.1 One amplifier for accuracy and speed
----------------------------------------

The replica voltage moves by only 0.11 V for each volt of rail, and the rail
carries almost no DC load. A single amplifier could not give 40 dB of DC
accuracy and tens of MHz of bandwidth within 0.3 mW. A slow replica loop now
sets the reference of a fast rail amplifier, and both sense ``vsense``.

4.2 Slow loop disturbed by the rail dip
---------------------------------------

With a 1 MHz outer loop, every dip was integrated into a rail offset of 2 to
3 mV that took tens of nanoseconds to clear. A 2 µA tail and a larger Miller
capacitor put the outer loop near 100 kHz, below anything a control edge
excites.

4.3 Narrow replica device
-------------------------

A replica of one 0.6 or 1 µm finger mistracked the 10 µm, ng = 4 switch
device by 10 to 21 % over the corners. The replica is now a series stack of
2.5 µm fingers, which is the finger width of the cells, and tracks within 1 %.

4.4 Pass device starved at slow_hot
-----------------------------------

The fast NMOS pair cannot pull the pass gate below its tail node, about
0.35 V. With 50 mV of headroom a 45 µm pass device was current-limited and the
rail took 33 ns to recover at slow_hot. The pass device is now 75 µm, which
balances recovery at slow_hot against overshoot at tt and fast_cold.

4.5 Replica amplifier offset
----------------------------

Short-channel NMOS loads gave about 1.4 mV of systematic offset at the replica
amplifier input, about 4 % of the on-resistance. The loads are now 2 µm long
and the second-stage currents are matched in density.

4.6 Overshoot after the dip
---------------------------

The pass gate slewed from 25 µA a side into about 300 fF, so the pass device
peaked at 2 mA near 2.5 ns, after the load current had already decayed. The
surplus charged the 29 pF that only the 50 µA bleed could remove. The fast
amplifier's tail was doubled to 100 µA, which halved the overshoot to about
12 mV.

4.7 Reference kicked by the pass gate
-------------------------------------

The 300 mV swing of the pass gate coupled into the high-impedance reference
node and moved the set point by 9 mV for several nanoseconds. An RC filter
(50 kΩ, 0.94 pF) now sits in front of the fast amplifier's reference input,
with its pole far above the outer loop.

4.8 Class-AB pull-down with a standing current
----------------------------------------------

An NMOS pull-down driven from a copy of the pass current, with a 10 µA
standing current, added output transconductance at rest. The unity-gain
frequency rose to 115 MHz and the rail oscillated with -13° of margin. With
the pull-down off at rest it was stable but switched on only after the pass
gate had recovered, so settling did not improve. It was not kept.

4.9 Rail settling against the gate branches
-------------------------------------------

The rail does not return within 1 mV in 5 ns after all seven drivers toggle
(10 to 22 ns). An ideal 1.0 V source on the rail showed that the gate branches
(20 kΩ into 80 fF each, estimated) still draw 0.19 mA at 5 ns, which leaves
the far end of the estimated 33 Ω rail 4 mV low. Only a far-end transconductor
of more than 100 mS could hold 1 mV there. The drivers were made smaller
(PMOS 8 µm, NMOS 3.2 µm) to keep the dip under 100 mV, which slows the control
edges to 0.9 to 1.4 ns. The chain settling row is judged on the gain, not on
the rail.

4.10 Replica mismatch
---------------------

The ``ron`` bench (operating point only, eight fixed-seed samples) put the
on-resistance error at slow_cold between -3.7 and +2.0 % (sigma 1.6 %) around
a nominal -1.1 %. Four times the area in one group at a time gave sigma 1.45 %
(replica current sources), 1.4 % (replica amplifier pair and loads) and 1.26 %
(replica switch at four times its current), so no single group dominates and
every group was enlarged: replica switch fingers doubled at twice the current
(40 µA), current sources 2 µm long at four times the area, amplifier pair and
loads four times the area at the same W/L, and a 4 µm wide replica resistor.
Its length was re-centred from 28.22 to 28.75 µm for the rppd heads. The error
now spans -0.74 to +1.42 % over the corners and sigma is 1.0 to 1.35 % over
eight samples at each corner, with one slow_cold sample at -3.2 %. The
regulator draws 0.38 mW at tt (0.34 mW before), over its 0.3 mW design
target.

5. Whole chain
==============

5.1 Operating point of the chain at slow_hot
--------------------------------------------

At slow_hot the whole chain's operating point failed both gmin and source
stepping, fell back to a transient operating point and came out as NaN, while
the amplifier and drive benches converged on their own at that corner. Every
sparams state repeats the operating point, so the bench stalled. A 1 pS shunt
from every node (``rshunt=1e12`` in the configuration's options), or nodesets
on the rail, converge in about 3 s. The shunt is kept because it covers every
bench and mismatch sample. It is far below any impedance of the design.

5.2 Gain error under mismatch
-----------------------------

With eight fixed-seed mismatch samples the RMS gain error spread from 0.29 to
0.59 dB at slow_cold and 0.27 to 0.49 dB at slow_hot, with nominal values of
0.48 and 0.27 dB. Every bit weight follows the regulated on-resistance, so an
offset of the replica amplifier (a 36 mV signal) or a mismatch of the two
20 µA replica currents moves all of them together. The replica amplifier's
input pair and loads and the two replica current sources were given four times
the gate area at the same W/L. The systematic on-resistance error that this
moved was re-centred by lengthening the replica rppd from 13.85 to 14.11 µm,
which leaves -1.1 to +1.1 % over the corners. The slow_hot samples now lie
between 0.26 and 0.37 dB. At slow_cold they lie between 0.33 and 0.54 dB,
and two of eight exceed the 0.5 dB limit. The nominal slow_cold error of
0.46 dB is not a common scale of the weights (the 4 dB bit reads light and the
8 and 16 dB bits heavy at 0 °C), so it needs a retune of the cells at
slow_cold. The row stays on the pending list.

5.3 Reference gain at the slow corners
--------------------------------------

The reference-state gain is -3.7 dB at tt and -1.5 dB at fast_cold, but
-4.4 dB at slow_cold and -7.0 dB at slow_hot, against -4 dB. The core loses
15.2 dB at tt and 16.2 dB at slow_hot (section 2.5), and the amplifier gives
11.5 dB at tt but 9.2 dB at slow_hot, where gm falls with temperature and the
resistive damping that holds mu above 1.2 costs gain (section 3.5). About
3 dB is missing at slow_hot. It needs a lower-loss bypass for the 8 dB cells
or more gain than one common-emitter stage gives at 85 °C.

6. Layout
=========

The attenuator core is drawn by ``layout/atten_cells.tcl`` in Magic as one cell,
``atten_cells``, with the kit's generators for every device. The script reads
the sizes from the leaf netlists in ``build/xschem`` (``make layout``), so a
re-centred cell is drawn again with no edit. Each half of a cell is one row of
elements with its nets on metal4 tracks above the row, and the n half is the
same cell as the p half, moved down. ``layout/extblock.py`` then adds the
EXTBlock layer that Magic leaves out of its GDS for rppd. Figures in this
section come from ``signoff extract signoff/atten_core.toml atten_cells`` and
``signoff run signoff/atten_core.toml --only drc,lvs`` on the extracted layout.

6.1 Switch stack
----------------

Each ``swstack`` size is one cell, drawn once, holding one sg13_lv_nmos of
2·ng fingers. Its diffusion strips run d, mid, s, mid, d and so on, so every
inner strip is shared by one finger of each device. Fingers next to a d strip
form the first device and have their gates joined by a poly bus above the
diffusion, and fingers next to an s strip form the second device, with a bus
below. The generator contacts every strip over the middle 20 % of its width.
The device is then flattened into the stack cell, where the inner strips keep
that contact, since the drain-source resistors need the inner node, and the d
and s strips trade it for one 0.6 µm long near the upper and the lower edge
(section 6.11). The d, mid and s strips are joined by three metal2
bands, 0.26 µm wide, across the device at the heights of their own contacts.
Each gate bus is contacted on the two fingers nearest its vertical only
(section 6.14), and the four rppd resistors lie in two rows above the device. Every
stack instance has the same orientation, which ``tests/test_layout.py`` checks
on the built GDS. The planted fault ``tests/faults/mirrored_half.patch`` places
the n halves upside down, and that test fails on it (``signoff run signoff/atten_core.toml --only faults``).

6.2 Size and extraction
-----------------------

The following table gives the drawn core as Magic extracts it (schematic
counts in brackets where they differ).

=====================================  ==========================================
Quantity                               Value
=====================================  ==========================================
Size                                   1063.0 µm × 52.6 µm
Area (sign-off figure)                 56,139 µm²
sg13_lv_nmos instances                 1,452 fingers (68 devices)
rppd, rsil, cap_cmim                   180, 8, 26
Parasitic capacitors                   1,789, 1,670 fF in all
Capacitance on each coil terminal      9.5 to 21.4 fF
DRC errors                             0
LVS                                    match
=====================================  ==========================================

The line nodes still carry three to five times the 4 fF estimate of the
schematic. Sections 6.10 to 6.16 give what was changed and where it sits. The
wire-load estimates in ``spice/atten_core.spice`` were not changed, because
the extracted core replaces them in the chain benches. The extracted netlist also holds one floating node at
the edge of every resistor body (188 in all), each with under 1 fF, which the
sign-off ties to ground through 1e15 Ω.

6.3 EXTBlock missing on rppd
----------------------------

The first extraction found no rppd at all, because Magic writes rppd without
EXTBlock (111/0). ``layout/extblock.py`` added the layer over each resistor
cell's poly grown by 0.18 µm, which left the bodies bare, since the body is
drawn on PolyRes (128/0) and not on poly. The layer now covers poly and PolyRes
together, grown by 0.18 µm.

6.4 DRC of the first layout
---------------------------

The first complete layout (1320.4 µm × 46.5 µm, 61,570 µm²) matched its
schematic and failed three rules, listed below.

==========  ======  ==============================================  =====================================================
Rule        Errors  Cause                                           Fix
==========  ======  ==============================================  =====================================================
EXTB.b      68      EXTBlock of neighbouring resistors 0.24 µm       gaps under 0.31 µm closed in the top cell by
                    apart in a stack's resistor rows                 ``extblock.py``
M2.d        164     metal2 pad of a 0.5 µm rppd is 0.133 µm²,        0.4 × 0.5 µm metal2 patch at every via2 on such a pad
                    under 0.144 µm²
Cnt.d       408     end contacts of the gate buses overhung the      buses extended 0.16 µm beyond the outer fingers
                    poly
==========  ======  ==============================================  =====================================================

6.5 Shorter line wiring
-----------------------

In the first layout each half was a row in netlist order, with the 38.9 µm DC
return resistor in the row, so the input track ran over it. The row now holds
the series elements in the middle, the input and output side parts beside them,
and the shunt stacks, reached through inner nodes, at the ends. Resistors face
their line pad toward the series element, and the DC returns lie above the
tracks. This shortened the core from 1320.4 µm to 1080.8 µm and cut the total
parasitic capacitance from 2,855 fF to 2,622 fF, and the coil terminals from
19 to 39 fF to 15.3 to 33.4 fF.

6.6 Partial contacts in the stacks
----------------------------------

With contacts over the full finger width, the series stack of each 8 dB Pi cell
coupled 11.1 fF from each line terminal to its inner node, and the core held
2,622 fF of parasitic capacitance. Contacts over 65 % of each strip cut that
coupling to 9.1 fF and the total to 2,425 fF, and the coil terminals went from
15.3 to 33.4 fF to 14.2 to 32.8 fF. The first try left the three metal2 bands
0.21 µm apart, which broke M2.e (0.24 µm between wide lines over a parallel run
of more than 1 µm) at 4 places. The bands are now 0.25 µm apart. The edge contacts
of section 6.11 later replaced this scheme.

6.7 LVS with the parameterized stack
------------------------------------

The schematic is ``spice/atten_cells.spice`` with the five leaf netlists as
written by xschem, in which ``swstack``'s resistor lengths are expressions of
``ng``. The sign-off's match evaluated them as they stand, so no flat LVS
netlist is generated.

6.8 DC return of the coil terminals
-----------------------------------

``benches/core_dc.sp`` drives 1 µA into each coil terminal of the drawn core in
turn, in the reference state, and prints the smallest and largest resistance
to vss. It carries the placeholder row of ``signoff/atten_core.toml``. At tt the
extracted core gives 3.28 to 12.6 kΩ, and the schematic 3.28 to 12.6 kΩ
(``signoff sim signoff/atten_core.toml core_dc --corner tt``, with and without
``--schematic``). The smallest value is at the 8 dB Pi cells' terminals, where
the drain-source resistors of the off shunt stacks (2 × 3.73 kΩ) lie in
parallel with the 20 kΩ DC return, so the return at those cells is under the
10 kΩ of the architecture in the schematic as well.

6.9 Sizes from the netlists
---------------------------

To check that a re-centred cell needs no edit of the script, a copy of the
leaf netlists was changed by hand (8 dB Pi stacks 70 µm/28 and 55 µm/22, its
MIM capacitors 6.0 µm and shunt resistors 2.6 µm long, 0.5 dB cell stacks
17.5 µm/7 and 25 µm/10, 4 dB cell series stack 62.5 µm/25) and drawn from that
copy. The layout (1061.3 µm × 46.2 µm) had no DRC error and matched the changed
schematic.

6.10 Cells bench on the extracted core
--------------------------------------

Every attempt below was measured with the ``cells`` bench at tt,
``signoff sim signoff/fenstep.toml cells --corner tt --samples 0 -j 1``, on
the merged extraction of that layout (``make layout extracted``), and once with
``--schematic`` for the reference. All runs use the same leaf netlists. Run A
is the layout of section 6.9 drawn again from these netlists. With
``extracted`` set in ``signoff/atten_core.toml``, ``signoff extract`` copies
``build/merged/atten_cells.spice`` instead of writing Magic's netlist, and it
fails when that file is missing, so ``make extracted`` keeps a stale merged
netlist after the layout changes. Each merged netlist here was therefore made
by ``fenstep/fingers.py`` from ``signoff extract`` on a copy of the
configuration without that key. The following table gives the figures, the
8 dB cell as the range over its three places in the line.

==============================  =============  =============  =============  =============  =============  ============  =============  =============  =============
Figure (tt)                     Schematic      A: before      B: contacts    C: tracks      D: gaps        E: two rows   F: gate buses  G: contacts    H: flattened
==============================  =============  =============  =============  =============  =============  ============  =============  =============  =============
pi8 weight (dB)                 7.95 to 8.01   7.47 to 7.51   7.64 to 7.70   7.62 to 7.67   7.62 to 7.67   7.59 to 7.64  7.62 to 7.68   7.65 to 7.70   7.69 to 7.75
pi8 phase step (deg)            -0.15 to 0.03  4.77 to 5.07   3.95 to 4.24   4.25 to 4.53   4.09 to 4.38   4.52 to 4.84  3.98 to 4.26   3.63 to 3.88   3.47 to 3.72
pi8 node C ref / att (fF)       78.1 / 62.7    105 / 82.3     102 / 79.0     99.4 / 75.7    99.6 / 75.7    101 / 76.1    99.3 / 75.7    98.4 / 75.4    97.5 / 74.5
pi8 loss, reference (dB)        3.23 to 3.25   3.85 to 3.88   3.66 to 3.68   3.63 to 3.65   3.63 to 3.65   3.67 to 3.68  3.63 to 3.65   3.61 to 3.63   3.56 to 3.57
t4 weight (dB)                  4.00           3.58           3.65           3.66           3.66           3.63          3.67           3.68           3.70
t4 phase step (deg)             1.83           4.79           5.26           5.22           5.21           5.50          5.08           4.84           5.02
t4 node C ref / att (fF)        75.9 / 54.0    111 / 77.4     110 / 74.3     108 / 72.7     107 / 72.7     109 / 73.0    107 / 72.6     106 / 72.3     106 / 71.3
t2 weight (dB)                  1.98           1.74           1.79           1.80           1.80           1.79          1.80           1.81           1.82
t2 phase step (deg)             0.31           3.22           3.41           3.36           3.36           3.63          3.30           3.19           3.22
st1 weight (dB), phase (deg)    1.09, -0.26    1.00, 1.44     1.02, 1.98     1.02, 1.85     1.02, 1.81     1.01, 2.08    1.02, 1.72     1.03, 1.60     1.03, 1.76
st05 weight (dB), phase (deg)   0.53, -0.22    0.49, 0.81     0.51, 1.27     0.50, 1.27     0.50, 1.26     0.49, 1.70    0.50, 1.22     0.50, 1.16     0.51, 1.25
st05 node C ref / att (fF)      47.4 / 45.9    78.5 / 74.8    77.9 / 72.6    73.9 / 68.5    73.5 / 68.2    71.4 / 64.5   73.4 / 68.2    73.1 / 68.1    72.9 / 67.6
Core loss, reference (dB)       15.0           17.5           16.9           16.8           16.8           16.9          16.8           16.7           16.5
Core phase step, 63 vs 0 (deg)  2.2            21.9           20.7           22.0           21.5           24.1          20.8           19.3           19.2
Parasitic C in all (fF)         \-             2,425          1,986          1,902          1,900          1,923         1,879          1,773          1,670
Size (µm)                       \-             1080.8 × 46.2  1081.2 × 46.2  1063.0 × 45.4  1063.0 × 52.6  924.5 × 53.7  1063.0 × 52.6  1063.0 × 52.6  1063.0 × 52.6
==============================  =============  =============  =============  =============  =============  ============  =============  =============  =============

Layout H is the one kept. It passes DRC and LVS
(``signoff run signoff/atten_core.toml --only drc,lvs``). None of the targets
for the drawn cells is met: the node capacitance is still 19 to 30 fF above
the schematic in the reference state, the phase steps are 1.5 to 3.9 degrees
too high, the weights 0.03 to 0.30 dB too low, and the core loses 1.5 dB more
than the schematic.

6.11 Edge contacts in the switch stacks
---------------------------------------

A 31-finger shunt stack extracted alone coupled 13.9 fF from its inner node
to each outer node. About 7.2 fF came from the metal1 strips of neighbouring
diffusion strips, which faced each other over the whole 1.6 µm of their
contacts (0.23 fF a pair), and 6.7 fF from the three metal2 bands, 0.38 µm
wide and 0.25 µm apart, which crossed every strip. The generator places all
contacts in the middle of a strip, so the contacts were cut to its minimum of
20 % for the inner node, and a 0.6 µm contact of their own was painted near
the upper edge of every d strip and the lower edge of every s strip, with
narrow bands over each. The same stack then coupled 5.2 fF, and the series
stack of the 8 dB cell 3.4 fF instead of 9.1 fF. The first try ended the
bands 0.13 µm past the outer vias, which broke M2.c1 at 64 places, so the
bands now run 0.2 µm past them.

The 8 dB cell gained 0.17 dB of weight and lost 0.8 degrees of phase step
(run B), but the phase step of every other cell rose by 0.2 to 0.6 degrees
although every node lost capacitance. The phase step is not a monotonic
function of the parasitic capacitance, so capacitance was cut where it was
largest and each change measured.

The generator's centre contacts on the d and s strips still faced the inner
strips' contacts over 20 % of the width, and the inner band crossed them. In
layout H the device is flattened into the stack cell after it is generated,
and the centre contacts of the d and s strips are erased (diffusion painted
back), so each outer strip has its edge contact alone. The series stack of the
8 dB cell then coupled 2.0 fF from each terminal to its inner node instead of
3.4 fF, and the 31-finger shunt stack 3.1 fF instead of 5.2 fF. On the bench
the 8 dB cell gained 0.05 dB of weight and lost 0.16 degrees of phase step and
the core 0.2 dB of loss, while the phase step of the 4 dB cell rose by 0.18
degrees and those of the small cells by 0.03 to 0.16 degrees.

6.12 Shorter and narrower line tracks
-------------------------------------

The input track ran to the left edge of each half and the output track 2 µm
past its last element, each over a shunt stack, for about 30 µm of metal4
that no element needed. The coils are lumped models outside the core, so a
port can be placed anywhere on its track. The input and output tracks now
span only their own pins and are 0.4 µm wide instead of 0.6 µm (run C), which
took 3 to 4 fF from each 8 dB cell terminal. In run D the tracks of the inner
nodes are 0.4 µm wide as well, and every signal track is followed by a gap of
1.6 µm instead of 0.6 µm. That cut the coupling between the input and output
tracks of the 8 dB cell from 1.41 fF to 1.12 fF and that of the 4 dB cell's
tee node to its control from 2.2 fF to 1.1 fF, but gained little on the bench
and cost 7 µm of height.

6.13 Drain-source resistors in two rows, rejected
-------------------------------------------------

In the small stacks the drain-source resistors are far longer than the device
(29 µm each for ng = 8), and the d and s bands ran out to the far ends of that
row beside the inner band. Layout E placed the two resistors in two rows
starting at the device, with only a thin inner wire out to the far ends. The
0.5 dB cell's output lost 6 fF and the core shrank to 924.5 µm, but the d and
s verticals grew by 1.9 µm, and every phase step rose (core 21.5 to 24.1
degrees), so the change was reverted.

6.14 Gate buses of the switch stacks
------------------------------------

A test of section 6.15 showed that the capacitance from the series stacks'
gate nodes to vss sets much of the phase step. In the 20-finger series stack
each gate node carried 4.3 and 4.9 fF to vss, mostly from its poly bus over
the field. The buses were narrowed from 0.4 µm to 0.3 µm, with the fingers
ending 0.1 µm sooner, and the substrate tie was moved 0.44 µm further from the
lower bus, which left 4.1 and 4.4 fF (layout F). The bus cannot start closer
to the diffusion, because the poly end caps that the generator draws on the
other device's fingers reach 0.18 µm beyond it, and a bus 0.26 µm from the
diffusion broke Gat.b at 1,384 places. The phase steps fell by 0.1 to 0.15
degrees.

The metal1 strap that ran along each bus over every finger's contact added
its fringe to the gate node. Each bus is now contacted on the two fingers
nearest its vertical only, and the poly joins the rest. Its resistance end to
end, about 0.5 kΩ for 20 fingers at the 7 Ω per square of silicided poly,
adds little to the 2 kΩ gate resistor of such a stack, and the gate carries
no current. The series stack's gate nodes fell to 3.4 and 3.6 fF, and the
phase steps by 0.1 to 0.5 degrees (layout G). What is left is mostly the
fringe of the poly bus, which the finger count sets.

The second gate resistor was also tried in a row of its own below the device,
so that only the driven node g, and not the lower gate node, crosses the
device (layout I, ``cells`` bench at tt as above). Against layout H the lower
gate node of the 8 dB cell's series stack fell only from 3.6 to 3.5 fF, the
phase steps moved by -0.2 to +0.05 degrees (the 8 dB cell's by +0.05), and the
core loss rose by 0.1 dB, so the change was reverted.

6.15 Which capacitance sets the phase step
------------------------------------------

The bench's deck was cut to the fixture of one cell in its line section and
run with ngspice on the extraction of layout D, with one class of extracted
capacitors on that cell's nodes removed at a time. The following table gives
the result at 27 GHz.

============================================  =================  =================
Capacitors removed                            pi8 weight, step   t4 weight, step
============================================  =================  =================
None (as extracted)                           7.65 dB, 4.23°     3.66 dB, 5.21°
Line nodes to vss                             7.70 dB, 4.04°     3.81 dB, 4.77°
Series stack gate nodes to vss                7.71 dB, 2.59°     3.75 dB, 3.48°
Every gate node to vss                        7.78 dB, 2.16°     3.78 dB, 3.32°
Every capacitor on a shunt stack's own nodes  7.88 dB, 2.70°     3.85 dB, 4.18°
Every capacitor on the cell's nodes           8.13 dB, -1.75°    4.07 dB, 1.42°
============================================  =================  =================

The capacitance from the line to vss sets most of the extra loss but little of
the phase step. The gate nodes, which float behind their gate resistors, and
the inner nodes of the shunt stacks set most of the phase step and of the lost
weight. With no wiring capacitance at all, the drawn devices alone give
-1.75 degrees on the 8 dB cell, against 0.03 degrees in the schematic. The
same test on layout H still gives 1.4 degrees of the 8 dB and 4 dB cells'
phase steps to the series stacks' gate nodes.

6.16 Capacitance left on the line
---------------------------------

In layout H an 8 dB cell input terminal carries 14.0 fF: 7.0 fF to vss, 2.0 fF
to the series stack's inner node, 1.6 fF to the MIM capacitor's bottom plate,
1.1 fF to the output terminal and 0.5 fF to a gate. Extracted alone, one head
of a 20.2 µm rppd carries 3.2 fF to the substrate and one head of a 14.2 µm
rsil 2.2 fF. The kit's rppd and rsil models already hold the area and
perimeter capacitance of the body and heads (their a and p parameters, with
postsim left at 0 as in the leaves), so this part is counted twice in the
extracted core. The 4 dB cell's tee node carries 15 fF to vss, most of it
from such heads. The rest is metal fringe to the substrate, which the width of
a wire barely changes, so a further gain needs shorter wiring, which the row
of elements with tracks above it does not allow. The phase step depends most
on the gate nodes' capacitance to vss (section 6.15), and that comes from the
poly buses that a device of 14 to 62 fingers needs. Bringing the drawn cells
to their schematic figures therefore needs the leaf sizes re-centred on the
extracted core as well, which was not tried here.
