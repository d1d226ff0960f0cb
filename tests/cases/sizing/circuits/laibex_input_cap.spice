.subckt laibex_input_cap a b
R1 a b 1k
.ends laibex_input_cap
