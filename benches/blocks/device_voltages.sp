Braze device voltages: power-up and calibration with every node saved
.include ../../spice/braze.sp

.param t0=1u tramp=1u

.include ../power_up.sp

* trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
.tran 20n {t0+tramp+45u}

.control
save all
run
write nodes.raw
.endc
.end
