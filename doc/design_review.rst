..
   ---------------------------------------------------------------------------
   design_review.rst  review findings and their covering runs
   ---------------------------------------------------------------------------

==========================
fenstep design review
==========================

1. Findings of the plan review
==============================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. Each finding below is a failing case that
was worked by hand, with its severity, the fix that the plan now carries, and
the test or run that covers it. Section 4 gives the state of each fix in the
first-cut transistor chain.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Five series stacks with no inductance form an RC ladder. Holding 10 dB
       of input return loss at code 0 then costs about 16 dB of reference loss
       at tt, so the reference gain falls to about -7 dB.
     - serious
     - Each cell is the shunt capacitance of an LC section. Lumped Q = 12
       coils of L close to Z0²·C sit between the cells, outside the drawn core.
     - ``sparams`` (rl_in_min_db, ref_gain_db) at every corner, and the
       ``cells`` bench (node capacitance and \|Γ\| in both states).
   * - R2
     - The switch on-resistance moves by 1.5 to 0.75 times typical over the
       corners while the rppd resistors move the other way, so the 8 and
       16 dB bits drift and cost about 0.4 dB RMS.
     - serious
     - ``ronbias`` powers the drivers from vdrv, servoed so that a replica
       switch matches a replica rppd. Switches are sized at slow_hot with vdrv
       50 mV under vdd.
     - ``sparams`` (rms_gain_error_db) at every corner, ``loop``
       (phase_margin_deg), and the ``drive`` bench (ron_error_pct).
   * - R3
     - A bare 50 Ω termination at the amplifier leaves 50 to 110 fF of base
       capacitance uncancelled. Input return loss is 8 to 10 dB and the gain
       5.5 dB at tt, and the input mismatch turns the core's output match into
       gain error.
     - serious
     - A shunt Q = 12 coil from each base to vb resonates the base
       capacitance and carries the bias.
     - ``sparams`` (ref_gain_db) at every corner, and the ``amp`` bench
       (da_gain_db, da_rl_in_db).
   * - R4
     - A 100 µA reference cannot set 4.4 mA a side by area ratio, because the
       npn13G2 card is valid to Nx = 10 and base current pulls the mirror
       16 % low at slow_hot.
     - serious
     - iref is 0.5 mA into a one-unit reference at the pair's current
       density, so the mirror ratio stays under 10.
     - ``power`` (power_mw), ``sparams`` (ref_gain_db) at slow_hot, and the
       ``amp`` bench (da_ic_p_ma, da_ic_n_ma).
   * - R5
     - A shunt-only arm's loss follows 1/R, so the 1 dB cell reads 0.90 dB at
       slow_hot and 1.11 dB at fast_cold, and its weight moves with the
       neighbour's state.
     - moderate
     - The 0.5 and 1 dB cells keep a balanced series and shunt element, sit
       beside the T cells, and every cell is held to \|Γ\| ≤ 0.1.
     - ``sparams`` (rms_gain_error_db) at slow_hot and fast_cold, and the
       ``cells`` bench (each weight at every corner).
   * - R6
     - On the edge 63 to 0 all five series stacks turn on and nothing
       cancels, so a gate 13 mV short at 20 ns gives 0.16 dB of error.
     - serious
     - ``settle`` adds the edges 0 to 63 and 63 to 0, with static runs of
       each end code. Every gate, body and inner-node time constant lies
       between 66 ps and 1 ns (0.2 ns in the first cut, raised for loss by
       R21).
     - ``settle`` (settle_error_db) at every corner.
   * - R7
     - A compress sweep cut at +9 dBm printed its top power as a bound, and an
       S-parameter run that stopped at 27 GHz dropped the worst frequency.
     - serious
     - Every post script checks that the planned grid is whole and exits
       non-zero otherwise. A P1dB outside the plateaus run is a failure of
       the bench, never a bound.
     - ``tests/test_measure.py`` (truncated sweep, cut and missing records)
       and ``tests/test_compress.py`` (truncated sweep, cut record).
   * - R8
     - Swapping inp with inn flips Sdd21 in every state, and swapping input
       with output gives S12 on a reciprocal core, so neither RMS figure moves.
     - moderate
     - The post script requires \|Sdd21\| 20 dB above \|Sdd12\| in state 0,
       S(outp, inp) above S(outp, inn), and Sdd21 within 90° of S(outp, inp).
       The pad case has a known asymmetry.
     - ``tests/test_measure.py`` (swapped input and output, swapped inp and
       inn, both must fail).
   * - R9
     - Plateaus long enough for 2 ns bias time constants made ``compress``
       about 43 CPU minutes a corner.
     - moderate
     - Each code runs as one transient of stepped plateaus. The first cut
       held every bias time constant to 0.2 ns for this bench. R21 withdrew
       that cap, and the bench now runs four plateaus of five time constants
       around the P1dB.
     - The CPU time of each bench, recorded from the CI run in the README.
   * - R10
     - With the attenuator's loss at 358 K and a resistive input termination,
       the chain's noise figure came to 15.7 dB at slow_hot against 15 dB.
     - moderate
     - R1 lowers the loss and R3 replaces the resistive termination. The row
       is a stretch row and stays printed.
     - ``model`` (nf_db) at every corner, once the model is built.

2. Cases from the second review
===============================

A second reading of the plan gave two more cases. Each is kept below with its
present state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In code 63 the off series stacks begin to conduct and the on shunt
       stacks rise in resistance as power grows, so the gain expands. A P1dB
       that looks only for a 1 dB fall finds no crossing and prints the top of
       the sweep as a bound, although the state is already 1 dB wrong.
     - serious
     - P1dB is the lowest power at which the gain has moved 1 dB in either
       direction from its small-signal value, which is taken as the
       zero-power intercept of the lowest plateaus. A crossing that lies
       outside the plateaus run fails the bench.
     - ``tests/test_compress.py`` (expansion, expansion before compression,
       and a cubic record of known P1dB in each direction), and ``compress``
       at every corner.
   * - S2
     - Listing only the five leaf cells for DRC, LVS and extraction leaves the
       assembled core unchecked. A swap of two control wires or a spacing
       fault between neighbouring cells would pass, and the wires from cells
       to coils would be missing from the extracted figures.
     - serious
     - The drawn core is a subcircuit with every coil terminal as a port. It
       gets DRC, LVS and extraction whole, and its extraction, with the coils
       outside, is used in the chain benches.
     - ``signoff/atten_core.toml`` (DRC, LVS and extraction of
       ``atten_cells`` whole, and the ``core`` row), and every chain bench of
       ``signoff/fenstep.toml`` on the extracted core.

3. Findings of the corners and layout review
=============================================

After the first transistor cut, the changed parts of the plan (the split of
the gain budget, the amplifier levers and the drawn core) were reviewed once
more against the landed netlists, their figures and the sign-off manual, by
reading and hand arithmetic. The findings are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Magic extracts every gate finger as its own device. The five leaves
       hold 68 schematic devices with ng from 7 to 31, so the extracted chain
       would hold about 1,500 PSP instances against 120, and one ``settle``
       run would pass an hour.
     - serious
     - The chain is signed off on the project's own extracted netlist, in
       which a short script merges the parallel fingers of each device into
       one instance with summed width, areas and perimeters and keeps every
       capacitor. The sign-off requires it to match the schematic and to hold
       at least half of Magic's capacitance.
     - The run time of every bench printed by CI, and ``make
       compare-extraction``, which runs one chain figure on both netlists.
   * - R12
     - Once the extracted ``atten_cells`` replaces the five leaves, a bench
       that instantiates ``att_pi8`` and the other leaves has no cells to
       simulate, and every run is void.
     - serious
     - Every coil terminal is a port of ``atten_cells``, so each cell is
       characterized in place, driven between its own ports with the others
       terminated.
     - The ``cells`` bench at every corner on the extracted core.
   * - R13
     - Cross-coupled capacitors near the full Cμ add to Cμ in the common mode,
       and raising the damping resistors removes the only common-mode loss, so
       the common mode of the amplifier goes unstable first at fast_cold.
     - serious
     - The common mode gets a loss of its own that the differential mode
       does not see, and its mu at fast_cold is shown before the damping is
       raised.
     - ``stability`` (mu_min, both modes) at every corner, with the design
       target 1.2 as a stretch row.
   * - R14
     - A wider Pi bypass saves loss in the reference state only and adds
       about 28 fF there, which costs 3 to 5° of phase a cell uncompensated,
       or steepens the rise of the large bits over the band when compensated.
     - serious
     - The Pi cell is swept in its line section at three bypass widths, each
       re-centred, and the split between core loss and amplifier gain is set
       from the sweep.
     - The ``cells`` bench (loss, weight band, phase step, \|Γ\|) at every
       corner, and ``sparams`` (rms_phase_deg, ref_gain_db).
   * - R15
     - A switch stack placed mirrored passes DRC, LVS and extraction, so the
       common orientation of the stacks is never checked.
     - moderate
     - Every stack is an instance of its ``swstack`` cell, and a project test
       reads the built GDS and fails unless every instance has the same
       rotation and mirror.
     - ``tests/test_layout.py`` in CI, and the planted layout fault.

4. State of the fixes
=====================

The chain with the drawn and extracted core was simulated by ``signoff sim``
runs of each bench at every corner on the leaves and layout of commit 3339d25 (eight mismatch samples
for ``sparams``), and the core alone by the ``core`` bench. The next table
gives what each fix shows there. The README holds the figures of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Ref
     - State
   * - R1
     - The line holds at least 12.3 dB of input and 13.1 dB of output return
       loss in every state at every corner. The core loses 15.3 dB in the
       reference state at tt and 16.1 dB at slow_hot (design target 14 dB),
       and the chain's reference gain is -3.79 dB at slow_hot, which meets the
       -4 dB limit but not the -3.5 dB design target.
   * - R2
     - The regulated rail holds the switch on-resistance within -0.7 to
       +1.4 % at the four corners. The nominal RMS gain error is 0.23 to
       0.33 dB, and the eight mismatch samples of every corner stay between
       0.18 and 0.45 dB. At crossings with bcs resistors and 1.08 V the rail
       runs into the supply (design notes, section 7), which stands on the
       pending list.
   * - R3
     - The amplifier gives 12.6 dB at slow_hot and 14.5 dB at tt, with at
       least 16.1 dB of input return loss.
   * - R4
     - The pair runs 5.3 mA a side at tt from a one-unit reference at 0.5 mA,
       an area ratio of 10 and a current ratio of 10.5 (11.4 at slow_hot).
   * - R5
     - The 0.5 and 1 dB cells ended as switched shunt arms with a short rsil
       strap in the line, because their series arm cost more loss than its
       balance was worth once the cells were centred on the chain (design
       notes, sections 2.10 and 2.15). The chain's nominal gain error stays at
       or under 0.33 dB at every corner.
   * - R6
     - The gain is within 0.03 dB of its settled value 20 ns after each of
       the four edges at every corner (CI run of the README).
   * - R7, R8
     - The measurement tests fail on every cut, missing, garbled and swapped
       case. The core bench keeps the inp and inn check and drops the
       forward-to-reverse check, which a reciprocal network cannot pass.
   * - R9
     - Each code of ``compress`` is one stepped transient of three short
       plateaus for the small-signal gain and four of five gate time
       constants each around the model's P1dB (design notes, section 1.7).
       The CI run's longest runs are given in the README.
   * - R10
     - The model's chain noise figure in the reference state is 19.7 dB at
       tt and 21.7 dB at slow_hot, over the 15 dB stretch row. The core's own
       noise figure equals its reference loss (15.3 dB at tt, 16.1 dB at
       slow_hot), so the row is out of reach while that loss stands (design
       notes, section 8.3). The row stays printed as unmet.
   * - R11
     - The merged netlist has 64 devices against Magic's 1,464 fingers and
       passes the sign-off's extraction check. ``make compare-extraction`` on
       the first drawn core gave 0.63 dB less reference loss and 0.28 dB less
       RMS gain error on the merged netlist, because the transistor model
       counts the gate-edge junction once for every instance (design notes,
       section 5.5).
   * - R12
     - The ``cells`` bench drives each cell between its own ports of the
       extracted ``atten_cells`` and runs at every corner. The ``model``
       bench takes each cell's 4-port the same way, from one run of the
       extracted core with every coil terminal behind its own 50 Ω source,
       and agrees with the transistor chain within 0.0012 dB in reference
       gain and RMS gain error at every corner of the CI run of 60705d7.
   * - R13
     - The common-mode mu was shown at fast_cold before the damping was
       raised. Mu is at least 1.30 in both modes at every corner and at the
       crossed corners.
   * - R14
     - The Pi cell was swept at bypass widths of 51, 65 and 80 µm. The wider
       bypasses saved at most 0.08 dB a cell and could not hold \|Γ\| under
       0.1, so the bypass stays at 51 µm (design notes, section 2.9).
   * - R15
     - ``tests/test_layout.py`` checks every stack instance of the built GDS,
       and the planted layout fault (the n halves placed mirrored) fails it.
   * - S1
     - Fixed in the measurement code, with its tests.
   * - S2
     - The core is drawn as one cell with every coil terminal as a port, and
       DRC, LVS and extraction run on it whole.

5. Findings of the review of the signed-off chain
==================================================

After the whole specification was signed off with the core drawn, the landed
netlists, layout script, extraction, benches and CI records were read once
more, and the revised plan was reviewed by reading and hand arithmetic. The
findings are listed in the next table. Section 6 gives the state of each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The kit's model gives each instance one finger's outer gate fringe
       (cfrw divided by ng), so the merged netlist dropped about 15 fF from a
       31-finger device. The core at tt lost 15.27 dB merged against
       15.92 dB on Magic's netlist, and code 63 was 0.10 dB off against
       0.70 dB.
     - serious
     - The merge adds the dropped fringe of each device back as explicit
       gate-to-drain and gate-to-source capacitors, and sets pre_layout=1,
       because Magic extracts no gate-to-contact capacitance.
     - ``make compare-extraction`` (merged against Magic's netlist with
       every finger apart, within 0.05 dB of reference loss, 0.02 dB of RMS
       gain error and 0.2° of RMS phase), and ``tests/test_fingers.py``,
       which checks the merge against the kit's model on ten fingers.
   * - R17
     - Line tracks of 0.4 µm Metal4, one Via2 and one Via3 cut at every stack
       terminal and 0.26 µm Metal2 source bands put about 40 Ω in series with
       each 8 dB bypass, none of it in a capacitance-only extraction.
     - serious
     - The line runs on TopMetal1 at least 2 µm wide with each port at its
       series element, and every stack terminal reaches it through arrays of
       cuts. The layout script sums every segment and cut at wcs and prints
       the table.
     - The resistance test in CI (0.3 Ω a cell side, 1 Ω a stack terminal),
       and the reference loss of ``cells`` and ``sparams`` at every corner.
   * - R18
     - The p and n halves' vss tracks joined only at the core's left margin,
       so the differential return of the right-hand shunt arms ran about
       240 µm, about 35 Ω and 0.25 nH.
     - serious
     - The p and n shunt arms of every cell meet at a local vss node between
       the halves, and a vss bus on thick metal runs the length of the core
       with vss ports at both ends.
     - The vss rows of the layout script's resistance table, and the layout
       plot.
   * - R19
     - The cells sat 4 µm apart, so no line coil fits between its ports, and
       the feed lines of a real coil were in no netlist.
     - serious
     - A footprint for each coil pair, sized from the kit's inductor
       generator, centred on the gap between its cells above and below the
       line, and the feed lines as estimated wires in
       ``spice/atten_core.spice``. A section whose coil is smaller than the
       feeds that a footprint forces has none, and the line carries it.
     - ``sparams`` and ``core`` with the feed lines at every corner, and
       ``tests/test_feeds.py`` (netlist against the drawn feeds).
   * - R20
     - Alone in their own sections the cells showed \|Γ\| up to 0.38 and the
       2, 1 and 0.5 dB cells weights of 2.70, 1.55 and 0.90 dB at fast_cold.
       The chain met its limits only where those reflections cancelled, and
       reached 1.40 dB and 10.4° at ss devices with bcs passives.
     - serious
     - Every cell holds \|Γ\| ≤ 0.1 in its own section in both states, and
       the crossings are judged in CI.
     - The ``cells`` bench at every corner, ``sparams`` (min_step_db) and the
       crossed configuration.
   * - R21
     - The gate-bias resistors of each on stack load the line with about
       1 kΩ a side, about 0.2 dB a series stack, held to a 0.2 ns time
       constant for the run time of a bench.
     - serious
     - The resistors are sized for loss with every gate time constant under
       1 ns, and ``compress`` runs a few plateaus of five time constants
       around the P1dB that the model predicts.
     - ``cells`` (loss of each cell), ``compress`` at every corner and its
       run time.
   * - R22
     - 100 mV of rail headroom at ss with bcs resistors needs about 35 % more
       switch width and about 0.45 dB more loss in each 8 dB cell.
     - serious
     - The chain's limits are required at every crossing, and the loss of
       each way of meeting them is counted against the reference gain.
     - The crossed configuration (``sparams``, ``loop``), and ``sparams`` at
       slow_hot.
   * - R23
     - The clean-clone CI run took 2,052 s with ``settle`` at 1,002 s, and a
       crossed configuration that includes the chain's would rerun every
       bench at five more corners.
     - serious
     - ``settle`` is cut, ``compress`` runs a few plateaus, and the crossed
       configuration includes nothing.
     - The run time of each bench that CI prints, against its budget.
   * - R24
     - The amplifier's common mode holds mu above 1 only through an 8 Ω tail,
       shown with ideal supply and ground, and its temperature-tracking
       mirror sits at Vce 0.33 V at slow_hot.
     - moderate
     - ``stability`` feeds vdd and vss through leads of at least 0.3 nH and
       0.5 Ω, the amplifier carries about 20 pF of its own decoupling, and
       every npn13G2 keeps Vce ≥ 0.4 V.
     - ``stability`` at every corner, and the ``amp`` bench printing the
       least Vce.
   * - R25
     - A body floated in an isolated p-well follows the line by only 7 to
       10 %, so the junctions still see about 1 V of forward bias at
       +14 dBm and at most 1 fF a terminal is saved.
     - moderate
     - None. Bodies stay tied to vss and the option is withdrawn.
     - ``compress`` at every corner measures the P1dB with the junctions as
       they are.

6. State of the later fixes
===========================

The next table gives what each fix of section 5 shows on the honest core,
that is the RF layout of ``layout/atten_cells.tcl`` extracted by Magic, merged
with its gate fringe put back, with the drawn terminal resistance and the
feed lines, and the cells re-centred on it. The chain's figures at every
corner are those of the CI run named in the README, and every row that misses
stands on ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Ref
     - State
   * - R16
     - ``make compare-extraction`` on the first drawn core gave 16.491 dB
       of reference loss, 0.952 dB of RMS gain error and 2.953° of RMS phase
       merged, against 16.489 dB, 0.951 dB and 2.946° with every finger apart
       at the same ``pre_layout`` (design notes, section 5.7). The fringe
       and ``pre_layout=1`` together cost 1.22 dB of reference loss at tt.
       On the final drawing of 602c9b6 the same target gave 16.837 dB,
       1.266 dB and 9.383° merged against 16.836 dB, 1.267 dB and 9.391°
       apart. ``tests/test_fingers.py`` checks the merge against the kit's
       model.
   * - R17
     - The line runs on 4 µm TopMetal1, and every through path is 0.08 to
       0.27 Ω a cell side at wcs. No stack terminal reaches 1 Ω (1.32 to
       4.77 Ω with the diffusion contacts counted), so the terminal test is a
       listed miss and the budget stands on ``signoff/pending``. Every stack
       terminal, resistor and capacitor pin and track is put in the merged
       netlist with the kit's wiring coefficient (design notes, sections
       5.13 to 5.15), so the signed-off figures include them.
   * - R18
     - The p and n shunt arms of every cell meet at the n half's vss track,
       and a TopMetal1 vss bus with a port at each end runs the length of
       the core. The vss path of each shunt arm is 2.7 to 8.3 Ω at wcs and
       is in the merged netlist with its terminal.
   * - R19
     - Footprints sized from the kit's inductor2 generator are left for the
       end coils. Between two cells a footprint forces more feed inductance
       (178 to 238 pH a side) than the re-centred sections need, so those
       cells sit 8 µm apart and the line carries the section. Every feed is
       a ``feed`` element of ``spice/atten_core.spice``, held to the drawing
       by ``tests/test_feeds.py``.
   * - R20
     - No cell reaches \|Γ\| ≤ 0.1 in its own section: each 8 dB cell acts as
       one shunt capacitance of about 190 fF a side, where a three-element
       section holds at most about 117 fF for 0.1 up to 30 GHz (design notes,
       section 2.22). The weights of the 8 dB cells follow the rppd corner by
       about ±0.35 dB (section 2.23). Both stand on ``signoff/pending``, and
       the crossed configuration follows in the next stage of work.
   * - R21
     - The stack resistors are 184 and 525 kΩ·µm, and the slowest time
       constant is 0.80 ns (on gate, slow_hot, ``taus`` bench). They gave
       back about 0.26 dB of core loss at tt, less than estimated, because
       the longer resistors add capacitance (design notes, section 2.16).
       ``compress`` runs five plateaus of five time constants, 1.5 dB apart.
   * - R22
     - Not addressed in this stage. The chain at the crossings is judged
       with the crossed configuration in the next stage.
   * - R23
     - ``settle`` holds its tone off until 1 ns before the window, which cut
       it from 775 s to 299 s at tt (design notes, section 1.6). The run
       time of every bench in the CI run is given in the README.
   * - R24
     - Not addressed in this stage.
   * - R25
     - Bodies stay tied to vss. ``compress`` measures the P1dB with the
       junctions as they are.

7. Findings of the review of the honest core
============================================

The honest core (RF layout, fringe put back, drawn terminal resistance and
feed lines in the netlist) missed four binding rows. Its netlists, the
``sparams`` records read bit by bit and a hand model of the 8 dB cell were
reviewed, and the findings are listed in the next table. Section 8 gives the
state of each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - fast_cold against slow_cold. The 8 dB cell's shunt arms carry 59 fF
       across each 111 Ω resistor and are mostly capacitive in the band, so
       its weight moves +0.36 dB for its resistors 10 % longer. The 16 dB
       bit reads 0.63 to 0.91 dB light at fast_cold and up to 0.75 dB heavy
       at slow_cold (RMS gain error 1.03 dB, a -0.07 dB step from code 39
       to 40, a 1.14 dB transient bit error).
     - serious
     - Weights that are ratios of resistances in the band. The phase lead is
       taken back in the series arm (a line drawn in the cell near
       L = Rs²·C) or by another topology that holds the bit-error budget at
       every locked and crossed corner, chosen by running both.
     - ``sections`` (weight and phase step against the four corner
       variables of R29), ``cells`` and ``sparams`` at every corner, the
       crossed configuration.
   * - R27
     - Every corner and state: 7.4 dB of input return loss. The first 8 dB
       cell's two nodes carry about 94 fF each and sit 32 Ω apart through
       the on bypass, where a matched section holds about 117 fF.
     - serious
     - Capacitance budgeted a section (R30), node wiring drawn for
       capacitance, the cell order free to change.
     - ``cells`` (node capacitance, \|Γ\| in both states) and ``sparams``
       (rl_in_min_db) at every corner.
   * - R28
     - All six inner coils are 1 pH stand-ins, because a footprint forces
       more feed than a section needs. The mismatched sections cost about
       2.2 dB of reference loss.
     - serious
     - Cells spaced so that the line alone carries a section's wanted
       inductance, and a coil with its forced feeds where a section needs
       at least that.
     - A project test holding each section's drawn inductance within 10 %
       of the centring's value, ``sparams`` (ref_gain_db).
   * - R29
     - A locked corner moves the resistors with the on-resistance that the
       rail holds to them, and the MOS corner moves the capacitance. A rule
       on resistors alone measures neither. Even a resistive Pi with 58 fF a
       node moves -0.065 dB for every resistance 10 % higher.
     - serious
     - The rule is each cell's bit-error budget at every locked and crossed
       corner. ``sections`` prints the weight and phase step against every
       resistor with the rail tracking, every resistor at fixed vdrv, the MOS
       capacitance and the cap_cmim capacitance.
     - ``sections`` at the locked corners, ``sparams`` at the crossings.
   * - R30
     - A line-only section of about 400 pH between two 117 fF cells adds
       about 43 fF of its own and holds about 160 fF (\|Γ\| near 0.2 at
       30 GHz). A footprint forces 157 to 238 pH of feed, more than a
       series-arm inductance needs.
     - serious
     - The section's shunt capacitance (cell, feeds and the line's own)
       is held to 117 fF a side. The series-arm inductance is a short line
       drawn in the cell, its L, R and C computed by the layout script.
     - ``cells`` (node capacitance) and the layout script's tables, read
       by the section test of R28.
   * - R31
     - fast_cold, the 0 to 63 edge: 0.112 dB 20 ns after the edge and
       0.002 dB at 40 ns, a time constant of about 5 ns. The rail is back
       within 1 mV by 19.9 ns, worth about 0.006 dB.
     - serious
     - The 5 ns rail target is withdrawn. ``settle`` at fast_cold is probed
       for the slow node, which is fixed.
     - ``settle`` at every corner, the probed nodes and their time
       constants in the design notes.
   * - R32
     - ss devices with bcs resistors at 85 °C and 1.08 V, where the rail
       saturates 13.4 % high. At a shunt-switch share of 0.47 the 8 dB cell
       moves about -0.36 dB.
     - serious
     - The shunt switch carries at most about a fifth of its arm.
     - ``sections`` (weight at fixed vdrv), ``sparams`` at the crossings.
   * - R33
     - ss devices with bcs resistors: the rail sits at 1.072 V on 1.08 V and
       the loop never crosses unity. About 100 mV of headroom needs about
       35 % more switch width.
     - serious
     - Switch widths set for regulation at every crossing first, the cells'
       budgets at those widths.
     - ``ron`` and ``loop`` at the crossed corners, ``sparams``
       (ref_gain_db) at slow_hot.
   * - R34
     - The output port's p and n feeds differ (117.9 and 80.7 pH), because
       one end coil sits above the p half and the other below the n half.
     - moderate
     - End coils placed where both halves reach them alike.
     - The feed test holding each port's p and n feeds within 5 %.
   * - R35
     - 32 samples with sigma 0.06 to 0.07 dB put the worst sample about
       2.2 sigma above nominal, so 0.45 dB in every sample needs about
       0.30 dB nominal at slow_cold and tt.
     - moderate
     - The nominal target is 0.30 dB at slow_cold and tt.
     - ``make mismatch``.
   * - R36
     - A replica signal well over 36 mV adds a triode error of about
       Vds/(2·Vov), which moves with the overdrive (3.5 to 4.4 % at 40 mV).
     - moderate
     - Counted in the ±2 % budget, or cancelled by the replica's design.
     - ``ron`` at every locked and crossed corner.
   * - R37
     - The layout script is 1,400 lines and computes its resistance and
       feed tables from what it means to draw, not from the drawing.
     - moderate
     - The tables read back from the GDS by a short Python script with the
       klayout module, with the drive blocks' layout.
     - The resistance and feed tests on the GDS-derived tables.
   * - R38
     - slow_hot: 6.0° RMS phase once terminals follow the kit's wiring
       coefficient. Resistor and capacitor pins and inner tracks were
       unsimulated.
     - serious
     - All drawn wiring simulated, with the coefficient.
     - ``sparams`` at 85 °C.
   * - R39
     - 5.4° RMS phase at tt, 6.1° at 0 °C, with the kit's typical wiring:
       the rail held the switches, not their wiring.
     - serious
     - Replica wiring, 20 % of the replica stack, in ``ronbias``.
     - ``sparams`` with typical and low-end wiring.

8. State of the fixes of the honest-core review
===============================================

The state of each fix of section 7 is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Ref
     - State
   * - R26
     - Both corrections were run at the nine corners in the half-cell
       fixture of the ``candidates`` bench (design notes, section 2.26). The
       series-arm candidates lost 2.0 to 2.4 dB more on the 8 dB cell and
       4.6 to 4.7 dB more on the 4 dB cell and rippled more over the band,
       so the shunt-capacitor correction is kept. Cells sized from their
       equations for the crossing widths were drawn and centred one step,
       and doubled the chain's RMS gain error and phase (section 5.11), so
       the committed cells stay. Their 8 dB weight still follows the
       passive corners (r_fixed +0.32 dB and c_mim +0.31 dB for 10 %,
       ``sections`` at tt), and the RMS gain error row stays on
       ``signoff/pending``.
   * - R27
     - Not closed. The cells sized for the crossings raised the input return
       loss to 9.6 to 10.8 dB at the cost of the gain rows and were not
       kept, and the committed cells give 7.2 dB (design notes, section
       5.11).
   * - R28
     - Every section is drawn at its wanted inductance, with a coil beyond
       its feeds or with the cells spaced so that the line carries it, and no
       stand-in coil is left. ``tests/test_sections_drawn.py`` holds each
       section within 10 % and each port's p and n feeds within 5 %.
   * - R29
     - ``sections`` prints the weight and phase step of every cell against
       r_track, r_fixed, c_mos and c_mim (design notes, sections 2.25 and
       2.28).
   * - R30
     - The section budget is in the design of each cell (design notes,
       section 2.27). The series-arm line was drawn on a trial and removed
       with the series-arm correction (section 6.28).
   * - R31
     - The slow node is the drive rail's overshoot after the all-bits edge,
       not a bias node (design notes, section 5.10). A larger bleed with a
       faster amplifier tail in ``ronbias`` brings it back by 20 ns.
   * - R32
     - Every shunt switch takes a fifth of its arm or less.
   * - R33
     - A target of Ron·W = 4.63 µm times the rppd sheet regulates at
       ss_bcs_hot, ss_bcs_cold and fast_hot_low within ±2 % with 64° or
       more of phase margin (design notes, section 4.15), but the switches
       35 % wider that it needs cost the chain 3 to 3.5 dB of reference
       gain and double its RMS error on the cells tried (section 5.11). The
       3.43 µm target is kept, and the rail still runs into the supply at
       ss_bcs_hot, which stands on ``signoff/pending``.
   * - R34
     - The end coils sit beyond the core's ends, and every port's p and n
       feeds are equal (design notes, section 6.27).
   * - R35
     - ``make mismatch`` on the kept design (commit 0bd27d2) gave 0.621 to
       0.894 dB at slow_cold (sigma 0.070 dB, every sample over 0.45 dB) and
       0.314 to 0.523 dB at tt (sigma 0.058 dB, 12 samples over 0.45 dB and
       4 over 0.5 dB), recorded in the README. The nominal 0.75 dB at
       slow_cold keeps the target out of reach.
   * - R36
     - A replica whose gates are lifted by about 0.6 times its drain voltage
       cancels the triode error at the 4.63 µm target (design notes, section
       4.12). At the kept 3.43 µm target it lacks headroom (section 4.16),
       so the replica of section 4.10 stays, with its 36 mV signal.
   * - R37
     - Not addressed in this stage. The script was shortened by the series
       line's removal only.
