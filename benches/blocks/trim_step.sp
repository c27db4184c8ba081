* braze_trim step and range on braze_amp with shorted inputs

vreg vreg 0 2.4

* CORE WITH AN IDEAL LOOP FOR IPTAT AND Y
xcore vreg 0 vg x y vref ibn iptat braze_core
vibn ibn nibn 0
xnibn nibn nibn 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1
vquiet quiet 0 1.4
* ideal loop with a 100 Hz pole, which the follower's step transient needs
gloop quiet vg x y 1e-4
rloop vg quiet 1e8
cloop vg quiet 16p

* AMPLIFIER AND TRIM
* The servo moves inp until out sits at vreg/2, so v(inp) - v(inn) is minus the trim offset.
vcommon inn 0 0.67
eservo inp inn servo 0 1
eerror servo 0 mid out 0.1
vmid mid 0 1.2
xamp vreg 0 inp inn out iptat lda ldb cal calb rst rstb braze_amp
xtrim vreg 0 vg lda ldb s sb h hb m0 m1 m2 m3 m4 vfollow braze_trim

* FOLLOWER CHECK
* A 10 mV step on the follower's input, whose overshoot reads its margin; closed-loop AC peaking alone did not
* show that an earlier follower crossed over with a negative margin.
vfollow vfollow vref dc 0 ac 0 pwl(0 0 2u 0 2.01u 10m)

* CONTROLS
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

* Nodesets on both blocks keep the npn13G2 from running away during gmin stepping.
.nodeset v(vg)=1.39 v(x)=0.676 v(y)=0.676 v(vref)=0.599 v(xcore.q1)=0.62 v(xcore.vcp)=0.95 v(xcore.nb)=0.8
.nodeset v(iptat)=1.0 v(ibn)=1.0 v(out)=1.2 v(xamp.tail)=1.72 v(xamp.da)=0.91 v(lda)=0.71 v(ldb)=0.71
.nodeset v(xamp.pb)=1.40 v(xamp.sa)=0.2 v(xamp.sb)=0.2 v(xamp.nz)=0.71 v(xamp.nc)=0.71
.nodeset v(xtrim.nd)=0.53 v(xtrim.r)=0.6 v(xtrim.tail)=1.59 v(xtrim.na)=0.6 v(xtrim.n1)=1.37 v(xtrim.pd)=1.46 v(xtrim.sd)=0.6

.control
* codes: m = 0, 1, 15, 16, 31 with s = 0, then m = 31 and 1 with s = 1, then h alone
compose mags values 0 1 15 16 31 31 1 0
compose signs values 0 0 0 0 0 1 1 0
compose halves values 0 0 0 0 0 0 0 1
let trim27 = vector(8)
let trim0 = vector(8)
let trim110 = vector(8)

let k = 0
while k < 8
  let code = mags[k]
  let bit = 0
  while bit < 5
    let level = (code - 2 * floor(code / 2)) * 2.4
    alter vm$&bit dc = $&level
    let code = floor(code / 2)
    let bit = bit + 1
  end
  let level = signs[k] * 2.4
  let levelb = 2.4 - level
  alter vs dc = $&level
  alter vsb dc = $&levelb
  let level = halves[k] * 2.4
  let levelb = 2.4 - level
  alter vh dc = $&level
  alter vhb dc = $&levelb

  dc temp 110 0 -5
  let input = (v(inn) - v(inp)) * 1e3
  meas dc at27 find input at=27
  meas dc at0 find input at=0
  meas dc at110 find input at=110
  let trim27[k] = at27
  let trim0[k] = at0
  let trim110[k] = at110
  let k = k + 1
end

* FIGURES
let lsb = (trim27[4] - trim27[5]) / 62
let lsb0 = (trim0[4] - trim0[5]) / 62
let lsb110 = (trim110[4] - trim110[5]) / 62
let range_pos = trim27[4] - trim27[0]
let range_neg = trim27[5] - trim27[0]
let one_pos = (trim27[1] - trim27[0]) / lsb
let one_neg = (trim27[6] - trim27[0]) / lsb
let dnl_msb = (trim27[3] - trim27[2]) / lsb - 1
let half = (trim27[7] - trim27[0]) / lsb
let drift = (lsb110 - lsb0) / lsb * 100
let offset0 = trim27[0]
print trim27 trim0 trim110
echo "lsb_mv = $&lsb"
echo "range_mv = $&range_pos"
echo "range_neg_mv = $&range_neg"
echo "step_one_pos_lsb = $&one_pos"
echo "step_one_neg_lsb = $&one_neg"
echo "dnl_msb_lsb = $&dnl_msb"
echo "half_lsb = $&half"
echo "lsb_mv_0c = $&lsb0"
echo "lsb_mv_110c = $&lsb110"
echo "lsb_drift_pct = $&drift"
echo "offset_code0_mv = $&offset0"

* FOLLOWER
alter vm0 dc = 0
alter vm1 dc = 0
alter vm2 dc = 0
alter vm3 dc = 0
alter vm4 dc = 0
alter vh dc = 0
alter vhb dc = 2.4
op
let follower_error_mv = (v(xtrim.r) - v(vref)) * 1e3
echo "follower_error_mv = $&follower_error_mv"
alter vfollow acmag = 1
ac dec 20 1k 100meg
let response_db = db(v(xtrim.r))
let follower_peak_db = vecmax(response_db)
meas ac follower_bw_hz when response_db=-3 fall=1
echo "follower_peak_db = $&follower_peak_db"
alter vfollow acmag = 0
tran 2n 8u
meas tran r_before avg v(xtrim.r) from=1u to=2u
meas tran r_after avg v(xtrim.r) from=7u to=8u
meas tran r_peak max v(xtrim.r) from=2u to=8u
let follower_overshoot_pct = (r_peak - r_after) / (r_after - r_before) * 100
echo "follower_overshoot_pct = $&follower_overshoot_pct"
.endc
.end
