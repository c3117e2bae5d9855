* acardet_det: the biased square-law rectifier and its RC filter.
* DET - tap node; IB - bias current from the mirror (1 uA); OUT - filter output (FDET or FREP); VSS.
* RF lowers the diode's DC level by n Vt ln I0(Vpk/(n Vt)) ~ Vpk^2/(4 n Vt); the filter passes that
* shift to OUT. Sizing (hand figures, checked in the detector's scratch runs, see doc/design.md):
*   diode W/L = 6/0.25 = 24 in two units of 3/0.25 (common-centroid pairs with the replica in layout);
*   Ispec ~ 0.41 uA/sq x 24 = 9.8 uA, so IC ~ 0.1 at 1 uA (0.08 at ff_hot, 0.12 at ss_cold);
*   n = Id/(gm Vt) = 1.6 at tt; rd = n Vt / I = 41 kOhm at tt, 46 kOhm at ff_hot;
*   gate area 1.5 um^2: sigma(Vth) = 5.46 mV.um/sqrt(1.5) = 4.5 mV a device (removed by the zero reading);
*   Cgg 5.7 fF, short L keeps Cdet small: Cdet ~ 11 fF with Rf's head and wiring, alpha ~ 0.95.
*   Rf = 60 kOhm res_high_po (325 Ohm/sq x 64/0.35 + heads): Rf >> 1/(w (Ccp + Cdet)) = 0.5 kOhm at 1.5 GHz,
*   so the line voltage reaches the diode undivided by the filter; Cf = 3.0 pF MIM:
*   tau = (rd + Rf) Cf = 0.30 us at tt (0.33 us at ss_cold), inside the 0.35 us budget;
*   Cf x 1.4 kOhm at 2.4 GHz: the filter takes the RF ripple to -70 dB of DET.
*   Rb = 30 kOhm res_high_po between the mirror's drain and DET keeps the drain's junction off the RF node
*   (a 30 mV drop at 1 uA, inside the mirror's compliance).
.subckt acardet_det DET IB OUT VSS
XD1 DET DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; diode, unit 1 of 2
XD2 DET DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; diode, unit 2 of 2
XRb IB DET VSS sky130_fd_pr__res_high_po w=0.35 l=32    ; 30 kOhm: isolates the mirror drain from RF
XRf DET OUT VSS sky130_fd_pr__res_high_po w=0.35 l=64   ; 60 kOhm filter resistor
XCf OUT VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6    ; 3.0 pF filter capacitor, bottom plate on VSS
Cw_det DET VSS 2f     ; estimated wire load: the DET net (diode drains, MIM top-plate via, Rf and Rb heads)
.ends acardet_det
