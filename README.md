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

From `.ci/run` in a clean clone with an empty HOME, 2026-12-24: `signoff run signoff/acardet.toml` (kind
models) and `signoff run signoff/acardet_core.toml` (kind analog), corners tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low); squarelaw also over 8
fixed-seed mismatch samples at tt, output headroom over 30 at each corner. Verdicts: SIGNOFF PASS for
acardet (every row of the specification measured and met, the stretch row noise printed as missed) and
for acardet_core (DRC clean in the kit's KLayout deck and in Magic, LVS match, core_gain at every corner).
All four planted faults were caught. CI took 24.6 minutes on 8 cores and 139.2 core-minutes in all.
doc/datasheet.md gives the same figures by corner, with the tester procedure and the main curves.

The table is signoff's spec/table.md of each configuration, with the headroom row's description shortened
and a last column added. **Extracted** means the drawn core extracted (capacitance only) with the chopper
and amplifier as schematics (junction areas and estimated wire loads); **schematic** means no drawn part
is in the bench; **model** is the real-number model; **logic** is the sequencer in Icarus or the OpenROAD
flow. signoff words every status of the macro "on the schematic", since two of its cells are not drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Whole circuit and sequencer at typical: conversion gain at 30 mVrms, 2.4 GHz | at least 5 | 7.6788 | V^-1 | tt | 7.6788 | 7.6788 | met on the schematic | extracted |
| Conversion gain at 30 mVrms, 2.4 GHz: differential filter output over Vrms^2, after zero subtraction and chopper demodulation | at least 5 | 6.4936 | V^-1 | ff_hot | 6.4936 | 8.3432 | met on the schematic | extracted |
| Wake-up from power-down to within 2% of the output change at 30 mVrms | at most 10 | 3.363 | us | ss_cold | 2.121 | 3.363 | met on the schematic | extracted |
| Flatness 1.5 to 3.0 GHz at 30 mVrms: largest deviation of the gain from its mean | at most 15 | 1.5619 | % | ss_cold | 0.90176 | 1.5619 | met on the schematic | extracted |
| Square-law error at 5, 10, 20 and 30 mVrms: largest deviation from a square-law fit | at most 1 | 0.12227 | dB | ss_cold | 0.083402 | 0.12227 | met on the schematic | extracted |
| Square-law error at 5, 10, 20 and 30 mVrms over fixed-seed mismatch samples | at most 1 | 0.10976 | dB | tt sample 1 | 0.10898 | 0.10976 | met on the schematic | extracted |
| Tap insertion loss 1.5 to 3.0 GHz, active (ngspice .sp) | at most 0.2 | 0.014464 | dB | ss_cold | 0.014068 | 0.014464 | met on the schematic | extracted |
| Tap insertion loss 1.5 to 3.0 GHz, powered down (ngspice .sp) | at most 0.2 | 0.010406 | dB | ff_hot | 0.0097462 | 0.010406 | met on the schematic | extracted |
| Supply current, active, at typical | at most 150 | 86.299 | uA | tt | 86.299 | 86.299 | met on the schematic | extracted |
| Supply current, powered down (the specification's bound is at fast, 85 C; it is held at every corner) | at most 1 | 0.024296 | uA | ff_hot | 0.00018178 | 0.024296 | met on the schematic | extracted |
| Phase margin of the difference amplifier's loop, driving 10 pF and 10 kOhm | at least 45 | 68.878 | deg | ff_hot | 68.878 | 72.72 | met on the schematic | schematic |
| Model against transistors: amplifier output at 30 mVrms | at most 5 | 1.0926 | % | ss_cold | 0.031564 | 1.0926 | met on the schematic | extracted and model |
| Sequencer self-checking bench around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Sequencer through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 7.745 | ns | tt | 7.745 | 7.745 | met | logic |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1595 | ns | tt | 0.1595 | 0.1595 | met | logic |
| Noise referred to the detector node over the filter bandwidth (.noise estimate) | at most 50 | 159.23 | uV | ff_hot | 146.89 | 159.23 | missed on the schematic (stretch) | extracted |
| Square-law error down to 3 mVrms | at most 1 | 0.135 | dB | ss_cold | 0.094254 | 0.135 | met on the schematic (stretch) | extracted |
| The sequencer's settle count at the fastest tester clock (50 MHz) outlasts the measured wake-up: ready rises only after OUT has settled | at least 0 | 8.677 | us | ss_cold | 8.677 | 9.919 | met on the schematic | extracted |
| Each chopper phase at the fastest tester clock (50 MHz) outlasts the amplifier's settling: OUT moves less than 2% of the RF's change between the reading window and the window before it | at most 2 | 0.59596 | % | ss_cold | 0.020893 | 0.59596 | met on the schematic | extracted |
| Output headroom at zero RF over 30 fixed-seed mismatch samples, mean less 3 sigma (the project's row) | at least 120 | 188.39 | mV | ss_cold, 3sigma of 30 samples | 188.39 | 377.1 | met on the schematic | extracted |
| Drawn core alone, extracted: differential filter output (FREP - FDET) over Vrms^2 at 30 mVrms, 2.4 GHz, zero subtracted, each filter loaded by the chopper switch and amplifier input resistor that follow it | at least 5 | 6.5102 | V^-1 | ff_hot | 6.5102 | 8.3911 | met | extracted |

The crossings of the operating range (VDD 1.62 and 1.98 V at slow and cold, 1.62 V at fast and hot,
passives high and low against each transistor corner) are run by `make crossings`, outside CI: every row
held there (doc/design.md, Crossings of the operating range).

## Drawn core

![acardet_core, drawn in Magic from the kit's device generators](doc/acardet_core_layout.png)

acardet_core (taps, detector, replica, filters and bias mirror, 122 x 85 um) is drawn by
layout/acardet_core.tcl: the four diode units on a common centroid with dummies, Rf and Rb of both sides
interdigitated in one array, the two filter capacitors mirrored, the mirror's detector and replica branches
either side of its input device. The picture is `make layout-png` on the GDS of `make layout`.

## Required tools

- `signoff`, the project's sign-off command: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
  everything that failed stands in signoff/pending, the one list of what is unmet or not built yet.
- ngspice 45 with XSPICE d_cosim and its Icarus Verilog shim (ivlng), Icarus Verilog 13, Magic, GNU make,
  Python 3 (standard library only), and the sky130A kit under $PDK_ROOT.
- The stock OpenROAD flow under $FLOW_HOME with Yosys, OpenROAD, OpenSTA and KLayout on PATH, for the
  sequencer's flow (`make flow`).
- `make datasheet-plots` alone installs matplotlib and numpy from PyPI, into build/venv.

## Set-up and use

On a fresh machine these two commands do all the set-up that each needs:

    make demo    # the main job: the whole chain (macro + sequencer) at typical, its figures printed
    make test    # the tests, as CI runs them (.ci/run installs the Debian packages first)

`make demo` builds the sequencer (`make rtl`) and the drawn core (`make layout`), and runs `signoff sim signoff/acardet.toml chain --corner tt`:
it prints gain_v2 (the tester's reading over 10 Vrms^2), reading_mv, t_wake_us and the project's
sequencer rows; it takes about 6 minutes on one core. `make test` runs the measurement code's unit tests,
the sequencer's Icarus bench, `signoff run` whole on every configuration in signoff/, and prints
signoff/pending. Magic must be on PATH for `make layout`. `make crossings` runs each block's shortest bench
and the chain at the six crossings of signoff/crossings/corners.toml (about 40 core-minutes). `make clip`
runs the model against the transistors at 100 mVrms at the three corners (about 12 core-minutes), `make
flow` takes the sequencer through the OpenROAD flow, `make rtl-bench` runs the sequencer's two Icarus
benches, and `make datasheet-plots` draws the datasheet's curves from the spec folder of a signoff run.

## Tester procedure

The pins, the operating conditions, the tester procedure with its counts at each clock, the figures by
corner, the clip level and the main curves are in doc/datasheet.md.

## Layout of the repository

cells/ (one SPICE block a file), benches/ (ngspice decks, the model bench and its tester, and the
measurement code measure.py, model.py and rtl.py), rtl/ (sequencer), model/ (the real-number model),
flow/ (the sequencer's OpenROAD flow), layout/ (the Magic Tcl script of the core and its picture's
script), tests/ (unit tests and their cases, the sequencer's benches, planted faults), signoff/
(configurations, limits copies, pending; crossings/ and clip/, the configurations that CI does not run),
doc/ (datasheet.md and its curves, drawn by plots.py; design.md, failures.md, design_review.rst).
