.subckt acardet_det DET IB OUT VSS
* diode in two units, common centroid with the replica's
XD1 DET DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; W/L 24 in all: IC about 0.1 at 1 uA
XD2 DET DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; L 0.25 keeps Cgg near 6 fF, so alpha stays near 0.95

* bias feed and filter
XRb IB DET VSS sky130_fd_pr__res_high_po w=0.35 l=31.76    ; 30 kOhm keeps the mirror drain's junction off DET
XRf1 DET FM VSS sky130_fd_pr__res_high_po w=0.35 l=31.76   ; Rf 60 kOhm in two units, interdigitated with Rb
XRf2 FM OUT VSS sky130_fd_pr__res_high_po w=0.35 l=31.76
XCf1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23    ; Cf 3 pF in four units (30 um plates at most): tau 0.31 us with rd
XCf2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23
XCf3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23
XCf4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23
.ends acardet_det
