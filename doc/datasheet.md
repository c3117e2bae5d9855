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
| IBIAS | analog in | bias current, 1 uA drawn from the pin to VSS; the pin's DC path stays in power-down |
| CLK | digital in | sequencer clock, up to 50 MHz |
| RST_N | digital in | asynchronous reset, active low |
| EN | digital in | enable: high wakes the macro and starts the sequence, low powers it down at once |
| READY | digital out | high once the macro has settled and the chopper runs |
| VDD, VSS | supply | 1.62 to 1.98 V |

PD_N and CHOP run from the sequencer to the analog macro inside the IP.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| RF frequency | 1.5 to 3.0 GHz |
| RF level, square law | 3 to 30 mVrms |
| RF level, unclipped | up to 68 mVrms (the least over the corners, see below) |
| bias current | 1 uA |
| VREF | 0.36 V |
| clock | up to 50 MHz |
| load on OUT | 10 pF and 10 kOhm |

## Tester procedure

1. Hold EN low (or RST_N low). PD_N, READY and CHOP are 0 at once, with or without a clock, and the
   macro draws leakage only.
2. Raise EN and clock the sequencer. After 600 cycles READY rises with CHOP at 0. CHOP then toggles
   every 180 cycles.
3. With no RF, read OUT late in each phase (the last 1 us is averaged in the benches): V0a with CHOP at
   0, V0b with CHOP at 1.
4. With RF applied, read V1a and V1b the same way.
5. The reading is (V1a - V1b)/2 - (V0a - V0b)/2, positive for RF, and the line voltage follows as
   Vrms = sqrt(reading / (10 G)), with G the conversion gain of the part at its temperature.

The counts are fixed in the sequencer and sized for the fastest clock:

| clock | settle (600 cycles) | phase (180 cycles) |
|---|---|---|
| 50 MHz | 12 us | 3.6 us |
| 20 MHz | 30 us | 9 us |
| 10 MHz | 60 us | 18 us |

A slower clock lengthens both waits and changes nothing else. The wake-up and the amplifier's settling
fit the counts at 50 MHz with margin (the settle margin and the phase drift under Characteristics), so
READY never rises before OUT has settled.

## Characteristics

At 2.4 GHz and 30 mVrms unless stated, with 1 uA of bias, VREF 0.36 V and the sequencer at 50 MHz.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V,
85 C, resistors and capacitors low). **Extracted** means the drawn core extracted (capacitance only)
with the chopper and amplifier as schematics, **schematic** that no drawn part is in the bench, and
**model** a figure of the real-number model. Every figure comes from one run, `.ci/run` in a clean
clone at commit 34b5128 on 2026-12-24 (`signoff run` on signoff/acardet.toml and
signoff/acardet_core.toml, the figures of each corner from its spec/values.csv), except the clip levels,
which come from `make clip` at the same commit and date.

| characteristic | tt | ss_cold | ff_hot | limit | bench | netlist |
|---|---|---|---|---|---|---|
| conversion gain, reading / (10 Vrms^2) | 7.66 | 8.33 | 6.48 V^-1 | at least 5 | chain | extracted |
| wake-up, to 2% of the RF's change at OUT | 2.68 | 3.37 | 2.12 us | at most 10 | chain | extracted |
| settle margin, READY after OUT has settled, 50 MHz clock | 9.37 | 8.68 | 9.92 us | at least 0 | chain | extracted |
| phase drift before the reading window, in % of the RF's change, 50 MHz clock | 0.146 | 0.596 | 0.021 % | at most 2 | chain | extracted |
| flatness, 1.5 to 3.0 GHz | 1.07 | 1.52 | 0.88 % | at most 15 | flatness | extracted |
| square-law error, 5 to 30 mVrms | 0.117 | 0.130 | 0.090 dB | at most 1 | squarelaw | extracted |
| square-law error, 5 to 30 mVrms, 8 mismatch samples | 0.116 to 0.117 dB | | | at most 1 | squarelaw | extracted |
| square-law error, 3 to 30 mVrms | 0.130 | 0.143 | 0.100 dB | at most 1 (stretch) | squarelaw | extracted |
| insertion loss, active | 0.014 | 0.014 | 0.014 dB | at most 0.2 | insertion | extracted |
| insertion loss, powered down | 0.010 | 0.010 | 0.010 dB | at most 0.2 | insertion | extracted |
| supply current, active | 86.3 uA | | | at most 150 | current | extracted |
| supply current, powered down | 0.3 | 0.2 | 24.3 nA | at most 1 uA | current | extracted |
| phase margin of the amplifier | 71.4 | 72.7 | 68.9 deg | at least 45 | stability | schematic |
| output headroom, mean less 3 sigma of 30 samples | 211 | 188 | 200 mV | at least 120 | headroom | extracted |
| noise at the detector node (.noise estimate) | 149 | 147 | 159 uV | at most 50 (stretch, unmet) | noise | extracted |
| gain of the drawn core alone | 7.69 | 8.39 | 6.51 V^-1 | at least 5 | core | extracted |
| model against transistors, reading at 30 mVrms | 0.10 | 1.29 | 0.04 % | at most 5 | model | extracted and model |
| highest unclipped level | 71.5 | 68.1 | 76.8 mVrms | | clip | model |
| reading at 100 mVrms, transistors (clipped) | 353.0 | 343.1 | 347.9 mV | | clip | extracted |

The settle margin and the phase drift are the project's own rows (signoff/acardet.toml). The settle
margin is the time from EN to READY, 602 cycles or 12.04 us at every corner, less the wake-up.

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

The noise is an estimate from .noise at one chopper phase, since ngspice has no periodic noise analysis.
It misses the 50 uV stretch row: two filters' kT/C and the thermal noise of the amplifier's resistors
set it, and meeting 50 uV would need filter capacitors of about 8 pF and input resistors of at most
46 kOhm, which would break the gain row.

## Clipping

OUT swings about VREF by ten times the change of FREP - FDET in each phase, in both directions, and the
loaded amplifier clips at about 0.015 V and 0.70 to 0.72 V. The highest level that keeps OUT 20 mV clear
of both clip levels in either phase is the highest unclipped level under Characteristics (the model at
each corner's parameters), least at ss_cold. Above it the reading is no longer square-law. At 100 mVrms
it is set by the clip levels, a gain of 3.4 to 3.5 V^-1, and the model follows the transistors there
within 0.14%. Levels above 68 mVrms must therefore be attenuated before the tap, or read elsewhere.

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
amplifier's gain, offset and clip levels, the wake-up and the power-down. Its parameters are taken at
each corner from block simulations of the core and the amplifier, and the row model compares its
reading at 30 mVrms with the transistors'. The equations and parameters are in doc/design.md.
