.subckt laibex_well_divider vcm out tap1 tap2 tap3 tap4 vss

* DIVIDER
* Each well of the negative string sits at vcm + f*(out - vcm), with f of
* 1/16, 1/8, 3/8 and 3/4 from the summing node out. f1 sets the summing
* node's resistance (r_j/f1), the gain of the OTA offset to out (1/f1) and the
* rectified shift of a sustained tone, so it is kept small. The larger fractions
* keep every interior element within a quarter to three eighths of the swing.
* Sixteen 500 kOhm units, 8 MOhm in all, load the OTA output by 3.4 dB, and
* 4 MOhm would cost 5.8 dB.
XR1 vcm tap1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR3 tap2 node3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR4 node3 node4 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR5 node4 node5 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR6 node5 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR7 tap3 node7 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR8 node7 node8 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR9 node8 node9 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR10 node9 node10 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR11 node10 node11 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR12 node11 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR13 tap4 node13 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR14 node13 node14 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR15 node14 node15 vss sky130_fd_pr__res_high_po w=0.35 l=500
XR16 node15 out vss sky130_fd_pr__res_high_po w=0.35 l=500

.ends laibex_well_divider
