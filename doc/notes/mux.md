# Mux, level shifter and ladder

Every figure in this note comes from the schematic.

## 1 Transmission gate

Each channel is one goats_tg, an hv NMOS (4/0.6 um, two fingers) in parallel with an hv PMOS
(1/1 um). The size is set by the leakage row. With the second pad a tap or ret has a gate on
each bus, so the worst node is one that bus A reads while its gate on bus B is off. It collects
the off current of eight gates on bus A (seven channels and TG 8, or eight channels for ret) and
of its own gate on bus B, so one off gate may leak about a ninth of the 2 nA limit. At ff, 125 C
and 3.63 V the model gives about 39 pA/um of channel current for the NMOS at L = 0.6 um and
about 106 pA/um for the PMOS at L = 0.5 um, plus about 27 pA/um of PMOS junction and gate-
induced drain leakage on each side. The PMOS is therefore kept long, and the NMOS carries the
lower half of the input range.

The following figures come from the leakage bench, `signoff sim signoff/goats.toml leakage
--corner fast -j 2 --out build/mux`, with every gate driven by its own goats_ls and each bus
loaded by copies of the core's input gates. Each case runs in both orders, node at one rail
and the far sides at the other, and leak_na is the largest magnitude of all of them.

| Figure | Case | fast (nA) | Limit (nA) |
|---|---|---|---|
| leak_single_na | one off gate | 0.197 | |
| leak_selected_na | sense node read on bus A, eight off gates on bus A | 1.588 | |
| leak_nine_na | tap or ret read on bus A, eight off gates on bus A and its own on bus B | 1.784 | |
| leak_na | worst of the three | 1.784 | 2 |

The nine-gate case is 9.1 times the single gate, so the gates add with little interaction. The
plan review (Review of the second pad, finding P3) estimated 1.77 nA for it. It passes with 11%
to spare, and the TG keeps its size.

The on-resistance is taken from the shifter bench (see section 2 for how it was run), with the
gate held on at the shifter's output levels and a 10 mV drop across it.

| Corner | At mid-supply (kOhm) | Worst from 10% to 90% of VDD (kOhm) |
|---|---|---|
| tt | 1.28 | 19.4 |
| slow | 1.29 | 25.5 |
| fast | 1.45 | 18.0 |

The mid-supply figure meets the 2 kOhm that the bus pole asks for. Above about 60% of VDD only
the PMOS conducts, and the resistance there reaches 25.5 kOhm on the slow corner. Doubling the
PMOS width would halve that at a cost of about 0.25 nA of leakage. It was not done, because the
nine-gate case leaves only 11% of leakage margin.

## 2 Level shifter

goats_ls is a cross-coupled hv latch (pull-downs 4/0.6 um, pull-ups 1/3 um) behind an lv input
inverter on vddl, with hv output inverters so the TG gates do not load the latch. The pull-down
gate sees only VDDL, so the latch is sized at sf, -40 C, VDD = 3.63 V, VDDL = 1.08 V. A MOS
capacitor from setb to VDD and one from set to VSS tip the latch to out low whenever VDD rises
before the input is valid. Two weak hv NMOS keepers (0.3/1 um), cross-coupled from set and setb
to VSS, then hold that state while VDDL is off. Without them nothing pulls set down, and the
leakage of its pull-up lifts it to mid-rail (section 5).

The shifter bench (`benches/shifter.spice`) runs at the three sign-off corners through
`signoff sim signoff/goats.toml shifter --corner tt,slow,fast -j 2 --out build/mux`, where the
own row shifter_drive holds the pull-down to at least twice the pull-up. The two crossings of
the sizing case, which no sign-off corner reaches, run through the crossing configuration with
`signoff sim crossings/crossings.toml shifter --corner sf_cold,fs_cold -j 2 --out build/mux`.
Delays are from the input's midpoint to out at VDD/2, with one goats_tg as load. The power-up
state is the highest out level over three orders of the supplies (VDDL first, VDD first, both
together) with the input low. The following table gives the figures of the schematic.

| Case | Pull-down (uA) | Pull-up (uA) | Ratio | tplh (ns) | tphl (ns) | Power-up out (V) |
|---|---|---|---|---|---|---|
| tt | 157.0 | 28.5 | 5.51 | 1.00 | 3.92 | 0.21 |
| slow | 97.6 | 25.0 | 3.91 | 1.31 | 4.32 | 0.28 |
| fast | 200.7 | 29.1 | 6.89 | 0.89 | 4.18 | 0.13 |
| sf, -40 C, 3.63 V, 1.08 V | 116.6 | 43.4 | 2.69 | 1.43 | 3.72 | 0.26 |
| fs, -40 C, 3.63 V, 1.08 V | 154.3 | 40.2 | 3.84 | 1.14 | 3.33 | 0.25 |

The pull-up at sf is 1.74 times that at the slow corner, and the pull-down there is 2.69 times
the pull-up.

A keeper must not stop the latch from flipping. While xn1 pulls setb down against xp1, setb
settles at a low level, and set rises only if xp2 then beats the keeper xk2 with both gates at
that level. The bench finds the gate voltage at which the keeper takes over from xp2 (keeper
trip) and the own row shifter_keeper holds it at least 0.5 V above the low level. The bench also
prints the drop of outb below VDD while VDD is up and VDDL is off (powerup_outb_drop_v), which
stays under 1 uV in every case below. The following table gives the figures of the same runs.

| Case | Low level (mV) | Keeper trip (V) | Margin (V) |
|---|---|---|---|
| tt | 48 | 1.29 | 1.24 |
| slow | 46 | 1.18 | 1.14 |
| fast | 53 | 1.38 | 1.32 |
| sf, -40 C, 3.63 V, 1.08 V | 81 | 1.42 | 1.34 |
| fs, -40 C, 3.63 V, 1.08 V | 59 | 1.34 | 1.28 |

Note that the bench's pull-down, pull-up and keeper devices are copies of xn1, xp1, xp2 and xk2
and must be kept equal to them.

## 3 Ladder

goats_ladder is ten rppd units of 2/77 um (10 kOhm at typical) between a PMOS switch of
160/0.5 um at the top and an NMOS switch of 60/0.6 um at the bottom. The figures below come from
a scratch operating-point deck run with plain `ngspice -b` on signoff's corner headers. That
deck is not part of the project, and the system bench's tap-ratio rows are the checked figures.
Tap errors are given in % of VDD.

| Corner | Current (uA) | Top switch (Ohm) | Bottom switch (Ohm) | 10% tap | 50% tap | 90% tap |
|---|---|---|---|---|---|---|
| tt | 33.0 | 37 | 31 | +0.024 | -0.003 | -0.030 |
| slow | 27.3 | 44 | 27 | +0.018 | -0.008 | -0.034 |
| fast | 39.6 | 35 | 38 | +0.033 | +0.001 | -0.030 |

## 4 Receiver current sense

goats_isense holds four rppd sense resistors of the ladder's unit (2/77 um, 10 kOhm at typical)
from t0 to t3 to one return ret, and a diode-connected hv NMOS lift from ret to VSS. The lift
keeps ret between about 0.3 and 1.0 V for a total receiver current of 20 to 400 uA at every
corner, so both ends of a resistor stay clear of the low rail and the receiver's mirror keeps
its headroom. The lift's length is 1 um, and its width was set from DC sweeps of the device
alone at 20 and 400 uA. The following table gives ret at the ends of the current range for each
size tried.

| Lift W/L (um) | tt 20 uA | tt 400 uA | slow 20 uA | slow 400 uA | fast 20 uA | fast 400 uA |
|---|---|---|---|---|---|---|
| 60/0.6 | 0.653 | 0.897 | 0.750 | 0.968 | 0.517 | 0.812 |
| 100/1 | 0.636 | 0.897 | 0.733 | 0.969 | 0.497 | 0.809 |
| 200/1 | 0.604 | 0.810 | 0.704 | 0.889 | 0.455 | 0.706 |
| 300/1 (taken) | 0.586 | 0.768 | 0.690 | 0.852 | 0.433 | 0.657 |
| 200/2 | 0.610 | 0.884 | 0.711 | 0.961 | 0.463 | 0.789 |

The lowest level comes at 20 uA on the fast corner and the highest at 400 uA on the slow corner.
At 300/1 um the two ends keep 0.13 V and 0.15 V inside the window. At 100/1 um and below the top
keeps only about 30 mV, and the longer 200/2 um device lies close to that. The taken size at
four crossings outside the sign-off corners (ss and fs at 125 C, ff and sf at -40 C) stays
between 0.456 and 0.827 V.

A DC sweep of the whole cell, with the receiver's 5, 20, 50 and 100 uA scaled together from 20
to 400 uA in total, gives the figures below. It runs in a scratch configuration equal to
`signoff/goats.toml` with one more bench, and the deck is not part of the project. The top of t3
is taken at the receiver's own currents, 175 uA in total.

| Corner | ret at 20 uA (V) | ret at 175 uA (V) | ret at 400 uA (V) | t3 at 100 uA (V) |
|---|---|---|---|---|
| tt | 0.586 | 0.701 | 0.768 | 1.699 |
| slow | 0.690 | 0.790 | 0.851 | 1.878 |
| fast | 0.433 | 0.576 | 0.657 | 1.493 |

The top of t3 reaches 1.88 V at the slow corner, which leaves the receiver's PMOS mirror 1.09 V
at 2.97 V.

The block's shortest bench, `crossings/isense.spice`, sets 5 uA and then 100 uA on each input
(20 and 400 uA in all) and prints ret at both and VDD less the top of t3 at 100 uA. `make
crossings` of 2026-12-25 runs it at the seven crossings, where ret stays between 0.433 V (ff at
125 C, 20 uA) and 0.851 V (ss at -40 C, 400 uA) and the mirror keeps at least 1.03 V (slow
corner). The crossing record holds it to 0.3 V, 1.0 V and 0.7 V as its rows isense_ret_low,
isense_ret_high and isense_headroom.

## 5 Design failures met

**First gate leaked over the limit.** A first TG of NMOS 10/0.6 um and PMOS 20/0.5 um leaked
2.28 nA at ff, 125 C with one gate alone, before the seven-channel case was counted. The sweep
in section 1 set the present size.

**Latch left floating with VDDL off.** With VDD ramped over 1 us and VDDL held at 0 V, every
select and en at 0 V and the sense nodes alternately at 0 V and VDD behind 1 kOhm, set rose to
about 1.5 V within 3 us in every shifter, because with no VDDL both pull-downs are off and
nothing held set low against the leakage of xp2. Each outb inverter then sat half on (off0 at
2.41 V at tt), so VDD drew 0.76 mA and the sense nodes exchanged 0.79 uA through the half-on TG
PMOS devices (tt, `signoff sim signoff/goats.toml powerup --corner tt -j 1 --out build/pu` on
the first latch). The shifter bench's VDD-first case watched only out, which stayed low, and
its outb dropped 0.91 V below VDD at tt. The fix is the pair of cross-coupled keepers of
section 2, which turn the latch into a full CMOS latch on VDD that holds its power-up state
without VDDL. The following table gives the keeper sizes tried at tt and at the sf and fs
crossings, with delays in ns, from the shifter bench through a scratch configuration that
included `signoff/goats.toml` and the two crossing corners now held by the crossing
configuration.

| Keeper W/L (um) | tplh tt | tphl tt | tplh sf | tphl sf | tplh fs | tphl fs |
|---|---|---|---|---|---|---|
| none (first latch) | 0.98 | 4.03 | 1.42 | 3.88 | 1.11 | 3.47 |
| 0.5/10 | 1.26 | 6.04 | 1.92 | 5.76 | 1.48 | 5.21 |
| 0.3/4 | 1.05 | 4.49 | 1.55 | 4.22 | 1.21 | 3.81 |
| 0.3/2 | 1.02 | 4.15 | 1.48 | 3.90 | 1.16 | 3.51 |
| 0.3/1 (taken) | 1.00 | 3.92 | 1.43 | 3.72 | 1.14 | 3.33 |

The keeper's gate loads the other side of the latch, so the long keepers slowed the falling
edge by up to 50%. At 0.3/1 um the delays stay within 3% of the first latch or below them, and
the keeper trip level still lies more than 1.1 V above the low level in every case. The power-up
bench now gives the figures below in the whole macro, from
`signoff sim signoff/goats.toml shifter leakage quiescent startup powerup powerdown gain loop
bandwidth rails --corner tt,slow,fast -j 1 --out build/after`, held by
the own rows powerup_sense (at most 2 nA) and powerup_supply (at most 5 uA).

| Corner | Largest sense-node current (nA) | VDD current (uA) |
|---|---|---|
| tt | 0.0002 | 0.0013 |
| slow | 0.000004 | 0.0003 |
| fast | 0.109 | 0.178 |

