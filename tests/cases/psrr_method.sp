Two-pole supply path with a known answer, read by a supply step and by an AC analysis
* vreg follows vdda at -40 dB with a pole at 1 MHz, and vref follows vreg at 0 dB with a pole at
* 100 kHz, so vref follows vdda at -40 dB with poles at 100 kHz and 1 MHz.
.param vdd=3.3 dvdd=-0.3 tstep=10u tedge=50n window=30u
vsupply source 0 dc {vdd} ac 1 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd+dvdd})
rsupply source vdda 2
eprereg n1 0 vdda 0 0.01
rprereg n1 vreg 1k
cprereg vreg 0 {1 / (6.283185307179586 * 1e6 * 1e3)}
ecore n2 0 vreg 0 1
rcore n2 vref 1k
ccore vref 0 {1 / (6.283185307179586 * 1e5 * 1e3)}

.options method=gear reltol=1e-5
.csparam tstep={tstep}
.control
tran 20n 40u 0 20n
set wr_singlescale
set wr_vecnames
let since_step = time - $&tstep
let vdda = v(vdda)
let vreg = v(vreg)
let vref = v(vref)
wrdata psrr.txt since_step vdda vreg vref
ac dec 20 10 10meg
let vref_ac = v(vref) / v(vdda)
let vreg_ac = v(vreg) / v(vdda)
wrdata ac.txt vref_ac vreg_ac
.endc
.end
