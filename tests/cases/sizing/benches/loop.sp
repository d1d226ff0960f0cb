* fake loop deck: pm_deg from a divider in the fake channel
.include ../circuits/laibex_channel.spice
.include fixture.spice
Vdd vdd 0 {vdd}
xdut vdd out laibex_channel
xload out laibex_load

.control
op
let pm_deg = 140*v(out)
echo "pm_deg = $&pm_deg"
.endc
.end
