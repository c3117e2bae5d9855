# ACARDET datasheet

ACARDET is a square-law RMS detector for the production test of a 2.4 GHz radio chip in sky130A. It taps a
50 Ohm line through a 200 fF MIM capacitor and gives a DC output from which a tester reads the RMS line
voltage, with no RF probing. A diode-connected nfet_01v8_lvt, biased at 1 uA in weak inversion, rectifies
the tapped signal: its DC level falls by about (alpha Vrms)^2 / (2 n Vt). An identical replica, whose tap
is tied to VSS, gives the reference, so process, supply and temperature move both levels alike. A chopper
swaps the two filtered levels at the inputs of a gain-of-10 difference amplifier in alternate phases, and
a SystemVerilog sequencer powers the macro up, waits for it to settle, and toggles the chopper. Half the
difference of the two phases cancels the amplifier's offset, and the reading with no RF, subtracted,
cancels the mismatch between detector and replica. The macro is powered down between tests.

```
 50 Ohm line ──┬── RF
          [tap 200 fF]                     [tap 200 fF]──┤ VSS   (replica)
               │ DET                             │ DETR
   1 uA ──▶ [diode]                   1 uA ──▶ [diode]
          [Rf 60k]─┬─ FDET                  [Rf 60k]─┬─ FREP
                [Cf 3p]                           [Cf 3p]
                   └──────── chopper ◀── CHOP ───────┘
                                │ INA INB
            gain-of-10 difference amplifier ──▶ OUT (10 pF || 10 kOhm)
                                ▲ VREF
 IBIAS ─▶ cascode bias mirror with power-down ─▶ detector, replica, amplifier
 CLK, RST_N, EN ─▶ sequencer ─▶ PD_N, CHOP, READY
```

## Pins

| pin | direction | function |
|---|---|---|
| RF | analog in | tap on the 50 Ohm line; every level in this datasheet is the RMS line voltage at this pin |
| OUT | analog out | detector output, 10 pF and 10 kOhm to VSS at most |
| VREF | analog in | output reference, 0.36 V from a source of 100 Ohm or less |
| IBIAS | analog in | bias current, 1 uA +-10% drawn from the pin to VSS; the pin's DC path stays in power-down |
| CLK | digital in | sequencer clock, up to 50 MHz |
| RST_N | digital in | asynchronous reset, active low |
| EN | digital in | enable: high wakes the macro and starts the sequence, low powers it down at once |
| READY | digital out | high once the macro has settled and the chopper runs |
| VDD, VSS | supply | 1.62 to 1.98 V |

PD_N and CHOP run from the sequencer to the analog macro inside the IP. IBIAS sits at 0.52 to 1.16 V at 1 uA
(ss_cold and ff_hot, current bench), so a bias source must hold its current with its output as low as
0.52 V.
The mirror's input branch stays on IBIAS in power-down, so a bias source that is left on keeps drawing
its current from VDD through the macro. The tester turns the source off with EN.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| RF frequency | 1.5 to 3.0 GHz |
| RF level, square law | 3 to 30 mVrms |
| RF level, unclipped | up to 47 mVrms on a part at 3 sigma of mismatch (the least over the corners, see Clipping) |
| bias current | 1 uA +-10% |
| VREF | 0.36 V |
| clock | up to 50 MHz |
| load on OUT | 10 pF and 10 kOhm |

## Tester procedure

1. Hold EN low (or RST_N low). PD_N, READY and CHOP are 0 at once, with or without a clock, and the
   macro draws leakage only.
2. Raise EN and clock the sequencer. After 600 cycles READY rises with CHOP at 0. CHOP then toggles
   every 180 cycles.
3. A reading takes four phases from a falling CHOP edge: V1a with CHOP at 0 and V1b with CHOP at 1, with
   the RF applied, then V0a and V0b with no RF. Each is the mean of OUT over the last 1 us of its phase.
4. Change the RF at a CHOP edge. The chain bench changes it 2 ns after one, and the phase that follows
   has settled within the phase drift under Characteristics. A change at any other time spoils the phase
   in which it falls, and that phase is discarded.
5. The reading is R = (V1a - V1b)/2 - (V0a - V0b)/2, positive for RF, and the line voltage follows as
   Vrms = sqrt(R / (10 G)), with G the conversion gain of the part at its temperature.
6. The reading is over range when any of V1a, V1b, V0a and V0b lies within 0.05 V above the floor or
   within 0.12 V under the ceiling of the loaded amplifier (table under Clipping), or when the RF pair's
   two steps from the zero pair differ, that is when |(V1a - V0a) + (V1b - V0b)| exceeds 2% of |R| plus
   8 mV (the symmetry test, under Clipping). Both tests apply to every reading. An over-range reading is
   not square-law and gives no level. The RF must then be attenuated before the tap. The reading after an
   over-range one is discarded as well, because the filters may still be recovering in its zero pair (the
   model read V0a 0.28 V high after 1 Vrms, rtl bench).
7. Average N readings, each with its own zero pair, as the table below gives for the lowest level to be
   read. The mean then lies within +-1 dB of the noiseless reading at 3 sigma.

| level | readings to average | time at 50 MHz |
|---|---|---|
| 3 mVrms | 540 | 7.8 ms |
| 5 mVrms | 80 | 1.2 ms |
| 10 mVrms | 5 | 72 us |
| 30 mVrms | 1 | 14.4 us |

The counts are for the 50 MHz clock, each at least the greatest over the corners of the figures under
Reading noise, and the time is 14.4 us a reading. A zero pair shared by every reading would not average
its own noise down, so each reading takes its own.

The sequencer's counts are fixed and sized for the fastest clock:

| clock | settle (600 cycles) | phase (180 cycles) |
|---|---|---|
| 50 MHz | 12 us | 3.6 us |
| 20 MHz | 30 us | 9 us |
| 10 MHz | 60 us | 18 us |

A slower clock lengthens both waits and the time of a reading. The wake-up and the amplifier's settling
fit the counts at 50 MHz with margin (the settle margin and the phase drift under Characteristics), so
READY never rises before OUT has settled.

## Characteristics

At 2.4 GHz and 30 mVrms unless stated, with 1 uA of bias, VREF 0.36 V and the sequencer at 50 MHz.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V,
85 C, resistors and capacitors low). **Extracted** means the drawn core, op-amp and network extracted
(capacitance only) with the chopper as a schematic, **schematic** that no drawn part is in the bench, and
**model** a figure of the real-number model. Every figure comes from one run, `.ci/run` in a clean
clone at commit c6922c2 on 2026-12-25 (`signoff run` on signoff/acardet.toml, acardet_core.toml,
acardet_opamp.toml and acardet_amp_net.toml, the figures of each corner from its spec/values.csv and its
bench logs), except the figures at 100 mVrms, which come from `make clip` on the same commit and date, and
the unclipped levels over mismatch, which `make clip-levels` took from that run's headroom samples.

| characteristic | tt | ss_cold | ff_hot | limit | bench | netlist |
|---|---|---|---|---|---|---|
| conversion gain, reading / (10 Vrms^2) | 7.66 | 8.33 | 6.48 V^-1 | at least 5 | chain | extracted |
| wake-up, to 2% of the RF's change at OUT | 2.64 | 3.40 | 2.45 us | at most 10 | chain | extracted |
| settle margin, READY after OUT has settled, 50 MHz clock | 9.41 | 8.64 | 9.59 us | at least 0 | chain | extracted |
| phase drift before the reading window, in % of the RF's change, 50 MHz clock | 0.126 | 0.575 | 0.018 % | at most 2 | chain | extracted |
| flatness, 1.5 to 3.0 GHz | 1.05 | 1.51 | 0.84 % | at most 15 | flatness | extracted |
| square-law error, 5 to 30 mVrms | 0.117 | 0.130 | 0.090 dB | at most 1 | squarelaw | extracted |
| square-law error, 5 to 30 mVrms, 8 mismatch samples | 0.116 to 0.117 dB | | | at most 1 | squarelaw | extracted |
| square-law error, 3 to 30 mVrms | 0.130 | 0.143 | 0.100 dB | at most 1 (stretch) | squarelaw | extracted |
| insertion loss, active | 0.014 | 0.014 | 0.014 dB | at most 0.2 | insertion | extracted |
| insertion loss, powered down | 0.010 | 0.010 | 0.010 dB | at most 0.2 | insertion | extracted |
| supply current, active | 94.3 uA | | | at most 150 | current | extracted |
| supply current, powered down | 0.3 | 0.2 | 24.3 nA | at most 1 uA | current | extracted |
| IBIAS pin voltage, active and powered down | 0.81 | 0.52 | 1.16 V | | current | extracted |
| phase margin of the amplifier | 69.7 | 71.7 | 66.5 deg | at least 45 | stability | extracted |
| phase margin, the network drawn and the op-amp schematic | 71.1 | 73.0 | 68.1 deg | at least 60 | stability (acardet_amp_net) | extracted |
| op-amp gain in its network, the op-amp drawn and the network schematic | 93.1 | 94.0 | 90.6 dB | at least 80 | stability (acardet_opamp) | extracted |
| output headroom, mean less 3 sigma of 30 samples | 225 | 222 | 228 mV | at least 120 | headroom | extracted |
| output headroom with the bias 10% low (0.9 uA), mean less 3 sigma of 30 samples | | 200 mV | | at least 120 | headroom | extracted |
| noise at the detector node (.noise estimate) | 150 | 148 | 160 uV | at most 50 (stretch, unmet) | noise | extracted |
| noise of one reading at OUT (.noise estimate, the tester's weighting) | 0.89 | 0.84 | 0.98 mV rms | | noise | extracted |
| readings to average at 5 mVrms for +-1 dB at 3 sigma (.noise estimate) | 41 | 31 | 72 | at most 100 | model | extracted and model |
| gain of the drawn core alone | 7.69 | 8.39 | 6.51 V^-1 | at least 5 | core | extracted |
| model against transistors, reading at 30 mVrms | 0.02 | 1.12 | 0.05 % | at most 5 | model | extracted and model |
| model against transistors, reading at 50 mVrms | | 1.65 % | | at most 5 | model_50mv | extracted and model |
| highest unclipped level, a part at 3 sigma of mismatch | 48.2 | 45.8 | 53.2 mVrms | | headroom and model | extracted and model |
| highest unclipped level, the mean part | 72.3 | 69.5 | 77.6 mVrms | | headroom and model | extracted and model |
| reading at 100 mVrms, transistors (clipped, flagged over range) | 391.8 | 380.4 | 386.3 mV | | clip | extracted |

The settle margin, the phase drift, both headroom rows, the averaging count and the model at 50 mVrms
are the project's own rows (signoff/acardet.toml), as are the network's phase margin and the op-amp's gain
in its network (signoff/acardet_amp_net.toml and signoff/acardet_opamp.toml). The settle margin is the time from EN to READY,
602 cycles or 12.04 us at every corner, less the wake-up.

The extracted gains, the conversion gain and the drawn core's gain alike, read high because the
extraction counts the metal4 over each tap's top plate as coupling to its bottom plate, which the top
plate shields on silicon. On silicon they are 0.992, 0.994 and 0.990 times the extracted figures at tt,
ss_cold and ff_hot (hand figures from the tap divider, doc/design.md, Drawn core).

The sequencer's figures do not depend on the analog corner:

| characteristic | value | limit | bench |
|---|---|---|---|
| self-checking bench around the model, failures | 0 | 0 | rtl |
| outputs unknown after reset | 0 | 0 | rtl |
| routing violations (OpenROAD, sky130hd) | 0 | 0 | flow |
| worst setup slack at 50 MHz, slow and fast corners, 5% derate | 7.75 ns | at least 0 | flow |
| worst hold slack, slow and fast corners, 5% derate | 0.16 ns | at least 0 | flow |

The noise figures are estimates from .noise at one chopper phase, since ngspice has no periodic noise
analysis. The noise at the detector node misses the 50 uV stretch row: two filters' kT/C and the thermal
noise of the amplifier's resistors set it, and meeting 50 uV would need filter capacitors of about 8 pF
and input resistors of at most 46 kOhm, which would break the gain row.

## Reading noise

Each reading carries the noise at OUT, weighted by the four 1 us windows 3.6 us apart, the
half-difference and the zero subtraction: 0.84 to 0.98 mV rms over the corners, mostly the thermal noise
of the amplifier's input resistors. A single reading at 5 mVrms (1.7 to 2.2 mV) is therefore uncertain
by about half its value, and the tester averages. The number of readings whose mean lies within
+-1 dB of the noiseless reading at 3 sigma, with the reading of the real-number model at each level, is
(bench model at each corner, .noise estimate, the clean-clone CI at commit c6922c2):

| level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 mVrms | 315 | 234 | 550 |
| 5 mVrms | 41 | 31 | 72 |
| 10 mVrms | 3 | 2 | 5 |
| 30 mVrms | 1 | 1 | 1 |

The model carries the same noise, sized from the .noise estimate at its corner, and its tester records
100 readings at each level (seed 1). One reading's sigma in those records is 0.84 to 0.94 mV at tt,
0.81 to 0.90 mV at ss_cold and 0.94 to 1.06 mV at ff_hot, against estimates of 0.89, 0.84 and 0.98 mV,
as a sample of 100 readings allows (about 7% rms).

## Clipping

OUT swings about VREF by ten times the change of FREP - FDET in each phase, up in phase 0 and down in
phase 1, and the loaded amplifier clips at its floor and ceiling:

| corner | floor | ceiling | ceiling, 3 sigma low | ceiling with the bias 10% low |
|---|---|---|---|---|
| tt | 0.016 | 0.800 | 0.719 V | |
| ss_cold | 0.016 | 0.778 | 0.695 V | 0.706 V |
| ff_hot | 0.018 | 0.790 | 0.706 V | |

The floor and ceiling are those of the model bench (the amplifier's DC sweep of VREF at the corner), and
the spread and the low bias are those of the headroom samples (30 a corner, mean less 3 sigma, and the
mean at 0.9 uA). The floor spreads by under 1 mV rms, the ceiling by about 29 mV rms, and the ceiling
is 80 copies of the bias into 10 kOhm, so it follows IBIAS.

A part clips once the RF's swing in a phase fills its room, the smaller of the ceiling less OUT in
phase 0 and OUT in phase 1 less the floor at zero RF, less 20 mV for the bend. Detector-replica mismatch
and the amplifier's offset move OUT at zero RF by about 50 mV rms in each phase, so the room spreads by
53 to 56 mV rms and a part at 3 sigma clips at 46 to 53 mVrms, where the mean part clips at 70 to
78 mVrms (the unclipped levels under Characteristics). The range above 30 mVrms is not square-law in any
case.

The over-range rule (step 6 of the procedure) flags a reading when a state lies within 0.05 V above the
floor or within 0.12 V under the ceiling, at the corner's figures in the first two columns. The ceiling's
band covers 3 sigma of its spread (0.09 V) and 20 mV more, and no state of a part at 3 sigma of mismatch
comes within either band at 30 mVrms. At 100 mVrms phase 1 would swing down by 0.5 V or more, beyond
every headroom sample's room to the floor (at most 0.44 V), so it sits on the floor and the reading is
flagged even where a part's own ceiling lies under the band, as it can with the bias 10% low.
At 100 mVrms the transistors' states (phase 0, phase 1 with RF) are 0.800 and 0.016 V at tt, 0.777 and
0.016 V at ss_cold, and 0.790 and 0.018 V at ff_hot, each inside its band and flagged, and the model
follows the transistors' clipped reading within 0.06%. The real-number model's tester applies the
same rule.

The bands sit at each corner's nominal floor and ceiling, while a part's own ceiling follows its
mismatch and its bias. With the bias 10% low, a part whose own ceiling lies under the ceiling's band can
clip in phase 0 while phase 1 is still clear of the floor's band, and its reading is then low with no
state in a band. The symmetry test flags it without any clip level. In a linear part the RF moves OUT up
in phase 0 and down in phase 1 by the same step, so S = (V1a - V0a) + (V1b - V0b) is zero whatever the
part's offset and mismatch, and a phase that clips makes S as large as the step it lost and the reading
low by half of it. The test flags a reading when |S| exceeds 2% of |R| plus 8 mV, so a reading that
passes both tests is low by at most 1% of itself plus 4 mV.

The fraction is sized from the transistors at 30 mVrms. On the chain bench, which follows this procedure
with the RF changed at a CHOP edge, S is -0.011%, -0.119% and +0.037% of the reading at tt, ss_cold and
ff_hot (chain, core extracted, 2026-12-25), so 2% leaves about 17 times the worst corner. The 8 mV covers
the reading noise: S weighs the four windows by +-1 where the reading weighs them by +-1/2, so its
sigma is twice a reading's, 1.9 mV at ff_hot, and 8 mV is about 4 sigma, so noise alone flags fewer than
one reading in 10 000.

`make clip` runs the case that the bands miss: the 30 headroom samples of row output_headroom_low_bias
(ss_cold, 0.9 uA) at 55 mVrms, each against its own floor and ceiling from the headroom deck on the same
part (bench clip_low_bias). The table below is its run with the core extracted and the op-amp and the
network as schematics (branch commit 2d70616, 2026-12-25). Two parts have their own ceiling under the band
at 0.658 V. Sample 23 clips in phase 0 at 55 mVrms with phase 1 0.04 V clear of the floor's band: the
bands pass it, its reading is about 10% under the other parts', and the symmetry test flags it. Sample 2
has the lowest ceiling, but its zero level in phase 1 is low as well, so the floor's band is reached
before its ceiling and no level lies between the two: at 55 mVrms it is still linear.

| part | own ceiling | V1a, V1b | V0a, V0b | reading | S, in % of the reading | bands | symmetry test |
|---|---|---|---|---|---|---|---|
| sample 23 | 0.657 V | 0.655, 0.105 V | 0.472, 0.332 V | 205.0 mV | -21.0% | clear | flagged |
| sample 2, the lowest ceiling | 0.646 V | 0.576, 0.101 V | 0.350, 0.327 V | 225.7 mV | +0.01% | clear | clear |
| the other 28 | 0.659 to 0.797 V | | | 220.8 to 228.0 mV | -0.79 to +2.27% | one flagged (sample 19, V1a 0.695 V) | clear |

No part has a state within 5 mV of its own clip level unflagged (row clip_flagged_low_bias, 0 of 30).
Before the test, sample 23 would have given a level about 5% low with no flag.

With the op-amp and the network drawn (`make clip` at commit c6922c2, 2026-12-25) the samples draw their
mismatch in another order. Their own ceilings lie from 0.662 to 0.764 V, all above the band, so no part of
this set can clip with the bands clear: none is within 5 mV of its own clip level at 55 mVrms, the bands
flag three (samples 5, 6 and 19), and the readings lie from 221.8 to 228.5 mV with S from -3.7 to +5.1% of
the reading, which the test's 8 mV allowance passes. The lowest ceiling, sample 7 at 0.662 V, reads
227.8 mV with S at +0.01%. The row is met, but in this set the symmetry test has no clipped part to catch.
Its catch stands on the run above and on the rtl bench's symmetry case (a model part with a 0.55 V
ceiling), which runs in CI.

Normal parts are not flagged. At 30 mVrms, the top of the square-law range, the same 30 samples at ss_cold
give S from -0.22 to +0.13% of the reading with the bias 10% low and from -0.24 to +0.16% at the nominal
bias, where the test's limit is about 13% of a 74 mV reading, and no part is flagged (`make clip`, bench
symmetry_30mv, rows symmetry_clear_30mv and symmetry_clear_30mv_low_bias, core, op-amp and network
extracted, commit 3cb4f6b, 2026-12-25).

## Linearity on the line

The tap stays transparent to the line up to 0.5 Vrms at every corner, active and powered down: its
harmonics on the line are at most -60 dBc and its compression at most 0.05 dB. At 1 Vrms the diodes'
junctions clamp DET, which swings about +-1.3 V, and the tap puts a third harmonic of about -41 dBc and
0.14 dB of compression on the line whether the macro is active or powered down.

0.5 Vrms is a level of the line's linearity alone, not a level that the macro bears. Powered down, with
0.5 Vrms on the line at tt and ff_hot and with 0.3 Vrms at ff_hot, DET's swing below VSS puts more than
the 1.98 V highest supply across the gate and the channel of the detector branch's PMOS cascode and
forward-biases the diode's drain junction, so these cases fail. No line level above the square-law range
(30 mVrms) has been shown to keep the core's devices within the supply. These cases come from a review's
transient of the macro on the line at 2.4 GHz (core, op-amp and network extracted, the chopper as a
schematic, 0.6 us of RF); the linearity bench below reads the line's Fourier components alone and does not
see the voltages across the core's devices.

| line level | H2 and H3, worst, active | H2 and H3, worst, powered down | compression, worst of both states |
|---|---|---|---|
| 0.1 Vrms | -72.6, -71.9, -74.4 dBc | -89.5, -84.8, -93.1 dBc | 0.001 dB |
| 0.3 Vrms | -71.3, -71.0, -72.2 dBc | -81.3, -77.2, -81.8 dBc | 0.002 dB |
| 0.5 Vrms | -69.3, -68.5, -66.8 dBc | -70.5, -68.8, -66.7 dBc | 0.005 dB |
| 1 Vrms | -40.7, -40.6, -41.2 dBc | -40.7, -40.5, -41.2 dBc | 0.146 dB |

Each entry lists tt, ss_cold and ff_hot. The figures come from `make linearity` (bench linearity of
signoff/linearity/acardet_linearity.toml, 2026-12-25), a transient of the macro on the 50 Ohm line at
2.4 GHz with the drawn core extracted, and the Fourier components of the line voltage over the last 20
of 300 RF periods. Compression is the line's fundamental against that of a 10 mVrms run at the same
corner and state. The bench is not part of CI.

## Four-tap mode (acardet_quad)

acardet_quad reads any of four RF lines through one amplifier. Each line has its own tap and detector,
one replica serves all four, and a selector, which is the chopper and a 4:1 mux in one switch layer,
routes the selected tap's filter and the replica's to the amplifier. The mux works at DC after the
filters, so no switch carries RF and each line sees its own tap alone. The single-tap macro acardet is
unchanged.

Pins beyond acardet's (RF becomes RF0 to RF3):

| pin | direction | function |
|---|---|---|
| RF0, RF1, RF2, RF3 | analog in | taps on four 50 Ohm lines, each as acardet's RF |
| SEL[1:0] | digital in | the tap to read, 0 to 3; synchronised by two flip-flops of the clock, cleared by RST_N alone, so the tap is kept over a power-down |
| READY | digital out | as acardet's, and low at once while SEL differs from the tap in use, with the clock running or stopped |

OUT, VREF, IBIAS, CLK, RST_N, EN, VDD and VSS are acardet's, with its operating conditions. PD_N, CHOP
and SEL_Q[1:0] run from the sequencer to the analog macro inside the IP.

Tester procedure for each tap:
1. Write SEL with the tap's number, before or after EN rises. Written inside the settle count, it
   does not shorten the wait: READY rises at the later of 600 cycles after EN and 180 cycles after the
   last change of SEL.
2. After writing SEL, wait for READY's next rising edge. READY falls within 1 ns of the SEL pins leaving
   the tap in use (sequencer's bench), then rises 180 cycles (3.6 us at 50 MHz) after the last change, with CHOP at 0. A READY
   that is high right after the write belongs to the old tap.
3. Read the tap as acardet is read (steps 3 to 7 of the Tester procedure), with the tap's own zero pair:
   each detector has its own mismatch to the shared replica, so a zero reading serves its own tap
   alone. The averaging counts, the over-range rule with its bands and its symmetry test, and the rule for
   when the RF may change are acardet's.
4. Hold the RF of the other three lines fixed over each reading's RF pair and zero pair, so that the zero
   pair cancels their leak into the tap (isolation between the lines, below).

Loading budget and characteristics (the quad core and the selector as schematics with the quad's
estimated wire loads, the op-amp and the network extracted; `signoff run` of signoff/acardet_quad.toml in
the clean-clone CI at commit c6922c2, 2026-12-25; at 2.4 GHz, corners as under Characteristics):

| characteristic | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| insertion loss of each line, active, the worst of the four, 1.5 to 3.0 GHz | 0.012 | 0.013 | 0.011 dB | at most 0.2 | quad_il |
| insertion loss of each line, powered down, the worst of the four | 0.007 | 0.007 | 0.007 dB | at most 0.2 | quad_il |
| conversion gain of a tap, the filter's loaded shift over Vrms^2 at 30 mVrms (line 1) | 7.72 | 8.41 | 6.54 V^-1 | at least 5 | quad_gain |
| leak of one line at 30 mVrms into another tap's filter, in % of its own tap's shift | 0.0045 | 0.0036 | 0.0056 % | at most 1 | quad_gain |
| crosstalk: the other three lines at 30 mVrms in phase move a tap's shift, in % of its own | 0.44 % | | | at most 1 | quad_xtalk |
| crosstalk: line 1 at 30 mVrms, the other three at 300 mVrms in phase, tap 1's shift moved, in % of its own | +3.09 % | | | | quad_xtalk |
| whole macro and sequencer: reading over Vrms^2, 30 mVrms on RF2, SEL written in the settle count | 7.69 V^-1 | | | at least 5 | quad_function |
| settle margin, READY after OUT has settled, SEL written 2 us after EN | 8.84 us | | | at least 0 | quad_function |
| tap change: OUT's distance from its final level when READY rises again, in % of the reading's change | 0.004 % | | | at most 2 | quad_function |
| tap change: SEL written to READY's rising edge at 50 MHz | 3.64 us | | | | quad_function |
| readings of taps 0 to 3 with 5, 10, 20 and 30 mVrms on lines 0 to 3 at once, SEL stepped 0 to 3 | 2.056, 8.086, 31.77, 70.52 mV | | | | quad_select |
| the worst of those against k Vrms^2 fitted to the four taps (k / 10 = 8.02 V^-1) | 2.54 % | | | at most 5 | quad_select |
| four-tap model against the transistors, the worst tap | 1.41 % | | | at most 5 | quad_select |
| supply current, active | 97.4 uA | | | at most 150 | quad_current |
| supply current, powered down | 0.5 | 0.3 | 46.4 nA | at most 1 uA | quad_current |
| selector: Ron of a closed switch at the filters' level | 1.28 | 2.23 | 1.02 kOhm | at most 3 | quad_selector |
| selector: leakage of the five open switches on a side, powered down | 2.0 | 2.0 | 4.7 pA | at most 1 nA | quad_selector |
| selector: break-before-make, the shortest of six edges | 4.79 | 6.80 | 3.80 ns | at least 1 | quad_selector |

These rows are the project's own, in signoff/acardet_quad.toml, and a blank means the row runs at tt
alone, for the reason given there. quad_select compares each tap with the square law fitted to the four
taps of its own run, k Vrms^2 (doc/design.md, Four-tap mode). The
taps lie 2.54, 0.82, 0.98 and 2.31% from the fit, the 5 and 30 mVrms taps on opposite sides, as the
detector's I0 compression bends the law. Against the single tap's squarelaw readings at tt (core
extracted, clean-clone CI run of 2026-12-24 at commit 568102a: 1.9999, 7.963, 31.36 and 68.89 mV), the
taps of the quad read 1.3 to 2.8% higher. The quad core is a schematic with estimated loads and the single tap
is extracted, and the difference has not been split into its causes. The quad's filter gain is the drawn
core's within 0.5% at each corner (quad_gain against the gain of the drawn core alone under
Characteristics).

Isolation between the lines (quad_xtalk at tt, schematic with the estimated coupling, 2026-12-25):

| figure | value | what it gives |
|---|---|---|
| cross term, per unit of the ratio of the other lines' level to the selected line's | 0.35 % of the tap's own shift | +3.5% of the reading with the others 20 dB above it, in proportion to the ratio |
| leak: the tap's shift with its own line at rest and the other three at 300 mVrms | -0.40 % of its own shift at 30 mVrms | as large as the shift of a line at 1.9 mVrms, of the opposite sign: an isolation of 44.0 dB from the neighbours' level, the leak growing with the square of that level |

The cross term is the coherent product of the tap's own RF and the RF coupled to its DET node from the
other lines, so it follows the level ratio, and the figure is for lines in phase, the worst case. The leak
comes from the replica and the tap rectifying the neighbours' coupled RF. It does not depend on the tap's
own RF, so the tap's zero pair cancels it as long as the other lines' RF stays fixed over the tap's RF pair
and zero pair. The tester must therefore hold the other lines' RF fixed through each reading, and the
reading then carries the cross term alone. The two figures come from a run of quad_xtalk with a state of
the other lines alone added (`--at t_rest=4.2u`), and the move of +3.09% from the bench as CI runs it.
They are estimates until the quad is drawn.

A tap change costs the amplifier's settling and the loading step of the newly selected filter, not a
wake-up, because all four detectors are biased while the macro is active: 180 cycles from the last
change of SEL, 3.6 us at 50 MHz. The leakage of the open switches appears in both phases alike, and the
half-difference cancels it.

## Curves

Each curve is drawn by doc/plots.py (`make datasheet-plots`) from the spec folder of the run named in its
caption.

![Reading against line voltage with the square-law fit](squarelaw.png)

The tester's reading follows k Vrms^2 from 3 to 30 mVrms at every corner. The fit is made from 5 to
30 mVrms, and the point at 3 mVrms is drawn open.

![Conversion gain against frequency](flatness.png)

![Wake-up and the tester's readings](wakeup.png)

The chain bench at tt: EN rises at 1 us, OUT settles within 2% of the RF's change after the wake-up
time, READY rises after the settle count, and the two phases are read with the RF on and then off.

![Conversion gain against temperature, model](gain_temperature.png)

The real-number model with each corner's parameters and the temperature swept. The gain falls as
1/(n Vt) with temperature. The model holds the loading and the tap divider at the corner's values, while
rd = n Vt / IB, and so the loading, moves slightly with temperature on silicon, so a corner's curve away
from its own temperature is an estimate. At its own temperature each corner's model agrees with its
transistors as the row model under Characteristics gives.

![acardet_core layout](acardet_core_layout.png)

The drawn core (taps, detector, replica, filters and bias mirror), 122.6 x 85.9 um, from
`make layout-png` on the repaired layout.

![acardet_opamp layout](acardet_opamp_layout.png)

The drawn op-amp, 62.5 x 66.2 um, and below it the drawn network of the difference amplifier,
145.3 x 90.2 um, both from `make layout-png` on the GDS of `make layout` at commit c6922c2.

![acardet_amp_net layout](acardet_amp_net_layout.png)

## Real-number model

model/acardet_model.sv describes the macro for records too long for transistors. Its ports are those of
the analog macro, with the RF given as its RMS line voltage (real) and OUT and the supply current as
reals:

| port | type | function |
|---|---|---|
| pd_n, chop | logic | from the sequencer |
| rf_vrms | real | RMS line voltage at the tap, V |
| vref | real | output reference, V |
| out | real | OUT, V |
| idd | real | supply current less the bias, A |

It carries the detector's I0 compression, gain against temperature through n Vt, the loading, the
amplifier's gain, offset and clip levels, the wake-up and the power-down, and a seeded white noise at
OUT whose density gives a reading the .noise estimate of its sigma (OUT_NOISE, 0 unless set). Its parameters are taken at
each corner from block simulations of the core and the amplifier, and the row model compares its
reading at 30 mVrms with the transistors'. The equations and parameters are in doc/design.md.

model/acardet_quad_model.sv describes acardet_quad the same way, with the same equations
(model/acardet_equations.svh). Its ports are acardet_model's with rf_vrms replaced by rf0_vrms to
rf3_vrms and sel[1:0] added. Its parameters are taken from the quad core's and the amplifier's block
simulations at the corner, and the row quad_model compares its reading of each tap with the transistors'
on the schedule of quad_select (1.41% for the worst tap at tt, under Four-tap mode).
