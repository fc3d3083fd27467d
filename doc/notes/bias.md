# goats_bias

## 1 Design

The reference is a beta multiplier on hv devices. An NMOS diode (xm1) and four equal NMOS units
(xm2a to xm2d, K = 4) with an 11.1 kOhm rppd resistor in their common source set the current,
8.7 uA at tt, and a PMOS mirror (xm3, xm4) closes the loop. Each buffer gets its own output
pair. A PMOS copy of xm3 sources ibn (buffer A) or ibn_b (buffer B) into that core's NMOS
reference diode, and an NMOS copy of xm1 sinks ibp or ibp_b from its PMOS reference diode. The
four copies are separate instances, so each buffer's bias draws its own mismatch. All devices
in the loop have L = 2 um, so the output copies follow the reference within about 6% although
their drains sit near the opposite rail.

The reference was 10 uA (a 10.4 kOhm resistor) while the macro had one buffer. It was lowered
to 8.7 uA with the second buffer, because every current in the buffer scales with it and the
quiescent row now covers two buffers. The lower current also gives the summing stage's PMOS
cascode more headroom at the fast corner. The amplifier note (Amplifier, section 10) gives the
figures.

The start-up branch is a 1 uA long PMOS pull-up (xs1) on the node kick, which turns on xs3 and
pulls pbias down while the loop is dead. Once nbias rises, xs2 (W/L = 10) holds kick at about
5 mV, so xs3 is off at every corner. With en low, xe1 pulls pbias to VDD, xe2 pulls nbias to
VSS, xe3 holds kick low and xs1 is off, so every output carries only leakage.

## 2 Ports

The block's ports are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V | analog supply |
| en, enb | input | 3.3 V | enable and its complement, from one goats_ls |
| ibn | output | about 0.9 V | sources 8.7 uA into buffer A's NMOS diode |
| ibp | output | about VDD - 0.9 V | sinks 8.7 uA from buffer A's PMOS diode |
| ibn_b | output | about 0.9 V | sources 8.7 uA into buffer B's NMOS diode |
| ibp_b | output | about VDD - 0.9 V | sinks 8.7 uA from buffer B's PMOS diode |

## 3 Performance

The figures below come from the schematic, through `signoff sim signoff/goats.toml startup
--corner CORNER -j 2` (the startup bench), with both output pairs loaded by copies of the
core's reference diodes (NMOS 8/4 um, PMOS 40/3 um). The supply ramps from 0 to VDD in 1 us with
en following it. Idle current is the average supply current from 15 to 20 us, output currents
included. The off current is the larger of the four outputs of a second, disabled copy.

| Corner | start_us | ibn (uA) | ibp (uA) | Supply current (uA) | kick (mV) | Off current (nA) |
|---|---|---|---|---|---|---|
| tt | 1.020 | 8.73 | 9.30 | 54.6 | 6.3 | 0.016 |
| slow | 1.027 | 6.62 | 7.00 | 41.5 | 6.3 | 0.011 |
| fast | 1.010 | 12.62 | 13.43 | 78.4 | 5.7 | 0.66 |

The reference current is 0.76 of typical at the slow corner and 1.45 times typical at the fast
corner, a narrower spread than the 0.58 and 1.8 that the current budget assumes. The start-up
row (at most 5 us) is met at all three corners.

Two crossings were run with the same bench through `--at`. The table below gives them.

| Case | start_us | ibn (uA) | kick (mV) |
|---|---|---|---|
| fast, VDD = 2.97 V | 1.009 | 12.27 | 3.7 |
| slow, 125 C | 1.019 | 9.38 | 4.0 |

## 4 Planted fault

`tests/faults/startup_kick_wrong_node.patch` moves the drain of the start-up device xs3 from
pbias to nbias. The kick then pulls a node that is already low, the zero-current state stays
stable, and the bench reports the run length, 20 us, at tt, slow and fast. This also shows that
the loop has no start-up path other than its start-up branch.

`tests/faults/bias_resistor_short.patch` draws xr at half its length (21.5 um). The reference
and every current copied from it run high, and the phase-margin row misses at 50% of VDD into
10 pF at every corner (Amplifier, section 10.5).

## 5 Design failures met

**Start-up device left half on.** In the first sizing, with xs2 at W/L = 2 and a 0.5/20 um
pull-up, kick settled at 0.63 V for a 15 kOhm resistor, so xs3 stayed partly on and took part
of the loop current. xs2 was widened to W/L = 10 and the pull-up lengthened to 40 um, which puts
kick near 5 mV at every corner.

**No headroom with narrow devices.** The first loop devices (NMOS 2/4 um, PMOS 4/4 um) needed
nbias = 2.1 V for 10 uA. Widening them to 10/2 um and 20/2 um brings nbias to 0.79 V and the
PMOS gate drive to 0.9 V at tt.
