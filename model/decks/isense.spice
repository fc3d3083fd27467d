GOATS model bench: t0 and ret against the receiver current into t0
* ---------------------------------------------------------------------------
* isense.spice  goats_isense alone, one current swept into t0
* ---------------------------------------------------------------------------
* The sweep gives the pair's inputs over the full range of one current, for
* the model's pair linearity. The other three inputs carry no current.

* supplies
vvss vss 0 0

* receiver current into t0
irx 0 t0 dc 0
xisense t0 t1 t2 t3 ret vss goats_isense

.control
dc irx 0 400u 0.1u
wrdata isense.txt v(t0) v(ret)
.endc
.end
