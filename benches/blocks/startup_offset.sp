startup_offset: power-up from zero with the trim held at full scale of either sign
.include ../../spice/braze_analog.sp
.param tramp=1u
.options method=gear reltol=1e-5 gmin=1e-11

* SUPPLIES AND PINS
vsupply vdda_source 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd 0 {vddd}
ren vddd en 1k

* TRIM AT FULL SCALE
* Code 31 on either side puts about 9.3 mV on the amplifier input, three times the offset that
* could steer the core into the state with both npn off.
vsign sign 0 0
xds s sign vddd 0 sg13g2_buf_1
xdm0 m0 vddd vddd 0 sg13g2_buf_1
xdm1 m1 vddd vddd 0 sg13g2_buf_1
xdm2 m2 vddd vddd 0 sg13g2_buf_1
xdm3 m3 vddd vddd 0 sg13g2_buf_1
xdm4 m4 vddd vddd 0 sg13g2_buf_1
xdhold hold 0 vddd 0 sg13g2_buf_1
xdshort short 0 vddd 0 sg13g2_buf_1
xdcal cal 0 vddd 0 sg13g2_buf_1
xdrst rst 0 vddd 0 sg13g2_buf_1
xdh h 0 vddd 0 sg13g2_buf_1

xanalog vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog
cload vref 0 1p
.csparam vddd_level={vddd}

.control
save v(vref) v(ok) v(xanalog.vreg)
foreach level 0 1
  if $level eq 1
    alter vsign dc = $&vddd_level
  end
  tran 20n 40u uic
  meas tran vref_end avg v(vref) from=35u to=40u
  meas tran vreg_end avg v(xanalog.vreg) from=35u to=40u
  meas tran ok_at when v(ok)=0.5 rise=last
  echo "sign $level: vref_v = $&vref_end, vreg_v = $&vreg_end, ok_us = $&ok_at"
end
.endc
.end
