* braze_core and braze_amp loop gain by Middlebrook injection, normal mode

vreg vreg 0 dc 2.4 ac 0

* BLOCKS
xcore vreg 0 vg x y vref ibn iptat braze_core
xamp vreg 0 inp inn out iptat lda ldb cal calb rst rstb braze_amp
xtrim vreg 0 vg lda ldb s sb h hb m0 m1 m2 m3 m4 vref braze_trim
xcalsw vreg 0 back vg x y inp inn hold holdb short shortb braze_calsw
vibn ibn nibn 0
xnibn nibn nibn 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1
cvref vref 0 1p

* INJECTION BETWEEN AMPLIFIER OUT AND THE HOLD SWITCH
vprobe out drive 0
vinject back drive dc 0 ac 1
iinject 0 drive dc 0 ac 0

* NORMAL MODE CONTROLS
vhold hold 0 0
vholdb holdb 0 2.4
vshort short 0 0
vshortb shortb 0 2.4
vcal cal 0 0
vcalb calb 0 2.4
vrst rst 0 0
vrstb rstb 0 2.4
vs s 0 0
vsb sb 0 2.4
vh h 0 0
vhb hb 0 2.4
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vm4 m4 0 0

* Nodesets on every block keep the npn13G2 from running away during gmin stepping.
* They move from the typical to the fast solution with the supply, since the fast corner runs at 3.6 V.
.param hot = {max(0, min(1, (vdd - 3.3) / 0.3))}
.nodeset v(vg)={1.39+hot*(0.0625)} v(x)={0.676+hot*(-0.1130)} v(y)={0.676+hot*(-0.1130)} v(vref)={0.599+hot*(-0.0020)} v(xcore.q1)={0.62+hot*(-0.1280)}
.nodeset v(xcore.vcp)={0.75+hot*(0.1390)} v(xcore.nb)={0.8+hot*(-0.0810)} v(iptat)=1.0 v(ibn)=1.0 v(out)={1.39+hot*(0.0625)}
.nodeset v(back)={1.39+hot*(0.0625)} v(drive)={1.39+hot*(0.0625)} v(inp)={0.676+hot*(-0.1130)} v(inn)={0.676+hot*(-0.1130)} v(xamp.tail)={1.72+hot*(-0.2100)}
.nodeset v(xamp.da)={0.91+hot*(-0.1300)} v(lda)={0.71+hot*(-0.1100)} v(ldb)={0.71+hot*(-0.1100)} v(xamp.pb)={1.4+hot*(0.1100)} v(xamp.sa)={0.2+hot*(-0.0100)}
.nodeset v(xamp.sb)={0.2+hot*(-0.0100)} v(xamp.nz)={0.71+hot*(-0.1100)} v(xamp.nc)={0.71+hot*(-0.1100)}
.nodeset v(xtrim.nd)={0.7+hot*(-0.1000)}

.control
op
let vref_op = v(vref)
let supply = -i(vreg) * 1e6

* SUPPLY REJECTION
alter vinject acmag = 0
alter vreg acmag = 1
ac dec 20 1 10k
let rejection = -db(v(vref))
let psrr = vecmin(rejection)

* VOLTAGE INJECTION
alter vreg acmag = 0
alter vinject acmag = 1
ac dec 20 1 100meg
let tv = -v(drive) / v(back)

* CURRENT INJECTION
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 100meg
let ti = i(vprobe) / i(vinject)
let loop = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0 fall=1
meas ac phase_ugf find loop_phase when loop_db = 0 fall=1
meas ac dc_gain_db find loop_db at=1
let pm = 180 + phase_ugf
let vref_op = op1.vref_op
let psrr = ac1.psrr
let supply = op1.supply

if vref_op > 0.55 and vref_op < 0.65
  echo "vref_v = $&vref_op"
  echo "ugf_hz = $&ugf"
  echo "pm_deg = $&pm"
  echo "loop_dc_db = $&dc_gain_db"
  echo "psrr_core_db = $&psrr"
  echo "supply_ua = $&supply"
else
  echo "vref_v = $&vref_op"
  echo "loop_amp: operating point outside 0.55 to 0.65 V, no figures"
end
.endc
.end
