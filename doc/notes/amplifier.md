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
