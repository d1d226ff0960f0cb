* laibex output_switch: closed resistance of the output settle switch
.include ../circuits/laibex_output_switch.spice

Vdd vdd 0 {vdd}
Vhold hold 0 0.65

* CLOSED
* settle high; 10 mV across the gate near hold
Vclosed drive_closed 0 0.66
Vclosed_sense drive_closed a_closed 0
xclosed a_closed hold vdd vdd 0 laibex_output_switch

.control
op
let closed_kohm = 0.01/i(vclosed_sense)/1e3
echo "closed_kohm = $&closed_kohm"
.endc
.end
