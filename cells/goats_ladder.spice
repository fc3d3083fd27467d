* ---------------------------------------------------------------------------
* goats_ladder  rppd reference ladder, 10/50/90% taps
* ---------------------------------------------------------------------------
* The switch resistance adds to the ladder's ends, so each switch is held under
* 50 Ohm at every corner (a tap moves by under 0.05% of VDD).
.subckt goats_ladder vdd vss en enb tap10 tap50 tap90

* enable switches
xtop top    enb vdd vdd sg13_hv_pmos w=160u l=0.5u ng=16   ; 44 Ohm at slow, full rail
xbot bottom en  vss vss sg13_hv_nmos w=60u  l=0.6u ng=6    ; 38 Ohm at fast, full rail

* ten equal units, 10 kOhm each
xr1  bottom tap10 vss rppd w=2u l=77u b=0                  ; wide for matching
xr2  tap10  n2    vss rppd w=2u l=77u b=0
xr3  n2     n3    vss rppd w=2u l=77u b=0
xr4  n3     n4    vss rppd w=2u l=77u b=0
xr5  n4     tap50 vss rppd w=2u l=77u b=0
xr6  tap50  n6    vss rppd w=2u l=77u b=0
xr7  n6     n7    vss rppd w=2u l=77u b=0
xr8  n7     n8    vss rppd w=2u l=77u b=0
xr9  n8     tap90 vss rppd w=2u l=77u b=0
xr10 tap90  top   vss rppd w=2u l=77u b=0
.ends
