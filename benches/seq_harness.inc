* seq_harness: the sequencer acardet_seq (rtl/acardet_seq.sv) inside an ngspice deck.
*
* The RTL runs under Icarus as an XSPICE d_cosim (ngspice 45, simulation "ivlng") on the file
* that `make rtl` builds: build/rtl/acardet_seq.vvp (defaults SETTLE 600, PHASE 180 cycles).
*
*   .include benches/seq_harness.inc
*   Xseq VDD VSS CLK RSTN EN PD_N READY CHOP seq_harness
*
* Needs .param vdd in the deck (sign-off supplies it at each corner): the bridges' levels are
* fixed numbers, so they are taken from vdd rather than from the VDD node. VDD is a port for
* the interface only; the harness draws no current from any supply.
*
* Inputs CLK_IN RSTN_IN EN_IN are analog nodes that the bench drives through its own source
* impedance with real edges; the input bridges read them against VSS at vdd/2 and load them
* with nothing. Outputs PD_N READY CHOP leave through 0.5 ns output edges and 200 Ohm (the
* output resistance of a small standard-cell buffer), so the load (the macro's gate drivers
* and the net) sets a real edge, 0.4 to 0.7 ns from 50 fF to 1 pF; never an ideal source on a gate.
* The vector order matches the module's ports: [clk rst_n en] -> [pd_n ready chop].
* Every XSPICE delay is set here (their default is 1 ns).
*
* Start from a clear (rst_n or en low at the start, the tester's power-down): the RTL's
* flip-flops are unknown until then, and ready never rises without one. The outputs reach a
* driven level about 0.4 ns (input bridge, flip-flop, half the output edge) after the clock
* edge that moves them; ready rises at the (SETTLE + 2)-th clock edge after en rises, and
* chop first rises PHASE edges later.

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
