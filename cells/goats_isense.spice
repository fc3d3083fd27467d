* ---------------------------------------------------------------------------
* goats_isense  receiver bias sense resistors with lifted return
* ---------------------------------------------------------------------------
* The four units meet ret at one point, and ret is read from that point, so
* the drop in the lift's wiring stays out of every pair read.
.subckt goats_isense t0 t1 t2 t3 ret vss

* sense resistors, the ladder's unit
xr0   t0  ret vss rppd w=2u l=77u b=0                        ; 10 kOhm, tracks the ladder
xr1   t1  ret vss rppd w=2u l=77u b=0
xr2   t2  ret vss rppd w=2u l=77u b=0
xr3   t3  ret vss rppd w=2u l=77u b=0

* return lift
* The diode holds ret at 0.43 V for 20 uA at the fast corner and 0.85 V for
* 400 uA at the slow corner, so both ends of a resistor stay clear of the low
* rail and the receiver's mirror keeps its headroom. With no receiver current
* it is off and ret sits near VSS at high impedance.
xlift ret ret vss vss sg13_hv_nmos w=300u l=1u ng=30         ; W/L 300 centres ret, 0.13 V spare at each end
.ends
