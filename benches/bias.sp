* laibex bias: reference current into the OTA's input diode after a supply ramp
.include ../circuits/laibex_bias.spice

* SUPPLY RAMP
* The operating point is taken at 0 V, so the transient starts the core from
* zero current and the start-up must run at every corner.
Vdd vdd 0 dc 0 pwl(0 0 10u {vdd})

* LOAD: A COPY OF THE OTA'S INPUT DIODE
* A 0 V source between vdd and the diode reads the reference current.
Vreference vdd diode 0
Xdiode iref iref diode diode sky130_fd_pr__pfet_01v8_lvt l=8 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbias iref vdd 0 laibex_bias

.control
save v(iref) i(vreference) i(vdd)
tran 0.1u 300u
meas tran reference avg i(vreference) from=250u to=300u
meas tran supply avg i(vdd) from=250u to=300u
meas tran early find i(vreference) at=100u
let iref_ua = reference*1e6
let idd_ua = -supply*1e6
let iref_100us_ua = early*1e6
let diode_v = v(iref)[length(v(iref)) - 1]
echo "iref_ua = $&iref_ua"
echo "iref_100us_ua = $&iref_100us_ua"
echo "idd_ua = $&idd_ua"
echo "diode_v = $&diode_v"
.endc
.end
