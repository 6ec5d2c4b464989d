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

1.5 Smallest step between adjacent codes
----------------------------------------

The ``sparams`` post script prints ``min_step_db``, the smallest attenuation
step from code k to code k + 1 over 24 to 30 GHz, taken from Sdd21 against
code 0. A binding row holds it at 0 dB or more (monotonic) and a stretch row
at the 0.25 dB design target. The four corners were run with the extracted
core and every other block from its schematic (``sparams``, no mismatch), and
gave the figures below.

==========  =============  ===========  ==========
Corner      Smallest step  Codes        Frequency
            (dB)                        (GHz)
==========  =============  ===========  ==========
tt          0.007          47 to 48     30
slow_hot    0.241          25 to 26     30
slow_cold   0.253          47 to 48     30
fast_cold   -0.273         47 to 48     30
==========  =============  ===========  ==========

The chain is not monotonic at fast_cold, where the 8 dB bit (47 to 48) and
the 16 dB bit (31 to 32, -0.21 dB) read light against the smaller bits that
they replace at the top of the band. The row stands on the pending list. The
``sparams`` run at tt took 95 s.

1.6 Settling bench with a gated tone
------------------------------------

The first ``settle`` ran every edge and the 27 GHz tone for 20.7 ns at a
1 ps step cap, and took 775 s at tt on this machine (with other simulations
running beside it), against 1,002 s in CI. The gates and inner nodes need no
tone to settle, so the tone is now raised over 0.2 ns from 19.5 ns, 1 ns
before the window at 20.5 ns, and the step through the settling is capped at
a tenth of the gate time constant (``tau`` at the top of the deck, 1 ns).
The static runs keep the same timing, so both runs of an edge see the same
tone onset. A static run of code 31 with the tone raised 3 ns before the
window read within 0.0013 dB of the 1 ns one.

The first try passed the cap as a vector of the operating-point plot, which
the following ``destroy`` removed, so every run stepped at 0.5 ps. The cap is
now a ``.csparam``. The second try left the step in the window to the
truncation error at the default trtol, about 1.1 ps, and read codes 31 and 63
0.12 dB lower than the old bench. The step sets the absolute gain through the
damping of the gear integration: a static run of code 31 read -22.902,
-22.781, -22.606 and -22.554 dB at window steps of about 1.1 ps, 1 ps (the
old cap), 0.57 ps (trtol 1) and 0.39 ps (trtol 0.3). The bench now runs at
trtol 0.3. Code 0 then reads -7.081 dB against -7.053 dB from Sdd21 of the
``sparams`` bench at 27 GHz (less 6 dB from the EMF), and -7.288 dB at the
old cap. The error cancels between the edge and static runs of one code, so
the figure moved little either way. The ``function`` and ``compress`` benches
keep the 1 ps cap, so their absolute gains read about 0.2 dB low.

The runs at tt are compared below (schematic blocks with the extracted core).

============  ==============  ==============
Edge          Old bench (dB)  New bench (dB)
============  ==============  ==============
31 to 32      -0.0003         +0.0001
32 to 31      +0.0005         +0.0001
0 to 63       -0.0028         -0.0032
63 to 0       -0.0007         -0.0007
Figure        0.00279         0.00322
Run time      775 s           299 s
============  ==============  ==============

A scratch copy of the chain with a resistor between each driver and its
control line of the core, which slows every gate, gave 0.005, 0.51 and
6.2 dB at tt with 3, 10 and 30 kΩ, so an edge that has not settled is still
caught. The post script requires the source tone to be steady over the
window, and ``tests/test_settle.py`` holds it to records of known settling,
one of which (a 31.5 dB edge with a 4 ns time constant) must give about
0.2 dB.

1.7 Compression bench around the predicted P1dB
-----------------------------------------------

With gate time constants up to 1 ns every large plateau of ``compress`` must
last at least five of them, so the 27 plateaus of 10 periods each gave way to
three short plateaus from -10 dBm for the small-signal gain and four large
ones 1 dB apart around the P1dB that the model predicts (13 to 16 dBm in code
0, 14 to 17 dBm in code 63), each 135 periods (5 ns at ``tau`` = 1 ns). The
model puts P1dB at 13.6 to 14.9 dBm in code 0 and 15.1 to 16.5 dBm in code
63 over the corners. A crossing below the first large plateau or above the
last one fails the post script, and no bound is printed.

The new bench was run at the four corners and the old one at tt, both with
the extracted core and every other block from its schematic, at the same
1 ps step cap. The figures are given below, with the old bench's other
corners from the CI run of 60705d7 and section 8.4 (">16" is the old bound).

==========  ===============  ===============  ========
Corner      P1dB code 0      P1dB code 63     Run time
            old/new (dBm)    old/new (dBm)    new (s)
==========  ===============  ===============  ========
tt          14.58/14.58      15.68/15.71      775
slow_hot    13.87/13.83      14.83/14.86      674
slow_cold   15.1/15.08       >16/16.07        818
fast_cold   14.4/14.39       >16/16.19        872
==========  ===============  ===============  ========

At tt the code 0 gain moved -0.67 dB at 14 dBm in the old bench and -0.68 dB
in the new one. Every crossing lies inside the plateaus run, with at least
0.83 dB to the first one (code 0 at slow_hot, -0.59 dB at 13 dBm) and 0.81 dB
to the last one (code 63 at fast_cold, -1.26 dB at 17 dBm). The old bench
took 240 s at tt. Run times are wall times on this machine, with other
simulations running beside them.

The large plateaus hold the tone at high power for most of the run, where
the truncation error keeps the step near 0.65 ps, so the run grows faster
than its simulated time (21.4 ns a code against 10.3 ns). At ``tau`` = 0.5 ns
the large plateaus halve.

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
slope of the attenuating state, but it added phase advance to that of the
off bypass stack. Each pi8 led by 3.1° and the chain reached 9.4° RMS phase at tt. The
capacitor was removed, and the shunt arms and section coils were re-centred
(77.9 µm shunt stacks, 47 fF across each shunt resistor, 208 pH a side), which
brings the pi8 to -0.06° and the chain to 2.2° RMS at tt.

2.7 Remaining phase advance of the 4 dB cell
--------------------------------------------

The t4 still leads by 1.8° at tt and 2.2° at slow_hot, because the off
capacitance of its 56.5 µm bypass stack sits across 41 Ω of series arm. More
capacitance across the shunt resistor lowers the phase advance but pushes the weight at
24 GHz below 3.94 dB and the reference-state \|Γ\| above 0.09.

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
the weight over 24 to 30 GHz, the phase step and \|Γ\| at slow_hot and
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
     - Worst \|Γ\|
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
section's cutoff falls and \|Γ\| climbs towards 30 GHz whatever the coil: a scan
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
\|Γ\| at most 0.06 and a flat weight over the band. The shunt-only 1 dB cell
needs a 2 Ω strap to hold \|Γ\| near 0.1 and loses 0.28 dB, but its weight
follows the absolute rppd corner. Re-centred over slow_hot, slow_cold and
fast_cold (45 search steps), it read 0.91 dB at slow_hot (wcs) and 1.09 dB at
fast_cold (bcs), with \|Γ\| 0.102. In the simplified T the series resistor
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
pi8 series arm (6 and 12 fF) lowers that rise, but its phase advance must be taken back
with more shunt capacitance. At the same phase step the tilt over 24 to 30 GHz
went from 0.10 dB (no series capacitor) to 0.23 dB (6 fF, 9 % more shunt
capacitor side), tt, so the series capacitor stays out.

Shorter section coils lower the tilt: 0.85 of the pi8 coil took it from 0.105
to 0.070 dB, and 0.85 of the t2 coil from 0.10 to 0.08 dB (tt). They also lift
\|Γ\| in the reference state at slow_hot, to 0.111 for the pi8 and 0.124 for
the t4. The section coils were set where \|Γ\| stays at or under 0.10 at every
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
weight over the band of a cell whose chain weight was centred, or a \|Γ\| that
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

2.15 Cells centred on the extracted core
----------------------------------------

The drawn core adds 20 to 30 fF to every line node, part of it across the
series stacks (sections 5.4 and 6.10). With the cells and coils of section
2.14 in the merged extraction, every bit of the chain read light with a phase
lead (the 16 dB bit 0.6 dB light and 6° ahead at tt), and the reference gain
at slow_hot fell to -4.57 dB (run A below).

The resistor and capacitor sizes of the five leaves and the eight line coils
were then set by a Levenberg-Marquardt search on the chain. Each trial wrote
its sizes into the resistors and capacitors of the merged extraction, which
keeps the parasitics of the last drawing, and ran the reference state and
each bit alone at the four corners (seven states, 24 to 30 GHz). The errors of
the 64 states were estimated by adding the bit errors in dB and in phase.
The search weighted the bit errors and phase steps over the band and the
reference gain below -3.6 dB at slow_hot. From the fourth search on, it also
weighted the return loss of the seven states below 12.5 dB, and the estimate
was corrected for the interaction of the bits taken from the last 64-state
run. After each search the leaves were drawn and
extracted again (``make netlists layout extracted``), DRC and LVS were run,
and the next search started from the new extraction. The stack widths, the
51 µm bypass of the 8 dB cell and every device list are unchanged.

The runs below are ``sparams`` on the extracted core, --samples 0, 64 states.
Run A holds the cells of section 2.14, and runs B, C and D the cells after the
third, fourth and fifth search. Run E is run D with the input coil shortened
from 248 to 220 pH.

.. list-table::
   :header-rows: 1

   * - Run
     - RMS gain error, tt / slow_hot / slow_cold / fast_cold
     - RMS phase, tt / slow_hot / slow_cold / fast_cold
     - Reference gain at slow_hot
     - Return loss, input / output (worst corner)
   * - A
     - 0.95 / 0.83 / 0.84 / 0.94 dB
     - 8.98 / 8.52 / 6.17 / 11.36°
     - -4.57 dB
     - 13.9 / 12.7 dB
   * - B
     - 0.25 / 0.39 / 0.50 / 0.28 dB
     - 1.07 / 1.48 / 2.77 / 3.19°
     - -3.72 dB
     - 9.6 / 12.4 dB
   * - C
     - 0.27 / 0.35 / 0.50 / 0.33 dB
     - 1.95 / 2.51 / 4.27 / 1.85°
     - -3.60 dB
     - 11.4 / 12.6 dB
   * - D
     - 0.28 / 0.22 / 0.30 / 0.31 dB
     - 1.69 / 2.16 / 3.35 / 3.11°
     - -3.86 dB
     - 11.2 / 12.7 dB
   * - E
     - 0.29 / 0.23 / 0.31 / 0.33 dB
     - 1.68 / 2.17 / 3.34 / 2.99°
     - -3.79 dB
     - 12.3 / 12.7 dB

Run B missed the 10 dB return loss limit at the input (9.6 dB at fast_cold,
30 GHz). The search script scored the best frequency of each state instead
of the worst, so the return loss was left free in the first three searches.
The fourth search held the return loss of every state and frequency (run C).
Its seven-state estimate gave 0.36 dB of RMS gain error at slow_cold where
the 64 states gave 0.50 dB, because the interaction of the bits had moved
with the sizes and now added up to 0.16 dB to the 16 dB bit at 30 GHz. The fifth search took that interaction
from run C and weighted the band edges and slow_cold more (run D). At
slow_cold the error is largest at 30 GHz, where the 4, 8 and 16 dB bits
read 0.14 to 0.20 dB heavy, so the cells are set light at 24 GHz to balance.
Run D still missed the 12 dB input match by up to 0.8 dB, lowest with the
2 dB cell attenuating at 30 GHz. A scan of the input coil alone (seven
states, four corners) gave about 1 dB more input return loss and 0.02 dB more
gain error for 12 % less inductance, so the input coil was set to 220 pH
(run E). The coils lie outside the drawn cell, so the layout is unchanged.

Two sizes were stopped by the layout. The series capacitor of the 2 dB cell
wanted less than the 2 µm minimum of cap_cmim, was drawn at 2 µm and failed
LVS, and is now held at 2 µm. The series resistor of the 1 dB cell wanted no
resistance at all. It is a rsil strap of 0.5 µm, the shortest that is drawn
as written, and the cell works as one switched shunt arm a side like the
0.5 dB cell, with its series capacitor kept across the strap.

The sizes before and after are given below, with the values at tt, 27 °C and
27 GHz. The shunt capacitors grew in every cell to take back the phase lead of the
capacitance across the series stacks, and the shunt resistors of the 2 dB and
0.5 dB cells fell to restore their weights. The shunt arms of the 1 and 2 dB
cells are now largely capacitive in the band.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Before
     - After
   * - pi8
     - Rs (rppd, 7.446 µm wide)
     - 2.440 µm, 94.5 Ω
     - 2.400 µm, 93.1 Ω
   * - pi8
     - Rt (rsil, 2.556 µm wide)
     - 2.000 µm, 9.0 Ω
     - 1.107 µm, 6.5 Ω
   * - pi8
     - Rpa, Rpb (rppd, 6.262 µm wide)
     - 2.440 µm, 112.3 Ω
     - 2.398 µm, 110.6 Ω
   * - pi8
     - Cpa, Cpb
     - 5.64 µm, 48.6 fF
     - 6.24 µm, 59.4 fF
   * - t4
     - Ra, Rb (rppd, 21.255 µm wide)
     - 1.338 µm, 19.7 Ω
     - 1.006 µm, 15.6 Ω
   * - t4
     - Rp (rppd, 7.884 µm wide)
     - 2.440 µm, 89.2 Ω
     - 2.086 µm, 77.6 Ω
   * - t4
     - Cp
     - 7.56 µm, 86.9 fF
     - 8.80 µm, 117.6 fF
   * - t2
     - Ra, Rb (rsil, 9.527 µm wide)
     - 7.295 µm, 6.3 Ω
     - 3.424 µm, 3.5 Ω
   * - t2
     - Cs
     - 2.15 µm, 7.3 fF
     - 2.00 µm, 6.3 fF
   * - t2
     - Rp (rppd, 7.857 µm wide)
     - 2.440 µm, 89.5 Ω
     - 1.663 µm, 63.9 Ω
   * - t2
     - Cp
     - 6.51 µm, 64.6 fF
     - 10.57 µm, 169.3 fF
   * - st1
     - Rs (rsil, 11.362 µm wide)
     - 7.290 µm, 5.3 Ω
     - 0.500 µm, 1.1 Ω
   * - st1
     - Cs
     - 3.01 µm, 14.1 fF
     - 3.31 µm, 17.0 fF
   * - st1
     - Rp (rppd, 3.826 µm wide)
     - 2.442 µm, 183.8 Ω
     - 4.233 µm, 305.1 Ω
   * - st1
     - Cp
     - 6.31 µm, 60.7 fF
     - 10.73 µm, 174.4 fF
   * - st05
     - Rp (rppd, 2.505 µm wide)
     - 2.447 µm, 280.8 Ω
     - 1.361 µm, 168.6 Ω
   * - st05
     - Cp
     - 3.06 µm, 14.5 fF
     - 4.22 µm, 27.4 fF

The line coils, one a side, moved as follows.

========================  ====  ====  ====  ====  ====  ====  ====  ====
Coil                      xl0   xl1   xl2   xl3   xl4   xl5   xl6   xl7
========================  ====  ====  ====  ====  ====  ====  ====  ====
Before (pH)               201   365   199   141   202   297   402   201
After (pH)                220   328   167   150   96    201   491   186
========================  ====  ====  ====  ====  ====  ====  ====  ====

The 8 dB rsil trim was shortened from 9.0 to 6.5 Ω, so the weight of the
16 dB bit now drifts more with temperature than in section 2.12. In run D
the bit errors fitted to the 64 states lie within ±0.10 dB for the 0.5 and
2 dB bits at every corner. The 1 dB bit spreads from 0.17 dB heavy
(fast_cold, 24 GHz) to 0.18 dB light (slow_hot, 30 GHz), and the 16 dB bit
reads up to 0.39 dB light at fast_cold, 2.9° ahead. The lowest input
return loss is that of the 2 dB cell's state at 30 GHz.

The chain with the cells and coils of run E gives the figures below (``sparams``,
extracted core, --samples 0), against the design targets of at most 0.35 dB
RMS gain error, 3.5° RMS phase, at least -3.5 dB reference gain where it can
be had and 12 dB return loss.

===========  ===========  ==============  ==========  ==============  ===============
Corner       Ref. gain    RMS gain error  RMS phase   Return loss in  Return loss out
===========  ===========  ==============  ==========  ==============  ===============
tt           -1.03 dB     0.291 dB        1.68°       12.5 dB         14.2 dB
slow_hot     -3.79 dB     0.229 dB        2.17°       12.8 dB         13.1 dB
slow_cold    -2.04 dB     0.305 dB        3.34°       12.6 dB         12.7 dB
fast_cold    +0.74 dB     0.327 dB        2.99°       12.3 dB         13.5 dB
===========  ===========  ==============  ==========  ==============  ===============

The gain error, phase and return loss targets are met at every corner. The
reference gain at slow_hot meets the -4 dB limit but not -3.5 dB. In every
search a higher reference gain at slow_hot cost gain error through lighter
shunt arms and a larger phase step. Each 8 dB cell loses about 0.4 dB more
in the reference state than on the schematic because of the node
capacitance of the drawn core (section 6.10).

The core alone with the same cells and coils gives the figures below (``core``, extracted core,
--samples 0, between 100 Ω ports).

===========  ==============  ==========  ===============  ==============  ===============
Corner       RMS gain error  RMS phase   Reference loss   Return loss in  Return loss out
===========  ==============  ==========  ===============  ==============  ===============
tt           0.341 dB        1.76°       15.27 dB         12.6 dB         10.7 dB
slow_hot     0.320 dB        2.19°       16.10 dB         12.9 dB         9.8 dB
slow_cold    0.482 dB        3.76°       15.49 dB         12.7 dB         10.1 dB
fast_cold    0.402 dB        2.23°       14.82 dB         12.4 dB         11.6 dB
===========  ==============  ==========  ===============  ==============  ===============

The core meets its 0.5 dB gain error row at every corner, with only 0.02 dB
to spare at slow_cold, because the cells were centred on the chain, where
the amplifier's input match moves every weight by a few hundredths of a dB.
Its RMS phase misses the 3.5° design row at slow_cold (3.76°), and its
reference loss the 14 dB row at every corner (16.10 dB at slow_hot, against
17.5 dB at tt on the first drawn core).

2.16 Bias resistors sized for loss
----------------------------------

The gate-bias resistors of ``swstack`` (R1, R2) and its drain-source
resistors (R3, R4) were scaled together from 105 and 300 kΩ·µm over the
width, and the core drawn and extracted again at each size
(``make netlists layout extracted``, which rebuilds the stacks from the new
lengths). The time constants come from the ``taus`` bench, which drives an AC
current into every gate and inner node of the p half of the extracted core
in both states, with every other source quiet, and reads the node's own RC
from its impedance at 10 MHz (``signoff sim signoff/fenstep.toml taus
--corner C --samples 0``, about 2.5 minutes). The gate constants are given in the state
where the stack conducts (on) and where it does not (off), and the inner
node in the off state. The loss is that of the ``cells`` bench (``signoff
sim``, extracted core, --samples 0), the core alone between 50 Ω a side at
27 GHz in the reference state, with the cells and coils of section 2.15.

=================  ==============================  ===================================  ========================
Gate / drain-      Slowest constant, tt            Slowest constant, slow_cold          Core loss, reference
source (kΩ·µm)     gate on / off / inner node      gate on / off / inner node           tt / slow_hot
=================  ==============================  ===================================  ========================
105 / 300          0.52 / 0.22 / 0.34 ns           not run                              16.49 / 17.25 dB
142 / 405          0.55 / 0.26 / 0.48 ns           not run                              16.27 dB / not run
184 / 525          0.60 / 0.33 / 0.66 ns           0.67 / 0.36 / 0.73 ns                16.23 / 17.07 dB
262 / 750          not run                         0.79 / 0.54 / 1.16 ns                16.41 dB / not run
=================  ==============================  ===================================  ========================

The slowest gate is that of the 8 dB cell's shunt stacks (33 fingers a
device) and the slowest inner node that of the 1 dB cell's shunt stack. The
constants grow much more slowly than the resistors, because the extracted
gate and inner nodes carry wiring and resistor-body capacitance that does not
scale, and the longer resistors add their own (1,679 fF of wiring at 105 kΩ·µm,
1,880 fF at 184 kΩ·µm). From 105 to 184 kΩ·µm the loss of each cell in its
line section at tt moved by -0.06, -0.05 and -0.07 dB for the three 8 dB
cells, -0.06 dB for the 4 dB cell, +0.01 dB for the 0.5 dB cell, +0.08 dB
for the 2 dB cell and +0.03 dB for the 1 dB cell. The small cells lose more
because their sections were already mismatched and the added capacitance
lifts \|Γ\|. The bias resistors therefore cost about 0.85 dB of the core's loss at
105 kΩ·µm (a fit of loss against the inverse of the size), not the 1.5 dB of
the first estimate.

The longer resistors widen the stacks whose resistor rows are longer than
their devices, so the drawn core grows with them. Its bounding box (the
sign-off's area figure) is 65,189 µm² at 105 kΩ·µm (the CI run of the
README), and 71,827, 79,792 and 96,516 µm² at 142, 184 and 262 kΩ·µm, 1,200
to 1,612 µm long and 59.9 µm high. The core as committed measures
77,822 µm² and passes DRC and LVS (``signoff run signoff/atten_core.toml
--only drc,lvs``).

184 and 525 kΩ·µm were taken. At 262 kΩ·µm the inner node of the 1 dB cell's
shunt stack exceeds 1 ns at slow_cold and the core loses more, because the
added capacitance costs more mismatch than the resistors save. The constants
of the design as committed are given in section 2.17.

2.17 Cells re-centred on the faithful merge
-------------------------------------------

With the outer gate fringe of every finger put back by the merge (1,396 fF
over the core) and the bias resistors of section 2.16, the cells of
section 2.15 no longer hold the chain. At tt, before the resistors were
changed, ``sparams`` gave 0.91 dB of RMS gain error and 3.59° of RMS phase,
with a reference gain of -2.29 dB (extracted core, --samples 0).

The cells were then re-centred with ``benches/sections.py``. Its bench
(``sections``) simulates each cell of the extracted core alone between
50 Ω a side, with every element of the merged netlist that touches the
cell's nodes and the ports of the other cells terminated as in the ``cells``
bench. Each free size of each leaf is stepped by 5 % in its own copy, and
the bench writes the bare 2-ports and their steps to ``sections.json``
(about 80 s a corner). The re-centring step reads one such run at every
corner, adds the section coils and the line coils exactly, and sets the
sizes by a bounded least-squares fit of a model that is linear in the bare
2-ports. It weighs the weight, phase step and \|Γ\| of every cell in its own
section, and the RMS gain error, RMS phase, return loss and reference loss
of the core's 64 codes cascaded from the same 2-ports. Its prediction of the
core agreed with the chain within 0.07 dB of RMS gain error and 0.5° of
RMS phase in runs B to E. The free sizes are the resistor lengths and capacitor
sides of the five leaves (Rpa and Rpb of the 8 dB cell, and Ra and Rb of the
4 dB cell, apart) and the eight line coils. Device widths, the 1 dB cell's
strap and series capacitor, and the 2 dB cell's series capacitor at its
2 µm minimum were held.

Five designs were measured. Run A holds the sizes of section 2.15 with the
new bias resistors. Run B is one step weighted on the sections alone, run C
a step of up to 65 % a size weighted on the core, and runs D and E further
steps, each from a new linearization at the run before it. Run E weighed the
sections at a tenth of the core and let the core's reference loss rise to
16.1 dB before weighing it. The cell figures below are from the
``sections`` bench over the four locked corners, 24 to 30 GHz, with the
section coils. The weight is the range over corners and frequency, the phase
step the range at 27 GHz, and \|Γ\| the worst of both states.

=====  ================================  ===============  ===============  ===============  ===============
Run    8 dB cell, weight, \|Γ\|, step    4 dB cell        2 dB cell        1 dB cell        0.5 dB cell
=====  ================================  ===============  ===============  ===============  ===============
A      7.38 to 7.88 dB, 0.42, +0.8 to    3.54 to 3.69,    2.47 to 2.59,    1.30 to 1.50,    0.73 to 0.86,
       +4.3°                             0.39, +2.6 to    0.35, +2.2 to    0.25, +0.7 to    0.12, -0.8 to
                                         +3.1°            +2.7°            +2.0°            -0.3°
B      7.75 to 8.25 dB, 0.34, +1.3 to    3.91 to 4.17,    2.01 to 2.14,    1.05 to 1.20,    0.55 to 0.68,
       +4.7°                             0.36, +2.1 to    0.30, +3.2 to    0.21, +0.4 to    0.19, -0.4 to
                                         +2.7°            +3.8°            +1.4°            0.0°
C      7.78 to 8.43 dB, 0.37, -0.5 to    4.11 to 4.30,    2.02 to 2.17,    1.09 to 1.25,    0.64 to 0.72,
       +2.3°                             0.41, +2.3 to    0.28, +2.7 to    0.18, +0.3 to    0.09, -2.0 to
                                         +3.5°            +3.3°            +1.4°            -1.6°
D      7.69 to 8.25 dB, 0.34, -0.4 to    3.87 to 4.15,    1.90 to 2.08,    0.94 to 1.08,    0.54 to 0.63,
       +2.6°                             0.38, +1.7 to    0.26, +1.5 to    0.16, +0.2 to    0.14, -0.9 to
                                         +2.5°            +2.0°            +1.1°            -0.5°
E      7.75 to 8.25 dB, 0.36, +0.1 to    3.90 to 4.21,    1.87 to 2.06,    1.06 to 1.20,    0.55 to 0.67,
       +3.1°                             0.36, +1.2 to    0.27, +2.1 to    0.18, -0.2 to    0.17, -0.2 to
                                         +2.0°            +2.7°            +1.1°            +0.2°
=====  ================================  ===============  ===============  ===============  ===============

The chain (``sparams``, extracted core, --samples 0) gave the figures below.
Run A was not run at fast_cold, because it already missed at tt.

=====  ==========================  ==========================  ===========================  ===================
Run    RMS gain error, tt /        RMS phase, tt / slow_hot    Reference gain, tt /         Return loss in /
       slow_hot / slow_cold /      / slow_cold / fast_cold     slow_hot / slow_cold /       out, worst corner
       fast_cold                                               fast_cold
=====  ==========================  ==========================  ===========================  ===================
A      0.91 / 0.78 / 0.63 / - dB   5.33 / 4.17 / 2.74 / -°     -2.07 / -4.81 / -3.06 / -    11.7 / 12.7 dB
B      0.50 / 0.81 / - / - dB      8.74 / 8.43 / - / -°        -2.01 / -4.70 / - / - dB     12.4 / 12.8 dB
C      0.75 / 1.05 / 1.26 / - dB   1.74 / 1.92 / 2.86 / -°     -0.48 / -3.17 / -1.51 / -    10.6 / 12.8 dB
D      0.53 / 0.83 / 1.04 / 0.59   1.78 / 1.63 / 3.18 / 4.01°  -0.83 / -3.44 / -1.83 /      11.6 / 12.6 dB
       dB                                                      +0.84 dB
E      0.36 / 0.56 / 0.76 / 0.47   1.38 / 1.24 / 2.20 / 3.58°  -1.07 / -3.78 / -2.16 /      12.2 / 12.7 dB
       dB                                                      +0.73 dB
=====  ==========================  ==========================  ===========================  ===================

Run E was taken on the first layout (section 2.19 continues on the second). It meets the RMS phase limit, the reference gain limit
and the 12 dB return loss target at every corner, and the 0.5 dB RMS gain
error limit at tt and fast_cold, but misses that limit at slow_hot (0.56 dB)
and slow_cold (0.76 dB). Its reference gain at slow_hot (-3.78 dB) misses
the -3.5 dB target, and its RMS phase at fast_cold (3.58°) the 3.5° target.
Run A, the old sizes with the new resistors, missed the gain error and
reference gain limits and, at tt, the 5° phase limit.

The gain error is set by the spread of the bit weights over the corners,
which no common size removes. From fast_cold to slow_cold the 8 dB bit
reads 0.47 dB heavier and the 16 dB bit 0.83 dB heavier at 27 GHz (run C,
the core cascaded from the ``sections`` runs), while the 0.5 to 4 dB bits
move by 0.02 to 0.15 dB. In the 8 dB cell the series arm rises by 20 % from
bcs to wcs resistors (102.6 to 122.7 Ω at 27 GHz, run C), but the real part
of each shunt arm by only 11 % (85 to 94 Ω), because the capacitor across
the shunt resistor, which does not follow the resistor corner, carries much
of the arm's current in the band. The step weighted on the core moved the
bit errors between the corners rather than shrinking their spread, and a
fit that weighed the sections at a tenth of the core still predicted 0.70
and 0.75 dB at fast_cold and slow_cold. A further step from run E was
predicted at 0.43, 0.49, 0.67 and 0.56 dB at tt, slow_hot, slow_cold and
fast_cold, which only moves the error between the corners, and was not
taken. Holding 0.5 dB at every corner needs a cell whose weight follows the
resistor corner less, for example shunt arms that are resistive in the band,
which costs the phase correction that the shunt capacitors now give.

The cells in their own sections miss \|Γ\| ≤ 0.1 in every run except the
0.5 dB cell of run C. With the section coils of any value from 50 to 450 pH
a side, scanned on the 2-ports of run A at tt, the best worst-case \|Γ\| was
0.29 for the 8 dB cell, 0.28 for the 4 dB cell, 0.29 for the 2 dB cell and
0.17 for the 1 dB cell. In the reference state the 8 dB cell carries 81 and
84 fF on its two nodes, which sit only 26 Ω apart, so the section acts as one
shunt of about 165 fF between its coils, whose cutoff 1/(π·Z0·C) is 39 GHz.
Its image impedance at 30 GHz is then about 32 Ω a side, and the section
reflects about 0.2 whatever its coils. Meeting the 0.1 row needs each
section's capacitance under about 127 fF (the 50 GHz cutoff target of the
budget), which the drawn core does not have, because each 8 dB node carries
about 30 fF of wiring and fringe beyond the schematic. The shared coils tie
the cells further, because the ``cells`` bench gives each cell half of each
coil beside it, so the 0.5 dB cell between the 4 and 2 dB cells gets about
95 pH a side, where its best match lies near 60 pH. The 4 dB cell still
carries about 28 fF more in the reference state than in the attenuating
state.

The ``cells`` bench on run E gives the figures below (extracted core,
--samples 0). The 8 dB cell is given as the range over its three places.

=====  ==============================================  ==============  ===============  ================================  ================
Cell   Weight, 24 to 30 GHz, tt / slow_hot /           Worst \|Γ\|,    Phase step at    Loss, reference, tt / slow_hot    Node C at
       slow_cold / fast_cold (dB)                      ref / att       27 GHz           / slow_cold / fast_cold (dB)      slow_hot, ref /
                                                                                                                          att (fF)
=====  ==============================================  ==============  ===============  ================================  ================
pi8    7.89-8.02 / 8.01-8.17 / 8.06-8.26 / 7.76-7.85   0.36 / 0.29     +0.05 to +3.06°  3.83 / 4.05 / 3.91 / 3.70         119 / 100
t4     3.99-4.10 / 4.03-4.09 / 4.14-4.23 / 3.91-4.03   0.36 / 0.27     +1.08 to +1.92°  2.73 / 2.94 / 2.86 / 2.57         128 / 105
t2     1.94-2.01 / 1.87-1.94 / 1.90-1.97 / 2.02-2.07   0.24 / 0.26     +2.00 to +2.59°  1.16 / 1.26 / 1.15 / 1.10         108 / 105
st1    1.09-1.19 / 1.06-1.12 / 1.09-1.17 / 1.09-1.21   0.13 / 0.18     -0.21 to +1.03°  0.58 / 0.62 / 0.58 / 0.57         92 / 90
st05   0.60-0.61 / 0.55-0.55 / 0.56-0.56 / 0.66-0.68   0.15 / 0.18     -0.26 to +0.15°  0.58 / 0.58 / 0.57 / 0.59         40 / 39
=====  ==============================================  ==============  ===============  ================================  ================

The 1 and 0.5 dB cells meet the ±1.5° phase-step rows at every corner, the
8 dB cell at slow_hot and slow_cold, the 4 dB cell at every corner but
slow_hot and the 2 dB cell at none. The weight rows are met only by the 2 dB
cell at tt and the 0.5 dB cell at slow_hot, and the 4 dB cell's reference
node capacitance (128 fF at slow_hot) misses its 125 fF row. The step
weighted on the core moved the cells away from their own sections' targets.
Run D, weighted more on the sections, met the 4 dB cell's weight rows at tt
and slow_hot and the 1 dB cell's at slow_hot, with 0.12 to 0.28 dB more RMS
gain error in the chain. The weights that centre the chain differ from
those that centre each section because the mismatched sections interact.
The core alone between 50 Ω a side loses 15.36, 16.17, 15.66 and 14.86 dB
in the reference state at tt, slow_hot, slow_cold and fast_cold (16.49 and
17.25 dB at tt and slow_hot with the cells of section 2.15 and the old
resistors), and its return loss is at least 12.0 dB.

The stack time constants of run E (``taus``, extracted core) are given below.
These set the plateau and window lengths of the ``compress`` and ``settle``
benches.

==========  ==================  ==================  ==================
Corner      Gate on             Gate off            Inner node
==========  ==================  ==================  ==================
slow_hot    0.80 ns (8 dB       0.36 ns (1 dB       0.74 ns (1 dB
            shunt stacks)       shunt stack)        shunt stack)
slow_cold   0.67 ns             0.36 ns             0.73 ns
==========  ==================  ==================  ==================

The fastest constant at these corners is 0.28 ns, so every constant lies
between 66 ps and 1 ns. The compress plateaus and the settle window should
allow five of 0.80 ns.

2.18 Re-centring on a new extraction
------------------------------------

The re-centring is repeated after every change of the drawn core, because it
runs on whatever the merged extraction holds. The ``sections`` bench and
search that were kept, and one step of them, are given in section 2.21. A
step of more than about 30 % in any size leaves the linear model: run C was
predicted at 0.56 dB of RMS gain error at slow_hot and measured at 1.05 dB.
The leaf comments that give each resistor's and capacitor's value at tt,
27 GHz are not written by the search and are updated by hand.

2.19 First steps on the second layout
-------------------------------------

The second layout (section 6) brought feed lines between each cell port and
its coil, the drawn resistance of every stack terminal in the merged netlist
(section 6.26), and sections 2 to 5 without a coil (xl2 to xl5 at 1 pH). The
``sections`` fixture keeps each stack's terminal resistances with the cell,
and the cascade adds the feeds of ``spice/atten_core.spice``. With the cells
of run E on that extraction (tt) each 8 dB cell read 6.8 to 7.3 dB with
\|Γ\| up to 0.55 and a phase step of 5 to 9° in its section, and the core
cascaded from the ``sections`` runs lost 20.9 dB in the reference state with
3.3 dB of RMS gain error and 22° of RMS phase, close to the 20.84 dB that
the ``core`` bench gave for the cells of section 2.15 (section 6.25).

One step with xl2 to xl5 held (run F, ``SECTION_WEIGHT`` 0.3,
``LOSS_CEILING`` 16.1 dB, ``--limit 0.35``) was predicted at 0.65 to 1.48 dB
of RMS gain error, 6 to 8° of RMS phase and 16.3 dB of reference loss at tt.
The chain (``sparams``, extracted core, --samples 0) gave the figures below.

===========  ==============  ==========  ===========  ==============  ===============
Corner       RMS gain error  RMS phase   Ref. gain    Return loss in  Return loss out
===========  ==============  ==========  ===========  ==============  ===============
tt           0.48 dB         8.91°       -2.57 dB     7.2 dB          13.4 dB
slow_hot     0.98 dB         10.02°      -5.33 dB     6.5 dB          12.1 dB
slow_cold    1.21 dB         8.78°       -3.64 dB     6.7 dB          11.9 dB
fast_cold    0.88 dB         9.52°       -0.83 dB     7.9 dB          13.1 dB
===========  ==============  ==========  ===========  ==============  ===============

Run F is committed. On this layout it still misses the 10 dB return loss
limit at the input and the 5° RMS phase limit at every corner, the 0.5 dB
RMS gain error limit at every corner but tt, and the -4 dB reference gain
limit at slow_hot. A
second step from run F, with the worst return loss of each frequency weighed
more, was predicted at 0.70 to 1.48 dB of RMS gain error, 6.4 to 8.1° of RMS
phase and a worst \|Γ\| of 0.38 to 0.45 on the core, trading the gain error
at tt and fast_cold for phase and match, and was not taken. The feed lines
(54 to 140 pH and 3.6 to 8.3 fF each) now carry much of each section's
inductance and capacitance, and in sections 2 to 5 all of it, so the cell
sizes and the four remaining coils cannot centre the sections alone. Further
steps with the procedure of section 2.18 are open, together with the choice
of coils for sections 2 to 5.

A fit whose start lay exactly on a bound (the 2 dB cell's series capacitor
at its 2 µm minimum) stopped without a step, so every fit now starts just
inside its bounds.
2.20 Feed lines left from the previous drawing
----------------------------------------------

With the larger stack bias resistors the cells grew, but the feed lines in
``spice/atten_core.spice`` were still those of the drawing before, so
``tests/test_feeds.py`` failed. The redrawn core gives 56 to 234 pH a feed
instead of 54 to 140 pH (b4p from 140.0 to 233.8 pH). The drawn values were
copied in, and every step below copies them again after the leaves are drawn,
because the cell lengths and the coil footprints move the feeds.

2.21 Cells re-centred on the fed core
-------------------------------------

The ``sections`` bench (``benches/sections.py``) simulates every cell of the
merged extraction alone, with its own four feed lines and the drawn resistance
of its stack terminals, between its coil-side ports, and again with each free
size 5 % larger. Its cells in their line sections agree with the ``cells``
bench within 0.02 dB of weight and 0.01 of \|Γ\| (tt, before the first step).
The search cascades the bare cells, with their sensitivities, and the line
coils into the 64 states between 100 Ω ports at the four corners, and scores
the RMS gain error and phase at every frequency, the return loss of the line
below 14 dB and the reference loss, with a lighter score on each cell's weight
and phase step in its own section. Steps 1 to 4 moved xl0, xl1, xl6 and xl7
with xl2 to xl5 at 1 pH, and step 5 moved xl0 and xl7 alone (section 2.24).
One step is run as follows:

.. code-block:: sh

   for corner in tt slow_hot slow_cold fast_cold; do
     signoff sim signoff/fenstep.toml sections --corner $corner --samples 0 \
       --out build/signoff/sections_$corner &
   done; wait
   python3 benches/sections.py build/signoff/sections_*/spec/sections/*/ \
     --chain --limit 0.25 --write
   make netlists layout extracted

after which the feed lines of ``build/layout/feed_lines.spice`` are copied
into ``spice/atten_core.spice`` and the core is built once more. The steps are
given below, each from the ``sections`` runs made on the drawing that it left
(cascade of the line alone, extracted core). Step 1 still scored each cell's
\|Γ\| above 0.075, which held every size near the match that no size reaches
(section 2.22), so later steps leave it to the return loss of the line.

========================  =========================  =========================  =========  =============
Step                      RMS gain error (dB),       RMS phase (deg),           Ref. loss  Return loss,
                          tt / sh / sc / fc          tt / sh / sc / fc          tt (dB)    in / out (dB)
========================  =========================  =========================  =========  =============
Feeds copied, no step     3.01 / 2.76 / 2.56 / 3.31  20.2 / 19.1 / 17.5 / 23.2  21.84      5.5 / 4.5
1, cell \|Γ\|, limit 0.4  0.48 / 0.86 / 1.00 / 0.84  14.1 / 14.8 / 13.1 / 15.4  17.75      7.6 / 5.8
2, limit 0.4              0.83 / 1.37 / 1.57 / 0.97  7.42 / 8.96 / 7.02 / 8.07  15.91      7.8 / 7.0
3, limit 0.25             0.69 / 1.11 / 1.31 / 1.24  5.57 / 7.10 / 5.18 / 6.20  15.59      8.2 / 7.9
4, limit 0.25             0.70 / 1.04 / 1.23 / 1.22  4.44 / 5.90 / 4.05 / 5.10  15.73      8.3 / 7.9
xl1 and xl6 set to 1 pH   0.86 / 0.42 / 0.33 / 1.44  5.16 / 6.09 / 5.07 / 5.65  17.91      7.4 / 7.6
5, end coils, limit 0.25  0.43 / 0.47 / 0.62 / 1.02  3.40 / 4.75 / 3.71 / 3.46  17.75      7.3 / 7.8
========================  =========================  =========================  =========  =============

Step 4 lowered the search's score by 6 % only, so the search had settled, but
it left 93 pH in xl1 and 134 pH in xl6, below the 178 and 200 pH of feed that
a footprint forces there, so the layout drew no room for either coil
(section 2.24). Both were set to 1 pH and step 5 moved the end coils and the
leaves alone. The chain on the sizes of step 5 (``sparams``, extracted core,
--samples 0, with ``da``) gives the figures below. The lowest step between
adjacent codes is computed from the same 64 states.

=========  ==============  =========  =========  ==============  ===============  ================
Corner     RMS gain error  RMS phase  Ref. gain  Return loss in  Return loss out  Lowest code step
=========  ==============  =========  =========  ==============  ===============  ================
tt         0.436 dB        3.24°      -3.51 dB   7.44 dB         13.34 dB         0.07 dB
slow_hot   0.559 dB        4.84°      -6.47 dB   7.42 dB         12.29 dB         0.20 dB
slow_cold  0.733 dB        3.64°      -4.90 dB   7.43 dB         11.95 dB         0.20 dB
fast_cold  1.030 dB        3.24°      -1.46 dB   7.39 dB         12.47 dB         -0.07 dB (39-40)
=========  ==============  =========  =========  ==============  ===============  ================

The RMS phase meets its limit at every corner and the 3.5° target at tt and
fast_cold, and the output return loss meets its limit at every corner and the
12 dB target at all but slow_cold. The RMS gain error meets its limit at tt
only, the input return loss misses at every corner, the reference gain
misses at slow_hot and slow_cold, and the step from code 39 to 40 near 29 GHz is not
monotonic at fast_cold. The 16 dB bit reads 0.63 to 0.91 dB light at fast_cold
and 0.28 to 0.75 dB heavy at slow_cold (section 2.23), and the 2 dB bit 0.2 to
0.5 dB heavy at every corner. The sizes of step 4, with xl1 and xl6 at 93 and
134 pH and so not drawable, gave 0.66 to 1.20 dB, 4.9 to 6.6°, -4.14 dB at
slow_hot and 8.3 to 9.4 dB of input return loss on the same bench. In the
cascade the two line-only sections add 2.2 dB of reference loss at tt (step 4
against the row after it).

The ``cells`` bench on the sizes of step 5 (extracted core, --samples 0, the
four corners) gives the figures below, within 0.02 dB and 0.01 of the
``sections`` runs. No cell meets its \|Γ\| target, and only the 0.5 and 1 dB
cells their phase step at every corner. The core between 50 Ω a side loses
17.68 dB at tt, 18.82 dB at slow_hot, 18.27 dB at slow_cold and 16.88 dB at
fast_cold in the reference state, with at least 7.41 dB of return loss. One
more step of the search from these sizes lowered its score by 1.5 % only and
was not drawn.

====  ======================  ===========  =============  ==============
Cell  Weight, 24 to 30 GHz    Worst \|Γ\|  Phase step     Ref. loss (dB)
====  ======================  ===========  =============  ==============
pi8   7.69 (fc) to 8.53 (sc)  0.54         +2.0 to +3.4°  4.48 to 5.04
t4    3.93 (sh) to 4.27 (sc)  0.54         +1.3 to +4.0°  3.22 to 3.71
t2    1.85 (fc) to 1.93 (sc)  0.43         +2.1 to +2.7°  1.32 to 1.50
st1   1.02 (sh) to 1.15 (fc)  0.38         +1.1 to +2.1°  0.79 to 0.88
st05  0.55 (sh) to 0.62 (fc)  0.14         -0.7 to -0.2°  0.30 to 0.34
====  ======================  ===========  =============  ==============

The longer shunt resistors and larger capacitors lengthen the core from
1157.7 µm to 1404.6 µm (122,760 µm² by the sign-off's figure, 87.2 µm high).
It has no DRC error, matches its schematic and extracts
(``signoff run signoff/atten_core.toml --only drc,lvs,pex``), and
``tests/test_feeds.py``, ``tests/test_layout.py`` and
``tests/test_resistance.py`` pass, with the terminal budget still the listed
miss of section 6.23. The sizes moved as given in the next table (resistor
lengths and capacitor sides in µm, widths unchanged, coils in pH a side).

=======  ======  =====
Device   Before  After
=======  ======  =====
pi8 Rs   2.400   2.229
pi8 Rt   1.107   0.561
pi8 Rpa  2.398   2.374
pi8 Rpb  2.398   1.778
pi8 Cpa  6.24    8.29
pi8 Cpb  6.24    8.51
t4 Ra    1.006   0.689
t4 Rb    1.006   1.293
t4 Rp    2.086   6.500
t4 Cp    8.80    13.14
t2 Ra    3.424   0.944
t2 Rb    3.424   1.619
t2 Rp    1.663   3.001
t2 Cp    10.57   9.56
st1 Rp   4.233   6.049
st1 Cp   10.73   8.68
st05 Rp  1.361   2.306
st05 Cp  4.22    4.50
xl0      220     83
xl1      328     1
xl6      491     1
xl7      186     61
=======  ======  =====

2.22 Node capacitance against the section match
-----------------------------------------------

With the feeds taken off, the bare 8 dB cell on the drawing of step 1 (tt, 24
to 30 GHz) is
two nodes of 94 fF a side, 32 Ω apart through the on bypass in the reference
state and 142 Ω in the attenuating state. The bypass is too small an
impedance for the two nodes to act apart, so the cell is one shunt capacitance
of about 190 fF a side. A three-element low-pass between 50 Ω a side with
\|Γ\| ≤ 0.1 up to 30 GHz holds at most about 117 fF in its shunt element, so
no coil or resistor size brings the 8 dB cell to 0.1. The 4 dB cell (about
95 fF a node, 20 Ω apart) is in the same position. The node capacitance comes
from the drawn core. On the input node of the first 8 dB cell the extraction
gives 15.6 fF of wiring to vss and 16 fF to the bypass gate and inner node, and
each shunt arm adds its cap_cmim in series with the off shunt stack (17 fF of
wiring, 24 fF to its gate and inner node and its junction). Meeting the target
needs less capacitance a node (narrower stacks or less wiring) or the nodes of
the 8 dB cell split by inductance, which resistor and capacitor sizes cannot
give.

2.23 Weight against the resistor corners
----------------------------------------

After step 4 the 8 dB cell read 7.47 to 7.53 dB at fast_cold (bcs) and 8.10
to 8.25 dB at the slow corners (wcs). Its shunt arms are mostly capacitive in the band
(about 80 fF across 130 Ω), so its weight is set by the series resistor
against capacitance and follows the sheet resistance. The ``sections``
sensitivities on the drawing of step 1 give +0.36 dB for every resistor of
the cell 10 % longer, where a
matched resistive Pi of 8 dB moves by 0.02 dB. Each 8 dB cell therefore moves
by about ±0.35 dB over the rppd corners, and the 16 dB bit by about ±0.7 dB,
which no centring removes. Lighter shunt capacitors lower that share but raise
the phase lead of the attenuating state, which the capacitors take back
(section 2.2), and every step of the search stopped at that trade.

2.24 Coils between two cells and their footprints
-------------------------------------------------

The layout script draws a footprint for a coil between two cells only where
the coil is at least the feed inductance that the footprint forces (177.8 pH
for xl1 and 200.1 pH for xl6 on the drawing of step 5). Below that, the cells
close up and the line alone carries the section, so a smaller coil has no room
and must be 1 pH. The search wanted 261 and 323 pH in these two sections,
between the line alone (167 and 189 pH) and the least with a footprint (356
and 400 pH). From step 5 with xl1 and xl6 held at 182 and 204 pH
(``--least xl1=182 --least xl6=204``), one step of the search gave in the
cascade 0.76 to 1.35 dB of RMS gain error, 5.2 to 7.0° and 15.2 to 16.3 dB of
reference loss, against 0.43 to 1.02 dB, 3.4 to 4.8° and 16.9 to 18.9 dB for
step 5. It was not drawn. Step 5 is kept, because its gain error and phase are
nearer their limits. The reference gain at the slow corners stays open until
a coil of 260 to 320 pH fits between these cells.

2.25 Cells against the four corner variables
--------------------------------------------

The ``sections`` bench now steps, for every cell in its own line section,
four corner variables by 10 %, each in its own copy of the cell:
``r_track`` (every rppd and rsil of the cell 10 % longer, with the copy's own
driver on a fixed rail that gives its switches 10 % more on-resistance),
``r_fixed`` (the same resistors at the regulated rail), ``c_mos`` (capacitors
of 10 % of each switch terminal's capacitance to the body and to the gate,
from per-µm figures of a 10 µm, ng = 4 device measured at 27 GHz in each
state in the same run) and ``c_mim`` (every cap_cmim 10 % larger in area).
The next table gives the change of each cell's weight at 27 GHz and of its
phase step, at tt, on the extracted core of c961ff7 with the committed
``ronbias`` (rail 0.994 V, r_track copies at 0.950 V). Where the three 8 dB
cells differ, the range is given.

=====  ================  ================  ================  ================
Cell   r_track           r_fixed           c_mos             c_mim
       dB / deg          dB / deg          dB / deg          dB / deg
=====  ================  ================  ================  ================
pi8    +0.04..+0.05 /    +0.32..+0.33 /    -0.15..-0.17 /    +0.31..+0.33 /
       +0.17..+0.19      -0.70..-0.75      +0.70..+0.76      -0.64..-0.68
t4     -0.076 / +0.39    +0.154 / -0.16    -0.120 / +0.44    +0.146 / +0.58
t2     -0.111 / +0.17    -0.013 / -0.13    -0.063 / +0.36    +0.123 / -0.06
st1    -0.092 / +0.25    -0.011 / +0.08    -0.035 / +0.31    +0.058 / +0.07
st05   -0.040 / -0.02    -0.020 / -0.12    -0.011 / +0.05    +0.036 / -0.19
=====  ================  ================  ================  ================

The 8 dB cell moves +0.32 to +0.33 dB for its resistors 10 % longer at a
fixed rail. This is near the +0.36 dB of section 2.23, which stepped only the
cell's free-size resistors, where ``r_fixed`` also lengthens the gate-bias and
drain-source resistors. With the rail tracking, the 8 dB cell moves only
+0.04 dB, but its weight follows the cap_cmim corner by about as much as the
resistors, so the kit's separate resistor and capacitor corners still move
it. The worst change over 24 to 30 GHz is printed as well (``dwmax``) and is
within about 0.02 dB of the 27 GHz change for every cell. The same run with the
rail at the new target (commit 881765d, rail 0.869 V) read the committed
8 dB cells at 7.13 to 7.17 dB against 8.06 to 8.10 dB, because their switches
were sized for the old rail. Its sensitivities were within about 0.05 dB and
0.25° of the table. That run took 134 s of wall time.

2.26 Phase correction of the 8 and 4 dB cells
---------------------------------------------

The attenuating state of the 8 dB Pi and the 4 dB T cell leads the reference
state in phase, because the off bypass and the wiring sit across the series
arm. Two corrections were compared. The shunt-capacitor correction, which the
committed leaves carry, places a cap_cmim across each shunt resistor. The
series-arm correction places an inductance of about Rs²·C in series with the
series resistor (Rs of the Pi, Ra of the T) and keeps the shunt arms
resistive. Each of the four candidates was sized beforehand by a
differential-evolution search of the same fixture over tt, slow_cold,
fast_cold and ss_bcs_hot, with the shunt switch at a fifth of its arm. That
search is not kept in the project, and its results are the size table in
``benches/candidates.py``. The committed leaves were sized from the
shunt-capacitor candidates but differ in detail (whole fingers, DC returns and
the 8 dB cell's rsil strap), so their own figures are those of the ``cells``
and ``sections`` benches.

The ``candidates`` bench simulates every candidate as one single-ended half
cell between 50 Ω ports, inside its line section of two Q = 12 coils of half
the section inductance each. The devices are the kit's: ``swstack`` stacks
from the leaf netlist, rppd resistors and cap_cmim capacitors. The wiring is
estimated from fixed capacitance a node and a µm of stack width, and the
series-arm inductance is ideal, with none of the resistance or own
capacitance that a drawn line would add. The figures are therefore from a
schematic-level fixture, not from the extracted core, and the feeds, terminal
resistance and coupling of the drawing are not in them. The switch gates are
held at the voltage where a 20 µm stack has Ron·W = 2410 Ω·µm times the
corner's rppd sheet over its typical value, found by a DC sweep in the same
run.

All figures below come from ``make candidates`` on commit 9b48eb4, which runs
the ``candidates`` bench at the four corners of ``signoff/fenstep.toml`` and
the five of ``corners/crossed.toml``. The nine corners took
14 s of wall time on three ngspice processes. The candidates were not run in
the chain, on a drawn cell or with mismatch. The next table compares the gate
voltage with the ``ronbias`` rail of the same runs, which it follows within
8 mV.

============  ===========  ========  ===========
Corner        rppd sheet   Gate      ronbias
              over tt      (V)       rail (V)
============  ===========  ========  ===========
tt            1.000        0.874     0.869
slow_hot      1.110        0.905     0.901
slow_cold     1.094        0.889     0.886
fast_cold     0.898        0.857     0.852
ss_bcs_hot    0.911        0.985     0.989
ss_bcs_cold   0.898        0.952     0.951
ff_wcs_cold   1.094        0.789     0.781
ff_wcs_hot    1.110        0.803     0.796
fast_hot_low  0.911        0.891     0.888
============  ===========  ========  ===========

The figures of the 8 dB cell are given in the next table. Weight and phase
step are the lowest and highest over 24 to 30 GHz, the RMS phase is that of
the phase step over the band, \|Γ\| is the worst of both ports in each state,
and the loss is that of the reference state at 27 GHz.

============  ==========  ===============  ===============  =======  ===============  =====
Corner        Correction  Weight           Phase step       RMS      \|Γ\|            Loss
                          (dB)             (deg)            phase    reference /      (dB)
                                                            (deg)    attenuating
============  ==========  ===============  ===============  =======  ===============  =====
tt            shunt       7.998 to 8.009   +3.36 to +4.37   3.79     0.139 / 0.122    4.75
\             series      7.690 to 8.249   +3.35 to +6.44   5.04     0.189 / 0.187    6.97
slow_hot      shunt       8.066 to 8.095   +2.77 to +3.95   3.29     0.156 / 0.139    4.91
\             series      7.463 to 8.009   +3.69 to +6.81   5.38     0.183 / 0.221    7.31
slow_cold     shunt       8.126 to 8.193   +2.16 to +3.21   2.61     0.159 / 0.136    4.83
\             series      7.559 to 8.100   +3.56 to +6.64   5.24     0.178 / 0.220    7.19
fast_cold     shunt       7.898 to 7.945   +4.46 to +5.49   4.91     0.121 / 0.111    4.64
\             series      7.942 to 8.506   +2.95 to +5.96   4.61     0.200 / 0.152    6.65
ss_bcs_hot    shunt       7.648 to 7.800   +6.06 to +7.43   6.70     0.114 / 0.106    4.82
\             series      7.647 to 8.243   +3.16 to +6.41   4.95     0.218 / 0.150    6.93
ss_bcs_cold   shunt       7.748 to 7.863   +5.50 to +6.77   6.09     0.105 / 0.106    4.74
\             series      7.754 to 8.339   +2.98 to +6.16   4.74     0.213 / 0.150    6.80
ff_wcs_cold   shunt       8.206 to 8.348   +1.08 to +1.87   1.38     0.171 / 0.139    4.73
\             series      7.723 to 8.249   +3.60 to +6.55   5.21     0.167 / 0.222    7.06
ff_wcs_hot    shunt       8.155 to 8.262   +1.61 to +2.53   1.99     0.169 / 0.142    4.80
\             series      7.633 to 8.166   +3.71 to +6.70   5.33     0.171 / 0.223    7.17
fast_hot_low  shunt       7.813 to 7.891   +4.94 to +6.08   5.45     0.117 / 0.112    4.71
\             series      7.843 to 8.419   +3.11 to +6.19   4.81     0.205 / 0.153    6.76
============  ==========  ===============  ===============  =======  ===============  =====

The figures of the 4 dB cell, from the same runs, are given in the next table.

============  ==========  ===============  ===============  =======  ===============  =====
Corner        Correction  Weight           Phase step       RMS      \|Γ\|            Loss
                          (dB)             (deg)            phase    reference /      (dB)
                                                            (deg)    attenuating
============  ==========  ===============  ===============  =======  ===============  =====
tt            shunt       3.898 to 4.117   -1.02 to +2.87   1.47     0.136 / 0.088    2.37
\             series      3.739 to 4.244   +0.78 to +4.85   3.11     0.164 / 0.225    6.99
slow_hot      shunt       3.844 to 3.949   +0.80 to +4.83   3.02     0.142 / 0.066    2.55
\             series      3.747 to 4.208   +0.57 to +4.53   2.84     0.164 / 0.261    7.24
slow_cold     shunt       3.916 to 4.054   +0.25 to +4.20   2.48     0.144 / 0.067    2.51
\             series      3.776 to 4.237   +0.44 to +4.38   2.72     0.160 / 0.260    7.14
fast_cold     shunt       3.877 to 4.207   -2.75 to +0.91   1.54     0.130 / 0.109    2.22
\             series      3.739 to 4.290   +1.11 to +5.24   3.46     0.170 / 0.209    6.77
ss_bcs_hot    shunt       3.774 to 4.019   -1.20 to +2.88   1.47     0.131 / 0.112    2.30
\             series      3.613 to 4.157   +1.23 to +5.43   3.61     0.183 / 0.201    6.96
ss_bcs_cold   shunt       3.840 to 4.120   -1.80 to +2.17   1.24     0.122 / 0.112    2.27
\             series      3.644 to 4.185   +1.07 to +5.24   3.44     0.179 / 0.204    6.85
ff_wcs_cold   shunt       3.958 to 4.145   -0.65 to +3.01   1.59     0.151 / 0.066    2.46
\             series      3.857 to 4.326   +0.43 to +4.39   2.72     0.157 / 0.260    7.07
ff_wcs_hot    shunt       3.892 to 4.052   -0.16 to +3.59   2.01     0.149 / 0.063    2.49
\             series      3.831 to 4.302   +0.55 to +4.53   2.84     0.159 / 0.262    7.17
fast_hot_low  shunt       3.818 to 4.118   -2.22 to +1.55   1.26     0.127 / 0.108    2.25
\             series      3.712 to 4.268   +1.26 to +5.44   3.63     0.174 / 0.206    6.87
============  ==========  ===============  ===============  =======  ===============  =====

Bit error is judged against the budget of each cell, ±0.10 dB for the 8 dB
cell and ±0.06 dB for the 4 dB cell. No candidate holds it at all nine
corners. The shunt-capacitor 8 dB cell is flat over the band (0.01 to 0.15 dB
from lowest to highest at a corner) and holds the budget at tt and slow_hot,
but its weight follows the corners from 7.65 dB at ss_bcs_hot to 8.35 dB at
ff_wcs_cold, as in section 2.23. The series-arm 8 dB cell ripples by 0.53 to
0.60 dB over the band at every corner and spans 7.46 to 8.51 dB. For the
4 dB cell the band ripple is 0.11 to 0.33 dB with the shunt capacitor and
0.46 to 0.56 dB with the series arm, and the weights span 3.77 to 4.21 dB and
3.61 to 4.33 dB.

Neither correction takes back the phase lead of the 8 dB cell, whose
attenuating state still leads by +1.1 to +7.4° with the shunt capacitors and
+3.0 to +6.8° with the series arm. The RMS phase of the shunt-capacitor 8 dB
cell follows the passive corner, from 1.38° at ff_wcs_cold to 6.70° at
ss_bcs_hot, and is larger than the series arm's (4.61 to 5.38°) at the four
corners with bcs passives (fast_cold, ss_bcs_hot, ss_bcs_cold and
fast_hot_low). Taken over the nine corners it is 4.39° against 5.04°. The
shunt-capacitor 4 dB cell has the smaller RMS phase at every corner but
slow_hot (1.24 to 3.02° against 2.72 to 3.63°).

The shunt-capacitor correction is kept. At the same corners the series-arm
candidates lose 2.01 to 2.40 dB more in the reference state on the 8 dB cell
(2.22 dB at tt) and 4.55 to 4.69 dB more on the 4 dB cell (4.62 dB at tt),
their weight ripples more over the band, and their \|Γ\| is higher (up to
0.223 and 0.262 against 0.171 and 0.151). The series arm is better only in the
RMS phase of the 8 dB cell at the bcs corners, and with three 8 dB cells and
one 4 dB cell it would add about 11 dB to a reference loss that already misses
the reference-gain limit at slow_hot. The weight of the kept 8 dB cell still
moves by ±0.35 dB over the nine corners, so the choice of correction does not
close its bit error.

2.27 Cells from their equations
-------------------------------

Each cell is sized from its resistive network first and centred second. A
matched Pi of attenuation A between Z0 = 50 Ω a side has, with
K = 10^(A/20),

.. code-block:: text

   Rse = Z0·(K² − 1)/(2K)        Rsh = Z0·(K + 1)/(K − 1)

and a matched T has series arms R1 = Z0·(K − 1)/(K + 1) and a shunt arm
R2 = 2·Z0·K/(K² − 1). A cell's weight is its attenuating-state loss less its
own reference loss L0, so the attenuating state is a network of about A + L0.
The ideal values of each weight are given in the next table.

======  ===============  ===============  ====================
Weight  Pi Rse / Rsh     T R1 / R2        Shunt arm alone
(dB)    (Ω)              (Ω)              Z0/(2(K − 1)) (Ω)
======  ===============  ===============  ====================
8       52.8 / 116.1     21.5 / 47.3
4       23.8 / 221.0     11.3 / 104.8
2       11.6 / 436.2     5.73 / 215.2
1                                         204.9
0.5                                       421.9
======  ===============  ===============  ====================

The switches are sized from the figures of a two-device stack at the rail
that regulates at every crossing (section 4.11), measured at tt on a 20 µm
stack (``ron`` bench rail, 0.87 V, schematic model): Ron·W = 2394 Ω·µm,
0.83 fF/µm at each terminal when on, 0.54 fF/µm from drain to vss and
0.028 fF/µm across when off. The extraction adds about 0.2 fF/µm of gate
fringe and 0.2 to 0.3 fF/µm of wiring a terminal. The shunt switch takes at
most a fifth of its arm, so Wp ≥ 5·2410 Ω·µm/Rarm.

The reference loss of a cell has two first-order terms. The series element
in the reference state, Zs = Ron,b ∥ Rs, costs 20·log10(1 + Zs/(2·Z0)). Each
off shunt arm is Rp in series with the off stack's capacitance Coff = 0.54
fF/µm·Wp plus its wiring, and costs 20·log10(1 + G·Z0/2) with
G = Rp/(Rp² + (1/ωCoff)²). A cap_cmim Csh across Rp bypasses Rp at RF and makes
the off arm nearly lossless, but then the arm is capacitive in the
attenuating state too and the weight follows Rp·Csh, which is the corner
dependence of section 2.23. The node capacitance is Cw + 0.83 fF/µm·Wb (on)
or 0.54 fF/µm·Wb (off) for the bypass, plus the arm as seen through Rp.

For the 8 dB cell at the share of a fifth, an arm of about 116 Ω needs
Wp ≈ 104 µm and so Coff ≈ 56 fF plus about 20 fF of wiring behind about
93 Ω. That arm alone costs about 1.2 dB a node in the reference state, or puts
about 70 fF on the node when it is made lossless by Csh. A bypass whose on
capacitance fits the 117 fF section budget with the arms (about 30 µm) is
about 80 Ω, and 80 Ω ∥ 53 Ω costs another 2.0 dB. The first-order loss of
the 8 dB cell at these widths is therefore about 4 to 4.5 dB, against the
3.2 dB target, and no size meets the loss target, the share rule and the
section's capacitance budget together. The 4 dB T cell has one arm of about
105 Ω and meets its 2 dB loss target only with a capacitive arm, and the
2, 1 and 0.5 dB cells keep their topology with the switch widths raised by
35 % for the new Ron·W, which keeps their on-resistance.

The 8 and 4 dB cells were then sized in the half-cell fixture of section
2.26 by a search over tt, slow_cold, fast_cold and ss_bcs_hot (weight, phase
step, \|Γ\| over 0.1 and reference loss), with the shunt switch at a fifth of
its arm, and the shunt-capacitor candidates were taken into the leaves with
whole fingers (on a branch, not committed): the 8 dB cell with a 27.5 µm bypass (88 Ω), 60 µm shunt
stacks (40 Ω), Rs and Rt of 205 Ω, Rp of 163 Ω and 41 fF across it; the 4 dB
cell with a 32.5 µm bypass (74 Ω), a 35 µm shunt stack (69 Ω), Ra and Rb of
22 Ω, Rp of 281 Ω and 197 fF across it. The fixture leaves out about 30 fF a
node of drawn wiring, feeds and coupling, which the extracted cells carry, so
its figures are a starting point, not the cells' (section 2.28).

2.28 Centring on the 2410 Ω·µm switches
---------------------------------------

The leaves of section 2.27 were drawn, extracted and run in their sections
(``sections`` at tt, slow_hot, slow_cold and fast_cold, --samples 0, extracted
core, rail of section 4.11 with the settling change of section 5.10). The
section inductances were first set from the fixture's section values (297 pH
at the input, 520, 300, 200, 250, 400 and 594 pH between the cells, 297 pH at
the output), and the layout script drew coils or spaced the cells for them
(section 6.27). The steps are given in the next table. The chain figures of
step 0 are the search's cascade of the bare cells, the others are the
``sparams`` bench on the drawn step (--samples 0).

=================================  ============  ============  =====  =============  ============  ============
Step                               8 dB weight   8 dB loss     8 dB   8 dB phase     Chain RMS     Chain RMS
                                   (dB)          (dB)          \|Γ\|  step (deg)     error (dB)    phase (deg)
=================================  ============  ============  =====  =============  ============  ============
0, fixture sizes                   6.86 to 7.35  5.5 to 6.2    0.42   +9 to +11      1.89 to 2.31  26.8 to 28.3
1, one chain step                  8.05 to 8.93  5.06 to 5.69  0.48   +2.7 to +3.9   0.69 to 1.86  7.2 to 11.9
Committed leaves, wider switches   7.08 to 7.66  5.38 to 5.99  0.58   +5.7 to +6.2   0.82 to 1.85  9.5 to 12.4
=================================  ============  ============  =====  =============  ============  ============

Step 1 was written into the leaves and the sections by hand from the
search's printout (``benches/sections.py --chain --limit 0.3`` on the step 0
runs), and moved the 8 dB cell's shunt capacitors from 41 to 74 fF and its
shunt resistors up by 35 and 15 %, the 4 dB cell's capacitor from 197 to
330 fF, and the inner sections to 364, 210, 209, 312, 418 and 418 pH. The
search had predicted 0.68 to 1.23 dB and 4.4 to 6.9° for the chain, against
the 0.69 to 1.86 dB and 7.2 to 11.9° that ``sparams`` gave, because the
bare-cell sensitivities are linear and the step was large. With the larger
capacitors the 8 dB cell follows the corners again (8.05 dB at fast_cold
against 8.93 dB at slow_cold), and its sensitivities at tt (``sections``,
step 1) are +0.02 to +0.03 dB for r_track, +0.37 to +0.39 dB for r_fixed,
-0.14 to -0.16 dB for c_mos and +0.33 to +0.36 dB for c_mim. A second chain
step did not finish within 30 minutes of search and was stopped. The same
step bounded to six evaluations (``--evaluations 6``) lowered the search's
score by 0.15 % and moved no figure by more than 0.003 dB, so the search has
settled on these cells. A step that moved only the main resistor of each
cell (pi8 Rs, t4, t2 and st1 Rp) to centre the weights in their own sections
predicted 0.72 to 1.94 dB becoming 1.21 to 2.25 dB for the chain, with the
smallest code step down to -0.86 dB, because each cell's weight in the chain
differs from its weight alone, and it was not drawn. A step of
the cells alone in their sections (capacitors and resistors free) predicted
7.35 to 7.70 dB for the 8 dB cells and a larger phase step in every cell,
because the \|Γ\| term of its score, which no size can meet, outweighs the
weights and phases, and it was not drawn. Step 1 was the best of these steps, and its cells in their sections gave,
at the four corners, the figures below.

====  ======================  ===========  =============  ==============
Cell  Weight, 24 to 30 GHz    Worst \|Γ\|  Phase step     Ref. loss (dB)
====  ======================  ===========  =============  ==============
pi8   8.05 (fc) to 8.93 (sc)  0.48         +2.7 to +3.9°  5.06 to 5.69
t4    3.56 (sh) to 3.97 (fc)  0.34         +4.6 to +5.8°  3.51 to 4.11
t2    1.68 (sh) to 1.78 (fc)  0.47         +3.1 to +3.7°  1.69 to 1.91
st1   1.02 (sh) to 1.20 (fc)  0.35         +1.5 to +2.9°  0.99 to 1.12
st05  0.52 (sh) to 0.57 (fc)  0.14         -0.4 to +0.1°  0.36 to 0.41
====  ======================  ===========  =============  ==============

None of these cells is committed. Against the committed cells with the rail
of section 4.10, step 1 loses 2.6 to 3.6 dB of reference gain and raises the
RMS phase from 3.2 to 4.8° to 7.2 to 11.9°, so the committed cells stay and
the crossing target waits for a cell design that pays for its widths
(section 5.11). The core of step 1 measured 1496.8 µm × 90.5 µm without the coil
footprints. Sections 0, 1, 4, 5, 6 and 7 have coils of 167, 152, 111, 145,
165 and 100 pH a side beyond their feeds, and sections 2 and 3 are carried by
the line alone (section 2 at 222 pH, 6 % over its wanted 210 pH, because its
cells sit at the least gap).

2.29 Cells re-centred on the drawn wiring
-----------------------------------------

Once every pin and track of the drawing was in the simulated netlist
(section 5.14), the cells were re-centred by two steps of the sections
search (``benches/sections.py --chain``) over tt, slow_hot, slow_cold,
fast_cold and fast_hot_low (ff, 1.08 V, 85 °C, bcs, from
``corners/crossed.toml``). The search now takes a weight on each corner's
chain gain error and a floor on the smallest code step. Both steps weighted
the gain error by 0.3 away from tt and held the step at 0.1 dB or more, so
that the typical corner's gain error and the monotonic step were kept while
phase was traded between the hot and cold corners. Step 2 also held the three
sections that the line carries at the least gap (xl2, xl4 and xl5) at their
drawn inductance. The next table gives the sizes before and after, for the
p and n halves alike.

==========  ===============  ==============================  ==============================
Cell        Element          Before                          After step 2
==========  ===============  ==============================  ==============================
pi8         Rs (rppd 7.45)   l 2.229 µm, with an rsil trim   l 2.461 µm, no trim (95 Ω)
pi8         Rpa, Rpb (6.26)  l 2.374, 1.778 µm               l 2.342, 2.297 µm (108, 107 Ω)
pi8         Cpa, Cpb         8.29, 8.51 µm                   7.38, 9.07 µm (83, 125 fF)
t4          Ra, Rb (21.3)    l 0.689, 1.293 µm               l 0.500, 1.987 µm (9.4, 27.6 Ω)
t4          Rp (7.88), Cp    l 6.500 µm, 13.14 µm            l 10.074 µm, 11.20 µm (190 fF)
t2          Ra, Rb (rsil)    l 0.944, 1.619 µm               l 0.704, 1.132 µm (1.5, 1.8 Ω)
t2          Rp (7.86), Cp    l 3.001 µm, 9.56 µm             l 4.908 µm, 9.44 µm (135 fF)
st1         Rp (3.83), Cp    l 6.049 µm, 8.68 µm             l 8.666 µm, 8.41 µm (107 fF)
st05        Rp (2.51), Cp    l 2.306 µm, 4.50 µm             l 3.241 µm, 4.54 µm (32 fF)
==========  ===============  ==============================  ==============================

The sections xl0 to xl7 moved from 167, 168, 185, 184, 230, 331, 191 and
179 pH a side to 167, 241, 156, 235, 216, 324, 274 and 167 pH, and every
section is carried by the line. The t2 series capacitor stays at the
2 µm least size of the search. The cells of step 2 in their own sections
(``sections`` at the four locked corners on commit 044a5ef, extracted core)
give the figures below.

====  ======================  ===========  =============  ==============
Cell  Weight, 24 to 30 GHz    Worst \|Γ\|  Phase step     Ref. loss (dB)
====  ======================  ===========  =============  ==============
pi8   7.63 (fc) to 8.53 (sc)  0.51         +1.6 to +3.1°  4.47 to 5.10
t4    3.87 (sh) to 4.24 (sc)  0.56         -0.3 to +2.5°  3.91 to 4.59
t2    1.89 (fc) to 2.00 (sc)  0.44         +1.5 to +3.1°  1.92 to 2.32
st1   0.93 (sh) to 1.06 (fc)  0.40         +1.1 to +2.3°  0.99 to 1.18
st05  0.48 (sh) to 0.56 (sc)  0.20         -1.0 to -0.6°  0.36 to 0.41
====  ======================  ===========  =============  ==============

The input node capacitance of each cell alone (``cells`` bench of the CI
run of commit 2a33f71, worst corner) is 142 fF in the reference state and
116 fF attenuating for the 8 dB cell, 160 and 87 fF for the 4 dB cell, 105
and 73 fF for the 2 dB cell, 69 and 58 fF for the 1 dB cell and 20 and 22 fF
for the 0.5 dB cell, so the 8 and 4 dB cells still hold more than the
117 fF a matched section takes.

The 8 dB cell still follows the passive corners. At tt its weight moves
+0.05 to +0.06 dB for r_track, +0.33 to +0.34 dB for r_fixed, -0.15 to
-0.16 dB for c_mos and +0.33 to +0.34 dB for c_mim (10 % steps), and its
phase step -0.56 to -0.60° for r_fixed and +0.68 to +0.72° for c_mos. The
4 dB cell moves +0.18 dB for r_fixed and +0.15 dB for c_mim, and the 2 and
1 dB cells -0.12 and -0.09 dB for r_track. The chain figures of both steps
are in section 5.14.

2.30 Cells re-centred on the lowered shunt wiring
-------------------------------------------------

After the drawing of section 6.32, one step of the sections search
(``benches/sections.py --chain --limit 0.25``) re-centred the cells over tt,
slow_hot, slow_cold, fast_cold and fast_hot_low, from ``sections`` runs on
commit a6c69bf. The chain's gain error was weighted 0.3 away from tt and the
smallest step held at 0.1 dB or more, as in section 2.29, and the RMS phase
was weighted 3 at slow_hot and 2 at fast_hot_low (``--phase-weight``). The
same search with every corner's phase weighted alike traded phase from the
cold corners to slow_hot, 4.22° to 5.10° there in the search's cascade of the
line alone. The next table gives the sizes before and after, p and n alike.

=====  ===============  ======================  ======================
Cell   Element          Before                  After
=====  ===============  ======================  ======================
pi8    Rs (rppd 7.45)   l 2.461 µm (95 Ω)       l 2.387 µm (93 Ω)
pi8    Rpa, Rpb (6.26)  l 2.342, 2.297 µm       l 2.367, 2.280 µm (109, 106 Ω)
pi8    Cpa, Cpb         7.38, 9.07 µm           7.39, 9.15 µm (83, 127 fF)
t4     Rb (21.3)        l 1.987 µm (27.6 Ω)     l 1.998 µm (27.7 Ω)
t4     Rp (7.88), Cp    l 10.074 µm, 11.20 µm   l 10.003 µm (339 Ω), 11.03 µm (184 fF)
t2     Rp (7.86), Cp    l 4.908 µm, 9.44 µm     l 4.913 µm (171 Ω), 9.36 µm (133 fF)
st1    Rp (3.83), Cp    l 8.666 µm, 8.41 µm     l 8.694 µm (608 Ω), 8.59 µm (112 fF)
st05   Rp (2.51), Cp    l 3.241 µm, 4.54 µm     l 3.212 µm (360 Ω), 4.55 µm (32 fF)
=====  ===============  ======================  ======================

The t4 input half and the t2 halves moved by 0.001 µm or less. The sections
xl0, xl3, xl4, xl5 and xl7 moved from 167, 235, 216, 324 and 167 pH a side to
179, 238, 206, 323 and 175 pH. xl4 and xl5 stay at the least gap of 8 µm,
where the line alone carries 215 and 325 pH, more than the search asks, and
the simulated netlist takes the drawn figures. The input section now needs
more than its line carries, so it has a coil of 69.2 pH a side, one turn of
27.3 µm inside in a 91.3 µm footprint (``build/layout/magic.log``), simulated
as ``spice/coil.spice`` with a Q of 12 and not drawn. The chain's figures of
the step are in section 5.15.

The sizes still follow the equations of section 2.27: each 8 dB and 4 dB
weight is set by its series resistance against the shunt arm's capacitance,
and each phase step by that capacitance against the off bypass stack's. The
step moved no resistor by more than 3 % and no capacitance by more than 5 %
(the 1 dB cell's, 107 to 112 fF), so the trims stay within the search's
linear range. The cells in their own sections (``sections`` at the four
locked corners on commit f24163a, whose cells are those of 5e9358f) give:

====  ======================  ===========  =============  ==============  =======================
Cell  Weight, 24 to 30 GHz    Worst \|Γ\|  Phase step     Ref. loss (dB)  Node capacitance,
      (dB)                                                                ref / att (fF)
====  ======================  ===========  =============  ==============  =======================
pi8   7.60 (fc) to 8.53 (sc)  0.52         +0.9 to +2.4°  4.50 to 5.13    143.6 / 117.6
t4    3.90 (fc) to 4.24 (sc)  0.56         -0.8 to +2.0°  3.90 to 4.57    160.9 / 87.6
t2    1.89 (fc) to 2.01 (sc)  0.44         +1.3 to +2.8°  1.89 to 2.28    104.7 / 72.2
st1   0.95 (sh) to 1.09 (fc)  0.40         +1.1 to +2.3°  0.99 to 1.19    69.7 / 58.8
st05  0.48 (sh) to 0.55 (sc)  0.20         -1.0 to -0.6°  0.37 to 0.42    20.5 / 21.9
====  ======================  ===========  =============  ==============  =======================

The node capacitance is the ``cells`` bench's worst corner in the CI run of
commit 4077136. Against the four corner variables at tt (10 % steps, first
8 dB cell), the weights and phase steps move as follows, in dB and degrees.

====  ===============  ===============  ===============  ===============
Cell  r_track          r_fixed          c_mos            c_mim
====  ===============  ===============  ===============  ===============
pi8   +0.04, +0.37°    +0.32, -0.66°    -0.16, +0.74°    +0.35, -0.64°
t4    -0.03, +0.41°    +0.18, -0.24°    -0.11, +0.34°    +0.16, +0.53°
t2    -0.12, +0.33°    -0.01, -0.05°    -0.06, +0.34°    +0.14, +0.10°
st1   -0.10, +0.26°    -0.01, +0.09°    -0.04, +0.28°    +0.06, +0.09°
st05  -0.03, +0.03°    -0.01, -0.09°    -0.01, +0.04°    +0.04, -0.18°
====  ===============  ===============  ===============  ===============

The 8 dB cell still follows r_fixed and c_mim by about 0.33 dB for 10 %, as
in section 2.29, which keeps the RMS gain error on ``signoff/pending``.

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

Below the band the load coil shorts the collector, so mu is about 1/\|S22\|,
set by the port shunt and the output capacitor. That caps the shunt near
350 Ω with a 0.2 pF output capacitor.

3.8 Gain at slow_hot held by damping
------------------------------------

The first cut gave 11.5 dB at tt but 9.2 dB at slow_hot, so the chain's
reference gain was -7.0 dB there. More current alone bought little. With the
old networks, raising iref from 0.5 to 0.6 and 0.7 mA raised the slow_hot gain
only to 9.8 and 10.3 dB, while the fast_cold input return loss fell to 14.0 and
12.7 dB and the amplifier drew 20.9 mW at fast_cold. Raising the cross
capacitors from 2.1 fF to 4, 6, 8 and 10 fF with the old networks added 0.1 to
0.3 dB at slow_hot, cost input return loss (12.5 dB at 10 fF) and pulled the
common-mode mu at fast_cold down to 1.14 at 48 GHz. Both sweeps were scratch
schematic runs of the amplifier bench circuit. The 104 Ω base shunt and 134 Ω
load set the gain, and they could not rise while the common mode had no loss
of its own.

3.9 Common-mode tail and a bias that tracks temperature
-------------------------------------------------------

The emitters of the pair now share an 8 Ω rppd tail to vss, and the reference
emitter in ``da_bias`` has a 160 Ω rsil to vss. The tail is a virtual ground
in the differential mode, so it costs no differential gain, but it degenerates
the common mode. Both resistors drop about 85 mV at tt, so the mirror ratio
stays at 10. Because rsil rises by about 3100 ppm/K, close to VT, while the
rppd tail is almost flat, the pair current rises with temperature. The
``ib`` Widlar resistor now returns to the reference emitter, so ``ib`` keeps
its old value within 1 % at all four corners. Note that vb rose by about
85 mV with the reference drop, so the Widlar device now sits at a Vce of
0.35 V at slow_cold and 0.33 V at slow_hot (about 0.44 V before), below the
0.4 V of the npn13G2 card's stated range. Its collector is held by the PMOS
diode of ``ronbias``. Because ``ib`` did not move at any corner, it is not
saturated, but it has no margin left for a lower ``ib`` node.

With the old networks and 2.1 fF cross capacitors, the tail alone moved the
worst common-mode mu at fast_cold from 1.25 at 54 GHz to 1.34 at 9 GHz, where
the output port shunt sets it (section 3.7), and the slow_hot gain from 9.2 to
9.7 dB. With the final networks and no tail, the common mode was unstable:
mu_cc was 0.72 at 20 GHz at fast_cold and 1.04 at tt. A 30 Ω resistor in the
centre tap of the base coils, in place of the tail, made it worse (mu_cc below
0 near 16 GHz at tt and fast_cold). A 4 Ω tail gave mu_cc of 1.26 at
fast_cold. A 12 Ω tail gave 1.34, but 0.07 dB less gain at slow_hot and 40 mV
less collector headroom. The 8 Ω tail was kept between the two. These were scratch
schematic runs of the amplifier and stability circuits.

3.10 Retune with full neutralization
------------------------------------

With the tail in place, the cross capacitors, both coils, the base shunt and
series resistors, the input and output capacitors and the port shunt were
searched together on the schematic at slow_hot and fast_cold. The search
maximized the slow_hot gain with at least 16 dB of input return loss, 13.5 dB
of output return loss and a mu of 1.27. It settled at 15.5 fF cross
capacitors, about the pair's Cbc, which leaves the differential mode nearly
unilateral. The load rose from 134 to 372 Ω with a 372 pH coil, the base shunt
is 114 Ω with a 320 pH coil and a 5 Ω series rsil, the input capacitor is
0.68 pF, the output capacitor 95 fF and the port shunt 175 Ω.

The next table gives the amplifier at the four corners (``signoff sim`` of
the ``amp`` and ``stability`` benches, schematic). Power is the amplifier's
own supply, with the bias at 0.6 mW at tt.

=========== ====== ======= ======= ====== ====== ======= =====
Corner      Gain   RL in   RL out  mu dd  mu cc  Ic side Power
            (dB)   (dB)    (dB)                  (mA)    (mW)
=========== ====== ======= ======= ====== ====== ======= =====
tt          14.48  16.4    14.2    1.67   1.35   5.27    12.65
slow_hot    12.58  17.3    13.2    1.63   1.45   5.71    12.33
slow_cold   13.72  16.1    12.8    1.60   1.35   5.00    10.80
fast_cold   15.77  16.2    13.6    1.71   1.30   4.92    12.99
=========== ====== ======= ======= ====== ====== ======= =====

The lowest mu of each mode now sits at the top of the 100 GHz sweep. A scratch
sweep to 250 GHz at the four corners found it still falling slowly, with no
dip, and no lower than 1.21 (differential) and 1.27 (common mode) at 250 GHz.
With the new networks the gain no longer follows the current: 4.6 % more
current added only 0.07 dB at slow_hot.

3.11 Amplifier compression
--------------------------

The higher load impedance and the tail's 85 mV take collector headroom. At
rest the collector sits 0.14 V above the base at slow_hot and 0.09 V at
slow_cold, against 0.26 and 0.18 V for the first cut. In a scratch transient
of the amplifier alone at 27 GHz (50 Ω per side, 1 dB steps) the input P1dB
at slow_hot fell from -5 dBm for the first cut to -10 dBm, and it is -12 dBm
at tt. The output P1dB is about +1.5 dBm at both corners, against +3 dBm
before. Without the tail, with iref raised for about the same slow_hot
current, the input P1dB was -7 dBm, and with a 4 Ω tail -9 dBm. In the
reference state the amplifier therefore compresses at about +3 dBm at the
chain input at tt and +6 dBm at slow_hot. No row holds the amplifier's own
compression, and the attenuator row is judged at the core output. The
chain's ``compress`` bench (schematic) gave an attenuator input P1dB of
13.9 dBm in the reference state and 15.3 dBm in the maximum state at tt, and
13.1 and 14.3 dBm at slow_hot, so the amplifier does not move that row.

3.12 Crossed corners
--------------------

The amplifier and stability benches were run once at each crossed corner of
``corners/crossed.toml`` (``signoff sim``, schematic), as the next table
shows. Every figure meets its target. The amplifier holds no MOS, so
fast_hot_low and ss_bcs_hot differ only in ``ib``. The lowest gain is at
ff_wcs_hot, where the first cut gave 9.4 dB in a scratch run, and ``ib`` is
within 1 % of the first cut's at each crossed corner.

============= ====== ======= ======= ====== ====== ======= ======
Corner        Gain   RL in   RL out  mu dd  mu cc  Ic side ib
              (dB)   (dB)    (dB)                  (mA)    (µA)
============= ====== ======= ======= ====== ====== ======= ======
fast_hot_low  14.58  16.8    15.2    1.74   1.38   5.73    57.4
ss_bcs_hot    14.58  16.8    15.2    1.74   1.38   5.73    57.4
ss_bcs_cold   15.59  16.2    14.5    1.69   1.30   4.85    48.6
ff_wcs_cold   13.93  15.9    12.8    1.61   1.34   5.05    45.1
ff_wcs_hot    12.85  17.3    13.2    1.63   1.44   5.76    51.5
============= ====== ======= ======= ====== ====== ======= ======

3.13 Chain with the retuned amplifier
-------------------------------------

The chain's ``sparams`` bench was run with the present attenuator core at each
corner (schematic, no mismatch samples), and the next table gives its figures.
The reference gain was -6.96 dB at slow_hot and -4.41 dB at slow_cold with the
first cut.

=========== ========= ======= ======= ========== =========
Corner      Ref gain  RL in   RL out  Gain error Phase
            (dB)      (dB)    (dB)    (dB RMS)   (° RMS)
=========== ========= ======= ======= ========== =========
tt          -0.75     19.1    14.0    0.22       2.3
slow_hot    -3.63     19.6    13.0    0.28       2.5
slow_cold   -1.74     19.5    12.6    0.48       2.2
fast_cold   1.10      17.5    13.6    0.26       4.2
=========== ========= ======= ======= ========== =========

The slow_hot reference gain meets the -4 dB limit but is 0.13 dB short of the
-3.5 dB that leaves room for the drawn core's wiring, until the core loss
falls. The nominal gain error at slow_cold rose from 0.46 to 0.48 dB with the
new input match, which leaves less room for the mismatch row of section 5.2.
The ``power`` bench gave 13.79 mW at tt.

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

4.11 Target raised for regulation at the crossings
--------------------------------------------------

With the target at 3.43 µm times the rppd sheet (Ron·W a device), the rail
ran into the 1.08 V supply with bcs resistors. The ``ron`` bench at the
committed design (c961ff7, schematic) gave the figures below.

=============  ===============  ========
Corner         ron_error_pct    vdrv (V)
=============  ===============  ========
tt             +0.44            0.994
slow_hot       +0.40            1.031
slow_cold      -0.74            0.992
fast_cold      +1.42            0.989
ss_bcs_hot     +13.4            1.072
ss_bcs_cold    +1.25            1.071
fast_hot_low   +5.9             1.039
=============  ===============  ========

The target is now 4.63 µm times the sheet, 1.35 times the old one (about
2,410 Ω·µm for the two-device stack at tt), and the cells' switches are
widened by the same ratio. The rail then sits 110 to 130 mV lower at every
corner. A DC sweep of one switch device (10 µm, ng = 4) against the rppd sheet
put the rail that meets the new target 102 mV under the supply at ss_bcs_hot
and 135 mV under it at ss_bcs_cold.

4.12 Replica triode error at the lower rail
-------------------------------------------

The replica stack carries its signal V across its channel, whose mean then
sits V/2 above the source, while a switch of the cells carries no DC. The
replica therefore reads Ron high by about (1 + δ)·V/(2·Vov), where δ is the
body-effect factor. At the old target this was 4.6 % at tt and was absorbed
in the replica resistor's length (the old "trim for the rppd heads"). A DC
sweep of the replica stack and the switch device alone (models only, no
regulator) gave the replica's reading against the switch at the new target,
listed below for replica currents of 40 and 20 µA.

=============  ===============  ===============
Corner         40 µA (%)        20 µA (%)
=============  ===============  ===============
tt             +9.8             +4.3
slow_hot       +10.6            +4.6
slow_cold      +13.6            +5.8
fast_cold      +7.7             +3.5
ss_bcs_hot     +6.4             +2.9
ss_bcs_cold    +8.4             +3.8
fast_hot_low   +5.7             +2.6
=============  ===============  ===============

The overdrive at the new rail is lower, so the spread over the corners (7.9 %
at 40 µA, 3.2 % at 20 µA) no longer fits the ±2 % budget however the
resistor is trimmed. The same sweep with the replica gates lifted above the
rail by c·V (an ideal source) gave a spread of 0.4 % for c = 0.6 (-0.19 to
-0.55 %) and 0.6 % for c = 0.5 (+0.70 to +1.33 %). The replica gates are
therefore lifted by about 0.6·V: a 5 µA current into an rppd (RLS, 2 µm ×
42 µm) from the gate node ``vgr`` down to ``vsense``. The shift tracks the
rppd sheet and ib as V does, so the cancellation holds over the corners to
the accuracy of that current. The replica resistor is 36.5 µm long (9.1
squares) at 20 µA, and the replica signal rises from about 45 to about 60 mV
at tt, which makes the amplifier's offset count less.

4.13 Shift current with 70 mV of headroom
-----------------------------------------

The shift node sits about 35 mV over the rail, so at ss_bcs_hot the current
source feeding it has only about 70 mV. Four sources were tried, with the
``ron`` bench at the seven corners (working tree of branch ``rail``,
schematic). The next table gives the shift as a fraction of V and the
on-resistance error.

=======================================  ===============  ==================
Shift current source                     Shift / V        ron_error_pct
=======================================  ===============  ==================
PMOS, l = 2 µm, from ib (vsg 0.53 V)     0.30 to 0.55     -2.26 to +2.29
PMOS near weak inversion, l = 0.5 µm     0.40 to 0.63     -1.49 to +3.13
The same, every device l = 2 µm          0.53 to 0.70     +0.57 to +4.02
The same, NMOS mirror l = 8 µm           0.52 to 0.66     +0.23 to +3.68
=======================================  ===============  ==================

The second to fourth sources feed a wide PMOS diode from an NMOS copy of a
reference current and mirror it into RLS. The first source leaves saturation at ss_bcs_hot. In the second, whose NMOS
copy came from the fast amplifier's reference, the l = 0.5 µm mirrors moved with their drain voltage. The NMOS mirror at
l = 2 µm still gave 1.10 to 1.24 times its reference current over the corners
with its drain 0.25 V above its diode, so it was lengthened to 8 µm. The
kept source is MPLN (l = 2 µm, the density of MPRES) into the NMOS diode
MNLD, mirrored by MNLS into the PMOS diode MPLD, which MPLS (w = 200 µm,
l = 2 µm, near weak inversion) copies into RLS. It adds 15 µA.

4.14 Replica amplifier loads at fast_hot_low
--------------------------------------------

In every run of section 4.13 the replica amplifier's systematic offset was
near 0.2 mV, except at fast_hot_low, where it read 1.68 mV (about +2.7 %). At ff devices and 85 °C the
80 µm loads MSN1 and MSN2 ran at 0.10 V of Vgs, so MSN2's drain (o1, 87 mV)
left saturation while MSN3 at 0.68 V drew more current at the same gate
voltage. The loads are now 20 µm wide (MSN3 40 µm), at the same 16 µm length,
and the systematic offset is 0.11 to 0.26 mV at the seven corners.

4.15 Figures at the new target
------------------------------

The next table gives the ``ron`` and ``loop`` benches at the seven corners on
commit be49402 (schematic, ``signoff sim signoff/fenstep.toml`` for the locked
corners and ``corners/crossed.toml`` for the crossings).

=============  ===============  ========  =========  ==========  =========
Corner         ron_error_pct    vdrv (V)  Loop gain  Unity gain  Phase
                                          (dB)       (MHz)       margin
=============  ===============  ========  =========  ==========  =========
tt             +1.01            0.869     97.2       39.4        69.4°
slow_hot       +0.56            0.901     90.8       28.5        75.7°
slow_cold      +0.96            0.886     97.3       35.5        70.7°
fast_cold      +0.98            0.852     97.9       49.5        64.6°
ss_bcs_hot     -1.24            0.989     74.6       32.8        77.2°
ss_bcs_cold    +0.10            0.951     90.1       42.8        69.0°
fast_hot_low   +0.17            0.888     83.0       34.4        75.0°
=============  ===============  ========  =========  ==========  =========

Every corner is within ±2 %, and the loop crosses unity with at least 64.6°
at each. The ±2 % budget holds the terms below.

==================================  ==========================================
Term                                Figure
==================================  ==========================================
Replica triode error, uncorrected   +5.7 to +13.6 % (section 4.12)
Residual after the gate shift       -1.24 to +1.01 % over the corners, set
                                    mainly by the shift current (0.52 of V at
                                    ss_bcs_hot for about 0.6 elsewhere)
Replica amplifier offset            0.11 to 0.26 mV systematic, 0.2 to 0.4 %
                                    of the 53 to 68 mV signal, included above
Mismatch, one sigma                 1.44 % at tt, 1.62 % at slow_cold
==================================  ==========================================

The mismatch figures come from ``ron`` with eight fixed-seed samples at tt and
slow_cold (same commit). The samples lie between -2.19 and +2.10 % at tt and
between -2.66 and +2.18 % at slow_cold, against 1.08 and 1.29 % sigma for the
committed design at its own target. The one-sigma target of 1 % is missed.
The rail's part, from the spread of vdrv (4.0 and 3.8 mV) times the
switch's slope (-2.9 and -3.5 % for each 10 mV), is about 1.2 and 1.3 %.
The rest is the bench's own switch device and sheet resistor. The rail's part
grew because the lower overdrive makes each millivolt of rail worth more
on-resistance. Larger replica devices and currents would lower it and were
not tried.

The ``drive`` bench at the four locked corners (same commit) gave the
figures below.

==========  =========  =========  ========  ===========  ===========
Corner      ctl rise   ctl fall   Rail dip  Rail settle  Power
            (ps)       (ps)       (mV)      (ns)         (mW)
==========  =========  =========  ========  ===========  ===========
tt          1,443      1,829      74.9      13.6         0.381
slow_hot    2,010      2,300      77.9      15.6         0.352
slow_cold   2,169      2,740      69.5      14.9         0.303
fast_cold   946        1,289      76.5      17.8         0.429
==========  =========  =========  ========  ===========  ===========

The committed design gave 906 and 920 ps of rise and fall, 87.7 mV of dip,
10.7 ns of settling and 0.377 mW at tt. The control edges are 1.6 to 2 times
slower at the lower rail, because the drivers' gates see less drive. The
drivers and their gate loads (still the estimate of the ``drive`` bench, not
the widened switches) were not changed, and the edge, settling and power
stretch rows stay missed. The ``settle`` bench was not run on the new rail.

4.16 Target kept at 3.43 µm
---------------------------

The 4.63 µm target of sections 4.11 to 4.15 regulates at every crossing, but
it needs switches 35 % wider for the same on-resistance, and the cells sized
for it in sections 2.27 and 2.28 lost more than the chain can pay (section
5.11). Those cells are not committed, so the target and the replica go back
to the design of section 4.10 (RREP 4 µm × 28.75 µm, no gate shift), with
the larger bleed and amplifier tail of section 5.10. The replica of section
4.12 was also run at the old target (RREP 27.0 µm, ``ron`` at the four
locked corners, commit of section 5.11): +2.19 % at tt, -2.55 % at slow_hot
(vdrv 1.046 V), +2.05 % at slow_cold and +1.68 % at fast_cold, because its
gate shift takes headroom that the higher rail does not have, so it was not
kept at that target either. The rail therefore still runs into the supply
with bcs resistors at 1.08 V (section 7.1), which stands on
``signoff/pending``.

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

A second attempt enlarged the replica devices of the drive rail (section
4.10). With the cells unchanged, eight samples of ``sparams`` at slow_cold
(``signoff sim``, schematic) gave 0.387 to 0.508 dB (sigma 0.043 dB) around a
nominal 0.442 dB, so one sample still exceeds 0.5 dB. The spread narrowed from
0.21 to 0.12 dB, and the nominal error is now the larger share.

A third attempt re-centred the cells on the chain (section 2.13), with the 8 dB
weight held over temperature by a rsil trim (section 2.12). The nominal RMS
gain error is 0.28 dB at tt, 0.28 dB at slow_hot, 0.32 dB at slow_cold and
0.20 dB at fast_cold. With the same eight fixed-seed samples at slow_cold and the old
replica devices (``sparams --samples 8``, schematic) it lies between 0.30 and 0.45 dB, none
above 0.5 dB, and the RMS phase between 2.75 and 3.82° (3.26° nominal).

A fourth attempt followed the drawn core (section 2.15). With the merged
extraction of the cells of run E in place of the leaves, eight fixed-seed
samples of ``sparams`` at slow_cold (``signoff sim``, extracted core, the other
blocks on the schematic) gave an RMS gain error of 0.21 to 0.43 dB (sigma
0.066 dB) around a nominal 0.31 dB, none above 0.5 dB. The RMS phase lay
between 3.10 and 4.06° (3.34° nominal), four samples above 3.5° and none above
the 5° limit, and the input return loss between 12.6 and 12.8 dB. The same
samples with the 248 pH input coil of run D gave 0.20 to 0.42 dB.

On the same design, eight samples at tt, slow_hot and fast_cold gave 0.18 to
0.39, 0.20 to 0.32 and 0.23 to 0.45 dB (``signoff sim``, extracted core), so
the locked row holds at every corner. The longer run of ``make mismatch`` (32
fixed-seed samples at slow_cold and tt, extracted core) gave the figures in
the next table.

==========  ============  ================  =======  =================
Corner      Nominal (dB)  Samples (dB)      Sigma    Over 0.5 dB
==========  ============  ================  =======  =================
slow_cold   0.305         0.211 to 0.539    0.064    1 of 32 (no. 21)
tt          0.291         0.182 to 0.393    0.055    0 of 32
==========  ============  ================  =======  =================

One slow_cold sample in 32 exceeds 0.5 dB, so the design target of every
sample of the longer run under the limit is missed by 0.04 dB. In the same
run one tt sample's output return loss fell to 9.5 dB, under the 10 dB limit
that the nominal row judges (14.2 dB nominal).

5.3 Reference gain at the slow corners
--------------------------------------

The reference-state gain is -3.7 dB at tt and -1.5 dB at fast_cold, but
-4.4 dB at slow_cold and -7.0 dB at slow_hot, against -4 dB. The core loses
15.2 dB at tt and 16.2 dB at slow_hot (section 2.5), and the amplifier gives
11.5 dB at tt but 9.2 dB at slow_hot, where gm falls with temperature and the
resistive damping that holds mu above 1.2 costs gain (section 3.5). About
3 dB is missing at slow_hot. It needs a lower-loss bypass for the 8 dB cells
or more gain than one common-emitter stage gives at 85 °C.

A second attempt neutralized the amplifier at the full Cμ with a common-mode
tail and a bias that rises with temperature (sections 3.8 to 3.13). With the
first-cut core on the schematic, ``sparams`` gave -3.63 dB at slow_hot, which
meets the -4 dB limit but not the -3.5 dB design target that leaves room for
the drawn core.

5.4 Chain on the first drawn core
---------------------------------

The first drawn core, extracted and with its fingers merged, was put in place
of the five leaves. Its line nodes carry 14 to 33 fF against the 4 fF
estimate, and about 10 fF of each 8 dB cell's is coupling across its series
stack (section 6.2). The ``core`` bench at tt (``signoff sim``, extracted core)
gave an RMS gain error of 1.31 dB, an RMS phase variation of 14.2° and a
reference loss of 17.5 dB, against 0.27 dB, 2.1° and 15.2 dB for the same
cells on the schematic. Every 8 dB cell read 7.50 dB with a 4.9° phase step,
the 4 dB cell 3.58 dB and the 2 dB cell 1.74 dB, because the capacitance across
each series stack bypasses its resistor in the attenuating state. The layout's
line wiring and the cells were therefore drawn and centred again on the
extracted netlist.

5.5 Merged fingers against Magic's netlist
------------------------------------------

``make compare-extraction`` ran the ``core`` bench at tt on the first drawn
core twice (``signoff sim``): on Magic's netlist, with its 1,452 fingers
apart, and on the copy with the fingers of each device merged. The next table
gives both.

===========================  =================  ================  ============
Figure (tt, core alone)      Magic's fingers    Merged fingers    Difference
===========================  =================  ================  ============
RMS gain error (dB)          1.595              1.313             -0.282
RMS phase variation (deg)    15.31              14.16             -1.15
Reference loss (dB)          18.12              17.49             -0.63
Input return loss (dB)       13.68              14.10             +0.42
CPU time (s)                 795                110
===========================  =================  ================  ============

The difference is in the transistor model, not in the merge. One off
31-finger device at tt, driven at 27 GHz, showed 64.4 fF at its drain as 31
one-finger instances and 49.4 fF as one instance with ng = 31, with the same
summed areas and perimeters. With zero junction areas the two gave 49.4 and
34.4 fF, so the 15 fF is the gate-edge part of the drain junction, which the
model counts once for every instance. The schematic uses one instance with
ng as well, so the merged netlist compares like with like against the
schematic, and Magic's netlist gives the upper bound of the switch
capacitance. The figures signed off come from the merged netlist, and the
difference above is the known bias of that choice.

5.6 Row on the drawn core alone
-------------------------------

The binding project row of ``signoff/atten_core.toml`` holds the core alone
between 100 Ω ports to 0.5 dB of RMS gain error over the 64 states. The
attempts are listed below (``core`` bench, extracted core).

=====================================  ==========================================
Attempt                                RMS gain error, worst corner
=====================================  ==========================================
First drawn core (section 5.4)         1.313 dB at tt (missed)
Parasitics cut in layout G and H       not run on the core bench; the cells
(sections 6.10 to 6.16)                bench still gave 7.65 to 7.75 dB a Pi cell
Cells and coils centred on the         0.341 tt, 0.320 slow_hot, 0.482 slow_cold,
extracted core (section 2.15)          0.402 dB fast_cold (met)
=====================================  ==========================================

The row is met at every corner in the CI run of the README (0.482 dB at
slow_cold). It stays on ``signoff/pending`` because the bench drives the
controls through ``swdrv``, ``ronbias`` and ``da_bias``, which are schematic,
and the sign-off signs off a row of a drawn block only when every block of its
bench is drawn. Drawing those blocks is outside the drawn core.

5.7 Outer gate fringe dropped by the merge
------------------------------------------

Section 5.5 put the difference between the merged and Magic's netlists on
the drain junction, from a run with zero junction areas. The kit's wrapper
recomputes those areas, so that run changed nothing. The cause is the outer
gate fringe: the model gives each instance ``cfrw/ng`` of it a side
(``cfrw = 2e-16``, 0.2 fF for each µm of finger width), so one instance of
ng fingers carries the fringe of one finger where Magic's ng instances carry
ng of them. An AC run of ten 2.45 µm fingers at tt gave 4.39 fF more
gate-to-drain capacitance apart than merged, at 0 V and at 1.2 V on the
gate, against 4.41 fF from 0.2 fF/µm over the nine fingers lost, and no
difference in drain-to-body capacitance.

``fenstep/fingers.py`` now adds the dropped fringe of every merged device as
two capacitors, gate to drain and gate to source, of
0.2 fF/µm · (W − W/ng). Over the first drawn core that is 1,396 fF. The same
script writes every instance with ``pre_layout=1``. With ``pre_layout=0`` the
model shortens its gate overlap by 9 nm and leaves the gate-to-contact
capacitance to the extraction, which Magic does not make, and the same AC run
gave 3 fF more gate-to-drain capacitance at 0 V on the gate with
``pre_layout=1``.

``make compare-extraction`` ran the ``core`` bench at tt on the first drawn
core three times (``signoff sim``, commit ef9da37 with the leaves of
0a56412): on Magic's netlist as written (``pre_layout=0``), on the same with
``pre_layout=1`` and every finger apart, and on the merged copy with the
fringe capacitors. The next table gives the three.

================================  ==========  ============  ==========  ==========  ==========
Netlist (tt, core alone)          Ref. loss   RMS gain      RMS phase   Input RL    Output RL
                                  (dB)        error (dB)    (deg)       (dB)        (dB)
================================  ==========  ============  ==========  ==========  ==========
Magic's, pre_layout=0             15.920      0.641         1.536       12.30       10.53
Magic's, pre_layout=1             16.489      0.951         2.946       12.00       10.09
Merged, fringe added, 1           16.491      0.952         2.953       12.00       10.09
================================  ==========  ============  ==========  ==========  ==========

The merged netlist agrees with Magic's within 0.002 dB of reference loss,
0.002 dB of RMS gain error and 0.01° of RMS phase, against the 0.05 dB,
0.02 dB and 0.2° that ``make compare-extraction`` holds. The CPU time fell
from about 800 s to about 110 s. On the final drawing of commit 602c9b6 the
same target gave 16.837 dB, 1.266 dB and 9.383° merged against 16.836 dB,
1.267 dB and 9.391° apart, and 16.390 dB, 1.586 dB and 11.03° on Magic's
netlist as written (all before the terminal resistors of section 6.26, with
which the cells were centred). Against the netlist that was signed off
before (15.27 dB and 0.341 dB at tt, section 2.15), the honest core loses
1.22 dB more in the reference state and its RMS gain error is 0.95 dB, so
every cell is re-centred on the honest netlist (section 2).

5.8 Rows missed on the honest core
----------------------------------

On the honest core (RF layout, gate fringe put back, drawn terminal
resistance and feed lines in the netlist, bias resistors sized for loss) the
chain misses several binding rows. The runs below are ``signoff sim`` of
``sparams``, ``function``, ``cascade`` and ``model`` at the four corners,
--samples 0, on commit c217717, with the core extracted and every other block
from its schematic. The CI run named in the README gives the same figures.

=========================  =========  =========  =========  =========  =============
Figure                     tt         slow_hot   slow_cold  fast_cold  Limit
=========================  =========  =========  =========  =========  =============
RMS gain error (dB)        0.436      0.559      0.733      1.030      at most 0.5
RMS phase (deg)            3.24       4.84       3.64       3.24       at most 5
Reference gain (dB)        -3.51      -6.47      -4.90      -1.46      at least -4
Input return loss (dB)     7.44       7.42       7.43       7.39       at least 10
Output return loss (dB)    13.34      12.29      11.95      12.47      at least 10
Smallest code step (dB)    0.070      0.196      0.202      -0.067     at least 0
Transient bit error (dB)   0.54       0.55       0.60       1.14       at most 1
Model less chain, gain     0.002      0.003      0.002      0.002      at most 0.15
=========================  =========  =========  =========  =========  =============

The attempts on these rows, each with its figures, are the following.

1. Bias resistors sized for loss at 105, 142, 184 and 262 kΩ·µm (section
   2.16). The best, 184 kΩ·µm, took 0.26 dB off the core's reference loss at
   tt, because the longer resistors add capacitance to the nodes.
2. Cells re-centred on the first layout with the fringe put back, runs A to E
   (section 2.17). Run E gave 0.36, 0.56, 0.76 and 0.47 dB of RMS gain error
   and -3.78 dB of reference gain at slow_hot, on a layout whose
   unextracted wiring resistance was estimated at 3 to 5 dB.
3. One search step on the second layout, run F (section 2.19): 0.48 to
   1.21 dB, 8.8 to 10.0°, -5.33 dB at slow_hot and 6.5 to 7.9 dB of input
   return loss.
4. Five search steps on the final drawing with the feeds and terminals in
   place (section 2.21). Step 4 reached 0.66 to 1.20 dB, 4.9 to 6.6°,
   -4.14 dB at slow_hot and 8.3 to 9.4 dB of input return loss, but with
   93 and 134 pH coils between cells that have no room for a footprint.
   Step 5, with those coils at 1 pH, is the design as committed (table
   above).
5. The same search with the two inner coils held at 182 and 204 pH, so that
   their footprints are drawn (section 2.24). The cascade gave 15.2 to
   16.3 dB of reference loss but 0.76 to 1.35 dB of RMS gain error and 5.2
   to 7.0° of phase, so it was not drawn.
6. The amplifier's load resistors raised by 30 % (372 to 485 Ω) in a scratch
   run of ``amp`` at slow_hot: 0.3 dB more gain (12.58 to 12.88 dB) for 1 dB
   less output return loss (13.2 to 12.2 dB), so the amplifier cannot pay
   for the core's loss either (section 3.10 found that its gain no longer
   follows its current).

Three causes remain, and none of them is a size that the search can move.
Each 8 dB cell acts as one shunt capacitance of about 190 fF a side, where a
section matched to |Γ| = 0.1 up to 30 GHz holds about 117 fF, so the first
cell sets the input return loss at 7.4 dB whatever its coil (section 2.22).
The shunt arms of the 8 dB cells are mostly capacitive in the band, so their
weights follow the rppd corner by about ±0.35 dB each, and the 16 dB bit reads
0.63 to 0.91 dB light at fast_cold and 0.28 to 0.75 dB heavy at slow_cold
(section 2.23). That sets the RMS gain error at the corners, the step from
code 39 to 40 at fast_cold and the transient bit error there. The core's
honest reference loss is 16.9 to 18.8 dB, of which the fringe and
``pre_layout=1`` are 1.2 dB, the line-only sections about 2.2 dB in the
cascade, and the terminal resistance about 0.2 dB a Pi cell. Winning these
rows back needs less capacitance on the line nodes (narrower stacks at more
loss, or the 8 dB cells split by a coil) or resistive shunt arms with the
phase taken back elsewhere, which changes the cells' topology and layout.
The rows stand on ``signoff/pending`` with these figures.

``make mismatch`` on commit 602c9b6 (32 fixed-seed samples of ``sparams``)
gave 0.607 to 0.875 dB of RMS gain error at slow_cold (sigma 0.073 dB, every
sample over 0.45 dB) and 0.320 to 0.529 dB at tt (sigma 0.058 dB, 10 samples
over 0.45 dB and 3 over 0.5 dB). The input return loss stayed at 7.4 dB in
every sample, and one tt sample had 9.66 dB of output return loss.

5.9 Late settling at fast_cold
------------------------------

The CI run of c217717 gave 0.112 dB of settling error at fast_cold, on the
edge from code 0 to code 63, against 0.1 dB (0.005 to 0.02 dB at the other
corners and on the other edges). The gain 20 ns after that edge read 0.11 dB
more attenuation than the static code 63. The attempts so far are listed
below (``settle`` at fast_cold, extracted core, --samples 0, scratch copies).

====================================================  ===================
Run                                                   settle_error_db
====================================================  ===================
As committed, window 20 ns after the edge             0.112
Window moved to 40 ns after the edge                  0.002
Every line DC return (Rdc) halved, window at 20 ns    0.112
====================================================  ===================

The edge does settle, so a node of several nanoseconds is slow, and the
bench measures it correctly. Halving the DC returns of the line nodes moved
nothing, so it is not their discharge. The 0 to 63 edge is the only one on
which all seven drivers toggle at once, and the drive rail takes 10.7 to
19.9 ns to come back within 1 mV (``drive`` bench), so the rail's recovery
and the shunt stacks' on-resistance that follows it are the next suspect. The
row stands on ``signoff/pending`` with its figure.

5.10 Drive-rail overshoot after the 0 to 63 edge
------------------------------------------------

The slow node of section 5.9 is the drive rail itself, through its overshoot
after the dip. The runs below are scratch copies of the ``settle`` deck that
``signoff sim`` wrote at fast_cold on commit c961ff7 (working tree of branch
``settle``, extracted core, every other block from its schematic). The edge
from code 0 to code 63 was run to 80 ns with the tone off and a 100 ps step
cap, and every node was saved. A static run of code 63 gave each node's
settled value. For each node the deviation from that value was read 5, 10,
20 and 40 ns after the edge, and the time constant was taken from the
deviations at 10 and 20 ns, where the node was still more than 0.05 mV off at
10 ns and both had the same sign. The next table gives the worst node of
each group, so it bounds every node probed. Temperatures are the junction
temperature rise of the npn13G2 thermal node, in mK.

=======================================  ====  ========  ======  ======  ======  ======  =======
Node (worst of the group)                Of    Settled   5 ns    10 ns   20 ns   40 ns   τ
                                                         (mV)    (mV)    (mV)    (mV)    (ns)
=======================================  ====  ========  ======  ======  ======  ======  =======
Rail at ronbias (vdrv)                   1     0.9887 V  46.34   33.41   9.67    -0.19   8.1
Rail at the far driver (vdrvf)           1     0.9886 V  46.29   33.45   9.71    -0.19   8.1
Rail sense (vsense)                      1     0.9885 V  46.29   33.45   9.71    -0.19   8.1
Pass gate (pg)                           1     0.9358 V  207.6   216.8   86.59   -0.16   10.9
Shunt switch gates (x6_xpbp_g2)          40    0.9886 V  43.24   35.18   11.29   -0.20   8.8
Series switch gates (x0_xsn_g1)          24    0 V       0.06    -0.01   -0.01   0.00    settled
ronbias reference (vref)                 1     0.7786 V  -0.10   -0.23   -0.00   0.15    1.9
ronbias filtered reference (vreff)       1     0.7786 V  1.24    1.03    0.16    -0.14   5.4
ronbias replica amplifier (o1)           1     0.1493 V  -0.04   -0.17   -0.06   0.07    10.1
ronbias replica switch (vsw)             1     0.0428 V  -0.61   -2.37   -1.28   -0.01   16.2
ronbias replica resistor (vres)          1     0.0426 V  -0.63   -0.74   0.12    0.07    reverses
ronbias mirror (nd)                      1     0.3614 V  0.57    -0.11   -0.13   0.00    reverses
Bias current node (ib)                   1     0.8351 V  -0.08   -0.02   0.01    0.00    settled
da bias (vb)                             1     0.9253 V  -0.03   -0.00   -0.00   -0.00   settled
da bases (basep, basen)                  2     0.9253 V  -0.03   -0.00   -0.00   -0.00   settled
da base feeds (bp, bn)                   2     0.9253 V  -0.03   -0.00   -0.00   -0.00   settled
da tail                                  1     0.0718 V  -0.02   0.00    0.00    -0.00   settled
da collectors (cp, cn)                   2     1.2945 V  0.01    -0.00   -0.00   0.00    settled
da junction temperature (mK)             2     8.599 K   6.45    2.58    0.45    0.02    5.8
da_bias reference (iref)                 1     0.9272 V  0.01    -0.00   -0.00   -0.00   settled
da_bias emitters (ve, ie)                2     0.0684 V  -0.02   -0.00   0.00    -0.00   settled
da_bias junction temperature (mK)        2     4.817 K   0.47    0.25    0.10    0.02    11.3
Line at the core input (inp, inn)        2     0 V       0.01    -0.00   -0.00   0.00    settled
Line at the amplifier (aoutp, aoutn)     2     0 V       0.02    -0.01   -0.01   0.00    settled
Line nodes at the cell ports             28    0 V       0.02    -0.01   -0.01   0.00    settled
Pi series midpoints (mp, mn)             10    0 V       0.02    -0.01   -0.01   0.00    settled
Shunt arm nodes (xap to xbn)             20    0 V       0.02    -0.01   -0.01   0.00    settled
Shunt stack inner nodes                  20    0 V       0.01    -0.01   -0.01   0.00    settled
Series stack inner nodes                 12    0 V       -0.10   -0.01   -0.01   0.00    settled
=======================================  ====  ========  ======  ======  ======  ======  =======

Only the rail, its pass gate and the nodes that the rail feeds (the control
lines, the switch gates and the replica switch) are more than 0.2 mV off at
20 ns. The line, its common mode and the inner nodes of every stack are
within 0.02 mV from 10 ns, which is why halving the DC returns changed
nothing. The amplifier and its bias are within 0.03 mV by 5 ns. The
amplifier's junction temperature follows the model's thermal time constant
(rth times cth, about 5.6 ns for Nx = 10) and is the only other node near
5 ns, but it is 0.45 mK off at 20 ns, which moves no figure. The replica
nodes of ``ronbias`` follow the rail inside the outer loop and do not reach
the signal. Besides these, the extraction holds 186 floating nets (metal with
no device, tied to ground through 1e15 Ω), which keep the charge that the
edge couples into them, up to 0.22 V, and reach the circuit through
capacitance alone.

The rail dips by 103 mV at 1 ns as the gates charge, and the pass device then
overshoots, so that the rail is 46 mV high at 5 ns. The fast amplifier then
holds the pass device off (its gate 217 mV above the settled value at 10 ns),
and only the bleed (MNB, about 50 µA) and the sense divider (about 11 µA)
discharge the 29 pF of XCL. The rail
therefore falls as a slew of about 2.4 mV/ns, not as an exponential, and is
still 9.7 mV high at 20 ns. The 8 ns fitted above describes that slew. An AC
run of the chain in code 63 at fast_cold, with a DC source in place of
``rsense`` that raised the rail by -10, 0, 5 and 10 mV, gave -37.653,
-37.758, -37.809 and -37.860 dB at 27 GHz, about -0.0104 dB for each mV
(+0.0085 dB/mV in code 0). The shunt gates are 11.3 mV high at 20 ns, which
predicts 0.117 dB more attenuation, against the 0.112 dB read by the bench.

The ``drive`` bench missed this. It loads each control pin with the
estimated gate branches (eight of 20 kΩ into 80 fF) instead of the drawn
core, and its rail wiring is an estimate of its own. At fast_cold its rail
overshoots by 28.9 mV at 5 ns and is 2.5 mV high at 15 ns, against 46.3 mV
and 21.3 mV in the chain, so its 17.0 ns back within 1 mV does not describe
the chain.

The node belongs to ``ronbias``, which is being changed in another branch,
so the fix is proposed there and was tried only on scratch copies. The
overshoot is cleared sooner by a larger bleed and made smaller by a faster
fast amplifier, whose tail current sets how quickly the pass gate recovers
(section 4.6). Each variant below edits the ``ronbias`` subcircuit in the
``cells.spice`` of a copy of the run folder, with the same probe deck at
fast_cold and the ``loop`` bench at fast_cold, the corner of least phase
margin. The extra current is the nominal one, for ib = 50 µA.

==============================  ========  ===========  =========  ===============
Variant of ronbias              Extra     Rail at      Phase      settle_error_db
                                current   20 ns (mV)   margin     (fast_cold)
                                (µA)                   (deg)
==============================  ========  ===========  =========  ===============
As committed                    0         9.71         64.4       0.112
MNB 20 µm, ng 10 (bleed x2)     50        -0.90        52.6       0.0117
MNB 16 µm, ng 8 (bleed x1.6)    30        -0.86        56.6       not run
MNT 40 µm, ng 20 (tail x2)      100       1.84         71.2       not run
MNT 30 µm, MNB 16 µm            80        -0.50        61.0       not run
MNT 40 µm, MNB 16 µm            130       -0.21        64.0       0.0021
==============================  ========  ===========  =========  ===============

A larger bleed alone raises the pass device's standing current and with it
the loop's unity-gain frequency (53 to 78 MHz for twice the bleed), so its
phase margin falls. A faster pass gate moves the loop's second pole out and
gives that margin back. The proposed fix is therefore the last row: the fast
amplifier's tail device MNT at 40 µm (ng 20, 200 µA) and the bleed MNB at
16 µm (ng 8, 80 µA), with every other device of ``ronbias`` unchanged. The
bleed alone at 16 µm is the choice if the regulator's power must stay near
its target, at 56.6° of margin.

The proposed fix was run over the corners on the same scratch copies
(``settle`` as a whole deck, ``loop``, ``drive``, ``power``, ``amp`` and
``stability`` from their run folders of ``signoff sim`` with ``ronbias``
edited). The next table gives the figures before and after.

====================================  ==========  ==========  ==========  ==========
Figure (before / after)               tt          slow_hot    slow_cold   fast_cold
====================================  ==========  ==========  ==========  ==========
settle_error_db                       0.0132 /    0.0052 /    0.0058 /    0.1120 /
                                      0.0008      0.0037      0.0025      0.0021
Rail at 20 ns, probe deck (mV)        0.66 /      -0.26 /     0.22 /      9.71 /
                                      0.05        -0.16       0.13        -0.21
Loop phase margin (deg)               69.8 /      89.4 /      73.3 /      64.4 /
                                      69.0        95.3        74.0        64.0
Loop unity gain (MHz)                 41.3 /      21.8 /      34.5 /      52.9 /
                                      57.3        25.1        45.4        73.0
Rail back within 1 mV, drive (ns)     10.7 /      19.9 /      12.4 /      17.0 /
                                      10.9        19.0        13.3        9.1
On-resistance error, drive (%)        0.38 /      0.32 /      -0.81 /     1.38 /
                                      0.38        0.31        -0.81       1.38
Regulator power, drive (mW)           0.377 /     0.349 /     0.299 /     0.425 /
                                      0.535       0.493       0.418       0.607
====================================  ==========  ==========  ==========  ==========

The amplifier's figures do not move, because ib and the amplifier are
untouched: at fast_cold and slow_hot the ``amp`` bench gave 15.767 and
12.583 dB of gain, 16.18 and 17.30 dB of input and 13.60 and 13.19 dB of
output return loss, and ``stability`` a mu of 1.2975 and 1.4478, before and
after alike. The ``power`` bench at tt read 14.047 mW before and 13.839 mW
after. Its code 63 window (4 to 5 ns after the edge) falls inside the rail's
recovery, so the figure before held about 0.4 mW of recovery current. The
static code 0 figure of the same bench rose from 13.620 to 13.776 mW, which
is the fix's real cost. At the crossed corners of ``corners/crossed.toml``
the phase margin went from 66.9 to 66.3° at ff_wcs_cold and stayed at 74.0°
at ff_wcs_hot. Where the rail already runs into the supply (section 7.1), the
larger standing current lowers it by 0.5 mV at ss_bcs_cold, where the loop
gain falls from 22.0 to 1.9 dB, and by 2.1 mV at ss_bcs_hot, where the loop
crosses unity neither before nor after. At fast_hot_low the margin went from
95.1 to 104.7°.

The fix was then taken into ``ronbias`` (MNT 40 µm, MNB 16 µm), on the
replica of section 4.10 (section 4.16). On the committed cells the chain's
``settle`` bench gave 0.0005 to 0.0041 dB at the four corners and the
``loop`` bench 64.0° of phase margin at fast_cold (69.0 to 95.3° elsewhere),
as in the table above (section 5.11). On the cells sized for the crossings
(section 2.28) with the replica of section 4.12 it gave 0.0006 to 0.0046 dB,
and 63.9 to 78.3° of margin at the four corners and the three crossings
where that rail regulates. The ``drive`` bench's gate load is still the
estimate, not the drawn core's, so its rail figures do not describe the
chain.

5.11 Rows on the cells sized for the crossings
----------------------------------------------

The cells of section 2.28 (step 1, switches sized for the 4.63 µm target of
section 4.11) and the committed cells at the 3.43 µm target with the
settling change of section 5.10 were both run through the chain
(``sparams``, --samples 0, extracted core, every other block from its
schematic). The next table compares them at the four corners, as
tt / slow_hot / slow_cold / fast_cold.

=========================  ===============================  ===============================  =========
Figure                     Cells for 4.63 µm, step 1        Committed cells, 3.43 µm         Limit
=========================  ===============================  ===============================  =========
RMS gain error (dB)        1.27 / 1.73 / 1.86 / 0.69        0.44 / 0.57 / 0.75 / 1.04        ≤ 0.5
RMS phase (deg)            8.9 / 11.9 / 10.8 / 7.2          3.2 / 4.8 / 3.6 / 3.3            ≤ 5
Reference gain (dB)        -6.64 / -9.84 / -8.33 / -4.29    -3.33 / -6.29 / -4.73 / -1.28    ≥ -4
Input return loss (dB)     10.17 / 9.57 / 9.70 / 10.84      7.23 / 7.18 / 7.19 / 7.20        ≥ 10
Output return loss (dB)    13.32 / 12.17 / 11.85 / 13.12    13.09 / 12.09 / 11.74 / 12.32    ≥ 10
Smallest code step (dB)    0.28 / 0.29 / 0.28 / 0.25        0.08 / 0.21 / 0.22 / -0.07       ≥ 0
Transient bit error (dB)   1.23 / 1.57 / 1.82 / 0.52        see the README                   ≤ 1
=========================  ===============================  ===============================  =========

The cells for the crossing target meet the monotonic step and raise the input
return loss by 2.4 to 3.6 dB, because the first 8 dB cell carries less
capacitance, but they lose 3 to 3.5 dB of reference gain, and their RMS gain
error and RMS phase are about twice the committed cells'. The committed cells
are therefore kept, with the rail at the 3.43 µm target, and the rows below
stand on ``signoff/pending`` with the figures of the CI run that the README
names. The attempts of this stage, on top of those of section 5.8, are the
following.

1. Cells from their equations and the half-cell fixture, switches for the
   4.63 µm target (section 2.27, step 0 of section 2.28): 1.89 to 2.31 dB
   of RMS gain error and 27° of RMS phase in the search's cascade.
2. One chain step of the sections search on those cells (step 1): the
   figures of the table above.
3. The committed cells with every switch 35 % wider for the 4.63 µm target,
   not centred: 0.82 to 1.85 dB, 9.5 to 12.4°, -3.15 to -8.28 dB of
   reference gain and 6.3 to 6.5 dB of input return loss (``sparams``, four
   corners).
4. A second chain step bounded to six evaluations, and a step of each cell's
   main resistor alone (section 2.28): no gain, and a predicted non-monotonic
   chain, so neither was drawn.
5. The committed cells with every line section drawn at its inductance
   (section 6.27) and the settling change: the right-hand column above.

The reference gain, RMS gain error and input return loss need a cell that is
both lighter in capacitance and lower in loss at the widths the crossings
ask for, which none of the sizes tried reaches (section 2.27). The settling
row is met at every corner with the change of section 5.10.

5.12 Drawn resistance and extraction on the kept drawing
--------------------------------------------------------

``make layout`` on commit 3c39fc5 (the CI run's drawing, every section carried
by the line) printed 0.13 to 0.26 Ω at wcs for every through path and 1.84
to 8.99 Ω for every stack terminal, as before the sections were redrawn,
because the cells and their terminals are unchanged. ``make
compare-extraction`` was started on commit 8ef3526 before the stop, and its
figures were not read back in this stage.

5.13 Drawn wiring against temperature
-------------------------------------

The kit models wiring resistance with its ``Rparasitic`` subcircuit, whose
first-order coefficient is 3.53e-3 per kelvin from 27 °C, 20.5 % more at
85 °C and 9.5 % less at 0 °C. The stack terminals were simulated as plain
resistors at their wcs value, so every corner saw the room-temperature
resistance. ``fenstep/terminals.py`` now writes that coefficient, read from
the kit's resistor library, on every wiring resistor, and the feed lines use
``Rparasitic`` itself. On the drawing of commit 93e1781 the chain
(``sparams``, --samples 0) then gave the figures below, against 0.57 dB,
4.83° and -6.29 dB at slow_hot without the coefficient.

=======================  =================  ===============  ===============
Corner                   RMS gain error     RMS phase        Reference gain
=======================  =================  ===============  ===============
tt                       0.44 dB            3.19°            -3.33 dB
slow_hot                 0.37 dB            6.15°            -6.71 dB
ff, bcs, 85 °C, 1.08 V   1.57 dB            6.10°            -3.37 dB
ff, bcs, 85 °C, 1.32 V   1.54 dB            5.95°            -3.17 dB
=======================  =================  ===============  ===============

Halving the terminals of one group of stacks at a time at slow_hot gave
4.05° for the 8 dB cells' shunt stacks, 5.17° for the 4 and 2 dB cells' shunt
stacks, 5.55° for the 8 dB bypasses and 6.18° for the 4 and 2 dB bypasses.
The shunt arm is its resistor with the phase-correction capacitor across it,
in series with the switch and its terminals. In the band the capacitor
shorts the resistor, so the switch and its wiring set how much the arm
corrects, and the wiring, which the rail does not track, takes the
correction away as it warms. At tt the same changes raised the RMS phase
(4.33° and 4.13°), because the phase at 24 GHz turns negative.

5.14 Wiring left out of the simulated netlist
---------------------------------------------

The layout script summed only the stack terminals and the through path.
Every resistor head reached its pin through two via2 cuts and one or two
via3 cuts, every cap_cmim plate through single via3 and via4 cuts, and the
inner nodes (the series arms' middle nodes and the shunt arms' inner nodes)
ran on 0.4 µm metal4 tracks up to 104 µm long, in the 2 dB cell's series arm
for example. The script now counts every resistor and capacitor pin and
every track between two neighbouring pins, and ``fenstep/terminals.py``
splits each track at its pins. On the drawing of commit 93e1781 the pins
read 12 to 24 Ω at each resistor head and 48 to 66 Ω at each capacitor
plate, and the inner tracks 5 to 27 Ω, at wcs. The chain then gave 7.34 dB
of RMS gain error, 57.1° of RMS phase and -15.0 dB of reference gain at tt,
and 7.67 dB, 59.4° and -19.9 dB at slow_hot, so the signed-off figures of
that drawing rested on a netlist that left out up to a hundred ohms an arm.

The drawing was mended (section 6.30), the shunt stacks' terminals lowered
(section 6.31) and the cells re-centred (section 2.29). The chain's figures
at each stage are given in the next table as tt / slow_hot, all with the
wiring coefficient (``sparams``, --samples 0, extracted core).

=========================================  ==================  ==============  ================  ===============
Stage                                      RMS gain error      RMS phase       Reference gain    Smallest step
                                           (dB)                (deg)           (dB)              (dB)
=========================================  ==================  ==============  ================  ===============
Pads and TopMetal1 tracks, with rsil trim  2.81 / 3.40         6.58 / 10.80    -5.84 / -9.67     0.27 / 0.26
Full via arrays, no rsil trim              0.54 / 0.32         5.76 / 9.12     -4.52 / -8.10     -0.41 / -0.06
Shunt stack terminals lowered              0.56 / 0.35         5.22 / 8.35     -4.95 / -8.52     -0.50 / -0.18
Re-centring step 1                         0.67 / 0.88         2.96 / 6.94     -3.64 / -7.13     0.09 / 0.23
Re-centring step 2 (kept)                  0.73 / 1.07         2.82 / 7.03     -3.08 / -6.51     0.26 / 0.25
=========================================  ==================  ==============  ================  ===============

Step 2 (commit 044a5ef) gave 1.59 dB, 3.06°, -4.05 dB and 0.25 dB at
slow_cold, 0.92 dB, 3.19°, -0.90 dB and 0.11 dB at fast_cold, and with fast
devices and bcs passives at 85 °C 1.43 dB and 5.89° at 1.08 V and 1.40 dB
and 5.73° at 1.32 V. Step 1 gave 0.82 dB of RMS gain error at fast_cold and
1.44 dB at slow_cold, with -0.09 dB as the smallest step at fast_cold.
Step 2 is kept because its step is monotonic at every corner and its
reference gain is 0.6 dB higher, for 0.1 to 0.2 dB more RMS gain error, a
row that stands on ``signoff/pending`` at every corner on this core.

The input return loss over the same stages read 7.69 / 7.56, 7.57 / 7.35,
8.12 / 7.78 and 8.49 / 8.01 dB (tt / slow_hot, from the full via arrays on),
against 10 dB. The clean-clone CI run of commit d271996 on step 2 gave 7.91
to 9.09 dB of input return loss, 1.18 dB of transient bit error at slow_cold
(0.25 dB at tt, ``function``) and 0.69 to 1.56 dB of RMS gain error on the
drawn core alone (``core``), each on ``signoff/pending``.

The RMS phase limit of 5° is missed at slow_hot and with fast devices at
85 °C. The attempts on it, with the wiring coefficient in the netlist, are
the following.

1. Shunt stack terminals lowered by 35 to 45 % with contact columns, whole
   metal4 bands and taller via4 plates (section 6.31): 8.35° at slow_hot
   against 9.12°, 5.22° at tt against 5.76°, the cells not re-centred.
2. Re-centring step 1 over the five corners: 6.94° at slow_hot and 5.80°
   with fast devices at 85 °C and 1.08 V.
3. Re-centring step 2: 7.03° at slow_hot, 5.89° and 5.73° with fast devices
   at 85 °C.

On step 1, slow_hot gave 4.15° at 27 °C, 5.42° at 85 °C with the wiring
held at its 27 °C value and 6.94° with the coefficient, so about 1.5° comes
from the wiring and 1.3° from the devices' own change with temperature. The
search moves phase from the hot corners to the cold ones, which sit at
about 3°, but each step costs gain error at slow_cold. The shunt arms still
carry 1.9 to 5.2 Ω of terminal and 1.9 to 5.4 Ω of path to the local vss
node in series with 22 to 99 Ω of switch, and halving every stack
terminal of the core with full via arrays, before the shunt stacks were
redrawn, was worth about 3.5° at slow_hot. A
rail whose replica carries wiring in the share that the shunt arms do would
let the switches take up the wiring's rise, which was not tried.

5.15 Shunt-arm series resistance and the phase at 85 °C
-------------------------------------------------------

The runs below are ``sparams`` at slow_hot (ss, wcs, 1.08 V, 85 °C, --samples
0) on the extracted core of commit 1a1a5d3, each in its own copy of the
build, unless another corner is named.

=====================================================  ==========
Netlist                                                RMS phase
=====================================================  ==========
As built, wiring with the coefficient                  7.03°
Same corner at 27 °C                                   3.99°
85 °C, every wiring resistor held at its 27 °C value   5.31°
Coefficient held on the feed lines only                6.90°
Coefficient held on the resistor and capacitor pins    6.68°
Coefficient held on the track segments                 6.92°
Coefficient held on the stack terminals                5.91°
Every shunt stack terminal halved                      4.02°
Shunt terminals on the inner node halved               5.25°
Shunt terminals on the source halved                   5.87°
Every bypass stack terminal halved                     6.62°
Shunt terminals on the inner node at 80 %              6.33°
=====================================================  ==========

The ``core`` bench alone gave 3.27°, 4.56° and 6.33° for the first three
rows. So the phase at 85 °C rests on the shunt arms' series resistance, and
most on the terminal between the phase-correcting capacitor and the switch.
In the 8 dB cell at 30 GHz the 83 fF capacitor and the arm's 36 Ω of switch
and wiring give ωRC ≈ 0.56, so the capacitance the arm puts on its node,
C/(1 + (ωRC)²), falls by about 1.4 % for 3 % more resistance, which leaves
the phase advance of the off bypass stack less corrected. Halving the inner-node
terminals, 0.9 to 2.5 Ω an arm, took 1.78° off; the 480 Ω replica of part 1
below, which lowered every switch by 3.75 % (1.2 to 5.3 Ω a shunt arm, and
the bypass stacks too), took 0.92° off.

Attempt 4 on the RMS phase row (attempts 1 to 3 are in section 5.14) had two parts.

1. Drive rail whose replica carries wiring. A resistor with the kit's wiring
   coefficient in series with the replica stack's drain, with the replica
   rppd lengthened by twice its value so that the on-resistance at 27 °C
   holds, lowers the switches' resistance when hot. 240 Ω gave 6.58° and
   480 Ω gave 6.11° at slow_hot (4.99° with fast devices at 85 °C, 4.54° at
   slow_cold, 2.80° at tt), with the on-resistance 3.4 % low at slow_hot and
   6.7 % high at slow_cold (``ron``). A first try with the resistor at the
   replica's source lifted its source and moved the on-resistance at tt by
   -2.8 % at 240 Ω. It was not kept: the arms carry about 8 % of their
   switch's resistance in terminals, so a replica with their share (about
   75 Ω) is worth about 0.15°, and a larger one makes the switches follow
   the metal's sheet resistance, which the kit's extraction values put 20 %
   apart between typical and wcs.
2. The shunt arms' wiring lowered in the drawing (section 6.32) and one
   re-centring step with the hot corners' phase weighted (section 2.30).

The chain at each stage of part 2, in its own build (``sparams``,
--samples 0; the first three drawings with the feed lines of commit
1a1a5d3), with fast devices, bcs passives, 85 °C and 1.08 V as "fast hot":

==========================================  ============  ============  ============  ============  ============
Stage                                       tt            slow_hot      slow_cold     fast_cold     fast hot
==========================================  ============  ============  ============  ============  ============
Commit 1a1a5d3 (CI run of d271996)          2.82° 0.73    7.03° 1.07    3.06° 1.59    3.19° 0.92    5.89° 1.43
Verticals, straps and d neck (items 1-3)    3.21° 0.81    5.74° 1.18    3.78° 1.67    3.73° 0.90    4.74° 1.38
With the s plate over the band (item 4)     3.38° 0.85    5.46° 1.24    3.95° 1.71    3.86° 0.88    4.46° 1.35
With the whole capacitor pads (item 5)      3.66° 0.88    4.94° 1.26    4.26° 1.74    4.09° 0.86    3.96° 1.33
Re-centring step (commit 5e9358f)           3.96° 0.71    4.25° 1.09    4.64° 1.56    4.30° 1.05    3.34° 1.52
==========================================  ============  ============  ============  ============  ============

Each cell gives the RMS phase and the RMS gain error in dB. The last stage
gave 3.17° and 1.49 dB with fast devices at 85 °C and 1.32 V, reference
gains of -3.09, -6.46, -4.05 and -0.95 dB at the four corners, input return
losses of 8.02 to 9.07 dB, output return losses of 12.01 dB or more, and a
smallest step of 0.063 dB at fast_cold (0.20 to 0.25 dB elsewhere). Fitting
the best offset of each bit's phase to the five corners' states, the same
for every corner, bounds what re-centring can reach: 5.14° on commit
1a1a5d3 and 4.60° after item 5, where the step reached 4.64°.

The clean-clone CI run of commit 5e9358f gave the figures of the last row:
RMS phase 3.96°, 4.25°, 4.64° and 4.30° at tt, slow_hot, slow_cold and
fast_cold, and 3.34° and 3.17° with fast devices at 85 °C at 1.08 and
1.32 V, so ``rms_phase`` and ``rms_phase_fast_hot`` are met. That run's
sign-off failed only on those two rows, which ``signoff/pending`` still
listed and the sign-off refuses once nothing fails under them. Commit
4077136 took them off the list, and its clean-clone run (exit 0 in 2666 s)
gave the same ``values.csv``. The RMS gain error stays on the list at 0.71
to 1.56 dB at the four corners (0.54 to 1.74 dB over the mismatch samples),
the transient bit error at slow_cold fell from 1.18 to 1.02 dB against
1 dB, and the drawn core alone gives 3.51 to 4.68° of RMS phase against
its 3.5° design target (``core``). The margin to 5° is 0.36° at slow_cold,
the worst corner after the step. The specification holds the RMS phase at
the corners, not over mismatch, so no row reads the mismatch samples' phase;
the eight samples a corner that the same run simulated for the gain-error
row give 3.49 to 5.18°, and slow_cold sample 4 passes 5° by 0.18°
(``post.log`` of each sample folder of ``sparams``).

5.16 Rows still pending and their attempts
------------------------------------------

Each binding row still on ``signoff/pending`` has at least three recorded
attempts on the core with its drawn wiring in the netlist. The worst-corner
figures of the clean-clone CI runs of commits 4077136 and ebfa38d (the
replica wiring of section 5.17) are given, with the best over the attempts.
Both runs simulate the drawn wiring at the kit's high-end values.

=====================  ====================================  ==========  ==========  ==================
Row                    Attempts (sections)                   4077136     ebfa38d     Best, where
=====================  ====================================  ==========  ==========  ==================
rms_gain_error         2.26 to 2.30, 5.11, 5.14, 5.15, 5.17  1.56 dB     1.32 dB     1.32 dB, ebfa38d
rms_gain_error, mism.  the same                              1.74 dB     1.50 dB     1.50 dB, ebfa38d
ref_gain               2.27, 5.11, 5.14, 5.15, 5.17          -6.46 dB    -6.37 dB    -6.37 dB, ebfa38d
return_loss_in         2.22, 5.11, 5.14, 5.15                8.02 dB     8.06 dB     8.06 dB, ebfa38d
cascade_ref_gain       the chain's                           -6.46 dB    -6.38 dB    -6.38 dB, ebfa38d
cascade_rms_gain_err.  the chain's                           1.56 dB     1.31 dB     1.31 dB, ebfa38d
core_rms_gain_error    the chain's                           1.53 dB     1.29 dB     1.29 dB, ebfa38d
the same, schematic    the chain's                           1.53 dB     1.29 dB     1.29 dB, ebfa38d
=====================  ====================================  ==========  ==========  ==================

The transient bit error (``function``), pending at 1.18 and 1.02 dB after
sections 5.8, 5.11, 5.14 and 5.15, gave 0.26 to 0.90 dB in the run of
ebfa38d (0.64 dB at slow_cold, 0.90 dB at fast_cold) and left the list. The
model's two rows follow the chain's within 0.002 dB and the core rows the
chain's gain error, so their attempts are the chain's. The later clean-clone
runs of 7459a96, 809f469, 8dd2f16 and b00b724 gave the figures of ebfa38d.

5.17 RMS phase with the kit's typical and low-end wiring
--------------------------------------------------------

The layout script computed its resistance table with the kit's high-end
(hrhc, wcs) sheet and cut values, and ``fenstep/terminals.py`` put that table
into the merged core at every corner, the typical one included. The kit's
Magic extraction file gives typical and low-end (lrhc) values too: metal1
110 and 85 mΩ/□, metal2 to metal5 88 and 73, TopMetal1 18 and 15, TopMetal2
11 and 7; diffusion contacts 17 and 8 Ω, poly contacts 15 and 8 Ω, via1 to
via4 9 and 5 Ω, TopVia1 2.2 and 1 Ω and TopVia2 1.1 and 0.5 Ω a cut, against
135, 103, 21 and 15 mΩ/□ and 22, 20, 20, 4 and 2.2 Ω at the high end. The
script now takes the set from ``ATTEN_WIRING`` and ``make layout`` runs it
three times. ``layout/same_drawing.py`` holds the three GDS files to the same
shapes, layer by layer. Against the high-end table the terminals come out at
0.60 (typical) and 0.37 (low-end), the pins at 0.55 and 0.34 and the track
segments at 0.86 and 0.71. Each drawn resistor of the merged netlist keeps its
high-end value and takes ``scale={drawn(1, typical/high, low/high)}``, and
``spice/wiring.spice`` picks one set through the parameter ``wiring`` (1
high-end by default, 0 typical, -1 low-end). That is also what a row's ``at``
key sets. The feed lines of ``spice/atten_core.spice`` keep their high-end
resistance in every run.

Runs of ``sparams`` (``--samples 0``, each with ``--at wiring``, ``temp``
and ``vdd``) on the core of commit 10db267 gave the figures below. Fast hot
is fast devices with bcs passives at 85 °C.

==============================  ==============  ==============  ==============
Condition                       High-end        Typical         Low-end
==============================  ==============  ==============  ==============
tt, 27 °C                       3.96° 0.71      5.45° 0.85      6.49° 0.97
tt, 0 °C                        4.75° 0.82      6.14° 0.95      7.10° 1.06
slow_cold                       4.64° 1.56      6.16° 1.71      7.19° 1.83
slow_hot                        4.25° 1.09      3.57° 1.28      4.84° 1.44
fast_cold                       4.30° 1.05      5.50° 0.96      6.35° 0.89
fast hot, 1.08 V                3.34° 1.52                      3.87° 1.32
fast hot, 1.32 V                3.17° 1.49                      3.99° 1.29
==============================  ==============  ==============  ==============

Each cell gives the RMS phase and the RMS gain error in dB. The worst
frequency is 24 GHz in every run. With typical wiring at tt every bit's
phase step moved negative at 24 GHz (2 dB -2.18 to -2.82°, 4 dB -1.97 to
-2.35°, 8 dB -0.72 to -1.12°, 16 dB +0.06 to -0.89°, code 63 -7.8 to
-10.6°).

Cause. Four copies of the netlist at tt, 27 °C, each with one class of the
drawn resistors at its low-end values and the rest at the high end, gave the
RMS phase and code 63's phase at 24 GHz below (all high-end 3.96° and
-7.77°, all low-end 6.49° and -12.60°).

======================================  ==========  ============
Class at its low-end values             RMS phase   Code 63
======================================  ==========  ============
Shunt stack terminals (vss included)    5.73°       -11.14°
Bypass stack terminals                  4.37°       -8.62°
Resistor and capacitor pins             4.22°       -8.19°
Track segments                          4.05°       -7.96°
======================================  ==========  ============

So the shunt arms' terminals carry about 70 % of the move. An arm of
admittance Y = G + jB with the resistance R in series with all of it moves
by dY = -Y²·dR, whose imaginary part is -2GB·dR. For a given weight and
phase correction, G and B are set, so no network inside the arm changes
how far its phase step follows an ohm of wiring. A series rppd resistor
that takes part of the arm's resistance leaves that slope as it is. What
sets the move is the ohms by which the wiring moves, against the switch
resistance that the rail holds. In the 8 dB cell the arm's terminals are
2.85 Ω at the high end against a 22 Ω switch, 13 %. In the 4 dB cell they
are 3.33 Ω against 26 Ω, 13 %, and in the bypass stacks 12 %. The 1 and
0.5 dB cells' arms hold 9 %.

Attempt 1, re-centring. ``sections`` was run at eight points (tt at 27 °C
with high-end and typical wiring, tt at 0 °C with low-end, slow_cold with
both ends, slow_hot and fast devices at 85 °C and 1.32 V with high-end, and
fast_cold with low-end), and its cascade of the 64 states agreed with the
chain within 0.1° at 27 °C and 0 °C and read 0.5 to 0.7° low at 85 °C (the
cascade leaves the amplifier out). One search step over all eight (``--chain``, 60
evaluations) took the cold low-end points from 6.3 to 7.2° down to 3.8 to
4.0° but the hot high-end points up to 6.8°. The best offset of each bit's
phase over the 19 chain runs above, the same for every run, reaches 5.68°
at best. Even with no wiring move at all the same fit reaches only 4.45°,
because the error is worst at 24 GHz and the offsets are flat over the
band. So re-centring alone cannot hold both ends, and nothing was written.

Attempt 2, a drive rail that tracks the wiring. The loop of ``ronbias``
holds its replica stack at half the rppd ``RREP``. A replica of the cells'
wiring in series with the replica stack, with ``RREP`` lengthened by twice
its value, leaves the switches as they were with high-end wiring at 27 °C.
Where the wiring comes out lower, or colder, the rail then lowers the gate
drive until switch plus wiring are back at their share of the rppd sheet. If
the replica wiring holds a share s of the replica's resistance, each switch
moves by s·ΔRw/Rw of its own resistance. That cancels its own wiring where
its terminals hold the same share. The first try put 121 Ω (13 % of the
940 Ω replica) at the replica's source, with the scale 0.60 and 0.37 of the
drawn terminals. It gave 2.60 to 5.44° over the conditions of the table:
5.44° at tt, 0 °C with low-end wiring and 5.34° at slow_cold with low-end
wiring. That resistor lifted the
lowest replica device's source by 4.8 mV, which moved the switches by -1.4 %
at tt (``ron``).

Attempt 3, the replica wiring at the replica's drain, where it lifts no
source. With the same scale, 188 Ω (20 %) gave 2.69 to 4.44° over the same
conditions, and 254 Ω (27 %) gave 2.66 to 3.96°. With 27 % the switches in
the cells whose terminals hold less (9 to 12 %) move more than their wiring. The RMS gain
error with low-end wiring then rose to 1.96 dB with fast devices at 85 °C
(1.79 dB at 20 %). Twenty per cent is kept. It is a little over the arms'
13 %, so the switch also makes up for the pins and tracks of the arms that
the first table shows. The replica wiring is a chain of four diffusion
contacts and five via1 to via4 cuts, 188 Ω at the high end, 113 Ω (0.601)
typical and 57 Ω (0.303) low-end, with the kit's wiring coefficient. It is
a schematic element of ``ronbias``, which is not drawn yet, and
``tests/test_wiring.py`` holds its coefficient to the kit's wiring model.
``RREP`` is 34.55 µm long (28.75 µm before). The same structure was tried
for temperature alone in section 5.15 (240 and 480 Ω) and not kept, because
then only the high-end wiring was simulated.

The chain with the kept replica (``sparams``, same runs, the circuits of
commit b11788d, whose core and drawing are those of commit 10db267):

==============================  ==============  ==============  ==============
Condition                       High-end        Typical         Low-end
==============================  ==============  ==============  ==============
tt, 27 °C                       3.96° 0.71      3.90° 0.79      3.78° 1.02
tt, 0 °C                                        4.34° 0.77      4.23° 0.97
slow_cold                       3.91° 1.32                      4.02° 0.81
slow_hot                        3.87° 1.21                      3.26° 0.62
fast_cold                       4.34° 1.04                      3.96° 1.57
fast hot, 1.08 V                2.46° 1.29                      2.51° 1.90
fast hot, 1.32 V                2.73° 1.17                      2.55° 1.88
==============================  ==============  ==============  ==============

The rail moves as follows (``ron``, ``loop`` and ``drive``, high-end
wiring). The on-resistance error against 3.43 µm times the rppd sheet is
+0.43 % at tt, -1.06 % at slow_hot, +2.22 % at slow_cold and +1.24 % at
fast_cold (+0.44, +0.38, -0.74 and +1.42 % before), because the replica
wiring follows temperature. At slow_hot the rail sits at 1.038 V (1.031 V
before), the loop gain is 51.5 dB (55.4 dB), the phase margin 104° (95°),
the rail dip 93.8 mV (92.1 mV) and the rail is back within 1 mV in 20.2 ns
(19.0 ns). With typical or low-end wiring the switches sit above that
target by design. The ``ron`` rows judge the high-end values, the default.
The crossed corners and ``make mismatch`` were not run on this rail.

The clean-clone CI run of commit ebfa38d gave the same RMS phase as the runs
above at every point that both hold: 3.96°, 3.87°, 3.91° and 4.34° at tt,
slow_hot, slow_cold and fast_cold, 2.46° and 2.73° with fast devices at
85 °C, 3.90° and 4.34° with typical wiring at tt at 27 °C and 0 °C, 3.78°,
3.26°, 4.02° and 3.96° with low-end wiring at the four corners, and 2.51°
and 2.55° with low-end wiring and fast devices at 85 °C. Its 32 mismatch
samples give 3.29 to 4.70°, which no row reads. The transient bit error fell
to 0.26 to 0.90 dB, under its 1 dB limit, and the sign-off of that run failed
only because ``signoff/pending`` still listed that row.

Runs outside CI on commit adeeb6c, the same circuits. ``make crossed`` and
``sparams`` at each crossed corner of ``corners/crossed.toml``, at its own
temperature and supply, gave the next table (RMS phase and RMS gain error with
the three wiring sets, and the rail from ``ron`` and ``loop``).

=============  ==============  ==============  ==============  ===================================
Crossing       High-end        Typical         Low-end         Rail (high-end wiring)
=============  ==============  ==============  ==============  ===================================
fast_hot_low   2.46° 1.29      2.58° 1.62      2.51° 1.90      1.071 V, +1.7 %, no loop gain
ss_bcs_hot     7.24° 2.14      5.40° 2.04      4.15° 1.95      1.070 V, +13.8 %, no loop gain
ss_bcs_cold    3.07° 1.20      2.98° 1.51      2.86° 1.72      1.071 V, +1.2 %, no loop gain
ff_wcs_cold    5.24° 1.48      5.35° 1.17      5.34° 0.96      0.887 V, +2.4 %, 66° margin
ff_wcs_hot     2.88° 1.19      3.05° 0.79      3.07° 0.60      0.936 V, +1.5 %, 74° margin
=============  ==============  ==============  ==============  ===================================

The same rail before the replica wiring (its netlist of commit 10db267 in a
copy) gave 1.039 V, +5.9 % and 34.8 dB of loop gain at fast_hot_low, where
the replica now asks for the lower switch resistance of hot wiring and the
rail reaches the supply; ss_bcs_hot and ss_bcs_cold were at the supply
before too. Neither crossing is a locked corner; both stand on
``signoff/pending``.

``make layout`` on commit e316f83 drew the same shapes as the layout script of
commit 10db267 run on the same netlists (``layout/same_drawing.py`` on the two
GDS files), and its high-end table matches that script's row for row. Its
three tables, in Ω:

=======================  ==============  ==============  ==============
Item                     High-end        Typical         Low-end
=======================  ==============  ==============  ==============
Through path, cell side  0.078 to 0.271  0.053 to 0.184  0.036 to 0.121
Stack terminal           1.322 to 4.770  0.874 to 2.780  0.575 to 1.645
Shunt arm to local vss   1.241 to 4.814  0.805 to 2.996  0.518 to 1.836
Resistor or cap pin      0.012 to 5.573  0.010 to 2.840  0.008 to 1.694
Track, end to end        up to 0.907     up to 0.777     up to 0.648
=======================  ==============  ==============  ==============

``make compare-extraction`` on the same commit (core alone, tt, before the
wiring resistors) gave 15.511 dB, 1.092 dB and 8.681° on the merged netlist,
15.511 dB, 1.092 dB and 8.688° with every finger apart and 15.207 dB,
1.325 dB and 10.23° on Magic's netlist with ``pre_layout=0``, the figures of
commit f24163a within 0.001 dB and 0.01°; it gave the same on adeeb6c.
``make touchstone`` wrote its 256 files, each naming the high-end wiring in
its header; its ``signoff sim`` exits non-zero while a pending row misses, so
the target no longer stops there, and ``fenstep/touchstone.py`` still writes
nothing unless every state and wiring line is there.

6. Layout
=========

The attenuator core is drawn by ``layout/atten_cells.tcl`` in Magic as one cell,
``atten_cells``, with the kit's generators for every device. The script reads
the sizes from the leaf netlists in ``build/xschem`` (``make layout``), so a
re-centred cell is drawn again with no edit. Each half of a cell is one row of
elements with the input line on TopMetal1 above the row, the output line below
it and the other nets on metal4 tracks above the input line (section 6.17), and
the n half is the same cell as the p half, moved down. ``layout/extblock.py`` then adds the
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
(section 6.11), or for a column in the series stacks (section 6.23). The mid strips are joined by a metal2 band, 0.26 µm wide,
across the middle of the device, and the d and s strips by the terminal plates
of section 6.17.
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

6.17 RF floorplan and line
--------------------------

The core was redrawn so that the resistance and the room for the coils, which
the capacitance-only extraction cannot see, are set by construction and
computed by the layout script. The cells are placed in line order with a coil
footprint before each cell and after the last. Each footprint is the keep-out
square of the kit's ``sg13g2::inductor2`` generator (2 µm wire, 2.1 µm space),
drawn by the script in a scratch cell at the turns and inner diameter that give
the coil's inductance by the current-sheet expression for an octagon. That
expression gives 33.3 pH for the kit PCell's one-turn default and 214 pH for
its two-turn default, against the kit's own estimates of 33.3 and 221.5 pH. The
coils stay undrawn and lumped. The p coil lies above the p line and the n coil
below the n line, with their ports halfway between the two lines that they
join. The following table gives the footprints for the coil values of
``spice/atten_core.spice``.

====  ======  =====  ===================  ==============
Coil  L (pH)  Turns  Inner diameter (µm)  Footprint (µm)
====  ======  =====  ===================  ==============
xl0   220     2      26.5                 98.7
xl1   328     2      37.5                 109.7
xl2   167     1      57.0                 121.0
xl3   150     1      52.1                 116.1
xl4   96      1      35.9                 99.9
xl5   200     1      66.3                 130.3
xl6   491     3      27.5                 107.9
xl7   186     1      62.3                 126.3
====  ======  =====  ===================  ==============

The line runs on TopMetal1, 4 µm wide. In each half the input line runs above
the row and the output line below it, so a series stack takes its input from
above and its output from below, each over the whole width of the device. The
ports (a0p to b6n) sit on the line at the series element, the bypass stack
where there is one and the series resistor in the 0.5 dB cell. Every other pin
reaches its line on metal3 with a via3, via4 and TopVia1 array under a 2 µm
pad. The series resistor of the 0.5 dB cell, which has no bypass and carries
the line current, is tapped over the whole width of both heads.

Every outer strip of a switch stack has a 0.64 µm metal1 strap with two by two
via1 cuts over its edge contact. The d strips are joined by a metal2 band
0.85 µm high over the upper part of the device and the s strips by one over
the lower part, each with a metal3 band above it wherever no vertical of the
stack crosses, via2 and via3 arrays along it, and a metal4 plate and a metal5
vertical to the line. A series stack has these over the whole device, a shunt
stack over its left half for d and its right half for s. The inner node's
vertical of a shunt stack is 3 µm wide above the device, and every metal5
vertical narrows to 2 µm where it passes under a line that is not its own.

The p and n shunt arms of each cell meet at the n half's vss track, which lies
between the two halves. Each p shunt stack reaches it on metal5 under its own
source plate. A 4 µm TopMetal1 vss bus runs through the local vss nodes of all
seven cells over the whole length of the core, with a vss label at each end.
The control inputs keep their metal4 tracks and metal3 join at each cell's left
margin, and every control vertical crosses the lines on metal3 at right angles.

The core measures 1996.5 µm × 82.3 µm without the coil footprints above and
below it, 164,231 µm² by the sign-off's figure, and Magic extracts 2,399 fF of
wiring capacitance. It has no DRC error and matches its schematic
(``signoff run signoff/atten_core.toml --only drc,lvs,pex``), and
``tests/test_layout.py`` passes on it.

6.18 Resistance of the drawn wiring
-----------------------------------

The script adds up every segment (sheet resistance times squares) and every
cut (count by the squares rule of Magic's GDS output, and the kit's value a cut)
at wcs, and writes ``build/layout/resistance.txt``. A band fed along its
length from one end counts a third of its squares. The diffusion contacts of
the stacks are counted in the terminal, and the contacts and via1 of a resistor
head are counted as part of the resistor, whose model holds its end
resistance. The following table gives the ranges over the core.

===========================================================  ======  ==============
Path (wcs)                                                   Budget  Drawn
===========================================================  ======  ==============
Through path of a cell side, port to series element to port  0.3 Ω   0.12 to 0.27 Ω
Stack terminal to its line or vss track                      1 Ω     2.2 to 9.1 Ω
Shunt arm to the local vss node                              \-      2.7 to 8.3 Ω
===========================================================  ======  ==============

Every through path meets its budget, and no stack terminal does.
``tests/test_resistance.py`` holds the table to both budgets, and its terminal
test fails as a listed miss. The 20-finger bypass of the 8 dB cell, for
example, has 2.36 Ω on its input terminal: 1.0 Ω in its 22 diffusion contacts,
0.45 Ω in 44 via1 cuts, about 0.2 Ω in each of the via2, via3 and via4 arrays,
and 0.2 Ω spreading along its metal2 band. The 7-finger shunt stack of the
1 dB cell has 8 contacts and 16 via1 cuts on each terminal, which alone give
4 Ω. The contact count is set by the edge contacts of section 6.11, and more
cut levels would need more of the plates that section 6.20 shows to be costly,
so the budget is out of reach with stacks of this shape. The previous layout
had about 41 Ω on the same bypass, by the count of the design review.

6.19 Feed lines
---------------

A feed runs from each cell port along its line and across to the coil port,
2.05 µm either side of the footprint's centre. The script prints each feed and
writes ``build/layout/feed_lines.spice``, and the same lines are copied into
``spice/atten_core.spice`` between the coils and the cell ports, whose nodes
there are named ``a0p_cell`` and so on. Each is an estimate: a series
inductance by the straight-bar formula for the whole length of 4 µm TopMetal1,
the resistance at wcs, and the kit's typical area and fringe capacitance for
the part that is not drawn, half at each end, since the drawn line is in the
extraction. The feeds are 108 to 203 µm long, with 88 to 192 pH, 0.57 to
1.07 Ω and 7.9 to 14.1 fF each, mostly from half the footprint's width. Every
section therefore gains about as much inductance from its feeds as its coil
holds, and the coil values must be reduced by their feeds.

6.20 Core bench on the new layout
---------------------------------

The ``core`` bench was run at tt on the extracted (merged) netlist,
``signoff sim signoff/atten_core.toml core --corner tt --samples 0``, on the
previous layout, on this layout with the feed lines, and on a copy in which
every feed was set to 1 µΩ, 1e-18 H and 1e-21 F. The following table gives the
result.

================================  ===============  ===============  ===============
Figure (tt, extracted core)       Previous layout  New, no feeds    New, with feeds
================================  ===============  ===============  ===============
Reference loss (dB)               15.27            17.28            23.14
RMS gain error (dB)               0.34             1.37             1.72
RMS phase (deg)                   1.76             8.50             29.27
Input return loss, min (dB)       12.60            11.52            5.50
Output return loss, min (dB)      10.70            8.45             4.43
================================  ===============  ===============  ===============

None of the resistance of either layout is in these figures, so the previous
layout's figures leave out the larger loss. The capacitance on the coil
terminals rose from 10.4 to 22.9 fF to 20.2 to 34.5 fF. A 33-finger shunt stack
extracted alone shows where: each terminal carries 10.7 to 11.5 fF to the
substrate against 4.4 fF before, of which the wider metal1 straps and metal2
bands give about 2.4 fF, the metal3 bands 1.4 fF and the metal4 and metal5
plates 2.9 fF, from the fringe along the device's length. Input to output of
the first 8 dB cell couples 3.9 fF in the flat extraction, against 0.29 fF
before. The stack and the half cell extracted alone show only 0.44 fF between
the bypass stack's terminals, and the rest was not traced. The cells and coils
must be re-centred on this extraction and the feeds before the core's rows can
be met again.

6.21 Failures met on the new layout
-----------------------------------

The following table lists each failure met while the new layout was drawn.

====================  ========================================  =====================================
Failure               Cause                                     Fix
====================  ========================================  =====================================
TV1.d at 286 places,  line tracks ended 0.5 µm past a pin's     tracks span every pin's full width
V4.c1 at 2            centre, under a wide metal5 vertical
TM1.b at 6 places     MIM top-plate tabs 1.2 µm under the line  line starts 2 µm above the row
TM1.b at 12 places    the line dropped onto both sides of a     drops removed (last row)
                      series stack, 0.9 µm apart
M3.f at 4 places      wide head pins of a short resistor        cuts moved to the heads' outer edges
                      0.46 µm apart
11 Ω on every shunt   the substrate tie's pin overwrote the     landings kept apart by layer
vss terminal          source's landing in the script
5.7 fF from input     TopMetal1 drops onto the series stacks    drops removed, line 4 µm wide instead
to output             faced each other across the device        of 3 µm for the TopVia1 count
====================  ========================================  =====================================

Tapping every resistor with a pin on the output over the whole width of its
heads added 92 fF to the core (2,349 to 2,441 fF) and was kept only for the
series resistor of the 0.5 dB cell, which the through budget needs (0.18 Ω
against 8 Ω with 1 µm pins). Keeping the metal4 and metal5 plates to the outer
half of each band was also
tried. It left the coupling from input to output at 4.0 fF and raised the
terminals by about 1 Ω, so it was reverted. A line 2 µm wide throughout takes
2.8 fF from the 8 dB cell's input terminal (32.3 to 29.5 fF) but leaves one
row of TopVia1 cuts, too few for the through budget of the small cells. A 2 µm
line that widens to 4 µm at its pads took only 0.9 fF and broke TV1.d at 572
places and TM1.b at 16, where the pads of the narrow metal3 pins left no
enclosure, so the line stays 4 µm wide.

6.22 Coil footprints over the line
----------------------------------

In the first floorplan each footprint filled the gap between its two cells,
so every feed ran half a footprint along the line to the coil ports at the
footprint's centre. Each footprint now lies above the p line and below the n
line, centred on its gap and as close to the line as the cells under it allow
(its keep-out edge on the higher cell's top edge, or the lower cell's bottom
edge for the n coil), with its ports facing down to the line. A gap with a
coil is 13 µm wide, so that its two 4 µm feeds run side by side at the
TopMetal1 spacing of 1.64 µm, and it is widened only where two footprints
would overlap. The feed runs from the port along its drawn track and straight
up or down through the gap to the coil port, 2.82 µm either side of the gap's
centre.

Where the coil in ``spice/atten_core.spice`` is smaller than the feeds that
its footprint forces on one side, the section gets no footprint, and its cells
close up to an 8 µm gap, which holds the 4 µm jog from the output track to the
next input track. The TopMetal1 line between the two ports then carries the
section. It is not drawn, because it would join two ports of the schematic,
and it enters the netlist as the two feeds, each with its share by length of
the whole line's inductance. The coil instances keep their values, so these
sections hold coil and line in series until the coils are re-centred. The
script prints each section as in the next table (``make layout``), with the
feed inductance that a footprint would force on the worse side.

=======  ======  =========  ==================  ================  ==================
Coil     L (pH)  Footprint  Forced (pH)         Feeds, p (pH)     Feeds, n (pH)
=======  ======  =========  ==================  ================  ==================
xl0      220     yes        \-                  81.7              81.6
xl1      328     yes        \-                  95.3 + 57.1       61.8 + 61.3
xl2      167     no         174.8               91.2 + 67.8       94.0 + 70.5
xl3      150     no         157.3               88.3 + 57.0       84.5 + 53.5
xl4      96      no         183.0               113.2 + 59.4      114.3 + 60.4
xl5      200     no         238.2               140.0 + 88.7      140.3 + 89.0
xl6      491     yes        \-                  94.8 + 81.7       61.2 + 81.6
xl7      186     yes        \-                  94.8              61.2
=======  ======  =========  ==================  ================  ==================

The feeds are 60 to 144 µm long, with 54 to 140 pH, 0.32 to 0.76 Ω and 3.6 to
8.3 fF each, against 108 to 203 µm and 88 to 192 pH before, and each section
between two cells now carries 123 to 229 pH of feed instead of about 240 pH.
Most of what is left lies inside the cells, between a port at the series
element and the cell edge, so the outputs of the 2 dB and 1 dB cells (b3p,
b4p) carry the longest feeds. The n feeds
are shorter than the p feeds wherever the n coil lies closer to its line. The
core measures 1157.7 µm × 82.3 µm, 95,230 µm² by the sign-off's figure
(164,231 µm² before). ``tests/test_feeds.py`` fails when the feed lines in
``spice/atten_core.spice`` differ from ``build/layout/feed_lines.spice`` or
when that file is missing.

6.23 Contact columns in the series stacks
-----------------------------------------

Each d and s strip of a series stack is now contacted from its outer edge to
the inner edge of the other terminal's band, instead of over 0.6 µm at the
edge, so a 2.55 µm finger has five contacts a strip instead of two. The
contacts outside the metal1 strap reach it along the 0.16 µm column, which
the script counts at half the column's length. The column's inner end has its
own metal1 endcap, since the first try broke M1.c1 at 72 places. The metal3,
metal4 and metal5 plates of a series stack are also pulled 0.45 µm away from
the other terminal (section 6.24). Each change was measured on one stack cell
extracted alone in Magic (``extract all``, ``ext2spice cthresh 0``), with the
resistance from the script at wcs. The next table gives the d terminal, its
total capacitance and its coupling to s.

===========================  ============================  =======  ============  ===========
Stack                        Layout                        d (Ω)    d total (fF)  d to s (fF)
===========================  ============================  =======  ============  ===========
8 dB bypass, 51 µm/20        edge contacts                 2.30     13.3          3.81
8 dB bypass, 51 µm/20        columns                       1.74     15.3          4.40
8 dB bypass, 51 µm/20        columns, 1.24 µm straps       1.59     16.3          4.38
8 dB bypass, 51 µm/20        columns, plates pulled apart  1.99     13.9          3.13
2 dB series, 25.5 µm/10      edge contacts                 3.96     7.7           1.98
2 dB series, 25.5 µm/10      columns                       2.92     8.8           2.28
2 dB series, 25.5 µm/10      columns, plates pulled apart  3.40     8.0           1.62
8 dB shunt, 81.4 µm/33       edge contacts                 2.41     16.9          4.05
8 dB shunt, 81.4 µm/33       columns                       2.05     20.0          4.80
8 dB shunt, 81.4 µm/33       columns, 1.24 µm straps       1.95     21.8          4.98
1 dB shunt, 18.3 µm/7        edge contacts                 7.29     5.1           1.16
1 dB shunt, 18.3 µm/7        columns                       5.74     5.8           1.32
1 dB shunt, 18.3 µm/7        columns, 1.24 µm straps       5.33     6.3           1.36
===========================  ============================  =======  ============  ===========

Most of the capacitance that the columns add is to the inner node, which the
channel shorts in the on state, and the d terminal's capacitance to vss grows
by under 0.05 fF. The columns are kept on the series stacks, which carry the
line current. They were not taken for the shunt stacks, whose terminals are in
series with the arm's resistor and its own on-resistance, while a 33-finger
stack gains 3.1 fF on each terminal, 0.75 fF of it across the stack. The wider
straps, which give three columns of via1 cuts instead of two, were not taken
either (0.15 Ω for 1.1 fF). With the columns and the pulled plates, the series
stack terminals read 1.83 to 3.74 Ω at wcs (2.17 to 4.59 Ω before), and the
wiring capacitance of the core is 2,419 fF (2,399 fF before). Every through
path still meets 0.3 Ω (0.12 to 0.27 Ω). The 1 Ω terminal budget is out of
reach for every stack, worst the 1 dB cell's 7-finger shunt stack at 9.06 Ω
(8 contacts and 16 via1, via3 and via4 cuts on each half plate), so the
terminal test of ``tests/test_resistance.py`` is a strict xfail with that
figure.

6.24 Coupling across the 8 dB cell
----------------------------------

The 3.9 fF from input to output of the first 8 dB cell came from its bypass
stack. Extracted alone, the stack as drawn in section 6.17 coupled 3.81 fF
from d to s, not the 0.44 fF given in section 6.20, and the flat core added
only about 0.1 fF to it. The line crossing, the control wires and the vss bus
do not add to it. The d and s terminal plates on metal3, metal4 and metal5
face each other across the 0.9 µm between the bands over the whole 20 µm of
the device. With metal5 erased from the stack the coupling fell to 2.54 fF,
with metal4 and metal5 erased to 1.36 fF, and with metal3 to metal5 erased to
0.49 fF. Erasing the inner half of every metal5 plate took only 0.2 fF, and
the inner halves of metal4 and metal5 together 0.6 fF, because the other
layers still faced each other.

The plates on metal3 to metal5 are now moved 0.45 µm outward as a whole, over
the edge of the device and the gate bus, so they stay 1.8 µm apart while
keeping their via3 and via4 cuts. The metal3 plate is cut around the gate
contact stack of its own side. Only half of the metal2 band then lies under
metal3, which leaves one row of via2 cuts and adds 0.25 Ω to each bypass
terminal. The stack's coupling fell from 4.40 to 3.13 fF, and in the flat
extraction the first 8 dB cell couples 3.24 fF from input to output (4.49 fF
with the columns alone). The rest comes from the plates at their new
spacing, the metal2 bands and the metal1 columns.

6.25 Core bench on the second layout
------------------------------------

The ``core`` bench was run at tt on the merged extraction of this layout with
its feed lines, ``signoff sim signoff/atten_core.toml core --corner tt
--samples 0``. The line coils keep the values of section 2.15, so the sections
of xl2 to xl5 hold their coil and the line in series. The merged netlist now
carries the outer gate fringe that ``fenstep/fingers.py`` adds back
(1,396 fF over the core, section 5.7), which the figures of section 6.20 did
not. The following table gives the result.

================================  ===============  ===============  ===============
Figure (tt, extracted core)       First layout     Columns only     Final
================================  ===============  ===============  ===============
Gate fringe in the netlist        no               yes              yes
Reference loss (dB)               23.14            20.85            20.84
RMS gain error (dB)               1.72             1.41             1.40
RMS phase (deg)                   29.27            27.03            25.96
Input return loss, min (dB)       5.50             7.05             7.06
Output return loss, min (dB)      4.43             5.59             5.59
================================  ===============  ===============  ===============

The first layout's figures are those of section 6.20 with its feeds, and the
middle column is this layout before the plates of section 6.24 were pulled
apart. Every row still misses, and the coils must be re-centred with the
feeds in place before the core's rows can be met. The resistance of the
drawn wiring is still outside the extraction and these figures.

6.26 Drawn resistance in the simulated netlist
----------------------------------------------

The second layout holds every through path to 0.12 to 0.27 Ω a cell side at
wcs, but no stack terminal reaches the 1 Ω budget: the series terminals are
1.8 to 3.7 Ω and the shunt terminals with their vss paths 2.7 to 9.0 Ω
(section 6.23). A 2.4 Ω terminal at each end of the 8 dB bypass is 14 % of its
35 Ω on-resistance, about 0.2 dB of reference loss a Pi cell, which a
capacitance-only extraction does not see. The merged netlist therefore
carries them. ``fenstep/terminals.py`` reads the layout script's table, splits
the outer node of every merged device (the d pin of the device on ``_g1``,
the s pin of the device on ``_g2``) and joins it to its net through the
table's resistance at wcs. A shunt stack's vss pin takes the resistance of its
whole path to the cell's local vss node, and each pin of a series stack takes
half of its cell side's through path. The values at wcs are used at every
corner, so tt and fast_cold carry up to twice their own via resistance. The
feed elements carry the resistance of the undrawn part of each feed. The sign-off's
extraction check passes with the 64 resistors in place.

The sections of xl2 to xl5 have no coil footprint, because a footprint forces
more feed inductance than their coils held (section 6.22). Their line coils
are set to 1 pH, so the line between the two cells, 138 to 229 pH a side in
its two feed elements, is the whole series inductance of the section.

6.27 Line sections at their wanted inductance
---------------------------------------------

Every section of the line is now drawn at the inductance a side that
``spice/atten_core.spice`` asks for (``.param section_l0`` to
``section_l7``, line and coil together). For each section the layout
script first works out the least inductance with a coil, which is the feeds
that its footprint forces plus the least coil that the kit's generator
draws (one turn at 25.35 µm inside, 63.3 pH by the
current-sheet expression of section 6.17). Where the wanted value reaches
that, the footprint is placed and the coil element is the wanted value less
its feeds. Elsewhere the two cells are spaced so that the line alone, feeds
and jog included, carries the wanted value, and the section has no coil
element: its two feeds meet in the cells' instance of ``atten_core``. An end
section with the line alone runs from the cell's port to the core's port.
The script writes the feeds, the coils and that instance to
``build/layout/feed_lines.spice``, and ``tests/test_feeds.py`` holds
``spice/atten_core.spice`` equal to it. No 1 pH stand-in is left.

The coils of a section lie above the p line and below the n line, and the n
coil is shifted along the line against the p coil by half the difference of
the output and input line heights, so every port reaches its p and n coils by
feeds of one length. Every cell's p half now sits one common pitch above its
n half (the tallest half and 2 µm, 44.8 µm), because the halves of unequal
cells otherwise jog by different heights between cells (the 0.5 dB cell's
input feeds were 69.7 and 74.9 pH). The end coils lie beyond the core's ends,
2 µm clear of the cell, above the p line and below the n line, and the p and
n feeds of each port are equal (the output feeds were 117.9 and 80.7 pH).

The next table gives ``build/layout/sections.txt`` for the committed leaves
and placeholder values (working tree of branch ``layout``, ``make layout``).
The placeholders are 170 pH at the input, 320 pH for every inner section and
190 pH at the output, until the centring writes its own.

=======  ======  ===========  ================  ==============  ==========  ========  ========
Section  Wanted  Least, line  Least, footprint  Line p and n    Coil        Gap (µm)  Kind
=======  ======  ===========  ================  ==============  ==========  ========  ========
xl0      170     61.6         172.8             170.0           \-          103.05    line
xl1      320     148.0        244.0             180.7           139.3       34.07     coil
xl2      320     153.4        251.7             188.3           131.7       38.70     coil
xl3      320     152.7        244.3             181.0           139.0       27.44     coil
xl4      320     211.0        304.0             240.7           79.3        35.12     coil
xl5      320     326.0        408.7             326.0           \-          8.00      line
xl6      320     191.2        284.7             221.3           98.7        32.07     coil
xl7      190     75.1         187.5             124.6           65.4        0.00      coil
=======  ======  ===========  ================  ==============  ==========  ========  ========

All figures are in pH a side, p and n alike. The gap of an end section is the
line beyond the cell (xl0) or the coil's 2 µm clearance (xl7). Section 5 is
drawn at its closest spacing and carries 326 pH, 1.9 % over its 320 pH,
because the 1 dB cell's output feed alone is 230.6 pH at that spacing, most
of it inside the cell.
The core measures 1424.8 µm × 87.2 µm without the footprints, 124,528 µm²
by the sign-off's figure (122,760 µm² before), and passes DRC, LVS and the
extraction check (``signoff run signoff/atten_core.toml --only
drc,lvs,pex``). ``tests/test_sections_drawn.py`` holds every section a side
within 10 % of its wanted value and the p and n feeds of every port within
5 % of each other, and fails on a missing or unreadable table or a drawing
older than the wanted values.

With these placeholders the chain at tt (``signoff sim signoff/fenstep.toml
sparams --corner tt --samples 0``, extracted core, other blocks from their
schematics) gave 2.47 dB of RMS gain error, 8.50° of RMS phase, −1.92 dB of
reference gain, 7.71 and 13.39 dB of input and output return loss and a
smallest step of −1.04 dB. The ``sections`` bench at tt gave 8.11 to 8.18,
4.33, 0.67, 2.17 and 1.14 dB of weight for the 8, 4, 0.5, 2 and 1 dB cells,
with 4.69 to 4.73 dB of reference loss and |Γ| up to 0.51 in each 8 dB
cell. The cells and the section values are not centred together yet, so
these figures show only that the chain simulates.

6.28 Series-arm line in the 8 dB and 4 dB cells
-----------------------------------------------

A TopMetal1 line in the series arm of the 8 dB and 4 dB cells was drawn on a
trial, as the inductance between the two nodes of each cell that section
2.22 calls for. The layout script took its value from a ``.param
series_pi8`` or ``series_t4`` of the core netlist. The arm resistor (Rs of
the 8 dB cell, Ra of the 4 dB cell) moved to the output side of the bypass,
and the line, 2 µm wide, left the input track's end, ran along a bar 2 µm
under the vss track and dropped onto a pad over the resistor's upper head.
``fenstep/terminals.py`` split the resistor's input pin off the input net of
the merged netlist and put the line's inductance and resistance between
them. The next table gives the lines drawn for 120 and 80 pH on the leaves
of that time (working tree of branch ``layout``, ``make layout``).

=====  ===========  ======  ==========  ===============  ==================
Cell   Length (µm)  L (pH)  R, wcs (Ω)  C, typical (fF)  Mutual, diff. (pH)
=====  ===========  ======  ==========  ===============  ==================
pi8    140.0        119.9   2.217       12.05            −3.9
t4     101.5        80.0    1.306       8.73             −0.6
=====  ===========  ======  ==========  ===============  ==================

L is the bar value of each segment with the mutual of every pair. R includes
the via stack onto the resistor head. The mutual with the line through the
cell and with the other half was in no netlist. The slot for the line
widened the 8 dB half from 175.5 µm to 269.6 µm and the 4 dB half from
166.6 µm to 212.5 µm. Because the output line ran through the slot, the
least inductance with the line alone rose by about the series line's own
value in the sections after these cells (302.5 instead of 191.2 pH between
the last two 8 dB cells), and the core grew to 1830.5 µm.

The extraction check refused the merged netlist that carried the line's
inductors ("Lsl6p is no kit device, resistor or capacitor", ``signoff run
signoff/atten_core.toml --only drc,lvs,pex`` with the lines drawn, where LVS
passed). The benches simulate that same file. Carrying the line would need
the resistor's line side as a pin of the leaf (for example ``sp`` and ``sn``
on ``att_pi8`` and ``att_t4``), drawn as its own net with a port of
``atten_cells``, so that the line's L can stand in ``atten_fed`` with the
feeds.

The cells kept the shunt-capacitor phase correction of section 2.2, and the
line was removed from the layout script, ``fenstep/terminals.py`` and the
tests. No ``build/layout/series_lines.txt`` is written. The drawing without
a series value is unchanged by the removal. The GDS before and after gave an
empty XOR on every layer, and the resistance, section, footprint and feed
tables were byte-identical.

6.29 Failures met on the sections and the series line
-----------------------------------------------------

The next table lists each failure met while this layout was drawn.

==============================  ==========================================  ===========================================
Failure                         Cause                                       Fix
==============================  ==========================================  ===========================================
Series line 4.78 Ω on the       1 µm pin on the resistor head, so the via3  pin over the whole head, less the lower
8 dB cell, 5.01 Ω on the 4 dB   and TopVia1 arrays onto the line were       pin's vertical and 0.6 µm (2.22 and
cell                            small                                       1.31 Ω)
DC return of the 4 dB cell      its pad found no room on the bypass, whose  resistor turned to run over the row when
23 µm further out               output plate spans the device, and the      it would leave the half's left edge
                                resistor turned away from it
p and n feeds of the 0.5 dB     the two halves of unequal cells jog by      one half pitch for every cell
cell's input 69.7 and 74.9 pH   different heights between cells
Extraction check refuses the    ideal inductors in the extracted netlist    line removed, the cells keep the shunt
merged netlist                                                              capacitors (section 6.28)
==============================  ==========================================  ===========================================

Two other shapes of the series line were estimated by hand with the same
formulas and not drawn. A bar at the input track's height would lie 17.7 µm
over the output track of its own half, about 47 pH of mutual for 130 µm, so
the bar sat under the vss track instead. A meander of vertical runs would
have no mutual with the tracks, but its runs of about 26 µm cancel so much of
each other that it needs about as much width of the row as the straight bar.

6.30 Resistor and capacitor pins and inner-node tracks
------------------------------------------------------

Every resistor head now has metal1 to metal4 pads over its whole width,
reaching 2 µm beyond its end, with two to four more rows of via1 between
the head's metal1 and metal2 and via2 and via3 arrays over the pads. Via4 and
the metal5 pad cover only the part of the head whose vertical leaves from it.
A head whose net is the output line leaves downward and the other head
upward, so both take the whole width. Where both leave upward the upper
head takes the left half and the lower head the right half, and the lower
head's vertical passes beside the upper head's pad. The metal5 bottom plate
of a cap_cmim is its own pad, on the left half. Its TopMetal1 plate reaches
the input or output line directly, since that line is the nearest TopMetal1
track on its side, or drops through a TopVia1 array to a metal5 island above
the capacitor for an inner node. The inner-node tracks are 3 µm of TopMetal1,
so each is a few tenths of an ohm end to end.

The pi8 series arm is now Rs alone. Its rsil trim, kept for its temperature
coefficient (section 2.12), was 2.6 µm wide, so its heads carried 9 Ω at wcs
with the track between them, about the trim's own value again, and the
wiring in the netlist now rises with temperature as the trim did.

Magic writes via1 to via4 arrays that fill a 1.42 µm square with 0.29 µm
spacing instead of 0.22 µm, and contact arrays over 1.51 µm with 0.20 µm
instead of 0.18 µm. ``cut_count`` now counts them so, and the via1 to via4
counts of a pi8 series resistor head (56 and 70 cuts) match the GDS.

The following table gives the ranges over the core at wcs (``make layout``
of commit 044a5ef). A line or inner track is given from end to end.

=============================================  ==============
Path (wcs)                                     Drawn
=============================================  ==============
Through path of a cell side                    0.08 to 0.27 Ω
Series stack terminal to its line              1.84 to 3.74 Ω
Shunt stack terminal to its track              1.86 to 5.20 Ω
Shunt arm to the local vss node                1.93 to 5.38 Ω
Resistor pin, head to track                    0.24 to 5.57 Ω
Capacitor pin, plate to track                  0.01 to 1.64 Ω
Inner-node track                               0.10 to 0.91 Ω
Line track from its port                       0.08 to 0.55 Ω
=============================================  ==============

The worst resistor pins are the 0.5 dB cell's 2.5 µm shunt resistor (4.9
and 5.6 Ω), whose head is narrow. ``make compare-extraction`` on the drawing
of commit 2a33f71 (core alone, tt, before the wiring resistors) gave
15.386 dB of reference loss, 1.283 dB of RMS gain error and 8.503° of RMS
phase on the merged netlist against 15.386 dB, 1.284 dB and 8.510° on
Magic's with every finger apart, within the 0.05 dB, 0.02 dB and 0.2° that
it holds, and 15.080 dB, 1.523 dB and 10.08° on Magic's netlist with
``pre_layout=0``. The core measures 1523.2 µm × 96.6 µm
without the coil footprints, passes DRC and LVS, and its netlist passes the
sign-off's extraction check (``signoff run signoff/atten_core.toml --only
drc,lvs,pex``).

6.31 Terminals of the shunt stacks
----------------------------------

The shunt stacks now have the contact columns of section 6.23 on their d and
s strips. Metal4 covers each band over the whole device, with via3 cuts
wherever the metal3 band lies under it, and via4 stays under the terminal's
own metal5 half, d on the left and s on the right. There the metal4 and
metal5 plates are 1.5 µm high, reaching past the band, d up over the gate bus
and s down towards the substrate tie, which gives three rows of via4 instead
of two. The s vertical narrows to 3 µm where it crosses the d band, so it
lies over little of the d plate. The stacks of up to ten fingers a device,
in the 0.5 dB and 1 dB cells, have 1.05 µm straps with three via1 columns
instead of two.

The script counts the far half of each band as fed from one end on metal2
and metal4 side by side, and each plate as feeding its 3 µm vertical from
both sides on metal4 and metal5. The previous count left that last part out,
about 0.07 Ω on the d terminal of the 33-finger stack. The plates stop at 1.5 µm, so that their via arrays keep the closer
spacing of arrays that fill no 1.42 µm square (section 6.30). The contact and
via1 to via4 counts of every shunt stack were checked against the GDS. The
next table gives each stack's part of its terminals at wcs, from the strips
to its pin, and the wiring capacitance of the cell node on its d terminal
(xa and xb, or x) in Magic's extraction of the core, p side. The n side
gains 0.05 to 0.8 fF less.

===========================  ==========  ==========  ==========  ==========  ===========  ===========
Stack                        d before    d after     s before    s after     d node       d node
                             (Ω)         (Ω)         (Ω)         (Ω)         before (fF)  after (fF)
===========================  ==========  ==========  ==========  ==========  ===========  ===========
8 dB shunt, 81.4 µm/33       2.42        1.49        2.28        1.49        34.9, 38.2   42.2, 45.4
4 dB shunt, 68.2 µm/27       2.60        1.63        2.49        1.62        40.9         46.9
2 dB shunt, 51.2 µm/20       2.99        1.90        3.12        2.00        32.7         37.2
0.5 dB shunt, 23.8 µm/10     5.07        2.91        5.58        3.21        14.3         17.1
1 dB shunt, 18.3 µm/7        7.29        4.10        7.32        4.17        15.8         17.8
===========================  ==========  ==========  ==========  ==========  ===========  ===========

With the landing on the track, the shunt terminals of
``build/layout/resistance.txt`` read 1.86 to 5.16 Ω (2.79 to 8.31 Ω before)
and the shunt arms' paths to the local vss node 1.95 to 5.49 Ω (2.74 to
8.64 Ω). No terminal reaches the 1 Ω budget, and the worst is still the 1 dB
cell's stack. The series stacks are unchanged.

Of the 7.2 fF that each 8 dB cell node gains, 4.7 fF is to vss, 2.1 fF to
the stack's inner node and 0.4 fF to its gates. The 33-finger stack
extracted alone couples 7.7 fF from d to s instead of 4.0 fF, about 1 fF of
it from the columns and the rest from the metal4 bands, which face each other
across 0.9 µm over the whole device. The stacks' inner nodes gain 1.2 to
4.1 fF, and the core's wiring capacitance rises from 2,911 fF to 3,059 fF.

The ``core`` bench at tt (``signoff sim signoff/atten_core.toml core
--corner tt --samples 0``) gave 19.08 dB of reference loss (18.73 dB before),
0.557 dB of RMS gain error (0.502 dB), 5.43° of RMS phase (6.01°) and 7.57
and 7.62 dB of input and output return loss (7.69 and 7.65 dB). Trial
drawings with one change at a time, with the via4 plates then 1.2 µm past
the band, put 0.15 dB of the reference loss on the columns, 0.22 dB on the
whole metal4 bands together with the via4 plates and the neck, and 0.03 dB on
the via4 plates alone. The drawing passes DRC, LVS and the extraction check
(``signoff run signoff/atten_core.toml --only drc,lvs,pex``).

6.32 Shunt-arm wiring lowered
-----------------------------

The series resistance in a shunt arm sets the phase at 85 °C (section 5.15),
so the drawing of commit a6c69bf lowers it in five ways.

1. Every metal5 vertical that passes under another TopMetal1 track narrows to
   6 µm there (``underwidth``), not 2 µm. That is the inner node's vertical
   under the input line and the source vertical under the line and the inner
   tracks, and the p shunt arms' straps to the vss node under the output
   line.
2. Every shunt strap takes three via1 columns, not only those of the stacks
   of up to ten fingers.
3. The d vertical of a shunt stack is 6 µm wide, or its plate's width where
   that is less, where it was 3 µm.
4. The s plate of a shunt stack covers the band of the left half too on
   metal5, with via4 over it, so no part of the s band is fed along its
   length. The d plate cannot take the right half, over which the p half's
   vss strap runs down on metal5; a trial that gave it the right half up to
   the s neck shorted nine inner nodes to vss in LVS.
5. A capacitor whose top plate reaches a line has its metal5 bottom pad
   across the whole cap, where it took the left half only. The caps of the 4
   and 2 dB cells, whose top plates drop to a metal5 island for an inner
   node, keep the half pad.

The next table gives the resistance of ``build/layout/resistance.txt`` at
wcs, p side, before (commit 1a1a5d3) and after (commit 5e9358f): the shunt
stack's inner-node terminal, its source terminal, its path to the local vss
node, and the capacitor's bottom-plate pin on the inner node. The wiring
capacitance of the inner node in Magic's extraction is in the last column.

============  ==============  ==============  ==============  ==============  ==============
Cell          Inner terminal  Source term.    vss path        Cap pin         Inner node
              (Ω)             (Ω)             (Ω)             (Ω)             (fF)
============  ==============  ==============  ==============  ==============  ==============
8 dB, xa      1.86 → 1.53     2.30 → 1.32     1.93 → 1.24     0.85 → 0.35     45.6 → 50.8
8 dB, xb      2.08 → 1.60     2.30 → 1.32     1.93 → 1.24     0.94 → 0.37     42.5 → 45.2
4 dB          2.28 → 1.78     2.49 → 1.55     2.07 → 1.42     0.92 → 0.62     44.8 → 47.7
2 dB          2.59 → 2.05     2.91 → 1.97     2.53 → 1.88     0.99 → 0.72     37.0 → 39.6
1 dB          4.91 → 4.77     5.20 → 4.54     5.38 → 4.81     0.77 → 0.31     18.1 → 19.1
0.5 dB        3.48 → 3.27     4.02 → 3.37     4.19 → 3.67     1.36 → 0.50     17.1 → 18.5
============  ==============  ==============  ==============  ==============  ==============

The series capacitors' output pins of the 2 and 1 dB cells fell from 1.64 to
0.53 Ω and from 1.38 to 0.39 Ω. The stack terminals now read 1.32 to 4.77 Ω
(1.84 to 5.20 Ω before), still over the 1 Ω budget, the worst the 1 dB
cell's seven-finger stack, whose contacts and via1 alone hold 1.9 Ω. The
core's wiring capacitance rose from 3,074 fF to 3,143 fF (``make
extracted``), most of it on the shunt nodes and the lines over the wider
verticals. The drawing passes DRC, LVS and the extraction check
(``signoff run signoff/atten_core.toml --only drc,lvs,pex``), and measures
147,170 µm² by the sign-off's figure, with the input section's coil of
section 2.30.

``make layout`` on commit f24163a, where one proc narrows every metal5
vertical under a track, wrote the same ``build/layout/resistance.txt`` byte
for byte and a GDS that KLayout's layout comparison finds identical to that
of 5e9358f.

``make compare-extraction`` on commit f24163a (core alone, tt, before the
wiring resistors) gave 15.511 dB of reference loss, 1.091 dB of RMS gain
error and 8.680° of RMS phase on the merged netlist against 15.511 dB,
1.092 dB and 8.687° on Magic's with every finger apart, which agree within
the 0.05 dB, 0.02 dB and 0.2° that it holds, and 15.208 dB, 1.325 dB and
10.23° on Magic's netlist with ``pre_layout=0``. These figures leave out the
wiring resistors that the cells were centred with, so they are not the
core's.

7. Crossed corners
==================

Each block's shortest bench was run once at five crossings of the
specification's ranges that the locked corners leave out, defined in
``corners/crossed.toml`` (``make crossed``, schematic blocks). The crossings
are fast devices hot at low supply (fast_hot_low: ff, bcs, 1.08 V, 85 °C), slow
MOS against fast passives and npn (ss_bcs_hot and ss_bcs_cold: ss, bcs,
1.08 V) and fast MOS against slow passives and npn (ff_wcs_cold and
ff_wcs_hot: ff, wcs, 1.32 V). Slow and cold is the locked slow_cold corner.

7.1 Amplifier, bias and drive rail
----------------------------------

The next table gives the figures of the amplifier, bias and drive-rail
benches (``signoff sim corners/crossed.toml amp stability ron loop drive``).

============  =======  ======  ======  =========  ==========  ========
Corner        da gain  RL out  mu min  Ron error  Loop PM     vdrv
              (dB)     (dB)            (%)        (deg)       (V)
============  =======  ======  ======  =========  ==========  ========
fast_hot_low  14.58    15.2    1.38    +5.9       95          1.039
ss_bcs_hot    14.58    15.2    1.38    +13.4      no unity    1.072
ss_bcs_cold   15.59    14.5    1.30    +1.2       98          1.071
ff_wcs_cold   13.93    12.8    1.34    -0.6       67          0.900
ff_wcs_hot    12.85    13.2    1.44    +2.9       74          0.928
============  =======  ======  ======  =========  ==========  ========

The amplifier and its bias meet every target at every crossing. The drive
rail does not. With bcs resistors the rppd sheet is 18 % under its wcs value,
so the switches must reach 18 % less on-resistance than at slow_hot, where
they were sized with 50 mV of headroom. At 1.08 V the rail runs into the
supply at fast_hot_low, ss_bcs_hot and ss_bcs_cold, its loop loses its gain
(at ss_bcs_hot it never crosses unity, so the ``loop`` bench reports no phase
margin), and the on-resistance stays up to 13.4 % high. The mend is switches
sized for ss devices with bcs resistors at 85 °C and 1.08 V, about 20 % wider
with the replica resistor lengthened to match, which adds about 20 % to every
switch capacitance and so to the core's loss. It was not made, because the
reference gain has less margin than the crossed weights need, and the case
stands on ``signoff/pending``.

The target was later raised to 4.63 µm times the rppd sheet, with the
switches widened to match, and the rail now regulates at all seven corners
within -1.24 to +1.01 % (section 4.15). The figures above are those of the
old target.

7.2 Attenuator and chain
------------------------

The cells bench and the chain's ``sparams`` bench were run once at each
crossing on the final leaves (extracted core, ``signoff sim
corners/crossed.toml``). The next table gives the chain.

============  ==========  ==========  ==========  ==========
Corner        Gain error  Phase       Ref gain    RL in/out
              (dB RMS)    (deg RMS)   (dB)        (dB)
============  ==========  ==========  ==========  ==========
fast_hot_low  0.64        5.2         -1.13       12.6/15.1
ss_bcs_hot    1.40        10.4        -2.01       12.3/15.1
ss_bcs_cold   0.67        6.4         -0.03       11.9/14.4
ff_wcs_cold   0.67        6.6         -1.25       13.1/12.7
ff_wcs_hot    0.37        4.2         -3.02       13.4/13.1
============  ==========  ==========  ==========  ==========

Every crossing but ff_wcs_hot misses the 0.5 dB gain error and the 5° phase
limits. In place, each 8 dB cell reads 7.30 to 7.44 dB with a phase step of
4.4 to 4.8° at ss_bcs_hot and 8.16 to 8.29 dB with -2.7 to -2.9° at
ff_wcs_cold. Two causes add. The rail's on-resistance error (section 7.1)
lowers every weight at the crossings with bcs resistors. The phase of each
cell is balanced by cap_cmim across its shunt resistor against the junction
and gate capacitance of its switches, and these follow different process
corners, so a crossing of MOS and passive corners unbalances every cell the
same way. A mend needs phase compensation that tracks the switches, such as
capacitance made of off switch devices, against the specification's rule that
phase-correction capacitors are cap_cmim, or wider switches and a wider rail
range. Neither was made, and both cases stand on ``signoff/pending``.

8. Model
========

The model in ``fenstep/model.py`` takes each cell's single-ended 4-port in
both states from ``atten_cells`` in place, every coil terminal of the drawn
core behind its own 50 Ω source, and the amplifier's 4-port between 50 Ω
ports, all from one run of the extracted core at the corner (``blocks.sp`` of
the ``model`` bench). It converts each block to its differential two-port,
cascades the line coils, the cells, the core-to-amplifier wire estimate and
the amplifier in line order for the 64 states, and takes the figures with the
functions of the ``sparams`` bench.

8.1 Port sweep of the blocks
----------------------------

The first deck characterized the 32 ports (28 coil terminals and the
amplifier's four) with one ngspice ``sp`` analysis. It had not finished after
12 minutes of CPU. Timed on the same circuit, ``sp`` took 2.4 s with 8 ports,
3.7 s with 9, 17.5 s with 10 and over 40 s with 11, so its cost grows far
faster than the number of ports. The deck now drives one port at a time with
2 V behind 50 Ω in a plain AC sweep, so each run gives one column of S as the
port voltages less the 1 V incident wave. The 64 sweeps take about 80 s at one
corner.

8.2 Agreement and what the cascade leaves out
---------------------------------------------

The first model met both agreement rows at the first attempt. The next table
gives the figures of ``signoff sim signoff/fenstep.toml model`` on commit
a3a3c38 (tt and slow_hot) and 1886855 with the noise and compression added
(slow_cold and fast_cold), model and transistors on the extracted core, other
blocks from their schematics.

==========  ==========  ===========  ===========  ============  ============
Corner      Ref gain    RMS gain     Ref gain     RMS gain      RMS phase
            model (dB)  error model  difference   error diff.   difference
                        (dB)         (dB)         (dB)          (deg)
==========  ==========  ===========  ===========  ============  ============
tt          -1.034      0.292        0.0008       0.0010        0.0002
slow_hot    -3.791      0.230        0.0008       0.0010        0.0014
slow_cold   -2.043      0.304        0.0010       0.0012        0.0056
fast_cold   0.740       0.328        0.0007       0.0008        0.0037
==========  ==========  ===========  ===========  ============  ============

The two things that the cascade leaves out were costed on the same blocks.
Mode conversion, kept by cascading the single-ended 4-ports instead of the
differential two-ports, moves the reference gain by 3·10⁻⁵ dB and the RMS gain
error by 6·10⁻⁶ dB. Coupling between cells, kept by wiring the coils to the
whole 28-port of the core with every cell in one state, moves the gain of
codes 0 and 63 by less than 10⁻⁷ dB, because the cells share only the ground
and the drive rail. The rest of the difference, 0.0008 dB, was not traced further. The block
fixture differs from the chain only in the rail and sense wire estimates, which
it does not carry.

8.3 Noise figure of the chain
-----------------------------

Each block's noise is taken as the correlation matrix of its noise waves, with
both ports in noiseless matched loads (``noisy=0``). Four ``.noise`` runs a
block give it at 27 GHz: the output noise of port 1, of port 2, of their sum
and of port 1 plus j times port 2. The sums are formed by noiseless controlled
sources, and the j by a unit transconductance into an inductor of 1 Ω
reactance at 27 GHz, so the method holds at that one frequency. The coils take
the thermal noise of their loss at the corner's temperature (Bosma's theorem),
and the blocks are joined with the same connection formula as the
S-parameters. The bench checks itself in every run. An rppd of known value
between noiseless ports must give its thermal noise within 10 % (it gave a
ratio of 1.000), an ideal RC section checks the sign of the cross term (error
3.5·10⁻⁷), and each cell's output noise is compared with the thermal noise
that its own S-parameters imply (0.99999 to 1.018 of it). ``.noise`` runs on
the sparse solver, because KLU gives wrong noise, and the bench fails when the
log names another.

The first run missed the stretch row by a wide margin. The next table gives
the figures of ``signoff sim signoff/fenstep.toml model`` on commits 05ffefc (tt)
and 1886855 (the other corners, same decks), from the model on the extracted
core and the amplifier's schematic.

==========  ==========  ==========  ==========  ==========  ==========
Corner      Chain NF    Core NF     Core loss   Amplifier   Amplifier
            (dB)        (dB)        (dB)        NF (dB)     gain (dB)
==========  ==========  ==========  ==========  ==========  ==========
tt          19.73       15.25       15.28       4.72        14.48
slow_hot    21.65       16.78       16.11       5.67        12.58
slow_cold   19.71       15.03       15.49       4.67        13.72
fast_cold   18.69       14.44       14.82       4.18        15.77
==========  ==========  ==========  ==========  ==========  ==========

The miss is set by the core. A passive block at a physical temperature T has a
noise figure of 1 + (T/290 K)·(L − 1) for an available loss L, so the core
alone is at its loss or above it, 15.25 dB at tt and 16.78 dB at 85 °C, before
the amplifier adds anything. A noiseless amplifier would still leave the
chain over 15 dB at every corner, and with the amplifier's 4.7 dB the core
would have to lose under about 10.5 dB. The reference loss of the core was
worked on three times (sections 2.5, 2.8 and 2.9: the bypass width against
its section coil, a search of the 8 dB cell from a 120 µm bypass, and the
re-centred sweep at 51, 65 and 80 µm). The wider bypasses saved at most
0.08 dB a cell, because their capacitance needs longer Q = 12 coils and
breaks the match towards 30 GHz. The row is a stretch row, so it gates nothing. It stays
printed as unmet and stands in ``signoff/pending`` with its best figure.

8.4 Compression and IIP3
------------------------

Every cell is driven at once in place by one 27 GHz source behind 50 Ω a
side, its b ports in 50 Ω, with the available power stepped in 14 plateaus
from -5 to +21 dBm (six periods each, the last four measured), one transient
for each state. The amplifier is driven alone in the same transient 20 dB
lower. Each cell's gain is fitted as g0·(1 + c·P + d·P²) over the plateaus
whose gain stays within 2 % of the lowest one, and c is its cubic term (IIP3
per tone 1/|c| for a memoryless cubic). The model weights each cubic term by
the power of the wave that reaches the block in the reference state and sums
them coherently. P1dB of each state is taken from each cell's measured curve
in line order, because the switch stacks bend too sharply near 1 dB for the
cubic alone (the cubic alone put P1dB of code 0 at +11.5 dBm at tt, against
+14.6 dBm by the ``compress`` bench).

The first cut cascaded the cells alone and gave an IIP3 of +28.3 dBm at tt.
The ``compress`` record of code 0 showed the gain at the amplifier's input
rising by about 0.25 dB near +9 dBm before it fell, which no cell does. The
rise comes from the amplifier's input node (its IIP3 there is +2.7 dBm behind a
matched source), so the amplifier's input curve was added to the cascade,
corrected for the impedance that the core presents to it. That gave +18.8 dBm
at tt. The amplifier's expansion and the switches' compression partly cancel,
so the total can lie above the cells' own figure, as at slow_hot.

==========  ==========  ==========  ============  ============
Corner      IIP3 code   IIP3 cells  P1dB code 0   P1dB code 63
            0 (dBm)     alone (dBm) model/bench   model/bench
                                    (dBm)         (dBm)
==========  ==========  ==========  ============  ============
tt          18.8        28.3        14.75/14.58   16.00/15.68
slow_hot    27.6        21.8        13.61/13.87   15.13/14.83
slow_cold   21.4        25.7        14.67/15.1    16.25/>16
fast_cold   15.1        28.2        14.91/14.4    16.46/>16
==========  ==========  ==========  ============  ============

The bench figures are those of the ``compress`` bench (tt from one run on
commit 66182d3 at 0.01 dB resolution, the other corners from a four-corner run
of the same commit read from its plot to 0.1 dB, slow_hot from the CI run of
d37b1d4; >16 means that the sweep to +16 dBm ended before 1 dB of
compression). At fast_cold the amplifier's input term brings the IIP3 down to
the stretch row's 15 dBm. The worst state of the
model is code 32 at slow_hot (+13.56 dBm). ``make iip3`` checks the model with
one two-tone transient of code 0 at tt (26.5 and 27.5 GHz, 2 ns windows, -4, 0
and +4 dBm a tone). At -4 dBm a tone it gave +19.5 dBm from the lower IM3
product and +21.4 dBm from the upper one, against +18.8 dBm from the model. The
IM3 products rose by 1.34 dB for each dB of tone, not 3, so the intercept
spreads by 7.1 dB over the three levels and only the lowest level is a fair
comparison. The cells' own cubic terms are weakly set, because their gain
moves by less than 0.2 dB over the fitted plateaus, and their IIP3 moved by 2
to 3 dB between trial runs with 8 and 6 periods a plateau. The reference-state
total is dominated by the amplifier's term and moved less.

8.5 Planted fault on the model
------------------------------

The planted circuit fault that the model must catch is a slip in ``da``: the
inp side's base coil entered as 32 pH instead of 320 pH, which shorts that base
to vb at 27 GHz. It was first aimed at the model's own reference gain in the
``model`` bench. There the amplifier's port check, which also required the
same-side transmission S(outp, inp) to exceed S(outp, inn), stopped the bench
with an error, and a run that stops is no catch. That check was meant for a
swapped pair of ports, which the cells keep, so the amplifier now keeps only
the forward-over-reverse check. Because the ``model`` bench runs the 64-state
chain as well, the fault is aimed at a short bench of its own, ``cascade``,
which characterizes the blocks and prints the model's figures alone (about
80 s a corner). Under the fault the model's reference gain at slow_hot fell to
-8.69 dB against the -4 dB limit of its row ``cascade_ref_gain``.
