ACARDET quad core: crosstalk, each line alone and all four in phase at 30 mVrms, then line 1 under the others at 300 mVrms, 2.4 GHz
.include benches/quad_core.inc
.include benches/bench_env.inc

* one state of t_state each: line 0, 1, 2 or 3 alone, then all four; then line 1 at 30 mVrms with the
* others at loud_mv for t_loud, and the others alone for t_rest
* The filters settle in 2.5 us after each change and are read over the last 1 us of the state. Line 1
* moves by its cross term alone when the others get loud, so 1.5 us settles it. Its 7 mV step into the
* rest state needs 3.2 us to come within 2% of the leak read there, so t_rest is 4.2 us when it runs
* (--at t_rest=4.2u); CI runs without it.
.param vrms_mv=30 loud_mv=300 frf_ghz=2.4 t_state=3.5u t_loud=2.5u t_rest=0
.param t1={t_state} t2={2*t_state} t3={3*t_state} t4={4*t_state} t5={5*t_state} t6={5*t_state + t_loud} t_edge=1n
.csparam t_six={t6}
.csparam t_rest={t_rest}
.csparam t_step={0.1/(frf_ghz*1e9)}
Vlvl0 lvl0 0 PWL(0 {vrms_mv} {t1} {vrms_mv} {t1 + t_edge} 0 {t4} 0 {t4 + t_edge} {vrms_mv} {t5} {vrms_mv} {t5 + t_edge} {loud_mv})
Vlvl1 lvl1 0 PWL(0 0 {t1} 0 {t1 + t_edge} {vrms_mv} {t2} {vrms_mv} {t2 + t_edge} 0 {t4} 0 {t4 + t_edge} {vrms_mv} {t6} {vrms_mv} {t6 + t_edge} 0)
Vlvl2 lvl2 0 PWL(0 0 {t2} 0 {t2 + t_edge} {vrms_mv} {t3} {vrms_mv} {t3 + t_edge} 0 {t4} 0 {t4 + t_edge} {vrms_mv} {t5} {vrms_mv} {t5 + t_edge} {loud_mv})
Vlvl3 lvl3 0 PWL(0 0 {t3} 0 {t3 + t_edge} {vrms_mv} {t5} {vrms_mv} {t5 + t_edge} {loud_mv})
Vfghz fghz 0 {frf_ghz}

.control
* the zero is the operating point, where the lines' sources are at rest
save fdet0 fdet1 fdet2 fdet3 frep lvl0 lvl1 lvl2 lvl3
let t_stop = t_six + t_rest
tran 2n $&t_stop 0 $&t_step
linearize
set wr_singlescale
set wr_vecnames
wrdata quad_core.dat fdet0 fdet1 fdet2 fdet3 frep lvl0 lvl1 lvl2 lvl3
.endc
.end
