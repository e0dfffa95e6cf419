[mixer]
vdd = 1.2
nf_max_db = 12
f_lo = 2e9
core_current_max = 4e-3
gain_min_db = 10
iip3_min_dbm = 0
ibias = 50e-6
transistor_max = 19

[mixer.transconductor]
gm_id = 9                  # S/A, moderate inversion
l = 0.13e-6
l_replica = 0.13e-6
branch_current = 0.6e-3
coupling_loss_db = 0.5
r_gate_bias = 10e3

[mixer.quad]
gm_id = 7
l = 0.13e-6

[mixer.load]
gm_id_source = 4.5
l_source = 0.5e-6
r_load = 2700
r_width = 2e-6
vocm_ratio = 0.52

[mixer.cmfb]
tail_current = 50e-6
gm_id_input = 5
l = 2e-6
gm_id_mirror = 7
unity_gain = 10e6
r_divider = 40e3
r_width = 0.5e-6

[mixer.bench]
f_if = 1e6
gain_tone_dbm = -40
f_if2 = 1.1e6
twotone_tone_dbm = -25
lo_edge = 30e-12
tran_step = 10e-12
