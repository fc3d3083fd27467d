GOATS pair offset, both paths on one ladder tap
* ---------------------------------------------------------------------------
* pair_offset.spice  pad B less pad A at DC, mismatch samples
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.param vin_frac = 0.5

* tap chosen by vin_frac, 0.1, 0.5 or 0.9
.param on10 = {vin_frac < 0.3 ? 1 : 0}
.param on50 = {abs(vin_frac - 0.5) < 0.2 ? 1 : 0}
.param on90 = {vin_frac > 0.7 ? 1 : 0}

* supplies, bias and ladder
vvdd    vdd 0 {vdd}
ven     en  0 {vdd}
venb    enb 0 0
xbias   vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias
xladder vdd 0 en enb tap10 tap50 tap90 goats_ladder

* gate drives at the shifters' levels
von10   on10  0 {on10 * vdd}
voff10  off10 0 {(1 - on10) * vdd}
von50   on50  0 {on50 * vdd}
voff50  off50 0 {(1 - on50) * vdd}
von90   on90  0 {on90 * vdd}
voff90  off90 0 {(1 - on90) * vdd}

* each path takes the tap through its own gate
xtga10  tap10 bus  on10 off10 vdd 0 goats_tg
xtga50  tap50 bus  on50 off50 vdd 0 goats_tg
xtga90  tap90 bus  on90 off90 vdd 0 goats_tg
xtgb10  tap10 busb on10 off10 vdd 0 goats_tg
xtgb50  tap50 busb on50 off50 vdd 0 goats_tg
xtgb90  tap90 busb on90 off90 vdd 0 goats_tg

* buffers and pad loads
xbuffer_a bus  pad   ibn   ibp   en enb vdd 0 goats_buffer
xbuffer_b busb pad_b ibn_b ibp_b en enb vdd 0 goats_buffer
rload     pad   0 1k
cload     pad   0 10p
cpad      pad   0 0.3p
rload_b   pad_b 0 1k
cload_b   pad_b 0 10p
cpad_b    pad_b 0 0.3p

.control
op
let offset_mv = (v(pad_b) - v(pad)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
