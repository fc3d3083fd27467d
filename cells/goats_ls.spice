* ---------------------------------------------------------------------------
* goats_ls  cross-coupled 1.2 V to 3.3 V level shifter
* ---------------------------------------------------------------------------
* Sized at sf, -40 C, VDD = 3.63 V, VDDL = 1.08 V, where the hv pull-up is
* strongest against the weakest pull-down gate drive. There the pull-down
* carries 2.7 times the pull-up current.
.subckt goats_ls in out outb vddl vdd vss

* input inverter, logic supply
xli  inb  in   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp  inb  in   vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1

* latch
xn1  setb in   vss  vss  sg13_hv_nmos w=4u   l=0.6u ng=2   ; 117 uA at VGS = 1.08 V, sf
xn2  set  inb  vss  vss  sg13_hv_nmos w=4u   l=0.6u ng=2
xp1  setb set  vdd  vdd  sg13_hv_pmos w=1u   l=3u   ng=1   ; 43 uA at sf, long to lose the fight
xp2  set  setb vdd  vdd  sg13_hv_pmos w=1u   l=3u   ng=1
xk1  setb set  vss  vss  sg13_hv_nmos w=0.3u l=1u   ng=1   ; keeper, takes over from xp2 near 1.2 V
xk2  set  setb vss  vss  sg13_hv_nmos w=0.3u l=1u   ng=1

* power-up state
* With VDDL still low both pull-downs are off, so the capacitors tip the
* latch to out low as VDD rises. The keepers then hold set at VSS, which
* the leakage of xp2 would otherwise lift to mid-rail, leaving outb and the
* gate it drives half on.
xcu  vdd  setb vdd  vdd  sg13_hv_pmos w=2u   l=2u   ng=1   ; MOS capacitor to VDD
xcd  vss  set  vss  vss  sg13_hv_nmos w=2u   l=2u   ng=1   ; MOS capacitor to VSS

* outputs
xon  out  setb vss  vss  sg13_hv_nmos w=1u   l=0.6u ng=1
xop  out  setb vdd  vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
xbn  outb set  vss  vss  sg13_hv_nmos w=1u   l=0.6u ng=1
xbp  outb set  vdd  vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
.ends
