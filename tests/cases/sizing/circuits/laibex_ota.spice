.subckt laibex_ota inp inn out iref vdd vdd_tail vss

* INPUT PAIR
XM1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=150 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 ; pair side
XM3 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=150 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48

* LOAD
XM2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 l=8 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MILLER COMPENSATION
XCC stage1 out sky130_fd_pr__cap_mim_m3_1 w=39 l=39

.ends laibex_ota
