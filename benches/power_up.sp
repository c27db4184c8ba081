* vdda ramps from t0 over tramp, vddd first, en tied high, 2 MHz clock, each through its source impedance
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k
vclock clock_source 0 pulse(0 {vddd} 0.2u 10n 10n 240n 500n)
rclock clock_source clk 1k

xbraze vdda vddd 0 en clk vref ready code0 code1 code2 code3 code4 code5 braze
cload vref 0 1p
