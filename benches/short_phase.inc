* awake from the start, so that the operating point is the settled state at zero RF with CHOP high
Vpd pd_src 0 {vdd}
Rpd pd_src pd_n 200

* chopper in 2 us phases, low first
* The including deck holds each RF state (Vlvl, Vfghz) for one phase pair, starting with a zero pair at
* 0 us, and changes it 2 ns after a falling CHOP edge, because measure.py keys each phase on them.
Vchop chop_src 0 PULSE({vdd} 0 0 0.5n 0.5n 2u 4u)
Rchop chop_src chop 200

* line
Rsrc emf rf 50
Rline rf 0 50

Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet
