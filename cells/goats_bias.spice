* ---------------------------------------------------------------------------
* goats_bias  beta-multiplier reference with start-up
* ---------------------------------------------------------------------------
.subckt goats_bias vdd vss en enb ibn ibp ibn_b ibp_b

* beta multiplier, 8.7 uA a branch at tt
xm1  nbias nbias vss    vss sg13_hv_nmos w=10u l=2u ng=1  ; moderate inversion, VGS 0.78 V at tt
xm2a pbias nbias source vss sg13_hv_nmos w=10u l=2u ng=1  ; K = 4, four separate units
xm2b pbias nbias source vss sg13_hv_nmos w=10u l=2u ng=1
xm2c pbias nbias source vss sg13_hv_nmos w=10u l=2u ng=1
xm2d pbias nbias source vss sg13_hv_nmos w=10u l=2u ng=1
* The reference runs below a round 10 uA. The buffer's idle current scales with
* it, and at the fast corner, 1.45 times typical, the summing stage's PMOS
* cascode otherwise runs out of headroom at a 10% input.
xr   source vss vss rppd w=1u l=43u b=0                   ; 11.1 kOhm, sets 8.7 uA
xm3  pbias pbias vdd    vdd sg13_hv_pmos w=20u l=2u ng=1  ; VSG 0.9 V at tt
xm4  nbias pbias vdd    vdd sg13_hv_pmos w=20u l=2u ng=1

* outputs
xm5  ibn   pbias vdd    vdd sg13_hv_pmos w=20u l=2u ng=1  ; sources 8.7 uA, copy of xm3
xm6  ibp   nbias vss    vss sg13_hv_nmos w=10u l=2u ng=1  ; sinks 8.7 uA, copy of xm1

* outputs, buffer B
xm5b ibn_b pbias vdd    vdd sg13_hv_pmos w=20u l=2u ng=1  ; sources 8.7 uA, copy of xm3
xm6b ibp_b nbias vss    vss sg13_hv_nmos w=10u l=2u ng=1  ; sinks 8.7 uA, copy of xm1

* start-up
xs1  kick  enb   vdd    vdd sg13_hv_pmos w=0.5u l=40u ng=1 ; 1 uA pull-up, always on while enabled
xs2  kick  nbias vss    vss sg13_hv_nmos w=10u l=1u ng=1   ; holds kick near 5 mV once running
xs3  pbias kick  vss    vss sg13_hv_nmos w=1u l=1u ng=1    ; pulls pbias down until the loop runs

* enable
xe1  pbias en    vdd    vdd sg13_hv_pmos w=1u l=0.5u ng=1 ; full rail, minimum rated L
xe2  nbias enb   vss    vss sg13_hv_nmos w=1u l=0.6u ng=1
xe3  kick  enb   vss    vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends
