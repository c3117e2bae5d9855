.subckt acardet_amp_net VSS INA INB INP INN VREF OUT

* inverting side
XR1N INB INN VSS sky130_fd_pr__res_high_po w=0.35 l=501.6      ; R1 one unit of 500 kOhm at tt, R2 ten in series, so the ratio holds heads included
XR2N1 INN N1 VSS sky130_fd_pr__res_high_po w=0.35 l=501.6      ; R2 units 1 to 3 over the substrate
XR2N2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2N3 N2 N3 VSS sky130_fd_pr__res_high_po w=0.35 l=501.6
* R2's body capacitance is a distributed delay at the 1 MHz crossover that no single capacitor across R2
* can cancel, so the units nearest OUT sit in an n-well tied to OUT instead.
XR2N4 N3 N4 OUT sky130_fd_pr__res_high_po w=0.35 l=501.6       ; R2 units 4 to 10 in the n-well on OUT, since 7 of 10 gave the flattest feedback factor
XR2N5 N4 N5 OUT sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2N6 N5 N6 OUT sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2N7 N6 N7 OUT sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2N8 N7 N8 OUT sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2N9 N8 N9 OUT sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2N10 N9 OUT OUT sky130_fd_pr__res_high_po w=0.35 l=501.6
XC2N INN OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3                ; 20 fF: R2 C2 = (R1 + Rs) C_N; bottom plate on OUT

* non-inverting side, the same network to VREF
XR1P INA INP VSS sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P1 INP P1 VSS sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P2 P1 P2 VSS sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P3 P2 P3 VSS sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P4 P3 P4 VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P5 P4 P5 VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P6 P5 P6 VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P7 P6 P7 VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P8 P7 P8 VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P9 P8 P9 VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XR2P10 P9 VREF VREF sky130_fd_pr__res_high_po w=0.35 l=501.6
XC2P INP VREF sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends acardet_amp_net
