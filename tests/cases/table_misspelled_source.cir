* gm/ID sweep whose dc statement names a source that is not in the circuit
{models}
.temp 27
vg g 0 0
vd d 0 0
vb 0 b 0
X1 d g 0 b sg13_lv_nmos w=20u l=0.13u ng=10
.control
set filetype=ascii
save v(g) v(d) @n.x1.nsg13_lv_nmos[ids]
dc vgate 0 1.2 0.1 vd 0 1.2 0.3
write sweep.raw
.endc
.end
