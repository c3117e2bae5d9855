ACARDET tap insertion loss, 1.5 to 3.0 GHz, active and powered down (.sp)
.include benches/macro.inc
.include benches/bench_env.inc

* 50 Ohm ports on the line
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rl1 p1 rf 1m
Rl2 rf p2 1m

* tester
Vpd pd_src 0 {vdd}
Rpd pd_src pd_n 200
Vchop chop_src 0 0
Rchop chop_src chop 200

Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet
.control
* worst loss over the band, active and then powered down
sp lin 16 1.5g 3g
let il = -20*log10(abs(s_2_1))
let il_on_db = vecmax(il)
print il_on_db
alter vpd dc=0
sp lin 16 1.5g 3g
let il = -20*log10(abs(s_2_1))
let il_off_db = vecmax(il)
print il_off_db
.endc
.end
