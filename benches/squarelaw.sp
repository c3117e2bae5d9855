ACARDET square law: readings at 0, 3, 5, 10, 20 and 30 mVrms, 2.4 GHz
.include benches/macro.inc
.include benches/bench_env.inc
.include benches/short_phase.inc

* rf level, one phase pair each, rising so that each step is small against the last
Vlvl lvl 0 PWL(0 0 4.002u 0 4.003u 3 8.002u 3 8.003u 5 12.002u 5 12.003u 10 16.002u 10 16.003u 20
+ 20.002u 20 20.003u 30)
Vfghz fghz 0 2.4
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)

* tolerances and largest step (1/5 of the RF period) from the convergence runs
* A step of 1/4 of the period reads 30 mVrms 2.4% high.
.options reltol=1e-4 vntol=1e-9 abstol=1e-14
.control
save out chop lvl fghz vdd
tran 2n 24.05u 0 83.3p
linearize
set wr_singlescale
set wr_vecnames
wrdata squarelaw.dat out chop lvl fghz vdd
.endc
.end
