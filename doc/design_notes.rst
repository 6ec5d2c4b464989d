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
