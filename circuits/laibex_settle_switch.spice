.subckt laibex_settle_switch a hold settle vdd vss

* SWITCH
* The n-well sits on hold (VCM), so the p+ at the summing node is at zero bias
* while the switch is open and leaks only what the node's offset drives through
* one junction. lvt, because the gate has only VCM of drive when closed.
* Closed, it is 40 to 120 kOhm, so C1 follows hold within microseconds.
* Minimum W and L keep the channel charge, the overlap and the p+ small, so the
* injection at release and the junction noise stay small.
XM1 a gate hold hold sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTER
* long devices keep the leakage of both states low
XM2 gate settle vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 gate settle vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends laibex_settle_switch
