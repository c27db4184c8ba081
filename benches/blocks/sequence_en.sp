Braze power sequence: en falls for 10 us after ready and rises again
.include ../../spice/braze.sp

.param tdd=1n tdrop=1 ten=60u tstop=115u tevent=60u

.include sequence.sp
.end
