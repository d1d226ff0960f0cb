* fake feedback network: two switch cells on a network of their own
.include laibex_settle_switch.spice
.include laibex_output_switch.spice
.subckt laibex_feedback vdd
Vreference reference 0 0.3
xsettle reference hold 0 vdd 0 laibex_settle_switch
xoutput reference load 0 vdd 0 laibex_output_switch
Rhold hold 0 1k
Rload load 0 1k
.ends laibex_feedback
