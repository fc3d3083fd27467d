GOATS quiescent supply current, buffer enabled, no load
* ---------------------------------------------------------------------------
* quiescent.spice  analog macro idle current from a transient
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice

.param t_edge  = 1n
.param t_en    = 2.5u
.param t_sel   = 3u

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 pwl(0 0 1u {vddl})
vvdd  vdd  0 pwl(0 0 1u 0 2u {vdd})

* ---------------------------------------------------------------- mid-supply input
* Every sense node sits at VDD/2, so no channel rests against a rail.
emid  mid 0 vdd 0 0.5
rsrc0 mid sense0 1k
rsrc1 mid sense1 1k
rsrc2 mid sense2 1k
rsrc3 mid sense3 1k
rsrc4 mid sense4 1k

* ---------------------------------------------------------------- enable and one select
ven   en_src  0 pwl(0 0 {t_en}  0 {t_en + t_edge}  {vddl})
vsel  sel_src 0 pwl(0 0 {t_sel} 0 {t_sel + t_edge} {vddl})
ren   en_src  en_in  1k
rsel  sel_src sel_in 1k
xben  en   en_in  vddl vss sg13g2_buf_1
xbsel sel0 sel_in vddl vss sg13g2_buf_1

* ---------------------------------------------------------------- macro
* The other selects are tied low, as by a tie cell.
xdut sense0 sense1 sense2 sense3 sense4 sel0 vss vss vss vss vss vss vss en pad
+ vddl vdd vss goats_analog

* pad metal only
cpad  pad 0 0.3p

* ---------------------------------------------------------------- run
.control
save i(vvdd)
tran 1n 10u 0 10n
meas tran supply_current avg i(vvdd) from=8u to=10u
let iq_ma = 1000 * abs(supply_current)
echo "iq_ma = $&iq_ma"
.endc
.end
