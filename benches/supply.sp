Foulex supply current
.include $ROOT/build/spice/fx_ctrl.sp
.include $ROOT/spice/fx_slice.sp
.include $ROOT/spice/foulex.sp
.include $ROOT/benches/fixture.sp

.control
tran 1n 1u
meas tran idd_avg avg i(vdd) from=0.8u to=1u
let idd_ma = -1000 * idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
