..
   ---------------------------------------------------------------------------
   datasheet.rst  fenstep step attenuator and driver datasheet
   ---------------------------------------------------------------------------

=================
fenstep datasheet
=================

1. Function and block diagram
=============================

fenstep is a 6-bit differential step attenuator with an output driver
amplifier, for the receive channel of a 24 to 30 GHz imaging sensor on IHP
SG13G2. It covers 31.5 dB in 0.5 dB steps between 100 Ω differential ports.
Seven resistive cells of stacked sg13_lv_nmos switches sit on a 100 Ω
artificial line of lumped coils, and a common-emitter npn13G2 pair (``da``)
restores the loss of the reference state. Each cell is driven by a CMOS
inverter pair (``swdrv``) whose high level is a regulated rail (``ronbias``)
that holds each switch, with the wiring in series with it, in proportion to
the rppd resistors over the corners and over the kit's spread of wiring
resistance. Each ``L`` below is a pair of lumped Q = 12 coils, one on each
side of the line, outside the drawn core.

::

    inp/inn                                                                                 outp/outn
    100 Ω ─ L/2 ─ pi8 ─ L ─ t4 ─ L ─ st05 ─ L ─ t2 ─ L ─ st1 ─ L ─ pi8 ─ L ─ pi8 ─ L/2 ─┬─ da ──── 100 Ω
                  b4        b3       b0         b2       b1        b5        b5         │
            └──────────────────────────── atten_core ──────────────────────────────────┘  da_bias: iref -> vb, ib
      swdrv x7, b -> ctl, ctlb, powered from vdrv          ronbias: ib -> vdrv

A control bit at 1 adds its weight of attenuation, so code 0 is the reference
state and code 63 the maximum state. The bits and their cells are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Bit
     - Weight (dB)
     - Cell
   * - b0
     - 0.5
     - ``st05``, simplified T cell
   * - b1
     - 1
     - ``st1``, simplified T cell
   * - b2
     - 2
     - ``t2``, T cell
   * - b3
     - 4
     - ``t4``, T cell
   * - b4
     - 8
     - ``pi8``, Pi cell at the input end
   * - b5
     - 16
     - two ``pi8`` Pi cells in series at the output end

2. Pins
=======

The pins of the IP are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Level
     - Description
   * - inp, inn
     - 0 V DC
     - RF input, 100 Ω differential
   * - outp, outn
     - 0 V DC
     - RF output, 100 Ω differential, AC-coupled
   * - b0 to b5
     - 0 or vdd
     - control bits, weights 0.5, 1, 2, 4, 8 and 16 dB
   * - iref
     - about 1 Vbe
     - bias reference current, 0.5 mA, from the bench
   * - vdd, vss
     - 1.2 V ±10 %
     - supply and ground

3. Operating conditions
=======================

The IP is specified over the conditions of the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Unit
   * - Supply vdd
     - 1.08 to 1.32
     - V
   * - Temperature
     - 0 to 85
     - °C
   * - Frequency band
     - 24 to 30
     - GHz
   * - Source and load impedance, differential
     - 100
     - Ω
   * - Bias reference current iref
     - 0.5
     - mA

Every characteristic is simulated with ngspice at the four corners of the next
table. These corners leave out fast devices at 85 °C, where the RMS gain error
is larger than at fast_cold. The passive corners wcs and bcs are the PDK's worst and best cases of
the resistors, capacitors and HBTs. The drawn wiring of the core takes the
high-end values of the kit's extraction file at every corner; the rows that
name typical (wiring=0) or low-end (wiring=-1) wiring repeat the RMS phase
with the kit's other two sets of values, at the conditions that they list.
Mismatch is simulated in eight fixed-seed samples of the S-parameter
testbench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (°C)
     - Passives and HBT
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - 0
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - 0
     - bcs

4. Electrical characteristics
=============================

Gain error of state n is the gain (Sdd21 in dB) of state n less that of state 0,
plus 0.5·n, and phase variation is the phase of Sdd21 of state n less that of
state 0. Each RMS is taken over the 63 states at each frequency, and
the worst frequency of the band is given. P1dB is the available differential
input power at which the gain from the input port to the ``da`` input has moved
1 dB from its small-signal value. The small-signal gain is taken from three
short plateaus at -10 to -8 dBm, and five plateaus 1.5 dB apart, each five
of the slowest switch time constant long, are run around the P1dB (11 to
17 dBm in code 0, 12 to 18 dBm in code 63). A P1dB outside them fails the
bench. Settling is the
gain 20 ns after a control edge against the settled gain of the end code. Power counts every current drawn
from vdd, iref included. All figures are untrimmed.

.. electrical characteristics: generated by doc/results.py, do not edit by hand

The table below is written by ``doc/results.py`` from the `signoff run` of
`.ci/run` in a fresh clone of commit b00b724 with an empty HOME (run folders
kept as build/ci-b00b724). Every figure is untrimmed. Min, Typ and Max are the
least value, the value at tt and the greatest value over the nominal runs of
the corners listed under Corners. Worst sample is the mismatch sample furthest
towards the limit, where the row has samples. Under Source, extracted core
means the attenuator core from its drawn layout with every other block from its
schematic, and schematic means that no drawn block was in the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 8 7 7 7 14 10 5 10

   * - Parameter
     - Corners
     - Min
     - Typ
     - Max
     - Worst sample
     - Limit
     - Unit
     - Source
   * - Reference-state gain of attenuator and driver at 27 GHz
     - all
     - −6.37
     - −3.09
     - −0.938
     -
     - ≥ −4
     - dB
     - extracted core
   * - RMS gain error over the 64 states, 24 to 30 GHz
     - all
     - 0.707
     - 0.707
     - 1.32
     - 1.5 (slow_cold sample 4)
     - ≤ 0.5
     - dB
     - extracted core
   * - RMS phase variation over the states, 24 to 30 GHz
     - all
     - 3.87
     - 3.96
     - 4.34
     -
     - ≤ 5
     - deg
     - extracted core
   * - Differential input return loss, every state, 24 to 30 GHz
     - all
     - 8.06
     - 8.55
     - 9.07
     -
     - ≥ 10
     - dB
     - extracted core
   * - Differential output return loss, every state, 24 to 30 GHz
     - all
     - 12
     - 13.5
     - 13.5
     -
     - ≥ 10
     - dB
     - extracted core
   * - Smallest attenuation step between adjacent codes, 24 to 30 GHz, monotonic
     - all
     - 0.0606
     - 0.198
     - 0.255
     -
     - ≥ 0
     - dB
     - extracted core
   * - Attenuator input P1dB at 27 GHz, reference state, by transient
     - all
     - 14.9
     - 16.1
     - 16.4
     -
     - ≥ 5
     - dBm
     - extracted core
   * - Attenuator input P1dB at 27 GHz, maximum-attenuation state, by transient
     - all
     - 16.4
     - 16.9
     - 17.7
     -
     - ≥ 5
     - dBm
     - extracted core
   * - Gain error 20 ns after a control edge, against the settled gain
     - all
     - 0.00147
     - 0.00147
     - 0.00658
     -
     - ≤ 0.1
     - dB
     - extracted core
   * - Whole chain in transient at 27 GHz, worst bit-weight error
     - all
     - 0.264
     - 0.264
     - 0.904
     -
     - ≤ 1
     - dB
     - extracted core
   * - Supply power at the typical corner
     - tt
     - 13.8
     - 13.8
     - 13.8
     -
     - ≤ 20 (tt)
     - mW
     - extracted core
   * - Driver amplifier gain at 27 GHz, every corner
     - all
     - 12.6
     - 14.5
     - 15.8
     -
     - ≥ 7
     - dB
     - schematic
   * - Reference-state gain at 27 GHz predicted by the model from its blocks
     - all
     - −6.38
     - −3.09
     - −0.938
     -
     - ≥ −4
     - dB
     - model
   * - RMS gain error over the 64 states, 24 to 30 GHz, predicted by the model from its blocks
     - all
     - 0.705
     - 0.705
     - 1.31
     -
     - ≤ 0.5
     - dB
     - model
   * - Attenuator two-tone IIP3, reference state (model)
     - all
     - 19.4
     - 23.3
     - 26.5
     -
     - ≥ 15
     - dBm
     - model
   * - Chain noise figure, reference state, 27 GHz (model, from .noise)
     - all
     - 19.9
     - 21.6
     - 24.4
     -
     - ≤ 15
     - dB
     - model
   * - Model against transistors, reference-state gain at 27 GHz
     - all
     - 0.000838
     - 0.000982
     - 0.00128
     -
     - ≤ 0.15
     - dB
     - model
   * - Model against transistors, RMS gain error
     - all
     - 0.00106
     - 0.00135
     - 0.00188
     -
     - ≤ 0.15
     - dB
     - model

The rows below hold a figure at conditions away from the four corners, each at every point that it names.

.. list-table::
   :header-rows: 1
   :widths: 40 24 10 14 8

   * - Parameter
     - Conditions
     - Value
     - Limit
     - Unit
   * - RMS phase variation over the states, 24 to 30 GHz, fast devices and bcs passives at 85 C
     - fast_cold, temp=85, vdd=1.08
     - 2.46
     - ≤ 5 (fast_cold)
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, fast devices and bcs passives at 85 C
     - fast_cold, temp=85, vdd=1.32
     - 2.73
     - ≤ 5 (fast_cold)
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, drawn wiring at the kit's typical values
     - tt, temp=27, wiring=0
     - 3.9
     - ≤ 5 (tt)
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, drawn wiring at the kit's typical values
     - tt, temp=0, wiring=0
     - 4.34
     - ≤ 5 (tt)
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, drawn wiring at the kit's low-end values
     - tt, wiring=-1
     - 3.78
     - ≤ 5
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, drawn wiring at the kit's low-end values
     - slow_hot, wiring=-1
     - 3.26
     - ≤ 5
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, drawn wiring at the kit's low-end values
     - slow_cold, wiring=-1
     - 4.02
     - ≤ 5
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, drawn wiring at the kit's low-end values
     - fast_cold, wiring=-1
     - 3.96
     - ≤ 5
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, fast devices, bcs passives and low-end wiring at 85 C
     - fast_cold, temp=85, vdd=1.08, wiring=-1
     - 2.51
     - ≤ 5 (fast_cold)
     - deg
   * - RMS phase variation over the states, 24 to 30 GHz, fast devices, bcs passives and low-end wiring at 85 C
     - fast_cold, temp=85, vdd=1.32, wiring=-1
     - 2.55
     - ≤ 5 (fast_cold)
     - deg

.. end of electrical characteristics

5. Model
========

The cascade model (``fenstep/model.py``) takes each attenuator cell's 4-port in
both states and the amplifier's 4-port from one run of the extracted core and
the amplifier at the corner, converts each to its differential two-port, and
cascades them in line order with the line coils for all 64 states. Noise
comes from ``.noise`` runs of the same blocks, cascaded as noise waves with
each block at the corner's temperature, and compression from each cell's gain
against input power at 27 GHz by transient. The model and the transistor
chain agree within 0.15 dB in reference gain and RMS gain error at every
corner, which the sign-off holds. The model's own reference gain and RMS gain
error are held to the limits of the specification as well, so a slip in a
block shows in the model.

.. model figures: generated by doc/results.py, do not edit by hand

The table below is written by ``doc/results.py`` from the ``model`` bench of
the `signoff run` of `.ci/run` in a fresh clone of commit b00b724 with an empty
HOME (run folders kept as build/ci-b00b724). Every figure comes from the model,
whose blocks were simulated at each corner from the extracted core and the
schematics of the amplifier, drivers and bias.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 6

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Unit
   * - Reference-state gain at 27 GHz
     - −3.09
     - −6.38
     - −4.23
     - −0.938
     - dB
   * - RMS gain error over the 64 states
     - 0.705
     - 1.21
     - 1.31
     - 1.04
     - dB
   * - RMS phase variation over the states
     - 3.95
     - 3.88
     - 3.9
     - 4.33
     - deg
   * - Reference gain, model less transistors, absolute
     - 0.000982
     - 0.000933
     - 0.00128
     - 0.000838
     - dB
   * - RMS gain error, model less transistors, absolute
     - 0.00135
     - 0.00138
     - 0.00188
     - 0.00106
     - dB
   * - RMS gain error moved by keeping mode conversion
     - −0.000102
     - −0.000112
     - −0.000116
     - 3.52e−05
     - dB
   * - Gain of code 63 moved by the coupling between cells
     - 3.62e−07
     - 3.35e−07
     - 3.49e−07
     - 3.44e−07
     - dB
   * - Noise figure of the chain, code 0, 27 GHz
     - 21.6
     - 24.4
     - 21.9
     - 19.9
     - dB
   * - Noise figure of the attenuator core, code 0
     - 17
     - 19.2
     - 16.9
     - 15.7
     - dB
   * - Noise figure of the amplifier from 100 ohm
     - 4.72
     - 5.67
     - 4.67
     - 4.18
     - dB
   * - Two-tone IIP3 of the attenuator, code 0
     - 23.3
     - 26.5
     - 25.8
     - 19.4
     - dBm
   * - Input P1dB of the attenuator, code 0
     - 15.3
     - 14.3
     - 15.2
     - 15.6
     - dBm
   * - Input P1dB of the attenuator, code 63
     - 16.9
     - 16.3
     - 17.4
     - 17.1
     - dBm
   * - Input P1dB of the attenuator, worst of the 64 states
     - 15.3
     - 14.3
     - 15.2
     - 15.6
     - dBm

.. end of model figures

The noise figure misses the 15 dB stretch row at every corner. The core's
noise figure equals its reference loss, since it is a passive network at the
chip's temperature, and the amplifier's own noise adds 3.5 to 5.6 dB behind
that loss.

6. Typical curves
=================

The curves below are drawn by ``doc/plots.py``. Each names in its footnote the
run that made it and the netlists that were simulated.

The gain of every state at tt is shown in the next figure.

.. figure:: gain_states.png

   Differential gain Sdd21 of the 64 states at tt.

The RMS gain error and phase variation over the states are shown in the next
figure for each corner.

.. figure:: gain_phase_error.png

   RMS gain error and RMS phase variation over the 63 non-zero states.

The return loss of the worst state at each frequency is shown in the next
figure.

.. figure:: return_loss.png

   Differential input and output return loss, worst over the 64 states.

Compression is measured by transient at 27 GHz, with the input power stepped
in plateaus. The gain change of the reference and maximum states is shown in
the next figure.

.. figure:: compression.png

   Gain from the source to the ``da`` input against available input power,
   relative to the lowest plateau, codes 0 and 63.

The gain after the largest control edge, from code 0 to code 63, is shown in
the next figure. The bench raises its tone 1 ns before the window, so the
curve covers the last nanosecond. The right panel gives the gain less the
settled gain of code 63, with the dashed line 20 ns after the edge.

.. figure:: settling.png

   Gain over a four-period window after the code 0 to 63 edge at 27 GHz.

7. Layout and area
==================

The attenuator core ``atten_cells`` is drawn by ``layout/atten_cells.tcl`` in
Magic as an RF layout. It contains the seven cells in line order on a 4 µm
TopMetal1 line, their inner nodes on 3 µm TopMetal1 tracks, and a TopMetal1
vss bus with the p and n shunt arms of every cell meeting at a local vss
node. Every line section is drawn at the inductance that
``spice/atten_core.spice`` asks for, with a footprint sized from the kit's
inductor generator where a coil is needed and the cells spaced so that the
line carries the section elsewhere. On the committed cells the line carries
every section but the input one, which keeps a 91.3 µm footprint for a lumped
coil of 69.2 pH a side beyond its feeds. The core measures 147,170 µm² by the
sign-off's figure (its bounding box, 1525.7 µm by 96.5 µm), with no DRC error
and an LVS match. The line coils, the driver amplifier and the bias and driver
blocks are not drawn, so the area of the whole IP is not given. The extraction
holds 1,464 gate fingers and 3,143 fF of wiring capacitance. The chain is
simulated on a copy of that netlist in which ``fenstep/fingers.py`` merged the
fingers of each device into 64 instances and put back their dropped gate
fringe (1,396 fF), and ``fenstep/terminals.py`` put in the drawn resistance of
every stack terminal (1.32 to 4.77 Ω at the kit's high-end wiring values),
resistor and capacitor pin (0.01 to 5.6 Ω) and track between two pins (under
1 Ω end to end), from ``make layout`` of 5e9358f, each following temperature
with the kit's wiring coefficient. The layout script writes the same table at
the kit's typical and low-end values (terminals at 0.60 and 0.37 of the
high-end ones), and each resistor carries the scale to them, which
``spice/wiring.spice`` picks. The drive rail's replica carries a chain of four
diffusion contacts and five vias, 20 % of its stack, so that where the wiring
comes out low the rail raises the switches by as much (design notes, section
5.17); that chain is a schematic element until ``ronbias`` is drawn. The feed lines from the cell ports along the line are computed
by the layout script and simulated as ``feed`` elements.

.. figure:: atten_cells.png

   The drawn core ``atten_cells``, cut into three rows and read from the top
   left, with the end coils' footprints and a 100 µm bar (``doc/plot_layout.py``).

8. Pending rows
===============

Rows that are not met yet and parts that are not built yet stand in
``signoff/pending``.

.. pending rows: generated by doc/results.py, do not edit by hand

The table below is copied by ``doc/results.py`` from ``signoff/pending``, with
the worst figure of each pending row of ``signoff/fenstep.toml`` in the
`signoff run` of `.ci/run` in a fresh clone of commit b00b724 with an empty
HOME (run folders kept as build/ci-b00b724). A row of another configuration
keeps its figures in its reason.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Item
     - Figure
     - Reason
   * - ``fenstep:spec:rms_gain_error``
     - 1.32 dB (slow_cold)
     - RMS gain error 0.71 dB at tt, 1.21 dB at slow_hot, 1.32 dB at slow_cold and 1.04 dB at fast_cold against 0.5 dB, and 1.17 to 1.29 dB with fast devices at 85 °C, outside the four corners, because the 8 dB cells' weights follow the passive corners through their capacitive shunt arms (r_fixed +0.33 dB and c_mim +0.33 dB for 10 %) and read heavier when cold; with low-end wiring the rail raises every switch by the replica wiring's 20 % share, and the error reaches 1.57 dB at fast_cold and 1.90 dB with fast devices at 85 °C; best 1.32 dB at slow_cold, the CI run of ebfa38d (design notes 2.26 to 2.30, 5.11 to 5.17)
   * - ``fenstep:spec:rms_gain_error_mismatch``
     - 1.5 dB (slow_cold sample 4)
     - the mismatch samples sit on the same nominal error, 0.55 to 1.50 dB over the 32 samples against 0.5 dB, worst slow_cold sample 4 (design notes 5.14, 5.15 and 5.17)
   * - ``fenstep:spec:ref_gain``
     - −6.37 dB (slow_hot)
     - reference gain -6.37 dB at slow_hot and -4.23 dB at slow_cold against -4 dB (-3.09 dB at tt), because the core loses 16.4 to 18.7 dB in the reference state with its drawn wiring at the kit's high-end values (design notes 2.27, 5.11, 5.14, 5.15 and 5.17)
   * - ``fenstep:spec:return_loss_in``
     - 8.06 dB (slow_hot)
     - input return loss 8.1 to 9.1 dB against 10 dB, because the first 8 dB cell acts as one shunt capacitance of about 190 fF a side; the cells sized for the crossings reached 9.6 to 10.8 dB at the cost of the gain rows (design notes 2.22, 5.11, 5.14 and 5.15)
   * - ``fenstep:spec:cascade_ref_gain``
     - −6.38 dB (slow_hot)
     - the model's reference gain follows the chain's, -6.38 dB at slow_hot against -4 dB (design notes 5.15 and 5.17)
   * - ``fenstep:spec:cascade_rms_gain_error``
     - 1.31 dB (slow_cold)
     - the model's RMS gain error follows the chain's, 1.31 dB at slow_cold against 0.5 dB (design notes 5.15 and 5.17)
   * - ``atten_core:spec:core_rms_gain_error``
     - not a row of this configuration
     - the drawn core alone gives 0.67 dB at tt, 1.23 dB at slow_hot, 1.29 dB at slow_cold and 1.06 dB at fast_cold against 0.5 dB, for the reason of the chain's row; its bench also drives the controls through swdrv, ronbias and da_bias, which are not drawn, so the row is signed off only when they are
   * - ``atten_core:spec:core_rms_gain_error/schematic``
     - not a row of this configuration
     - the same row with the undrawn drive blocks as schematics: 1.29 dB at slow_cold against 0.5 dB, for the reason of the chain's row
   * - ``layout_terminals``
     -
     - stack terminal resistance 1.32 to 4.77 ohm at wcs against 1 ohm (make layout of this commit), with the diffusion contacts counted, worst the 1 dB cell's seven-finger shunt stack; tests/test_resistance.py lists it as a miss, and every terminal's, pin's and track's resistance is in the simulated netlist (design notes 6.23, 6.26, 6.30, 6.31 and 6.32)
   * - ``cells_sections``
     -
     - no cell reaches \|Gamma\| 0.1 in its own line section (worst about 0.56, 8 dB and 4 dB cells), because each 8 dB cell acts as about 190 fF a side where a section holds about 117 fF, and the cells sized for the crossings reached 0.34 to 0.48 only; the crossed-corner configuration that would judge the cells at the crossings is not built yet (design notes 2.22 and 2.28)
   * - ``noise_figure``
     -
     - the model's chain noise figure in the reference state at 27 GHz follows the core's reference loss of 16.4 to 18.7 dB and stays over 15 dB at every corner (19.9 to 24.4 dB); out of reach while that loss stands (doc/design_notes.rst section 8.3)
   * - ``targets_cells``
     -
     - cells alone in their line sections: \|Gamma\| up to 0.56, weights 7.61 to 8.44 dB (8 dB cell), 3.92 to 4.20 dB (4 dB), phase steps up to 2.7 deg, against \|Gamma\| 0.1, weights within 0.06 to 0.1 dB and 1.5 deg (design notes 2.29 and 2.30)
   * - ``targets_core``
     -
     - attenuator core loss in the reference state 16.4 to 18.7 dB against 7 dB (cells bench) and 14 dB (atten_core, slow_hot); drawn core alone RMS phase 4.38 deg at fast_cold against 3.5 deg, return loss 7.10 dB against 10 dB
   * - ``targets_chain``
     -
     - smallest code step 0.061 dB at fast_cold against the 0.25 dB target of the min_step_target row (0.20 dB at tt and 0.25 dB at the slow corners)
   * - ``targets_drive``
     -
     - switch driver edges up to 1.5 ns against 500 ps and drive rail back within 1 mV in up to 20.2 ns against 5 ns (drive bench, whose gate load is still the estimate); the chain's settling row is met at every corner (design notes 5.10 and 5.17)
   * - ``targets_amplifier``
     -
     - amplifier collector current 5.27 mA a side at tt against 4.0 to 4.5 mA and its power 12.65 mW against 12.5 mW, from the bias that tracks temperature for the slow_hot gain (design notes sections 3.9 and 3.10)
   * - ``crossed_drive_rail``
     -
     - with bcs resistors at 1.08 V the drive rail runs into the supply: at ss_bcs_hot the on-resistance is 13.8 % high, and at ss_bcs_cold and fast_hot_low the rail sits at 1.071 V with no loop gain left, 1.2 and 1.7 % high (ron and loop of make crossed on adeeb6c; the replica wiring of design notes 5.17 took fast_hot_low there from 1.039 V, 5.9 % high with 34.8 dB of loop gain); a 4.63 um target regulates there within 2 % with 64 deg or more of margin, but the switches it needs cost the chain 3 to 3.5 dB of reference gain and double its RMS error, so the 3.43 um target is kept (design notes 4.11 to 4.16 and 5.11); the crossed-corner configuration in CI is not built yet
   * - ``crossed_gain_phase``
     -
     - the chain misses its RMS gain error limit at all five crossings of the MOS and passive corners (0.60 to 2.14 dB over the kit's three wiring sets) and its RMS phase limit at ss_bcs_hot (7.24 deg with high-end wiring, 5.40 typical, 4.15 low-end) and ff_wcs_cold (5.24 to 5.35 deg), from sparams at each crossed corner at its own temperature and supply on adeeb6c (design notes 5.17); the crossed-corner configuration in CI is not built yet

.. end of pending rows

9. Views for system design
==========================

``make touchstone`` writes the S-parameters of the chain as single-ended
4-port Touchstone files, one for each of the 64 states at each of the four
corners, into ``build/touchstone``. They are simulated with the extracted core,
its drawn wiring at the kit's high-end values, and every other block from its
schematic. Ports 1 to 4 are inp, inn, outp and outn, each referred to 50 Ω, and
the header of each file names its corner, its code, the wiring values and the
run.
