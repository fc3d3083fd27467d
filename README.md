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

RESULTS_TABLE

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
