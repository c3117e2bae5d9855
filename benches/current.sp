ACARDET supply current, active and powered down
.include benches/macro.inc
.include benches/bench_env.inc

* tester
Vpd pd_src 0 PWL(0 0 0.5u 0 {0.5u + 0.5n} {vdd} 15u {vdd} {15u + 0.5n} 0)
Rpd pd_src pd_n 200
Vchop chop_src 0 0
Rchop chop_src chop 200

* line at rest
Vrf emf 0 SIN(0 0 2.4g)
Rsrc emf rf 50
Rline rf 0 50

Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet

* transient to steady state, never an operating point alone
* Gear and steps of at most 10 ns, because with the trapezoidal rule and 50 ns steps the supply current
* rang by +-2 uA in power-down (a numerical oscillation, not the circuit) and its window mean went negative.
.options reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear
.control
save vsup#branch vam#branch pd_n ibias vdd
tran 10n 35u 0 10n
let i_vdd = -vsup#branch
let i_pin = vam#branch
linearize i_vdd i_pin pd_n ibias vdd
set wr_singlescale
set wr_vecnames
wrdata current.dat i_vdd i_pin pd_n ibias vdd
.endc
.end
