* ---------------------------------------------------------------------------
* goats_buffer  unity-gain buffer, feedback at the pad
* ---------------------------------------------------------------------------
* The loop bench opens the loop at inn, so the buffer is held as an open-loop
* level and the closed one ties inn to the pad.
.subckt goats_buffer_open inp inn pad ibn ibp en enb vdd vss
xcore inp inn out gp gn ibn ibp en enb vdd vss goats_amp_core
xout  gp gn out pad vdd vss goats_out

* estimated wire loads
* The core's own wiring comes from its extraction. These stand for the routes
* from the drawn core to the output stage and the pad, which are not drawn.
cw_gp   gp   vss 100f
cw_gn   gn   vss 60f
cw_out  out  vss 150f
cw_fb   pad  vss 50f
.ends

.subckt goats_buffer inp pad ibn ibp en enb vdd vss
xopen inp pad pad ibn ibp en enb vdd vss goats_buffer_open
.ends
