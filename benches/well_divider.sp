* laibex well_divider: tap fractions and total resistance at the operating point
.include ../circuits/laibex_well_divider.spice

* SOURCES
* out sits 0.5 V above vcm, as a large output swing would put it.
Vvcm vcm 0 0.65
Vout out 0 1.15

xdivider vcm out tap1 tap2 tap3 tap4 0 laibex_well_divider

.control
save v(vcm) v(out) v(tap1) v(tap2) v(tap3) v(tap4) i(vout)
op
let span = v(out) - v(vcm)
* Error of each tap against its nominal fraction, in % of that fraction.
let tap1_error_pct = 100*((v(tap1) - v(vcm))/span/0.0625 - 1)
let tap2_error_pct = 100*((v(tap2) - v(vcm))/span/0.125 - 1)
let tap3_error_pct = 100*((v(tap3) - v(vcm))/span/0.375 - 1)
let tap4_error_pct = 100*((v(tap4) - v(vcm))/span/0.75 - 1)
let total_mohm = -span/i(vout)/1e6
let worst = abs(tap1_error_pct)
if abs(tap2_error_pct) > worst
  let worst = abs(tap2_error_pct)
end
if abs(tap3_error_pct) > worst
  let worst = abs(tap3_error_pct)
end
if abs(tap4_error_pct) > worst
  let worst = abs(tap4_error_pct)
end
echo "tap_error_pct = $&worst"
echo "total_mohm = $&total_mohm"
.endc
.end
