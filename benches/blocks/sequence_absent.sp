Braze power sequence: vddd held at 0 V through the whole vdda ramp
.include ../../spice/braze.sp

* vddd rises only after the stop, so the last 1 us before it is the uncalibrated state
.param tdd=100u tdrop=1 ten=1 tstop=50u tevent=50u

.include sequence.sp
.end
