* one wake at 0.5 us, then CHOP in 2 us phases; the first whole pair (zero RF) starts at 4 us
* Each RF state holds one phase pair and changes 2 ns after a falling CHOP edge, through the deck's
* Vlvl and Vfghz, which measure.py reads with CHOP and OUT.
Vpd pd_src 0 PWL(0 0 0.5u 0 {0.5u + 0.5n} {vdd})
Rpd pd_src pd_n 200
Vchop chop_src 0 PULSE(0 {vdd} 2u 0.5n 0.5n 2u 4u)
Rchop chop_src chop 200
Rsrc emf rf 50
Rline rf 0 50
Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet
