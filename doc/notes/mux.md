# Mux, level shifter and ladder

Every figure in this note comes from the schematic.

## 1 Transmission gate

Each channel is one goats_tg, an hv NMOS (4/0.6 um, two fingers) in parallel with an hv PMOS
(1/1 um). The size is set by the leakage row. A selected node collects the off current of the
seven other channels through its own gate, so one off gate may leak about a seventh of the
2 nA limit. At ff, 125 C and 3.63 V the model gives about 39 pA/um of channel current for the
NMOS at L = 0.6 um and about 106 pA/um for the PMOS at L = 0.5 um, plus about 27 pA/um of PMOS
junction and gate-induced drain leakage on each side. The PMOS is therefore kept long, and the
NMOS carries the lower half of the input range.

The following figures come from the leakage bench, `signoff sim signoff/goats.toml leakage
--corner fast -j 2 --out build/mux`, with every gate driven by its own goats_ls and the bus
loaded by copies of the core's input gates.

| Figure | fast (nA) | Limit (nA) |
|---|---|---|
| leak_single_na | 0.197 | |
| leak_selected_na | 1.391 | |
| leak_na | 1.391 | 2 |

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
leakage margin is only 30%.

## 2 Level shifter

goats_ls is a cross-coupled hv latch (pull-downs 4/0.6 um, pull-ups 1/3 um) behind an lv input
inverter on vddl, with hv output inverters so the TG gates do not load the latch. The pull-down
gate sees only VDDL, so the latch is sized at sf, -40 C, VDD = 3.63 V, VDDL = 1.08 V. A MOS
capacitor from setb to VDD and one from set to VSS tip the latch to out low whenever VDD rises
before the input is valid.

The shifter bench (`benches/shifter.spice`) runs at the three sign-off corners through
`signoff sim signoff/goats.toml shifter`, where the own row shifter_drive holds the ratio to 2
or more. The two shifter crossings, which no sign-off corner reaches, were run with plain
`ngspice -b` on a copy of signoff's corner header (the first twelve lines of a `run.sp` that
signoff writes) with the process and supplies changed, followed by goats_ls, goats_tg and the
deck. Delays are from the input's midpoint
to out at VDD/2, with one goats_tg as load. The power-up state is the highest out level over
three orders of the supplies (VDDL first, VDD first, both together) with the input low.

| Case | Pull-down (uA) | Pull-up (uA) | Ratio | tplh (ns) | tphl (ns) | Power-up out (V) |
|---|---|---|---|---|---|---|
| tt | 157.0 | 28.5 | 5.51 | 0.98 | 4.03 | 0.21 |
| slow | 97.6 | 25.0 | 3.91 | 1.28 | 4.48 | 0.27 |
| fast | 200.7 | 29.1 | 6.89 | 0.87 | 4.20 | 0.12 |
| sf, -40 C, 3.63 V, 1.08 V | 116.6 | 43.4 | 2.69 | 1.42 | 3.88 | 0.25 |
| fs, -40 C, 3.63 V, 1.08 V | 154.3 | 40.2 | 3.84 | 1.11 | 3.47 | 0.24 |

The pull-up at sf is 1.74 times that at the slow corner, and the pull-down there is 2.69 times
the pull-up. Note that the bench's pull-down and pull-up devices are copies of xn1 and xp1 and
must be kept equal to them.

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

## 4 Design failures met

**First gate leaked over the limit.** A first TG of NMOS 10/0.6 um and PMOS 20/0.5 um leaked
2.28 nA at ff, 125 C with one gate alone, before the seven-channel case was counted. The sweep
in section 1 set the present size.
