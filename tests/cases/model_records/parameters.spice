.param gain_db = 40
.param f_low = 0.01
.param f_high = 30000
.param white = 1e-15
.param flicker = 4e-13
.param junction = 4e-14
.param supply_coupling = -5e-05
.param idd = 1.5e-05
.param c_pp = 5e-13
.param c_pn = -5e-14
.param c_np = -2e-11
.param c_nn = 2.05e-11
.param f_settle = 120000
