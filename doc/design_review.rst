# Design-review table

Each finding of the design review of the plan (R1 to R12), and of its second review (S1 to S3), with the
bench, row, test or recorded run that answers it in this design, or the step where it will be answered.
"Schematic" runs are `signoff sim` or `signoff run` on signoff/acardet.toml; nothing is extracted yet.

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | the reading had the wrong sign | CHOP = 0 routes FREP to INA (cells/chopper.spice, cells/acardet.spice); row function_tt and gain (chain.gain_v2 > 0: 7.27 V^-1 at tt, 6.08 at ff_hot, schematic, CI run of 2026-12-23); measure.py fails the squarelaw bench on a non-positive reading (tests/test_measure.py: SquareLaw.test_non_positive_reading_fails; Chain.test_swapped_phases_give_a_negative_reading) | answered at tt; the model's gain test with a sign slip comes with the model (signoff/pending: model) |
| R2 | R2's body capacitance puts a pole inside the loop | a MIM across each R2 (cells/amp.spice); benches/stability.sp drives the real network (kit resistors with their capacitance, MIMs, chopper switch and filters as sources) into 10 pF and 10 kOhm; row stability | stability.pm_deg 67.7 to 73.5 deg over the corners (CI run of 2026-12-23, schematic); 67.3 deg at tt with res high and cap low (scratch deck, doc/design.md) |
| R3 | coupling divider too small | Ccp 200 fF (cells/tap.spice), Cdet about 12 fF; alpha 0.95 at tt (scratch); doc/design.md | gain at ff_hot: row gain in CI; insertion rows il_active, il_powerdown (at most 0.012 and 0.007 dB over the corners, schematic) |
| R4 | moderate inversion lowers the gain | diode W/L = 24, IC 0.10 at tt, 0.09 at ff_hot (doc/design.md, cells/detector.spice) | gain at every corner (row gain) |
| R5 | loading is not averaged by the chopper | R1 = 500 kOhm >= 4 (rd + Rf); loading 0.83 at tt, 0.81 at ff_hot by hand (doc/design.md); the hand gain at tt (7.5 V^-1) agrees with the chain (7.27 V^-1) within 3%; ff_hot by hand 6.3, chain 6.08 | row gain at ff_hot in CI |
| R6 | powered-down current could not fail | the mirror's input branch stays on IBIAS (cells/mirror.spice); benches/bench_env.inc: a kit NMOS sink that cannot pull below VSS, a 0 V ammeter at the pin; measure.py: idd = I(VDD) - I(pin), fails below -1 nA or with V(IBIAS) outside the rails (tests: Current.*); planted fault tests/faults/mirror_park_rail.patch | row idd_powerdown; the fault's catch in CI |
| R7 | the sequencer's en was only sampled by the clock | rtl/acardet_seq.sv: asynchronous clear on !(rst_n & en), a two-flop synchroniser; tests/rtl/tb_acardet_seq.sv: clock stopped with en low, a half-clock en pulse, reset test on unknown outputs (make test-rtl: 12 passed) | answered; the rtl bench around the model comes with the model (signoff/pending: rtl_bench) |
| R8 | small levels sit at solver tolerance | the zero reading keeps the RF source at zero amplitude with the same largest step (chain, flatness, squarelaw decks); tolerances set per bench | the run at a tenth of each tolerance is not recorded yet (signoff/pending: tolerance_run) |
| R9 | CI time of the square-law sweep | flatness and squarelaw drive CHOP from the bench with 2.5 us phases, one wake | the CI time is still over the aim (signoff/pending: ci_time) |
| R10 | the noise stretch cannot be met with this gain | noise.vn_uv printed as a stretch row: 149 to 158 uV over the corners (.noise estimate, schematic, CI run of 2026-12-23) | stretch, printed unmet; the limit is not moved |
| R11 | the model row compared absolute OUT | model_err_pct will compare the tester's readings | the model is not built yet (signoff/pending: model) |
| R12 | wake-up sub-budgets; the chopper loaded FREP in power-down | Cf 3 pF, tau 0.31 us; the chopper opens in power-down (cells/chopper.spice); chain.t_wake_us 2.35 to 3.48 us over the corners (schematic) | row wakeup at every corner in CI |
| S1 | settle and phase counts frozen for 10 MHz are too short at 50 MHz | SETTLE = 600, PHASE = 320 cycles, sized for 50 MHz (rtl/acardet_seq.sv); the chain bench clocks at 50 MHz; the project's rows settle_margin and phase_settled (signoff/acardet.toml) | fixed: 8.6 to 9.7 us of margin over the corners (schematic) |
| S2 | the model's compression leaves out amplifier clipping | the rule is in the model's pending row: clamp OUT in each phase to limits simulated on the loaded op-amp at that corner, check one transistor run at 100 mVrms, state the highest unclipped level | not built yet (signoff/pending: model, clip_100mv) |
| S3 | the wake-up figure had no settling band | t_wake_us: from en until OUT last enters +-2% of the RF's change of the settled phase-0 output around its settled RF-on value (benches/measure.py, doc/design.md; tests: Chain.test_known_answer, Wake.*) | fixed |

The second review's cases held for the plan as written: S1, the counts; S2, the model's compression range;
S3, the wake-up band. S2 is answered only when the model is built.
