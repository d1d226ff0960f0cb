* fake leaf cells for the sample tests
.subckt laibex_ota vdd out
Rtop vdd out 1k
Rbottom out 0 1k
.ends laibex_ota
