* ---------------------------------------------------------------------------
* goats_tg  hv transmission gate, one mux channel
* ---------------------------------------------------------------------------
* Sized from a leakage sweep at ff, 125 C, 3.63 V. The worst case is a tap
* or ret read on bus A with its own bus-B gate off, which collects the off
* current of nine gates, so one off gate may leak about 0.22 nA at most. The
* PMOS is long because at L = 0.5 um its channel current alone would use the
* whole allowance. Above about 60% of VDD only the PMOS conducts, and the
* slow-corner resistance there rises to 26 kOhm.
.subckt goats_tg a b on onb vdd vss
xn a on  b vss sg13_hv_nmos w=4u l=0.6u ng=2    ; 1.3 kOhm at mid-supply, slow
xp a onb b vdd sg13_hv_pmos w=1u l=1u   ng=1    ; long, leakage before resistance
.ends
