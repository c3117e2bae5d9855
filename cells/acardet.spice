.subckt acardet VDD VSS RF IBIAS VREF PD_N CHOP OUT
Xcore VDD VSS RF IBIAS PD_N FDET FREP IB_AMP acardet_core
Xchop VDD VSS CHOP PD_N FDET FREP INA INB acardet_chopper
Xamp  VDD VSS INA INB VREF OUT IB_AMP PD_N acardet_amp
.ends acardet
