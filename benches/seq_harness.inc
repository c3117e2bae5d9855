* The bridges take their levels from .param vdd, which signoff sets at each corner. Every XSPICE
* delay is set here, since their default is 1 ns. A deck must start from a clear (rst_n or en low):
* the RTL's flip-flops are unknown until then, and ready never rises without one.

.subckt seq_harness VDD VSS CLK_IN RSTN_IN EN_IN PD_N READY CHOP

* Input bridges: one threshold at vdd/2 (in_low = in_high, so no unknown band feeds the RTL),
* 0.1 ns, about a standard-cell input buffer.
aseq_in [%vd(CLK_IN VSS) %vd(RSTN_IN VSS) %vd(EN_IN VSS)] [clk rst_n en] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.1n fall_delay=0.1n

* The sequencer; its output delay stands for a flip-flop's clock-to-output time, 0.3 ns.
aseq [clk rst_n en] [pd_n_d ready_d chop_d] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/acardet_seq.vvp"]
+ delay=0.3n

* Output bridges: VSS to VSS + vdd with 0.5 ns edges; an output that turns unknown shows as
* vdd/2, which no reading accepts.
aseq_out [pd_n_d ready_d chop_d] [%vd(pd_n_a VSS) %vd(ready_a VSS) %vd(chop_a VSS)]
+ seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.5n t_fall=0.5n

* Driver output resistance, 200 Ohm: with 50 fF to 1 pF of load, 10-90% edges of 0.4 to 0.7 ns.
Rpd_n  pd_n_a  PD_N  200
Rready ready_a READY 200
Rchop  chop_a  CHOP  200

.ends seq_harness
