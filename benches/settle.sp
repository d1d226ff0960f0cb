* laibex settle: leakage of the open summing-node settle switches
.include ../circuits/laibex_channel.spice
.include ../circuits/laibex_settle_switch.spice
.include fixture.spice

* CHANNEL AT REST
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 0.65
Vsettle settle_source 0 0
Vbody body 0 0.65
Vsignal_p sig_p body 0
Vsignal_n sig_n body 0

xfixture sig_p sig_n inp inn vcm_source vcm settle_source settle out 0 laibex_fixture
xdut inp inn out vcm settle vdd 0 laibex_channel

* LEAKAGE REPLICAS
* Each open switch sits between hold at VCM and its summing node, and a 0 V
* source reads the current that it draws, gmin included. The node is held at
* its offset in the channel above, but at least 1 mV away from VCM, about the
* OTA's input offset at which sum_n rests. sum_p rests within hundredths of a
* millivolt, where the current falls below the solver's resolution and would
* read as zero. The well is on hold, so this current is the zero-bias junction's
* conductance times the offset. On the negative side it is what the string
* must carry, so it lifts the output offset. With its well on vdd the same
* switch reads about 13 fA here at 70 C.
Vdd_leak vdd_leak 0 {vdd}
Vhold_leak hold_leak 0 0.65
Voffset_p drive_p hold_leak 0
Vsense_p drive_p leak_p 0
xleak_p leak_p hold_leak settle vdd_leak 0 laibex_settle_switch
Voffset_n drive_n hold_leak 0
Vsense_n drive_n leak_n 0
xleak_n leak_n hold_leak settle vdd_leak 0 laibex_settle_switch

.control
op
let idd_ua = -i(vdd)*1e6
let sum_offset_mv = (v(xdut.sum_p) - v(vcm))*1e3
let out_offset_mv = (v(out) - v(vcm))*1e3
echo "idd_ua = $&idd_ua"
echo "sum_offset_mv = $&sum_offset_mv"
echo "out_offset_mv = $&out_offset_mv"
let offset_p = v(xdut.sum_p) - v(vcm)
let offset_n = v(xdut.sum_n) - v(vcm)
let sum_n_offset_mv = offset_n*1e3
echo "sum_n_offset_mv = $&sum_n_offset_mv"

* LEAKAGE AT THE CHANNEL'S OFFSETS
if abs(offset_p) < 1e-3
  if offset_p < 0
    let offset_p = -1e-3
  else
    let offset_p = 1e-3
  end
end
if abs(offset_n) < 1e-3
  if offset_n < 0
    let offset_n = -1e-3
  else
    let offset_n = 1e-3
  end
end
let leak_p_offset_mv = offset_p*1e3
let leak_n_offset_mv = offset_n*1e3
echo "leak_p_offset_mv = $&leak_p_offset_mv"
echo "leak_n_offset_mv = $&leak_n_offset_mv"
alter voffset_p dc = $&offset_p
alter voffset_n dc = $&offset_n
op
let leak_p_fa = abs(i(vsense_p))*1e15
let leak_n_fa = abs(i(vsense_n))*1e15
echo "leak_p_fa = $&leak_p_fa"
echo "leak_n_fa = $&leak_n_fa"
.endc
.end
