.subckt laibex_output_switch a hold settle vdd vss

* TRANSMISSION GATE
* The OTA drives a while the gate is open, so ordinary wells serve. The NMOS
* carries the hold at VCM, and the PMOS helps while a is still near vdd.
* 0.5 um of length still gives tens of kOhm, so 10 pF reaches VCM in a few us.
XM1 a settle hold vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 a settle_bar hold vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTER
XM3 settle_bar settle vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 settle_bar settle vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends laibex_output_switch
