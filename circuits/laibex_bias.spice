.subckt laibex_bias iref vdd vss

* CORE
* M1 and M2 run in weak inversion, so the current is about n*Vt*ln(4)/R1
* and rises with temperature. Long devices keep the mirrors accurate.
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* four fingers of M1 each, ratio 4
XM2 pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 l=4 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* lvt for 1.6 V at ss_cold
XM3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 55 kOhm, 1 uA a branch at tt
XR1 degeneration vss vss sky130_fd_pr__res_high_po_0p35 l=55

* DECOUPLING
* About 3.3 pF holds nbias against supply and substrate steps and filters the
* core's noise. The core cannot lift it from leakage, so the start-up must.
XC1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* OUTPUT MIRROR
* copy of M1, sinks 1 uA
XM5 iref nbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* START-UP
* The pull-up gates sit on nbias, so the pull-up throttles itself once the
* core runs. Standard pfet_01v8 is used on purpose, because its higher
* threshold keeps the residual current low at ff_hot.
XS1 vdd nbias pullup1 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 pullup1 nbias pullup2 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 pullup2 nbias startup vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outruns the pull-up once the core runs
XS4 startup nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injector into the PMOS gates
XS5 pbias startup vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends laibex_bias
