ACARDET design-review table
===========================

The findings of the reviews of ACARDET: the review of the plan (R1 to R12), the second review of the plan
(S1 to S3), the review of the first cut (V1 to V3), the review of the signed-off design (readings on real
parts, W1 to W5, and layout findings, L1 to L5), the review of the repaired core (M1 to M3), the review
of the drawn-macro plan (D1 to D5), the review of the four-tap plan (Q1 to Q7), the review of the
four-tap mode and the readings (F1 to F3) and a finding on the datasheet's placement rule (P1). Each row
gives the failing case, its severity, the fix or the reason for none, and the bench, row, test or
recorded run that covers it. Rows are named as in the configurations under signoff/, and figures as in
doc/datasheet.md, doc/design.md and doc/verification.md, where each names its run.

Severity: high, a binding row would fail or a figure would be wrong without a check failing; medium, a
margin, a budget, the run time or a figure off by about 1%; low, a stretch row, an estimate or the
documents alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - RF lowers the detector's level, and the chopper sent FDET to the non-inverting side in phase 0: the
       reading was negative and the square-law fit took the log of a negative number.
     - high
     - CHOP = 0 routes FREP to INA and FDET to INB (cells/chopper.spice), so the reading is positive.
     - rows function_tt and gain (chain.gain_v2 > 0); benches/measure.py fails the squarelaw bench on a
       non-positive reading (tests/test_measure.py, SquareLaw.test_non_positive_reading_fails,
       Chain.test_swapped_phases_give_a_negative_reading); the model's gain test in tests/rtl/tb_acardet.sv
       (readings at 5 to 30 mVrms within 0.5 dB of k Vrms^2, so a factor of 2 or a sign slip fails); the
       planted fault tests/faults/chopper_phases_swapped.patch, which fails the row model.
   * - R2
     - The body capacitance of the megohm feedback resistors put a pole inside the loop's crossover, so
       the phase margin fell under 45 deg.
     - high
     - Seven of the ten R2 units sit in an n-well tied to the driven end, and a 20 fF MIM spans each R2
       (cells/amp.spice).
     - row stability (benches/stability.sp, the cell's own feedback network with the Tian probe at the
       op-amp's output) at every corner; `make crossings` at passives high and low.
   * - R3
     - With a 50 fF tap the coupling divider left about 3.5 V^-1 at ff_hot.
     - high
     - Ccp = 200 fF (cells/tap.spice); the detector node stays near 12 fF.
     - rows gain and core_gain at ff_hot; rows il_active and il_powerdown.
   * - R4
     - A diode in moderate inversion rectifies about 0.6/(n Vt): about 4 V^-1 at ff_hot.
     - high
     - Diode W/L = 24 (two 3/0.25 um units), inversion coefficient about 0.1 at every corner.
     - rows gain and core_gain at every corner.
   * - R5
     - The loading of the filters by the amplifier's input resistors was counted as averaged by the
       chopper; it is not.
     - medium
     - R1 = 500 kOhm, about 5 (rd + Rf); loading 0.81 to 0.83, the same on both inputs.
     - row gain at ff_hot; the core bench loads each filter with its chopper switch and input resistor.
   * - R6
     - The powered-down current could not fail: the bench's ideal sink drove the bias pin away and hid the
       leakage.
     - high
     - The mirror's input branch stays on IBIAS; the bench's kit NMOS sink cannot pull below VSS and has a
       0 V ammeter at the pin; the measurement fails below -1 nA or with the pin outside the rails.
     - row idd_powerdown; tests Current.*; the planted fault tests/faults/opamp_park_rail.patch.
   * - R7
     - The sequencer sampled en only on the clock: with the clock stopped the count survived power-down,
       and a short en glitch left ready high over a dropped bias.
     - high
     - rst_n or en low clears everything asynchronously; en passes two flip-flops before the count.
     - rows logic_bench and logic_reset (bench rtl: tests/rtl/tb_acardet_seq.sv and
       tests/rtl/tb_acardet.sv, stopped clock, half-clock en pulse and drop, power-down in a count, reset
       test); the planted fault tests/faults/seq_chop_not_cleared.patch, which fails logic_bench.
   * - R8
     - Small levels sit at solver tolerance, and zero readings taken with other steps than the RF ones
       do not cancel the solver's error.
     - medium
     - The zero reading keeps the RF source at zero amplitude with the same step; tolerances chosen by a
       convergence run (V3).
     - the convergence runs in doc/design.md (section Solver settings and run time).
   * - R9
     - The square-law sweep with the sequencer's phases and a wake per level cost 2 to 4 core-hours.
     - medium
     - flatness and squarelaw drive CHOP from the bench with short phases and wake once.
     - the CI CPU total printed by .ci/run (V2).
   * - R10
     - The noise stretch (50 uV) cannot be met with this gain: kT/C of the filters and the amplifier's
       resistors give about 120 uV.
     - low
     - None: meeting it needs Cf 8 pF and R1 under 46 kOhm, which breaks the gain row. The limit is not
       moved.
     - stretch row noise, printed unmet (signoff/pending: noise_stretch).
   * - R11
     - The model row compared the absolute OUT, so a model with a 25% gain error passed within 5%.
     - high
     - model_err_pct compares the tester's readings at 30 mVrms (half-difference, zero subtracted), the
       model's parameters coming from block simulations at the corner (benches/model.py).
     - row model at every corner; tests/test_model_bench.py; the planted fault
       tests/faults/chopper_phases_swapped.patch (the transistors' reading changes sign, the model's
       does not: 200.6% at tt on a patched copy, 2026-12-24).
   * - R12
     - The wake-up sub-budgets did not fit, and in power-down the amplifier pulled FREP down through the
       closed chopper.
     - medium
     - Cf 3 pF with Rf 60 kOhm (tau about 0.31 us); the chopper opens in power-down.
     - row wakeup at every corner.
   * - S1
     - SETTLE and PHASE sized for a 10 MHz clock are too short at the 50 MHz that the tester may use:
       ready would rise before OUT has settled.
     - high
     - Counts sized for 50 MHz; the chain bench clocks the sequencer at 50 MHz.
     - the project's rows settle_margin and phase_settled at every corner.
   * - S2
     - The model's compression leaves out the amplifier's clipping, which dominates at high levels.
     - medium
     - The model's OUT is clamped in each phase to the floor and ceiling simulated on the loaded amplifier
       at that corner; the highest unclipped level is in the datasheet.
     - make clip (outside CI, 2026-12-24): the model against the transistors at 100 mVrms within 0.14%
       at every corner; highest unclipped level 68 mVrms at ss_cold (doc/datasheet.md, Clipping;
       doc/verification.md).
   * - S3
     - The wake-up figure had no settling band, and the usual reading (2% of OUT's whole step) is some
       20 times too loose.
     - medium
     - t_wake_us ends when OUT last enters 2% of the RF's change of the phase-0 output around its settled
       value.
     - row wakeup; tests Chain.test_known_answer, Wake.*.
   * - V1
     - Output headroom over mismatch: the class-A stage's ceiling copied one small PMOS master and spread by
       about 53 mV (1 sigma) at ss_cold, while VREF (0.48 V) sat 0.22 V under it, so the highest reading
       state cleared the ceiling by only 2.4 sigma.
     - high
     - VREF 0.36 V, the middle of the swing at ss_cold; the master is two 1/2 um PMOS units at 2 uA and
       every PMOS bias unit is 1/2 um, so the ceiling's sigma at ss_cold fell from 67 to 32 mV
       (cells/opamp.spice, benches/bench_env.inc).
     - the project's row output_headroom (bench headroom, 30 fixed-seed samples at tt, ss_cold and
       ff_hot, mean less 3 sigma at least 120 mV); the runs before and after in doc/verification.md; the
       crossings; the datasheet's clip level (make clip).
   * - V2
     - CI took 41 minutes and 227 core-minutes on 8 cores; with the model bench and the extracted core it
       would not finish on a 2-core machine within 120 minutes.
     - high
     - Converged tolerances with the largest step that holds (V3), PHASE 180 cycles, 2 us phases in the
       flatness and square-law benches, bench plans that start awake from the operating point, and the
       core's shift against its operating point; .ci/run prints its CPU total.
     - the CPU total that .ci/run prints: 40.9 core-minutes and 6.9 minutes on 8 cores in the
       clean-clone run at commit 34b5128 (2026-12-24), where the settings and plans of commit 360e8a2
       come to about 95 core-minutes on the same machine. Earlier clean-clone runs on other machines
       took 139.2 and 146.7 core-minutes, and 227 in the first cut. The CPU of each bench at tt is in
       doc/design.md (Run time), and the former plans' in doc/verification.md.
   * - V3
     - With reltol 1e-3, vntol 1e-6 and abstol 1e-12 the rectified shift was 6 to 11% low at 30 mVrms and
       2 dB low at 5 mVrms, in every gain and square-law figure.
     - high
     - Tolerances and the largest step chosen for each RF bench by convergence runs: chain, flatness,
       squarelaw and the model's reference 1e-4, 1e-9, 1e-14 at 1/5 of the RF period (the chain with
       xtrtol 7); core and the model's core run 1e-5, 1e-10, 1e-15 at 1/10.
     - the convergence runs in doc/verification.md (Solver settings): half the step moves no gain by
       more than 0.26% and no square-law error by more than 0.005 dB, and the 3 mVrms reading by 0.47%.
       A tenth of the tolerances at the fixed step (trtol 70) moves no figure by more than 0.04%. The literal tenth-tolerance
       runs fall under ngspice's step control and read up to 0.82% off, which is recorded there.
   * - W1
     - One reading carries about 0.88 mV rms of noise at OUT at tt, against readings of 1.7 to 2.2 mV at
       5 mVrms over the corners. The benches are noiseless transients, and the datasheet's procedure took
       one reading a level, which cannot hold +-1 dB below about 10 mVrms on a part.
     - high
     - benches/noise.sp writes OUT's noise density by device, and benches/measure.py weighs the parts
       ahead of the chopper and those of the amplifier as the tester's four windows do (doc/design.md,
       Reading noise). The model bench gives the readings to average at 3, 5, 10 and 30 mVrms at each
       corner, and the datasheet's procedure averages 80 readings at 5 mVrms (70 needed at ff_hot). The
       model carries a seeded white noise at OUT (OUT_NOISE) sized from the same sigma, and its tester
       records 100 readings a level.
     - row averages_5mv (41, 30 and 70 readings, at most 100, .noise estimate, CI at commit 95d8990);
       tests/test_noise.py (a white density gives 0.707 mV for 1 uV/sqrt(Hz) in either pattern, a 1/f
       density against a closed form, the patterns in both orders, missing and garbled files); the rtl
       bench's case "averaged reading at 5 mVrms with reading noise" (4 averages of 80 readings within
       1 dB, the noise at 0.6 of the reading, and its sigma within 15%).
   * - W2
     - Above the clip level every input read the same, which step 5 turned into a legal 65 to 73 mVrms,
       so 100 mVrms and 1 Vrms passed as normal parts. The stated unclipped level took no mismatch.
     - high
     - Step 6 of the procedure flags a reading with a state within 0.05 V above the floor or 0.12 V under
       the ceiling (benches/tester.svh for the model's tester and the rtl bench, benches/model.py for the
       transistors). The headroom bench prints each sample's room for the RF, and doc/clip_levels.py
       gives the unclipped level of the mean part and of the part at 3 sigma. The datasheet's range is
       the latter, 47 mVrms at ss_cold.
     - the rtl bench's case "over range" (30 mVrms not flagged in the plain and the mismatch copy,
       100 mVrms and 1 Vrms flagged); tests/cases/rtl/tester_functions.sv through
       tests/test_rtl_bench.py and OverRange in tests/test_model_bench.py (each band's edge, every
       position, a NaN); tests/test_clip_levels.py; `make clip` at commit 95d8990, where the transistors'
       states at 100 mVrms are flagged at every corner (doc/verification.md).
   * - W3
     - The model's compression between 30 mVrms and the clip was compared with the transistors nowhere,
       since the 100 mVrms check compares two clip levels that both come from the transistors.
     - medium
     - The bench model_50mv runs the model and its transistor reference at 50 mVrms at ss_cold, where
       the detector's I0 compression is largest.
     - row model_50mv (1.48%, at most 5%, CI at commit 95d8990).
   * - W4
     - OUT's ceiling was 72 copies of the bias into 10 kOhm, so a bias 10% low took about 70 mV off it,
       and no IBIAS tolerance was stated. In power-down the bench's bias still flows through VDD.
     - high
     - The second stage has 80 units (cells/opamp.spice), the op-amp's stage 2 budget, so its ceiling
       with the bias 10% low at ss_cold is where the 72-unit stage had it at the nominal bias. The
       datasheet states IBIAS as 1 uA +-10%, the pin's voltage at the corners (0.52 to 1.16 V), and that
       the tester turns the bias source off with EN in power-down.
     - row output_headroom_low_bias (189.7 mV at 0.9 uA at ss_cold, at least 120, CI at commit 95d8990;
       the 72-unit stage gave 102.9 mV, doc/failures.md); the current bench's v_ibias_on_v and
       v_ibias_off_v (tests/test_measure.py, Current.test_pin_voltage_in_each_state).
   * - W5
     - The procedure did not say when the RF may change. The phase after an RF step read 2.5% low at
       ss_cold in the model's 2 us reference phases (doc/failures.md).
     - medium
     - Step 4 of the procedure: the RF changes at a CHOP edge, and a phase in which it changes otherwise
       is discarded. Step 6 discards the reading after an over-range one as well.
     - the row phase_settled (the chain changes the RF 2 ns after a CHOP edge and reads the next phase,
       0.59% of the RF's change at ss_cold); the model's tester and the rtl bench change the RF at CHOP
       edges in every reading. The procedure's text has no check of its own.
   * - L1
     - Magic's sky130A rules place the MIM top plate after metal4, so the extraction counts the metal4
       over a MIM's own top plate as coupling to its bottom plate (9.5 fF from RF to DET on the tap,
       about 147 fF on each filter node), which the top plate shields on silicon. The extracted gain
       reads about 1% high.
     - medium
     - The design notes give the correction by hand where they explain the extracted capacitances
       (doc/design.md, Drawn core). From alpha = Ccp/(Ccp + Cdet), the silicon gain is 0.992, 0.994 and
       0.990 times the extracted gain at tt, ss_cold and ff_hot, and the filters' extra capacitance moves
       their settling, not the gain. The datasheet states the factor. The sign-off extraction is not
       changed.
     - the hand figure in doc/design.md. No check covers it, since signoff's extraction keeps the
       capacitance.
   * - L2
     - DET reached the tap's top plate through one via3 and one via2, and all four diodes reached VSS
       through one mcon, one via1 and one via2, so one void would leave a die with no gain, or with its
       diode sources on the substrate alone.
     - high
     - layout/acardet_core.tcl (commit 202a3ee): each tap's top-plate strap reaches its metal2 bus (DET,
       DETR) through 2 x 2 arrays of via3 and via2, and the diodes' substrate rings have two ground ties,
       one at each diode row, each of 2 x 2 cuts of mcon, via1 and via2 to the replica tap's bottom plate
       on VSS.
     - DRC (the kit's KLayout deck and Magic's full rules), LVS and core_gain in
       signoff/acardet_core.toml, which show the arrays drawn legally and connected. Nothing covers the
       redundancy itself, since no check models a void.
   * - L3
     - The RF pin was a metal3 square under DET's metal4 plate, so a via stack dropped on the pin at
       assembly would short RF to DET.
     - high
     - layout/acardet_core.tcl (commit 202a3ee): the RF pin sits on a metal3 tab of the detector tap's
       bottom plate, beyond the upper edge of its top plate and clear of DET's metal4. The replica's tap
       has the same tab on VSS, so the two taps stay mirror images.
     - DRC and LVS in signoff/acardet_core.toml (the pin on the RF net). Nothing checks an assembly,
       since the macro is not drawn.
   * - L4
     - The mirror's detector and replica branches sit 22.86 um apart as single units, while the
       netlist's comment said they were interleaved. A 1% current error moves DET by about 0.4 mV, which
       the zero reading removes.
     - low
     - cells/mirror.spice (commit dd15c75): the replica branch's comment says that it is drawn on the
       other side of the input device from the detector branch. The branches are not split.
     - nothing. LVS in signoff/acardet_core.toml checks the devices and nets, not their placement or a
       comment.
   * - L5
     - One DET wire crossed the gate of a replica diode unit, the one unit with a foreign wire over its
       gate.
     - low
     - layout/acardet_core.tcl (commit 202a3ee): each diode drain is brought out of the array on its
       own metal1, the top row upward and the bottom row downward, and joined to the DET and DETR buses
       on metal2 outside the array, so no wire passes over a foreign gate.
     - DRC, LVS and core_gain in signoff/acardet_core.toml for the new wiring. Nothing checks which
       wires pass over a gate.
   * - M1
     - The repairs of L2 to L5 moved the extracted gain 0.3 to 0.4% below the figures that the README
       and the datasheet gave (clean-clone CI run with the repairs, 2026-12-24).
     - medium
     - The README gives no figure and points to the datasheet. The datasheet's figures are refreshed from
       the clean-clone CI run of the step that changes them, and name that run: now commit 34b5128,
       with the repaired layout and the present bench settings.
     - the datasheet's figures against the spec/values.csv of that CI run, read figure by figure.
   * - M2
     - L1 was not said in the design notes, and this table had no rows for L1 to L5.
     - low
     - As L1, and rows L1 to L5 in this table, each with what covers it.
     - doc/design.md (Drawn core, Metal4 over the MIM plates) and this table.
   * - M3
     - The tap's linearity on the line was never stated. At 1 Vrms DET swings about +-1.3 V and the
       diodes' junctions clamp it, which puts about -40 dBc of third harmonic and 0.14 dB of compression
       on the line, active or powered down.
     - medium
     - The datasheet states the highest line level at which the tap stays transparent (harmonics at most
       -60 dBc, compression at most 0.05 dB, active and powered down, every corner): 0.5 Vrms.
     - `make linearity` (bench linearity of signoff/linearity/acardet_linearity.toml, 0.1, 0.3, 0.5 and
       1 Vrms at tt, ss_cold and ff_hot, 2026-12-25) and doc/datasheet.md (Linearity on the line).
   * - D1
     - Magic's own netlist keeps every unit, finger and shorted dummy: the op-amp's 29 instances become 147
       devices, and every RF bench that holds the op-amp would run 2 to 2.5 times slower.
     - medium
     - The op-amp is simulated from the project's own extracted netlist (`make layout`, layout/extract.tcl):
       ext2spice merges the parallel units with m and mult equal to the count, and the shorted dummies are
       dropped, which leaves the schematic's 29 devices. The network's 22 units extract as 22 devices and
       keep Magic's own netlist.
     - the extracted key of acardet_opamp in signoff/acardet.toml, acardet_quad.toml and
       acardet_opamp.toml; the chain at tt took 179 s of CPU with both leaves drawn against 187 s with
       their schematics (doc/design.md, Drawn leaves in the macro benches); the CPU total that CI prints.
   * - D2
     - A fault that patches a drawn leaf's schematic alone no longer reaches the simulation, which reads the
       netlist extracted from the unchanged GDS.
     - high
     - tests/faults/opamp_park_rail.patch patches layout/acardet_opamp.tcl as it patches cells/opamp.spice,
       and its fault is built with `make layout`, so LVS still matches and the extracted op-amp carries
       the slip.
     - acardet's faults check (spec:idd_powerdown); a copy with the patch gave 12.81 uA powered down at tt
       against 1 uA (doc/design.md, Drawn op-amp).
   * - D3
     - Capacitance from OUT to INP is positive feedback, about 0.9 deg of phase margin lost a fF at ff_hot,
       and the wires between network and op-amp lie in no leaf.
     - high
     - INP is shielded by VREF metal2 on both sides and VREF metal3 over it; the network's INN and INP leave
       its bottom edge at x = -10 and +10 um, where the op-amp's leave its top edge, so the assembly abuts
       them. Extracted coupling into INP from OUT, its well, C2N and the inverting string is 0.28 fF in the
       network and 0.03 fF from OUT in the op-amp, against 2 fF.
     - signoff/acardet_amp_net.toml and acardet_opamp.toml (extraction, 2026-12-25, doc/design.md, Drawn
       network and Drawn op-amp); the macro's peaking row stands in signoff/pending (acardet_macro) until
       the macro is assembled.
   * - D4
     - LVS compares no resistor body and the kit's res_high_po has no body-voltage term, so the network's
       DC ratio reads 10 with its OUT well on VSS.
     - high
     - The network's own row is its phase margin from the stability deck with the network extracted, and
       its planted fault ties the OUT side's well to VSS in the layout script alone.
     - row net_phase_margin of signoff/acardet_amp_net.toml (71.1, 73.0 and 68.1 deg, at least 60) and
       its fault tests/faults/amp_net_out_well_on_vss.patch (40.9, 42.5 and 40.1 deg on a copy).
   * - D5
     - An op-amp left open-loop sits on a rail at DC, and an ideal element closing its loop would stand in
       for the network.
     - medium
     - The op-amp's own row is a0_db from the stability deck, inside its real network into 10 pF and
       10 kOhm, with the op-amp extracted.
     - the a0 row of signoff/acardet_opamp.toml (93.1, 94.0 and 90.6 dB, at least 80).
   * - Q1
     - No row checked which line codes 0, 1 and 3 select: a decoder that swaps taps 0 and 3, or closes
       two taps together, passed every planned row, since the function row tries sel = 2 alone and
       crosstalk was judged on a core bench with no selector.
     - high
     - The bench quad_select runs the macro with CHOP and SEL from the bench, 5, 10, 20 and 30 mVrms on
       lines 0 to 3 at once and SEL stepped 0 to 3, and holds each tap's reading within 5% of the single
       tap's at its own line's level. Crosstalk stays on the core bench quad_xtalk, with all four lines in
       phase, which is its worst case: the mux works at DC after the filters, so the only path at RF is
       the coupling ahead of them (doc/design.md, Four-tap mode, Benches and rows, gives the reasons for
       this departure from the plan). The selector's own bench counts the gates on the wrong side in
       each settled state.
     - row quad_select (2.72%, at most 5%, tt, `signoff run` of signoff/acardet_quad.toml on 2026-12-25);
       the planted fault tests/faults/selector_taps_swapped.patch, which fails it; row quad_crosstalk;
       row quad_selector_decode; tests/test_quad_measure.py (QuadSelect: each tap against the single tap, a
       low tap in either place, swapped taps, a missing zero run, a tap never read, a level the single tap
       never read).
   * - Q2
     - A sel change inside the settle count ran the switch count alone and raised ready 3.66 us after
       en, against a wake-up of 3.36 us at ss_cold.
     - high
     - Before the first ready a change of sel restarts the switch wait and leaves the settle count
       running; the sel flip-flops are cleared by rst_n alone (rtl/acardet_quad_seq.sv).
     - row quad_settle_margin (the whole macro with its sequencer at tt, SEL written 2 us after EN);
       the cases "sel change in the settle count", "sel change with en low" and "reset with sel at 10
       and en high" of tests/rtl/tb_acardet_quad_seq.sv, and "SEL changed from 0 to 2 late in the settle
       count" of tests/rtl/tb_acardet_quad.sv, through the row quad_logic_bench.
   * - Q3
     - READY stayed high with the old tap for 2 to 3 clocks after SEL changed, and for ever with the
       clock stopped, so a tester that polls READY right after writing SEL read a phase twice.
     - high
     - READY is ready_q AND (sel == sel_ready), with sel_ready a copy of sel_q that moves only while
       ready_q is low, so that READY falls with the pins and no runt pulse follows. The datasheet's
       procedure waits for READY's next rising edge after writing SEL.
     - the cases "sel change in a phase" (READY low at once), "sel change with the clock stopped" (READY
       falls within 1 ns) and "sel pulse between two edges" of tests/rtl/tb_acardet_quad_seq.sv, through
       the row quad_logic_bench; the planted fault tests/faults/quad_seq_ready_not_gated.patch, which
       fails that row.
   * - Q4
     - The quad's schematic, built from the shared cells that lost their wire loads when the single core
       was drawn, would read the gain about 8% high at ff_hot, settle the filters fast, and show no
       crosstalk, since the line-to-line coupling is the only path.
     - high
     - cells/quad_core.spice carries the quad's own estimated loads and the coupling from each line's
       stub to its neighbours' DET nodes, started from the single core's extraction and scaled for the
       quad's routes (doc/design.md, Four-tap mode, Core and its estimated loads). The shared cells do
       not change.
     - rows quad_gain, quad_leak, quad_crosstalk and quad_switch. They are schematic with estimated
       loads: no drawn quad checks the estimates.
   * - Q5
     - The planned rows would cost about 26 to 36 core-minutes of CI, against 20 for the mode.
     - medium
     - CHOP and SEL come from the bench wherever the sequencer is not under test, quad_settle_margin and
       quad_switch come from the function row's run, quad_model from quad_select's, and the rows that
       a reason allows run at tt alone. The selector's logic set most of a macro step's cost, so its
       second design holds 124 MOSFETs against the first's 176, with the same gates in the same states
       and dead times at least the first's.
     - the CPU total that CI prints, and each bench's CPU in doc/design.md (Solver settings and run time
       of the four-tap benches): 18.4 core-minutes for the mode (`signoff run` of
       signoff/acardet_quad.toml at commit 778ebe9, 2026-12-25), against 22.0 with the first selector on
       the same machine. A machine as slow as that of 2026-12-24 would take about 30.
   * - Q6
     - The insertion-loss target was a capacitance (60 fF for 0.02 dB), which bounded nothing.
     - low
     - The target is 0.02 dB on each line, active and powered down, whatever tap is selected.
     - rows quad_il_active and quad_il_powerdown (limit 0.2 dB, the specification's).
   * - Q7
     - Each side of the selector has five switches, so four are open, not three; their leakage appears as
       I (Rs || R1) and the half-difference cancels it, not the zero reading.
     - low
     - Text corrected in doc/design.md (Four-tap mode, Selector).
     - row quad_selector_leak (five open switches on a side, at most 1 nA).
   * - F1
     - The over-range bands sit at each corner's nominal floor and ceiling. With the bias 10% low, a part
       whose own ceiling lies under the ceiling's band can clip in phase 0 while phase 1 is still clear of
       the floor's band, so a level between its clip and the floor's band reads low with no flag.
     - high
     - A symmetry test beside the bands: a reading is flagged when |(V1a - V0a) + (V1b - V0b)| exceeds 2%
       of the reading plus 8 mV. The fraction is about 17 times the transistors' largest asymmetry at
       30 mVrms over the corners (0.12% at ss_cold on the chain bench), and the 8 mV about 4 sigma of the
       sum's noise in one reading. benches/tester.svh holds it for the model's tester and the rtl bench,
       and benches/model.py applies it to the transistors' states (doc/datasheet.md, Clipping).
     - `make clip`, bench clip_low_bias and row clip_flagged_low_bias (signoff/clip/acardet_clip.toml,
       outside CI): the 30 headroom samples at ss_cold with the bias 0.9 uA at 55 mVrms. Sample 23, own
       ceiling 0.657 V, clips with the bands clear, its sum is -21% of its reading and the test flags it;
       no clipped part is left unflagged (op-amp and network schematic, 2026-12-25). With both drawn
       (commit c6922c2) every sample's own ceiling lies above the band and none clips at 55 mVrms, so
       that run does not reach the test. At 30 mVrms no part of the 30 is flagged, at either bias
       (bench symmetry_30mv). The rtl bench's case "symmetry" (in CI), the cases of
       tests/cases/rtl/tester_functions.sv, and tests/test_model_bench.py (Symmetry, ClipFlags).
   * - F2
     - Crosstalk was judged with every line at the selected line's 30 mVrms, while a neighbour louder than
       the selected line is the usual case. The coherent cross term grows with the level ratio, and the
       shared replica's leak with its square.
     - medium
     - quad_xtalk adds line 1 at 30 mVrms under the other three at 300 mVrms (20 dB), and prints the
       reading's move. The datasheet states the coupling as isolation figures, the cross term per unit of
       the level ratio and the leak as the line level it reads like, with the rule that the other lines'
       RF stays fixed over a tap's RF and zero pairs. No row, since no limit is set for louder
       neighbours. Shielding the replica's DET node is left to the drawn quad.
     - quad_xtalk at tt (xtalk_loud_pct), and with the rest state (--at t_rest=4.2u) for cross_ratio_pct,
       leak_loud_pct, leak_isolation_db and replica_loud_uv (doc/verification.md, Four-tap mode,
       2026-12-25); tests/test_quad_measure.py (QuadCore). The drawn quad is not yet drawn.
   * - F3
     - quad_select compared each tap with single-tap readings typed into benches/measure.py from a
       squarelaw run of another configuration, so the row's meaning would drift with any change of the
       amplifier or the mirror and no check would fail.
     - medium
     - The reference is the square law fitted to the four taps of the same run, k Vrms^2 with log k the
       mean of log(R / Vrms^2), each tap within 5% of it. The four levels must differ, so a swapped decode
       still misses the fit by far. The new definition is in doc/design.md (Four-tap mode, Benches and
       rows).
     - row quad_select at tt, 2.53% (2026-12-25); the planted decoder fault
       tests/faults/selector_taps_swapped.patch, run by hand on a scratch copy at tt: 3426%; the cases of
       tests/test_quad_measure.py (QuadSelect).
   * - P1
     - The 0.5 Vrms placement rule rested on linearity alone; powered down, DET's swing there overstresses
       the detector's PMOS cascode.
     - high
     - The rule narrowed in words; no row sets a device voltage.
     - doc/datasheet.md, Linearity on the line.
