# GOATS

GOATS is the analog test-access macro of an optical-link transceiver on IHP SG13G2. It connects
one of eight internal nodes (five sense nodes and the 10%, 50% and 90% taps of an rppd ladder)
through a transmission-gate mux to a rail-to-rail unity-gain buffer, which drives one analog pad
for the production tester into 10 pF parallel 1 kOhm. The buffer's complementary NMOS and PMOS
input pairs fold into one shared cascode summing stage, so the input reaches both rails, and a
Miller-compensated class-AB push-pull stage drives the pad through an rppd series resistor with
feedback taken at the pad. A beta-multiplier reference biases the buffer, cross-coupled level
shifters drive the mux, and a SystemVerilog controller on the 1.2 V logic holds the 4-bit test
register and sequences the selects with break-before-make.

## 1 Block diagram

```
  sense0..4 ──┐   ┌─────────────┐
  ladder taps ┼──►│ 8 x TG      ├─ bus ─► inp ┌───────────────┐ gp,gn ┌─────────┐ out  Rs   pad
  10/50/90 %  ┘   │ (goats_tg)  │             │ goats_amp_core├──────►│goats_out├──/\/\──┬──► tester
                  └──▲──────────┘       ┌────►│ inn       Cm  │◄─out──│ clamps  │        │  10 pF || 1 k
                     │ on/onb x8        │     └──▲────────────┘       └─────────┘        │
               ┌─────┴──────┐           └──────────────────── feedback at the pad ───────┘
  clk,rst_n ──►│ goats_ctrl ├─sel[7:0],en─► 9 x goats_ls (1.2 V to 3.3 V)
  pd, tr_* ───►│ (1.2 V)    │                  │ en_h/en_hb ──► goats_bias (ibn, ibp) ──► core
               └────────────┘                  └────────────► goats_ladder enable
```

The leaf blocks are hand-written SPICE subcircuits in `cells/`. `netlist/goats_buffer.spice`
joins the core and the output stage, and `netlist/goats_analog.spice` is the whole analog macro
with estimated wire loads. The controller is `rtl/goats_ctrl.sv`, and the benches are plain
ngspice decks in `benches/`.

## 2 Results

The following table gives every row of the specification and the project's own rows, with the
worst figure at each corner. Every figure comes from the schematic (no block is drawn yet), in
the sign-off run `make check` of 2026-12-25 with signoff 1.6c. The rows that the specification
takes on the extracted amplifier (gain error, bandwidth, phase margin) are held to the
schematic until the core is drawn. Offset is abs(mean) + 3 sigma over 30 seeded samples,
worst of 10%, 50% and 90% of VDD, and phase margin is the worst of its six cases.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| Gain error (%) | at most 0.1 | 0.0053 | 0.0034 | 0.030 | schematic |
| Offset (mV) | within 12 | 8.2 | 7.5 | 9.1 | schematic, mismatch |
| Offset, stretch (mV) | within 6 | 8.2 | 7.5 | 9.1 | schematic, mismatch (missed) |
| -3 dB bandwidth (MHz) | at least 15 (stretch 25) | 34.5 | 27.8 | 42.8 | schematic |
| Phase margin (deg) | at least 55 | 71.9 | 75.4 | 67.0 | schematic |
| Settling to 0.1% (ns) | at most 1000 | 362 | 410 | 312 | whole circuit |
| Read error, function_tt and function (mV) | at most 12 | 0.09 | 0.09 | 0.78 | whole circuit |
| 10% tap ratio error (% of VDD) | within 0.4 | +0.021 | +0.016 | +0.012 | whole circuit |
| 50% tap ratio error (% of VDD) | within 0.4 | -0.003 | -0.008 | +0.002 | whole circuit |
| 90% tap ratio error (% of VDD) | within 0.4 | -0.029 | -0.034 | -0.028 | whole circuit |
| Off-channel leakage (nA) | at most 2, fast only | | | 1.39 | schematic |
| Quiescent current (mA) | at most 1.6, tt only | 0.958 | | | schematic |
| Reference start-up (us) | at most 5 | 1.011 | 1.016 | 1.004 | schematic |
| Model against transistors, settling (%) | within 20 | | | | model not built (pending) |
| Controller bench and reset test | no failure | | | | not built (pending) |
| Controller flow, violations and slack | none, slack at least 0 | | | | not built (pending) |
| Read at 0 V into 1 kOhm (mV), own row | at most 12 | 0.22 | 0.16 | 2.77 | schematic |
| Read at VDD - 0.25 V into 1 kOhm (mV), own row | at most 12 | 0.05 | 0.01 | 0.12 | schematic |
| Read at VDD into 100 kOhm (mV), own row | at most 12 | 0.80 | 0.79 | 0.86 | schematic |
| Shifter pull-down over pull-up, own row | at least 2 | 5.5 | 3.9 | 6.9 | schematic |
| Test register read back, wrong codes, own row | 0 | 0 | 0 | 0 | whole circuit |

The whole circuit is every analog block in transistors with the controller's source running in
ngspice through d_cosim. Both planted circuit faults (a start-up device on the wrong node, two
sense channels crossed) are caught in the same run. Everything not yet built or not yet met
stands in `signoff/pending`, which `make check` prints. The readable range into 1 kOhm is 0 V to
VDD - 0.25 V.

## 3 Use

The project needs the machine's `signoff` command, ngspice 45 with the kit's OSDI models,
Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's
sign-off. A run is signed off only when its last line is SIGNOFF PASS; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the controller for ngspice's d_cosim from source |
| `make sim` | runs the whole circuit at the typical corner and prints its figures |
| `make check` | runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make check` is the test command, and CI runs it through `.ci/run`.
