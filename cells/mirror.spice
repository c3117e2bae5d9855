.subckt acardet_mirror VDD VSS IBIAS PD_N IB_DET IB_REP IB_AMP
* input branch, always on, so the IBIAS pin keeps its DC path in power-down
XM1  X  B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      ; 5/10 for matching: IB_DET/IB_REP within 0.9% (1 sigma)
XM1C B  IBIAS X   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; input cascode
XRc1 B   RC1   VSS sky130_fd_pr__res_high_po w=0.35 l=35.03                              ; Rc 200 kOhm in six units: the cascode gates sit 0.2 V under B at 1 uA
XRc2 RC1 RC2   VSS sky130_fd_pr__res_high_po w=0.35 l=35.03
XRc3 RC2 RC3   VSS sky130_fd_pr__res_high_po w=0.35 l=35.03
XRc4 RC3 RC4   VSS sky130_fd_pr__res_high_po w=0.35 l=35.03
XRc5 RC4 RC5   VSS sky130_fd_pr__res_high_po w=0.35 l=35.03
XRc6 RC5 IBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=35.03
* power-down switches of the output cascodes' gate line CO
XMSW IBIAS PD_N CO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; pass the cascode-gate voltage to CO when active
XMPK CO PD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; park CO at VDD in power-down
* detector branch, 1 uA
XM2  YD B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2C IB_DET CO YD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; cascode 4/1: output resistance for 1 uA
* replica branch, 1 uA, on the other side of the input device from the detector branch
XM3  YR B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3C IB_REP CO YR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier branch, 2 uA: two units
XM4A YA B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4B YA B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4C IB_AMP CO YA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends acardet_mirror
