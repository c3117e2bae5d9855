ACARDET model reference: the macro on transistors with CHOP from the bench, a zero pair then an RF pair

* rf level: zero for the pair from 4 us, then vrms_mv (set by the command) from 8 us
* The phase from 8 us lets the filters settle to the new level; the pair read is the one from 10 us.
Vlvl lvl 0 PWL(0 0 8.002u 0 8.003u {vrms_mv})
Vfghz fghz 0 2.4
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)

* the chain's tolerances and largest step, converged for the 30 mVrms reading
.options reltol=1e-4 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
save out chop lvl fghz vdd
tran 2n 14.05u 0 41.7p
linearize
set wr_singlescale
set wr_vecnames
wrdata model_ref.dat out chop lvl fghz vdd
.endc
.end
