.subckt acardet_core VDD VSS RF IBIAS PD_N FDET FREP IB_AMP
Xtap  RF  DET  acardet_tap
Xdet  DET IBD FDET VSS acardet_det
Xtapr VSS DETR acardet_tap                        ; replica's tap on VSS loads DETR as the line's loads DET
Xdetr DETR IBR FREP VSS acardet_det
Xmir  VDD VSS IBIAS PD_N IBD IBR IB_AMP acardet_mirror
.ends acardet_core
