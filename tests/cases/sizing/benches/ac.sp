* fake ac deck: gain_db and out_offset_mv from a divider in the fake channel
.include ../circuits/laibex_channel.spice
.include fixture.spice
Vdd vdd 0 {vdd}
xdut vdd out laibex_channel
xload out laibex_load

.control
op
let gain_db = 80*v(out)
let out_offset_mv = 24*v(out)
echo "gain_db = $&gain_db"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
