GOATS receiver current read by the pair and by two reads of pad B
* ---------------------------------------------------------------------------
* pair_read.spice  both read methods at DC, mismatch samples
* ---------------------------------------------------------------------------
* The DC form of the pair bench. Path A holds ret, path B reads t0 and then
* ret in the same sample, so both methods see one draw of the mismatch.
.include netlist/goats_buffer.spice
.param i_read   = 5u
.param read_ret = 0

* supplies, bias and sense resistors
vvdd    vdd 0 {vdd}
ven     en  0 {vdd}
venb    enb 0 0
xbias   vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias
xisense t0 t1 t2 t3 ret 0 goats_isense

* receiver bias currents, the read one on t0
irx0    vdd t0 {i_read}
irx1    vdd t1 20u
irx2    vdd t2 50u
irx3    vdd t3 100u

* gate drives at the shifters' levels
von_t   on_t  0 {(1 - read_ret) * vdd}
voff_t  off_t 0 {read_ret * vdd}
von_r   on_r  0 {read_ret * vdd}
voff_r  off_r 0 {(1 - read_ret) * vdd}
von     on    0 {vdd}
voff    off   0 0

* path A on ret through TG 8, path B on t0 or ret
xtg_ret ret bus  on   off   vdd 0 goats_tg
xtgb0   t0  busb on_t off_t vdd 0 goats_tg
xtgb4   ret busb on_r off_r vdd 0 goats_tg

* buffers and pad loads
xbuffer_a bus  pad   ibn   ibp   en enb vdd 0 goats_buffer
xbuffer_b busb pad_b ibn_b ibp_b en enb vdd 0 goats_buffer
rload     pad   0 1k
cload     pad   0 10p
rload_b   pad_b 0 1k
cload_b   pad_b 0 10p

.control
* Values of the first operating point are kept in variables, which outlive
* its plot once the second one runs.
op
let first_pad_a = v(pad)
let first_pad_b = v(pad_b)
let first_top   = v(t0)
let first_ret   = v(ret)
set pad_a  = "$&first_pad_a"
set pad_b  = "$&first_pad_b"
set top    = "$&first_top"
set bottom = "$&first_ret"
alterparam read_ret = 1
reset
op
let reading_mv        = 1000 * ($top - $bottom)
let pair_error_mv     = 1000 * (($pad_b - $pad_a) - ($top - $bottom))
let two_read_error_mv = 1000 * (($pad_b - v(pad_b)) - ($top - $bottom))
echo "reading_mv = $&reading_mv"
echo "pair_error_mv = $&pair_error_mv"
echo "two_read_error_mv = $&two_read_error_mv"
.endc
.end
