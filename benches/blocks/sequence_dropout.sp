Braze power sequence: vddd drops out for 10 us after ready
.include ../../spice/braze.sp

.param tdd=1n tdrop=60u ten=1 tstop=115u tevent=60u

.include sequence.sp
.end
