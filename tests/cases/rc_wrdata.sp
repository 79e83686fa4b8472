* two-pole RC ladder; writes the wrdata reference files used by tests/test_measure.py
v1 in 0 dc 0 ac 1 pwl(0 0 1u 1)
r1 in a 1k
c1 a 0 159p
r2 a b 1k
c2 b 0 159p
.control
ac dec 1 1k 1meg
wrdata ac_rc.txt v(a) v(b)
set wr_singlescale
wrdata ac_rc_singlescale.txt v(a) v(b)
set wr_vecnames
wrdata ac_rc_vecnames.txt v(a) v(b)
unset wr_singlescale
unset wr_vecnames
tran 2n 8n
wrdata tran_rc.txt v(a) v(b)
.endc
.end
