ACARDET square law: readings at 0, 3, 5, 10, 20 and 30 mVrms, 2.4 GHz
.include benches/macro.inc
.include benches/bench_env.inc
.include benches/short_phase.inc

* rf level, one phase pair each, rising so that each step is small against the last
Vlvl lvl 0 PWL(0 0 8.002u 0 8.003u 3 12.002u 3 12.003u 5 16.002u 5 16.003u 10 20.002u 10 20.003u 20
+ 24.002u 20 24.003u 30)
Vfghz fghz 0 2.4
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)

* reltol 1e-5 because the 3 mVrms reading moves 0.5% from 1e-4; largest step 1/10 of the RF period.
* A tighter reltol at this step hands the step to the truncation-error control, which reads 0.5% low.
.options reltol=1e-5 vntol=1e-10 abstol=1e-15
.control
save out chop lvl fghz vdd
tran 2n 28.05u 0 41.7p
linearize
set wr_singlescale
set wr_vecnames
wrdata squarelaw.dat out chop lvl fghz vdd
.endc
.end
