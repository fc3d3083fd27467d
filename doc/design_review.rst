=================
GOATS plan review
=================

1 Result
========

The plan was reviewed before any circuit was drawn, by readers who had only the
requirements and the plan, and again later from the plan and the specification
alone. Both reviews worked by hand calculation and reading. A third review ran
the landed first circuit with decks outside the project, at the three corners
and at crossings. Each case below held, and the design carries its fix. The
last column names the bench, row, test or planted fault that shows the fix.

The following table lists the cases of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A signed figure meets a one-sided row by its sign. A loop gain of 50 dB
       at the slow corner gives a slope error of -0.32%, which a maximum of 0.1
       passes. Leakage and supply current read negative in one order too.
     - serious
     - Every one-bound figure is a magnitude. gain_error_pct is
       abs(1 - slope) x 100, leak_na is the largest abs(I) over both orders,
       iq_ma is the positive average supply current.
     - gain, leakage and quiescent benches (each takes abs in the deck's own
       measure lines, so no project script is involved)
   * - R2
     - The drawn core had no DRC, LVS or extraction check, so the extracted
       rows could run on the schematic for ever.
     - serious
     - The drawn core gets its own configuration of kind analog with a locked
       row, and its layout key goes into the main configuration.
     - signoff/goats_core.toml with DRC, LVS, extraction and
       core_phase_margin on the extracted core at every corner, with the
       planted fault core_pair_drain_crossed caught by LVS; the core's layout
       key in signoff/goats.toml puts the extraction under every bench
   * - R3
     - The wake hold applied only after pd fell. Leaving reset with pd low, a
       write closed a channel 300 ns after en rose, against a bias wake of up
       to 2.1 us.
     - moderate
     - One ready flag gates every select. Reset and pd clear it, and it sets
       32 cycles after en rises.
     - controller testbench, row logic_bench, with the cases reset_exit,
       pd_in_break and write_in_wake; planted fault break_one_cycle fails
       logic_bench; reset test, row logic_reset; controller in the system
       bench (reset exit, a write during wake, reads)
   * - R4
     - The level shifter's worst case was misnamed. At sf, -40 C, VDD 3.63 V
       and VDDL 1.08 V the PMOS pull-up is 1.75 times stronger than at the
       slow corner.
     - moderate
     - The shifter is sized at that crossing with its pull-down at least twice
       its pull-up.
     - own row shifter_drive at the three corners; the crossing itself runs
       outside CI in make crossings (sf_cold and fs_cold in the crossing
       record)
   * - R5
     - The offset budget was too thin. With a sigma of 3 mV a 30-sample
       estimate reads over 12 mV in 6 to 15% of seed sets.
     - moderate
     - Sigma is held to 2.5 mV, the summing stage to 1.5 mV referred, with
       mirrors of 90 um2 or more.
     - offset row, 30 samples at each corner
   * - R6
     - The non-dominant pole rule left out the output gate capacitance of
       about 4 pF, giving 38 to 47 degrees at the fast corner.
     - moderate
     - p2 = gm2 Cm / (C1 C2 + Cm (C1 + C2)) is checked at the fast corner, with
       the typical mid-supply unity-gain frequency at 20 to 25 MHz.
     - loop bench, six cases at every corner
   * - R7
     - Above about 2 V only the NMOS pair steers, and its slew of 4 to 9 V/us
       at the slow corner took settling to 0.84 us.
     - moderate
     - The NMOS tail alone is sized for 10 V/us at the slow corner.
     - system bench settle_ns at every corner
   * - R8
     - A two-pole model with slew falls about 17% short of the transistors
       without the select-path delay and slow tails, and 27% short with the
       mid-supply unity-gain frequency.
     - moderate
     - The model adds the select-path delay, one slow pole, the loop at 90%,
       and separate slew rates for each half of the step.
     - model bench, row model_settling at every corner (-0.11, -11.65 and
       +1.13% at tt, slow and fast in signoff run signoff/goats.toml
       --release of 2026-12-25); the loop and slew are taken at the level
       where the step ends, and the slow pole is fitted to the transistors'
       large step
   * - R9
     - The kit's bondpad model is an empty placeholder, so 0.2 to 0.5 pF of
       pad is missing from the 1 pF case.
     - moderate
     - Every bench adds 0.3 pF of pad metal at the pad.
     - loop bench at 1 pF, and every bench that loads the pad
   * - R10
     - A node above about 92% of VDD cannot be read into 1 kOhm within 12 mV.
     - moderate
     - The readable range into 1 kOhm is 0 to VDD - 0.25 V. The system bench
       reads sense nodes inside 10% to 90% of VDD.
     - system bench, rails bench (review case 3 below)
   * - R11
     - The stretch bandwidth of 25 MHz is out of reach with a 10 kOhm gate on
       0.5 pF of bus.
     - moderate (stretch)
     - The gate is sized from a leakage sweep at the fast corner, and the bus
       pole is kept above three times the buffer bandwidth.
     - bandwidth_stretch row, leakage row
   * - R12
     - The kit rates hv gates to 3.3 V at L of 0.6 um (NMOS) and 0.5 um (PMOS),
       and the supply reaches 3.63 V.
     - note
     - Every hv device that sees the full rail keeps those lengths.
     - device lengths in each cell, read at each change

The following table lists the cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The whole circuit read one sense node and the taps, so a swap of two
       sense channels or of two shifter outputs would reach the tester
       unseen.
     - serious
     - The system bench selects all eight channels, with five sense voltages
       spaced well over 12 mV apart, and compares the pad with each channel's
       own source.
     - system bench, rows function_tt and function; static read bench, row
       read_static; planted fault sense_channels_swapped (channels 2 and 3
       crossed) fails read_static (594 to 726 mV over the corners, signoff run
       signoff/goats.toml --release of 2026-12-26)
   * - S2
     - Leakage was judged for one off gate, but a selected node takes the
       leakage of seven.
     - moderate
     - The leakage bench also measures the current into a selected node with
       the seven other channels off and the other nodes at the opposite rail,
       in both polarities, and leak_na is the worst case.
     - leakage bench, row leakage
   * - S3
     - No bench applied an input near either rail, so the rail-to-rail input
       was unproven.
     - moderate
     - Reads at 0 V and VDD - 0.25 V into 1 kOhm and at VDD into 100 kOhm.
       The input stage held at all three corners, so no circuit change was
       needed.
     - rails bench, own rows rail_low, rail_high and rail_top at every
       corner; the rails bench at every crossing in make crossings

The following table lists the cases of the review of the first circuit, which
was run on the landed netlists with decks outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With VDD up and VDDL at 0 V for 5 us, each shifter's set node floated
       to about 1.5 V and every outb sat half on (2.41 V at tt). VDD drew
       0.76 mA at tt, and sense nodes at opposite rails exchanged up to 4.8 uA
       through half-on gates. The shifter bench watched out alone, which
       stayed low.
     - serious
     - Two weak cross-coupled NMOS keepers (0.3/1 um) hold each shifter's
       power-up state while VDDL is absent, with out low and outb at VDD.
     - powerup bench, own rows powerup_sense (2 nA) and powerup_supply
       (5 uA) at every corner; own row shifter_keeper; shifter bench at the
       sf_cold and fs_cold crossings
   * - C2
     - In power-down with the pad held at VDD/2 through 1 kOhm, class_n and
       class_p floated and xab_n conducted between the gp and gn switches, so
       VDD drew 18.7 uA (tt), 64 uA (slow) and 0.9 uA (fast).
     - serious
     - Two switches take class_n to VSS and class_p to VDD in power-down.
       Every other path from VDD to VSS passes a device that a power-down
       switch holds off.
     - powerdown bench with the pad at 0, VDD/2 and VDD, own rows
       powerdown_supply (1 uA, tt and slow) and powerdown_supply_fast (5 uA)
   * - C3
     - Offset was 9.1 mV of 12 at the fast corner and 10% input, with a sigma
       near 3 mV. The kit's length mismatch of about 3 nm a device, which does
       not shrink with area, gave the PMOS pair at L = 0.5 um 2.4 mV of sigma.
       The bottom mirror and the top sources came next.
     - moderate
     - Both pairs are held at L of 1 um or more (NMOS 96/1.5 um, PMOS
       128/1 um), the PMOS tail carries 50 uA, the bottom mirror is 4 um long,
       and xfl_p is doubled so that xcasp1 leaves triode.
     - offset and offset_stretch rows, 30 samples at each corner, on the
       extracted core; attempts in the amplifier note, section 5
   * - C4
     - Bandwidth at ss, 125 C and 2.97 V was 24.8 MHz on the schematic, under
       the stretch 25 MHz, before extraction.
     - moderate (stretch)
     - The NMOS pair moves to W/L of 64, the PMOS tail to 50 uA and the
       Miller resistors to 3.2 kOhm.
     - own stretch row bandwidth_slow_hot on the extracted core; ss_hot in
       the crossing record

The review of the first circuit also found that the tap step settles with a slow
tail of about 1.3 mV at tt, which decays over some 300 ns inside the 0.1% band.
The model carries it as one slow pole of about 115 ns, whose amplitude is
fitted to the transistors' large step, and the model bench holds the result to
model_settling. The model does not carry the bus disturbance that the buffer's
input makes during the slew (Real-number model, section 10).

The second pad, for differential observation of the receiver's bias currents,
was reviewed in the same way before it was built, by a reader who had the
specification and the built design. The following table lists its cases and
the light-load phase margin that the build added.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pair's error is absolute, so it weighs most on the smallest
       current. At the fast corner 5 uA reads as about 46 mV, and a pair
       offset of 5.4 mV at 3 sigma is 12% of that reading.
     - serious
     - Small currents are also read a second way, as two reads of pad B (t_k,
       then ret on channel 4), which cancels most of pad B's offset.
     - make pair-mismatch, both methods at 5 uA with 30 seeded samples at
       each corner (pair 3.59 mV and two reads 0.23 mV at worst, abs(mean) + 3 sigma, make pair-mismatch of 2026-12-25); the pair note, section 4
   * - P2
     - Cutting each buffer to about 0.65 mA through the class-AB sources alone
       lowers the loop gain at fast and 10% from 70.7 to 63.2 dB, because the
       summing stage's PMOS cascode loses headroom as gp rises.
     - moderate
     - The cut is taken in the output devices' ratio to the core's replicas
       (17 for the PMOS, 27 for the NMOS) and in the reference, 8.7 uA from
       10 uA, which lowers every summing current at the fast corner. The class-
       AB sources are unchanged.
     - own row loop_gain_ends, at least 70 dB at 10% and 90% at every corner
       (70.9 dB at worst, fast and 10%, signoff run signoff/goats.toml -j 5 of 2026-12-25); quiescent row with both paths biased (1.405 mA at tt);
       phase_margin and core_phase_margin
   * - P3
     - A tap or ret read on bus A with its bus-B gate off collects the
       leakage of nine off gates, about 1.77 nA against 2 nA, which the
       seven-gate leakage bench did not model.
     - moderate
     - The leakage bench carries the nine-gate case in both polarities. It
       passes, so the gate keeps its size.
     - leakage row at the fast corner (1.784 nA with the nine-gate case, signoff run signoff/goats.toml -j 5 of 2026-12-25)
   * - P4
     - The pair offset is the difference of two buffer offsets. With the 15%
       spread of a 30-sample sigma and 0.5 mV of mean, 12 mV holds only if
       each buffer's sigma is 2.3 mV or less.
     - moderate
     - Each buffer's sigma is about 1.3 mV on the drawn core, so no change was
       needed.
     - pair_offset row, 30 samples at the three taps and every corner
       (5.41 mV at worst, tt and the 10% tap, signoff run signoff/goats.toml -j 5 of 2026-12-25)
   * - P5
     - No row read pad B on channel 4, so channel 4 wired to t0 would pass,
       and the two-read method does not cancel the offset across input
       regions.
     - moderate
     - The pair bench also reads pad B alone on channels 4 to 7 (ret and the
       taps), judged in the same figure as the pair reads.
     - pair_function_tt and pair_function (0.166 mV at worst, signoff run signoff/goats.toml -j 5 of 2026-12-25); the static
       read bench also reads pad B alone on ret, the taps and t0 to t3 (row read_static); planted fault
       pair_channel_wrong_node caught by read_static (46.1 to 54.5 mV over the corners, signoff run signoff/goats.toml --release
       of 2026-12-26), as it was by pair_function_tt (50.1 mV at tt)
   * - L1
     - Into 10 pF with no resistive load, a tester whose input is
       high-impedance, the extracted core's phase margin was 54.0 degrees at
       the fast corner before the power cut and 52.4 after it, because the
       output pole sits at the idle current.
     - moderate
     - The drawn core's gn Miller network grows from 1.5 pF and 3.2 kOhm to
       2.0 pF and 4.8 kOhm, which puts its zero near 17 MHz. An earlier
       attempt that added the branch in goats_out, outside the drawn core, met
       the row and was not kept.
     - own row phase_margin_light at every corner (58.0 degrees at worst, fast and 50%, signoff run signoff/goats.toml -j 5 of 2026-12-25); four attempts
       in the amplifier note, section 10.4

The constant-gm input stage and the guarded channel were reviewed in the same
way before either was built, by a reader who had the specification and the
built design (GOATS plan review, review of the constant-gm input stage and the
guarded channel). The input stage is now built. The following table lists the
review's cases, with the build's run for each that the input stage covers, and
marks the cases whose parts are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With fixed top sources the cascode branches' current falls from about
       80 uA at a 10% input to 28 uA at mid-supply, so the class-AB control
       moves and the macro would draw about 1.95 mA against the 1.6 mA row.
     - serious
     - Each top source is a fixed part plus half the NMOS tail, copied from
       the switch's mirror, so the branches carry 48 to 50 uA at tt at every
       input level. The build's fixed part is 46 uA, not the plan's 30 uA,
       since it sets the slew, and the tail is 84 uA, since the plan's 100 to
       110 uA drew 1.80 mA.
     - own row idle_ratio at 10% and 90% (0.93 to 1.21 over the three corners);
       quiescent row (1.470 mA at tt); phase_margin_light at 10%, 50% and 90%
       (63.2 degrees at worst, fast), signoff run signoff/goats.toml --release
       of 2026-12-26 after the crossing changes (Amplifier, section 12.5)
   * - G2
     - The guarded channel's T2 leaks at its bus-side diffusions, and the
       nominal leakage bench misses the channel current at a 3-sigma offset,
       2.1 to 2.6 nA against 2 nA.
     - serious
     - Section 12 of the plan budgets each part, and a run outside CI repeats
       the read-node case on 30 mismatch samples.
     - not built yet: the guarded channel is the next issue's part, and the
       leakage row holds today's unguarded channel (1.78 nA at fast)
   * - G3
     - The pairs run in moderate inversion, so the sum of their gm peaks at
       the hand-over, about 1.35 with two thirds of the gate area.
     - moderate
     - The gate area stays as built, and the spread is held at 1.4 over 10%,
       50%, 90% and the hand-over input.
     - own row ugf_spread (1.24 to 1.25 over the three corners, signoff run
       signoff/goats.toml --release of 2026-12-26); 1.23 to 1.36 at the four
       core crossings (GOATS crossings, section 4), after a larger sink, a
       larger output PMOS and a retuned gn network (Amplifier, section 12.5)
   * - G4
     - goats_out's proposed row is set by the core's loop, and a
       capacitance-only extraction gives a resistor block's DC figures as its
       schematic.
     - moderate
     - goats_out's row is the phase margin; taps and ret are drawn with no
       current in the wire to their channel, and a script reads the gradient
       errors.
     - not built yet: the drawn output stage and leaf blocks are later
       issues' parts
   * - G5
     - A one-cycle tap50 pre-charge inside a two-cycle gap shares an edge with
       the old or new select.
     - moderate
     - The gentle read takes two gaps.
     - not built yet: the gentle read is not planned for a build
