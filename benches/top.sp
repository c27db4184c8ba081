Braze top: power-up from all nodes at zero, calibration by the logic, 20 us after ready
.include ../spice/braze.sp

.param t0=1u tramp=1u tstop=70u tmax=20n

.include power_up.sp

* Steps that grow long while the core starts stop the run on 'timestep too small' at Q1 or Q2, whatever the
* shunts: at reltol 1e-4 the 100 us ramp at tt stops so, and so does the slow top run with xtrtol=7 or tmax 100n.
* At 3e-5 one slow mismatch sample stopped at the close, at Q1 of the pre-regulator's Brokaw pair.
* At reltol=2e-5 some mismatch samples stop on 'timestep too small' at Q1 or Q2 within 3 ns of a
* clock edge of the calibration, with Gear or the trapezoidal rule, with or without 1 TOhm shunts on
* every node, and a change anywhere in the circuit moves which samples stop. At 1e-5 the trapezoidal
* rule still stopped 2 of 10 slow samples of a second draw, and with rshunt=1e12 added it finished
* the one of them tried. Where both methods finish, VREF agrees to 3 uV, and trap is the faster.
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
* 20 ns is ngspice's own choice of the largest step here. The runs of a second draw
* (make top-second-seed) take 2 ns, under which the samples that stopped at a control edge finish.
.tran 20n {tstop} 0 {tmax}

.csparam ready_level={vddd/2}

.control
save v(vref) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xbraze.xanalog.xref.x) v(xbraze.xanalog.xref.y) v(xbraze.hold)

* STOP 21 US AFTER READY
* ready can pulse before the reset takes hold, so its rise is watched from 2 us on.
stop when time gt 2u
run
delete all
stop when v(ready) gt $&ready_level
resume
let ready_end = time[length(time) - 1] + 21u
delete all
stop when time gt $&ready_end
resume

set wr_singlescale
set wr_vecnames
let vx = v(xbraze.xanalog.xref.x)
let vy = v(xbraze.xanalog.xref.y)
let vref = v(vref)
let hold = v(xbraze.hold)
let ready = v(ready)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
wrdata top.txt vx vy vref hold ready code0 code1 code2 code3 code4 code5
.endc
.end
