* ---------------------------------------------------------------------------
* goats_amp_core  rail-to-rail input, folded summing, class-AB control
* ---------------------------------------------------------------------------
* Hogervorst, Tero, Eschauzier and Huijsing, IEEE JSSC, December 1994. Both
* input pairs fold into one cascode summing stage. The right branch holds the
* floating class-AB control between gp and gn, the left branch an equal
* floating source so that both branches sit at the same levels.
* Matched devices are split into the equal units that the layout draws, so
* each unit is its own instance and keeps its own mismatch.
.subckt goats_amp_core inp inn out gp gn ibn ibp en enb vdd vss

* local bias, 10 uA units
xbn       ibn     ibn     vss      vss  sg13_hv_nmos w=8u    l=4u             ; reference diode
xbp       ibp     ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; reference diode, low density

* cascode gates
xcn_src   casc_n  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; 10 uA
xcn_dio   casc_n  casc_n  vss      vss  sg13_hv_nmos w=4u    l=4u             ; folding nodes 0.1 V above saturation
xcp_snk   casc_p  ibn     vss      vss  sg13_hv_nmos w=8u    l=4u             ; 10 uA
xcp_dio   casc_p  casc_p  vdd      vdd  sg13_hv_pmos w=16u   l=3u             ; top sources 0.04 V above saturation at tt

* class-AB reference stacks
xsp_snk   class_p ibn     vss      vss  sg13_hv_nmos w=16u   l=4u   ng=2      ; 20 uA
xsp_ab    class_p class_p rep_p    vdd  sg13_hv_pmos w=10u   l=1u             ; copy of ab_p
xsp_out   rep_p   rep_p   vdd      vdd  sg13_hv_pmos w=50u   l=0.5u ng=5      ; output PMOS / 30
xsn_src_1 class_n ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; 20 uA in two units
xsn_src_2 class_n ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xsn_ab    class_n class_n rep_n    vss  sg13_hv_nmos w=4u    l=1u             ; copy of ab_n
xsn_out   rep_n   rep_n   vss      vss  sg13_hv_nmos w=6u    l=0.6u           ; output NMOS / 30

* NMOS input pair, 60 uA
* The kit draws a 3 nm length mismatch for each device whatever its area, and
* at L = 0.5 um it gave the PMOS pair 2.4 mV of offset sigma. Both pairs are
* therefore held at L of 1 um or more.
xtail_n_1 tail_n  ibn     vss      vss  sg13_hv_nmos w=24u   l=4u   ng=2      ; 60 uA, slew alone at slow
xtail_n_2 tail_n  ibn     vss      vss  sg13_hv_nmos w=24u   l=4u   ng=2
xin_np_1  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2      ; 144 um2 in four units, near weak inversion
xin_np_2  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_np_3  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_np_4  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_nn_1  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2      ; 144 um2 in four units, near weak inversion
xin_nn_2  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_nn_3  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_nn_4  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2

* PMOS input pair, 50 uA
xtail_p_1 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; 50 uA in five units, gm near the low rail
xtail_p_2 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_3 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_4 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_5 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xin_pp_1  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2      ; 128 um2 in four units, near weak inversion
xin_pp_2  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pp_3  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pp_4  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pn_1  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2      ; 128 um2 in four units, near weak inversion
xin_pn_2  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pn_3  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pn_4  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2

* summing stage, top sources and cascodes
* The output gates sit one output-device threshold from the rail, only 0.5 V
* at the fast corner, and a source with its cascode must fit inside it. Every
* PMOS mirror therefore runs at 1.1 uA a square at tt.
xtop1_1   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2      ; 70 uA, 840 um2 in four units
xtop1_2   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2
xtop1_3   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2
xtop1_4   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2
xtop2_1   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2      ; 70 uA, 840 um2 in four units
xtop2_2   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2
xtop2_3   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2
xtop2_4   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=70u   l=3u   ng=2
xcasp1_1  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4      ; weak inversion, low saturation voltage
xcasp1_2  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp1_3  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp1_4  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp2_1  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4      ; weak inversion, low saturation voltage
xcasp2_2  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp2_3  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp2_4  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4

* summing stage, bottom mirror and cascodes
xbot1_1   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2      ; 576 um2 in four units, 95 uA at 10% input
xbot1_2   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot1_3   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot1_4   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot2_1   fold_n2 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2      ; 576 um2 in four units, 95 uA at 10% input
xbot2_2   fold_n2 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot2_3   fold_n2 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot2_4   fold_n2 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xcasn1_1  mirror  casc_n  fold_n1  vss  sg13_hv_nmos w=24u   l=0.6u ng=2      ; weak inversion, low saturation voltage
xcasn1_2  mirror  casc_n  fold_n1  vss  sg13_hv_nmos w=24u   l=0.6u ng=2
xcasn1_3  mirror  casc_n  fold_n1  vss  sg13_hv_nmos w=24u   l=0.6u ng=2
xcasn1_4  mirror  casc_n  fold_n1  vss  sg13_hv_nmos w=24u   l=0.6u ng=2
xcasn2_1  gn      casc_n  fold_n2  vss  sg13_hv_nmos w=24u   l=0.6u ng=2      ; weak inversion, low saturation voltage
xcasn2_2  gn      casc_n  fold_n2  vss  sg13_hv_nmos w=24u   l=0.6u ng=2
xcasn2_3  gn      casc_n  fold_n2  vss  sg13_hv_nmos w=24u   l=0.6u ng=2
xcasn2_4  gn      casc_n  fold_n2  vss  sg13_hv_nmos w=24u   l=0.6u ng=2

* floating sources, left dummy and right class-AB control
* The mirror node sits above gn, so the left NMOS carries little and the left
* PMOS nearly all of the branch current. xfl_p is twice xab_p to hold left_top
* level with gp, which keeps xcasp1 out of triode at the fast corner.
xfl_p     mirror  class_p left_top vdd  sg13_hv_pmos w=20u   l=1u   ng=2
xfl_n     left_top class_n mirror  vss  sg13_hv_nmos w=4u    l=1u
xab_p     gn      class_p gp       vdd  sg13_hv_pmos w=10u   l=1u
xab_n     gp      class_n gn       vss  sg13_hv_nmos w=4u    l=1u

* Miller compensation, zero moved to the left half-plane
* The gn side is the larger, because with 10 pF and no resistive load the
* output pole sits at the idle current and needs the extra phase at fast.
xcm_p     gp      miller_p  cap_cmim w=31.6u l=31.6u                          ; 1.5 pF
xrm_p     miller_p out vss  rppd w=1u l=12u b=0                               ; 3.2 kOhm, zero near 34 MHz
xcm_n     gn      miller_n  cap_cmim w=36.5u l=36.5u                          ; 2.0 pF
xrm_n     miller_n out vss  rppd w=1u l=18u b=0                               ; 4.8 kOhm, zero near 17 MHz

* power-down
xoff_bn   ibn     enb     vss      vss  sg13_hv_nmos w=1u    l=0.6u
xoff_bp   ibp     en      vdd      vdd  sg13_hv_pmos w=1u    l=0.5u
xoff_gp   gp      en      vdd      vdd  sg13_hv_pmos w=4u    l=0.5u           ; output PMOS held off
xoff_gn   gn      enb     vss      vss  sg13_hv_nmos w=4u    l=0.6u           ; output NMOS held off
* The class-AB gates float in power-down, and xab_n then conducts between the
* gp and gn switches above, so both gates are taken to their rails.
xoff_cn   class_n enb     vss      vss  sg13_hv_nmos w=1u    l=0.6u
xoff_cp   class_p en      vdd      vdd  sg13_hv_pmos w=1u    l=0.5u

* row-end dummies, every terminal on the rail
xdummy1_1 vss     vss     vss      vss  sg13_hv_nmos w=18u   l=4u
xdummy1_2 vss     vss     vss      vss  sg13_hv_nmos w=18u   l=4u
xdummy2_1 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=0.6u
xdummy2_2 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=0.6u
xdummy3_1 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=1.5u
xdummy3_2 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=1.5u
xdummy4_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=16u   l=1u
xdummy4_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=16u   l=1u
xdummy5_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=12.5u l=0.5u
xdummy5_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=12.5u l=0.5u
xdummy6_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=35u   l=3u
xdummy6_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=35u   l=3u
.ends
