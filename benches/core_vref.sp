* braze_core VREF at one corner with an ideal loop amplifier on an ideal vreg

vreg vreg 0 2.4
xcore vreg 0 vg x y vref ibn iptat braze_core

* LOAD LEGS
vibn ibn nibn 0
xnibn nibn nibn 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1
viptat iptat niptat 0
xniptat niptat niptat 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1

* IDEAL LOOP AMPLIFIER
* A positive x - y raises vg and so lowers the core current.
vquiet quiet 0 1.4
eloop vg quiet x y 1e4

.nodeset v(vg)=1.4 v(x)=0.67 v(y)=0.67 v(vref)=0.6

.control
op
let balance_mv = (v(x) - v(y)) * 1e3
let supply_ua = -i(vreg) * 1e6
echo "vref_v = $&v(vref)"
echo "balance_mv = $&balance_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
