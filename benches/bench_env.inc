* bench_env.inc: what every macro bench puts around acardet (the tester's side).
* Nodes: vdd (the macro's supply, from {vdd}), ibias (the pin), vref_pin, out.
* - IBIAS: the bench sinks 1 uA through a kit NMOS mirror fed from a bench reference on its own supply
*   (vbench), so the sink can never pull the pin below VSS; Vam is the 0 V ammeter at the pin.
* - VREF: 0.36 V through 100 Ohm, the middle of the range over which the loaded amplifier follows it
*   within 1% at ss_cold (0.035 to 0.694 V), so OUT has as much room up as down.
* - Load: 10 pF || 10 kOhm at OUT.
Vsup vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench nref 1u
XMr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs sink nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vam ibias sink 0
Vref vref_src 0 0.36
Rvref vref_src vref_pin 100
Rload out 0 10k
Cload out 0 10p
