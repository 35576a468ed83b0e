fx_capbank capacitance between A and B at CODE 0 and CODE 15 of both ranges

* supplies, the driven plate and the control levels
vcm vcm 0 {vdd/3}
vb b 0 dc {vdd/3} ac 1
vhi hi 0 {vdd}
vlo lo 0 0

* each bank size at each setting, A held at VCM as a virtual ground
va1wide0 a1wide0 0 {vdd/3}
xb1wide0 a1wide0 b lo lo lo lo lo lo lo lo lo vcm 0 fx_capbank1
va1wide15 a1wide15 0 {vdd/3}
xb1wide15 a1wide15 b hi hi hi hi lo lo lo lo lo vcm 0 fx_capbank1
va1narrow0 a1narrow0 0 {vdd/3}
xb1narrow0 a1narrow0 b lo lo lo lo lo lo lo lo hi vcm 0 fx_capbank1
va1narrow15 a1narrow15 0 {vdd/3}
xb1narrow15 a1narrow15 b hi hi hi hi hi hi hi hi hi vcm 0 fx_capbank1

va2wide0 a2wide0 0 {vdd/3}
xb2wide0 a2wide0 b lo lo lo lo lo lo lo lo lo vcm 0 fx_capbank2
va2wide15 a2wide15 0 {vdd/3}
xb2wide15 a2wide15 b hi hi hi hi lo lo lo lo lo vcm 0 fx_capbank2
va2narrow0 a2narrow0 0 {vdd/3}
xb2narrow0 a2narrow0 b lo lo lo lo lo lo lo lo hi vcm 0 fx_capbank2
va2narrow15 a2narrow15 0 {vdd/3}
xb2narrow15 a2narrow15 b hi hi hi hi hi hi hi hi hi vcm 0 fx_capbank2

va3wide0 a3wide0 0 {vdd/3}
xb3wide0 a3wide0 b lo lo lo lo lo lo lo lo lo vcm 0 fx_capbank3
va3wide15 a3wide15 0 {vdd/3}
xb3wide15 a3wide15 b hi hi hi hi lo lo lo lo lo vcm 0 fx_capbank3
va3narrow0 a3narrow0 0 {vdd/3}
xb3narrow0 a3narrow0 b lo lo lo lo lo lo lo lo hi vcm 0 fx_capbank3
va3narrow15 a3narrow15 0 {vdd/3}
xb3narrow15 a3narrow15 b hi hi hi hi hi hi hi hi hi vcm 0 fx_capbank3

.control
set num_threads=1

* wide range at its centre frequency
ac lin 1 13meg 13meg
let err1_wide0 = 100*(imag(i(va1wide0))/(2*pi*frequency)/(0.76*2.738e-12)-1)
echo "err1_wide0 = $&err1_wide0"
let err1_wide15 = 100*(imag(i(va1wide15))/(2*pi*frequency)/(1.3*2.738e-12)-1)
echo "err1_wide15 = $&err1_wide15"
let err2_wide0 = 100*(imag(i(va2wide0))/(2*pi*frequency)/(0.76*1.835e-12)-1)
echo "err2_wide0 = $&err2_wide0"
let err2_wide15 = 100*(imag(i(va2wide15))/(2*pi*frequency)/(1.3*1.835e-12)-1)
echo "err2_wide15 = $&err2_wide15"
let err3_wide0 = 100*(imag(i(va3wide0))/(2*pi*frequency)/(0.76*2.949e-12)-1)
echo "err3_wide0 = $&err3_wide0"
let err3_wide15 = 100*(imag(i(va3wide15))/(2*pi*frequency)/(1.3*2.949e-12)-1)
echo "err3_wide15 = $&err3_wide15"

* narrow range at its centre frequency
ac lin 1 3.25meg 3.25meg
let err1_narrow0 = 100*(imag(i(va1narrow0))/(2*pi*frequency)/(3.04*2.738e-12+1.07e-12)-1)
echo "err1_narrow0 = $&err1_narrow0"
let err1_narrow15 = 100*(imag(i(va1narrow15))/(2*pi*frequency)/(5.2*2.738e-12+1.07e-12)-1)
echo "err1_narrow15 = $&err1_narrow15"
let err2_narrow0 = 100*(imag(i(va2narrow0))/(2*pi*frequency)/(3.04*1.835e-12+0.381e-12)-1)
echo "err2_narrow0 = $&err2_narrow0"
let err2_narrow15 = 100*(imag(i(va2narrow15))/(2*pi*frequency)/(5.2*1.835e-12+0.381e-12)-1)
echo "err2_narrow15 = $&err2_narrow15"
let err3_narrow0 = 100*(imag(i(va3narrow0))/(2*pi*frequency)/(3.04*2.949e-12+0.41e-12)-1)
echo "err3_narrow0 = $&err3_narrow0"
let err3_narrow15 = 100*(imag(i(va3narrow15))/(2*pi*frequency)/(5.2*2.949e-12+0.41e-12)-1)
echo "err3_narrow15 = $&err3_narrow15"

* error farthest from zero, with its sign
let cap_error_pct = ac1.err1_wide0
let cap_error_pct = (abs(ac1.err1_wide15) gt abs(cap_error_pct))*ac1.err1_wide15 + (abs(ac1.err1_wide15) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(ac1.err2_wide0) gt abs(cap_error_pct))*ac1.err2_wide0 + (abs(ac1.err2_wide0) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(ac1.err2_wide15) gt abs(cap_error_pct))*ac1.err2_wide15 + (abs(ac1.err2_wide15) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(ac1.err3_wide0) gt abs(cap_error_pct))*ac1.err3_wide0 + (abs(ac1.err3_wide0) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(ac1.err3_wide15) gt abs(cap_error_pct))*ac1.err3_wide15 + (abs(ac1.err3_wide15) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(err1_narrow0) gt abs(cap_error_pct))*err1_narrow0 + (abs(err1_narrow0) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(err1_narrow15) gt abs(cap_error_pct))*err1_narrow15 + (abs(err1_narrow15) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(err2_narrow0) gt abs(cap_error_pct))*err2_narrow0 + (abs(err2_narrow0) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(err2_narrow15) gt abs(cap_error_pct))*err2_narrow15 + (abs(err2_narrow15) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(err3_narrow0) gt abs(cap_error_pct))*err3_narrow0 + (abs(err3_narrow0) le abs(cap_error_pct))*cap_error_pct
let cap_error_pct = (abs(err3_narrow15) gt abs(cap_error_pct))*err3_narrow15 + (abs(err3_narrow15) le abs(cap_error_pct))*cap_error_pct
echo "cap_error_pct = $&cap_error_pct"
.endc

.end
