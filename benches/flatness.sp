ACARDET flatness: gain at 30 mVrms from 1.5 to 3.0 GHz
.include benches/macro.inc
.include benches/bench_env.inc
.include benches/short_phase.inc

* rf level and frequency, one phase pair each
* The times are plain numbers, because the same times computed from parameters stopped the run at the
* 3.0 GHz step (timestep too small).
Vlvl lvl 0 PWL(0 0 4.002u 0 4.003u 30)
Vfghz fghz 0 PWL(0 1.5 8.002u 1.5 8.003u 2.0 12.002u 2.0 12.003u 2.4 16.002u 2.4 16.003u 3.0)

* one gated carrier a frequency, so that no carrier chirps at a step
Vg15 g15 0 PWL(0 1 8.002u 1 8.003u 0)
Vg20 g20 0 PWL(0 0 8.002u 0 8.003u 1 12.002u 1 12.003u 0)
Vg24 g24 0 PWL(0 0 12.002u 0 12.003u 1 16.002u 1 16.003u 0)
Vg30 g30 0 PWL(0 0 16.002u 0 16.003u 1)
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*(v(g15)*sin(2*pi*1.5e9*time) + v(g20)*sin(2*pi*2.0e9*time)
+ + v(g24)*sin(2*pi*2.4e9*time) + v(g30)*sin(2*pi*3.0e9*time))

* tolerances as the square-law bench; largest step 1/5 of the period at 3.0 GHz, in every state
.options reltol=1e-4 vntol=1e-9 abstol=1e-14
.control
save out chop lvl fghz vdd
tran 2n 20.05u 0 66.7p
linearize
set wr_singlescale
set wr_vecnames
wrdata flatness.dat out chop lvl fghz vdd
.endc
.end
