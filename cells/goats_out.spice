* ---------------------------------------------------------------------------
* goats_out  push-pull output devices, series resistor, pad clamps
* ---------------------------------------------------------------------------
.subckt goats_out gp gn out pad vdd vss

* push-pull pair
* The core's replicas (100 um PMOS, 6 um NMOS, each at twice the reference
* current) set the idle current, and with no load both devices carry the
* same current. The NMOS takes the larger ratio because light-load phase
* margin gains more from NMOS width than from PMOS width at the same idle
* current.
xout_p   out gp vdd vdd sg13_hv_pmos w=1700u l=0.5u ng=170  ; 17 x replica, 2.7 mA into 1 kOhm with 0.3 V across
xout_n   out gn vss vss sg13_hv_nmos w=162u l=0.6u ng=18    ; 27 x replica, lifts gn for the cascodes

* series resistor to the pad
xrs      out pad vss rppd w=40u l=2.8u b=0                    ; about 20 Ohm

* off-state clamps
xclamp_n pad vss vss vss sg13_hv_nmos w=20u l=0.6u ng=2
xclamp_p pad vdd vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2
.ends
