RC divider for wrdata format cases
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
r2 out 0 2k
c1 out 0 1n

.control
ac lin 11 100k 1.1meg
wrdata ac_one.txt v(out)
wrdata ac_two.txt v(out) i(v1)
let magnitude = abs(v(out))
wrdata ac_mixed.txt v(out) magnitude
set wr_singlescale
wrdata ac_single.txt v(out) i(v1)
set wr_vecnames
wrdata ac_names.txt v(out) i(v1)
unset wr_singlescale
unset wr_vecnames
tran 10n 2u
wrdata tran.txt v(in) v(out)
.endc

.end
