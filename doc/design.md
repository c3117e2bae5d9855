# ACARDET design notes

ACARDET taps a 50 Ohm line through a 200 fF MIM onto a diode-connected nfet_01v8_lvt biased at 1 uA in
weak inversion, filters the detector's DC level, and compares it with the level of an identical replica
whose tap is on VSS. A chopper swaps the two filtered levels at the inputs of a gain-of-10 difference
amplifier, and a sequencer wakes the macro and toggles the chopper. These notes give each block's sizes
and the reasons for them. The measured characteristics are in doc/datasheet.md, and the runs that chose
or confirmed a choice are in doc/verification.md.

Figures called scratch come from short ngspice decks outside the repository (one block at one corner,
kit models from `libs.tech/combined`, nominal passives unless named). Bench figures come from
`signoff sim` or `signoff run` on signoff/acardet.toml (kind models) and signoff/acardet_core.toml (kind
analog). From 2026-12-24 the macro's benches simulate the drawn core extracted (capacitance only), with
the chopper and the amplifier as schematics with junction areas and estimated wire loads. Figures of that
configuration are called extracted, and those made before the core was drawn are called schematic. From
2026-12-25 the amplifier's network is drawn and extracted as well (Drawn network), and its figures are
named as such.

## Signal path

```
 line ─ Ccp 200 fF ─ DET ─┬─ diode nfet_01v8_lvt 2 x 3/0.25 ─ VSS
                          ├─ Rb 30 kOhm ─ mirror (1 uA)
                          └─ Rf 60 kOhm ─ FDET ─ Cf 3 pF ─ VSS
 VSS ─ Ccp ─ DETR ─ (identical replica) ─ FREP
 FDET, FREP ─ chopper (4 NMOS, break-before-make) ─ INA, INB
 INA ─ R1 500k ─ INP ─ R2 5M ─ VREF      INB ─ R1 ─ INN ─ R2 ─ OUT  (MIM across each R2)
 two-stage Miller op-amp (PMOS LVT input, folded cascode, NMOS second stage) ─ OUT ─ 10 pF || 10 kOhm
```

Phase 0 (CHOP = 0) routes FREP to INA and FDET to INB, so OUT = VREF + G (FREP - FDET) with
G = R2/(R1 + Rs). RF lowers FDET, so OUT rises (design review R1). The tester's reading is
(V1a - V1b)/2 - (V0a - V0b)/2, which is positive for RF.

## Detector (cells/detector.spice) and tap (cells/tap.spice): R3, R4

Hand figures at tt and ff_hot, checked against scratch runs of the detector alone (ideal 1 uA bias, the
tap on a 50 Ohm line at 30 mVrms, 2.4 GHz, 2026-12-23):

| quantity | tt | ff_hot | how |
|---|---|---|---|
| diode W/L | 6/0.25 = 24 (two 3/0.25 units) | | R4: IC <= 0.1 needs W/L >= 24 |
| inversion coefficient | 0.10 | 0.09 | Ispec ~ 0.41 uA/sq x 24 (x Vt^2 mu at 85 C) |
| n = Id / (gm Vt) | 1.61 | 1.58 | scratch op: gm 24.1 uS (tt), 20.5 uS (ff, 85 C) |
| 1/(2 n Vt) | 12.0 /V | 10.2 /V | |
| Cgg of the diode | 5.7 fF | | scratch op |
| Cdet (diode, junctions, Rf and Rb heads, 2 fF wire) | about 12 fF | about 12 fF | |
| Ccp | 200 fF | 175 fF (cap low: -11% per area, -0.1 um edge) | kit MIM parameters |
| alpha = Ccp/(Ccp + Cdet) | 0.95 (scratch: 80.9 mVpp at DET for 84.9 mVpp on the line) | 0.94 | R3 |
| compression at Vpk = alpha sqrt 2 x 30 mV, 1 - x^2/16 | 0.94 | 0.95 | |
| detector shift / Vrms^2 (scratch tran) | 9.07 /V | 7.92 /V (nominal passives) | |
| remaining (moderate inversion, short-channel) factor | 0.88 | 0.87 | shift / (1/(2nVt) alpha^2 compression) |

The diode is short (L = 0.25 um) to keep Cgg, and so Cdet, small, and just long enough for its offset.
6/0.25 um gives sigma(Vth) = 4.5 mV a device, about 63 mV rms at OUT, which is inside the swing with
margin and is removed by the zero reading. The longer and shorter diodes that were tried are in
doc/failures.md.

Rf = 60 kOhm, Cf = 3 pF: tau = (rd + Rf) Cf = 0.31 us at tt (rd = 41 kOhm). Rb (30 kOhm) keeps the mirror
drain's junction off the RF node.

## Difference amplifier and loading: R5

R1 = 500 kOhm, R2 = 5 MOhm (res_high_po 0.35 um). Rs = rd + Rf + Ron = 41 + 61 + 1.3 = 103 kOhm at tt,
46 + 52 + 1.1 = 99 kOhm at ff_hot (res low: R1 = 426 kOhm), so the loading R1/(R1 + Rs) is 0.83 at tt
and 0.81 at ff_hot, the same on both inputs (the chopper does not average it).

Gain by hand: tt 9.07 x 0.83 = 7.5 V^-1; ff_hot 7.92 x (0.94/0.95)^2 x 0.81 = 6.3 V^-1 (limit 5). The
datasheet gives the measured conversion gain (bench chain) and the drawn core's own gain (bench core). In
the clean-clone CI run of 2026-12-24 at commit 95d8990 the chain's gain lies 0.4 to 0.7% under the core's
at each corner, which is what the chopper and the amplifier's gain error cost.

## Bias mirror (cells/mirror.spice)

Wide-swing PMOS cascode from one input branch. The input current crosses Rc = 200 kOhm, so the cascode
gates sit 0.2 V below the main gates. Each main device runs at a source-drain voltage of about I Rc plus
the difference of the two gate voltages, just saturated, so the outputs stay compliant up to about
V(IBIAS) + |Vtp|, over 1.1 V at ss_cold. The 4/1 um cascodes give the detector's 1 uA its output
resistance.

The main devices are 5/10 um (50 um^2, strong inversion, gm/Id about 6 V^-1). sigma(Vth) is
10.9 mV um / sqrt(50) = 1.5 mV, so IB_DET and IB_REP match within 0.9% (1 sigma), inside the 1% budget.
A 1% bias error moves DET by n Vt x 1% = 0.4 mV, which the zero reading removes. The detector (M2) and
replica (M3) branches are single units on either side of the input device (M1), and are not
interleaved.

In power-down the pass switch MSW opens the cascode-gate line CO from the pin and MPK parks it at VDD,
so every output branch is cut. The input branch stays on IBIAS, so the pin keeps its DC path (R6) and
the bench's own current, which the supply-current figure subtracts.

IBIAS is specified as 1 uA +-10%. Every current in the macro is a copy of it, and OUT's ceiling moves in
proportion, being 80 copies of the bias into the 10 kOhm load (see "Output swing, VREF and headroom over
mismatch"). The row output_headroom_low_bias holds the headroom with the bench's bias at 0.9 uA at
ss_cold, the corner with the least room, and 1.1 uA only raises the ceiling. The pin sits at VDD less the
input branch's Vsg (the current bench's v_ibias_on_v, V_IBIAS_RANGE at 1 uA), so a source must
comply down to that voltage. In power-down the input branch stays on the pin, so a source that the tester
leaves on keeps drawing its current from VDD through the macro. The supply-current rows subtract it, and
the tester turns the source off with EN.

Departure from the plan: the mirror uses pfet_01v8_lvt. With pfet_01v8 the input branch needed
Vsg = 1.3 V at 1 uA at ss_cold (scratch op, 2026-12-23), which left the bench's sink 0.13 V and the
outputs no compliance at 1.62 V. The LVT devices have twice the Vth mismatch constant, which is why the
main devices are as large as 5/10 um.

## Chopper (cells/chopper.spice)

Four NMOS switches swap the filter outputs at the amplifier's inputs. With CHOP = 0 (gate G0 high) FREP
goes to INA and FDET to INB, and with CHOP = 1 (G1 high) they are swapped. PD_N low opens all four
whatever CHOP is, and every gate input stays driven, so no node floats and the driver draws leakage only.

The switches are NMOS alone. FDET and FREP sit at 0.40 to 0.55 V with up to 80 mV of signal, so an NMOS
gate at VDD has at least 1.07 V of Vgs at ss_cold against a threshold of 0.6 to 0.75 V with body effect.
A 1/0.15 um switch then has at most 2.5 kOhm (1.3 kOhm at tt), under 0.5% of the 100 kOhm source and
500 kOhm input resistor, and alike on both inputs. A PMOS would see at most 0.55 V of |Vgs|, under its
threshold at every corner, and would add charge, junctions and a complementary clock for no conduction.
The gate charge of a switch (about 1 fC) lands on the 3 pF filter nodes as a peak of 0.2 to 0.7 mV that
decays with the filter's time constant, long before the reading late in the phase, and each filter node
and input sees one turn-off and one turn-on at every edge.

The driver is two cross-coupled 3-input NOR gates. Each NOR takes its phase (CHOPD for phase 0, CHOPB for
phase 1), PD and the other phase's switch gate, so a phase turns on only once the other phase's gates are
down. The NOR's NMOS turn a phase off quickly and its three series PMOS charge the gate of a 4 um long
inverter slowly, so the dead time is the delay of the phase turning on: 4.7 ns at tt, 6.8 ns at ss_cold
and 3.7 ns at ff_hot (both switch gates under VDD/2, schematic, 2026-12-23), and 3.5 to 7.0 ns over the
process corners at 1.62 and 1.98 V, 0 and 85 C (scratch). The cross-coupling is not a latch, because
CHOP or its inverse always forces one NOR low. Every PMOS of the driver has L = 0.25 um. At 0.15 um an
off pfet_01v8 leaks about 57 nA per um at ff_hot (5 pA at 0.25 um), and three such devices are off in
power-down. Powered down, the chopper draws about 0.1 nA at ff_hot.

## Sequencer counts: departure from the plan

The plan gave PHASE a default of 6.4 us at 10 MHz while allowing any tester clock up to 50 MHz. Counts
are fixed when the sequencer is synthesised, so they are sized for the fastest clock: SETTLE = 600 cycles
(12 us at 50 MHz, 60 us at 10 MHz) and PHASE = 180 cycles (3.6 us at 50 MHz, 18 us at 10 MHz). A slower
clock only makes the waits longer. The chain bench clocks the sequencer at 50 MHz, the worst case, and the
project's own rows settle_margin (ready rises after OUT has settled) and phase_settled (OUT has settled
before each reading window) hold that case. PHASE is the least count, in steps of 10 cycles, at which
phase_settled holds at every corner with half its limit to spare (see the phase count under "Solver settings
and run time").

## Wake-up figure

t_wake_us is the time from en rising until OUT last enters +-2% of the RF's change of the settled
phase-0 output (phase-0 OUT with RF less phase-0 OUT without RF), around its settled RF-on value. The band
is 2% of the signal (about 1.3 mV), not of OUT's whole step from power-down (about 0.55 V), which would be
some 20 times looser.

## Solver settings and run time

The detector's rectified shift is a DC effect of second order in the RF, far smaller than the node voltages,
so Newton's tolerances and the integration step decide how much of it a transient shows (design review V3).
Each RF bench runs at a largest step that the truncation-error control never shortens, with the loosest
tolerances that pass the project's convergence rule: a run at a tenth of each tolerance and a run at half
the step must move every gain by under 0.5% and every square-law error by under 0.05 dB, the 3 mVrms
reading included. The runs that chose the settings are in doc/verification.md.

| bench | reltol, vntol, abstol | largest step | simulated time |
|---|---|---|---|
| chain | 1e-4, 1e-9, 1e-14 | 83.3 ps, 1/5 of the period at 2.4 GHz | 27.5 us |
| flatness | 1e-4, 1e-9, 1e-14 | 66.7 ps, 1/5 of the period at 3.0 GHz | 20 us |
| squarelaw | 1e-4, 1e-9, 1e-14 | 83.3 ps | 24 us |
| model, transistor reference (model_ref.sp) | 1e-4, 1e-9, 1e-14 | 83.3 ps | 10 us |
| core, and the model's core run (model_core.sp) | 1e-5, 1e-10, 1e-15 | 41.7 ps, 1/10 of the period | 3.5 us |
| headroom | 1e-4, 1e-7, 1e-14, Gear | 10 ns | 11 us |
| current | 1e-4, 1e-7, 1e-14, Gear | 10 ns | 35 us |

Where the step control shortens the step (a fifth to a third of the time points rejected), the 30 mVrms
reading comes out 0.3 to 1.1% low and the run costs up to three times more. A tenth of the tolerances at
the chosen step falls into that regime in every RF bench, so the tenth-tolerance run is repeated with trtol
raised from 7 to 70, which keeps the base run's step and changes Newton's tolerances alone. ngspice lowers
trtol to 1 in a circuit with XSPICE devices, such as the chain's sequencer, which cut the chain's step at
1/5 of the period and read its gain 0.7% low. The chain therefore sets xtrtol to 7, the value of the other
benches. A step of 1/4 of the period reads 30 mVrms 2.4% high, so 1/5 is the largest. The core bench
keeps the tighter tolerances at 1/10 of the period because it is short, and half its step moves its gain
by 0.26%. Device bypass was tried on the RF benches and rejected. It moved the 3 mVrms reading by 2.5% and
made the runs 8 to 14% slower.

### Bench plans

The flatness, square-law, model-reference and headroom benches drive CHOP themselves and start awake. The
operating point is then the settled state at zero RF, so the zero pair takes the first two 2 us phases and
each later RF state one pair. Each reading averages the last 0.5 us of its phase. The RF changes 2 ns
after a falling CHOP edge, so the pair's first phase follows the step. The model's reference discards the
phase after its RF step and reads the pair after it, because at ss_cold the filters still carry 2% of the
shift 1.5 us after the step. The core bench and the model's core run take the shift against the core's
operating point at zero RF, so their transients hold the RF on for 3.5 us and have no RF-off part. The
wake-up from power-down is judged by the chain alone, which runs the sequencer at 50 MHz through its
settle count and four 3.6 us phases, with the RF on until the zero pair.

PHASE = 180 cycles is the least count, in steps of 10 cycles, at which phase_drift_pct keeps half its
limit (1%) at every corner. phase_settled compares OUT over the last half of the reading window with OUT
over the half-microsecond before the window, in % of the RF's change, and the worst phase is the one after
the RF steps off, where the filters decay with about 0.44 us at ss_cold. 170 cycles reached 1.00% at
ss_cold.

### Run time

CPU of one run at one corner on one core, user and system time of `signoff sim` with the core, the op-amp
and the network drawn (commit 4a8789d, 2026-12-25, on an 8-core machine running up to nine such runs at
once), and the runs that CI makes of each:

| bench | CPU a run | runs in CI |
|---|---|---|
| chain | 3.0 min at tt, 3.1 at ss_cold, 3.5 at ff_hot | 3 corners |
| squarelaw | 2.7 min (24.6 for tt and its 8 mismatch samples) | 3 corners and 8 mismatch samples at tt |
| flatness | 2.9 min | 3 corners |
| model | 2.0 min | 3 corners, and 3 more for the chopper fault |
| model_50mv | 2.1 min at ss_cold | 1 |
| headroom | 2.3 s a sample | 30 samples at 3 corners, and 30 at ss_cold with the bias 10% low |
| current, insertion, noise | 4.6 to 6.5 s | 3 corners each, current 3 more for the op-amp fault |
| stability | 2.4 s | 3 corners in each of signoff/acardet.toml, acardet_opamp.toml and acardet_amp_net.toml, 3 more for the network's fault |
| rtl | 39 s | 1, and 1 more for the sequencer fault |
| flow | about 1 min | 1 |
| core (signoff/acardet_core.toml) | about 0.2 min | 3 corners |

The four-tap benches are under Four-tap mode (Solver settings and run time of the four-tap benches). The
whole configurations signoff/acardet_opamp.toml and signoff/acardet_amp_net.toml (DRC, LVS, extraction,
three corners, and the network's fault) took 9.4 and 11 s of CPU. The CPU total of each clean-clone CI
run is in doc/verification.md. Budget CI for a 2-core machine 1.8 times slower than the one measured.

## Op-amp (cells/opamp.spice) and difference amplifier (cells/amp.spice): R2, V1

- Two-stage Miller op-amp: pfet_01v8_lvt input pair 40/2 um at 2 uA each, folded into 3 uA NMOS sinks,
  a cascoded first stage with a wide-swing PMOS mirror, an NMOS common-source second stage with an 80-unit
  PMOS current source, Cc = 0.40 pF (MIM). Folded cascode because the 10 kOhm load caps the second stage at
  about 12 dB, so the first stage must give about 70 dB for A0 >= 80 dB. Folding also keeps the pair
  saturated at an input common mode of 0.40 to 0.55 V. An LVT pair because pfet_01v8 needs |Vgs| of about
  1.1 V at ss_cold, which leaves no room under 1.62 V at 0.55 V common mode, and pfet_01v8_lvt needs about
  0.6 V.
- Bias: the mirror sources 2 uA into IB, where a diode of two nfet_01v8 2/8 um units takes it (0.72 V at
  tt, 0.75 V at ss_cold). Every bias current is a repeated unit, NMOS 2/8 um at 1 uA and PMOS 1/2 um at
  1 uA. Two NMOS units feed the PMOS master, two PMOS units at 2 uA, which sets the tail (4 units), the
  NMOS cascode-bias branch (1 unit) and the second stage (80 units). The PMOS cascode bias is a 1.2/8 um
  diode at 1 uA (PC = VDD - 1.43 V, so the cascoded mirror keeps about 5 Vdsat at every corner), the NMOS
  cascode bias a 1/16 um diode at 1 uA (NC = 0.92 to 0.95 V, so the folding nodes sit at 0.27 to 0.33 V and
  the sinks stay saturated). Power-down parks the PMOS bias gates at VDD and the NMOS ones at VSS, which
  leaves 0.4 nA at ff_hot.
- Arrays are kit devices with m = mult, so that the kit's mismatch sigma is that of the whole array.
  Every MOSFET is single finger, with ad = as = 0.29 W and pd = ps = 2 (W + 0.29).
- Network (acardet_amp_net): R1 one 500 kOhm res_high_po unit (0.35 x 501.6 um, heads included), R2 ten
  such units, so the ratio is exact. Each unit carries 17.4 fF of body capacitance (0.106 fF/um^2), half
  at each end in the kit's model. R2's 0.17 pF of it to ground would act as a distributed delay (about
  R2 C/6 = 0.15 us) at the 1 MHz crossover, which no single MIM cancels. The 7 units nearest the driven
  end therefore sit in an n-well tied to OUT (VREF on the other side), which cancels the line's capacitive
  current to first order, and C2 = 20 fF across each R2 takes the rest (R2 C2 = (R1 + Rs) C_N, with C_N
  about 0.2 pF and R1 + 4 kOhm left of R1 + Rs near the crossover, where the filter capacitor shorts most
  of Rs). Seven of ten bootstrapped units gave the flattest feedback factor in simulation.
- Estimated parasitics of the network, not designed parts, held in the schematic until the network was
  drawn: the n-well under each bootstrapped string (7 units folded at about 1.7 um pitch, 6600 um^2 and
  330 um of edge) at 0.6 pF at 0.45 V reverse bias with the kit's n-well junction constants
  (0.09 fF/um^2, 0.58 fF/um), and 5 fF of wiring on each op-amp input. The extraction of the drawn
  network now brings them (Drawn network).

The network is a cell of its own, acardet_amp_net, which acardet_amp uses beside the op-amp. The
stability bench places the Tian probe between the op-amp's output and that same cell, so it measures
the loop of the design and keeps no copy of it.

Offset by hand (Pelgrom, the kit's matching constants, gm ratios from the tt operating point):

| devices | size | sigma of the pair | at the input |
|---|---|---|---|
| input pair | pfet_01v8_lvt 40/2 um | 10.89 mV um x sqrt(2/80) = 1.72 mV | 1.72 mV |
| folding sinks | nfet_01v8 6/8 um | 3.356 mV um x sqrt(2/48) = 0.69 mV | 0.65 mV (gm ratio 0.94) |
| mirror top pair | pfet_01v8 20/2 um | 5.856 mV um x sqrt(2/40) = 1.31 mV | 0.68 mV (gm ratio 0.52) |
| total | | | 1.96 mV (target 3 mV) |

The loop's other figures, from the stability bench of the clean-clone CI run at commit 95d8990
(schematic, 2026-12-24) and from scratch decks where marked:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| unity-gain frequency of the loop | 1.08 MHz | 1.09 MHz | 1.01 MHz |
| gain margin | 28.3 dB | 29.3 dB | 24.8 dB |
| A0 in place | 93.1 dB | 94.0 dB | 90.6 dB |
| 0.1% settling after a 50 mV output step (first cut, scratch, 2026-12-23) | 1.7 us | 1.2 us | 1.5 us |
| offset sigma (first cut, scratch mismatch runs of 100 to 200 samples, 2026-12-23) | 2.1 mV | 2.3 mV | 2.1 mV |

The phase margin and the supply current are in the datasheet. The settling and offset figures are
the first cut's, whose op-amp differed in its PMOS master (one 2/0.5 um device) and its second stage
(72 units). They were not run again, because neither touches the input pair, the sinks or the top pair,
and 11% more current in the second stage raises the gm of its NMOS, and the output pole, by about 5%.

### Output swing, VREF and headroom over mismatch (V1)

The class-A second stage cannot lift OUT above 10 kOhm x I(XMP9), and its NMOS pulls OUT down to about
16 mV. I(XMP9) is 80 copies of the bias, so the ceiling follows IBIAS and the floor does not. The second
stage had 72 units until the bias tolerance was held (doc/failures.md). With 72 units at the nominal
bias, the range over which OUT follows VREF within 1% was found with the headroom deck held active and
VREF swept in a DC analysis (scratch, schematic, nominal, 2026-12-24):

| corner | OUT follows VREF within 1% | floor, ceiling (clipped) |
|---|---|---|
| tt | 0.036 to 0.712 V | 0.015, 0.721 V |
| ss_cold | 0.035 to 0.694 V | 0.015, 0.701 V |
| ff_hot | 0.045 to 0.696 V | 0.016, 0.711 V |

With 80 units the ceiling is 0.800, 0.778 and 0.790 V at the nominal bias, and 0.703 V at ss_cold with
the bias 10% low, where the 72-unit stage had it at the nominal bias (model bench and headroom samples
of the CI run at commit 95d8990). The floor stays at 0.016 to 0.018 V.

The bench sets VREF to 0.36 V, the middle of the range at ss_cold with the bias at the low end of its
tolerance, the case with the least room. In
each chopper phase OUT sits at VREF plus ten times the detector-replica difference and the offset, and
30 mVrms moves it by about 80 mV up in one phase and down in the other, so the middle gives equal room
both ways. VREF does not set the op-amp's input level. The filters do, through R1 and R2, and moving
VREF from the detector's DC level (0.48 V) to 0.36 V moves the input level by (0.48 - 0.36)/11 = 11 mV.
Departure from the plan: the plan's VREF of about 0.40 V is 0.36 V by simulation.

The ceiling's spread over mismatch comes from the PMOS master that the source units copy. A single
2/0.5 um master at 1 uA (moderate inversion, gm/Id about 15 V^-1, 1 um^2 of gate) spreads the ceiling by
about 9% through its threshold mismatch alone. The PMOS unit is therefore 1/2 um (W/L 0.5, strong
inversion, twice the gate area), and the master is two units at 2 uA, fed by two NMOS units, so its error
averages over two devices. The ceiling's sigma at ss_cold is then 32 mV (bench headroom, 30 samples,
schematic, 2026-12-24). Most of it is the bias current's spread ahead of the master. With an ideal 1 uA
IBIAS sink and 4/8 um PMOS units (master of four) the ceiling's sigma was 10 mV (a scratch configuration
of the headroom bench at ss_cold, 30 samples), so about 23 mV comes from the bench's two-transistor sink
(benches/bench_env.inc), the core's mirror and the op-amp's NMOS bias units. The extra 1 uA of the master
is more than returned by the second stage, whose longer units copy the master more exactly (72.3 against
74.7 uA at tt). The larger gate area on PB (about 1 pF) is charged by the master's 2 uA, and PB and OUT
settle after PD_N rises as fast as with the single master (OUT within 1 mV after 3.6 us at ss_cold).

The project's row output_headroom is the least gap at zero RF between OUT in either phase and that
sample's own ceiling and floor, found by pushing VREF to 1.1 V and -0.3 V (bench headroom, 30 fixed-seed
samples a corner), and output_headroom_low_bias is the same figure at ss_cold with the bench's bias at
0.9 uA. It asks for 120 mV of mean less 3 sigma, which is 90 mV for the 30 mVrms phase swing
and 30 mV for the bend near each clip level and the uncertainty of a 30-sample sigma. The RF itself is
not run over mismatch in this bench, and the row takes the phase swing from the chain's gain. Neither
the centred VREF nor the matched master holds the row alone (doc/verification.md).

Departure from the plan: the output swing target "0.15 V to VDD - 0.4 V into 10 kOhm" cannot be met by a
class-A second stage within the 80 uA budget (it needs 122 to 158 uA). The second stage takes the whole
budget, and the swing is restated as the floor and ceiling above, which the model's clipping (second
review S2) takes from the amplifier's simulation at each corner.

## Drawn core (layout/acardet_core.tcl)

The core is drawn by one Magic Tcl script from the kit's device generators (`make layout` writes
build/layout/acardet_core.gds, and `make layout-png` writes the picture below). `make layout` of the
repaired script (2026-12-24) printed a bounding box of 122.6 x 85.9 um (10,524 um^2).

![acardet_core layout](acardet_core_layout.png)

The picture is the drawn layout itself, not a simulation: `make layout-png` on the GDS of
`make layout`, 2026-12-24, after the repairs (metal1 blue, metal2 red, metal3 green, metal4 yellow, MIM
plates dark).

Floorplan, top to bottom: the two taps either side of the diode array, the Rf/Rb array under them in
the middle column with the two Cf arrays on either side, then the mirror's main row with its cascodes
above it, and the cascode resistor Rc under the main row. The detector side is on the left and the
replica side on the right, drawn as mirror images.

| part | arrangement |
|---|---|
| taps (2 x 9.85 um MIM) | mirrored about the core's axis, each beside the diode array; the detector's bottom plate is the RF net, the replica's joins the ground plate of the filter capacitors |
| RF pin | on a metal3 tab of the detector tap's bottom plate, beyond the upper edge of its top plate, so that a via stack dropped on the pin stays clear of DET's metal4; the replica's tap has the same tab, on VSS |
| tap straps | each top plate's metal4 strap reaches its metal2 bus (DET, DETR) through 2 x 2 arrays of via3 and via2 |
| diodes (4 x nfet_01v8_lvt 3/0.25) | common centroid A B / B A in two rows, a dummy at each row end, each unit in its own substrate ring; the dummies have every terminal on VSS |
| diode drains | each brought out of the array on its own metal1, the top row upward and the bottom row downward, and joined to the DET and DETR buses on metal2 outside the array, so that no wire passes over a foreign gate |
| ground ties of the diodes' rings | two, one at each diode row, each of 2 x 2 cuts of mcon, via1 and via2 to the replica tap's bottom plate on VSS |
| Rf and Rb | one res_high_po 0.35 um array of 8 equal units: dummy, RfA, RfB, RbA, RbB, RfB, RfA, dummy, so both Rf have their centroid on the axis |
| Cf (2 x 4 units of 19.23 um) | a 2 x 2 block a side, mirrored, bottom plates joined on metal3 to VSS, top plates joined on metal4 |
| mirror main devices (pfet_01v8_lvt 5/10) | one row, dummy, M4A, M2, M1, M3, M4B, dummy: the detector (M2) and replica (M3) branches either side of the input device, shared n-tap rings |
| cascodes, park and pass switches | above the drains of their main devices; Rc as 6 + 2 dummy units under the main row |

The kit's MIM is at most 30 x 30 um and a long resistor is drawn as units, so the passives are arrays of
equal units, in the schematic as in the layout. The schematic's estimated wire loads (Cw_rf, Cw_fd,
Cw_fr, Cw_det) were removed when the core was drawn, because the extraction brings the real loads and
LVS fails on ideal elements.

| element | drawn as | value at tt |
|---|---|---|
| Cf | four 19.23 x 19.23 um MIM in parallel | 3.003 to 3.005 pF |
| Rf | two 31.76 um res_high_po 0.35 um units in series | 64.74 to 65.22 kOhm |
| Rb | one 31.76 um unit, the Rf array's unit | 32.85 to 32.61 kOhm |
| Rc | six 35.03 um units in series | 215.2 kOhm |

Values are the kit model's at tt (a head resistance of 718 Ohm for each unit and 996 Ohm/um of body for
0.35 um). Rf and Rb share one unit length so that they can be interdigitated in one array. Against single
resistors of 0.35 x 64 um and 0.35 x 32 um, Rf is 0.75% higher and Rb 0.72% lower, so 31.76 um splits the
error between them. Cf is 0.05% and Rc 0.01% over the single elements that they replace.

signoff/acardet_core.toml checks the drawn core: DRC in the kit's KLayout deck and in Magic's full rules,
LVS against cells/core.spice and its leaves, and the row core_gain on the capacitance-only extraction
(bench core). Its planted layout fault, tests/faults/rf_joint_short_bus.patch, must fail LVS. The core's
gain is in the datasheet, and the sign-off results in doc/verification.md.

Extracted wiring capacitance (`signoff extract signoff/acardet_core.toml`, Magic, capacitance only, on
the layout before the repairs of commit 202a3ee):

| net | in all | to VSS | notes |
|---|---|---|---|
| DET | 18.4 fF | 6.5 fF | 9.5 fF to RF, in parallel with Ccp; 1.5 fF to DETR |
| DETR | 18.1 fF | 15.4 fF | |
| FDET | 148.8 fF | 147.6 fF | the top plates' metal4 over the ground plate |
| FREP | 149.3 fF | 147.9 fF | |
| RF | 13.4 fF | 3.5 fF | |

Besides the 9.5 fF to RF, DET carries about 9 fF of wiring (to VSS, to DETR and to other nets) against
the 2 fF estimated in the schematic. By hand this lowers alpha from about 0.95 to 0.92, which accounts
for most of the 7% by which the extracted core's gain lies under its schematic's. The load on FDET and
FREP adds 5% to the filter's time constant in the extracted benches.

### Metal4 over the MIM plates (L1)

Magic's sky130A rules place the MIM top-plate layer after metal4 in the plane order, so the extraction
counts the metal4 over each MIM's own top plate as coupling to that MIM's bottom plate (about 84 aF/um^2
plus fringe). This is the 9.5 fF from RF to DET on the tap and the 147 fF or so from each filter node to
VSS. On silicon the top plate shields that metal4, so neither capacitance exists, and the extracted
figures carry both. The sign-off extraction is not changed, and the correction below is a hand figure.
On the replica's tap the same metal4 lands on VSS and loads DETR, which carries no signal.

The 9.5 fF (Cx) lies in parallel with Ccp, so the extracted divider is
alpha_x = (Ccp + Cx)/(Ccp + Cx + Cd), with Cd the rest of DET's load, while on silicon
alpha = Ccp/(Ccp + Cd). The gain goes with alpha^2, so the silicon gain is the extracted gain times
(alpha/alpha_x)^2. Cd follows from alpha_x as the model bench measures it on the extracted core (ALPHA
under Real-number model), and Ccp from the kit's MIM parameters for the 9.85 um tap at the corner (area
capacitance 2.00, 2.23 and 1.78 fF/um^2, edge bias 0.15, 0.245 and 0.055 um):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ccp | 200.0 fF | 227.3 fF | 174.6 fF |
| alpha_x, extracted (model bench) | 0.915 | 0.923 | 0.906 |
| Cd = (Ccp + Cx)(1 - alpha_x)/alpha_x | 19.5 fF | 19.8 fF | 19.1 fF |
| alpha = Ccp/(Ccp + Cd) | 0.911 | 0.920 | 0.901 |
| factor on the extracted gain, (alpha/alpha_x)^2 | 0.992 | 0.994 | 0.990 |

The factor applies to every extracted gain, the conversion gain of the chain and the drawn core's own
gain alike, which therefore read 0.6 to 1.0% high. For example, the conversion gain at ff_hot in the
datasheet, 6.48 V^-1 from the clean-clone CI run of 2026-12-24 at commit 95d8990, is
6.48 x 0.990 = 6.42 V^-1 on silicon by hand, still 28% over the limit of 5 V^-1. alpha_x was measured on
the layout before the repairs, which moved the extracted gain by 0.3 to 0.4%. Even if all of that were a
change of Cd (about 2%), the factors would move by less than 0.0002. The model takes ALPHA from the same
extraction, so the row model compares like with like, while the model's absolute gain carries the same
factor.

The filters' extra 147 fF leaves the gain alone, because the gain is set at DC by the detector's shift
and the resistive loading. It lengthens the extracted filter time constant by about 5%, so the
extracted wake-up and phase drift are slightly pessimistic.

## Drawn op-amp (layout/acardet_opamp.tcl)

The op-amp is drawn by one Magic Tcl script from the kit's device generators, with the helpers of
layout/draw.tcl. `make layout` writes build/layout/acardet_opamp.gds and the op-amp's own extracted
netlist, build/layout/acardet_opamp.spice. The cell is 62.5 x 66.2 um (4,140 um^2, `signoff run
signoff/acardet_opamp.toml`, 2026-12-25), within the 0.005 mm^2 of the plan.

Floorplan, top to bottom:

| band | contents |
|---|---|
| top | the first-stage mirror on the left (XMP5 and XMP6 over XMP7 and XMP8), the input pair centred on x = 0 in an n-well of its own on TAIL, and the PMOS bias and park devices on the right, one a band (XMPC, XMP4, XMP3, XMI1, XMQ2, XMQ3, XMQ4) |
| array | the 80 units of XMP9 and the two of XMPB in one array across the cell |
| channel | one horizontal metal2 track a net, with the ports at its ends |
| bank | the 2/8 um NMOS units on IB: the folding sinks over the bias units |
| bottom | XMNC and the NMOS park devices and inverter on the left, the cascodes XMN5 and XMN6, then XMN9 with the Miller MIM beside it |

Metal1 is local to a device, metal2 runs horizontally and metal3 vertically. Each terminal reaches its
net by a metal3 drop to the channel, so no net other than S5 and S6 is routed across a band. Metal4 is
used only on the MIM's top plate. The PMOS bands share n-wells tied to VDD, and the bias devices on the
right hop over metal2 to one slot a net on that side.

| devices | arrangement |
|---|---|
| XMP1, XMP2 (pfet_01v8_lvt, 4 fingers of 10/2 each) | two rows, D B B A A D over D A A B B D, a common centroid with a dummy at each row end; the dummies have every terminal on TAIL |
| XMN3, XMN4 (nfet_01v8 2/8, 3 units each) | one row, A B A B A B, over the bias units XMNB, XMN1, XMN2, XMN1, XMNB and a dummy |
| XMP5, XMP6 (2 fingers of 10/2 each) | side by side in one row, D 5 5 6 6 D; XMP7 and XMP8 (10/1) side by side under them |
| XMP9, XMPB (pfet_01v8 1/2 units) | 4 rows of 11 finger pairs that share a drain; the master pair sits in the middle of the second row, and each of the three lower rows ends in a dummy pair; the end fingers of every row are dummies |
| XCC (14 x 14 um MIM) | beside XMN9, whose drain joins the bottom plate (OUT) on metal3 |

| port | layer | place |
|---|---|---|
| INN | metal2, 0.5 um wide | top edge, x = -10 um |
| INP | metal2, 0.5 um wide | top edge, x = +10 um |
| VDD, VSS, IB, PD_N | metal2 | left end of their channel track |
| OUT | metal2 | right end of its track |

The inner nets are labelled on their tracks, so a bench can probe them as in the schematic
(v(xdut.x1.pb)), except S5 and S6.

### Extracted netlist

Magic's own netlist keeps every unit and finger: 147 devices against the schematic's 29. The Makefile
runs layout/extract.tcl on the GDS, where ext2spice, with the hierarchy flattened and `merge
aggressive`, writes each set of parallel units as one device with M equal to the count. An awk step then
gives each such device mult equal to m, as the schematic has it, and drops the devices whose drain, gate
and source are one net (the shorted dummies). The result has the schematic's 29 devices and the
extraction's capacitance only (526.9 fF of wiring). signoff/acardet_opamp.toml and the macro
configurations name it with the `extracted` key. The input pair comes out as 10/2 um devices with
m = mult = 4, where the schematic has one 40/2 um device. The merged netlist also keeps the extraction's
diffusion areas, which lump the area of a shared node on one device (the park device XMQ2 carries
33.8 um^2 on VDD).

### Figures of the drawn op-amp

From `signoff run signoff/acardet_opamp.toml` (2026-12-25): bench stability, the extracted op-amp
(capacitance only) in the schematic network, into 10 pF and 10 kOhm. The row a0 holds at least 80 dB at
every corner, and the run printed SIGNOFF PASS.

| figure | tt | ss_cold | ff_hot | schematic op-amp (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| a0_db | 93.13 dB | 94.04 dB | 90.56 dB | 93.1, 94.0, 90.6 dB |
| pm_deg | 70.47 deg | 71.85 deg | 67.68 deg | |
| ugf_mhz | 0.989 MHz | 1.003 MHz | 0.924 MHz | 1.08, 1.09, 1.01 MHz |
| gm_db | 27.16 dB | 28.51 dB | 23.56 dB | 28.3, 29.3, 24.8 dB |

The schematic column is the table under Op-amp above (CI run at commit 95d8990). The extracted
op-amp lowers the unity-gain frequency by about 8% and the gain margin by about 1 dB. The
same bench under signoff/acardet.toml at tt gives the same figures, since both simulate the same
netlists. One run of the bench takes about 2.4 s of CPU at one corner, and the whole configuration
(DRC, LVS, extraction and three corners) 9.4 s of CPU and 5.5 s of wall time.

Wiring on the inputs, from the merged netlist of `make layout` (2026-12-25):

| net | to VSS | to VDD | to TAIL | to its own drain | to the other input | in all |
|---|---|---|---|---|---|---|
| INN | 1.57 fF | 0.38 fF | 6.86 fF | 3.79 fF (FL) | 1.94 fF | 15.5 fF |
| INP | 1.76 fF | 0.03 fF | 6.90 fF | 3.62 fF (FR) | 1.94 fF | 15.4 fF |

To ground the inputs carry about 2 fF each, within the 10 fF budget. In all they carry about 15 fF,
because the gate lines run on metal2 over the pair's own source and drain strips. Most of it goes to
TAIL, which follows the input common mode, and to the folding nodes, which are low impedance, so the
stability figures above already include it. Coupling from OUT to INP is 0.03 fF.

The current bench at tt with the drawn op-amp (`signoff sim signoff/acardet.toml current --corner tt`,
2026-12-25, core and op-amp extracted) gave 94.34 uA active and 0.34 nA powered down, in about 5 s of
CPU. On a copy with tests/faults/opamp_park_rail.patch applied and `make layout` run, the same bench
gave 12.81 uA powered down (limit 1 uA), LVS still matched and the merged netlist carried XMQ2's source
on VSS. The macro benches with both leaves drawn are under Drawn leaves in the macro benches.

## Drawn network (layout/acardet_amp_net.tcl)

The difference amplifier's network is drawn by one Magic Tcl script from the kit's generators, with the
helpers of layout/draw.tcl (`make layout` writes build/layout/acardet_amp_net.gds, and `make layout-png`
the picture below). `make layout` of 2026-12-25 printed a bounding box of 145.3 x 90.2 um (13,096 um^2,
the area figure of signoff/acardet_amp_net.toml), under the plan's 0.03 mm^2, which assumed a 2.5 um pitch
of poly where the units keep the generator's 0.83 um.

![acardet_amp_net layout](acardet_amp_net_layout.png)

The picture is the drawn layout, `make layout-png` on the GDS of `make layout`, 2026-12-25 (poly red,
metal1 blue, metal2 crimson, metal3 green, metal4 yellow, MIM plates dark).

All 24 resistors are one row of equal units, the generator's snake sky130_fd_pr__res_high_po_0p35 of
7 fingers of 72.14 um, which extracts as l = 501.6 um, the schematic's unit. Each unit is 5.33 um wide and
the row's pitch is 5.81 um, so the finger pitch is the same across unit boundaries. Every unit has the
same orientation, with its first finger's end at the bottom and its last finger's end at the top. The
network's axis is x = 0, and the row reads, left to right:

| group | units | body |
|---|---|---|
| OUT well | R2N10, R2N9, R2N8, R2N7, R2N6, R2N5, R2N4 | n-well tied to OUT |
| substrate | dummy, R2N3, R2P2, R2N1, R1N, R1P, R2P1, R2N2, R2P3, dummy | p-tap ring on VSS |
| VREF well | R2P4, R2P5, R2P6, R2P7, R2P8, R2P9, R2P10 | n-well tied to VREF |

The substrate units of the two sides alternate, and the group is the mirror image of itself about the
axis with the sides exchanged. Each side's two input units (R1 and its first R2 unit) lie on its own side
of the axis, beside its input pin. Each well is the kit's guard ring (n-tap in the n-well) around its
seven units, 0.925 um beyond the poly at the ends and 0.785 um at the sides. The OUT well's ring is tied
at its outer side to the bottom end of R2N10, which is OUT, and the VREF well's in the same way to R2P10.
The dummies have both ends on the substrate ring.

| net | drawn as |
|---|---|
| series nodes inside a well | metal1 between adjacent units' ends, over the units' own turns |
| N1, N3, P1, P3 | metal1 tracks above the row, N1 reached on metal2 over P1 |
| N2, P2 | metal1 tracks under the row, P2 reached on metal2 over N2 |
| INN, INP | metal1 along the bottom ends of the two input units, then metal2 0.5 um wide at x = -10 and +10 um to the bottom edge |
| INA, INB | metal2 from the top ends of R1P and R1N to the top edge at x = +3 and -3 um |
| C2N, C2P | 3 x 3 um MIMs either side of the input wires at the bottom edge, mirrored; each top plate reaches its input wire on metal4 and a via3 and via2 stack, each bottom plate is joined to OUT or VREF on a metal3 wire along the bottom edge |

| port | layer | place |
|---|---|---|
| INN, INP | metal2 | x = -10 and +10 um, at the bottom edge |
| INB, INA | metal2 | x = -3 and +3 um, at the top edge |
| OUT, VREF | metal3 | the wires to C2's bottom plates, near the left and right ends |
| VSS | metal1 | the substrate ring's left side |

INP's metal2 between the row and the bottom edge has a VREF metal2 line 1 um to each side of its centre,
and below its via stack a VREF metal3 plate over it, joined to C2P's bottom plate. OUT, its well and C2N
lie on the other side of the axis, more than 20 um from INP.

Extracted wiring capacitance (`signoff extract signoff/acardet_amp_net.toml`, Magic, capacitance only,
2026-12-25):

| net | in all | to VSS | to VREF | to OUT | to the inverting string | other |
|---|---|---|---|---|---|---|
| INP | 5.26 fF | 2.33 fF | 2.53 fF | none | 0.26 fF (N2 0.255, INN 0.022) | P2 0.12 fF |
| INN | 4.15 fF | 2.63 fF | none | 1.15 fF | 0.18 fF (N2) | P2 0.17 fF, INP 0.02 fF |

Coupling into INP from OUT, its well, C2N's bottom plate and the inverting string is 0.28 fF in all
against the 2 fF budget, most of it where INP's metal2 crosses the N2 track. INN and INP each carry
under 10 fF of wiring. INN's 1.15 fF to OUT lies across C2N and includes about 0.6 fF of metal4 over
C2N's own top plate, which Magic counts as coupling to the bottom plate (the same over-count as L1,
about 2.6 x 2.6 um^2 x 84 aF/um^2). Each well's junction to the substrate extracts as 406 fF (OUT) and
408 fF (VREF), against the schematic's estimate of 0.6 pF for a well twice the size.

The loop with the drawn network, against the schematic with its estimated loads (bench stability; drawn:
`signoff run signoff/acardet_amp_net.toml`, extracted network and op-amp schematic, 2026-12-25, where
`signoff sim signoff/acardet.toml stability --corner tt` gave the same figures at tt; schematic:
`signoff sim signoff/acardet.toml stability` at commit 8bec0c0, 2026-12-25):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, drawn (limit 60 deg in the network's row, 45 deg in the macro's) | 71.1 deg | 73.0 deg | 68.1 deg |
| phase margin, schematic | 71.7 deg | 73.0 deg | 69.3 deg |
| A0 in place, drawn | 93.1 dB | 94.0 dB | 90.6 dB |
| A0 in place, schematic | 93.1 dB | 94.0 dB | 90.6 dB |
| unity-gain frequency, drawn | 1.035 MHz | 1.040 MHz | 0.976 MHz |
| unity-gain frequency, schematic | 1.076 MHz | 1.085 MHz | 1.006 MHz |
| gain margin, drawn | 29.6 dB | 29.6 dB | 27.8 dB |
| gain margin, schematic | 28.3 dB | 29.3 dB | 24.8 dB |

A0 is a DC figure of the op-amp, which the network's capacitance leaves unchanged. The macro benches with
both leaves drawn are under Drawn leaves in the macro benches.

signoff/acardet_amp_net.toml checks the network alone: DRC in the kit's KLayout deck and in Magic's full
rules, LVS against cells/amp_net.spice, and the row net_phase_margin (stability.pm_deg at least 60 deg at
every corner) on the extraction. LVS does not compare resistor bodies, so a string whose well is tied to
the wrong net still matches. The planted fault tests/faults/amp_net_out_well_on_vss.patch ties the OUT
well to VSS. On a copy with the patch, LVS and DRC passed and the phase margin fell to 40.9, 42.5 and
40.1 deg at tt, ss_cold and ff_hot (`signoff run`, 2026-12-25), so the row fails at every corner.

## Drawn leaves in the macro benches

signoff/acardet.toml and signoff/acardet_quad.toml simulate the core, the op-amp and the network
extracted (the op-amp from its merged netlist), and the chopper and the quad's core and selector as
schematics. The chain at tt took 179 s of CPU with both leaves drawn (`signoff sim signoff/acardet.toml
chain --corner tt`, commit 4a8789d) against 187 s with their schematics (the same at commit 8bec0c0), both
on one core of the same machine on 2026-12-25 and timed before the other benches were run. The merged
netlist keeps the schematic's 29 op-amp devices, so the RF benches cost what they did.

The clean-clone CI of this change (`.ci/run`, commit c6922c2) and that of the commit before the leaves
were drawn (f5563f4) ran on the same machine on 2026-12-25. Every row held in both. The figures that
moved by more than 2%:

| row | corner | schematic leaves | drawn leaves | why |
|---|---|---|---|---|
| stability | tt, ss_cold, ff_hot | 71.7, 73.0, 69.3 deg | 69.7, 71.7, 66.5 deg | each leaf's wiring, see below |
| wakeup | ff_hot | 1.765 us | 2.451 us | see below |
| wakeup | tt | 2.699 us | 2.635 us | as at ff_hot, smaller |
| settle_margin | ff_hot | 10.275 us | 9.589 us | the same time from EN to READY, less the wake-up |
| phase_settled | tt, ss_cold, ff_hot | 0.145, 0.590, 0.021% | 0.126, 0.575, 0.018% | a residue of the same recovery, a hundredth of its 2% limit |
| flatness | ff_hot | 0.876% | 0.843% | a spread of gains, each of which moved by at most 0.03% |
| output_headroom_low_bias | ss_cold | 189.7 mV | 199.9 mV | the samples' draws |
| highest unclipped level, a part at 3 sigma (`make clip-levels` on each run) | tt, ss_cold, ff_hot | 50.3, 47.1, 54.8 mVrms | 48.2, 45.8, 53.2 mVrms | the samples' draws: the room's sigma rose from 50.8 to 55.2 mV at tt, inside the +-13% within which 30 samples give a sigma |
| averages_5mv | ss_cold, ff_hot | 30, 70 | 31, 72 | the noise estimate, 0.5% higher, rounded up to whole readings |
| model | tt, ss_cold, ff_hot | 0.115, 1.281, 0.054% | 0.023, 1.119, 0.046% | differences of near-equal readings |
| model_50mv | ss_cold | 1.48% | 1.65% | as model |
| quad_switch | tt | 0.0023% | 0.0036% | as phase_settled |
| quad_model | tt | 1.37% | 1.41% | as model |

quad_select moved from 2.72 to 2.54% because its reference is now the square law fitted to its own four
taps (Four-tap mode, Benches and rows), not because of the leaves.

The gains moved by at most 0.01% (chain 7.6645, 8.3288 and 6.4808 V^-1 against 7.6646, 8.3293 and
6.4808, quad_function 7.6895 against 7.6896), square-law error by at most 0.0003 dB, current and
insertion loss not at all.

The macro's phase margin loses 2.0, 1.3 and 2.7 deg at tt, ss_cold and ff_hot. The op-amp drawn alone
takes 1.3, 1.2 and 1.6 deg (signoff/acardet_opamp.toml: 70.5, 71.9 and 67.7 deg), through the wiring
on X and OUT that lowers its unity-gain frequency by about 8%, and the network drawn alone 0.6, 0 and
1.2 deg (signoff/acardet_amp_net.toml: 71.1, 73.0 and 68.1 deg). The two add, and the margin stays
21.5 deg above the row's 45 and 6.5 deg above the 60 that each leaf's own row holds.

After EN the op-amp wakes with OUT on its ceiling and comes down onto its settled level. At ff_hot the
drawn leaves leave OUT 0.09 V 0.6 us after EN where the schematic had 0.25 V, keep it near the ceiling
about 0.2 us longer, and then undershoot by about 5 mV before creeping up with the filters' time
constant, where the schematic came down from above. The 2% band is about 1.3 mV wide, so the last entry
into it came 0.69 us later. With the op-amp alone drawn the wake-up read 2.44 us, with the network alone
2.12 us (scratch copies of the configuration, 2026-12-25). The op-amp's extraction adds 41 fF on X and
90 fF on OUT, which lowers its unity-gain frequency by about 8% (Drawn op-amp), and the network's wells
put 406 fF on OUT and 408 fF on VREF where the schematic estimated 0.6 pF each. The wake-up stays under a
quarter of its 10 us limit and the settle margin above 9.5 us.

The error figures (model, quad_model, phase_settled) are differences of near-equal readings, so a move
of a hundredth of a percent of the reading shows as a large part of the figure. The headroom rows are
the mean less 3 sigma of 30 mismatch samples, and the merged netlist carries some devices as units with
mult (XMP5 and XMP6 as 2 x 10/2 um, the input pair as 4 x 10/2 um), so the samples draw their mismatch in
another order.

## Real-number model (model/acardet_model.sv): R11, S2

The model describes acardet as real-valued nodes updated every 10 ns. RF lowers FDET by the detector's
rectified shift, loaded:

    n Vt  = n k T / q
    shift = L n Vt ln I0(alpha sqrt(2) Vrms / (n Vt))

while FREP keeps its level. Each filter node moves toward its level with the time constant tau_f, at
no more than the slew IB/Cf, starting T_bias after PD_N rises. Phase 0 routes FREP to INA, as the chopper
does, and OUT = VREF + Vos + G (INA - INB), clamped to the floor and ceiling of the loaded op-amp, follows
with one time constant tau_a. In power-down both filters move toward the level V_off at which leakage
holds them, OUT discharges through its 10 kOhm and 10 pF load, and the supply current is the
powered-down one. At small signal the conversion gain is (G/10) L alpha^2 / (2 n Vt). Temperature enters
through Vt and nothing else. L and alpha are held at the values of the corner, although rd = n Vt / IB,
and with it L, moves with temperature.

Every parameter comes from a block simulation that the model bench (benches/model.py) makes at the corner,
with the corner's netlists (the core extracted, the amplifier as a schematic):

| parameter | meaning | block simulation |
|---|---|---|
| N_SLOPE | n, from n Vt = d V(filter) / d ln IB | core, DC sweep of the bench's bias from 0.9 to 1.1 uA (benches/model_core.sp) |
| ALPHA | the tap divider at 2.4 GHz | core, AC: V(DET) / V(RF) |
| LOADING | L, the loaded shift over n Vt ln I0(...) | core, transient at 30 mVrms against the operating point at zero RF, the filters loaded by the chopper cell held in phase 0 and by R1, as in the macro |
| V_FILTER, V_OFF | the filters' level, active and in power-down | core, operating point and the start of the wake-up transient |
| T_BIAS, SLEW_FILTER, TAU_FILTER | the recharge after PD_N rises: delay, slope from 20% to 60% of the swing, and the tail from 10 mV to 1 mV | core, wake-up transient with no RF |
| GAIN, OFFSET | closed-loop gain from ideal sources at the filters' level (half the difference of the two inputs' gains), and OUT - VREF with equal inputs | amplifier biased by the core, DC (benches/model_amp.sp) |
| OUT_MAX, OUT_MIN | ceiling and floor of OUT into 10 pF and 10 kOhm | amplifier, DC sweep of VREF from -0.3 to 1.1 V |
| TAU_AMP | 1 / (2 pi f_3dB) of the closed loop | amplifier, AC |
| IDD_ON, IDD_OFF | supply current less the bench's bias | amplifier with the core, operating point, and a 2 us transient powered down |
| OUT_NOISE | white density at OUT that gives one reading the sigma of the .noise estimate, sigma sqrt(2 x 1 us) | the macro, .noise from 100 Hz to 100 MHz (benches/noise.sp), weighted as under "Reading noise" |

While the macro is active, OUT also carries white noise of density OUT_NOISE, a normal draw at every
10 ns step from the integer parameter SEED, so that an average over T has sigma OUT_NOISE / sqrt(2 T). The
draw is added to the settled output and never enters the next step. With OUT_NOISE = 0, its default, the
model computes what it did before the term was added.

The chopper is not one of the model's blocks, so a slip in its wiring moves the transistors' reading and
not the model's (the planted fault tests/faults/chopper_phases_swapped.patch). Its switch resistance is in
L, because the core's deck loads each filter through the switch.

The model bench then compiles benches/model_tester.sv, which runs the sequencer (50 MHz, the default
counts) and the model through the tester's procedure at 30 mVrms, and runs benches/model_ref.sp, the
macro on transistors with CHOP from the bench in 2 us phases, awake from its operating point: a zero
pair, a phase for the filters to settle after the RF step, and a 30 mVrms pair (10 us). Both readings
are the half-difference with the zero subtracted, and model_err_pct is their distance in % of the
transistors'. The bench takes about 1.6 core-minutes a corner, most of it the reference. The bench
model_50mv runs the same at 50 mVrms at ss_cold alone (row model_50mv), between the square-law range
and the clip, where the detector's I0 compression is largest.

The parameters that the model bench took at each corner in the CI run at commit 95d8990 (core extracted,
2026-12-24):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| n | 1.531 | 1.564 | 1.529 |
| alpha | 0.913 | 0.921 | 0.904 |
| L | 0.772 | 0.777 | 0.781 |
| G | 9.998 | 9.998 | 9.997 |
| OUT_MIN, OUT_MAX | 0.016, 0.800 V | 0.016, 0.778 V | 0.018, 0.790 V |
| V_FILTER, V_OFF | 0.484, 0.113 V | 0.535, 0.094 V | 0.407, 0.191 V |
| TAU_FILTER, TAU_AMP | 0.34, 0.26 us | 0.39, 0.34 us | 0.31, 0.21 us |
| OUT_NOISE | 1.25 | 1.18 | 1.37 uV/sqrt(Hz) |

The model's error against the transistors (row model) is in the datasheet, and the two readings behind
it in doc/verification.md.

The tester then takes a record on a second copy of the model with OUT_NOISE set and SEED 1, beside the
noiseless copy on the same sequencer and RF: 100 readings at each of 3, 5, 10 and 30 mVrms, the RF
changed at CHOP edges (benches/model_tester.sv writes model_record.dat). For each level the bench prints
the noiseless reading, the record's sigma of a reading, and the number of readings to average (see
"Reading noise"). The record costs about 12 s of the bench's CPU a corner.

### Reading noise (W1)

One reading is four 1 us window averages of OUT, 3.6 us apart, combined as (V1a - V1b)/2 - (V0a - V0b)/2.
Its sigma is taken from the output noise density of the noise bench's circuit (benches/noise.sp, the macro
active in chopper phase 0, the core extracted, the line at rest), which a second .noise analysis writes
from 100 Hz to 100 MHz with every device's part. A source ahead of the chopper (the core, the chopper's
switches and the bench's bias sink) changes its sign at OUT with CHOP, so it weighs the four windows
+1, +1, -1, -1, halved. The amplifier's own sources and the load do not, and weigh them +1, -1, -1, +1.
The variance of a reading is the integral over f of each part's density times

    |W(f)|^2 = sinc^2(pi f T) |sum_k s_k exp(-j 2 pi f k Tp)|^2 / 4,   T = 1 us, Tp = 3.6 us

which gives S/(2 T) for a white density S with either pattern. The steady pattern rejects drift to second
order and the chopped one to first order, so the amplifier's 1/f noise, the larger part below about
10 kHz, adds almost nothing. benches/measure.py integrates on a grid of 1/(64 Tp), the .noise points
interpolated log-log, because the weight ripples with a period of 1/Tp in frequency. At tt the amplifier
gives 0.83 mV and the parts ahead of the chopper 0.30 mV of the 0.88 mV of a reading (bench noise of
the CI run at commit 95d8990). The thermal noise of the two R1 units gives 69% of the amplifier's
part in power at 100 kHz, and the folding sinks 14%.

The number N of readings whose mean lies within +-1 dB of the reading R at 3 sigma follows from
3 sigma / sqrt(N) <= (1 - 10^(-0.1)) R, the low side being the nearer, because the reading goes as
Vrms^2. The model bench takes sigma at its corner and the model's noiseless reading at each level, and
the project's row averages_5mv holds N at 5 mVrms at or under 100 readings (1.44 ms at 50 MHz) at every
corner. Each reading takes its own zero pair, because a zero pair shared by every reading would carry its
noise into the mean undiminished. The readings are independent, since the density at OUT is white from
about 10 kHz to the amplifier's bandwidth and a reading spans 14.4 us.

### Clip level and over range (S2, W2)

The model bench prints the highest line voltage at which OUT stays 20 mV away from both clip levels in
either phase (unclipped_mv), from the model's equations at the corner's parameters and with no mismatch.
A part's own room for the RF is smaller or larger by its mismatch. The headroom bench prints each
sample's room (room_mv), the smaller of the ceiling less OUT in phase 0 and OUT in phase 1 less the
floor, at zero RF, because the RF raises phase 0 and lowers phase 1. doc/clip_levels.py
(`make clip-levels`) takes the mean room and the mean less 3 sigma over a corner's samples, each less the
20 mV bend, and turns them into line voltages through the phase swing G L n Vt ln I0(alpha sqrt(2) Vrms /
(n Vt)) at the corner's model parameters. The datasheet states both, and its unclipped range is the
figure of the part at 3 sigma.

The over-range rule flags a reading when any of its four states lies within 0.05 V above the floor or
within 0.12 V under the ceiling, at the corner's nominal floor and ceiling. The bands differ because the
floor is the NMOS pulled to VSS and spreads by under 1 mV rms over mismatch, while the ceiling copies the
bias through the PMOS master and spreads by about 34 mV rms. The ceiling's band is 3 sigma of that spread
and 20 mV more. Both bands leave a part at 3 sigma of zero-RF mismatch unflagged at 30 mVrms, with about
at least 65 mV to spare at ss_cold. With the bias 10% low the ceiling falls by about 75 mV, and a
part can then clip at its own ceiling below the band. In overload phase 1 also clips at the floor, whose
band catches it. benches/tester.svh holds the rule for the model's tester and the rtl bench, and
benches/model.py applies it to the transistors' states.

A part whose own ceiling lies under the band can clip in phase 0 while phase 1 is still clear of the
floor's band, and the bands alone then leave a low reading unflagged. The symmetry test needs no clip
level: with S = (V1a - V0a) + (V1b - V0b), which a linear part holds at zero, a reading is flagged when
|S| > 0.02 |R| + 8 mV. A phase that loses a step d gives |S| = d and a reading low by d/2, so an
unflagged reading is low by at most 1% of R plus 4 mV. The fraction is about 17 times the transistors'
largest |S| at 30 mVrms over the corners (0.12% of the reading at ss_cold on the chain bench), and the
allowance about 4 sigma of S's noise in one reading (twice the reading's sigma, 1.9 mV at ff_hot).
benches/tester.svh holds the test beside the bands (symmetry_sum, asymmetric), the model's tester prints
its flag, and benches/model.py prints S and the flag for the transistors' states.

The clip configuration also holds the case that the bands miss. Bench clip_low_bias (`python3
benches/model.py --clip 55`) runs, on each of the 30 headroom samples of row output_headroom_low_bias
(ss_cold, 0.9 uA), the model's reference deck at 55 mVrms and the headroom deck on the same part, which
gives the part's own floor and ceiling. A part is clipped when V1a lies within 5 mV of its own ceiling
or V1b within 5 mV of its own floor, and the row clip_flagged_low_bias holds the count of clipped parts
that neither the bands, set at the datasheet's levels of the corner, nor the symmetry test flags at 0.
The bench prints the bands' flag and the test's flag apart, so the parts that the bands alone miss show
as well. 55 mVrms lies between the clip of the parts with the lowest room in phase 0 and the floor's band
of most parts. The headroom deck and the reference deck draw the same mismatch for a sample, since both
place the bench's bias devices ahead of the macro: each part's zero levels agree in the two to under 1 mV.

`make clip` runs the model bench at 100 mVrms (signoff/clip/acardet_clip.toml, outside CI), where the
amplifier clips at both ends. The reading there is set by the clip levels, and comparing the model's
clamp with the transistors' checks the model's clipping. The bench prints the transistors' four states
and the flag that the rule gives them, and the flag of the model's tester.

## Sequencer benches

The rtl bench (`python3 benches/rtl.py`, `make rtl-bench`) compiles and runs two self-checking Icarus
benches and sums their counts into failures and reset_unknown. tests/rtl/tb_acardet_seq.sv checks the
sequencer alone in three copies with unequal counts. tests/rtl/tb_acardet.sv joins the sequencer at its
default counts to the real-number model at its default parameters, with a 50 MHz clock, and reads OUT as
the tester does, as the mean of the last 1 us of each phase. A second copy of the model with 15 mV of
offset and 4 mV of detector-replica mismatch shares the sequencer, so that the zero subtraction has
something to remove, a third copy carries reading noise at OUT (OUT_NOISE, seed 11), and a fourth has its
own ceiling under the band of the others' for the symmetry test. The reading and
the over-range rule come from benches/tester.svh, which the model's tester includes as well. The expected
reading is written from the diode law, n Vt times the logarithm of the
mean of exp(v/(n Vt)) over a sampled RF cycle, and not from the model's I0 series, so a slip in either
shows. Every output is checked for unknown values at each 10 ns sample from the first reset on (=== for
logic, a NaN or an infinity for a real), and their number is reset_unknown. A case passes or fails as a
whole. A bench that does not reach its end prints no count, and the rtl bench then fails.

| case | passes when |
|---|---|
| reset from unknown inputs and clock | pd_n, ready and chop are 0 within 1 ns of rst_n falling with en and the clock unknown, and stay 0 with en low after the release |
| tester's procedure at 30 mVrms | ready rises SETTLE + 2 edges after en with chop 0 and OUT within 2% of the RF's change, and each phase lasts PHASE edges; each copy's zero-subtracted reading is positive and within 2% of the expected one, and the mismatch copy's zero half-difference is within 2% of GAIN x MISMATCH |
| gain test at 5, 10, 20 and 30 mVrms | every reading is within 0.5 dB of k Vrms^2 with k = GAIN x LOADING x ALPHA^2 / (2 n Vt), and the 10 mVrms reading is 3.8 to 4.2 times the 5 mVrms one; the I0 compression is -0.32 dB at 30 mVrms, while a factor of 2 is 3 dB and a sign slip gives a negative reading |
| power-down in the settle count, and in a phase | every output is 0 within 1 ns of en falling; OUT falls to exp(-2 +- 0.1) of its level after two time constants of the 10 kOhm and 10 pF load and below 0.1% after ten, and idd is at the power-down value; the next en again takes SETTLE + 2 edges to ready and starts in phase 0 |
| half-clock en pulse over an edge | pd_n follows the pulse, ready stays low for SETTLE + 20 edges, and OUT stays below 1 mV |
| half-clock en drop while ready | every output is 0 during the drop, and ready returns SETTLE + 2 edges after en |
| clock stopped, en dropped | every output clears without an edge and stays 0; en high with the clock stopped raises pd_n alone, and the count starts with the clock |
| reset in a phase | every output is 0 within 1 ns, OUT decays through the load, and the count restarts on release |
| averaged reading at 5 mVrms with reading noise | a third copy has white noise at OUT, set so that one reading's sigma is 0.6 times the noiseless reading at 5 mVrms; each of 4 averages of 80 readings (each reading its own RF and zero pair) is within 1 dB (10 log10) of the noiseless reading, the plain copy reads within 2% of it every time, and the sample sigma of the 320 readings is within 15% of 0.6 times it, so a factor of 2 in the noise's scaling shows |
| over range | with each copy's own clip levels, a band of 0.05 V above the floor and 0.12 V under the ceiling (benches/tester.svh), the readings at 30 mVrms are not flagged in the plain or the mismatch copy, and those at 100 mVrms and 1 Vrms are flagged in both |
| symmetry | a fourth copy has its own ceiling at 0.55 V, under the band of the plain copy's 0.70 V; at 30 mVrms no copy is flagged by the symmetry test (2% of the reading and 8 mV), and at 50 mVrms the fourth copy, held at its ceiling in phase 0 with phase 1 clear of the floor's band, is flagged by the symmetry test and not by the bands, while the mismatch copy is not flagged |
| ready never high with pd_n low | over the whole run, looked at 1 ps after every change of either |

## Sequencer flow (flow/)

The sequencer is taken through the stock OpenROAD flow on sky130hd by flow/run.sh (`make flow`), with a
20 ns clock, input and output delays of 4 ns, a buf_2 driver on every input and a 20 fF load on every
output. A core utilization of 30% gives a die of 50 by 50 um. Timing is repaired at the slow corner (ss,
100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V), the kit's Liberty views nearest the supply limits,
with a 5% early and late derate on cell and net delays and a hold margin of 0.1 ns. The kit has no 1.98 V
view, so the fast corner is timed at 1.95 V. The routing violations are the detailed router's DRC and
antenna counts from its metrics file. The slack is read from OpenSTA, run once for each corner on the
routed netlist and on the SPEF that the flow extracts with its one set of nominal rules, because the
flow's own final slack is one figure over both corners. The violations and both slacks are in the
datasheet. In the flow bench's run of 2026-12-24 the worst setup path was the combinational pd_n path at
the slow corner, and the worst hold path the synchroniser at the fast corner.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, after which the row it names must
fail at some corner. What each fault gave is in doc/verification.md.

| patch | slip | row that fails |
|---|---|---|
| tests/faults/opamp_park_rail.patch (built with `make layout`) | the op-amp's park device for PB has its source on VSS, in cells/opamp.spice and in layout/acardet_opamp.tcl | idd_powerdown |
| tests/faults/chopper_phases_swapped.patch | the chopper's switches are wired to the filters the other way round | model |
| tests/faults/seq_chop_not_cleared.patch | the sequencer's clear leaves chop out | logic_bench |
| tests/faults/rf_joint_short_bus.patch (signoff/acardet_core.toml) | the bus joining the detector's two Rf units ends one column short | lvs |
| tests/faults/amp_net_out_well_on_vss.patch (signoff/acardet_amp_net.toml) | the inverting side's n-well is tied to VSS instead of OUT | net_phase_margin |

## Four-tap mode (acardet_quad)

acardet_quad reads any of four RF lines through one amplifier (cells/quad.spice: the quad core, the
selector and acardet_amp). The tap, detector, op-amp and amplifier cells are acardet's and are not
changed, and acardet's configurations and sign-off stay as they were. The quad adds its mirror, its core
with its own wire loads, the selector and a sequencer with tap select. Its rows are the project's own, in
signoff/acardet_quad.toml (kind models, the three corners of acardet's configuration). No block of the
quad is drawn, so every quad figure is schematic, with the estimated loads given below.

```
 RF0..RF3 ─ four taps and detectors ─ FDET0..FDET3 ─┐
 VSS ─ replica tap and detector ─ FREP ─────────────┼─ selector (10 NMOS, decoder, break-before-make) ─ INA, INB ─ acardet_amp ─ OUT
 IBIAS ─ quad mirror: IB_DET0..3, IB_REP, IB_AMP    └─ CHOP, SEL1, SEL0, PD_N
```

The mux sits after the filters, at DC. No switch carries RF, so each line sees its own tap alone, every
DET node keeps the single tap's capacitance, and alpha and the gain are the single tap's. The selector
merges the mux with the chopper, so that one switch stays in series with each filter as in acardet and
the loading R1/(R1 + Rs) is unchanged. All four detectors and the replica are biased while the macro is
active, so a tap change costs the amplifier's settling and the loading step of the newly selected filter,
not a wake-up. One replica serves the four detectors, and each tap has its own zero reading, which
cancels that detector's mismatch to the replica.

### Mirror (cells/quad_mirror.spice)

acardet_mirror with six output branches: the four detectors, the replica and the amplifier's bias (two
units, as in acardet_mirror). The devices and their sizes are acardet_mirror's (5/10 um PMOS LVT mirror
devices with 4/1 um cascodes), so each detector branch is within about 0.9% (1 sigma) of the replica's.
The main devices stand in one row, dummy, DET0, DET1, AMP, REP, IN, AMP, DET2, DET3, dummy, with the
replica's branch in the middle: each detector branch is at most four pitches from it, and a linear
gradient along the row falls alike on taps 0 and 3 and on taps 1 and 2. A branch's error moves its
filter's level by about 0.4 mV a percent, which its tap's zero reading removes. Power-down parks the
output cascodes' gate line at VDD, so all six branches cut at once, and the input branch stays on IBIAS
as in acardet.

### Core and its estimated loads (cells/quad_core.spice): Q4

The shared cells lost their wire loads when the single core was drawn, so a quad schematic built from
them alone would read the gain about 8% high at ff_hot, settle its filters fast and show no crosstalk.
The quad core carries its own estimated loads, started from the single core's extraction:

| load | value | reason |
|---|---|---|
| RF to DET, each tap | 9.66 fF | the fringe of the tap's plates, as extracted in the single core |
| DET to VSS, each tap | 6.8 fF | the wire from tap to diode, as extracted |
| DETR to VSS | 16.0 fF | the replica's tap fringe, which falls on VSS |
| RF stub to VSS, each line | 3.6 fF | the line's stub to the tap's bottom plate |
| FDET0, FDET3 to VSS | 181 fF | 149 fF in the single core and 200 um more of metal2 at about 0.16 fF/um to the selector in the middle of the row |
| FDET1, FDET2, FREP to VSS | 165 fF | 100 um more |
| DET1 and DET2 to DETR | 1.5 fF | the diodes beside the replica's, 1.48 fF in the single core |
| line k's stub to DET of tap k +- 1 | 0.2 fF | taps 40 um apart with a metal2 VSS shield between them, so only the fringe over the shield is left |
| line k's stub to DET of tap k +- 2 | 0.05 fF | the same, one tap further |

The coupling from a line to its neighbours' DET nodes is the only path for crosstalk at RF: the shared
bias and replica add under 1e-4 (review of the four-tap plan). The figures that these loads set (the gain
of each tap, the leak and the crosstalk) are estimates until the quad is drawn.

### Selector (cells/selector.spice)

Ten NMOS switches, 1/0.15 um nfet_01v8_lvt, one in series with each filter. With CHOP = 0 the selected
tap's FDET goes to INB and FREP to INA, as in the chopper, and with CHOP = 1 they are swapped. The
switches are LVT because a 1/0.15 um nfet_01v8 has 3.6 kOhm at ss_cold at the filters' 0.55 V, and the
LVT device about 2.2 kOhm, under 3 kOhm, which is 0.5% of the 600 kOhm of the filter's source and R1.

The logic has four parts, every PMOS at L = 0.25 um as in the chopper, for leakage in power-down:
- Input inverters: CHOP, SEL1, SEL0 and PD_N and their inverses, so every gate input is driven at all
  times.
- Phase drivers: the chopper's two cross-coupled 3-input NOR gates with a 4 um long inverter, so a
  phase turns on only once the other phase's line is down. An inverter gives each phase line's inverse
  PBp, which runs to the phase's five switch gates. Its NMOS is 0.4 um long, so that PBp falls, and the
  gates rise, a little later than they fall: the dead time between phases is then at least the first
  selector's at every corner.
- Decoder: each SEL bit also passes two 4 um long inverters (D1B and D1, D0B and D0), which follow it a
  few ns late. Each tap's line TBk is a NAND4 of the two SEL pins and the two delayed lines at the tap's
  code, low for the selected tap. When SEL changes, the old tap's line rises as soon as one pin differs,
  and the new tap's falls only once the delayed lines agree as well, which is the break-before-make
  between taps. A code passed through for less than the delay selects no tap: in a scratch run of the
  selector alone at tt and ff_hot (2026-12-25), with the two SEL bits 1 or 3 ns apart from 01 to 10
  through 11 and back through 00, the passed tap's gates stayed under 1 mV, and the dead time from the
  old tap to the new was 7.3 to 11.5 ns.
- Switch gates: each switch's gate is NOR(PBp, TBk), four devices beside the switch. FREP's two gates
  take PBp through the same NOR with its second input on VSS, so every gate of a phase moves at the same
  time.

PD_N low takes both phase lines low, so both PB lines are high and all ten switches are open whatever
SEL is. The phase lines, their inverses and the tap lines carry estimated wire loads (a 1.4 x 1.4 um MIM,
about 60 um of metal1, on P0, P1, PB0, PB1 and each TBk). The selector holds 124 MOSFETs and 10 MIMs.

The selector's first design (commit 6c9cbf2) held 176 MOSFETs: an AND of a NAND2 and an inverter at each
gate, and a tap driver of a 4-input NOR of the tap's decode and the other three tap lines, a long
inverter and a buffer for each tap. Its logic was most of the quad's cost in every macro bench: a 1.5 us
run of quad_select's macro deck at tt took 13.1 s with it, 11.1 s with the present selector, and 4.6 s
with the ten switches alone on ideal gates, which no design reaches (scratch decks run one after the
other, `rusage all`, 2026-12-25; each ran 54033 Newton iterations). The present logic gives the same
gates in the eight settled states of the selector's bench (row quad_selector_decode), and its dead times
are at least the first design's (table below); its tap decode needs no feedback between the tap lines.

The selector's own bench (benches/selector.sp, the cell alone with ideal sources at the filters' level)
gives, at tt, ss_cold and ff_hot (`signoff run` of signoff/acardet_quad.toml at commit 778ebe9, schematic,
2026-12-25):

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| Ron of a closed switch at 0.4 and 0.55 V, the larger of a tap's and the replica's | 1.28 | 2.23 | 1.02 kOhm | at most 3 |
| leakage of the five open switches on a side, powered down, 0.15 V across each | 2.0 | 2.0 | 4.7 pA | at most 1 nA |
| dead time between the gates that open and those that close, the shortest of six edges | 4.79 | 6.80 | 3.80 ns | at least 1 |
| gates on the wrong side in eight settled states | 0 | 0 | 0 | 0 |

The leakage of the open switches flows through Rs || R1 and appears in both phases alike, so the
half-difference cancels it (review Q7). The dead time at a tap change is 6.2 to 13.8 ns over the corners,
against 4.5 to 8.6 ns with the first design, and the dead time between phases is set by the phase
drivers, as in the chopper.

### Sequencer with tap select (rtl/acardet_quad_seq.sv): Q2, Q3

acardet_quad_seq is a second module, so that acardet_seq keeps its behaviour and counts. It adds sel[1:0]
in and sel_q[1:0] out, and SWITCH = 180 cycles (3.6 us at 50 MHz) beside SETTLE = 600 and PHASE = 180:
- sel passes two flip-flops, which rst_n alone clears, so the selector keeps its tap over a power-down.
- Before the first ready, a change of sel restarts the switch wait and leaves the settle count running:
  ready rises at the later of SETTLE after en and SWITCH after the last change (Q2).
- After ready, a change of the synchronised sel clears ready and chop, and ready rises again SWITCH
  cycles after the last change, with chop at 0. A code caught through an intermediate value is one more
  change and restarts the wait.
- READY is ready_q AND (sel == sel_ready), so it falls as soon as the SEL pins leave the tap in use,
  with the clock running or stopped (Q3). sel_ready is a copy of sel_q that moves only while ready_q is
  low: sel_q changes on the edge that clears ready_q, and comparing the pins with sel_q itself would race
  into a runt pulse.

The tester writes SEL and waits for READY's next rising edge.

### Model (model/acardet_quad_model.sv)

The four-tap model takes the four line voltages and sel. Its equations are acardet's, shared through
model/acardet_equations.svh (n Vt, ln I0, the loaded shift and the noise term), so the single-tap model
computes what it did. Each detector's filter follows its own line. Only the selected filter carries R1, so the others sit at
their open-circuit shift (the loaded one over L) and a newly selected one steps by (1 - L) of its shift, as
the transistors' loading step does. The selected filter is routed by phase as in acardet's model. Its parameters come, at the corner, from the quad core's deck
(benches/model_quad_core.sp: the quad core with tap 2 loaded by the selector held in phase 0 and by R1)
and from the amplifier's deck (benches/model_amp.sp with the quad core in place of the single core).
The model's tester (benches/quad_model_tester.sv) reads each tap on the schedule of the quad_select
bench, with a second copy at zero RF for the zero readings, and the row quad_model holds the worst of
the four taps against the transistors.

### Benches and rows

| bench | what it runs | corners | rows |
|---|---|---|---|
| quad_function (benches/quad_function.sp) | the whole macro with its sequencer in Icarus through d_cosim (benches/quad_seq_harness.inc), a 50 MHz clock, 30 mVrms on RF2 alone, SEL written 2 at 2 us after EN (inside the settle count), RF2 on at the CHOP edge after tap 2's zero pair, SEL written 3 at the edge after its RF pair | tt | quad_function_tt, quad_settle_margin, quad_switch |
| quad_select (benches/model.py --quad) | the macro with CHOP and SEL from the bench (benches/quad_select.sp), 2 us phases, 5, 10, 20 and 30 mVrms on lines 0 to 3 at once, SEL stepped 0 to 3, and a run with the lines at rest for the zero readings; then the model's block decks and its tester on the same schedule | tt | quad_select, quad_model |
| quad_gain (benches/quad_gain.sp) | the quad core with every filter loaded by a switch and R1 as the selected one is, line 1 alone at 30 mVrms | all | quad_gain, quad_leak |
| quad_xtalk (benches/quad_xtalk.sp) | the same core bench, each line alone at 30 mVrms, all four in phase, then line 1 at 30 mVrms under the other three at 300 mVrms (and the other three alone, with `--at t_rest=4.2u`, outside CI) | tt | quad_crosstalk |
| quad_il (benches/quad_il.sp) | an ngspice .sp run on each line in turn, 50 Ohm ports, the other lines terminated, active and powered down, 1.5 to 3.0 GHz | all | quad_il_active, quad_il_powerdown |
| quad_current (benches/quad_current.sp) | supply current, active and powered down | all | quad_idd_active (tt), quad_idd_powerdown |
| quad_selector (benches/selector.sp) | the selector alone | all | quad_selector_ron, _leak, _bbm, _decode |
| quad_rtl (benches/rtl.py quad) | tests/rtl/tb_acardet_quad_seq.sv and tests/rtl/tb_acardet_quad.sv in Icarus | none | quad_logic_bench, quad_logic_reset |

quad_select compares each tap's reading with a square law fitted to the four taps of the same run. The
fit is k Vrms^2 with log k the mean of log(R / Vrms^2) over the taps, each Vrms the level of the tap's
own line, and select_err_pct is the largest |R / (k Vrms^2) - 1| in %. The bench also prints k over the
nominal gain of 10 (select_fit_v2) and each tap's distance. The levels must be four different values,
so every code must find its own line: a decoder that reads the wrong line misses the fit by a factor of
4 or more, and taps closed together average their filters. The reference moves with the run, so a change
of the amplifier or the mirror changes no meaning of the row, and quad_gain holds the gain itself at
every corner. Until 2026-12-25 the reference was the single tap's readings at tt typed into
benches/measure.py from a squarelaw run of another configuration. The four levels span 5 to 30 mVrms,
where the single tap's square-law error is 0.12 dB, so a tap that reads its own line lies within about
3% of the fit.

Crosstalk is judged on the core bench, not on quad_select as the plan had it (review Q1). The mux works at
DC after the filters, so the only crosstalk path at RF is the coupling from a line to the other DET nodes
ahead of the filters, and the core bench holds it with every filter loaded as the selected one is. With
all four lines in phase at the same level the coupled voltage adds to a tap's own at DET, and the
rectified cross term is the worst case, about twice the coupling ratio, where one line alone gives its
square and reads as nothing. A wrong code or two taps closed together, which the plan's crosstalk row was
meant to catch, fail quad_select, and the planted decoder fault shows it. A macro run with all four
lines in phase and a reference run for each tap would add two macro transients (about 17 core-minutes
at tt on the machine of 2026-12-24 with the selector's first design, about 7 on that of 2026-12-25 with
the present one) for a figure that the core bench gives in 1.4 (Solver settings and run time, below).

A neighbour louder than the selected line is the usual case in a radio, so quad_xtalk also holds line 1
at 30 mVrms under the other three at 300 mVrms in phase, and prints the move of tap 1's shift
(xtalk_loud_pct). Line 1 sits between two lines and beside the replica, so it couples to the most DET
nodes. The move has two parts. The cross term, the product of the tap's own RF and the coupled RF, grows
with the level ratio y / x and is printed per unit of it (cross_ratio_pct). The leak, the tap's shift
with its own line at rest, comes from the replica and the tap rectifying the coupled RF, grows with y^2,
and is printed in % of the tap's own shift at x (leak_loud_pct) and as the isolation 20 log10(y / v),
with v the line level whose own shift is as large (leak_isolation_db). The leak needs a state with the
other three alone, and line 1's 7 mV step into it needs 3.2 us to settle within 2% of the leak, so that
state runs only with `--at t_rest=4.2u`. The zero pair cancels the leak when the other lines' RF is the
same in both pairs, which the datasheet makes a rule of the procedure. No row holds these figures, since
the project sets no limit for louder neighbours.

The rows at tt alone give their reasons in the configuration: the whole macro with its sequencer is one
long transient, the decode is logic, and the crosstalk's capacitances are estimates that no corner
changes. quad_gain holds the taps' gain at every corner.

### Solver settings and run time of the four-tap benches

The quad's RF benches keep the single tap's settings: quad_function as the chain (1e-4, 1e-9, 1e-14,
83.3 ps, xtrtol 7, 34.8 us), quad_select as squarelaw (83.3 ps, 18 us with the lines on and 18 us at a
10 ns step with them at rest), and the quad core's benches and the model's quad core run as the core bench
(1e-5, 1e-10, 1e-15, 41.7 ps). Leaving the largest step to the truncation-error control, so that the RF-off
part of quad_function could take long steps, was tried and rejected: the control rejected 29 to 33% of
the time points, quad_function read its gain 4.2% high (8.01 against 7.69 V^-1) in 7.5 minutes against
11.7, and quad_select read its taps 3.9 to 4.5% high in 8.2 minutes against about 6.7 (scratch copies of
the benches' run folders at tt, 2026-12-24).
KLU in place of ngspice's default Sparse solver was tried too, on a 1.5 us run of quad_select's macro
deck at tt with the selector's first design: it took 14.7 s against 13.1 s for the same 18012 time
points and 54033 Newton iterations (scratch decks, `rusage all`, 2026-12-25), so the default stays.

Wall time of each bench in `signoff run signoff/acardet_quad.toml` at commit 778ebe9 (8 cores,
2026-12-25), which is its CPU, since each run is one ngspice thread, except quad_select, which runs its
model's block decks beside the macro deck. Beside it, the same run at commit 39898d5 with the selector's
first design, on the same machine the same day:

| bench | a run | with the first selector | runs in CI |
|---|---|---|---|
| quad_function | 6.7 min | 7.9 min | tt |
| quad_select | 3.4 min wall, about 4.7 min CPU (macro 3.4, the model's quad core 1.2, amplifier and tester a few s) | 4.3 min wall, about 5.7 min CPU (macro 4.3, quad core 1.4) | tt, and tt again for the decoder fault |
| quad_xtalk | 1.4 min | 1.3 min | tt |
| quad_gain | 18 to 20 s | 19 s at tt | 3 corners |
| quad_selector | 6 to 7 s | 9 s at tt | 3 corners |
| quad_current | 4 to 5 s | | 3 corners |
| quad_il | 1 to 2 s | | 3 corners |
| quad_rtl | 4 s | | 1, and 1 more for the sequencer fault |

The loud state added to quad_xtalk on 2026-12-25 costs about 0.6 core-minute at tt (2.5 against 2.0
core-minutes, both measured at once on a machine busier than the one of this table): a microsecond at
300 mVrms takes the detectors' Newton iterations about 2.5 times as long as one at 30 mVrms, so the loud
state is 2.5 us and the rest state stays out of CI.

The whole run took 18.4 core-minutes (user and system time) and 10.0 minutes, of which 6.7 minutes the
spec stage, which quad_function sets, and 3.4 the faults, which the decoder fault's quad_select sets.
With the selector's first design the same run took 22.0 core-minutes and 12.2 minutes on this machine,
and 36.1 core-minutes and 19.6 minutes on the machine of 2026-12-24 (commit e912ad2): the same benches ran
about 1.6 times slower on that machine. The mode adds about 18.4 core-minutes to CI here,
within the 20 that the plan allows; on a machine as slow as that of 2026-12-24 it would add about 30.
The clean-clone CI at commit 2ffd271 printed 66.4 core-minutes and 11.1 minutes for all three
configurations on 2026-12-25, against 73.9 and 14.7 at commit 39898d5 with the first selector.
The three macro transients are most of it, and the selector's logic was most of a macro step's cost
(Selector, above): its 124 MOSFETs against the first design's 176 took 16% off quad_function and 19% off
quad_select's macro deck.

### Planted faults of the four-tap mode

| patch | slip | row that fails | what it gave |
|---|---|---|---|
| tests/faults/selector_taps_swapped.patch | the decoder's terms of taps 0 and 3 swapped | quad_select | tap 0 read 70.44 mV (line 3's level) and tap 3 2.04 mV, select_err_pct 3422% |
| tests/faults/quad_seq_ready_not_gated.patch | READY is ready_q alone, without the gate on the SEL pins | quad_logic_bench | 10 failures: 6 cases of tb_acardet_quad_seq and 4 of tb_acardet_quad |

Both were caught in the run above.

