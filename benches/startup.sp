Braze start-up: vdda ramp of tramp from all nodes at zero, en tied high, 2 MHz clock
.include ../spice/braze.sp

.param t0=1u tramp=1u

.include power_up.sp

* reltol 1e-5 and gmin 1e-11: looser settings let the npn13G2 models stop power-up runs on 'timestep too small'
.options method=gear reltol=1e-5 gmin=1e-11
.tran 20n {t0+tramp*3.0/vdd+55u}

.control
save v(vref) v(ready)
run
set wr_singlescale
set wr_vecnames
let vref = v(vref)
let ready = v(ready)
wrdata startup.txt vref ready
.endc
.end
