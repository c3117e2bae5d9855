ACARDET stability: loop gain of the gain-of-10 difference amplifier in its own network
.include cells/opamp.spice
.include cells/amp_net.spice

.param vac=1 iac=0

* supplies and bias
VDD vdd 0 {vdd}
VPD pd_n 0 {vdd}
IIB vdd ib 2u

* detector filters (rd, Rf, Cf) and closed chopper switches
VDA da 0 0.45
RDA da fa0 36k
XRFA fa0 fa 0 sky130_fd_pr__res_high_po w=0.35 l=59.34
XCFA fa 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
RSA fa ina 4k
VDB db 0 0.45
RDB db fb0 36k
XRFB fb0 fb 0 sky130_fd_pr__res_high_po w=0.35 l=59.34
XCFB fb 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
RSB fb inb 4k

* VREF as the bench environment sets it
VVR vr 0 0.36
RVR vr vref 100

* op-amp and network, the Tian probe between them
XOP vdd 0 inp inn oa ib pd_n acardet_opamp
XNET 0 ina inb inp inn vref out acardet_amp_net
VI oa out dc 0 ac {vac}
II 0 oa dc 0 ac {iac}
RL out 0 10k
CL out 0 10p

.control
* voltage injection, then current injection
ac dec 40 1 1e9
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 1e9

* loop gain (Tian): T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), V at OA, I through VI
let v1 = ac1.v(oa)
let i1 = ac1.i(vi)
let v2 = ac2.v(oa)
let i2 = ac2.i(vi)
let tl = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fr = real(ac1.frequency)
let bdb = db(ac1.v(inn)/ac1.v(out))

* least phase margin over every unity-gain crossing, rising or falling
let n = length(tdb)
let ncross = 0
let pmmin = 1e3
let fc1 = 0
let k = 1
while k < n
  let a = tdb[k-1]
  let b = tdb[k]
  let s = a*b
  if s <= 0
    if a <> b
      let x = a/(a - b)
      let phx = tph[k-1] + x*(tph[k] - tph[k-1])
      let pmx = 180 + phx
      if pmx < pmmin
        let pmmin = pmx
      end
      if ncross = 0
        let fc1 = fr[k-1]*exp(x*ln(fr[k]/fr[k-1]))
        let kc = k
      end
      let ncross = ncross + 1
    end
  end
  let k = k + 1
end

if ncross = 0
  echo "Error: no unity-gain crossing of the loop gain between 1 Hz and 1 GHz"
else
  let ugf = fc1/1e6
  echo "pm_deg = $&pmmin"
  echo "ugf_mhz = $&ugf"
  * gain margin at the first -180 deg crossing above the unity-gain frequency
  let k = kc
  let gmx = -1
  while k < n
    if tph[k] <= -180
      if gmx < 0
        let x = (tph[k-1] + 180)/(tph[k-1] - tph[k])
        let gmx = -(tdb[k-1] + x*(tdb[k] - tdb[k-1]))
      end
    end
    let k = k + 1
  end
  if gmx > 0
    echo "gm_db = $&gmx"
  end
end

* op-amp gain in place at 10 Hz, the loop gain over the feedback factor
let k10 = 40
let a0 = tdb[k10] - bdb[k10]
echo "a0_db = $&a0"
.endc

.end
