* laibex cap_array: effective input and feedback capacitances into the held summing nodes
.include ../circuits/laibex_cap_array.spice
.param drive_inp=0 drive_inn=0 drive_vcm=0 drive_out=0

* SUMMING NODES
* Both held at the channel's common-mode level; the 0 V sources read the
* current each port drives into them.
Vhold hold 0 0.65
Vsense_p sum_p hold 0
Vsense_n sum_n hold 0

* DRIVEN PORTS, one at a time
Vinp inp 0 dc 0.65 ac {drive_inp}
Vinn inn 0 dc 0.65 ac {drive_inn}
Vvcm vcm 0 dc 0.65 ac {drive_vcm}
Vout out 0 dc 0.65 ac {drive_out}
Vss vss 0 0

xdut inp inn sum_p sum_n out vcm vss laibex_cap_array

.control
save i(vsense_p) i(vsense_n)
* Each run reads C = Im(I)/(2 pi f) at 1 kHz into each summing node.
alterparam drive_inp=1
reset
ac lin 1 1k 1k
let c1p_ff = imag(i(vsense_p))/(2*pi*1e3)*1e15
let cross_inp_ff = imag(i(vsense_n))/(2*pi*1e3)*1e15
set c1p = "$&c1p_ff"

alterparam drive_inp=0
alterparam drive_inn=1
reset
ac lin 1 1k 1k
let c1n_ff = imag(i(vsense_n))/(2*pi*1e3)*1e15
let cross_inn_ff = imag(i(vsense_p))/(2*pi*1e3)*1e15
set c1n = "$&c1n_ff"

alterparam drive_inn=0
alterparam drive_vcm=1
reset
ac lin 1 1k 1k
let c2p_ff = imag(i(vsense_p))/(2*pi*1e3)*1e15
let cross_vcm_ff = imag(i(vsense_n))/(2*pi*1e3)*1e15
set c2p = "$&c2p_ff"

alterparam drive_vcm=0
alterparam drive_out=1
reset
ac lin 1 1k 1k
let c2n_ff = imag(i(vsense_n))/(2*pi*1e3)*1e15
let cross_out_ff = imag(i(vsense_p))/(2*pi*1e3)*1e15
set c2n = "$&c2n_ff"

* Coupling from each port into the other side's summing node is printed
* beside the effective capacitances.
let c1p_c2p_ratio = $c1p/$c2p
let c1n_c2n_ratio = $c1n/$c2n
let c2_mismatch_pct = 100*($c2n - $c2p)/$c2p
echo "c1p_ff = $c1p"
echo "c1n_ff = $c1n"
echo "c2p_ff = $c2p"
echo "c2n_ff = $c2n"
echo "cross_inp_ff = $&ac1.cross_inp_ff"
echo "cross_inn_ff = $&ac2.cross_inn_ff"
echo "cross_vcm_ff = $&ac3.cross_vcm_ff"
echo "cross_out_ff = $&ac4.cross_out_ff"
echo "c1p_c2p_ratio = $&c1p_c2p_ratio"
echo "c1n_c2n_ratio = $&c1n_c2n_ratio"
echo "c2_mismatch_pct = $&c2_mismatch_pct"
.endc
.end
