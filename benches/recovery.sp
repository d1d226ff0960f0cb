* laibex recovery: output after a 300 mV step on one electrode
.include ../circuits/laibex_channel.spice
.include fixture.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 0.65
Vsettle settle_source 0 0
Vbody body 0 0.65

* ELECTRODE STEP
* The step comes after the operating point, so C1 must discharge through the
* strings.
Vsignal_p sig_p body dc 0 pwl(0 0 1m 0 1.01m 0.3)
Vsignal_n sig_n body dc 0

xfixture sig_p sig_n inp inn vcm_source vcm settle_source settle out 0 laibex_fixture
xdut inp inn out vcm settle vdd 0 laibex_channel

.control
op
let idd_ua = -i(vdd)*1e6
let sum_offset_mv = (v(xdut.sum_p) - v(vcm))*1e3
let out_offset_mv = (v(out) - v(vcm))*1e3
echo "idd_ua = $&idd_ua"
echo "sum_offset_mv = $&sum_offset_mv"
echo "out_offset_mv = $&out_offset_mv"

tran 1m 2e5 0 1
let error = abs(v(out) - v(vcm))
meas tran error_end find error at=2e5
* An output still away from VCM at the end prints the record length.
if error_end > 0.05
  let recovery_s = 2e5
else
  meas tran settled when error=0.05 fall=last
  let recovery_s = settled
end
echo "recovery_s = $&recovery_s"
.endc
.end
