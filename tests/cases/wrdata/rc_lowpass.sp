RC low-pass for the wrdata reader tests
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 2 1k 100meg
let h = v(out)/v(in)
wrdata rc_lowpass_ac.txt h v(in)
tran 0.1u 5u
wrdata rc_lowpass_tran.txt v(in) v(out)
.endc
.end
