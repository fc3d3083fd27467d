# Amplifier

## 1 Design

The buffer follows Hogervorst, Tero, Eschauzier and Huijsing (IEEE Journal of Solid-State
Circuits, December 1994). An NMOS pair (60 uA tail) and a PMOS pair (50 uA tail) fold into one
cascode summing stage. The right branch of the summing stage carries the floating class-AB
control between the output gates gp and gn, and the left branch an equal floating source so
that both branches sit at the same levels. The class-AB control closes a translinear loop
through two reference stacks, each an output-device replica in series with a copy of the
floating device at twice the reference current. The output PMOS is 17 times its replica and
the output NMOS 27 times its replica, and the output stage idles at 0.43 mA at tt. The output
stage is a common-source push-pull pair with two MIM Miller capacitors in the drawn core, each
behind an rppd resistor that puts the zero in the left half-plane, 1.5 pF and 3.2 kOhm (zero
near 34 MHz) on gp and 2.0 pF and 4.8 kOhm (zero near 17 MHz) on gn. The pad is driven through an 18 Ohm
rppd resistor and feedback is taken at the pad. Sections 2 and 3 describe the first sizing,
sections 4 to 8 the resizing for offset and bandwidth that followed it, and section 10 the
power cut for the second buffer, which set the output stage and the reference as they are now.

Local bias comes from the 8.7 uA currents at ibn and ibp (10 uA before section 10). Power-down pulls both reference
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
| f3db_mhz | 44.1, 40.1 | 35.7, 31.8 | 51.4, 49.4 | bandwidth |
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

## 3 Budgets missed by the first cut

The paragraphs below describe the first sizing. Section 7 gives where each budget stands after
the resizing.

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

## 4 Offset contributors

The offset was split by device group. Each group's figure comes from the decks that
`signoff sim signoff/goats.toml offset --corner CORNER --samples 30 -j 4 --out build/DIR`
writes, rerun with `ngspice -b` at the seeds named below with `mm_ok=0` on every MOS instance
outside the group, so that only that group draws mismatch. These runs are outside the
configuration. The group figures add in squares to within about 25% of the figure with every
device drawn, so they rank the contributors and are not a budget. The following table gives
the sigma in mV of the first cut at the fast corner, seeds 1 to 30.

| Group | Devices | 10% | 50% | 90% |
|---|---|---|---|---|
| PMOS pair | xin_pp, xin_pn | 2.99 | 1.18 | 0.15 |
| Bottom mirror | xbot1, xbot2 | 1.10 | 0.39 | 0.48 |
| Top sources | xtop1, xtop2 | 0.58 | 0.27 | 0.44 |
| NMOS pair | xin_np, xin_nn | 0.06 | 0.79 | 1.32 |
| Bias and mux | goats_bias, goats_tg | 0.14 | 0.00 | 0.03 |
| Class-AB reference stacks | xsp_*, xsn_* | 0.08 | 0.00 | 0.04 |
| Cascodes, floating sources, local bias, output stage | | 0.05 or less | 0.01 or less | 0.03 or less |
| Every device | | 2.84 | 1.28 | 1.90 |

The three largest contributors at the worst input (10%) are the PMOS pair, the bottom mirror
and the top sources. At 90% the NMOS pair leads, followed by the same two mirrors.

The PMOS pair's 2.99 mV is far above the 1.1 mV that 4.5 mV um over its 32 um2 predicts. The
kit draws a length mismatch of 3 nm sigma for each device, which does not scale with area, and
near L = 0.5 um the hv PMOS threshold falls steeply with length. With the length mismatch set
to zero the pair gives 1.08 mV, and with the threshold mismatch set to zero 2.40 mV (fast, 10%,
seeds 1 to 30, the kit's `sg13g2_hv_pmos_dl_mm` or `sg13g2_hv_pmos_delvto_mm` set to zero in
the deck). The following table gives the offset that a 3 nm longer xin_pp causes at the
nominal operating point (fast, 10%, the kit's corner library in place of its mismatch library,
the pair's W/L held at 128).

| L of the PMOS pair (um) | 0.5 | 0.75 | 1 | 1.5 |
|---|---|---|---|---|
| Offset for 3 nm of length (mV) | 1.72 | 0.68 | 0.41 | 0.23 |

The NMOS pair at L = 1 um gives 0.33 mV for 3 nm (fast, 90%), and 0.13 mV at L = 2 um.

A sigma taken over 30 seeds is itself uncertain, and seeds 1 to 30 read low on the resized
core. The figures below are therefore also taken over 200 seeds (201 to 400) with every device
drawn, on the same decks. The following table gives the sigma in mV.

| Sizing | Corner | 10% | 50% | 90% |
|---|---|---|---|---|
| first cut | tt | 2.77 | 1.33 | 1.82 |
| first cut | slow | 2.54 | 1.25 | 1.79 |
| first cut | fast | 2.87 | 1.44 | 1.70 |
| resized | tt | 1.28 | 0.69 | 1.01 |
| resized | slow | 1.20 | 0.67 | 1.00 |
| resized | fast | 1.25 | 0.72 | 0.99 |

The mean over 200 seeds is within 0.2 mV of zero in every case of the resized core. The
following table gives the group figures of the resized core over seeds 201 to 400, in mV.

| Group | Corner | 10% | 50% | 90% |
|---|---|---|---|---|
| PMOS pair | tt | 0.84 | 0.35 | 0.00 |
| Bottom mirror | tt | 0.98 | 0.33 | 0.42 |
| Top sources | tt | 0.52 | 0.22 | 0.38 |
| NMOS pair | tt | 0.00 | 0.52 | 0.92 |
| PMOS pair | fast | 0.86 | 0.39 | 0.04 |
| Bottom mirror | fast | 0.92 | 0.34 | 0.41 |
| Top sources | fast | 0.53 | 0.25 | 0.41 |
| NMOS pair | fast | 0.08 | 0.53 | 0.89 |

## 5 Resizing attempts

Each attempt below started from the one before it. The runs are
`signoff sim signoff/goats.toml BENCH -j 4 --out build/DIR` with the options in the last
column, on the schematic. "Slow-hot" is `bandwidth --corner slow --at temp=125`, and phase
margin is the worst of the fast corner's cases unless named.

| # | Change | Result | Runs |
|---|---|---|---|
| 1 | NMOS pair 40/1 to 96/1.5 um, PMOS pair 64/0.5 to 128/1 um, bottom mirror L 3 to 4 um | offset 3.36 mV (fast, 10%), phase margin 60.0 deg (10 pF, mid-supply), slow-hot 25.6 MHz, nominal offset at fast, 10% of -1.26 mV with xcasp1 in triode | `offset --corner fast --samples 30`, `loop --corner tt,slow,fast`, slow-hot |
| 2 | xfl_p 10 to 20 um | nominal offset at fast, 10% of -0.09 mV, phase margin 59.6 deg, slow-hot 25.8 MHz | operating point of the offset deck in ngspice, `loop --corner fast --at vin_frac=0.5 --at cload=10p`, slow-hot |
| 3 | Miller resistor L 8 um to 10, 12, 14, 16, 18, 20 um | phase margin 63.3, 66.3, 68.3, 68.8, 67.5, 64.3 deg, slow-hot 26.0, 26.6, 27.9, 30.3, 36.3, 54.1 MHz, from 16 um the closed-loop gain droops early | as in 2 |
| 4 | Miller capacitors 1.5 to 1.3 pF with 10 or 12 um of resistor, 1.2 pF with 10 um | phase margin 58.0, 60.8, 55.2 deg | `loop --corner fast`, `bandwidth --corner tt` and `fast`, slow-hot |
| 5 | PMOS tail 40 to 50 uA, PMOS pair 192/1.5 um, bottom mirror L 6 um, resistor 14 um | slow-hot 23.5 MHz, phase margin 63.4 deg (10 pF, 10%) | `gain`, `bandwidth`, `loop`, `rails` at `--corner tt,slow,fast`, `quiescent --corner tt`, slow-hot |
| 6 | As 5 with the PMOS pair at 128/1 um | slow-hot 24.4 MHz, phase margin 66.3 deg | as in 5 |
| 7 | As 6 with the bottom mirror at L 4 um | slow-hot 30.8 MHz, phase margin 67.0 deg, offset 3.67 mV (tt, 10%), but a shelf in the closed-loop gain at tt from -1.8 dB at 35 MHz to -3.2 dB at 60 MHz | as in 5, `offset --corner tt,slow,fast --samples 30` |
| 8 | As 7 with 12 um of resistor, and finger counts for layout | the figures of section 7 | as in 7, `system --corner tt,slow,fast -j 3` |

Attempts 1, 2, 7 and 8 were kept. From 16 um of resistor (attempt 3) the closed-loop gain at tt
is already -0.21 dB at 10 MHz while its -3 dB point lies at 65.4 MHz. The Miller zero then sits
well below the unity-gain frequency and forms a doublet, so the -3 dB figure no longer measures
the dominant response and would fall steeply with extraction. Attempt 4 leaves less than the
62 degrees that the schematic keeps for extraction. In attempts 5 and 6 the larger pair and
mirror load the folding nodes and the mirror node, whose pole then limits the bandwidth. Attempt
7 at 14 um of resistor shows the start of the shelf of attempt 3, so attempt 8 takes 12 um.

Changing the finger counts in attempt 8 changes the draws that seeds 1 to 30 give. The
30-sample figure moved from 3.67 to 4.65 mV, while the sigma over seeds 201 to 400 at tt, 10%
moved from 1.40 to 1.28 mV.

## 6 Bandwidth at the slow, hot crossing

At ss, 125 C and 2.97 V signoff runs the slow corner's models, supply and wcs passives at
125 C (the header of its run.sp reads "run at ss, 2.97 V, 125 C, res wcs, cap wcs, hbt wcs").
The first cut gave 24.8 MHz there. Its bus pole (source, TG and bus) lay at 110 MHz, from the
bench's deck rerun in ngspice with v(bus)/v(src) measured, so the buffer itself set the figure,
with a mid-supply unity-gain frequency of 19.5 MHz and 73.7 degrees. The resized core gives
28.4 MHz, with 23.5 MHz and 75.7 degrees. The NMOS pair's wider W/L (64 against 40), the
50 uA PMOS tail and the 3.2 kOhm Miller resistors give the gain. The crossing stands as the
own stretch row bandwidth_slow_hot.

The following table gives the closed-loop gain in dB of the resized core, from the bandwidth
decks rerun in ngspice with the gain curve written out.

| Frequency (MHz) | 11.5 | 20 | 34.7 | 45.7 | 60.3 |
|---|---|---|---|---|---|
| tt | -0.05 | -0.54 | -2.07 | -3.12 | -4.29 |
| slow | -0.25 | -1.12 | -2.90 | -3.78 | -4.63 |
| fast | +0.10 | -0.02 | -1.12 | -2.29 | -3.93 |
| ss, 125 C, 2.97 V | -0.34 | -1.52 | -4.04 | -5.64 | -7.72 |

The fast corner peaks by 0.10 dB near 13 MHz. At the crossing the unity-gain frequency at the
ends is 9.6 MHz (10%) and 7.4 MHz (90%), below the 10 MHz that the plan sets at the sign-off
corners (`loop --corner slow --at temp=125`).

## 7 Figures after resizing

The following table gives every row through the buffer on the resized schematic, from
`signoff sim signoff/goats.toml BENCH --corner tt,slow,fast -j 4 --out build/final_BENCH`
(offset `--corner CORNER --samples 30 -j 4 --out build/offset_CORNER`, quiescent `--corner tt`,
system `-j 3 --out build/sys_a5`). Offset is abs(mean) + 3 sigma over seeds 1 to 30, and the
loop figures are the worst of the six cases of vin_frac and cload, or the value named.

| Figure | tt | slow | fast | Row or plan |
|---|---|---|---|---|
| gain_error_pct | 0.0032 | 0.0028 | 0.0043 | at most 0.1 |
| offset_mv at 10%, 50%, 90% | 4.65, 2.49, 3.46 | 4.35, 2.37, 3.40 | 4.59, 2.69, 3.44 | within 12 (stretch 6) |
| f3db_mhz | 44.1, 40.1 | 35.7, 31.8 | 51.4, 49.4 | bandwidth |
| f3db_mhz at 125 C | | 28.5, 25.0 | | bandwidth, `--corner slow --at temp=125` |
| pm_deg, worst | 72.9 | 76.5 | 66.6 | at least 55, plan 62 on the schematic |
| ugf_mhz at 10%, 50%, 90% (10 pF) | 12.6, 31.1, 14.3 | 11.0, 27.6, 12.7 | 15.9, 34.4, 16.2 | plan 20 to 25 at mid-supply (tt), 10 at the ends |
| loop_gain_db at 10%, 50%, 90% | 82.2, 106.2, 100.2 | 83.7, 107.7, 102.4 | 70.6, 99.5, 92.6 | plan at least 70 |
| rail_low_error_mv | 0.20 | 0.13 | 2.95 | at most 12, own row |
| rail_high_error_mv | 0.0003 | 0.0025 | 0.0064 | at most 12, own row |
| rail_top_error_mv | 0.80 | 0.79 | 0.85 | at most 12, own row |
| iq_ma | 0.960 | | | at most 1.6 |
| settle_ns | 438, 380 | 440, 386 | 391, 438 | system |
| read_error_mv | 0.083 | 0.079 | 0.115 | at most 12 |
| leak_na | | | 1.39 | at most 2 (goats_tg unchanged) |

The budgets of section 3 stand as follows. The loop gain at 10% on the fast corner is 70.6 dB.
Its cascode xcasp2 still has only 0.02 V above saturation there, and xcasp1, which was in
triode, now has 0.03 V, so the nominal offset at that point is -0.12 mV (operating point of the
offset deck with the kit's corner library). The unity-gain frequency at the ends is 10.9 MHz or
more at every corner (10.96 MHz at slow, 10%, 1 pF). Sigma is 1.28 mV or less over 200 seeds,
within the plan's 2.5 mV and its stretch budget of 1.5 mV. The mid-supply unity-gain frequency
at tt is 31.1 MHz, above the plan's 20 to 25 MHz, because the Miller zero now lies inside the
loop's band. The phase margin of 66.6 degrees at the fast corner stands for the p2 rule. The
quiescent current of section 3.4 was not part of this work.

## 8 Matched groups for layout

Every matched group has a finger count that splits each device into four equal units of whole
fingers, so the pairs can be drawn as ABBA/BAAB with dummies at the ends and the summing stage's
sources and mirrors interdigitated. The following table gives the groups.

| Group | Devices | W/L (um) | Fingers | Finger width (um) | Units per device |
|---|---|---|---|---|---|
| NMOS pair | xin_np, xin_nn | 96/1.5 | 16 | 6 | 4 of 4 fingers |
| PMOS pair | xin_pp, xin_pn | 128/1 | 16 | 8 | 4 of 4 fingers |
| Top sources | xtop1, xtop2 | 280/3 | 32 | 8.75 | 4 of 8 fingers |
| Top cascodes | xcasp1, xcasp2 | 200/0.5 | 24 | 8.33 | 4 of 6 fingers |
| Bottom mirror | xbot1, xbot2 | 144/4 | 16 | 9 | 4 of 4 fingers |
| Bottom cascodes | xcasn1, xcasn2 | 96/0.6 | 12 | 8 | 2 of 6 fingers |

The drawn core keeps these W and L and four units a device, but with fewer and wider fingers
(two for most units), which keeps each row near 90 um long. The drawn split is given in the
layout note (Amplifier core layout, section 2), and the schematic follows it.

## 9 Power-down with the pad held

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

## 10 Power cut for the second buffer

The second pad (Architecture, section 10) adds a second buffer on the same enable, and the
quiescent row (at most 1.6 mA at tt, no load) covers the whole macro with both buffers biased.
With the sizing of section 7 one buffer draws 0.89 mA and the macro with two buffers 1.86 mA.
Each buffer's current was cut to about 0.65 mA outside the drawn core. The output devices and
the reference current of goats_bias carry the cut, and a larger gn Miller network in the drawn
core holds the phase margin into 10 pF with no resistive load. The following table gives the
changes.

| Part | Before | After | Purpose |
|---|---|---|---|
| Reference resistor xr | rppd 1/40 um, 10.4 kOhm, 10 uA | rppd 1/43 um, 11.1 kOhm, 8.7 uA | scales the whole buffer, headroom at fast |
| Output PMOS xout_p | 1500/0.5 um, 150 fingers, 30 x xsp_out | 850/0.5 um, 85 fingers, 17 x xsp_out | idle current |
| Output NMOS xout_n | 180/0.6 um, 18 fingers, 30 x xsn_out | 162/0.6 um, 18 fingers, 27 x xsn_out | idle current, light-load margin |
| Core's gn Miller network xcm_n, xrm_n | 1.5 pF (31.6 um), 3.2 kOhm (12 um) | 2.0 pF (36.5 um), 4.8 kOhm (18 um) | light-load phase margin |
| goats_bias outputs | ibn, ibp | ibn, ibp, ibn_b, ibp_b | bias of buffer B |

### 10.1 Current

The following table gives the supply current at tt. The buffer figures come from a scratch
deck in plain ngspice, outside the configuration, that holds goats_bias and one goats_buffer
(extracted core) with its input at mid-supply through the bench channel and no load, and
averages the buffer's own supply current from 8 to 10 us of a transient. The macro figure is
`signoff sim signoff/goats.toml quiescent --corner tt -j 2`, with both buffers in the macro
netlist.

| Figure | Before | After |
|---|---|---|
| One buffer, core and output stage (mA) | 0.893 | 0.668 |
| Output stage alone (mA) | 0.627 | 0.429 |
| Whole macro with both buffers, iq_ma (mA) | 1.858 | 1.405 |

The core's share falls from 0.266 to 0.239 mA with the reference. The macro's 1.405 mA is
within the 1.45 mA aimed at and leaves 0.195 mA to the row.

### 10.2 Figures at each corner

The following table gives every figure through the buffer before and after the change, on the
extracted core. "Before" comes from `signoff sim signoff/goats.toml BENCH --corner tt,slow,fast
-j 2` with the options of the last column, on a copy of the tree with the former goats_out and
a 40 um resistor, the second output pair loaded, except offset, start-up, settling and the
model's figure, which are those of the one-path release run. "After" is the kept design, with
the larger gn network of section 10.4, from `signoff run signoff/goats.toml -j 5` of 2026-12-25.
Each cell gives the figure before, then after.

| Figure | tt | slow | fast | Bench and options |
|---|---|---|---|---|
| gain_error_pct | 0.0031, 0.0035 | 0.0028, 0.0031 | 0.0041, 0.0055 | gain |
| offset_mv, worst of 10%, 50%, 90% | 3.45, 3.37 | 3.43, 3.31 | 3.25, 2.99 | offset, `--at vin_frac=0.1,0.5,0.9 --samples 30` |
| f3db_mhz | 44.1, 40.1 | 35.7, 31.8 | 51.4, 49.4 | bandwidth |
| f3db_mhz at 125 C | | 28.5, 25.0 | | bandwidth, `--corner slow --at temp=125` |
| pm_deg, worst of six | 70.1, 77.0 | 73.8, 80.4 | 63.9, 71.1 | loop, `--at vin_frac=0.1,0.5,0.9 --at cload=1p,10p` |
| loop_gain_db at 10% | 82.4, 81.1 | 83.9, 82.8 | 70.7, 70.9 | loop, as above |
| loop_gain_db at 90% | 100.4, 97.3 | 102.6, 99.3 | 92.7, 90.8 | loop, as above |
| ugf_mhz at 50%, 10 pF | 29.9, 30.4 | 26.5, 27.3 | 33.2, 33.2 | loop, as above |
| ugf_mhz, lowest at 10% and 90% | 12.4, 10.8 | 10.8, 9.4 | 15.4, 13.6 | loop, as above |
| pm_deg into 10 pF alone, worst of three | 59.0, 61.5 | 62.6, 63.8 | 54.0, 58.0 | loop, `--at vin_frac=0.1,0.5,0.9 --at cload=10p --at rload=1T` |
| rail_low_error_mv | 0.19, 0.17 | 0.13, 0.12 | 2.98, 2.09 | rails |
| rail_high_error_mv | 0.0004, 0.0070 | 0.0018, 0.0066 | 0.0072, 0.0111 | rails |
| rail_top_error_mv | 0.80, 0.90 | 0.79, 0.90 | 0.85, 0.96 | rails |
| start_us | 1.011, 1.020 | 1.016, 1.027 | 1.004, 1.010 | startup |
| settle_ns | 438, 380 | 440, 386 | 391, 438 | system |
| settle_error_pct | -0.11, -10.49 | -11.65, 1.30 | 1.13, 0.16 | model |

Every row through the buffer is met after the change at all three corners, and the drawn
core's configuration gives the same 71.1 degrees (`signoff run signoff/goats_core.toml -j 3` of
2026-12-25). The own stretch row bandwidth_slow_hot holds at 25.0 MHz, and the locked stretch
row for bandwidth at 31.8 MHz on the slow corner.

### 10.3 Loop gain at a 10% input

Narrower output devices alone do not hold the loop gain at fast and 10%. With the reference at
10 uA and both ratios at 17 (0.62 mA a buffer) it falls from 70.7 to 68.7 dB, although gp sits
31 mV lower and the PMOS cascode xcasp2 gains 30 mV of source-drain voltage (0.20 to 0.23 V).
At this point the output PMOS carries the 0.36 mA of the 1 kOhm load and the NMOS little more
than its minimum, so the output stage's gain falls with the idle current more than the cascode
gains. The loop gain there rises with either ratio and with a lower reference, which lowers
every summing current at the fast corner, where the reference is 1.45 times typical. The
following table gives scratch runs of the loop bench's circuit in plain ngspice on the
extracted core, outside the configuration.

| Reference (uA) | PMOS, NMOS ratio | One buffer (mA) | loop_gain_db, fast, 10% |
|---|---|---|---|
| 10 | 30, 30 | 0.893 | 70.7 |
| 10 | 17, 17 | 0.621 | 68.7 |
| 10 | 24, 24 | 0.767 | 69.9 |
| 10 | 17, 30 | 0.771 | 70.0 |
| 8.7 | 17, 27 | 0.668 | 70.9 |
| 7.9 | 17, 27 | 0.607 | 71.8 |

At 8.7 uA xcasp2 has 0.25 V between source and drain at this point. A lower reference gives
more loop gain but takes bandwidth from every corner, and 8.7 uA keeps the slow corner above the
25 MHz stretch figure.

### 10.4 Light-load phase margin

The loop bench takes the load resistor as the parameter rload, 1 kOhm unless set. A tester
with a high-impedance input leaves 10 pF alone on the pad, which the bench runs as rload at
1 TOhm. Both output devices then carry only their idle current, so the output pole is at its
lowest, and the unity-gain frequency at mid-supply is 21 to 30% higher than into 1 kOhm. The
worst case is 50% of VDD at the fast corner, where both pairs conduct. In the scratch runs the
margin there follows the idle output current, from 47 degrees at 0.36 mA to 54 degrees at
0.63 mA. A lower reference alone does not raise it, because the pairs' gm and the output gm
fall together, and an NMOS wider than the PMOS in ratio gains about 2 degrees at the same
current.

The following table gives the three attempts, each the worst of 10%, 50% and 90% into 10 pF
alone, from `signoff sim signoff/goats.toml loop --corner CORNER --at vin_frac=0.1,0.5,0.9
--at cload=10p --at rload=1T -j 2`, with the bandwidth from `bandwidth --corner tt,slow,fast`
and `bandwidth --corner slow --at temp=125`. Attempts 1 and 2 ran on copies of the tree that
differ from attempt 3 only in goats_out.

| # | Change | tt | slow | fast | f3db_mhz, tt, slow, fast, slow at 125 C |
|---|---|---|---|---|---|
| | Before (section 7, 10 uA) | 59.0 | 62.6 | 54.0 | 44.1, 35.7, 51.4, 28.5 |
| 1 | Power cut alone (8.7 uA, ratios 17 and 27) | 57.7 | 61.5 | 52.4 | 36.5, 29.7, 44.3, 25.1 |
| 2 | 1 with a Miller branch on gn, 0.4 pF (16.3 um) and 10 kOhm (38 um) | 61.3 | 64.9 | 56.1 | 31.1, 25.5, 38.0, 22.1 |
| 3 | 1 with a Miller branch on gn, 0.5 pF (18.3 um) and 20 kOhm (78 um) | 63.2 | 67.0 | 57.9 | 32.1, 26.2, 39.3, 22.4 |
| 4 | 1 with the core's gn network at 2.0 pF (36.5 um) and 4.8 kOhm (18 um), no branch in goats_out | 61.5 | 63.8 | 58.0 | see section 10.2 |

Attempt 3's branch has its zero near 16 MHz, below the unity-gain frequency, so it adds phase
at the crossing as well as Miller capacitance. In the scratch runs a branch on gp gave less
margin for the same loss of bandwidth, and so did a smaller resistor with a larger capacitor.
The branch cost the slow corner at 125 C its stretch bandwidth (25.1 to 22.4 MHz) and raised
the phase margin into 1 kOhm at the fast corner from 64.2 to 68.1 degrees, and it gave 57.0
degrees into 10 pF alone at ff, 125 C and 2.97 V (`loop --corner fast --at vdd=2.97`).

Attempt 3 met the row, but its branch sat in goats_out, outside the drawn core, so part of the
compensation would have been simulated from a schematic that no layout carries. Attempt 4
therefore moves the change into the drawn core and is kept. The gn side's Miller network grows
from 1.5 pF and 3.2 kOhm to 2.0 pF and 4.8 kOhm, which puts its zero near 17 MHz, also below
the unity-gain frequency. The layout script draws both networks from one table. Four variants
were first compared on the schematic at the fast corner (`signoff sim signoff/goats.toml loop
--corner fast --schematic --at vin_frac=0.1,0.5,0.9 --at cload=10p --at rload=1T` on copies of
the tree), with the worst light-load margin and the bandwidth at ss, 125 C (`bandwidth --corner
slow --schematic --at temp=125`). The following table gives them beside attempt 3 on the same
schematic runs.

| gn network | Light-load margin, fast (deg) | Margin into 1 kOhm, fast (deg) | f3db_mhz, ss at 125 C |
|---|---|---|---|
| 1.5 pF, 3.2 kOhm, with the branch of attempt 3 | 60.4 | 69.3 | 22.4 |
| 2.0 pF, 3.2 kOhm | 62.5 | 70.2 | 22.3 |
| 2.0 pF, 4.8 kOhm (taken) | 61.3 | 73.3 | 24.9 |
| 2.0 pF, 6.4 kOhm | 54.8 | 71.1 | 28.7 |
| 2.25 pF, 4.8 kOhm | 63.2 | 74.8 | 24.0 |
| 2.5 pF, 3.2 kOhm | 67.8 | 73.8 | 20.3 |

The taken network keeps the stretch bandwidth at ss, 125 C and leaves about 3 degrees over the
row after extraction. On the extraction it gives 61.5, 63.8 and 58.0 degrees into 10 pF alone
(`signoff run signoff/goats.toml -j 5` of 2026-12-25) and 58.3 degrees at ff, 125 C and 2.97 V
(`loop --corner fast --at vdd=2.97 --at vin_frac=0.1,0.5,0.9 --at cload=10p --at rload=1T`).

The first layout of the larger network shorted gn to VSS, because the Miller column stood where
a 31.6 um plate's tab had cleared the spines, and the wider plate's tab fell among them. The
second left the gp network open, because each resistor was placed from its own plate and the
output rail stood at the wider one's. The column and both resistors are now placed by the
widest capacitor, and the drawn core passes DRC and LVS at 172 by 210 um (Amplifier core
layout, section 4).

### 10.5 Planted fault and crossings

The planted fault of the phase-margin row draws the reference resistor at half its length
(21.5 um). With attempt 3 it gave 53.2, 53.7 and 52.2 degrees at tt, slow and fast at 50% and
10 pF (`signoff sim signoff/goats.toml loop --corner CORNER --at vin_frac=0.5 --at cload=10p
-j 2` on a patched copy), against 42.0, 41.4 and 42.3 before the power cut, and the model's
pm_50_deg fell from 75.4 to 53.2 degrees at tt. On the schematic of the kept design the patched
copy reads 34.3, 33.1 and 35.8 degrees there (`signoff sim signoff/goats.toml loop --corner
tt,slow,fast --schematic --at vin_frac=0.1,0.5,0.9 --at cload=1p,10p`), far under the row.

At ff, 125 C and 2.97 V the loop gain at 10% is 69.5 dB (69.1 dB before the change, `loop
--corner fast --at vdd=2.97 --at vin_frac=0.1 --at cload=10p`), below the 70 dB that the gain
error budget takes at the sign-off corners, and it stands as a crossing miss in signoff/pending. The unity-gain frequency at the
ends is 9.1 MHz at slow, 10% and 1 pF, below the 10 MHz of the plan (Architecture, section 5),
and the phase margin there is 81 degrees. The core's comments still give its currents for a
10 uA reference, and every current in it is now 0.87 of those.

## 11 Open items

The loop bench opens the loop at inn through goats_buffer_open, the level of
netlist/goats_buffer.spice that the closed buffer instantiates, so both carry the same cells
and wire loads. The benches drive en and enb from the rails, as goats_ls is not in the path.
The p2 rule of the plan was not evaluated by hand; the loop bench at the fast corner (68.1
degrees at 10 pF after section 10) stands for it. Every figure in sections 4 to 8 comes from the
schematic, and every figure in section 10 from the extracted core. The figures of the drawn core, from its extraction, are in the layout note (Amplifier
core layout, section 5).

## 12 Constant-gm input stage

The core now carries the input stage of Architecture, section 11, with the fixes of findings G1
and G3 (GOATS plan review, review of the constant-gm input stage and the guarded channel). Every
figure in sections 12.1 to 12.4 comes from the schematic core before it was drawn, and every
signoff run there carries `--schematic`. Those figures are of the core as first built, with a sink
of one reference current, a gn zero resistor of 2.7 kOhm and an output PMOS of 850 um. Section
12.5 gives the three changes made for the crossings, the attempts before them and the figures
after them, and the device descriptions of section 12.1 are of the core as it now stands. The
drawn core's figures stand in the README's results and in the datasheet, section 4.

### 12.1 Design

**Tail and current switch.** One PMOS tail of nine reference units, 84 uA at tt, feeds the PMOS
pair. The current switch xsw, eight units of the PMOS pair's own 32/1 um, sits beside the pair on
the tail node with its gate at vsw. It is twice one pair half at the same length, so it reaches
the pair's current density, and half the tail, at an input equal to vsw. Its current feeds a 1:1
NMOS mirror, xsteer to xtail_n, whose output is the NMOS pair's tail. Both pairs keep their units,
W and L (finding G3).

**Sink at the mirror.** The pairs run in moderate inversion, so their gm over current is highest
where each carries half the tail, and the sum of their gm peaks at the hand-over. A sink of two
reference currents, xdead, takes 18.6 uA of the switch current ahead of the mirror, so from the
hand-over up the NMOS pair carries the tail less 22%. That lowers the peak against the ends and,
with the Miller networks below, holds the phase margin into 10 pF alone at the hand-over (sections
12.3 and 12.5). Below the hand-over the sink holds steer at VSS.

**Top sources.** Each top source is a fixed part of five reference units, 46 uA at tt, and a
tracking part. A one-eighth NMOS copy of the mirror, xcopy_n, feeds the PMOS diode xtrack, which
xtrk1 and xtrk2 mirror 1:4, so each top source gains about half the NMOS tail. The branches then
carry 48 to 50 uA at tt at every input level (finding G1). A trickle of 0.5 uA, xtkeep, holds the
tracking mirror near its threshold while the NMOS tail is off. The fixed part is above the plan's
30 uA because it sets the slew wherever one side of the summing stage cuts off (section 12.3).

**Hand-over level.** vsw is an NMOS diode near the NMOS pair's density at the hand-over, on a 59
kOhm rppd resistor and fed with the reference current. The stack is referred to VSS, so the level
follows the NMOS threshold, and the drop across the resistor follows the reference, which an rppd
resistor sets as well. The following table gives the hand-over level and the margin of each tail
above its saturation voltage there, from operating points of the closed buffer into 10 pF parallel
1 kOhm. The window runs from the hand-over less the NMOS tail's margin to the hand-over plus the
PMOS tail's margin. The figures come from scratch decks in plain ngspice, outside the
configuration. At every corner the switch carries half the tail within 1 mV of vsw.

| Corner | MOS, VDD, temperature | Tail (uA) | vsw (V) | NMOS tail margin (V) | PMOS tail margin (V) | Window (V) |
|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C | 83.7 | 1.356 | 0.42 | 0.69 | 0.93 to 2.05 |
| slow | ss, 2.97 V, -40 C | 62.9 | 1.310 | 0.35 | 0.45 | 0.96 to 1.76 |
| fast | ff, 3.63 V, 125 C | 121.1 | 1.483 | 0.56 | 0.87 | 0.92 to 2.35 |
| ss_hot | ss, 2.97 V, 125 C | 88.0 | 1.459 | 0.49 | 0.35 | 0.97 to 1.81 |
| ff_hot_low | ff, 2.97 V, 125 C | 115.6 | 1.438 | 0.53 | 0.42 | 0.91 to 1.86 |
| tt_cold | tt, 3.3 V, -40 C | 74.1 | 1.308 | 0.38 | 0.72 | 0.93 to 2.03 |
| tt_hot | tt, 3.3 V, 125 C | 102.4 | 1.467 | 0.52 | 0.61 | 0.95 to 2.08 |

The window at slow reaches down to 0.96 V, against the plan's estimate of 1.27 V, as the NMOS
pair's gate-source voltage at the hand-over is 0.84 V there. The hand-over stays 0.35 V or more
inside both edges in every case. It rises by about 0.15 V from -40 C to 125 C, as the resistor's
drop grows with the reference faster than the diode's voltage falls.

**Class-AB control and left source.** xab_p at 12 um and xab_n at 4.8 um put the output stage's
idle at 0.37 mA at tt with a mid-supply input and no load, below the former 0.43 mA, to pay for
the steered tail. In the left branch xfl_p, 50/1 um, carries the branch and xfl_n, 1/2 um, under a
tenth of it, so left_top stays within 0.1 V of gp at idle and stays a low-impedance node at every
input level (section 12.3).

**Compensation.** The gp network is 1.35 pF with 3.5 kOhm, zero near 34 MHz, and the gn network
2.28 pF with 3.2 kOhm, zero near 22 MHz, against 1.5 pF with 3.2 kOhm and 2.0 pF with 4.8 kOhm
before. Into 10 pF parallel 1 kOhm the output stage has the most gain near mid-supply, and there
the zeros now lift the crossover less than before, which holds its spread over the input range.

**Output PMOS.** xout_p in goats_out is 1700/0.5 um, 17 times its replica xsp_out of 100 um, so
at a 90% input it sources 2.7 mA into 1 kOhm with 0.3 V across it and keeps its gain there
(section 12.5). The replica doubled with it holds the idle current.

**Current.** The following table gives the supply current at tt. The buffer figures come from a
scratch transient in plain ngspice of goats_bias and one buffer with a mid-supply input and no
load, averaged from 8 to 10 us over the core's and the output stage's own supplies, with each core
in turn, outside the configuration. The macro figure is `signoff sim signoff/goats.toml quiescent --corner
tt --schematic -j 2`.

| Figure | Former core | This core |
|---|---|---|
| Core (mA) | 0.239 | 0.333 |
| Output stage idle (mA) | 0.429 | 0.369 |
| One buffer, core and output stage (mA) | 0.668 | 0.702 |
| Whole macro with both buffers, iq_ma (mA) | 1.405 | 1.472 |

At a mid-supply input the tail's 84 uA runs through the switch to VSS, and the top sources carry
the fixed 92 uA and about 83 uA of tracking current, which flows on through the NMOS pair. The
copy branch takes 10.5 uA, the hand-over stack 9.3 uA, the cascode gate branches 4.7 uA each and
the class-AB reference stacks 36 uA. The cascode gate branches run at half the reference to save
current.

### 12.2 Figures at each corner

The following table gives every row through the buffer on the schematic core. The runs are
`signoff sim signoff/goats.toml gain bandwidth rails quiescent startup loop ugf_spread idle
--corner tt,slow,fast --schematic -j 2`, `offset --corner tt,slow,fast --schematic --samples 30
--at vin_frac=0.1,0.5,0.9 -j 2`, `powerdown powerup leakage --corner tt,slow,fast --schematic -j
2`, `isense_pair --corner tt,slow,fast --schematic -j 2`, and `system`, `pair` and `model` each
with `--corner tt --schematic -j 1`. The loop figures
are the worst of the six cases of vin_frac and cload, or the value named.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| gain_error_pct | 0.00017 | 0.00001 | 0.0010 | gain |
| offset_mv at 10%, 50%, 90% | 3.38, 4.32, 4.30 | 3.28, 4.18, 4.29 | 3.49, 4.33, 4.38 | offset |
| offset_mv sigma at 10%, 50%, 90% | 1.11, 1.42, 1.41 | 1.08, 1.37, 1.41 | 1.14, 1.42, 1.43 | offset |
| f3db_mhz | 20.6 | 17.6 | 27.2 | bandwidth |
| f3db_mhz at 125 C | | 29.1 | | bandwidth |
| pm_deg, worst of six | 80.2 | 81.7 | 76.9 | loop |
| pm_deg into 10 pF alone, worst of three | 70.6 | 74.0 | 65.6 | loop |
| loop_gain_db at 10%, 90% | 89.3, 94.6 | 89.6, 96.5 | 84.3, 87.9 | loop |
| ugf_mhz at 10%, 50%, 90% and the hand-over | 15.3, 20.5, 16.0, 20.6 | 13.3, 17.6, 13.9, 18.1 | 17.8, 23.3, 17.2, 23.4 | ugf_spread |
| ugf_spread | 1.343 | 1.368 | 1.359 | ugf_spread |
| handover_v | 1.356 | 1.310 | 1.483 | ugf_spread |
| idle_mid_ma | 0.369 | 0.256 | 0.560 | idle |
| idle_ratio at 10%, 90% | 0.94, 1.17 | 0.94, 1.20 | 0.95, 1.14 | idle |
| rail_low_error_mv | 0.43 | 0.31 | 0.78 | rails |
| rail_high_error_mv | 0.026 | 0.020 | 0.052 | rails |
| rail_top_error_mv | 0.90 | 0.90 | 0.97 | rails |
| iq_ma | 1.472 | | | quiescent |
| start_us | 1.020 | 1.027 | 1.010 | startup |
| idd_ua in power-down, worst of three pad levels | 0.0075 | 0.0049 | 0.238 | powerdown |
| sense_na and idd_ua with VDDL off | 0.0002, 0.0043 | 0.0000, 0.0026 | 0.118, 0.235 | powerup |
| leak_na | | | 1.78 | leakage |
| pair_error_mv and read_error_mv, static | 0.014, 0.034 | 0.014, 0.032 | 0.019, 0.044 | isense_pair |
| settle_ns and read_error_mv | 399, 0.033 | | | system |
| pair settle_ns and pair_error_mv | 438, 0.029 | | | pair |
| settle_error_pct and pair_settle_error_pct | -5.5, -4.5 | | | model |

Every row listed is met at every corner it ran at, and the stretch offset row (6 mV) as well. The
locked stretch bandwidth row (25 MHz) is met at fast alone (section 12.4).

The following table gives the same benches at the crossings, from `signoff sim
crossings/crossings.toml loop ugf_spread idle gain bandwidth --corner
ss_hot,ff_hot_low,tt_cold,tt_hot --schematic -j 2`.

| Figure | ss_hot | ff_hot_low | tt_cold | tt_hot |
|---|---|---|---|---|
| pm_deg into 10 pF alone, worst of three | 69.8 | 58.2 | 70.2 | 66.1 |
| loop_gain_db at 10%, 90% | 84.4, 84.9 | 83.7, 85.7 | 91.3, 99.1 | 85.1, 87.3 |
| ugf_mhz at 10%, 50%, 90% and the hand-over | 11.6, 16.0, 10.5, 15.6 | 17.0, 22.7, 15.0, 22.1 | 16.4, 21.5, 17.6, 22.1 | 14.3, 19.4, 13.5, 19.0 |
| ugf_spread | 1.524 | 1.513 | 1.348 | 1.441 |
| idle_ratio at 10%, 90% | 0.93, 1.10 | 0.93, 1.09 | 0.94, 1.21 | 0.94, 1.12 |
| f3db_mhz | 29.1 | 44.5 | 21.0 | 29.9 |

The phase margin into 1 kOhm is 65.5 degrees or more and the gain error 0.00092% or less at the
four crossings. The loop gain at 10% at ff, 125 C and 2.97 V is 83.7 dB, against 69.5 dB on the
former extracted core.

The phase-margin rows take 10%, 50% and 90% alone. Into 10 pF alone at the hand-over input the
margin is 61.5 degrees at fast and 60.2 degrees at ff_hot_low, from the loop bench's deck in plain
ngspice with vin_frac at the hand-over, outside the configuration.

The following table gives the slew at slow for a step from 10% to 90% of VDD through one channel
into 10 pF parallel 1 kOhm, and back, in V/us over each span of the pad voltage, from a scratch
deck in plain ngspice with each core in turn, outside the configuration.

| Span (V) | 0.4 to 0.8 | 0.8 to 1.2 | 1.2 to 1.6 | 1.6 to 2.0 | 2.0 to 2.4 | 2.4 to 2.6 |
|---|---|---|---|---|---|---|
| Rising, this core | 12.3 | 12.3 | 10.3 | 12.1 | 13.7 | 10.2 |
| Falling, this core | 8.1 | 8.9 | 11.4 | 9.2 | 8.7 | 11.9 |
| Rising, former core | 22.7 | 18.9 | 16.7 | 16.3 | 11.6 | 8.3 |
| Falling, former core | 10.7 | 11.1 | 11.4 | 11.6 | 12.3 | 14.9 |

From 20% to 80% of the step the average is 11.8 V/us rising and 9.5 V/us falling, and the pad is
within 2.4 mV of its final value 229 ns and 272 ns after the input step, against 193 ns and 245 ns
for the former core in the same deck.

### 12.3 Design failures

**Current of the plan's sizing.** The plan's tail of 100 to 110 uA with fixed parts of 30 uA gave
1.80 mA for the macro at tt (112 uA tail, 32 uA fixed parts, scratch run of the quiescent deck),
over the 1.6 mA row. Above the hand-over the tail's current runs to VSS through the switch while
the NMOS pair draws the same current again from the top sources, so the input stage takes about
twice the tail plus both fixed parts. The plan's budget compared this with the former currents at
a 10 uA reference and counted the NMOS tail twice. The fix is a tail of nine reference units,
cascode gate branches at half the reference and the output idle re-centred to 0.37 mA, which gives
1.472 mA.

**Operating point at low inputs.** At slow and 10% the loop deck's operating point failed to
converge and its figures came out empty, because with the switch off steer carried only leakage
and sat at an undefined level near 0.46 V. A 0.5 uA trickle into steer fixed it first. The sink
xdead now holds steer at VSS below the hand-over.

**Hand-over stack at half current.** With the stack at half the reference (103 kOhm) the loop
deck's operating point failed at slow and -40 C with 90% and 95% inputs. The stack now runs at the
full reference with 59 kOhm.

**Left floating source.** With xfl_n at the former 4/1 um, left_top fell from 2.43 V to 0.91 V
above the hand-over at tt and xfl_p turned off, because the mirror node sits near gn and xfl_n
took the whole branch in triode. With xfl_n at 2.5/1 um left_top followed gp, but xfl_p at 15 um
then carried under 1 uA at 90%, left_top became a slow node in the mirror's signal path, and the
crossover at slow and 90% fell from 14.4 to 11.9 MHz (scratch runs of the ugf_spread deck). With xfl_n at 1/2 um and xfl_p at 50 um, xfl_p now carries
the branch at every level.

**Phase margin into 10 pF alone at the hand-over.** With no sink and the gn network at 2.1 pF with
1.9 kOhm, chosen for the spread, the margin into 10 pF alone was 54.5 degrees at fast with the
hand-over input and 51.7 degrees at ff_hot_low with 50% (which lies at that crossing's hand-over),
and the spread was 1.36 (scratch runs of the loop deck), since the
pairs' gm peaks at the hand-over. The sink xdead now lowers the peak by taking one reference
current, and the gn network went to 2.28 pF with 2.7 kOhm and the gp network to 1.35 pF, which
gives 61.5 and 58.2 degrees with the spread held at 1.37 or less.

**Slew stall at the hand-over.** With the sink in place the rising step slowed to 4 V/us between
1.6 V and 2.0 V at slow. With the NMOS tail off, the tracking mirror's diode drifted to VDD and
took about 0.1 us to come down once the NMOS tail started, and the NMOS pair starved both branches
meanwhile. The trickle xtkeep and the tracking mirror at L = 1.5 um give 12.1 V/us over that span.

**Slew with the plan's fixed part.** With fixed parts of 3.5 reference units the slew at slow was
8.9 V/us rising from 2.0 V to 2.5 V. The NMOS pair, fully steered, draws its tail from one top
source, which carries only the fixed part and half the tail, so that branch cuts off and the other
slews at about twice the fixed part. Below the hand-over the falling step is limited by the fixed
part in the same way. The fixed parts are now 5 reference units, paid for by the idle. The falling
step stays under 10 V/us in parts (section 12.2).

### 12.4 Not met and not run

On the core as first built the spread of the crossover frequency was 1.44 to 1.52 at tt_hot,
ff_hot_low and ss_hot, over the plan's 1.4, and the phase margin into 10 pF alone 54.8 degrees at
ff_hot_low and 50% on the extracted core. Section 12.5 gives the attempts and the fix.

The bandwidth at mid-supply is 20.6, 17.6 and 27.2 MHz against 40.1, 31.8 and 49.4 MHz for the
former extracted core. At the sign-off corners mid-supply lies 0.17 V or more above the hand-over,
so one pair carries the tail less the sink there, where both pairs conducted before. The locked
stretch row of 25 MHz is missed at tt and slow, and the own stretch row at ss, 125 C holds at 29.1
MHz.

The falling slew at slow is 8.1 to 9.2 V/us over three spans, under the plan's 10 V/us. Settling
at tt is 399 ns against the 1000 ns row. The offset is 4.4 mV at most over 30 samples, against 3.4
mV for the former extracted core, within the 6 mV stretch row.

With the planted fault bias_resistor_short applied to a copy of goats_bias, the phase margin of
the six cases is 84.7 to 111 degrees at tt, slow and fast, so the phase_margin row no longer
catches it, while the gain error is 2.56%, 10.9% and 0.17% (`signoff sim signoff/goats.toml gain
--corner tt,slow,fast --schematic -j 2` on a patched copy of the tree). The fault therefore aims at
the gain_error row.

Not run on the core as first built were system, pair and the model bench at slow and fast,
pair_offset and shifter on the schematic. After the change of section 12.5 every row ran on the
drawn core in `signoff run signoff/goats.toml --release` of 2026-12-26, which ends SIGNOFF PASS
(README, section 2).

### 12.5 Crossover spread and light-load margin at the crossings

On the core as first built two rows missed at the core crossings of GOATS crossings, section 4:
ugf_spread (1.53 at ss_hot, 1.52 at ff_hot_low, 1.44 at tt_hot) and phase_margin_light (54.8
degrees at ff_hot_low and 50%). The following table gives the crossover frequency against the
input level at ss_hot on the schematic core, from the ugf_spread deck in plain ngspice with more
input levels, outside the configuration. The hand-over lies at 1.455 V, 49% of VDD.

| Input (% of VDD) | 10 | 30 | 50 | 70 | 85 | 90 | hand-over |
|---|---|---|---|---|---|---|---|
| Crossover (MHz), as first built | 11.6 | 12.0 | 16.0 | 13.6 | 13.3 | 10.5 | 15.6 |
| Crossover (MHz), after the fix | 11.4 | 11.8 | 14.4 | 12.6 | 12.7 | 10.9 | 13.8 |

Two causes add. Just above the hand-over both pairs still conduct and the sum of their gm peaks
(16.0 MHz against 13.6 MHz with the NMOS pair alone). From 85% to 90% the crossover falls by a
fifth, as the output PMOS sources 2.7 mA into 1 kOhm with 0.3 V across it and leaves saturation.
The section 12.4 reading of the 50% to 90% ratio as the NMOS pair alone was wrong, since 50% at
ss_hot lies 30 mV above the hand-over.

The following table gives each attempt, with the worst spread over 10%, 50%, 90% and the hand-over
into 10 pF parallel 1 kOhm and the worst phase margin into 10 pF alone over the same four inputs,
both over tt, slow, fast and the four core crossings. The figures come from the same deck on the
schematic core at each of the seven corners, outside the configuration, except where a signoff run
is named.

| Attempt | Change | Spread, worst | Margin into 10 pF alone, worst (deg) | Outcome |
|---|---|---|---|---|
| As first built | | 1.527 (ss_hot) | 58.1 (ff_hot_low) | both rows missed on the extracted core |
| 1 | sink xdead at two reference currents | 1.476 (ff_hot_low) | 60.3 (ff_hot_low) | the peak falls, but so does 90%, to 9.8 MHz at ss_hot |
| 2 | output PMOS 1700 um, replica unchanged | 1.382 (ff_hot_low) | 60.0 (ff_hot_low) | idle 0.481 mA and iq_ma 1.696 mA at tt, over the 1.6 mA row (`signoff sim signoff/goats.toml idle quiescent rails powerdown gain bandwidth --corner tt,slow,fast --schematic -j 6` on the changed tree, where the quiescent bench at slow also stopped with a time step too small) |
| 3 | output PMOS 1700 um and replica xsp_out 100 um | 1.386 (ss_hot) | 56.8 (ff_hot_low) | idle 0.376 mA at tt; the larger gp capacitance costs margin; with both at 1.5 times, 1.419 and 57.4 |
| 4 | attempt 3, sink at two reference currents and gn resistor 3.2 kOhm (12 um) | 1.348 (ff_hot_low) | 61.1 (ff_hot_low) | adopted |

A fifth case, attempt 4 with the gn capacitor at 2.62 pF (42 um), gave 1.322 and 63.5 degrees,
but its crossover at slow and 50% fell to 15.1 MHz, near the 15 MHz bandwidth row, and it was not
taken.

The following table gives the rows of the drawn core at the core crossings after the fix, from the
commands of GOATS crossings, section 4, on the extracted core.

| Row | ss_hot | ff_hot_low | tt_cold | tt_hot | Limit |
|---|---|---|---|---|---|
| ugf_spread | 1.326 | 1.355 | 1.227 | 1.312 | at most 1.4 |
| phase_margin_light (deg) | 70.1 | 57.8 | 68.0 | 64.2 | at least 55 |
| phase_margin (deg) | 72.3 | 63.4 | 81.3 | 75.5 | at least 55 |
| loop_gain_ends (dB) | 85.2 | 83.0 | 92.7 | 85.5 | at least 70 |
| bandwidth (MHz) | 28.2 | 41.5 | 21.0 | 30.5 | at least 15 |
| idle_ratio | 0.92 to 1.10 | 0.93 to 1.10 | 0.93 to 1.22 | 0.94 to 1.13 | 0.7 to 1.4 |

The following table gives the schematic rows at the sign-off corners after the fix, from `signoff
sim signoff/goats.toml gain bandwidth rails quiescent startup loop ugf_spread idle powerdown
powerup leakage isense_pair --corner tt,slow,fast --schematic -j 6`. Every row of that run is met
but the locked stretch bandwidth row at tt and slow.

| Figure | tt | slow | fast | Before the fix |
|---|---|---|---|---|
| f3db_mhz | 20.2 | 17.0 | 27.1 | 20.6, 17.6, 27.2 |
| f3db_mhz at 125 C | 29.6 | 27.1 | | 29.1 at slow |
| iq_ma | 1.470 | | | 1.472 |
| idle_mid_ma | 0.378 | 0.261 | | 0.369, 0.256 |
| ugf_spread | 1.255 | 1.248 | 1.242 | 1.343, 1.368, 1.359 |
| pm_deg into 10 pF alone, worst of three | 70.5 | 74.1 | 65.3 | 70.6, 74.0, 65.6 |

The fix costs slew. The following table gives the slew at slow for a step from 10% to 90% of VDD
through one channel into 10 pF parallel 1 kOhm, and back, in V/us over each span of the pad
voltage, from the scratch deck of section 12.2 with each core in turn, outside the configuration.

| Span (V) | 0.4 to 0.8 | 0.8 to 1.2 | 1.2 to 1.6 | 1.6 to 2.0 | 2.0 to 2.4 | 2.4 to 2.6 |
|---|---|---|---|---|---|---|
| Rising, after the fix | 12.1 | 12.0 | 8.9 | 11.1 | 10.1 | 9.6 |
| Falling, after the fix | 7.7 | 8.1 | 8.6 | 7.9 | 8.3 | 11.2 |
| Rising, as first built | 12.3 | 12.3 | 10.3 | 12.1 | 13.7 | 10.2 |
| Falling, as first built | 8.1 | 8.9 | 11.4 | 9.2 | 8.7 | 11.9 |

The larger sink takes most of the loss from 1.2 V to 2.4 V, where the NMOS pair carries the tail
less the sink, and the larger gate of the output PMOS the rest. The pad is within 2.4 mV of its
final value 256 ns and 285 ns after the input step, against 228 ns and 255 ns before, inside the
plan's settling budget (Architecture, section 5).
