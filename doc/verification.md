# ACARDET verification record

The figures of doc/datasheet.md come from `.ci/run` in a clean clone with an empty HOME at commit
1152293, 2026-12-24. It ran `signoff run` whole on signoff/acardet.toml (kind models) and
signoff/acardet_core.toml (kind analog) at tt, ss_cold and ff_hot, with squarelaw also over 8 fixed-seed
mismatch samples at tt and headroom over 30 samples at each corner. Both configurations gave SIGNOFF
PASS. Every row of the specification was measured and met, and the stretch row noise was printed as
missed. The drawn core had no DRC error in the kit's KLayout deck nor in Magic's full rules, its LVS
matched, and core_gain held at every corner. All four planted faults were caught. The run took 24.6
minutes on 8 cores and 139.2 core-minutes.

The clean-clone CI run with the layout repairs of commit 202a3ee (2026-12-24) also gave SIGNOFF PASS for
both configurations, in 25.9 minutes on 8 cores and 146.7 core-minutes. Its extracted gains lie 0.3 to
0.4% under the datasheet's (design review M1). In the review of the repaired core the kit's KLayout deck
(front end, back end and off-grid rules, one thread) found no violation over 236 rules on the repaired
GDS.

The convergence runs that chose each RF bench's tolerances and step, the runs that set PHASE and the
cost of CI are recorded in doc/design.md, "Solver settings and run time".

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

`signoff sim signoff/acardet.toml model` at each corner (core extracted, on the layout before the repairs
of commit 202a3ee, 2026-12-24), whose parameters are in doc/design.md:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| reading at 30 mVrms, model | 69.26 mV | 75.41 mV | 58.57 mV |
| reading at 30 mVrms, transistors (benches/model_ref.sp) | 69.28 mV | 74.59 mV | 58.62 mV |
| model's own gain_v2 | 7.70 V^-1 | 8.38 V^-1 | 6.51 V^-1 |
| model's own t_wake_us | 2.72 us | 3.48 us | 1.99 us |

The distance between the two readings, in % of the transistors', is the row model in the datasheet.
The model's wake-up is its own figure and is compared with nothing.

`make clip` at 100 mVrms (signoff/clip/acardet_clip.toml, core extracted, 2026-12-24), against the
transistors' readings in the datasheet:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| reading at 100 mVrms, model | 352.95 mV | 342.66 mV | 347.81 mV |
| model against transistors | 0.02% | 0.14% | 0.02% |

At that level the reading is set by the clip levels, so this compares the model's clamp with the
transistors'.

## Crossings of the operating range

Each block's shortest bench ran once at the crossings that the ranges allow, beside the three corners of
CI (`make crossings`, configurations signoff/crossings/, corners in signoff/crossings/corners.toml,
2026-12-24, drawn core extracted, chopper and amplifier schematic). The chopper and the sequencer have no
bench shorter than the chain, so the chain runs there too. Every row held at every crossing, so no block
needed mending and no new row was added.

| corner | process, VDD, T, passives | core_gain | gain (chain) | wake-up | phase drift | headroom, mean - 3 sigma (30 samples) | phase margin | IL active, powered down | idd active, powered down |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, 0 C, high | 8.39 V^-1 | 8.37 V^-1 | 3.36 us | 0.57% | 211 mV | 72.3 deg | 0.015, 0.010 dB | 86.7 uA, 0.3 nA |
| ff_hot_lv | ff, 1.62 V, 85 C, low | 6.51 V^-1 | 6.48 V^-1 | 2.23 us | 0.02% | 180 mV | 69.1 deg | 0.014, 0.010 dB | 83.0 uA, 22 nA |
| ss_cold_low_rc | ss, 1.62 V, 0 C, low | 7.90 V^-1 | 7.83 V^-1 | 2.18 us | 0.01% | 193 mV | 69.5 deg | 0.016, 0.011 dB | 84.2 uA, 0.2 nA |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high | 6.92 V^-1 | 6.91 V^-1 | 2.96 us | 1.23% | 195 mV | 73.1 deg | 0.013, 0.009 dB | 84.9 uA, 24 nA |
| tt_low_rc | tt, 1.8 V, 27 C, low | 7.44 V^-1 | 7.42 V^-1 | 2.06 us | 0.01% | 213 mV | 69.3 deg | 0.015, 0.011 dB | 86.4 uA, 0.3 nA |
| tt_high_rc | tt, 1.8 V, 27 C, high | 7.91 V^-1 | 7.89 V^-1 | 3.27 us | 0.75% | 209 mV | 72.9 deg | 0.014, 0.009 dB | 86.2 uA, 0.3 nA |

The limits are those of the rows (doc/datasheet.md). The least gain is at fast and hot with low
passives (1/(2 n Vt) at 85 C and the MIM at cap low), whatever the supply. The phase drift is largest
with high passives, whose slower filters still decay when the phase after the RF step is read, and at
1.23% it keeps 0.77 points of the 2% limit. Before the drawn core, the first cut's op-amp had 67.3 deg
of phase margin at tt with res high and cap low and 75.5 deg with res low and cap high (scratch, kit
parameter files swapped by hand).

## Planted faults

Each fault is applied by signoff to a copy of the project. All four were caught in the CI run of the
datasheet's figures.

| patch | row | what it gave | run |
|---|---|---|---|
| tests/faults/opamp_park_rail.patch | idd_powerdown | 11.6 uA powered down at tt, 133 uA at ff_hot (limit 1 uA) | `signoff sim` of bench current on a patched copy, core extracted, 2026-12-24 |
| tests/faults/chopper_phases_swapped.patch | model | model_err_pct 200.6% at tt, since the transistors' reading changes sign and the model's does not | bench model on a patched copy, 2026-12-24 |
| tests/faults/seq_chop_not_cleared.patch | logic_bench | chop never known in simulation, failures = 21 and reset_unknown = 53609 | bench rtl on a patched copy, 2026-12-24 |
| tests/faults/rf_joint_short_bus.patch | lvs | LVS fails, since the detector's second Rf unit is not reached | `signoff run signoff/acardet_core.toml`, 2026-12-24 |
