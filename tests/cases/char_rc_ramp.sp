* ramp into an RC stage for the characteriser's measurements
* R = 10k and C = 10f (RC = 100 ps); the ramp takes 10 ps, so the output passes
* 20% only after the ramp ends and every figure has a closed form.
vin in 0 pwl(0 0 100p 0 110p 1.2 1000 1.2)
r1 in out 10k
c1 out 0 10f
.option reltol=1e-6 abstol=1e-15 chgtol=1e-20
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 1.5n 0 0.5p
wrdata rc.txt v(in) v(out) i(vin)
quit
.endc
.end
