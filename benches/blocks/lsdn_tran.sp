braze_lsdn transient, delay and idle current
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.options method=gear reltol=1e-4
* input high level of vhv, which brackets vreg
.param vhi={0.8*vdd}
.csparam low_mid={vddd/2}
.csparam high_mid={vhi/2}

* SUPPLIES
vddd vddd 0 {vddd}
vbuf vbuf 0 {vddd}

* STIMULUS
* en is high until 5 us, then in is taken to mid-rail and to the top with en low
vin in_src 0 pwl(0 0 1u 0 1.001u {vhi} 3u {vhi} 3.001u 0 6u 0 6.001u {vhi/2} 8u {vhi/2} 8.001u {vhi})
rin in_src in 1k
ven en_src 0 pwl(0 {vddd} 5u {vddd} 5.01u 0)
xen en en_src vbuf 0 sg13g2_buf_1

* DEVICE AND LOAD
xdut vddd 0 in en out braze_lsdn
xload load out vbuf 0 sg13g2_buf_1
cload load 0 5f

.control
tran 0.5n 10u
meas tran delay_rise trig v(in) val=$&high_mid rise=1 targ v(out) val=$&low_mid rise=1
meas tran delay_fall trig v(in) val=$&high_mid fall=1 targ v(out) val=$&low_mid fall=1
meas tran on_low avg i(vddd) from=0.5u to=0.9u
meas tran on_high avg i(vddd) from=2.5u to=2.9u
meas tran off_low avg i(vddd) from=5.5u to=5.9u
meas tran off_mid avg i(vddd) from=7.5u to=7.9u
meas tran off_high avg i(vddd) from=9.5u to=9.9u
meas tran out_off max v(out) from=5.5u to=10u
let delay_rise_ns = 1e9 * delay_rise
let delay_fall_ns = 1e9 * delay_fall
let iq_low_na = 1e9 * abs(on_low)
let iq_high_na = 1e9 * abs(on_high)
let iq_off_na = 1e9 * max(max(abs(off_low), abs(off_mid)), abs(off_high))
let iq_na = max(max(iq_low_na, iq_high_na), iq_off_na)
let out_off_v = out_off
print delay_rise_ns delay_fall_ns iq_low_na iq_high_na iq_off_na iq_na out_off_v
.endc
.end
