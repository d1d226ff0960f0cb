.subckt laibex_pseudores a b
R1 a b 1k
.ends laibex_pseudores
