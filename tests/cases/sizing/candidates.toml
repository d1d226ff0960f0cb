[[candidate]]
name = "wide_pair"
[candidate.devices]
xm1 = {w = 40, nf = 4}
xcc = {w = 30, l = 30}

[[candidate]]
name = "long_pair"
[candidate.devices]
xm1 = {l = 4}
xm2 = {w = 8, nf = 2}
