* fake channel for the sample tests
.include laibex_ota.spice
.include laibex_bias.spice
.subckt laibex_channel vdd out
xota vdd out laibex_ota
.ends laibex_channel
