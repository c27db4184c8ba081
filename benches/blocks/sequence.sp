* vdda ramps at 1 us over 1 us; vddd rises at tdd, drops out for 10 us at tdrop; en falls for 10 us at ten
* vref_first is read 1 us before tevent
vsupply vdda_source 0 pwl(0 0 1u 0 2u {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 {tdd} 0 {tdd+0.5u} {vddd} {tdrop} {vddd} {tdrop+0.2u} 0 {tdrop+10u} 0 {tdrop+10.2u} {vddd})
rlogic vddd_source vddd 2
ven en_source 0 pwl(0 {vddd} {ten} {vddd} {ten+10n} 0 {ten+10u} 0 {ten+10u+10n} {vddd})
ben en_gate 0 v = min(v(en_source), v(vddd))
ren en_gate en 1k
vclock clock_source 0 pulse(0 {vddd} 0.2u 10n 10n 240n 500n)
bclock clock_gate 0 v = min(v(clock_source), v(vddd))
rclock clock_gate clk 1k

xbraze vdda vddd 0 en clk vref ready code0 code1 code2 code3 code4 code5 braze
cload vref 0 1p

* trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
* steps of at most 2 ns across the control edges, as in the close bench
.tran 20n {tstop} 0 2n

.csparam ready_level={vddd/2}
.csparam event={tevent}
.csparam stop_at={tstop}

.control
save v(vref) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vddd) v(xbraze.xanalog.xref.hold_h) v(xbraze.xanalog.en_h) v(xbraze.xanalog.absent_h)
run
let before = $&event - 1u
let after = $&stop_at - 0.5u
let ready_first = 0
let ready_last = 0
meas tran ready_first when v(ready)=$&ready_level rise=1 from=2u
meas tran ready_last when v(ready)=$&ready_level rise=last from=2u
meas tran vref_first find v(vref) at=before
meas tran vref_end find v(vref) at=after
meas tran ready_end find v(ready) at=after
meas tran hold_h_end find v(xbraze.xanalog.xref.hold_h) at=after
meas tran en_h_end find v(xbraze.xanalog.en_h) at=after

* code5 is the sign of a sign-magnitude code
let code = 0
let weight = 1
foreach bit 0 1 2 3 4
  meas tran level find v(code$bit) at=after
  if level > $&ready_level
    let code = code + weight
  end
  let weight = weight * 2
end
meas tran sign find v(code5) at=after
if sign > $&ready_level
  let code = -code
end
let ready_first_us = ready_first * 1e6
let ready_last_us = ready_last * 1e6
let shift_pct = (vref_end - vref_first) / vref_first * 100
echo "ready_first_us = $&ready_first_us"
echo "ready_last_us = $&ready_last_us"
echo "vref_first_v = $&vref_first"
echo "vref_end_v = $&vref_end"
echo "ready_end_v = $&ready_end"
echo "hold_h_end_v = $&hold_h_end"
echo "en_h_end_v = $&en_h_end"
echo "code_end = $&code"
echo "vref_shift_pct = $&shift_pct"
.endc
