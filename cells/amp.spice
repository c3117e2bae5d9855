.subckt acardet_amp VDD VSS INA INB VREF OUT IB PD_N
XOP VDD VSS INP INN OUT IB PD_N acardet_opamp
XNET VSS INA INB INP INN VREF OUT acardet_amp_net
.ends acardet_amp
