Braze start-up: vdda ramp of tramp from all nodes at zero, en tied high, 2 MHz clock
.include ../spice/braze.sp

.param t0=1u tramp=1u

.include power_up.sp

* Steps that grow long while the core starts stop the run on 'timestep too small' at Q1 or Q2, whatever the
* shunts: at reltol 1e-4 the 100 us ramp at tt stops so, and so does the slow top run with xtrtol=7 or tmax 100n.
* At 3e-5 one slow mismatch sample stopped at the close, at Q1 of the pre-regulator's Brokaw pair.
* trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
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
