# ACARDET verification record

The figures of doc/datasheet.md come from `.ci/run` in a clean clone with an empty HOME at commit
95d8990, 2026-12-24. It ran `signoff run` whole on signoff/acardet.toml (kind models) and
signoff/acardet_core.toml (kind analog) at tt, ss_cold and ff_hot, with squarelaw also over 8 fixed-seed
mismatch samples at tt, headroom over 30 samples at each corner and 30 more at ss_cold with the bias
10% low, and model_50mv at ss_cold. Both configurations gave SIGNOFF PASS. Every row of the
specification and every project row was measured and met, and the stretch row noise was printed as
missed. The drawn core, with the repairs of commit 202a3ee, passed signoff's DRC and LVS, and core_gain
held at every corner. All four planted faults were caught. The run took 10.2 minutes on 8 cores and
56.0 core-minutes (AMD EPYC), with `make clip` running on the same machine for part of it. The figures
at 100 mVrms come from `make clip` at the same commit and date. The run at commit 34b5128, before the
second stage had 80 units and before the figures of reading noise, over range and bias tolerance,
took 6.9 minutes and 40.9 core-minutes.

With the four-tap mode, `.ci/run` in a clean clone with an empty HOME at commit 2ffd271 (8 cores,
2026-12-25) ran signoff/acardet.toml, signoff/acardet_core.toml and signoff/acardet_quad.toml, and each
gave SIGNOFF PASS. It printed 66.4 core-minutes and 11.1 minutes. The quad's figures were those of the
run at commit 778ebe9 under Four-tap mode, to the last digit. The same CI at commit 39898d5, with the
selector's first design, had printed 73.9 core-minutes and 14.7 minutes earlier that day. At commit
012a0e4, which adds a comment beside a selector device, it gave SIGNOFF PASS for the three
configurations again with the quad's figures unchanged, and printed 71.0 core-minutes and 12.2 minutes:
the same CI varies by about 7% between runs on one machine.

With the op-amp and the network drawn, `.ci/run` in a clean clone with an empty HOME at commit c6922c2
(8 cores, 2026-12-25) ran signoff/acardet.toml, acardet_core.toml, acardet_quad.toml, acardet_opamp.toml
and acardet_amp_net.toml, and each gave SIGNOFF PASS with every planted fault caught. It printed 99.6
core-minutes and 16.6 minutes. The same CI at commit f5563f4, before the leaves were drawn, printed 97.5
core-minutes and 16.4 minutes on the same machine the same day, so the step adds about 2 core-minutes;
that commit's own record of 70.2 core-minutes came from a faster machine of the kind. The figures of
doc/datasheet.md come from the run at c6922c2, and doc/design.md (Drawn leaves in the macro benches)
compares it with the run at f5563f4. The same CI at commit a7ed68c, after the documents and the curves'
captions, gave SIGNOFF PASS for the five configurations with every fault caught and every figure the
same except model_50mv (1.6465 against 1.6469%), and printed 98.4 core-minutes and 16.2 minutes.
At commit 92db442, which gives the symmetry sum one home in benches/measure.py, `.ci/run` ran in a clean
clone beside a copy of the shared lock (empty HOME, CI=true, 2026-12-25): the five configurations gave
SIGNOFF PASS with their lock checks passed and every fault caught, every figure the same except
model_50mv (1.6459%), and it printed 89.0 core-minutes and 15.0 minutes. model_50mv moves in its fourth
digit from run to run, and the cause was not traced.

Earlier clean-clone runs on other machines of the same kind took 139.2 core-minutes and 24.6 minutes
(commit 1152293) and 146.7 core-minutes and 25.9 minutes with the layout repairs (commit 202a3ee), both
SIGNOFF PASS. In the review of the repaired core the kit's KLayout deck (front end, back end and off-grid
rules, one thread) found no violation over 236 rules on the repaired GDS.

## Solver settings

Convergence runs of the settings in doc/design.md (Solver settings and run time), `signoff sim` at tt
of a copy of signoff/acardet.toml or signoff/acardet_core.toml whose bench deck is the variant, drawn core
extracted with the repairs of commit 202a3ee, 2026-12-24. The bound is 0.5% on a gain or reading and
0.05 dB on a square-law error. "Tenth, trtol 70" is a tenth of each tolerance with trtol (xtrtol in the
chain) at 70, which keeps the base run's step. The literal tenth-tolerance runs fall under the step
control, as described in doc/failures.md, and are given for the record. The square-law and flatness runs
used the plans of commit 360e8a2 (28 and 24 us, waking at 0.5 us), the others the present plans.

| bench | run | figures | moved |
|---|---|---|---|
| chain | chosen: 1e-4, 1e-9, 1e-14, 1/5 of the period, xtrtol 7 | gain_v2 7.6643, phase_drift_pct 0.1460, t_wake_us 2.675 | |
| chain | half step | 7.6534, 0.1460 | -0.14% |
| chain | tenth, trtol 70 | 7.6643 | 0.00% |
| chain | tenth | 7.6167 | -0.62% |
| chain | chosen without xtrtol | 7.6000 | -0.70% against the half step |
| squarelaw | chosen: 1e-4, 1e-9, 1e-14, 1/5 of the period | fit_gain_v2 7.8629, reading_3mv 0.71856 mV, sq_err_db 0.1166, sq_err_3mv_db 0.1298 | |
| squarelaw | half step | 7.8504, 0.71520 mV, 0.1150, 0.1256 | -0.16%, -0.47%, -0.002 dB, -0.004 dB |
| squarelaw | tenth, trtol 70 | 7.8630, 0.71881 mV, 0.1166, 0.1302 | 0.00%, +0.03%, 0.0000 dB, +0.0004 dB |
| squarelaw | tenth | 7.9105, sq_err_db 0.1492 | +0.61%, +0.033 dB |
| squarelaw | 1/4 of the period, awake plan | 7.9115, reading_30mv 70.539 mV against 68.893 at 1/5 | +0.62%, +2.4% |
| flatness | chosen: 1e-4, 1e-9, 1e-14, 1/5 of the period at 3.0 GHz | gains 7.5671, 7.6562, 7.6769, 7.6969 V^-1, flat_dev_pct 1.074 | |
| flatness | half step | 7.5633, 7.6510, 7.6708, 7.6898, 1.053 | -0.05 to -0.09% |
| flatness | tenth, trtol 70 | the chosen run's figures to five digits | 0.00% |
| model (reference) | chosen: 1e-4, 1e-9, 1e-14, 1/5 of the period | reading_transistors_mv 69.135 | |
| model (reference) | half step | 69.049 | -0.12% |
| model (reference) | tenth, trtol 70 | 69.135 | 0.00% |
| core | chosen: 1e-5, 1e-10, 1e-15, 1/10 of the period | gain_v2 7.6941 | |
| core | half step | 7.6744 | -0.26% |
| core | tenth, trtol 70 | 7.6941 | 0.00% |
| core | tenth | 7.6308 | -0.82% |

The bench plans that start awake were compared with the plans of commit 360e8a2 at the chosen settings
(same day, same netlists):

| bench | corner | plan of 360e8a2 | awake plan | moved |
|---|---|---|---|---|
| squarelaw | tt | 7.8629, 0.71856 mV, 0.1166, 0.1298 | 7.8631, 0.71834 mV, 0.1166, 0.1296 | under 0.03%, under 0.0003 dB |
| squarelaw | ss_cold | 8.4568, 0.77226 mV, 0.1292 | 8.4577, 0.77302 mV, 0.1296 | +0.01%, +0.10%, +0.0004 dB |
| flatness | tt | 7.5671, 7.6562, 7.6769, 7.6969, 1.074 | 7.5672, 7.6562, 7.6769, 7.6970, 1.074 | under 0.01% |
| flatness | ss_cold | 8.1001, 8.2492, 8.2674, 8.2844, 1.522 | 8.1001, 8.2493, 8.2675, 8.2845, 1.523 | under 0.01% |
| headroom | tt, ss_cold, ff_hot, and 6 samples at ss_cold | gap_mv 345.53, 341.10, 344.49; 241.08 (mean - 3 sigma) | the same to five digits | 0 |

The former core plan (1/20 of the period, the RF on for 3.5 us and off for 3.5 us, the shift taken
against the RF-off tail) read 7.6741, 8.3664 and 6.4858 V^-1 at tt, ss_cold and ff_hot on the same
netlists, where the chosen plan reads 7.6941, 8.3908 and 6.5051 (+0.26 to +0.30%). That is the half-step
move, since the tail had come within 0.25 uV of the 6.9 mV shift at tt. The model's core run took the
same change.

Device bypass (`.options bypass=1`) at the chosen settings moved the square-law bench's 3 mVrms reading by
+2.5% (0.73635 against 0.71856 mV) and made the chain, flatness and square-law runs 8 to 14% slower, so it
was not adopted (plans of commit 360e8a2, 2026-12-24).

### Phase count

Chain at the settings of commit 4620d4c (1e-4, 1e-9, 1e-14 at 1/10 of the period), drawn core
extracted before the repairs, 50 MHz clock, 2026-12-24. The figures at 160 and 170 cycles come from the
180-cycle runs, with the windows moved to end 160 or 170 cycles after each edge. They are an estimate, a
little low, because each phase then starts better settled. The first cut with the drawn core gave 0.66%,
1.70% and 0.13% at tt, ss_cold and ff_hot in real 160-cycle runs.

| corner | phase_drift_pct, 180 cycles | 170 cycles (estimate) | 160 cycles (estimate) | gain_v2 | t_wake_us |
|---|---|---|---|---|---|
| tt | 0.146 | 0.32 | 0.65 | 7.679 | 2.68 |
| ss_cold | 0.596 | 1.00 | 1.63 | 8.343 | 3.36 |
| ff_hot | 0.021 | 0.02 | 0.14 | 6.494 | 2.12 |

### Phase length

The flatness and square-law benches went from 2.5 us to 2 us phases with the same 0.5 us reading window
(squarelaw from 34 to 28 us and flatness from 29 to 24 us, then waking at 0.5 us). Runs with the phases
doubled to 4 us (drawn core extracted before the repairs, tt, reltol 1e-5 at 1/10 of the period,
2026-12-24) moved no gain or reading by 0.5% and no square-law error by 0.05 dB.

| bench | figure | 2 us phases | 4 us phases | moved |
|---|---|---|---|---|
| squarelaw | fit_gain_v2 | 7.8842 | 7.8987 | +0.18% |
| squarelaw | reading_3mv | 0.72037 mV | 0.72344 mV | +0.43% |
| squarelaw | sq_err_db | 0.1096 | 0.1132 | +0.004 dB |
| squarelaw | sq_err_3mv_db | 0.1227 | 0.1285 | +0.006 dB |
| flatness | gain at 1.5 GHz | 7.5883 | 7.6178 | +0.39% |
| flatness | gain at 2.0, 2.4, 3.0 GHz | 7.6764, 7.6963, 7.7321 | 7.6574, 7.6771, 7.7129 | -0.25% each |
| flatness | flat_dev_pct | 1.108 | 0.633 | -0.47 points |

The largest moves have little to spare. The 3 mVrms reading and the 1.5 GHz gain each follow a step of
the RF from zero at the start of their pair, and the filter has not quite settled 1.5 us later. The
flatness figure moves by 0.47 points because the 1.5 GHz gain and the others move in opposite directions.

### Cost of the benches

CPU of one `signoff sim` at tt on one core, user and system time, on the machine of the CI run above,
2026-12-24. The former plans are those of commit 360e8a2, run in a work tree of that commit.

| bench | commit 360e8a2 | commit 34b5128 |
|---|---|---|
| chain | 4.9 min | 2.5 min |
| squarelaw | 4.0 min | 1.9 min |
| flatness | 4.2 min | 1.9 min |
| model | 3.0 min | 1.2 min |
| core | 0.6 min | 0.2 min |

With the runs that CI makes of each (doc/design.md, Run time), the former plans come to about 95
core-minutes on this machine, against the 40.9 that CI printed at commit 34b5128.

## Drawn core against its schematic

After the drawn values were put into the schematic, the core bench was run on the schematic
(`signoff sim` of bench core with `--schematic`, 2026-12-24):

| core_gain | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic, drawn values | 8.26 V^-1 | 8.92 V^-1 | 7.06 V^-1 |

That is 6 to 8% over the extracted core's gain in the datasheet, and the extra wiring on DET accounts
for most of it (doc/design.md, Drawn core).

## Output headroom and the op-amp's bias master (V1)

Bench headroom, 30 fixed-seed samples a corner, schematic, 2026-12-24. The first cut and the two changes
alone were run with the op-amp or VREF swapped in a scratch configuration, on the same core. The figure
is the least zero-RF gap between OUT and the sample's own clip levels.

| configuration | corner | mean | sigma | mean - 3 sigma | least sample |
|---|---|---|---|---|---|
| first cut: 2/0.5 um master, VREF 0.48 V | ss_cold | 167 mV | 76 mV | -61 mV | 0 mV (clipped) |
| | tt | 200 mV | 76 mV | -27 mV | 17 mV |
| | ff_hot | 212 mV | 68 mV | 7 mV | 44 mV |
| VREF 0.36 V alone | ss_cold | 268 mV | 62 mV | 83 mV | 98 mV |
| | tt | 286 mV | 50 mV | 136 mV | 138 mV |
| | ff_hot | 293 mV | 42 mV | 168 mV | 165 mV |
| matched master alone, VREF 0.48 V | ss_cold | 178 mV | 51 mV | 24 mV | 54 mV |
| | tt | 198 mV | 50 mV | 47 mV | 78 mV |
| | ff_hot | 189 mV | 47 mV | 47 mV | 77 mV |
| both (the design) | ss_cold | 285 mV | 41 mV | 163 mV | 174 mV |
| | tt | 296 mV | 37 mV | 187 mV | 197 mV |
| | ff_hot | 292 mV | 35 mV | 186 mV | 197 mV |

Neither change holds the 120 mV row alone. These runs used the core's schematic. The row's figures in
the datasheet are of the extracted core, on which the design holds it with more to spare.

Over 100 samples at ss_cold (`signoff sim signoff/acardet.toml headroom --corner ss_cold --samples 100`,
schematic, 2026-12-24):

| configuration | mean | sigma | mean - 3 sigma | ceiling sigma |
|---|---|---|---|---|
| first cut | 171 mV | 66 mV | -27 mV | 58 mV |
| the design | 283 mV | 36 mV | 174 mV | 27 mV |

One sample of the first cut was clipped at zero RF.

The master's size was chosen with the headroom bench at ss_cold, VREF 0.48 V, 30 samples, on the core's
schematic of 2026-12-23 with the op-amp swapped in a scratch configuration (2026-12-24):

| PMOS unit, master | ceiling sigma | PB within 1 mV of its level after PD_N rises |
|---|---|---|
| 2/0.5 um, one unit (first cut) | 63 mV | 0.9 us |
| 1/2 um, one unit | 36 mV | |
| 1/2 um, two units (chosen) | 31 mV | 1.1 us |
| 1/2 um, four units | 29 mV | 1.0 us |
| 1/4 um, one unit | 29 mV | 2.7 us |
| 2/4 um, one unit | 29 mV | 4.2 us |
| 4/8 um, four units | 26 mV | |

The chosen master keeps PB's recovery near a microsecond, while the longer single units that reach a
similar sigma take 2.7 and 4.2 us. Over 30 samples at ss_cold the ceiling's sigma fell from 67 mV with
the first cut's master to 32 mV with the chosen one (bench headroom, schematic, 2026-12-24).

The stability and current benches, schematic, on the op-amp with each master, the design's figures
from the runs of 2026-12-24. The design's phase margin is in the datasheet and its A0 in doc/design.md.

| figure | master | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin | first cut | 71.3 deg | 73.5 deg | 67.7 deg |
| A0 in place | first cut | 90.5 dB | 90.5 dB | 88.8 dB |
| supply current, active | first cut | 88.7 uA | | |
| supply current, active | two 1/2 um units | 86.3 uA | 84.0 uA | 85.2 uA |

The chain at ss_cold after both changes (`signoff sim signoff/acardet.toml chain --corner ss_cold`,
schematic, with the solver settings that chain.sp had on 2026-12-24) read 8.02 V^-1, a wake-up of 3.24 us
and a phase drift of 0.0001%. The other corners and the RF benches were not run again for this change.

## Real-number model against the transistors

Bench model of the CI run at commit 95d8990 (core extracted, 2026-12-24), whose parameters are in
doc/design.md:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| reading at 30 mVrms, model | 69.21 mV | 75.41 mV | 58.52 mV |
| reading at 30 mVrms, transistors (benches/model_ref.sp) | 69.13 mV | 74.45 mV | 58.49 mV |
| model's own gain_v2 | 7.69 V^-1 | 8.38 V^-1 | 6.50 V^-1 |
| model's own t_wake_us | 2.71 us | 3.48 us | 2.00 us |

The distance between the two readings, in % of the transistors', is the row model in the datasheet.
The model's wake-up is its own figure and is compared with nothing.

Bench model_50mv of the same run, at ss_cold: the model reads 190.67 mV at 50 mVrms and the transistors
193.54 mV, 1.48% apart (row model_50mv). The transistors' states were 0.554 and 0.167 V in the two
phases with the RF and 0.360 V in both without it, clear of the over-range bands.

`make clip` at 100 mVrms (signoff/clip/acardet_clip.toml, core extracted, commit 95d8990, 2026-12-24):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| reading at 100 mVrms, model | 391.81 mV | 380.38 mV | 386.14 mV |
| reading at 100 mVrms, transistors | 391.83 mV | 380.59 mV | 386.28 mV |
| model against transistors | 0.006% | 0.055% | 0.036% |
| transistors' V1a, V1b | 0.800, 0.016 V | 0.777, 0.016 V | 0.790, 0.018 V |
| transistors' V0a, V0b | 0.360, 0.360 V | 0.360, 0.360 V | 0.360, 0.360 V |
| over range, transistors and model's tester | 1 and 1 | 1 and 1 | 1 and 1 |

At that level the reading is set by the clip levels, so this compares the model's clamp with the
transistors'. The 72-unit second stage read 353.0, 343.1 and 347.9 mV there (commit 34b5128).

## Symmetry test

The chain bench at the three corners (`signoff sim signoff/acardet.toml chain --corner tt,ss_cold,ff_hot`,
core extracted, chopper and amplifier schematic, 2026-12-25) gave the states of the tester's procedure at
30 mVrms, from which the symmetry test's fraction is sized. The gains, wake-up times and phase drifts are
those of the datasheet to the third digit.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| V1a, V1b | 0.42896, 0.29099 V | 0.43526, 0.28527 V | 0.41856, 0.30190 V |
| V0a, V0b | 0.35998, 0.35997 V | 0.36034, 0.36027 V | 0.36022, 0.36022 V |
| reading | 68.98 mV | 74.96 mV | 58.33 mV |
| S = (V1a - V0a) + (V1b - V0b), symmetry_pct | -0.011% | -0.119% | +0.037% |

The run took 3.2 minutes on 3 cores, 9.3 core-minutes. The model bench at the three corners (`signoff sim
signoff/acardet.toml model`, same netlists and day), whose reference has a whole phase for the filters to
settle after the RF step, gave S of +0.005%, -0.010% and +0.027% of the reading, so most of the chain's
-0.119% at ss_cold comes from the phase read right after the RF step. Both the transistors' states and
the model's tester were left unflagged by the symmetry test at every corner, and the rows model and
averages_5mv gave the datasheet's figures (0.12, 1.28 and 0.05%, 41, 30 and 70 readings). That run took
5.9 core-minutes.

`make clip`, the second command (`signoff sim signoff/clip/acardet_clip.toml clip_low_bias`, run with -j 3,
core extracted, 2026-12-25), gave row clip_flagged_low_bias 0 of 30 samples, with the figures of the
datasheet (Clipping). It took 13.0 minutes and 39.2 core-minutes, 1.3 core-minutes a sample. The zero
levels of each part from the headroom deck and from the reference deck agree within 1.1 mV, so both draw
the same part. That run had the op-amp and the network as schematics. Run again at commit c6922c2 with
both drawn (`make clip`, 2026-12-25, 52 core-minutes and 8.0 minutes on 8 cores for both commands), the
row gave 0 of 30 again, with no part clipped at 55 mVrms (doc/datasheet.md, Clipping), and the 100 mVrms
readings were those of the earlier runs to 0.1 mV. The third command of `make clip` (bench
symmetry_30mv, `signoff sim signoff/clip/acardet_clip.toml symmetry_30mv`, commit 3cb4f6b, 2026-12-25)
runs the same 30 samples at ss_cold at 30 mVrms, at the nominal bias and 10% low. No part was flagged
by the symmetry test or the bands (rows symmetry_clear_30mv and symmetry_clear_30mv_low_bias, 0 of 30
each), with S from -0.24 to +0.16% of the reading (sigma 0.09%). It took 63.9 core-minutes and 8.6
minutes on 8 cores.

The rtl bench (`python3 benches/rtl.py`, 2026-12-25) passed every case, with the new case "symmetry": at
50 mVrms the copy with its own ceiling at 0.55 V read states of 0.5500, 0.1456, 0.3600 and 0.3600 V, a
reading of 202.2 mV and a sum of -24.4 mV, flagged by the test and not by the bands. The fourth copy
and the case take the bench from 26.7 to 38.9 s of CPU.

## Reading noise

Bench noise of the CI run at commit 95d8990 (core extracted, 2026-12-24), one reading's sigma at OUT
with the tester's weighting, and the parts ahead of the chopper and of the amplifier:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| one reading | 0.881 mV | 0.833 mV | 0.968 mV |
| ahead of the chopper (core, chopper, bias sink) | 0.303 mV | 0.279 mV | 0.348 mV |
| amplifier and load | 0.827 mV | 0.785 mV | 0.903 mV |

The model bench of the same run took these and the model's noiseless readings, and its record of 100
readings a level (seed 1) gave one reading's sigma as follows:

| level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 mVrms: noiseless reading, record's sigma | 0.731, 0.916 mV | 0.803, 0.861 mV | 0.608, 1.009 mV |
| 5 mVrms | 2.029, 0.833 mV | 2.228, 0.802 mV | 1.689, 0.934 mV |
| 10 mVrms | 8.074, 0.928 mV | 8.859, 0.893 mV | 6.732, 1.047 mV |
| 30 mVrms | 69.19, 0.916 mV | 75.31, 0.872 mV | 58.52, 1.013 mV |

The rtl bench's case "averaged reading at 5 mVrms with reading noise" takes 4 averages of 80 readings
with one reading's sigma at 0.6 of the noiseless reading, above ff_hot's 0.57. In the run of commit
95d8990 the averages lay at -0.110, -0.392, +0.130 and +0.280 dB, and the 320 readings' sigma was 0.601
of the noiseless reading.

## Bias tolerance

Bench headroom at ss_cold, 30 samples, with the bias source of benches/bench_env.inc changed, mean less
3 sigma of the least gap:

| second stage | bias | headroom | run |
|---|---|---|---|
| 72 units | 0.90 uA | 102.9 mV | `signoff sim` with the bias changed in a scratch copy of the deck, 2026-12-24 |
| 72 units | 0.95 uA | 143.9 mV | the same |
| 72 units | 1.00 uA | 188.4 mV | CI at commit 34b5128 |
| 80 units | 0.90 uA | 189.7 mV | CI at commit 95d8990, row output_headroom_low_bias |
| 80 units | 1.00 uA | 222.2 mV | CI at commit 95d8990, row output_headroom |

The 80-unit stage was also run through the stability, current and noise benches at the three corners
before it was taken (scratch configuration, 2026-12-24). Its figures are those of the CI run in the
datasheet and doc/design.md.

## Crossings of the operating range

Each block's shortest bench ran once at the crossings that the ranges allow, beside the three corners of
CI (`make crossings`, configurations signoff/crossings/, corners in signoff/crossings/corners.toml,
commit b5944c6, 2026-12-24, drawn core extracted, chopper and amplifier schematic, 21.3 core-minutes).
The chopper and the sequencer have no bench shorter than the chain, so the chain runs there too. The
headroom bench ran at each crossing both at the nominal bias and with the bias 10% low. Every row held
at every crossing, so no block needed mending and no new row was added.

| corner | process, VDD, T, passives | core_gain | gain (chain) | wake-up | phase drift | headroom, mean - 3 sigma (30 samples), bias nominal and 10% low | phase margin | IL active, powered down | idd active, powered down |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, 0 C, high | 8.38 V^-1 | 8.35 V^-1 | 3.37 us | 0.56% | 225, 212 mV | 72.6 deg | 0.015, 0.010 dB | 94.8 uA, 0.3 nA |
| ff_hot_lv | ff, 1.62 V, 85 C, low | 6.50 V^-1 | 6.47 V^-1 | 1.76 us | 0.02% | 224, 178 mV | 69.5 deg | 0.014, 0.010 dB | 90.7 uA, 22 nA |
| ss_cold_low_rc | ss, 1.62 V, 0 C, low | 7.89 V^-1 | 7.82 V^-1 | 2.23 us | 0.01% | 224, 194 mV | 70.0 deg | 0.016, 0.011 dB | 92.0 uA, 0.2 nA |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high | 6.92 V^-1 | 6.90 V^-1 | 2.97 us | 1.21% | 224, 195 mV | 73.3 deg | 0.013, 0.009 dB | 92.8 uA, 24 nA |
| tt_low_rc | tt, 1.8 V, 27 C, low | 7.44 V^-1 | 7.40 V^-1 | 2.11 us | 0.01% | 227, 214 mV | 69.8 deg | 0.015, 0.011 dB | 94.4 uA, 0.3 nA |
| tt_high_rc | tt, 1.8 V, 27 C, high | 7.90 V^-1 | 7.87 V^-1 | 3.28 us | 0.74% | 224, 210 mV | 73.2 deg | 0.014, 0.009 dB | 94.2 uA, 0.3 nA |

The limits are those of the rows (doc/datasheet.md). The least gain is at fast and hot with low
passives (1/(2 n Vt) at 85 C and the MIM at cap low), whatever the supply. The phase drift is largest
with high passives, whose slower filters still decay when the phase after the RF step is read, and at
1.21% it keeps 0.79 points of the 2% limit. The least headroom with the bias 10% low, 178 mV, is at fast
and hot with the low supply. Before the
drawn core, the first cut's op-amp had 67.3 deg of phase margin at tt with res high and cap low and
75.5 deg with res low and cap high (scratch, kit parameter files swapped by hand).

The drawn op-amp and network ran their shortest bench, stability, at the same six crossings inside the
macro's configuration, with current beside it (`signoff sim signoff/crossings/acardet_crossings.toml
stability current`, commit b189936, 2026-12-25, core, op-amp and network extracted):

| corner | phase margin | A0 in place | unity-gain frequency | idd active, powered down |
|---|---|---|---|---|
| ss_cold_hv | 71.3 deg | 94.5 dB | 0.98 MHz | 94.8 uA, 0.3 nA |
| ff_hot_lv | 66.7 deg | 90.2 dB | 0.89 MHz | 90.7 uA, 22 nA |
| ss_cold_low_rc | 67.4 deg | 94.0 dB | 1.10 MHz | 92.1 uA, 0.2 nA |
| ff_hot_high_rc | 71.7 deg | 90.6 dB | 0.78 MHz | 92.8 uA, 24 nA |
| tt_low_rc | 67.1 deg | 93.1 dB | 1.02 MHz | 94.4 uA, 0.3 nA |
| tt_high_rc | 71.7 deg | 93.1 dB | 0.90 MHz | 94.2 uA, 0.3 nA |

Every figure holds the network's 60 deg and the op-amp's 80 dB (the rows net_phase_margin and a0, which
run at the three corners of CI) at every crossing. The margin is 1.3 to 2.9 deg under the table above,
which was run at an earlier commit with schematic leaves, and the most at low passives. The cause of the
difference at each crossing was not traced.

## Planted faults

Each fault is applied by signoff to a copy of the project. All five were caught in the CI run of the
datasheet's figures (commit c6922c2, 2026-12-25), where the op-amp's park fault and the network's well
fault were built with `make layout` and simulated on the copy's extraction.

| patch | row | what it gave | run |
|---|---|---|---|
| tests/faults/opamp_park_rail.patch | idd_powerdown | 12.8 uA powered down at tt, 0.51 uA at ss_cold, 146 uA at ff_hot (limit 1 uA) | faults check of signoff/acardet.toml in the CI run, the schematic and the layout script patched, core and op-amp extracted |
| tests/faults/chopper_phases_swapped.patch | model | model_err_pct 200.6% at tt, since the transistors' reading changes sign and the model's does not | bench model on a patched copy, 2026-12-24 |
| tests/faults/seq_chop_not_cleared.patch | logic_bench | chop never known in simulation, failures = 23 and reset_unknown = 985257 | `python3 benches/rtl.py` on a patched copy of commit 4e3ac8c, 2026-12-24 (failures = 21 and reset_unknown = 53609 with the benches of an earlier commit) |
| tests/faults/amp_net_out_well_on_vss.patch | net_phase_margin | 40.9, 42.5 and 40.1 deg at tt, ss_cold and ff_hot (limit 60), with LVS and DRC passing | faults check of signoff/acardet_amp_net.toml in the CI run |
| tests/faults/rf_joint_short_bus.patch | lvs | LVS fails, since the detector's second Rf unit is not reached | `signoff run signoff/acardet_core.toml`, 2026-12-24 |

## Four-tap mode

`signoff run signoff/acardet_quad.toml` at commit 778ebe9 (kind models, schematic with the quad's
estimated loads, 8 cores, 2026-12-25) gave SIGNOFF PASS: the 18 row items met at their corners, and both
planted faults caught. It took 10.0 minutes and 18.4 core-minutes (doc/design.md, Four-tap mode, for each
bench). The datasheet's four-tap figures are this run's.

The same run at commit e912ad2, with the selector's first design, gave SIGNOFF PASS on 2026-12-24 (19.6
minutes and 36.1 core-minutes on that day's machine) and again on 2026-12-25 at commit 39898d5 (12.2
minutes and 22.0 core-minutes on this machine). Against that run the present selector left the gains,
the leak, the crosstalk, the insertion loss, the active current, Ron and the open switches' leakage
within 0.01%, and moved these figures: tap 0's reading of quad_select from 2.0457 to 2.0542 mV, through
its zero pair, whose phase difference went from +10.8 to -0.6 uV, so quad_select from 2.287 to 2.715%
and tap 0's model error from 0.74 to 1.15% (quad_model from 1.366 to 1.369%, tap 3's); quad_settle_margin
from 8.887 to 8.883 us; quad_switch from 0.00224 to 0.00227%; the current powered down from 0.55, 0.30
and 46.43 nA to 0.51, 0.26 and 46.35 nA; and the selector's dead times from 4.720, 6.751 and 3.729 ns
to 4.788, 6.795 and 3.795 ns.

| row | figure | limit | corners |
|---|---|---|---|
| quad_function_tt | 7.6895 V^-1 | at least 5 | tt |
| quad_settle_margin | 8.883 us | at least 0 | tt |
| quad_switch | 0.0023 % | at most 2 | tt |
| quad_select | 2.715 % (readings 2.0542, 8.079, 31.743, 70.460 mV) | at most 5 | tt |
| quad_model | 1.369 % (tap 3; taps 0 to 2 1.15, 0.41, 0.28 %) | at most 5 | tt |
| quad_crosstalk | 0.435 % | at most 1 | tt |
| quad_leak | 0.0045, 0.0036, 0.0056 % | at most 1 | tt, ss_cold, ff_hot |
| quad_gain | 7.718, 8.409, 6.536 V^-1 | at least 5 | tt, ss_cold, ff_hot |
| quad_il_active | 0.0119, 0.0125, 0.0108 dB | at most 0.2 | tt, ss_cold, ff_hot |
| quad_il_powerdown | 0.0072, 0.0075, 0.0069 dB | at most 0.2 | tt, ss_cold, ff_hot |
| quad_idd_active | 97.36 uA | at most 150 | tt |
| quad_idd_powerdown | 0.00051, 0.00026, 0.0464 uA | at most 1 | tt, ss_cold, ff_hot |
| quad_logic_bench, quad_logic_reset | 0 and 0 | 0 | Icarus |
| quad_selector_ron | 1.282, 2.230, 1.023 kOhm | at most 3 | tt, ss_cold, ff_hot |
| quad_selector_leak | 0.0020, 0.0020, 0.0047 nA | at most 1 | tt, ss_cold, ff_hot |
| quad_selector_bbm | 4.788, 6.795, 3.795 ns | at least 1 | tt, ss_cold, ff_hot |
| quad_selector_decode | 0, 0, 0 | 0 | tt, ss_cold, ff_hot |

quad_select's figure changed meaning on 2026-12-25: each tap against the square law fitted to the four
taps of its own run (doc/design.md, Four-tap mode, Benches and rows). `signoff sim signoff/acardet_quad.toml
quad_select --corner tt` on this branch (schematic, 2026-12-25) read the taps at 2.0542, 8.0793, 31.743 and
70.460 mV, the same as above, with the fit at k / 10 = 8.014 V^-1 and the taps 2.53, 0.82, 0.97 and 2.31%
from it: quad_select 2.53% (2.715% against the single tap's readings before). quad_model was 1.369% again.
The run took 4.6 minutes and 6.2 core-minutes. The planted decoder fault, applied by hand to a scratch copy
of the branch and run the same way, read tap 0 at 70.437 mV and tap 3 at 2.038 mV, 3426% and 97.2% from
their fit (k / 10 = 7.990 V^-1), so quad_select fails by far, as it did against the single tap's readings.

The planted decoder fault (tests/faults/selector_taps_swapped.patch) read tap 0 at 70.44 mV and tap 3 at
2.04 mV, select_err_pct 3422% against the single tap's readings. The planted sequencer fault (tests/faults/quad_seq_ready_not_gated.patch)
gave 10 failures, 6 in tb_acardet_quad_seq and 4 in tb_acardet_quad. Not run for the quad: mismatch
samples, a drawn or extracted quad, and quad_function, quad_select and quad_xtalk at ss_cold and ff_hot.

### Louder neighbours

quad_xtalk with line 1 at 30 mVrms under the other three at 300 mVrms in phase (`signoff sim
signoff/acardet_quad.toml quad_xtalk --corner tt`, schematic with the estimated coupling, 2026-12-25) gave
xtalk_loud_pct +3.09%, with quad_crosstalk, the gains and the leak of line 1 unchanged to the fourth
digit. The same bench with the other three alone added (`--at t_rest=4.2u`) gave the cross term 0.349% of
tap 1's shift per unit of the level ratio, the leak -0.398% of its shift at 30 mVrms, and an isolation of
44.0 dB. An earlier cut of the deck with 1 us more for the loud state and 0.3 us more for the rest state
gave +3.10%, 0.350%, -0.398% and 44.0 dB, so both states had settled.

The bench as CI runs it took 2.5 core-minutes, against 2.0 for the deck before the loud state, both
measured at once beside the planted decoder fault's run on this machine (the design notes' 1.4 is of a
quieter machine): the loud state adds about 0.6 core-minute to CI, since the detectors' Newton iterations
at 300 mVrms make a microsecond of it about 2.5 times as dear as one at 30 mVrms. The run with the rest
state took 3.8 core-minutes and is not in CI.

### Crossings of the four-tap mode

The quad's short benches at the six crossings of signoff/crossings/corners.toml (`make crossings`, third
command, configuration signoff/crossings/acardet_quad_crossings.toml, schematic with the quad's
estimated loads, 2026-12-25, run with -j 2: 1.8 minutes and 3.5 core-minutes). Every row held at every
crossing. quad_idd_active, a row at tt, is given at each for the record.

| corner | quad_gain | quad_leak | IL active, powered down (worst line) | idd active, powered down | Ron | open-switch leakage | dead time | decode errors |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 8.40 V^-1 | 0.0036% | 0.0125, 0.0074 dB | 97.8 uA, 0.4 nA | 1.12 kOhm | 2.0 pA | 4.59 ns | 0 |
| ff_hot_lv | 6.53 V^-1 | 0.0056% | 0.0109, 0.0071 dB | 93.7 uA, 41.8 nA | 1.63 kOhm | 4.7 pA | 5.02 ns | 0 |
| ss_cold_low_rc | 7.93 V^-1 | 0.0057% | 0.0127, 0.0077 dB | 95.0 uA, 0.3 nA | 2.23 kOhm | 2.0 pA | 6.71 ns | 0 |
| ff_hot_high_rc | 6.94 V^-1 | 0.0036% | 0.0107, 0.0068 dB | 95.8 uA, 46.3 nA | 1.02 kOhm | 4.7 pA | 3.84 ns | 0 |
| tt_low_rc | 7.47 V^-1 | 0.0057% | 0.0120, 0.0073 dB | 97.5 uA, 0.5 nA | 1.28 kOhm | 2.0 pA | 4.76 ns | 0 |
| tt_high_rc | 7.92 V^-1 | 0.0036% | 0.0119, 0.0071 dB | 97.3 uA, 0.5 nA | 1.28 kOhm | 2.0 pA | 4.82 ns | 0 |

The least gain is at fast and hot with the low supply (6.53 V^-1), as for the single tap, and the largest
Ron at slow and cold with the low supply (2.23 kOhm against 3). The limits are those of the rows
(doc/datasheet.md, Four-tap mode).
