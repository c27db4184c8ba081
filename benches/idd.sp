Braze supply current: power-up, calibration, clock stopped after ready, average from vdda and vddd
.include ../spice/braze.sp

.param t0=1u tramp=1u

* SUPPLIES AND PINS
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k

* the clock stops low at 44.9 us, in a low half-period, so that no edge is cut
vfree free 0 pulse(0 {vddd} 0.2u 10n 10n 240n 500n)
bclock clock_source 0 v = v(free) * (1 - u(time - 44.9u))
rclock clock_source clk 1k

xbraze vdda vddd 0 en clk vref ready code0 code1 code2 code3 code4 code5 braze
cload vref 0 1p

* Steps that grow long while the core starts stop the run on 'timestep too small' at Q1 or Q2, whatever the
* shunts: at reltol 1e-4 the 100 us ramp at tt stops so, and so does the slow top run with xtrtol=7 or tmax 100n.
* At 3e-5 one slow mismatch sample stopped at the close, at Q1 of the pre-regulator's Brokaw pair.
* trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
.tran 20n 62u

.csparam ready_level={vddd/2}

.control
save v(ready) v(vref) i(vsupply) i(vlogic)
run
meas tran tready when v(ready)=$&ready_level rise=last
meas tran ianalog avg i(vsupply) from=52u to=62u
meas tran ilogic avg i(vlogic) from=52u to=62u
meas tran vref_end avg v(vref) from=52u to=62u
if tready < 44.9u
  if vref_end > 0.5
    if vref_end < 0.7
      let idd_ua = -(ianalog + ilogic) * 1e6
      let idda_ua = -ianalog * 1e6
      let iddd_ua = -ilogic * 1e6
      echo "idd_ua = $&idd_ua"
      echo "idda_ua = $&idda_ua"
      echo "iddd_ua = $&iddd_ua"
    end
  end
end
.endc
.end
