# ACARDET design notes

What each block is, why it has its sizes, and where the design departs from the plan of record
(the architecture: blocks, ports and budgets). Every figure below says which run made it. "Scratch"
runs are short ngspice decks outside the repository (one block at one corner, kit models from
`libs.tech/combined`, nominal passives unless named); "schematic" figures come from the benches under
`signoff sim` or `signoff run` on `signoff/acardet.toml` (kind models, schematic netlists with junction
areas and estimated wire loads). Nothing here is extracted yet: the core is not drawn.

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
G = R2/(R1 + Rs): RF lowers FDET and OUT rises (design review R1). The tester's reading is
(V1a - V1b)/2 - (V0a - V0b)/2: positive for RF.

## Detector (cells/detector.spice) and tap (cells/tap.spice): R3, R4

Hand figures at tt and ff_hot, checked against scratch runs of the detector alone (ideal 1 uA bias, the
tap on a 50 Ohm line at 30 mVrms, 2.4 GHz; 2026-12-23):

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

The diode is short (L = 0.25 um) to keep Cgg, and so Cdet, small: at L = 0.5 um (12/0.5) Cgg was 23 fF and
the detector gave 8.0 /V at tt, at L = 0.15 um (3.6/0.15) 9.9 /V but a gate of 0.54 um^2, whose Vth
mismatch (7 mV a device) would take OUT's DC offset to 100 mV rms. 6/0.25 gives sigma(Vth) = 4.5 mV a device,
about 63 mV rms at OUT, inside the swing with margin; the zero reading removes it.

Rf = 60 kOhm, Cf = 3 pF: tau = (rd + Rf) Cf = 0.31 us at tt (rd = 41 kOhm). Rb (30 kOhm) keeps the mirror
drain's junction off the RF node.

## Difference amplifier and loading: R5

R1 = 500 kOhm, R2 = 5 MOhm (res_high_po 0.35 um). Rs = rd + Rf + Ron = 41 + 61 + 1.3 = 103 kOhm at tt,
46 + 52 + 1.1 = 99 kOhm at ff_hot (res low: R1 = 426 kOhm), so the loading R1/(R1 + Rs) is 0.83 at tt
and 0.81 at ff_hot, the same on both inputs (the chopper does not average it).

Gain by hand: tt 9.07 x 0.83 = 7.5 V^-1; ff_hot 7.92 x (0.94/0.95)^2 x 0.81 = 6.3 V^-1 (limit 5).
The chain bench at tt (schematic, clean-clone CI run of 2026-12-23) gave 7.27 V^-1 (6.08 at ff_hot,
7.88 at ss_cold), 3% under the hand figure at tt: the chopper and op-amp gain errors count against the row.

## Bias mirror (cells/mirror.spice)

Wide-swing PMOS cascode from one input branch: the input current crosses Rc = 200 kOhm, so the cascode
gates sit 0.2 V below the main gates. Power-down opens an NMOS pass switch and parks the output cascodes'
gate line at VDD; the input branch stays on IBIAS so the pin keeps its DC path (R6).

Departure from the plan: the mirror uses pfet_01v8_lvt. With pfet_01v8 the input branch needed
Vsg = 1.3 V at 1 uA at ss_cold (scratch op, 2026-12-23), which left the bench's sink 0.13 V and the
outputs no compliance at 1.62 V. The LVT devices have twice the Vth mismatch constant, so the main
devices grew to 5/10 um (sigma of IB_DET/IB_REP about 0.9%, inside the 1% budget).

## Sequencer counts: departure from the plan

The plan gave PHASE a default of 6.4 us at 10 MHz while allowing any tester clock up to 50 MHz. Counts
are fixed when the sequencer is synthesised, so they are sized for the fastest clock: SETTLE = 600 cycles
(12 us at 50 MHz, 60 us at 10 MHz) and PHASE = 320 cycles (6.4 us at 50 MHz, 32 us at 10 MHz). A slower
clock only makes the waits longer. The chain bench clocks the sequencer at 50 MHz, the worst case, and the
project's own rows settle_margin (ready rises after OUT has settled) and phase_settled (OUT has settled
before each reading window) hold that case.

## Wake-up figure

t_wake_us is the time from en rising until OUT last enters +-2% of the RF's change of the settled
phase-0 output (phase-0 OUT with RF less phase-0 OUT without RF), around its settled RF-on value. The band
is 2% of the signal (about 1.3 mV), not of OUT's whole step from power-down (about 0.55 V), which would be
some 20 times looser.

## Run time: departure from the plan

The plan budgets 5 minutes a bench at one corner on one core. A 2.4 GHz transient with steps of 1/25 of the
RF period costs about 0.4 ms a step for this macro (about 75 BSIM4 devices, two Newton iterations a step;
ngspice's own accounting: 11 of 16 s in device loading for 0.5 us), about 32 s per simulated
microsecond. The chain needs 38.7 us (the 12 us settle and four 6.4 us phases of the 50 MHz sequencer),
about 17 minutes a corner; flatness (29 us at 13.3 ps) and squarelaw (34 us) take 15 to 20 minutes. The
CI run therefore takes well over the 20 to 30 minutes aimed at (41 minutes on 8 cores in the clean-clone
run of 2026-12-23); it is listed in signoff/pending.

## Op-amp (cells/opamp.spice) and difference amplifier (cells/amp.spice): R2

Figures from `signoff sim signoff/acardet.toml stability` at each corner and from scratch decks of the
amplifier (schematic, 2026-12-23).

- Two-stage Miller op-amp: pfet_01v8_lvt input pair 40/2 um at 2 uA each, folded into 3 uA NMOS sinks,
  a cascoded first stage with a wide-swing PMOS mirror, an NMOS common-source second stage with a 72-unit
  PMOS current source, Cc = 0.40 pF (MIM). Folded cascode because the 10 kOhm load caps the second stage at
  about 12 dB, so the first stage must give about 70 dB for A0 >= 80 dB; an LVT pair because pfet_01v8
  needs |Vgs| of about 1.1 V at ss_cold. Every current comes from the 2 uA IB through an NMOS diode
  (0.72 to 0.75 V). Power-down parks the PMOS bias gates at VDD and the NMOS ones at VSS: 0.4 nA at ff_hot.
- Network: R1 one 500 kOhm res_high_po unit (0.35 x 501.6 um), R2 ten such units, so the ratio is exact.
  R2's 0.17 pF of body capacitance to ground would act as a distributed delay (about 0.15 us) at the
  1 MHz crossover, which no single MIM cancels; the 7 units nearest the driven end sit in an n-well tied
  to OUT (VREF on the other side), which cancels the line's capacitive current to first order, and
  C2 = 20 fF across each R2 takes the rest (R2 C2 = (R1 + Rs) C_N with C_N about 0.2 pF).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin (stability bench) | 71.3 deg | 73.5 deg | 67.7 deg |
| unity-gain frequency of the loop | 1.02 MHz | 0.99 MHz | 0.99 MHz |
| A0 in place | 90.5 dB | 90.5 dB | 88.8 dB |
| 0.1% settling after a 50 mV output step (scratch) | 1.7 us | 1.2 us | 1.5 us |
| offset sigma (scratch mismatch runs, 100 to 200 samples) | 2.1 mV | 2.3 mV | 2.1 mV |
| second-stage current | 74.7 uA | 72.4 uA | 77.2 uA |

At the crossing tt with res high and cap low (scratch, parameter files swapped by hand) the phase margin
is 67.3 deg; at res low and cap high 75.5 deg.

Departure from the plan: the output swing target "0.15 V to VDD - 0.4 V into 10 kOhm" cannot be met by a
class-A second stage within the 80 uA budget (it needs 122 to 158 uA). The swing into 10 kOhm is 0.03 V to
0.70 V (ss_cold), 0.72 V (tt), 0.745 V (ff_hot), at 90% of the small-signal gain. The reading needs
VREF +- 10 x (signal + offset + mismatch), about 0.2 to 0.7 V, so the target is restated as 0.1 to 0.7 V into
10 kOhm. It is tight at ss_cold; the model's clipping (second review S2) must use these limits.
