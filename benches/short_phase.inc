* short_phase.inc: power-down and chopper driven from the bench for the flatness and square-law benches
* One wake (PD_N rises at 0.5 us), then CHOP in 2 us phases, the first whole pair (zero RF) from 4 us; the
* wake-up takes under 4 us at every corner. The deck holds each RF state for one phase pair and changes it
* 2 ns after a falling CHOP edge, through the PWL sources Vlvl (mVrms) and Vfghz (GHz) that measure.py
* reads with CHOP and OUT, and defines the source Brf at node emf.
Vpd pd_src 0 PWL(0 0 0.5u 0 {0.5u + 0.5n} {vdd})
Rpd pd_src pd_n 200
Vchop chop_src 0 PULSE(0 {vdd} 2u 0.5n 0.5n 2u 4u)
Rchop chop_src chop 200
Rsrc emf rf 50
Rline rf 0 50
Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet
