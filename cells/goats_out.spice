* ---------------------------------------------------------------------------
* goats_out  push-pull output devices, series resistor, pad clamps
* ---------------------------------------------------------------------------
.subckt goats_out gp gn out pad vdd vss

* push-pull pair
xout_p   out gp vdd vdd sg13_hv_pmos w=1500u l=0.5u ng=150   ; near saturation at 90% into 1 kOhm
xout_n   out gn vss vss sg13_hv_nmos w=180u  l=0.6u ng=18    ; moderate inversion, lifts gn for the cascodes

* series resistor to the pad
xrs      out pad vss rppd w=40u l=2.8u b=0                    ; about 20 Ohm

* off-state clamps
xclamp_n pad vss vss vss sg13_hv_nmos w=20u l=0.6u ng=2
xclamp_p pad vdd vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2
.ends
