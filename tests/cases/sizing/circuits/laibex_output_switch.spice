.subckt laibex_output_switch a hold settle vdd vss
R1 a hold 2k
.ends laibex_output_switch
