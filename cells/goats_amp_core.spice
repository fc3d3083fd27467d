* ---------------------------------------------------------------------------
* goats_amp_core  constant-gm rail-to-rail input, folded summing, class-AB
* ---------------------------------------------------------------------------
* Hogervorst, Tero, Eschauzier and Huijsing, IEEE JSSC, December 1994. One
* tail feeds the PMOS pair, and a current switch hands it to the NMOS pair as
* the input rises, so the two pairs share one tail at every input level.
* Both pairs fold into one cascode summing stage. The right branch holds the
* floating class-AB control between gp and gn, the left branch a floating
* source that holds left_top near gp.
* Matched devices are split into the equal units that the layout draws, so
* each unit is its own instance and keeps its own mismatch. Currents are those
* of the 8.7 uA reference, which the mirrors deliver as about 9.3 uA at tt.
.subckt goats_amp_core inp inn out gp gn ibn ibp en enb vdd vss

* local bias
xbn       ibn     ibn     vss      vss  sg13_hv_nmos w=8u    l=4u             ; reference diode
xbp       ibp     ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; reference diode, low density

* cascode gates
xcn_src   casc_n  ibp     vdd      vdd  sg13_hv_pmos w=20u   l=3u             ; half the reference, to save current
xcn_dio   casc_n  casc_n  vss      vss  sg13_hv_nmos w=2u    l=4u             ; folding nodes 0.1 V above saturation
xcp_snk   casc_p  ibn     vss      vss  sg13_hv_nmos w=4u    l=4u             ; half the reference
xcp_dio   casc_p  casc_p  vdd      vdd  sg13_hv_pmos w=8u    l=3u             ; top sources 0.05 V above saturation at tt

* class-AB reference stacks
xsp_snk   class_p ibn     vss      vss  sg13_hv_nmos w=16u   l=4u   ng=2      ; twice the reference
xsp_ab    class_p class_p rep_p    vdd  sg13_hv_pmos w=10u   l=1u             ; copy of ab_p
xsp_out   rep_p   rep_p   vdd      vdd  sg13_hv_pmos w=100u  l=0.5u ng=10     ; output PMOS / 17
xsn_src_1 class_n ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; twice the reference in two units
xsn_src_2 class_n ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xsn_ab    class_n class_n rep_n    vss  sg13_hv_nmos w=4u    l=1u             ; copy of ab_n
xsn_out   rep_n   rep_n   vss      vss  sg13_hv_nmos w=6u    l=0.6u           ; output NMOS / 27

* hand-over level
* The stack is referred to VSS, so the hand-over follows the NMOS threshold
* and stays inside the window where both tails keep their saturation
* voltage, 1.31 V at slow to 1.48 V at fast.
xvsw_src  vsw     ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; the reference
xvsw_dio  vsw     vsw     vsw_low  vss  sg13_hv_nmos w=42u   l=1.5u ng=4      ; near the NMOS pair's density at the hand-over
xvsw_r    vsw_low vss     vss      rppd w=1u l=230u b=0                       ; 59 kOhm, NMOS tail 0.35 V above saturation at slow

* tail
xtail_p_1 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2      ; 84 uA in nine units, slew and gm at the ends
xtail_p_2 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_3 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_4 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_5 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_6 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_7 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_8 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2
xtail_p_9 tail_p  ibp     vdd      vdd  sg13_hv_pmos w=40u   l=3u   ng=2

* PMOS input pair
* The kit draws a 3 nm length mismatch for each device whatever its area, and
* at L = 0.5 um it gave the PMOS pair 2.4 mV of offset sigma. Both pairs are
* therefore held at L of 1 um or more.
xin_pp_1  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2      ; 128 um2 in four units, near weak inversion
xin_pp_2  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pp_3  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pp_4  fold_n2 inp     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pn_1  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2      ; 128 um2 in four units, near weak inversion
xin_pn_2  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pn_3  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xin_pn_4  fold_n1 inn     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2

* current switch
* Twice one pair half at the same L, so at an input equal to vsw the switch
* carries half the tail.
xsw_1     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2      ; 256 um in eight pair units
xsw_2     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xsw_3     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xsw_4     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xsw_5     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xsw_6     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xsw_7     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2
xsw_8     steer   vsw     tail_p   vdd  sg13_hv_pmos w=32u   l=1u   ng=2

* NMOS tail mirror, 1:1, with a one-eighth copy for the top sources
* A fixed sink takes two reference currents from the switch, so from the
* hand-over up the NMOS pair carries the tail less 22%. At the hand-over, where
* both pairs run at their highest gm over current, that lowers the peak of the
* crossover frequency and raises the light-load phase margin. At low inputs
* the sink holds steer at VSS.
xdead     steer   ibn     vss      vss  sg13_hv_nmos w=16u   l=4u   ng=2      ; twice the reference, 22% of the tail
xsteer_1  steer   steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2      ; 192 um2 in four units, 0.19 V saturation at tt
xsteer_2  steer   steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2
xsteer_3  steer   steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2
xsteer_4  steer   steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2
xtail_n_1 tail_n  steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2      ; NMOS tail, copy of xsteer
xtail_n_2 tail_n  steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2
xtail_n_3 tail_n  steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2
xtail_n_4 tail_n  steer   vss      vss  sg13_hv_nmos w=24u   l=2u   ng=2
xcopy_n   track   steer   vss      vss  sg13_hv_nmos w=12u   l=2u             ; one finger of the eight, I_N / 8

* NMOS input pair
xin_np_1  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2      ; 144 um2 in four units, near weak inversion
xin_np_2  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_np_3  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_np_4  fold_p2 inp     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_nn_1  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2      ; 144 um2 in four units, near weak inversion
xin_nn_2  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_nn_3  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2
xin_nn_4  fold_p1 inn     tail_n   vss  sg13_hv_nmos w=24u   l=1.5u ng=2

* top sources, fixed part
* The output gates sit one output-device threshold from the rail, only 0.5 V
* at the fast corner, and a source with its cascode must fit inside it.
* Every PMOS mirror output therefore runs at 0.7 uA a square or less at tt.
* The branches carry this part alone at every input level, and it sets the
* slew wherever one side of the summing stage cuts off.
xtop1_1   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2      ; 46 uA in four units, slew
xtop1_2   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2
xtop1_3   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2
xtop1_4   fold_p1 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2
xtop2_1   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2      ; 46 uA in four units, slew
xtop2_2   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2
xtop2_3   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2
xtop2_4   fold_p2 ibp     vdd      vdd  sg13_hv_pmos w=50u   l=3u   ng=2

* top sources, tracking part, 1:4 from the copy
* With the NMOS tail off, track floated toward VDD and took 0.1 us to come
* down when the input crossed the hand-over, which stalled the slew there, so
* a trickle keeps the mirror near its threshold.
xtkeep    track   ibn     vss      vss  sg13_hv_nmos w=1u    l=8u             ; 0.5 uA, track near threshold
xtrack    track   track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2      ; diode at I_N / 8
xtrk1_1   fold_p1 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2      ; I_N / 2 in four units, short L for speed
xtrk1_2   fold_p1 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2
xtrk1_3   fold_p1 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2
xtrk1_4   fold_p1 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2
xtrk2_1   fold_p2 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2      ; I_N / 2 in four units, short L for speed
xtrk2_2   fold_p2 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2
xtrk2_3   fold_p2 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2
xtrk2_4   fold_p2 track   vdd      vdd  sg13_hv_pmos w=30u   l=1.5u ng=2

* top cascodes
xcasp1_1  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4      ; weak inversion, low saturation voltage
xcasp1_2  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp1_3  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp1_4  left_top casc_p fold_p1  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp2_1  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4      ; weak inversion, low saturation voltage
xcasp2_2  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp2_3  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4
xcasp2_4  gp      casc_p  fold_p2  vdd  sg13_hv_pmos w=50u   l=0.5u ng=4

* bottom mirror and cascodes
xbot1_1   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2      ; 576 um2 in four units, 90 uA at 10% input
xbot1_2   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot1_3   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot1_4   fold_n1 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2
xbot2_1   fold_n2 mirror  vss      vss  sg13_hv_nmos w=36u   l=4u   ng=2      ; 576 um2 in four units, 90 uA at 10% input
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

* floating sources, left and right class-AB control
* The mirror node sits near gn, so a left NMOS of xab_n's size took the whole
* branch in triode above the hand-over, and a slightly weaker one left
* left_top a slow node where it handed over to the PMOS. The left NMOS is
* therefore weak and the PMOS carries the branch at every input level.
xfl_p     mirror  class_p left_top vdd  sg13_hv_pmos w=50u   l=1u   ng=2      ; left_top within 0.1 V of gp at idle
xfl_n     left_top class_n mirror  vss  sg13_hv_nmos w=1u    l=2u             ; weak, under a tenth of the branch
xab_p     gn      class_p gp       vdd  sg13_hv_pmos w=12u   l=1u             ; output idle 0.37 mA at tt, mid-supply
xab_n     gp      class_n gn       vss  sg13_hv_nmos w=4.8u  l=1u             ; output idle 0.37 mA at tt, mid-supply

* Miller compensation, zero moved to the left half-plane
* The gn side is the larger, because with 10 pF and no resistive load the
* output pole sits at the idle current and needs the extra phase at fast.
* Both zeros lie near the crossover, so the boost at mid-supply, where the
* output stage has the most gain, stays small against the ends.
xcm_p     gp      miller_p  cap_cmim w=30u   l=30u                            ; 1.35 pF
xrm_p     miller_p out vss  rppd w=1u l=13u b=0                               ; 3.5 kOhm, zero near 34 MHz
xcm_n     gn      miller_n  cap_cmim w=39u   l=39u                            ; 2.28 pF
xrm_n     miller_n out vss  rppd w=1u l=12u b=0                               ; 3.2 kOhm, zero near 22 MHz

* power-down
xoff_bn   ibn     enb     vss      vss  sg13_hv_nmos w=1u    l=0.6u
xoff_bp   ibp     en      vdd      vdd  sg13_hv_pmos w=1u    l=0.5u
xoff_gp   gp      en      vdd      vdd  sg13_hv_pmos w=4u    l=0.5u           ; output PMOS held off
xoff_gn   gn      enb     vss      vss  sg13_hv_nmos w=4u    l=0.6u           ; output NMOS held off
* The class-AB gates float in power-down, and xab_n then conducts between the
* gp and gn switches above, so both gates are taken to their rails.
xoff_cn   class_n enb     vss      vss  sg13_hv_nmos w=1u    l=0.6u
xoff_cp   class_p en      vdd      vdd  sg13_hv_pmos w=1u    l=0.5u
* vsw goes to VSS, not VDD, since VDD on vsw would drive the hand-over stack.
xoff_vsw  vsw     enb     vss      vss  sg13_hv_nmos w=1u    l=0.6u
xoff_st   steer   enb     vss      vss  sg13_hv_nmos w=1u    l=0.6u           ; NMOS tail and copy held off
xoff_tr   track   en      vdd      vdd  sg13_hv_pmos w=1u    l=0.5u           ; tracking top sources held off

* row-end dummies, every terminal on the rail
xdummy1_1 vss     vss     vss      vss  sg13_hv_nmos w=18u   l=4u             ; bottom mirror
xdummy1_2 vss     vss     vss      vss  sg13_hv_nmos w=18u   l=4u
xdummy2_1 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=0.6u           ; bottom cascodes
xdummy2_2 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=0.6u
xdummy3_1 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=1.5u           ; NMOS pair
xdummy3_2 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=1.5u
xdummy4_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=16u   l=1u             ; PMOS pair and current switch
xdummy4_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=16u   l=1u
xdummy5_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=12.5u l=0.5u           ; top cascodes
xdummy5_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=12.5u l=0.5u
xdummy6_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=25u   l=3u             ; top sources, fixed part
xdummy6_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=25u   l=3u
xdummy7_1 vdd     vdd     vdd      vdd  sg13_hv_pmos w=15u   l=1.5u           ; top sources, tracking part
xdummy7_2 vdd     vdd     vdd      vdd  sg13_hv_pmos w=15u   l=1.5u
xdummy8_1 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=2u             ; NMOS tail mirror
xdummy8_2 vss     vss     vss      vss  sg13_hv_nmos w=12u   l=2u
.ends
