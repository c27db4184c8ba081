Braze supply rejection from vdda to vref, read from a supply step after power-up
.include ../spice/braze_analog.sp
.include drivers.sp

.param t0=1u tramp=1u tstep=50u tedge=50n window=30u

* The step spans as much of 3.0 to 3.6 V as the corner allows, to give vref the largest move against
* the solver's tolerance: up from 3.0 V at slow, down from 3.3 V at typical and from 3.6 V at fast.
.param dvdd={vdd < 3.15 ? 0.3 : -0.3}

* SUPPLIES
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd} {tstep} {vdd} {tstep+tedge} {vdd+dvdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k

* Normal mode with a trim code other than zero, so the trim current's own rejection counts.
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_code5_levels
xanalog vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog
cload vref 0 1p

* ngspice's AC analysis after a transient operating point takes the npn13G2 (VBIC) conductances from
* the last time step, so the rejection is read in the transient itself. The post step takes the
* spectrum of each waveform from its increments, and its --reltol must equal the one here.
.options method=gear reltol=1e-5 gmin=1e-11 klu
.tran 20n {tstep+window} 0 20n

.csparam tstep={tstep}

.control
save v(vdda) v(xanalog.vreg) v(vref)
run

* time counted from the step
set wr_singlescale
set wr_vecnames
let since_step = time - $&tstep
let vdda = v(vdda)
let vreg = v(xanalog.vreg)
let vref = v(vref)
wrdata psrr.txt since_step vdda vreg vref
.endc
.end
