ACARDET model reference: the macro on transistors with CHOP from the bench, a zero pair then an RF pair

* rf level, zero and then vrms_mv from model.py
* The phase from 4 us lets the filters settle to the new level, so the pair read is the one from 6 us.
Vlvl lvl 0 PWL(0 0 4.002u 0 4.003u {vrms_mv})
Vfghz fghz 0 2.4
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)

* the square-law bench's tolerances and largest step
.options reltol=1e-4 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
save out chop lvl fghz vdd
tran 2n 10.05u 0 83.3p
linearize
set wr_singlescale
set wr_vecnames
wrdata model_ref.dat out chop lvl fghz vdd
.endc
.end
