* ---------------------------------------------------------------------------
* goats_amp_core  rail-to-rail input, folded summing, class-AB control
* ---------------------------------------------------------------------------
* Hogervorst, Tero, Eschauzier and Huijsing, IEEE JSSC, December 1994. Both
* input pairs fold into one cascode summing stage. The right branch holds the
* floating class-AB control between gp and gn, the left branch an equal
* floating source so that both branches sit at the same levels.
.subckt goats_amp_core inp inn out gp gn ibn ibp en enb vdd vss

* local bias, 10 uA units
xbn      ibn    ibn    vss    vss  sg13_hv_nmos w=8u   l=4u              ; reference diode
xbp      ibp    ibp    vdd    vdd  sg13_hv_pmos w=40u  l=3u              ; reference diode, low density

* cascode gates
xcn_src  casc_n ibp    vdd    vdd  sg13_hv_pmos w=40u  l=3u              ; 10 uA
xcn_dio  casc_n casc_n vss    vss  sg13_hv_nmos w=4u   l=4u              ; folding nodes 0.1 V above saturation
xcp_snk  casc_p ibn    vss    vss  sg13_hv_nmos w=8u   l=4u              ; 10 uA
xcp_dio  casc_p casc_p vdd    vdd  sg13_hv_pmos w=16u  l=3u              ; top sources 0.04 V above saturation at tt

* class-AB reference stacks
xsp_snk  class_p ibn     vss     vss  sg13_hv_nmos w=16u l=4u            ; 20 uA
xsp_ab   class_p class_p rep_p   vdd  sg13_hv_pmos w=10u l=1u            ; copy of ab_p
xsp_out  rep_p   rep_p   vdd     vdd  sg13_hv_pmos w=50u l=0.5u ng=5     ; output PMOS / 30
xsn_src  class_n ibp     vdd     vdd  sg13_hv_pmos w=80u l=3u            ; 20 uA
xsn_ab   class_n class_n rep_n   vss  sg13_hv_nmos w=4u  l=1u            ; copy of ab_n
xsn_out  rep_n   rep_n   vss     vss  sg13_hv_nmos w=6u  l=0.6u          ; output NMOS / 30

* NMOS input pair, 60 uA
xtail_n  tail_n  ibn     vss     vss  sg13_hv_nmos w=48u l=4u            ; 60 uA, slew alone at slow
xin_np   fold_p2 inp     tail_n  vss  sg13_hv_nmos w=40u l=1u            ; 40 um2, near weak inversion
xin_nn   fold_p1 inn     tail_n  vss  sg13_hv_nmos w=40u l=1u            ; 40 um2, near weak inversion

* PMOS input pair, 40 uA
xtail_p  tail_p  ibp     vdd     vdd  sg13_hv_pmos w=160u l=3u           ; 40 uA
xin_pp   fold_n2 inp     tail_p  vdd  sg13_hv_pmos w=64u l=0.5u          ; 32 um2, near weak inversion
xin_pn   fold_n1 inn     tail_p  vdd  sg13_hv_pmos w=64u l=0.5u          ; 32 um2, near weak inversion

* summing stage, top sources and cascodes
* The output gates sit one output-device threshold from the rail, only 0.5 V
* at the fast corner, and a source with its cascode must fit inside it. Every
* PMOS mirror therefore runs at 1.1 uA a square at tt.
xtop1    fold_p1 ibp     vdd     vdd  sg13_hv_pmos w=280u l=3u           ; 70 uA, 840 um2
xtop2    fold_p2 ibp     vdd     vdd  sg13_hv_pmos w=280u l=3u           ; 70 uA, 840 um2
xcasp1   left_top casc_p fold_p1 vdd  sg13_hv_pmos w=200u l=0.5u ng=8    ; weak inversion, low saturation voltage
xcasp2   gp       casc_p fold_p2 vdd  sg13_hv_pmos w=200u l=0.5u ng=8    ; weak inversion, low saturation voltage

* summing stage, bottom mirror and cascodes
xbot1    fold_n1 mirror  vss     vss  sg13_hv_nmos w=144u l=3u           ; 432 um2, 90 uA at 10% input
xbot2    fold_n2 mirror  vss     vss  sg13_hv_nmos w=144u l=3u           ; 432 um2, 90 uA at 10% input
xcasn1   mirror  casc_n  fold_n1 vss  sg13_hv_nmos w=96u l=0.6u ng=4     ; weak inversion, low saturation voltage
xcasn2   gn      casc_n  fold_n2 vss  sg13_hv_nmos w=96u l=0.6u ng=4     ; weak inversion, low saturation voltage

* floating sources, left dummy and right class-AB control
xfl_p    mirror  class_p left_top vdd sg13_hv_pmos w=10u l=1u
xfl_n    left_top class_n mirror  vss sg13_hv_nmos w=4u  l=1u
xab_p    gn      class_p gp       vdd sg13_hv_pmos w=10u l=1u
xab_n    gp      class_n gn       vss sg13_hv_nmos w=4u  l=1u

* Miller compensation, zero moved to the left half-plane
xcm_p    gp      miller_p  cap_cmim w=31.6u l=31.6u                      ; 1.5 pF
xrm_p    miller_p out vss  rppd w=1u l=8u b=0                       ; 2.2 kOhm, zero near 50 MHz
xcm_n    gn      miller_n  cap_cmim w=31.6u l=31.6u                      ; 1.5 pF
xrm_n    miller_n out vss  rppd w=1u l=8u b=0                       ; 2.2 kOhm, zero near 50 MHz

* power-down
xoff_bn  ibn     enb     vss     vss  sg13_hv_nmos w=1u l=0.6u
xoff_bp  ibp     en      vdd     vdd  sg13_hv_pmos w=1u l=0.5u
xoff_gp  gp      en      vdd     vdd  sg13_hv_pmos w=4u l=0.5u           ; output PMOS held off
xoff_gn  gn      enb     vss     vss  sg13_hv_nmos w=4u l=0.6u           ; output NMOS held off
* The class-AB gates float in power-down, and xab_n then conducts between the
* gp and gn switches above, so both gates are taken to their rails.
xoff_cn  class_n enb     vss     vss  sg13_hv_nmos w=1u l=0.6u
xoff_cp  class_p en      vdd     vdd  sg13_hv_pmos w=1u l=0.5u
.ends
