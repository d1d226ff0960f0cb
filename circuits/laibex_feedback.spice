.include laibex_input_cap.spice
.include laibex_pseudores.spice
.include laibex_settle_switch.spice
.include laibex_output_switch.spice

.subckt laibex_feedback inp inn sum_p sum_n out vcm settle vdd vss

* POSITIVE SIDE
xc1p sum_p inp laibex_input_cap
* one unit, so C1/C2 is exactly 100
XC2P sum_p vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Both ends sit at VCM, so VCM drives every well.
xrp sum_p vcm vcm vcm vcm vcm vss laibex_pseudores

* NEGATIVE SIDE
xc1n sum_n inn laibex_input_cap
XC2N sum_n out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrn sum_n out tap1 tap2 tap3 tap4 vss laibex_pseudores

* WELL DIVIDER
* Each well of the negative string sits at vcm + f*(out - vcm), with f of
* 1/16, 1/8, 3/8 and 3/4 from the summing node out. f1 sets the summing
* node's resistance (r_j/f1), the gain of the OTA offset to out (1/f1) and the
* rectified shift of a sustained tone, so it is kept small. The larger fractions
* keep every interior element within a quarter to three eighths of the swing.
* Sixteen 500 kOhm units, 8 MOhm in all, load the OTA output by 3.4 dB, and
* 4 MOhm would cost 5.8 dB.
XRD1 vcm tap1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD3 tap2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD6 divider5 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD7 tap3 divider7 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD8 divider7 divider8 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD9 divider8 divider9 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD10 divider9 divider10 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD11 divider10 divider11 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD12 divider11 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD13 tap4 divider13 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD14 divider13 divider14 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD15 divider14 divider15 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRD16 divider15 out vss sky130_fd_pr__res_high_po w=0.35 l=500

* SETTLE SWITCHES
* While settle is high both summing nodes and the output sit at VCM, so C2 is
* emptied and C1 takes the electrode offset. A switch across C2 would close the
* OTA in unity feedback, where it oscillates, so there is none.
xsettle_p sum_p vcm settle vdd vss laibex_settle_switch
xsettle_n sum_n vcm settle vdd vss laibex_settle_switch
xsettle_out out vcm settle vdd vss laibex_output_switch

* ESTIMATED PARASITICS
* The MIM card has no bottom plate, so these are estimates until the block is
* drawn. Met3 plate of about 12,100 um^2 under C1 at 12.4 aF/um^2 plus its
* outer edge, and about 121 um^2 plus edge under each C2.
Cbottom_inp inp vss 190f
Cbottom_inn inn vss 190f
Cbottom_vcm vcm vss 5f
Cbottom_out out vss 5f
* estimated wire load on the summing nodes
Cwire_sum_p sum_p vss 5f
Cwire_sum_n sum_n vss 5f
* estimated bridging between the C2 plates and their wires
Cbridge_p sum_p vcm 2f
Cbridge_n sum_n out 2f
* estimated wire load on the divider taps
Cwire_tap1 tap1 vss 2f
Cwire_tap2 tap2 vss 2f
Cwire_tap3 tap3 vss 2f
Cwire_tap4 tap4 vss 2f

.ends laibex_feedback
