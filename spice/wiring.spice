* ---------------------------------------------------------------------------
* wiring.spice  which of the kit's wiring values the drawn wiring takes
* ---------------------------------------------------------------------------
* The kit's Magic extraction file gives each metal and cut a high-end (hrhc),
* a typical and a low-end (lrhc) resistance. Each drawn wiring resistor of the
* core, and the replica wiring of ronbias, holds its high-end value and the
* scale drawn(1, typical/high, low/high). wiring = 1 takes the high-end
* values, 0 the typical and -1 the low-end ones; a row's at key sets it.
.param wiring = 1
.func drawn(high, typical, low) {wiring > 0.5 ? high : wiring < -0.5 ? low : typical}
