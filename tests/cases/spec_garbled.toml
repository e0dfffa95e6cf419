[mixer]
vdd = 1.2
f_lo = 2e9
core_current_max = = 4e-3
