ACARDET tap linearity on the 50 Ohm line at 2.4 GHz, active and powered down
.include benches/macro.inc
.include benches/bench_env.inc

.param frf_ghz=2.4
.csparam f_rf={frf_ghz*1e9}

* rf line from a 50 Ohm source into a 50 Ohm load
Vlvl lvl 0 10
Vfghz fghz 0 {frf_ghz}
Brf emf 0 V = 2*sqrt(2)*1e-3*v(lvl)*sin(2*pi*1e9*v(fghz)*time)
Rsrc emf rf 50
Rline rf 0 50

* tester
Vpd pd_src 0 {vdd}
Rpd pd_src pd_n 200
Vchop chop_src 0 0
Rchop chop_src chop 200

Xdut vdd 0 rf ibias vref_pin pd_n chop out acardet

.options reltol=1e-4 vntol=1e-9 abstol=1e-14
.control
* 50 points a period; the first 280 periods settle the tap's DC (80 left H2 up to 2 dB high), the last 20 are analysed
let period = 1/f_rf
let t_step = period/50
let t_stop = 300*period
set first = 14000
set last = 14999
save rf

* scalars that outlive each run's plot are kept as shell variables
foreach active 1 0
  set state = on
  if $active = 0
    set state = off
    alter vpd dc=0
  end
  set highest = 0
  set clean = 1
  set small = 0
  foreach level 10 100 300 500 1000
    alter vlvl dc=$level
    tran $&t_step $&t_stop 0 $&t_step
    linearize rf
    let wt = 2*pi*f_rf*time[$first,$last]
    let line = v(rf)[$first,$last]
    let a1 = 2*mean(line*sin(wt))
    let b1 = 2*mean(line*cos(wt))
    let a2 = 2*mean(line*sin(2*wt))
    let b2 = 2*mean(line*cos(2*wt))
    let a3 = 2*mean(line*sin(3*wt))
    let b3 = 2*mean(line*cos(3*wt))
    let fund = sqrt(a1^2 + b1^2)
    let h2 = 20*log10(sqrt(a2^2 + b2^2)/fund)
    let h3 = 20*log10(sqrt(a3^2 + b3^2)/fund)

    * line gain against the source's open-circuit amplitude, the 10 mVrms run as the linear one
    let ratio = fund/(2*sqrt(2)*1e-3*$level)
    if $small = 0
      set small = "$&ratio"
    end
    let comp = 20*log10($small/ratio)
    echo "h2_dbc_{$state}_$level = $&h2"
    echo "h3_dbc_{$state}_$level = $&h3"
    echo "comp_db_{$state}_$level = $&comp"
    if h2 > -60 or h3 > -60 or comp > 0.05
      set clean = 0
    end
    if $clean = 1
      set highest = $level
    end
  end
  echo "transparent_{$state}_mv = $highest"
end
.endc
.end
