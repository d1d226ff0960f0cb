* fake channel for the sample tests
.include laibex_ota.spice
.include laibex_bias.spice
.include laibex_feedback.spice
.subckt laibex_channel vdd out
xota vdd out laibex_ota
xfb vdd laibex_feedback
.ends laibex_channel
