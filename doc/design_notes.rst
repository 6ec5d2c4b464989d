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

2.9 Bypass width of the 8 dB cell
---------------------------------

The pi8 was re-centred in its line section at three bypass widths. At each
width a Nelder-Mead search set the series and shunt resistors, the shunt
capacitor, the shunt stack and the section coil, scored on the section loss,
the weight over 24 to 30 GHz, the phase step and |Γ| at slow_hot and
slow_cold. The search simulated the pi8 section fixture of the cells bench
with its sizes as parameters (schematic models, 13 points), 35 to 50 steps a
width. The best point of each width is given below.

.. list-table::
   :header-rows: 1

   * - Bypass
     - Section coil, a side
     - Loss, slow_hot / slow_cold
     - Weight, 24 to 30 GHz
     - Phase step at 27 GHz
     - Worst |Γ|
   * - 51 µm
     - 201 pH
     - 3.42 / 3.34 dB
     - 7.90 to 8.10 dB
     - +0.66 / -0.29°
     - 0.078
   * - 65 µm
     - 228 pH
     - 3.36 / 3.26 dB
     - 7.87 to 8.13 dB
     - +0.38 / -0.73°
     - 0.169
   * - 80 µm
     - 270 pH
     - 3.61 / 3.46 dB
     - 7.85 to 8.15 dB
     - +0.48 / -0.85°
     - 0.304

Each micrometre of bypass adds about 1 fF to both nodes of the cell, which
sit 26 Ω apart in the reference state and so act as one shunt capacitor. The
section's cutoff falls and |Γ| climbs towards 30 GHz whatever the coil: a scan
of the 65 µm section from 200 to 290 pH a side gave 0.17 to 0.27 at 30 GHz
(slow_hot). The wider bypass saves at most 0.08 dB a cell, and at 80 µm the
mismatch and the longer coils cost more than that. The bypass stays at 51 µm,
and the split between core loss and amplifier gain takes the core as it is
at that width (section 2.14).

2.10 Series resistor of the small cells
---------------------------------------

The 0.5 and 1 dB cells lost 0.67 and 0.85 dB in their sections in the
reference state (tt), more than their weights, mostly in the series resistor
that the bypass leaves in the line (4.0 and 5.0 Ω a side). Without the series
resistor and its bypass, each cell is one switched shunt arm a side. Two pins
joined by a wire in xschem leave one of them floating in the netlist, so the
ports are joined by a short rsil strap.

The shunt-only 0.5 dB cell (0.31 Ω strap) loses 0.21 dB in its section, with
|Γ| at most 0.06 and a flat weight over the band. The shunt-only 1 dB cell
needs a 2 Ω strap to hold |Γ| near 0.1 and loses 0.28 dB, but its weight
follows the absolute rppd corner. Re-centred over slow_hot, slow_cold and
fast_cold (45 search steps), it read 0.91 dB at slow_hot (wcs) and 1.09 dB at
fast_cold (bcs), with |Γ| 0.102. In the simplified T the series resistor
balances this shift, so the 1 dB cell keeps its topology, re-centred with a
26.9 µm bypass (0.83 dB mean section loss, 1.00 dB at all three corners at
27 GHz). A balanced T with a smaller section loss was not found. The 0.5 dB
cell takes the shunt-only form. Its weight moves by 0.09 dB between wcs and
bcs, which the chain tolerates (section 2.14).

The topology of ``att_st05`` changed: its bypass stacks (xsp, xsn) and series
capacitors (Csp, Csn) are gone, and Rsp and Rsn are rsil straps of 40 µm by
0.5 µm. Its control input ``ctlb`` is kept and left unconnected.

2.11 Phase step against band tilt
---------------------------------

A compensated cell rises over the band because the capacitor across each shunt
resistor lowers the shunt impedance with frequency. A capacitor across the
pi8 series arm (6 and 12 fF) lowers that rise, but its lead must be taken back
with more shunt capacitance. At the same phase step the tilt over 24 to 30 GHz
went from 0.10 dB (no series capacitor) to 0.23 dB (6 fF, 9 % more shunt
capacitor side), tt, so the series capacitor stays out.

Shorter section coils lower the tilt: 0.85 of the pi8 coil took it from 0.105
to 0.070 dB, and 0.85 of the t2 coil from 0.10 to 0.08 dB (tt). They also lift
|Γ| in the reference state at slow_hot, to 0.111 for the pi8 and 0.124 for
the t4. The section coils were set where |Γ| stays at or under 0.10 at every
corner: 191 pH for the pi8, 154 pH for the t4 and 96 pH for the t2.

2.12 Temperature drift of the 8 dB weight
-----------------------------------------

The pi8 read 0.10 dB heavier at slow_cold than at slow_hot, and the 16 dB bit
0.2 dB, with the rail holding the on-resistance to the rppd. rppd moves by
only 0.7 % from 0 to 85 °C (113.5 to 114.3 Ω, res_wcs), and rsil by 29 %
(104 to 134 Ω). A rsil in series with each series resistor, with the rppd part
shortened to keep the weight, makes the attenuating state lose more when hot.
With 10 Ω the section read 8.03 dB at slow_hot and 8.02 dB at slow_cold at
27 GHz, against 7.96 and 8.06 dB without it. 9 Ω was taken (Rtp, Rtn,
2.56 µm by 2 µm), and the chain's 16 dB bit then lies within -0.13 to
+0.13 dB at both slow corners.

The topology of ``att_pi8`` changed: each series arm is now Rs (rppd) and Rt
(rsil) in series, with the new inner nodes ``mp`` and ``mn``. The bypass
stack still spans the whole arm. The t4 (rppd arms) still drifts by +0.09 dB
and the t2 (rsil arms) by -0.08 dB from slow_hot to slow_cold, which largely
cancel in the codes that hold both.

2.13 Cells centred on the chain
-------------------------------

A bit's weight in the chain differs from that in its line section by up to
0.1 dB (the neighbouring cells and the amplifier's input match), and every
bit rises by 0.1 to 0.3 dB over the band in the chain. The weights were
therefore centred on the chain: the bit errors were read from the 64 written
states of the ``sparams`` bench at every corner, and each cell's shunt
resistor, series resistor or shunt capacitor was moved by the step that the
section sensitivities gave. The steps and their results are listed below
(``sparams``, schematic, --samples 0). The first row is the CI run of the
first cut.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - RMS gain error, tt / slow_hot / slow_cold / fast_cold
     - RMS phase, worst corner
   * - first cut
     - none
     - 0.20 / 0.25 / 0.46 / 0.38 dB
     - 4.06° (fast_cold)
   * - c7
     - shunt-only 0.5 dB cell, shorter coils, phase of t4, t2 and pi8 centred
       over the corners, weights centred
     - 0.28 / 0.35 / 0.37 / 0.20 dB
     - 3.22° (fast_cold)
   * - c8
     - pi8 and t2 heavier, 0.5 and 1 dB cells lighter
     - 0.24 / 0.31 / 0.41 / 0.23 dB
     - 3.25° (fast_cold)
   * - c9
     - 9 Ω rsil in the pi8 series arms (section 2.12)
     - 0.24 / 0.31 / 0.36 / 0.21 dB
     - 3.22° (slow_cold)
   * - c10
     - t2, t4 and pi8 lighter by 0.01 to 0.02 dB
     - 0.28 / 0.28 / 0.32 / 0.20 dB
     - 3.26° (slow_cold)

The cells bench reads the line sections alone, so several of its weight rows
now miss by a few hundredths of a dB while the chain is centred (listed in
section 2.14).

2.14 Figures of the cells and the core
--------------------------------------

The cells bench gives the figures below for the design as committed
(``cells``, schematic, --samples 0). Loss is the reference-state loss of the
cell in its line section at 27 GHz, and the phase step is that of the
attenuating state against the reference state at 27 GHz.

.. list-table::
   :header-rows: 1

   * - Cell
     - Section coil, a side
     - Loss, tt / slow_hot / slow_cold / fast_cold
     - Phase step, tt / slow_hot / slow_cold / fast_cold
     - Node capacitance, reference / attenuating (slow_hot)
   * - pi8
     - 191 pH
     - 3.26 / 3.39 / 3.29 / 3.19 dB
     - +0.16 / -0.38 / -1.31 / +1.23°
     - 83 / 68 fF
   * - t4
     - 154 pH
     - 2.23 / 2.34 / 2.29 / 2.16 dB
     - -0.04 / +0.46 / -0.37 / +0.02°
     - 81 / 60 fF
   * - t2
     - 96 pH
     - 1.39 / 1.61 / 1.40 / 1.27 dB
     - -0.24 / -0.03 / -0.57 / -0.12°
     - 61 / 58 fF
   * - st1
     - 86 pH
     - 0.81 / 0.91 / 0.81 / 0.75 dB
     - -0.35 / +0.19 / -0.20 / -0.61°
     - 52 / 49 fF
   * - st05
     - 25 pH
     - 0.21 / 0.21 / 0.20 / 0.21 dB
     - -0.30 / -0.45 / -0.49 / -0.11°
     - 18 / 19 fF

Phase-step rows of ±1.5° at 27 GHz were added to the cells bench, and every
cell meets them at the four corners (worst -1.31°, pi8 at slow_cold). The
largest node capacitance, 83 fF, puts the section cutoff 1/(π·Z0·C) at
77 GHz. The core loses 14.71 dB at tt, 15.59 dB at slow_hot, 14.92 dB at
slow_cold and 14.20 dB at fast_cold in the reference state, against 15.2,
16.1, 15.4 and 14.7 dB before, and its return loss is at least 12.2 dB
(slow_hot). Most of the gain is the 0.5 dB cell (0.46 dB). The 14 dB target at
slow_hot is missed by 1.6 dB: the three pi8 cells alone lose 10.2 dB there,
and section 2.9 shows no bypass width that lowers it.

The cells bench rows that miss on this design are listed below. Each is a
weight over the band of a cell whose chain weight was centred, or a |Γ| that
missed before (t2 at fast_cold, 0.120 in the first cut).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rows missed
   * - tt
     - pi8_weight_band_lo 7.888, t4_weight_band_lo 3.882, t4_weight_band_hi
       4.072, t2_weight_band_hi 2.076, st1_weight_band_hi 1.094
   * - slow_hot
     - t4_weight_band_lo 3.922, t4_weight_band_hi 4.116, t2_weight_band_hi
       2.112, st1_weight_band_hi 1.091
   * - slow_cold
     - t4_weight 4.103, t4_weight_band_hi 4.212, t2_weight_band_lo 1.912,
       st1_weight_band_hi 1.091
   * - fast_cold
     - pi8_weight 7.888, pi8_weight_band_lo 7.869, t4_weight 3.920,
       t4_weight_band_lo 3.841, t2_weight_band_hi 2.101, t2_gamma_att 0.119,
       st1_weight_band_hi 1.095, st05_weight_band_hi 0.564

In the chain (``sparams``, schematic, --samples 0) the bit errors over 24 to
30 GHz and the four corners lie within the ranges below. Every bit rises over
the band by 0.1 to 0.3 dB, and the spread between corners adds to that, so
only the 16 dB bit comes near its range.

.. list-table::
   :header-rows: 1

   * - Bit
     - Error, lowest to highest
     - Target
     - Worst corner
   * - 16 dB
     - -0.21 to +0.13 dB
     - ±0.20 dB
     - tt and fast_cold (24 GHz)
   * - 8 dB
     - -0.15 to +0.08 dB
     - ±0.10 dB
     - fast_cold
   * - 4 dB
     - -0.20 to +0.17 dB
     - ±0.06 dB
     - fast_cold, slow_cold
   * - 2 dB
     - -0.13 to +0.17 dB
     - ±0.06 dB
     - fast_cold, slow_cold
   * - 1 dB
     - -0.06 to +0.10 dB
     - ±0.06 dB
     - fast_cold
   * - 0.5 dB
     - -0.03 to +0.10 dB
     - ±0.06 dB
     - fast_cold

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

The cells were then re-centred on the chain (section 2.13), with the 8 dB
weight held over temperature by a rsil trim (section 2.12). The nominal RMS
gain error is 0.28 dB at tt, 0.28 dB at slow_hot, 0.32 dB at slow_cold and
0.20 dB at fast_cold. With the same eight fixed-seed samples at slow_cold
(``sparams --samples 8``, schematic) it lies between 0.30 and 0.45 dB, none
above 0.5 dB, and the RMS phase between 2.75 and 3.82° (3.26° nominal).

5.3 Reference gain at the slow corners
--------------------------------------

The reference-state gain is -3.7 dB at tt and -1.5 dB at fast_cold, but
-4.4 dB at slow_cold and -7.0 dB at slow_hot, against -4 dB. The core loses
15.2 dB at tt and 16.2 dB at slow_hot (section 2.5), and the amplifier gives
11.5 dB at tt but 9.2 dB at slow_hot, where gm falls with temperature and the
resistive damping that holds mu above 1.2 costs gain (section 3.5). About
3 dB is missing at slow_hot. It needs a lower-loss bypass for the 8 dB cells
or more gain than one common-emitter stage gives at 85 °C.
