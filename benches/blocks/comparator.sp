* braze_amp as a comparator on shorted inputs, alternating 0.15 mV trials

vreg vreg 0 dc 2.4

* CORE HELD BY AN IDEAL LOOP
* With hold asserted the amplifier no longer drives vg, so the core keeps its own bench loop.
xcore vreg 0 vg x y vref ibn iptat braze_core
vibn ibn nibn 0
xnibn nibn nibn 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1
* The bench loop is slowed to 800 Hz through 100 MOhm on Chold, so vg stays put during the trials.
vquiet quiet 0 1.4
eloop slow quiet x y 100
rloop slow vg 100meg
cvref vref 0 1p

* AMPLIFIER, TRIM AND SWITCHES
xcalsw vreg 0 out vg x y inps inn hold holdb short shortb braze_calsw
vtrial inp inps pwl(0 0.15m 1.49u 0.15m 1.5u -0.15m 2.99u -0.15m 3u 0.15m 4.49u 0.15m 4.5u -0.15m)
xamp vreg 0 inp inn out iptat lda ldb cal calb rst rstb braze_amp
xtrim vreg 0 vg lda ldb s sb h hb m0 m1 m2 m3 m4 braze_trim
cout out 0 20f

* CALIBRATION CONTROLS
vhold hold 0 2.4
vholdb holdb 0 0
vshort short 0 2.4
vshortb shortb 0 0
vcal cal 0 2.4
vcalb calb 0 0
vrst rst 0 pulse(0 2.4 0 10n 10n 490n 1.5u)
vrstb rstb 0 pulse(2.4 0 0 10n 10n 490n 1.5u)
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
.nodeset v(inps)={0.676+hot*(-0.1130)} v(inn)={0.676+hot*(-0.1130)} v(xamp.tail)={1.72+hot*(-0.2100)}
.nodeset v(xamp.da)={0.91+hot*(-0.1300)} v(lda)={0.71+hot*(-0.1100)} v(ldb)={0.71+hot*(-0.1100)} v(xamp.pb)={1.4+hot*(0.1100)} v(xamp.sa)={0.2+hot*(-0.0100)}
.nodeset v(xamp.sb)={0.2+hot*(-0.0100)} v(xamp.nz)={0.71+hot*(-0.1100)} v(xamp.nc)={0.71+hot*(-0.1100)}
.nodeset v(xtrim.nd)={0.7+hot*(-0.1000)}

.options method=gear reltol=1e-4
.control
save v(out) v(rst) v(ldb) v(lda)
tran 5n 6u
let level = 1.2
* trials release rst at 0.5, 2.0, 3.5 and 5.0 us, positive first
meas tran pos1 when v(out)=1.2 rise=1 td=0.5u
meas tran neg1 when v(out)=1.2 fall=1 td=2.0u
meas tran pos2 when v(out)=1.2 rise=1 td=3.5u
meas tran neg2 when v(out)=1.2 fall=1 td=5.0u
meas tran out_pos1 find v(out) at=1.5u
meas tran out_neg1 find v(out) at=3.0u
meas tran out_pos2 find v(out) at=4.5u
meas tran out_neg2 find v(out) at=6.0u
let decide_pos = (pos2 - 3.5u) * 1e9
let decide_neg = (neg2 - 5.0u) * 1e9
let first_pos = (pos1 - 0.5u) * 1e9
let first_neg = (neg1 - 2.0u) * 1e9
echo "decide_pos_ns = $&decide_pos"
echo "decide_neg_ns = $&decide_neg"
echo "first_pos_ns = $&first_pos"
echo "first_neg_ns = $&first_neg"
echo "out_end_pos_v = $&out_pos2"
echo "out_end_neg_v = $&out_neg2"
.endc
.end
