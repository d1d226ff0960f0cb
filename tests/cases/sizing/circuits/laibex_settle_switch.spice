.subckt laibex_settle_switch a hold settle vdd vss
R1 a hold 1k
.ends laibex_settle_switch
