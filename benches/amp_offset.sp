* braze_amp input offset at one corner on an ideal vreg and an ideal iptat bias

vreg vreg 0 2.4
iiptat vreg iptat 1.5u

* SERVO
* inn follows inp plus the distance of out from 1.4 V, the mirror gate's
* working point, so v(inn) - v(inp) is the offset there.
vcommon inp 0 0.67
vmid mid 0 1.4
eservo inn inp out mid 1
xamp vreg 0 inp inn out iptat lda ldb cal calb rst rstb braze_amp

* CONTROLS
vcal cal 0 0
vcalb calb 0 2.4
vrst rst 0 0
vrstb rstb 0 2.4

.nodeset v(iptat)=1.0 v(out)=1.4 v(xamp.tail)=1.72 v(xamp.da)=0.91 v(lda)=0.71 v(ldb)=0.71
.nodeset v(xamp.pb)=1.40 v(xamp.sa)=0.2 v(xamp.sb)=0.2

.control
op
let offset_mv = (v(inn) - v(inp)) * 1e3
let supply_ua = -i(vreg) * 1e6
echo "offset_mv = $&offset_mv"
echo "out_v = $&v(out)"
echo "supply_ua = $&supply_ua"
.endc
.end
