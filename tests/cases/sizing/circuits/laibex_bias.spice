.subckt laibex_bias a b
R1 a b 1k
.ends laibex_bias
