GOATS buffer closed-loop bandwidth at mid-supply
* ---------------------------------------------------------------------------
* bandwidth.spice  source to pad, -3 dB frequency
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.include benches/channel.spice


* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp goats_bias

* source, channel and bus
vsrc   src   0 dc {0.5*vdd} ac 1
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
ac dec 50 1k 1g
let gain_db = db(v(pad) / v(src))
let logf    = log10(real(frequency))

* first fall through -3 dB, linear in log frequency
let k    = 1
let last = length(gain_db) - 1
while k < last
  if gain_db[k] <= -3
    break
  end
  let k = k + 1
end
let share    = (gain_db[k-1] + 3) / (gain_db[k-1] - gain_db[k])
let f3db_mhz = 10^(logf[k-1] + share * (logf[k] - logf[k-1])) / 1e6
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
