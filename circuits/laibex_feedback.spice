.include laibex_input_cap.spice
.include laibex_pseudores.spice

.subckt laibex_feedback inp inn sum_p sum_n out vcm vss

* POSITIVE SIDE
xc1p sum_p inp laibex_input_cap
* one unit, so C1/C2 is exactly 100
XC2P sum_p vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrp sum_p vcm vss laibex_pseudores

* NEGATIVE SIDE
xc1n sum_n inn laibex_input_cap
XC2N sum_n out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrn sum_n out vss laibex_pseudores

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

.ends laibex_feedback
