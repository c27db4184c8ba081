braze_logic co-simulation with a behavioural comparator
.include "$ROOT/spice/braze_logic.sp"
.options method=gear reltol=1e-4
.param offset=2.4m lsb=0.3m
.csparam low_mid={vddd/2}

* SUPPLY
vddd vddd 0 {vddd}

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vddd} 0 10n 10n 240n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.01u {vddd})
ren en_src en 1k
vpor por_src 0 pwl(0 0 1u 0 1.01u {vddd})
rpor por_src por 1k
vok ok_src 0 pwl(0 0 3u 0 3.01u {vddd})
rok ok_src ok 1k
cclk clk 0 5f
cen en 0 5f
cpor por 0 5f
cok ok 0 5f

* COMPARATOR STAND-IN
* cmp is high when the offset plus the trim is positive, and only while cal is high,
* as the down shifter gates it.
btrim trim 0 v = (1 - 2 * u(v(s) - {vddd/2})) * {lsb} *
+ (u(v(m0) - {vddd/2}) + 2 * u(v(m1) - {vddd/2}) + 4 * u(v(m2) - {vddd/2})
+ + 8 * u(v(m3) - {vddd/2}) + 16 * u(v(m4) - {vddd/2}) + 0.5 * u(v(h) - {vddd/2}))
bcmp cmp_raw 0 v = {vddd} * u(v(cal) - {vddd/2}) * u({offset} + v(trim))
rcmp cmp_raw cmp 1k
ccmp cmp 0 5f

* DEVICE
xdut vddd 0 clk en por ok cmp hold short cal rst s h m0 m1 m2 m3 m4 ready
+ code0 code1 code2 code3 code4 code5 braze_logic
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_code3 code3 0 5f
cload_code4 code4 0 5f
cload_code5 code5 0 5f
cload_ready ready 0 5f

.control
save clk en ok cmp hold short cal rst s h m0 m1 m2 m3 m4 ready code0 code1 code2 code3 code4 code5
tran 5n 40u
meas tran ready_at when v(ready)=$&low_mid rise=1 td=1u
meas tran hold_idle max v(hold) from=0.1u to=0.95u
meas tran c0 find v(code0) at=39.9u
meas tran c1 find v(code1) at=39.9u
meas tran c2 find v(code2) at=39.9u
meas tran c3 find v(code3) at=39.9u
meas tran c4 find v(code4) at=39.9u
meas tran c5 find v(code5) at=39.9u
let magnitude = (c0 gt $&low_mid) + 2 * (c1 gt $&low_mid) + 4 * (c2 gt $&low_mid) + 8 * (c3 gt $&low_mid) + 16 * (c4 gt $&low_mid)
let code_final = magnitude * (1 - 2 * (c5 gt $&low_mid))
let ready_us = 1e6 * ready_at
let code_ok = code_final eq -8
print code_final ready_us code_ok
.endc
.end
