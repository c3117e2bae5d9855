ACARDET model parameters: the difference amplifier from ideal sources, biased by the core
.param t_off=2u
.csparam v_low={vfilter - 2.5e-3}
.csparam v_high={vfilter + 2.5e-3}
.csparam t_off={t_off}
.csparam vdd_v={vdd}

* inputs at the filters' level, the line at rest
Vina ina 0 DC {vfilter} AC 1
Vinb inb 0 DC {vfilter}
Rline rf 0 25
Vpd pd_src 0 PWL(0 {vdd} 1 {vdd})
Rpd pd_src pd_n 200

Xcore vdd 0 rf ibias pd_n fdet frep ib_amp acardet_core
Xamp vdd 0 ina inb vref_pin out ib_amp pd_n acardet_amp

.options reltol=1e-5 vntol=1e-10 abstol=1e-15 method=gear
.control
set num_threads=1

* offset and active current
op
let offset_mv = 1e3*(v(out) - v(vref_pin))
let idd_on_ua = 1e6*(-i(vsup) - i(vam))
echo "offset_mv = $&offset_mv"
echo "idd_on_ua = $&idd_on_ua"

* differential gain from each input in turn, 5 mV about the filters' level
dc Vina $&v_low $&v_high 5e-3
let gain_ina = (v(out)[1] - v(out)[0])/5e-3
echo "gain_ina = $&gain_ina"
dc Vinb $&v_low $&v_high 5e-3
let gain_inb = (v(out)[1] - v(out)[0])/5e-3
echo "gain_inb = $&gain_inb"

* closed-loop bandwidth from INA
ac dec 20 1k 100meg
let g_half = mag(v(out))[0]/sqrt(2)
meas ac f3db when vm(out)=$&g_half fall=1
let tau_amp_ns = 1e9/(2*pi*f3db)
echo "tau_amp_ns = $&tau_amp_ns"

* swing of the loaded amplifier: VREF pushed beyond it
dc Vref -0.3 1.1 0.02
let out_max = vecmax(v(out))
let out_min = vecmin(v(out))
echo "out_max = $&out_max"
echo "out_min = $&out_min"

* powered down, from a transient
alter @vpd[pwl] = [ 0 0 1 0 ]
save vsup#branch vam#branch
tran 10n $&t_off 0 10n
let i_off = -vsup#branch - vam#branch
let t_from = t_off - 1u
meas tran i_off_mean avg i_off from=$&t_from to=$&t_off
let idd_off_ua = 1e6*i_off_mean
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
