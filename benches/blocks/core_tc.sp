* braze_core temperature sweep with an ideal loop amplifier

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
* A gain of 1e4 found no operating point at ss MOS with bcs passives.
eloop vg quiet x y 3e3

.nodeset v(vg)=1.4 v(x)=0.67 v(y)=0.67 v(vref)=0.6

.control
* Sweep down from 110 C because the npn13G2 operating point fails cold at slow.
dc temp 110 0 -1
let vr = v(vref)
meas dc vref27 find vr at=27
let tc = (vecmax(vr) - vecmin(vr)) / (mean(vr) * 110) * 1e6
let supply = -i(vreg)
meas dc supply27 find supply at=27
let supply_ua = supply27 * 1e6
meas dc ibn27 find i(vibn) at=27
let ibn_ua = ibn27 * 1e6
echo "vref27_v = $&vref27"
echo "tc_ppm = $&tc"
echo "supply_ua = $&supply_ua"
echo "ibn_ua = $&ibn_ua"
.endc
.end
