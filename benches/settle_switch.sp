* laibex settle_switch: open leakage and closed resistance of the summing-node switch
.include ../circuits/laibex_settle_switch.spice

Vdd vdd 0 {vdd}
Vhold hold 0 0.65

* OPEN, AT TWICE THE SUMMING NODE'S OFFSET
* settle low. The row reads a 2 mV above hold, twice the offset at which sum_n
* rests. There the p+ at a is at almost zero bias to its well, while a well on
* vdd would hold it 1 V in reverse and leak some 30 times more at 70 C.
Vopen drive_open 0 0.652
Vopen_sense drive_open a_open 0
xopen a_open hold 0 vdd 0 laibex_settle_switch

* OPEN, 50 mV ABOVE HOLD
* Printed only. Here the junction is forward biased and leaks more than a
* reverse-biased one on vdd would, so this point cannot tell the wells apart.
Vwide drive_wide 0 0.70
Vwide_sense drive_wide a_wide 0
xwide a_wide hold 0 vdd 0 laibex_settle_switch

* CLOSED
* settle high; 10 mV across the channel near hold
Vclosed drive_closed 0 0.66
Vclosed_sense drive_closed a_closed 0
xclosed a_closed hold vdd vdd 0 laibex_settle_switch

.control
op
let leak_fa = abs(i(vopen_sense))*1e15
let leak_50mv_fa = abs(i(vwide_sense))*1e15
let closed_kohm = 0.01/i(vclosed_sense)/1e3
echo "leak_fa = $&leak_fa"
echo "leak_50mv_fa = $&leak_50mv_fa"
echo "closed_kohm = $&closed_kohm"
.endc
.end
