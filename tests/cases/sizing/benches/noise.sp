* fake noise deck: vn_uvrms from a divider in the fake channel
.include ../circuits/laibex_channel.spice
.include fixture.spice
Vdd vdd 0 {vdd}
xdut vdd out laibex_channel
xload out laibex_load

.control
op
let vn_uvrms = 6*v(out)
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
