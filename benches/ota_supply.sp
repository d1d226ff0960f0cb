* laibex ota_supply: supply current of the OTA alone, from a transient
.include ../circuits/laibex_ota.spice

* SUPPLY, REFERENCE AND SETTLE
* The tail source is its own port, fed from vdd through a 0 V source.
Vdd vdd 0 {vdd}
Vtail vdd vdd_tail 0
Vvcm vcm 0 0.65
Vsettle settle_source 0 0
Rsettle settle_source settle 1k

* The reference current is drawn through 1 MOhm from a source 1 V below the
* diode's nominal level, so iref sees a real source impedance.
Vsink sink 0 {vdd - 1.588}
Rsink iref sink 1meg

* INPUTS AND SLOW DC FEEDBACK
* At DC the output closes on inn in unity gain, and above 160 Hz the divider
* leaves a feedback factor of 1/101, as in the channel, so the loop is stable.
Rinp vcm inp 10k
Rfeedback out inn 100meg
Rlag inn lag 1meg
Clag lag vcm 1n
Cload out 0 10p

xota inp inn out iref settle vdd vdd_tail 0 laibex_ota

.control
save v(out) v(inn) v(inp) v(vcm) v(iref) v(sink) i(vdd) i(vtail)
op
let iref_ua = (v(iref) - v(sink))*1e6/1e6
let out_offset_mv = (v(out) - v(vcm))*1e3
let op_idd_ua = -i(vdd)*1e6
let tail_ua = i(vtail)*1e6
echo "iref_ua = $&iref_ua"
echo "out_offset_mv = $&out_offset_mv"
echo "op_idd_ua = $&op_idd_ua"
echo "tail_ua = $&tail_ua"
set op_idd = "$&op_idd_ua"

* A failed operating point would leave the OTA in any state, so the current
* is taken from a transient and compared with the operating point's.
tran 1u 500u
meas tran idd_avg avg i(vdd) from=400u to=500u
let idd_ua = -idd_avg*1e6
let idd_drift_pct = 100*(idd_ua/$op_idd - 1)
echo "idd_ua = $&idd_ua"
echo "idd_drift_pct = $&idd_drift_pct"
.endc
.end
