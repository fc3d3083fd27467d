# Amplifier first cut

## 1 Design

The buffer follows Hogervorst, Tero, Eschauzier and Huijsing (IEEE Journal of Solid-State
Circuits, December 1994). An NMOS pair (60 uA tail) and a PMOS pair (40 uA tail) fold into one
cascode summing stage. The right branch of the summing stage carries the floating class-AB
control between the output gates gp and gn, and the left branch an equal floating source so
that both branches sit at the same levels. The class-AB control closes a translinear loop
through two reference stacks, each an output-device replica at 1/30 in series with a copy of
the floating device at 20 uA, so the output stage idles at 30 times the stack current. The
output stage is a common-source push-pull pair with two 1.5 pF MIM Miller capacitors, each
behind a 2.2 kOhm rppd resistor that puts the zero in the left half-plane near 50 MHz. The
pad is driven through an 18 Ohm rppd resistor and feedback is taken at the pad.

Local bias comes from the 10 uA currents at ibn and ibp. Power-down pulls both reference
diodes to their rails and holds gp at VDD and gn at VSS, so the output devices are off and the
pad is left to the clamps.

## 2 Figures of the first cut

The following table gives the figures of the schematic with goats_bias and goats_tg in the
path, from `signoff sim signoff/goats.toml BENCH --corner CORNER -j 2 --out build/amp` (offset
with `--samples 5`). The loop figures are the worst of the six cases of vin_frac and cload,
or the value named.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| gain_error_pct | 0.0053 | 0.0034 | 0.030 | at most 0.1 |
| f3db_mhz | 34.5 | 27.8 | 42.8 | at least 15 (stretch 25) |
| pm_deg, worst | 71.9 | 75.4 | 67.0 | at least 55 |
| ugf_mhz at 10%, 50%, 90% | 11.2, 25.6, 9.1 | 9.5, 21.9, 7.7 | 13.9, 29.8, 11.3 | plan 20 to 25 at mid-supply (tt), 10 at the ends |
| loop_gain_db at 10%, 50%, 90% | 80.9, 103.6, 97.8 | 82.1, 105.0, 99.9 | 68.9, 97.1, 90.5 | plan at least 70 |
| offset_mv, abs(mean) + 3 sigma, 5 samples, worst | 10.7 (10%) | 9.9 (10%) | 11.5 (10%) | at most 12 over 30 samples |
| offset_mv sigma at 10%, 50%, 90%, 5 samples | 3.42, 0.69, 1.46 | 3.16, 0.69, 1.49 | 3.48, 0.77, 1.17 | plan 2.5 |

The rails bench gives the errors below in mV, from `signoff sim signoff/goats.toml rails
--corner tt,slow,fast`. The configuration holds them to 12 mV as its own rows rail_low,
rail_high and rail_top.

| Figure | tt | slow | fast |
|---|---|---|---|
| rail_low_error_mv (0 V, 1 kOhm) | 0.22 | 0.16 | 2.77 |
| rail_high_error_mv (VDD - 0.25 V, 1 kOhm) | 0.05 | 0.01 | 0.12 |
| rail_top_error_mv (VDD, 100 kOhm) | 0.80 | 0.79 | 0.86 |

A transient at tt with a 1 MOhm load (average of i(vdd) from 10 us to 20 us, buffer and
goats_bias only) draws 0.93 mA enabled and 9 nA with en low. The output devices idle at
0.69 mA. A step from 10% to 90% of VDD through one TG into 10 pF parallel 1 kOhm rises at
31 V/us at tt and ends within 0.1 mV of the input at both levels. These last runs were made
with plain ngspice on the same decks and are not benches of the configuration.

## 3 Budgets missed

### 3.1 Loop gain at 10% on the fast corner

The loop gain at 10% of VDD on the fast corner is 68.9 dB against the plan's 70 dB (gain error
there is still 0.030%). The output PMOS carries about its quiescent current at this point, so
gp sits one threshold below VDD, which is 0.51 V at ff and 125 C. The top source and its
cascode must fit inside that, and their saturation voltages add to 0.47 V there, so the
cascode is within 0.02 V of triode. The first sizing (2.2 uA a square in the PMOS mirrors,
output NMOS at W = 480 um) gave 33 dB at this point. The fix taken halves the density of
every PMOS mirror, widens the cascodes into weak inversion and narrows the output NMOS to raise
gn. The remaining fix is to lower the summing currents at the fast corner, where the bias is
1.5 times typical, or to take the cascode gates from the output replicas so that they track gp
and gn.

### 3.2 Unity-gain frequency at the ends

The unity-gain frequency at 90% is 9.1 MHz at tt and 7.7 MHz at slow, and at 10% 9.5 MHz at
slow, against the plan's 10 MHz. Only one pair conducts there. The mid-supply figure is
within the plan (25.6 MHz at tt). The fix is more gm in each pair at the same tail current
(weaker inversion), or a gm control that raises the surviving pair's tail near each rail;
the phase margin (67 degrees or more) leaves room for either.

### 3.3 Offset at 10%

Sigma at 10% is 3.2 to 3.5 mV against the plan's 2.5 mV, and abs(mean) + 3 sigma over five
samples reaches 11.5 mV at fast, close to the row. Only the PMOS pair steers there, and the
summing-stage mirrors now run at W/L of 48 (bottom) and 93 (top) with L = 3 um, above the
plan's L of about 4 um, to buy the headroom of section 3.1. Their gm is referred to the PMOS
pair alone. The 30-sample row has not been run on this sizing (the first sizing gave 9.5 mV at
tt). The fix is a longer bottom mirror at the same W/L once the headroom of section 3.1 is
recovered, and a PMOS pair above its 32 um2.

### 3.4 Quiescent current

The output stage idles at 0.69 mA against 0.60 mA, because the replicas sit at a lower
drain-source voltage than the output devices. Buffer and bias draw 0.93 mA at tt against the
plan's 0.89 mA for those blocks (limit 1.6 mA for the whole macro). The fix is a replica ratio
near 1/34.

## 4 Open items

The loop bench opens the loop at inn through goats_buffer_open, the level of
netlist/goats_buffer.spice that the closed buffer instantiates, so both carry the same cells
and wire loads. The benches drive en and enb
from the rails, as goats_ls is not in the path. The p2 rule of the plan was not evaluated by
hand; the loop bench at the fast corner (67.0 degrees at 10 pF, mid-supply) stands for it.

## 5 Power-down with the pad held

In power-down (en and every select low) the pad can be held anywhere between the rails by the
tester or by another macro on the line. The power-down bench (`benches/powerdown.spice`) holds
the pad of two whole macros at 0, VDD/2 or VDD through 1 kOhm (parameter pad_frac) with 10 pF of
line and 0.3 pF of pad metal, and spreads the five sense nodes over 0, 0.25, 0.5, 0.75 and 1 of
VDD. Macro a is never enabled. Macro b reads channel 0 from 3 us and enters power-down at 5 us as
the controller leaves it, so its floating nodes keep the levels of operation. The figure idd_ua
is the larger of the two VDD currents, each averaged over a transient from 8 to 10 us. The own
rows powerdown_supply (at most 1 uA at tt and slow) and powerdown_supply_fast (at most 5 uA at
fast) hold it at all three pad levels.

The following table gives the worst figure over the three pad levels, from the schematic, by
`signoff sim signoff/goats.toml powerdown --corner CORNER -j 2 --at pad_frac=0,0.5,1 --out
build/pd` before the fix and
`signoff sim signoff/goats.toml shifter leakage quiescent startup powerup powerdown gain loop
bandwidth rails --corner tt,slow,fast -j 1 --out build/after` after it.

| Corner | First cut, never enabled (uA) | First cut, after operation (uA) | Fixed (uA) | Row (uA) |
|---|---|---|---|---|
| tt | 13.1 | 21.2 | 0.0023 | 1 |
| slow | 55.0 | 77.0 | 0.0013 | 1 |
| fast | 0.63 | 0.85 | 0.177 | 5 |

**Cause.** The class-AB gates class_n and class_p are set only by the reference stacks, whose
currents stop in power-down, so both floated (0.84 V and 2.74 V in macro a at tt). xab_n and
xab_p then conducted between gp, held at VDD by xoff_gp, and gn, held at VSS by xoff_gn. The
current did not depend on the pad level. The first cut's figure of 9 nA came from a run with
the pad near 0 V and different floating levels.

**Fix.** Two small switches in the power-down section of goats_amp_core take class_n to VSS
(xoff_cn, NMOS 1/0.6 um on enb) and class_p to VDD (xoff_cp, PMOS 1/0.5 um on en). Both gates
are then held at the rail that turns xab_n, xab_p, xfl_n and xfl_p off.

**Other floating gates.** With the fix, every path from VDD to VSS through the core, the output
stage, the bias and the ladder passes through a device whose gate a power-down switch or the
enable pair holds at the rail that turns it off: the tails and summing sources (xtail_n,
xtail_p, xtop1, xtop2), the cascode and class-AB bias sources (xcn_src, xcp_snk, xsp_snk,
xsn_src), the floating devices (xab_n, xab_p, xfl_n, xfl_p), the output devices, the clamps,
the bias loop and the ladder switches. A scratch script, not part of the project, traced the
channel connections of goats_amp_core, goats_out, goats_bias and goats_ladder with those gates
at their rails and found no path from VDD to VSS, and one through xab_p and xab_n without the
fix. The nodes that still float (casc_n, casc_p, mirror, the tails, the folding nodes, left_top,
rep_n, rep_p, and the input gates on the bus and the pad) gate only devices in series with one
of the held devices, so their level moves leakage alone. In the bench at tt they sat between
0.07 V (mirror) and 3.5 V (fold_p1, charged above VDD when en fell).

The enabled figures did not move with the fix. Gain error, bandwidth, phase margin, the rail
reads and the quiescent current (0.9576 mA at tt) agree to four digits with the runs before it,
in the same run after the fix.
