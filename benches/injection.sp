* laibex injection: charge that the summing-node settle switch leaves on its node at release
.include ../circuits/laibex_settle_switch.spice
.include ../circuits/laibex_cap_array.spice

* SUPPLY AND HOLD
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 0.65
Rreference vcm_source hold 10k
Vbody body 0 0.65

* SUMMING NODE
* C1 to an electrode network, C2 and the bridging estimate to hold, and the
* wire load, as in the feedback network. The OTA's gate would add about 1 pF to
* these 20.8 pF and barely changes how the channel charge splits, so it is left
* out. The node sits at hold while the switch is closed.
Relectrode body input 51k
Celectrode body input 47n
* The array's negative side sits on hold, and its C2p joins sum to hold.
xcaps input hold sum hold hold hold 0 laibex_cap_array
Cwire sum 0 5f
Cbridge sum hold 2f

* SWITCH
* A 0 V source between the switch and the node reads the charge delivered.
Vsense switch sum 0
* settle high at the operating point, falling at 10 us with a 100 ns edge
Vsettle settle_source 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.1u 0)
Rsettle settle_source settle 1k
xswitch switch hold settle vdd 0 laibex_settle_switch

* UNIT CAPACITOR REPLICA
Vunit unit_top 0 dc 0 ac 1
Xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
* The node moves by 3 to 17 uV, so the default reltol leaves the integral of
* the sense current wrong by up to a factor of 2. At 1e-7 it agrees with the
* node's step times its capacitance within 2% at every corner.
option reltol=1e-7
op
ac lin 1 1k 1k
let c_unit = abs(i(vunit))/(2*pi*1e3)
set c_unit = "$&c_unit"

* CHARGE AT RELEASE
* The charge is the sense current integrated from before the edge to 30 us
* after it, by which time only the open switch's leakage flows.
save vsense#branch sum
tran 1n 40u 0 5n
meas tran charge integ i(vsense) from=9u to=40u
meas tran sum_before find v(sum) at=9u
meas tran sum_after find v(sum) at=40u
let inject_fc = abs(charge)*1e15
let inject_signed_fc = charge*1e15
let step_uv = (sum_after - sum_before)*1e6
let c_node = 101*$c_unit + 7e-15
let step_charge_fc = (sum_after - sum_before)*c_node*1e15
echo "inject_fc = $&inject_fc"
echo "inject_signed_fc = $&inject_signed_fc"
echo "step_uv = $&step_uv"
echo "step_charge_fc = $&step_charge_fc"
.endc
.end
