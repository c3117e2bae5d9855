ACARDET core: differential filter output over Vrms^2 at 30 mVrms, 2.4 GHz
.include cells/core.spice
.include cells/tap.spice
.include cells/detector.spice
.include cells/mirror.spice
.include benches/bench_env.inc

.param vrms_mv=30 frf_ghz=2.4 t_state=3.5u
.csparam vrms_mv={vrms_mv}
.csparam t_state={t_state}
.csparam t_step={0.1/(frf_ghz*1e9)}

* rf line, zero at the operating point (time 0) and on through the run
Vlvl lvl 0 {vrms_mv}
Vfghz fghz 0 {frf_ghz}
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)
Rsrc emf rf 50
Rline rf 0 50

* power-down pin
Vpd pd_src 0 {vdd}
Rpd pd_src pd_n 200

* macro load: chopper in phase 0, amplifier input resistors, op-amp bias diode
Vg1 g1 0 0
XS1 ina pd_n frep 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 inb pd_n fdet 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 ina g1 fdet 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 inb g1 frep 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1P ina vg 0 sky130_fd_pr__res_high_po w=0.35 l=501.6
XR1N inb vg 0 sky130_fd_pr__res_high_po w=0.35 l=501.6
* Cvg holds the virtual short vg at its operating point (tau 2.5 ms against a 3.5 us run), so the
* filters see R1 to a fixed level with no DC current, as in the macro.
Cvg vg 0 10n
XMB1 ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut vdd 0 rf ibias pd_n fdet frep ib_amp acardet_core

* largest step 1/10 of the RF period, where a tenth of these tolerances keeps the same fixed step
.options reltol=1e-5 vntol=1e-10 abstol=1e-15
.control
* the filters at zero RF, the settled state that the shift is taken from
op
let diff_off = v(frep) - v(fdet)
save fdet frep lvl
tran $&t_step $&t_state 0 $&t_step
let vdiff = v(frep) - v(fdet)
let t_on = t_state - 1u
meas tran diff_on avg vdiff from=$&t_on to=$&t_state
let vrms = vrms_mv*1e-3
let gain = (diff_on - op1.diff_off)/vrms^2
let shift = (diff_on - op1.diff_off)*1e3
echo "gain_v2 = $&gain"
echo "shift_mv = $&shift"
.endc
.end
