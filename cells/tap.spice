.subckt acardet_tap RF DET
XCcp DET RF sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85   ; 200 fF, 174 fF at cap low; bottom plate (metal3) on the line, so its plate load falls on the line and not the divider
.ends acardet_tap
