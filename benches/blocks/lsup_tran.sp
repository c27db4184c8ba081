braze_lsup transient, delay and idle current
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.options method=gear reltol=1e-4
* vhv, the en shifter's supply, which brackets vreg
.param vhi={0.8*vdd}
.csparam low_mid={vddd/2}
.csparam high_mid={vhi/2}

* SUPPLIES
vddd vddd 0 {vddd}
vbuf vbuf 0 {vddd}
vhi vhi 0 {vhi}

* STIMULUS THROUGH A KIT DRIVER
vstim stim 0 pwl(0 0 1u 0 1.01u {vddd} 3u {vddd} 3.01u 0)
xdrv in stim vbuf 0 sg13g2_buf_1

* DEVICE AND LOAD
xdut vddd vhi 0 in 0 0 out outb braze_lsup
cout out 0 20f
coutb outb 0 20f

.control
tran 0.5n 5u
meas tran rise_out trig v(in) val=$&low_mid rise=1 targ v(out) val=$&high_mid rise=1
meas tran rise_outb trig v(in) val=$&low_mid rise=1 targ v(outb) val=$&high_mid fall=1
meas tran fall_out trig v(in) val=$&low_mid fall=1 targ v(out) val=$&high_mid fall=1
meas tran fall_outb trig v(in) val=$&low_mid fall=1 targ v(outb) val=$&high_mid rise=1
meas tran i_low avg i(vhi) from=0.5u to=0.9u
meas tran j_low avg i(vddd) from=0.5u to=0.9u
meas tran i_high avg i(vhi) from=2.5u to=2.9u
meas tran j_high avg i(vddd) from=2.5u to=2.9u
meas tran i_end avg i(vhi) from=4.5u to=4.9u
meas tran j_end avg i(vddd) from=4.5u to=4.9u
let delay_rise_ns = 1e9 * max(rise_out, rise_outb)
let delay_fall_ns = 1e9 * max(fall_out, fall_outb)
let iq_low_na = 1e9 * (abs(i_end) + abs(j_end))
let iq_high_na = 1e9 * (abs(i_high) + abs(j_high))
let iq_na = max(iq_low_na, iq_high_na)
print delay_rise_ns delay_fall_ns iq_low_na iq_high_na iq_na
.endc
.end
