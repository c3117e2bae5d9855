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

The four-tap macro, acardet_quad, reads any of four RF lines through one amplifier. It is built from
the same tap, detector, op-amp and amplifier cells, with a six-branch bias mirror and a selector that
merges the chopper with a 4:1 mux, so that one switch stays in series with each filter as in acardet.
It has its own configuration, signoff/acardet_quad.toml, and the single-tap macro is unchanged.

```
 line 0 ─┬─ RF0   line 1 ─┬─ RF1   line 2 ─┬─ RF2   line 3 ─┬─ RF3
   [tap + det]      [tap + det]      [tap + det]      [tap + det]      [tap on VSS + det]  replica
      │ FDET0          │ FDET1          │ FDET2          │ FDET3                 │ FREP
      └──── acardet_selector: 10 NMOS switches, decoder, break-before-make ◀── CHOP, SEL1, SEL0, PD_N
                                   │ INA INB
                 acardet_amp (unchanged) ──▶ OUT (10 pF || 10 kOhm)
 IBIAS ─▶ acardet_quad_mirror ─▶ four detectors, replica (middle of the row), op-amp bias
 CLK, RST_N, EN, SEL[1:0] ─▶ rtl/acardet_quad_seq.sv ─▶ PD_N, CHOP, SEL_Q[1:0], READY
```

## Figures

doc/datasheet.md gives every measured characteristic by corner, with its limit, its bench, whether it
comes from the model, the schematic or the extracted layout, and the run that made it. It also holds the
pins, the operating conditions, the tester procedure with its counts at each clock, the clip level and
the main curves. doc/design.md gives each block's sizes with their reasons and hand figures,
doc/verification.md records the sign-off runs, the crossings of the operating range and the runs that
chose the sizes, doc/failures.md keeps each design failure, and doc/design_review.rst the review
findings with what covers each.

## Views of each block

| block | schematic | layout | extracted | LVS | DRC | LEF | model |
|---|---|---|---|---|---|---|---|
| acardet_core: taps, detector, replica, filters, bias mirror | cells/core.spice, tap.spice, detector.spice, mirror.spice | layout/acardet_core.tcl, drawn in Magic from the kit's generators (`make layout`) | by signoff in Magic, capacitance only; the macro's benches simulate it | signoff/acardet_core.toml, Magic and netgen | signoff/acardet_core.toml, the kit's KLayout deck and Magic's full rules | none | parameters of acardet's model, from the core's simulations |
| acardet_chopper | cells/chopper.spice, with estimated wire loads | none | none | none | none | none | none of its own; the model routes the filters by phase, and the switch resistance is in its LOADING |
| acardet_opamp | cells/opamp.spice | layout/acardet_opamp.tcl, drawn in Magic from the kit's generators (`make layout`) | the project's own netlist, ext2spice's with parallel units merged and shorted dummies dropped (`make layout`, layout/extract.tcl), capacitance only; both macros' benches simulate it | signoff/acardet_opamp.toml, Magic and netgen | signoff/acardet_opamp.toml, the kit's KLayout deck and Magic's full rules | none | GAIN, OFFSET, OUT_MIN, OUT_MAX and TAU_AMP of acardet's model, with the network |
| acardet_amp_net: the difference amplifier's R1, R2 and C2 | cells/amp_net.spice | layout/acardet_amp_net.tcl, drawn in Magic from the kit's generators (`make layout`) | by signoff in Magic, capacitance only; both macros' benches simulate it | signoff/acardet_amp_net.toml, Magic and netgen | signoff/acardet_amp_net.toml, the kit's KLayout deck and Magic's full rules | none | within the op-amp's parameters |
| acardet: the analog macro | cells/acardet.spice (core, chopper, acardet_amp) | none | the core, the op-amp and the network; the chopper is a schematic | none | none | none | model/acardet_model.sv, held to the transistors by the row model |
| acardet_seq: the sequencer | RTL, rtl/acardet_seq.sv | the stock OpenROAD flow on sky130hd (`make flow`) places and routes it and writes its GDS under build/flow/results | the flow's SPEF (its nominal rules), timed by OpenSTA at the slow and fast corners | none | the detailed router's DRC and antenna counts only (row flow_violations) | none | none besides the RTL, which the Icarus benches run with acardet's model |
| acardet_quad_core: four taps and detectors, replica, six-branch mirror | cells/quad_core.spice (with the quad's estimated wire loads and line-to-DET coupling), quad_mirror.spice, and the shared tap.spice and detector.spice | none | none | none | none | none | the quad core's parameters of acardet_quad's model, from its simulations |
| acardet_selector: chopper and 4:1 mux in one switch layer | cells/selector.spice, with estimated gate-line loads | none | none | none | none | none | none of its own; the model routes the selected filter by phase |
| acardet_quad: the four-tap macro | cells/quad.spice (quad core, selector, acardet_amp) | none | the op-amp and the network; the quad core and the selector are schematics | none | none | none | model/acardet_quad_model.sv, held to the transistors by the row quad_model |
| acardet_quad_seq: the sequencer with tap select | RTL, rtl/acardet_quad_seq.sv | none | none | none | none | none | none besides the RTL, which the Icarus benches run with the four-tap model |

The sign-off configurations list no LEF view, and the flow's abstract target is not run, so no block has
a LEF. The flow's own KLayout DRC and LVS targets are not run either.

## Drawn blocks

![acardet_core, drawn in Magic from the kit's device generators](doc/acardet_core_layout.png)

acardet_core (taps, detector, replica, filters and bias mirror, about 123 x 86 um) is drawn by
layout/acardet_core.tcl. The four diode units sit on a common centroid with dummies, Rf and Rb of both
sides are interdigitated in one array, the two filter capacitors are mirrored, and the mirror's detector
and replica branches sit either side of its input device.

![acardet_opamp, drawn in Magic from the kit's device generators](doc/acardet_opamp_layout.png)

acardet_opamp (62.5 x 66.2 um) is drawn by layout/acardet_opamp.tcl. The input pair sits on a common
centroid with dummies in a well of its own, the folding sinks are interdigitated, the 80 output units
form one array with the two master units inside it, and the Miller MIM sits beside the output device.
INN and INP leave the top edge at x = -10 and +10 um.

![acardet_amp_net, drawn in Magic from the kit's device generators](doc/acardet_amp_net_layout.png)

acardet_amp_net (145.3 x 90.2 um) is drawn by layout/acardet_amp_net.tcl. Its 22 resistor units and two
dummies form one row: the substrate units of both sides interleaved in the middle, each side's seven
bootstrapped units in an n-well tied to OUT or VREF at the ends. INN and INP leave the bottom edge at
x = -10 and +10 um, where the op-amp's pins meet them, and INP is shielded by VREF.

The pictures are `make layout-png` on the GDS of `make layout`.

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

`make demo` builds the sequencer (`make rtl`) and the drawn core (`make layout`), and runs
`signoff sim signoff/acardet.toml chain --corner tt`. It prints gain_v2 (the tester's reading over
10 Vrms^2), reading_mv, t_wake_us and the project's sequencer rows, and takes about 3 minutes on one
core. `make test` runs the measurement code's unit tests, the sequencer's Icarus bench, `signoff run`
whole on every configuration in signoff/, and prints signoff/pending. Magic must be on PATH for
`make layout`.

Outside CI, `make crossings` runs each block's shortest bench and the chain at the six crossings of
signoff/crossings/corners.toml and the quad's short benches there (about 25 core-minutes), and `make clip`
runs the model against the transistors at 100 mVrms at the three corners and prints the transistors'
four states with their over-range and symmetry flags, then the 30 low-bias mismatch samples at 55 mVrms
and 30 samples at each bias at 30 mVrms against the two rules (about 120 core-minutes in all). `make clip-levels` gives the highest unclipped level of a mean part
and of a part at 3 sigma from the headroom samples of a signoff run. `make flow` takes the sequencer
through the OpenROAD flow, `make rtl-bench` runs the sequencer's two Icarus benches, and
`make datasheet-plots` draws the datasheet's curves from the spec folder of a signoff run. `make linearity`
runs the tap on the line at 0.1 to 1 Vrms, active and powered down, at the three corners (about 4
core-minutes), and prints its harmonics and compression.

## Layout of the repository

cells/ (one SPICE block a file), benches/ (ngspice decks, the model bench and its tester, and the
measurement code measure.py, model.py and rtl.py), rtl/ (sequencer), model/ (the real-number model),
flow/ (the sequencer's OpenROAD flow), layout/ (the Magic Tcl script of each drawn block, their drawing helpers, the op-amp's
extraction script and the pictures' script), tests/ (unit tests and their cases, the sequencer's benches, planted faults), signoff/
(configurations, limits copies, pending; crossings/, clip/ and linearity/, the configurations that CI does not run),
doc/ (datasheet.md and its curves, drawn by plots.py; design.md, verification.md, failures.md,
design_review.rst).
