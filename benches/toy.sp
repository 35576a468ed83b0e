toy bench
vdd vdd 0 {vdd}
xdut vdd 0 a b op on vcm ir cms cms fx_amp
va a 0 0.4
vb b 0 0.4
vc vcm 0 0.4
xn d g s 0 sg13_lv_nmos w=1u l=0.13u
vd d 0 0.6
vg g 0 0.6
vs s 0 0
.control
op
print @n.xn.nsg13_lv_nmos[ids]
let x = v(op)
echo "toy.out = $&x"
.endc
.end
