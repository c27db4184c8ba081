Braze power sequence: vddd rises 20 us after vdda
.include ../../spice/braze.sp

.param tdd=20u tdrop=1 ten=1 tstop=70u tevent=20u

.include sequence.sp
.end
