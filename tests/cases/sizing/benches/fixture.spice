* fake fixture
.subckt laibex_load out
Cload out 0 10p
.ends laibex_load
