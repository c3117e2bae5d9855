# ACARDET: replica-referenced square-law RMS detector (SKY130)

ACARDET is the production-test tap of a 2.4 GHz radio chip, in sky130A. A 200 fF MIM taps a 50 Ohm line
onto a current-biased, diode-connected nfet_01v8_lvt in weak inversion, whose DC level falls by
Vrms^2/(2 n Vt) times the coupling; an identical replica with its tap on VSS gives the reference that tracks
process, supply and temperature. A chopper swaps the two filtered levels at the inputs of a gain-of-10
resistive difference amplifier (two-stage Miller op-amp, PMOS input), and a SystemVerilog sequencer wakes the
bias, waits, raises ready and toggles the chopper. The tester reads OUT late in each phase, takes half the
difference of the two phases (which cancels the amplifier's offset) and subtracts the zero reading with no
RF (which cancels detector-replica mismatch). The macro is powered down between tests.

```
 50 Ohm line ──┬── RF
          [tap Ccp]                          [tap Ccp]──┤ VSS   (replica, identical)
               │ DET                              │ DETR
   1 uA ──▶ [diode lvt]                1 uA ──▶ [diode lvt]
          [Rf 60k]─┬─ FDET                   [Rf 60k]─┬─ FREP
                 [Cf 3p]                            [Cf 3p]
                   └────────── chopper (4 NMOS, break-before-make) ◀── CHOP
                                  │ INA INB
             gain-of-10 difference amplifier (R1 500k, R2 5M, MIM across R2) ──▶ OUT (10 pF || 10 kOhm)
                                  ▲ VREF (bench, 0.36 V)
 IBIAS (bench sinks 1 uA) ─▶ PMOS LVT cascode mirror, power-down ─▶ detector, replica, op-amp bias
 CLK, RST_N, EN (tester) ─▶ rtl/acardet_seq.sv ─▶ PD_N, CHOP, READY
```

## Results

From `signoff run signoff/acardet.toml` in a clean clone (.ci/run), 2026-12-23, configuration
signoff/acardet.toml (kind models), corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high),
ff_hot (1.98 V, 85 C, res and cap low), squarelaw also over 8 fixed-seed mismatch samples at tt. Every
figure is **schematic** (junction areas and estimated wire loads; nothing is drawn or extracted yet).
Verdict: SIGNOFF OPEN; what is not measured stands in signoff/pending. The table is signoff's
spec/table.md of that run, copied as it was.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit and sequencer at typical: conversion gain at 30 mVrms, 2.4 GHz | at least 5 | 7.2661 | V^-1 | tt | 7.2661 | 7.2661 | met on the schematic |
| Conversion gain at 30 mVrms, 2.4 GHz: differential filter output over Vrms^2, after zero subtraction and chopper demodulation | at least 5 | 6.0791 | V^-1 | ff_hot | 6.0791 | 7.8789 | met on the schematic |
| Wake-up from power-down to within 2% of the output change at 30 mVrms | at most 10 | 3.477 | us | ss_cold | 2.353 | 3.477 | met on the schematic |
| Flatness 1.5 to 3.0 GHz at 30 mVrms: largest deviation of the gain from its mean | at most 15 | 5.5543 | % | ff_hot | 4.3205 | 5.5543 | met on the schematic |
| Square-law error at 5, 10, 20 and 30 mVrms: largest deviation from a square-law fit | at most 1 | 0.13358 | dB | ss_cold | 0.089445 | 0.13358 | met on the schematic |
| Square-law error at 5, 10, 20 and 30 mVrms over fixed-seed mismatch samples | at most 1 | 0.18494 | dB | tt sample 5 | 0.11547 | 0.18494 | met on the schematic |
| Tap insertion loss 1.5 to 3.0 GHz, active (ngspice .sp) | at most 0.2 | 0.012245 | dB | ss_cold | 0.011006 | 0.012245 | met on the schematic |
| Tap insertion loss 1.5 to 3.0 GHz, powered down (ngspice .sp) | at most 0.2 | 0.0070846 | dB | ss_cold | 0.0069415 | 0.0070846 | met on the schematic |
| Supply current, active, at typical | at most 150 | 87.895 | uA | tt | 87.895 | 87.895 | met on the schematic |
| Supply current, powered down (the specification's bound is at fast, 85 C; it is held at every corner) | at most 1 | 0.024405 | uA | ff_hot | 0.0001804 | 0.024405 | met on the schematic |
| Phase margin of the difference amplifier's loop, driving 10 pF and 10 kOhm | at least 45 | 67.715 | deg | ff_hot | 67.715 | 73.482 | met on the schematic |
| Model against transistors: amplifier output at 30 mVrms | at most 5 |  | % |  |  |  | not measured |
| Sequencer self-checking bench around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Noise referred to the detector node over the filter bandwidth (.noise estimate) | at most 50 | 158.24 | uV | ff_hot | 148.65 | 158.24 | missed on the schematic (stretch) |
| Square-law error down to 3 mVrms | at most 1 | 0.14925 | dB | ss_cold | 0.10059 | 0.14925 | met on the schematic (stretch) |
| The sequencer's settle count at the fastest tester clock (50 MHz) outlasts the measured wake-up: ready rises only after OUT has settled | at least 0 | 8.563 | us | ss_cold | 8.563 | 9.687 | met on the schematic |
| Each chopper phase at the fastest tester clock (50 MHz) outlasts the amplifier's settling: OUT moves less than 2% of the RF's change between the reading window and the window before it | at most 2 | 0.0001037 | % | ss_cold | 2.0709e-07 | 0.0001037 | met on the schematic |

## Required tools

- `signoff`, the project's sign-off command: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
  everything that failed stands in signoff/pending, the one list of what is unmet or not built yet.
- ngspice 45 with XSPICE d_cosim and its Icarus Verilog shim (ivlng), Icarus Verilog 13, GNU make,
  Python 3 (standard library only), and the sky130A kit under $PDK_ROOT.

## Set-up and use

On a fresh machine these two commands do all the set-up that each needs:

    make demo    # the main job: the whole chain (macro + sequencer) at typical, its figures printed
    make test    # the tests, as CI runs them (.ci/run installs the Debian packages first)

`make demo` builds the sequencer (`make rtl`) and runs `signoff sim signoff/acardet.toml chain --corner tt`:
it prints gain_v2 (the tester's reading over 10 Vrms^2), reading_mv, t_wake_us and the project's
sequencer rows; it takes about 6 minutes on one core. `make test` runs the measurement code's unit tests,
the sequencer's Icarus bench, `signoff run` whole on every configuration in signoff/, and prints
signoff/pending.

## Tester procedure

1. Power-down: EN low (or RST_N low). PD_N, READY and CHOP are 0 at once, with or without a clock.
2. Raise EN; clock at up to 50 MHz. The sequencer counts 600 cycles (12 us at 50 MHz, longer at a slower
   clock), then raises READY; CHOP is 0 for 180 cycles (3.6 us at 50 MHz), then toggles every 180 cycles.
3. With RF off, read OUT late in each phase: V0a (CHOP = 0), V0b (CHOP = 1). With RF on, the same: V1a, V1b.
4. Reading = (V1a - V1b)/2 - (V0a - V0b)/2, positive for RF; conversion gain = reading / (10 Vrms^2).

## Layout of the repository

cells/ (one SPICE block a file), benches/ (ngspice decks; measure.py, the measurement code), rtl/
(sequencer), tests/ (unit tests, the sequencer's bench, planted faults), signoff/ (configuration, limits
copy, pending), doc/ (design.md, failures.md, review.md). The real-number model (model/) and the drawn core
(layout/) are not built yet: see signoff/pending.
