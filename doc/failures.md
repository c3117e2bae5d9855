# Design failures met, with cause and fix

Each entry: what failed, the cause, the fix. Runs named are scratch decks (one block, kit models from
`libs.tech/combined`) or benches under `signoff sim`; schematic unless an entry says extracted.

## Bias mirror: no headroom at ss_cold with pfet_01v8
- Failed: the mirror's input branch needed Vsg = 1.3 V at 1 uA (ss, 0 C, 1.62 V), the IBIAS pin sat at
  0.13 V and the bench's NMOS sink fell into triode (0.92 uA instead of 1 uA). Scratch op of the core.
- Cause: the regular PMOS threshold at ss and 0 C, with a long device (W/L = 0.5).
- Fix: pfet_01v8_lvt throughout the mirror (pin at 0.54 V at ss_cold); main devices 5/10 um to keep the
  matching of IB_DET and IB_REP near 1% with the LVT devices' larger mismatch constant.

## Detector: a short diode is fastest but mismatched, a long one loads the tap
- Failed: 12/0.5 um gave Cgg = 23 fF (over the 20 fF Cdet budget, alpha down, 8.0 /V at tt).
  3.6/0.15 um gave 9.9 /V, but its gate of 0.54 um^2 has sigma(Vth) = 7 mV a device, about 100 mV rms of
  offset at OUT. Scratch transients of the detector at tt, ss and ff, 2026-12-23.
- Cause: Cgg grows with the gate area that matching needs.
- Fix: 6/0.25 um in two units (sigma 4.5 mV a device and about 63 mV rms at OUT, Cgg 5.7 fF, 9.07 /V
  at tt).

## Chopper: powered-down leakage of minimum-length PMOS
- Failed: 173 nA from VDD at ff_hot with the chopper powered down (block budget 50 nA).
- Cause: an off pfet_01v8 at L = 0.15 um leaks about 57 nA per um at ff, 85 C (1.4 nA at 0.18 um, 5 pA at
  0.25 um); three 1 um PMOS are off in power-down.
- Fix: every PMOS of the driver at L = 0.25 um: 0.11 nA at ff_hot; the dead time grew from 2.5 to 3.7 ns
  at ff_hot and from 4.6 to 6.8 ns at ss_cold, inside its range.

## Flatness bench: frequency stepped inside one sine
- Failed: "Timestep too small" at 14.0 us, the first frequency step.
- Cause: the source was sin(2 pi f(t) t); while f steps over 1 ns, the phase f(t) t moves at t df/dt, a
  chirp of thousands of GHz.
- Fix: one gated carrier a frequency, each keeping its own phase.

## Noise bench: input source without an AC value
- Failed: ".noise" aborted ("Noise input source vdetn has no AC value").
- Fix: the 0 V series source at the detector's filter output carries "ac 1".

## Sequencer bench and harness (Icarus, ngspice)
- Icarus 13 refuses unpacked array parameters in the bench: replaced by small functions.
- `$fatal` printed after the summary line, so the summary was not last: the summary moved to a `final`
  block (the exit code stays 1).
- A `meas` inside `.control` cannot read a `.param` ("vector vdd is not available"): benches take
  parameters into the control language with `.csparam`, or measure outside it.
- With en and rst_n both high from t = 0 the flip-flops stay unknown and ready never rises, while
  ngspice shows the d_cosim output's starting value 0: every bench starts from power-down (rst_n low).
- Yosys `chparam` does not work after `read_slang`: parameters are given as `read_slang -G NAME=value`.

## Run time over the plan's budget
- Failed: the chain bench took 17.5 minutes at tt on one core (plan: 5 minutes a bench).
- Cause: about 0.4 ms a time step for the whole macro (ngspice's accounting: two thirds of it in device
  loading), and 2.3 M steps of 1/25 of the RF period over the 38.7 us that the 50 MHz sequencer needs.
- Fix: converged tolerances with a fixed largest step, PHASE 180 cycles, 2 us phases in the flatness and
  square-law benches and bench plans that start awake (doc/design.md, Solver settings and run time).

## Op-amp and difference amplifier
- Second-stage current source sized by width alone (2 um against 144 um): the two widths fall in different
  model bins, so it gave 39 uA instead of 72 uA and the loop railed. Fix: ratios from identical units.
- Folding sinks in triode (folding node at 0.20 V, Vdsat 0.23 V): A0 72.6 to 79 dB. Fix: a narrower,
  longer NMOS cascode-bias diode (1/16 um); the folding nodes sit at 0.27 to 0.33 V, A0 88 to 91 dB.
- R2's body capacitance to ground is a distributed delay (about R2 C/6 = 0.15 us) with a notch in the
  feedback factor near 1 MHz. A large C2 (48 fF) made the phase margin look good (76 to 106 deg) while the
  step rang (6% overshoot) and settled in 2.1 to 3.9 us. Fix: n-wells tied to the driven end under 7 of the
  10 units, C2 = 20 fF: 67 to 76 deg and 1.2 to 1.7 us. A loop with a capacitor across its feedback
  resistor is checked by its step response too, not by its phase margin alone.
- pfet_01v8 at W = 1 um, L = 8 um stops the ss model with mismatch on a fatal model error (Pclm < 0).
  Fix: W = 1.2 um.
- A 0.5/8 um cascode-bias diode pushed its current source out of saturation at ss_cold (0.69 uA). Fix:
  1.2/8 um (0.94 uA).
- Output swing up to VDD - 0.4 V into 10 kOhm needs 122 to 158 uA in a class-A stage: not met within the
  80 uA budget; the target is restated in doc/design.md.

## Output headroom over mismatch (V1)
- Failed: the highest of the four reading states at 30 mVrms was only 2.4 sigma under the op-amp's
  ceiling at ss_cold (design review V1), and a die past the ceiling reads low. The headroom bench
  (first-cut op-amp, VREF 0.48 V, 30 samples, schematic) gave -61 mV at ss_cold for mean less 3 sigma
  of the least zero-RF gap, -27 mV at tt and 7 mV at ff_hot, against the 120 mV that the signal and a
  margin need; one sample in 30 was clipped with no RF at all.
- Cause: the class-A stage's ceiling is 10 kOhm x I(XMP9), and the 72 source units copied one 2/0.5 um
  PMOS master in moderate inversion, whose threshold mismatch spread the ceiling by 67 mV (1 sigma) around
  0.69 V. VREF sat at the detector's DC level, 0.22 V under the ceiling and 0.46 V over the floor.
- Over 100 samples at ss_cold the first cut gave -27 mV for mean less 3 sigma, with one sample clipped
  at zero RF (`signoff sim` of bench headroom with 100 samples, schematic, 2026-12-24).
- Fix: VREF 0.36 V, the middle of the range over which the loaded amplifier follows it at ss_cold, and a
  PMOS bias unit of 1/2 um with a master of two units at 2 uA (ceiling sigma 32 mV). The project's row
  output_headroom holds the case. Neither change alone holds the row (doc/verification.md, which has the
  runs before and after).

## Current bench: trapezoidal ringing in power-down
- Failed: in the first whole CI run (2026-12-23) the current bench at tt stopped on "supply current
  -0.035 uA is below -1 nA" in the powered-down window.
- Cause: with the trapezoidal rule and steps of up to 50 ns, I(VDD) rang by +-2 uA from sample to sample
  in power-down, a numerical oscillation of the integration rule, not of the circuit; the 10 ns
  linearized samples aliased it and the window mean came out negative (at ss_cold and ff_hot it was
  biased high instead: 29 and 32 nA).
- Fix: Gear integration and steps of at most 10 ns in that bench. The powered-down current is then flat
  to 0.01 nA over the window and positive at every corner (signoff sim current, schematic).

## Drawn core (layout/acardet_core.tcl)
- Magic's `load` of a cell that is already on disk reads it, so a rerun of the script drew every
  generator over its old drawing and DRC failed on both copies. Fix: `make layout` empties
  build/layout before each run.
- First DRC run (Magic full rules), 46 errors: the metal4 straps of the Cf top plates left a 0.17 um
  notch above each plate (met4.2), the via stacks on the taps' top-plate exits sat 0.9 um from the MIM
  (capm.11 asks 1.34 um), the n-tap ring's local interconnect of the main PMOS lies 0.175 um inside its
  tap (li.3 against the bridges to the cascodes' rings), and the isolated metal3 landings of the via
  stacks were under 0.24 um^2. Fix: straps overlapping the plates, exits lowered, bridges and supply ties
  placed on the ring as drawn, 0.5 um metal3 landings.
- The diode unit's gate contact alone is under metal1's minimum area, an error inside the unit cell.
  Fix: the unit is drawn diode-connected, its gate contact joined to its drain in the cell.
- A pin label placed over metal of a subcell only was moved to space by Magic. Fix: a patch of the
  pin's metal in the top cell under each label.

## RF benches: figures of the first cut not converged (design review V3)
- Failed: with reltol 1e-3, vntol 1e-6 and abstol 1e-12 the chain read 7.27, 7.88 and 6.08 V^-1 at tt,
  ss_cold and ff_hot (first cut, schematic, the run of 2026-12-23). At tt that is about 10% under the
  8.07 V^-1 read at reltol 1e-5 with a step of 1/20 of the RF period (first cut, schematic, 2026-12-24).
  The square-law bench's 3 mVrms reading still moved by 0.5% between reltol 1e-4 and 1e-5.
- Cause: the rectified shift sits inside Newton's tolerance band at small levels.
- Fix: tolerances and largest step chosen per bench by convergence runs (doc/design.md, "Solver settings and
  run time").

## RF benches: readings low under ngspice's step control
- Failed: runs in which the truncation-error control shortened the step below the largest (a fifth to a
  third of the time points rejected) read 30 mVrms 0.3 to 1.1% low and cost up to three times more: the
  chain at reltol 1e-5 with a step of 1/10 of the RF period (8.01 V^-1 against 8.07 at 1/20), the
  square-law bench at 1e-6 (fit gain 0.52% low) and at 1e-5 with 1/5 of the period.
- Cause: the step control, not Newton's tolerances: the same tenth-tolerance run with trtol raised from 7
  to 70, which keeps the fixed step, moved no figure.
- Fix: each bench's tolerances and largest step are chosen together so that the step stays at its largest
  (rejected points under 0.1%).

## Chain: step cut beside the sequencer's XSPICE devices
- Failed: with reltol 1e-4 and a largest step of 1/5 of the RF period the chain read 7.6000 V^-1 at tt,
  0.70% under the 7.6534 of the same tolerances at 1/10, and ran no faster (360e8a2, drawn core
  extracted, 2026-12-24). The square-law and flatness benches held at 1/5.
- Cause: ngspice lowers trtol to 1 in a circuit with XSPICE devices, and the chain's sequencer runs as
  d_cosim with its bridges. The truncation-error control then cut the step, which reads low.
- Fix: `set xtrtol=7` in the chain's control block, the trtol of the other benches. The chain reads
  7.6643 at 1/5, 0.14% over the run at 1/10, in 2.5 core-minutes at tt.

## Flatness bench: timestep too small at the 3.0 GHz step
- Failed: with its state times computed from parameters (first pair plus a multiple of the phase plus
  2 ns), the flatness bench stopped at 20.002 us, where the carrier steps from 2.4 to 3.0 GHz ("Timestep
  too small ... trouble with node chop"), at reltol 1e-4 and 1e-5 alike; with the steps moved 10 ns later
  it stopped 10 ns later.
- Cause: the computed times that Vfghz and the carrier gates share; the same times written as plain numbers
  ran through. The mechanism inside ngspice was not traced.
- Fix: plain numbers for the state times in benches/flatness.sp and benches/squarelaw.sp.

## Core bench: a fixed termination loaded the filters
- Failed: the first core bench ended each amplifier input resistor on a fixed 0.46 V source; at ff, 85 C
  and 1.62 V the filter sat near 0.51 V and 95 nA of the detector's 1 uA left through R1, where the
  macro's virtual short draws about 10 nA (`signoff sim` of the core bench at ff_hot_lv, schematic).
- Cause: the filters' DC level moves over the corners, and a fixed source does not follow it as the
  op-amp's inputs do.
- Fix: both resistors end on one node held at its own operating point by a 10 nF capacitor (2.5 ms
  against a 7 us run), which behaves as the virtual short with no DC current.

## Planted circuit fault: a patch to a drawn cell stops reaching the benches
- Failed: the fault that put the mirror's park device on the wrong rail patched cells/mirror.spice, but
  once acardet_core has its layout key the macro's benches simulate the extracted core, so the patch
  would no longer change what the current bench simulates.
- Cause: a schematic patch reaches only the cells that are still simulated from their schematic.
- Fix: the same slip planted in the op-amp's park device for PB (tests/faults/opamp_park_rail.patch),
  which is still a schematic: powered down it draws 11.6 uA at tt and 133 uA at ff_hot (limit 1 uA;
  `signoff sim` of the current bench on a patched copy, core extracted, 2026-12-24).

## Model bench: the wake-up timed from 0 V
- Failed: the first model bench at tt stopped with "the filter never recharges to 60% of its level"
  (`signoff sim` of the model bench, core extracted, 2026-12-24).
- Cause: in power-down the filters are not at VSS. Leakage holds them at 0.09 to 0.19 V over the corners,
  above the 20% threshold of a swing taken from 0 V.
- Fix: the thresholds are fractions of the swing from the level at PD_N's edge, and the model takes that
  level as its parameter V_OFF, toward which both filters move in power-down.

## Model bench: a deck default overrode the corner's value
- Failed: the amplifier's gain was taken with its inputs at 0.45 V at every corner, not at the filters'
  level (0.41 to 0.53 V).
- Cause: the command put `.param vfilter=...` ahead of the deck's body, and the body's own default
  `.param vfilter=0.45` came later and won.
- Fix: the model decks carry no default for a parameter that the command sets.

## Model reference: read before the filters had settled
- Failed: the first transistor reference read 2.5% under the model at ss_cold (73.56 against 75.41 mV),
  while the chain read 75.09 mV (`signoff sim` of the model bench at ss_cold, 2026-12-24).
- Cause: the RF came on at the edge of the phase that was read. With the filters' 0.39 us time constant
  at ss_cold, 1.5 us after the edge leaves about 2% of the shift still to come.
- Fix: one 2 us phase after the RF step is not read. The model's error at ss_cold
  then fell from 2.5% to the figure of the row model (datasheet, readings in doc/verification.md).

## Output headroom with the bias 10% low
- Failed: with the headroom bench's bias source at 0.9 uA, the headroom at ss_cold came to 102.9 mV,
  mean less 3 sigma of 30 samples, against the row's 120 mV (`signoff sim` of the headroom bench with the
  bias changed in a scratch copy of the deck, core extracted, 2026-12-24). At 0.95 uA it was 143.9 mV.
- Cause: OUT's ceiling is the second stage's current into the 10 kOhm load, and the second stage was
  72 copies of the bias, so 10% less bias took about 70 mV off the ceiling.
- Fix: the second stage has 80 units (80 uA, the op-amp's stage 2 budget), so its ceiling at ss_cold with
  the bias 10% low is where the 72-unit stage had it at the nominal bias. The row
  output_headroom_low_bias holds the headroom at 0.9 uA.

## Selector bench: leakage read from a transient
- Failed: the first selector bench read 130 nA of leakage through the five open switches into INA, against
  the row's 1 nA (`signoff sim` of quad_selector at tt, first cut of benches/selector.sp, 2026-12-24).
- Cause: it took the current from the powered-down part of a transient, interpolated onto the output
  grid, where the current through the source that held INA was still the charge that the switching had
  moved, not the switches' leakage.
- Fix: the bench reads the leakage from an operating point with PD_N low and 0.15 V across each open
  switch: 2.0 pA at tt and ss_cold and 4.7 pA at ff_hot.

## Leaner selector: phase dead time under the first design's
- Failed: the first cut of the leaner selector (NOR2 switch gates on the phase lines' inverses, no wire
  load on P0 and P1) gave a dead time between phases of 4.54, 6.39 and 3.63 ns at tt, ss_cold and
  ff_hot, against the first design's 4.72, 6.75 and 3.73 ns (`signoff sim` of quad_selector, scratch
  copy of cells/selector.spice, 2026-12-25). The row's 1 ns held, but the margin was less.
- Cause: the wire-load MIM had moved from the phase lines to their inverses, so the phase lines, and with
  them the gates that open, moved sooner.
- Fix: P0 and P1 keep their estimated load, and the PB inverters' NMOS is 0.4 um long, so the gates
  that close rise a little later: 4.79, 6.80 and 3.80 ns.

## Drawn op-amp (layout/acardet_opamp.tcl)
- Failed: at `gds write` the device cell named pinv was copied from a kit SRAM macro's GDS instead of
  written as drawn. Cause: a cell of that name is in the kit's SRAM macros, on Magic's search path.
  Fix: every cell of the script is named with the prefix op_.
- Failed: ext2spice with `merge aggressive` merged no device. Cause: it merges within a cell, and each
  unit array is a subcell of its own. Fix: `ext2spice hierarchy off`, which flattens before merging.
- Failed: the merged netlist's subcircuit had no ports when the GDS was read back. Cause: GDS keeps
  labels but not ports. Fix: layout/extract.tcl makes each port from its label, in the schematic's order.
- Failed: Magic DRC (met1.2) on the NMOS gate vias of the 0.5/0.15 and 4/1 devices, 0.115 um from the
  drain strips. Cause: the nfet's gate contact sits 0.045 um closer to the diffusion than the pfet's.
  Fix: those vias sit 0.25 um higher on a metal1 stub.

## Drawn network (layout/acardet_amp_net.tcl)
- First DRC run: the via stacks from the C2 top plates to the input wires sat 0.6 um from the MIMs
  (capm.2b_a asks 1.2 um from the bottom plate, capm.11 1.34 um from the top plate). Fix: the MIMs moved
  1.3 um outward, away from the input wires.
- Magic's full rules found the precision-resistor marker closer than 0.525 um to the n-tap ring at the
  lower end of every unit in the wells, with the ring at the generator's own 0.525 um from the poly and
  still at 0.725 um. Magic builds that marker from the resistor grown and widened to its minimum width,
  and the reach at the lower ends was not traced further. Fix: the ring 0.925 um beyond the poly at both
  ends.

## Over-range rule: a low ceiling left a clipped reading unflagged (review F1)
- Failed: at ss_cold with the bias 10% low, mismatch sample 23 (own ceiling 0.657 V, under the ceiling's
  band at 0.658 V) clipped in phase 0 at 55 mVrms while phase 1 stayed 0.04 V clear of the floor's band.
  Its reading was about 10% under the other parts' with no state in a band (bench clip_low_bias,
  2026-12-25).
- Cause: the bands sit at each corner's nominal floor and ceiling, and a part's own ceiling follows its
  mismatch and its bias.
- Fix: the symmetry test beside the bands flags a reading whose two RF steps from the zero pair differ by
  more than 2% of the reading and 8 mV. Sample 23 gave -21%, and no clipped part of the 30 is left
  unflagged (row clip_flagged_low_bias).

## Model bench: the bias of a row's parameter not applied
- Failed: the first run of clip_low_bias, whose row sets the bias to 0.9 uA, simulated its decks at
  1 uA (the bench's bias source carried -1e-06 A in the operating point, 2026-12-25).
- Cause: benches/model.py included benches/bench_env.inc after signoff's header, and the include's own
  `.param ibias=1u` overrode the header's `.param ibias=0.9u`.
- Fix: benches/model.py repeats the header's parameters after its includes, as signoff does for a plain
  deck.

## Datasheet curves: the drawn op-amp captioned as a schematic
- Failed: `make datasheet-plots` on the CI run with the op-amp drawn stopped on the model's two symmetry
  settings, and once past them captioned the op-amp as simulated from the schematic (2026-12-25).
- Cause: doc/plots.py knew only the tester's older settings, and read only the comment line right above
  each subcircuit, where the project's merged netlist has a comment line of its own.
- Fix: the symmetry settings count as the tester's, and any comment since the last subcircuit that says
  extracted marks the next one, with a test of each.

## Line linearity bench: the tap's DC not settled
- Failed: the first cut of benches/linearity.sp analysed periods 80 to 100 of the RF. A run of 300 periods
  at tt moved H2 by up to 2 dB at 300 and 500 mVrms (scratch copy, 2026-12-25).
- Cause: the tap capacitor charges DET's DC level through the diodes' resistance, about 7 ns or 17 RF
  periods a time constant by hand (200 fF with about 36 kOhm), so 80 periods were not enough.
- Fix: the bench settles 280 periods and analyses the last 20.

