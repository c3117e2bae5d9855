ACARDET chain: the whole macro with its sequencer, read by the tester's procedure
.include benches/macro.inc
.include benches/seq_harness.inc
.include benches/bench_env.inc

* schedule at the fastest tester clock
* The cycle counts must equal the sequencer's defaults.
.param vrms_mv=30 frf_ghz=2.4 fclk=50e6 t_en=1u settle_cycles=600 phase_cycles=180
.param t_off={t_en + (2 + settle_cycles + 2*phase_cycles)/fclk}
.param t_stop={t_en + (2 + settle_cycles + 4*phase_cycles)/fclk + 0.1u}
.csparam t_stop={t_stop}

* rf source and line
Vlvl lvl 0 PWL(0 {vrms_mv} {t_off + 3n} {vrms_mv} {t_off + 4n} 0)
Vfghz fghz 0 {frf_ghz}
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)
Rsrc emf rf 50
Rline rf 0 50

* tester and sequencer
Vclk clk_src 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk - 0.5n} {1/fclk})
Rclk clk_src clk 200
Vrst rstn_src 0 PWL(0 0 0.2u 0 {0.2u + 0.5n} {vdd})
Rrst rstn_src rstn 200
Ven en_src 0 PWL(0 0 {t_en} 0 {t_en + 0.5n} {vdd})
Ren en_src en 200
Cen en 0 0.1p
Cready ready 0 0.5p
Xseq vdd 0 clk rstn en pd_n ready chop seq_harness

Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet

* tolerances and largest step (1/5 of the RF period) from the convergence runs
.options reltol=1e-4 vntol=1e-9 abstol=1e-14
.control
* ngspice drops trtol to 1 for XSPICE devices, which cuts this step and reads the gain 0.7% low
set xtrtol=7
save out chop ready en pd_n lvl fghz vdd
tran 2n $&t_stop 0 83.3p
linearize
set wr_singlescale
set wr_vecnames
wrdata chain.dat out chop ready en lvl fghz vdd
.endc
.end
