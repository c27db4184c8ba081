Braze comparator: 0.15 mV trials after large trials of either sign, through braze_cmp and the down shifter

.param vregv={2.3 + 0.5 * (vdd - 3.0)}
vreg vreg 0 {vregv}
vlogic vddd 0 {vddd}

* CORE HELD BY A BENCH LOOP
* The core keeps its own slow loop (800 Hz through 100 MOhm on Chold), so vg stays put while the hold
* switch is open and the amplifier is only compared.
xcore vreg 0 vg x y vref ibn iptat braze_core
vibn ibn nibn 0
xnibn nibn nibn 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1
vquiet quiet 0 1.4
eloop slow quiet x y 100
rloop slow vg 100meg
cvref vref 0 1p

* AMPLIFIER, TRIM, SWITCHES AND COMPARATOR
xcalsw vreg 0 out vg x y inps inn hold_h hold_hb short_h short_hb braze_calsw
vbalance inpb inps dc 0
vtrial inpt inpb pwl(0 0 {tcase} 0 {tcase+10n} 9.3m {tcase+2u} 9.3m {tcase+2.01u} 0.15m
+ {tcase+4u} 0.15m {tcase+4.01u} 9.3m {tcase+6u} 9.3m {tcase+6.01u} -0.15m
+ {tcase+8u} -0.15m {tcase+8.01u} -9.3m {tcase+10u} -9.3m {tcase+10.01u} 0.15m
+ {tcase+12u} 0.15m {tcase+12.01u} -9.3m {tcase+14u} -9.3m {tcase+14.01u} -0.15m
+ {tcase+16u} -0.15m {tcase+16.01u} 4.8m {tcase+18u} 4.8m {tcase+18.01u} 0.15m
+ {tcase+20u} 0.15m {tcase+20.01u} 4.8m {tcase+22u} 4.8m {tcase+22.01u} -0.15m
+ {tcase+24u} -0.15m {tcase+24.01u} -4.8m {tcase+26u} -4.8m {tcase+26.01u} 0.15m
+ {tcase+28u} 0.15m {tcase+28.01u} -4.8m {tcase+30u} -4.8m {tcase+30.01u} -0.15m
+ {tcase+32u} -0.15m {tcase+32.01u} 0)
vprobe inp inpt dc 0
xamp vreg 0 inp inn out iptat lda ldb cal_h cal_hb rst_h rst_hb braze_amp
xtrim vreg 0 vg lda ldb s_h s_hb h_h h_hb m0_h m1_h m2_h m3_h m4_h vref braze_trim
xcmp vreg 0 iptat ldb cmp_h cal_h cal_hb rst_h rst_hb braze_cmp
xld_cmp vddd 0 cmp_h cal cmp braze_lsdn
ccmp cmp 0 10f

* LOGIC LEVELS
* Normal mode at first, cal parts the second stage at 0.5 us, hold and short follow at 1 us with
* the first reset. Each slot is a 0.5 us reset and 1.5 us to decide, as a four-clock slot at 2 MHz.
* Slot 0 is a zero trial, slots 1 to 16 the eight cases and slots 17 to 24 a bisection.
.param tslot0=1u tcase={tslot0+2u}
vcal_d cal_d 0 pwl(0 0 0.5u 0 0.51u {vddd})
vhold_d hold_d 0 pwl(0 0 {tslot0} 0 {tslot0+10n} {vddd})
vrst_d rst_d 0 pulse(0 {vddd} {tslot0} 10n 10n 490n 2u)
xcal cal cal_d vddd 0 sg13g2_buf_1
xhold hold hold_d vddd 0 sg13g2_buf_1
xshort short hold_d vddd 0 sg13g2_buf_1
xrst rst rst_d vddd 0 sg13g2_buf_1
xzero zero 0 vddd 0 sg13g2_buf_1

* UP SHIFTERS
xls_hold vddd vreg 0 hold 0 0 hold_h hold_hb braze_lsup
xls_short vddd vreg 0 short 0 0 short_h short_hb braze_lsup
xls_cal vddd vreg 0 cal 0 0 cal_h cal_hb braze_lsup
xls_rst vddd vreg 0 rst 0 0 rst_h rst_hb braze_lsup
xls_s vddd vreg 0 zero 0 0 s_h s_hb braze_lsup
xls_h vddd vreg 0 zero 0 0 h_h h_hb braze_lsup
xls_m0 vddd vreg 0 zero 0 0 m0_h m0_hb braze_lsup
xls_m1 vddd vreg 0 zero 0 0 m1_h m1_hb braze_lsup
xls_m2 vddd vreg 0 zero 0 0 m2_h m2_hb braze_lsup
xls_m3 vddd vreg 0 zero 0 0 m3_h m3_hb braze_lsup
xls_m4 vddd vreg 0 zero 0 0 m4_h m4_hb braze_lsup

* WIRE LOADS
cw_out out 0 8f
cw_ldb ldb 0 3f
cw_lda lda 0 3f
cw_cmp_h cmp_h 0 5f

* Nodesets keep the npn13G2 from running away during gmin stepping.
.param hot = {max(0, min(1, (vdd - 3.3) / 0.3))}
.nodeset v(vg)={1.39+hot*(0.0625)} v(x)={0.676+hot*(-0.1130)} v(y)={0.676+hot*(-0.1130)} v(vref)={0.599+hot*(-0.0020)} v(xcore.q1)={0.62+hot*(-0.1280)}
.nodeset v(xcore.vcp)={0.75+hot*(0.1390)} v(xcore.nb)={0.8+hot*(-0.0810)} v(iptat)=1.0 v(ibn)=1.0 v(out)={1.39+hot*(0.0625)}
.nodeset v(inps)={0.676+hot*(-0.1130)} v(inn)={0.676+hot*(-0.1130)} v(xamp.tail)={1.72+hot*(-0.2100)}
.nodeset v(xamp.da)={0.91+hot*(-0.1300)} v(lda)={0.71+hot*(-0.1100)} v(ldb)={0.71+hot*(-0.1100)} v(xamp.pb)={1.4+hot*(0.1100)} v(xamp.sa)={0.2+hot*(-0.0100)}
.nodeset v(xamp.sb)={0.2+hot*(-0.0100)} v(xamp.g2)={0.71+hot*(-0.1100)} v(xamp.nc)={0.71+hot*(-0.1100)}
.nodeset v(xtrim.nd)={0.7+hot*(-0.1000)}
* braze_cmp is off in normal mode, with its nodes pulled to vss.
.nodeset v(xcmp.vc)=0 v(xcmp.pbias)=0 v(xcmp.b)=0 v(xcmp.c)=0 v(cmp_h)=0 v(xcmp.r1)=0 v(xcmp.r2)=0 v(xcmp.rz)=0 v(xcmp.rzd)=0

* gmin as in the power-up benches; without it the operating point at slow failed once a dummy grew by 0.1 um.
* With braze_cmp's pull-downs the op at ss with bcs passives needs more than the default 100 Newton steps.
.options method=gear reltol=1e-4 gmin=1e-11 itl1=500
.csparam level={vddd/2}
.csparam tfirst={tslot0}

.control
save v(cmp) v(inp) v(inn) v(x) v(y) v(rst) v(out) v(ldb)

* BALANCE IN NORMAL MODE
* The closed-loop input balance is the reference of each trial and of the decision's own offset.
op
let balance_mv = (v(inp) - v(inn)) * 1000
echo "balance_mv = $&balance_mv"
let balance = v(inp) - v(inn)
alter vbalance dc = $&balance

* DECISION OFFSET
* A bisection over slots 17 to 24 in the same run, each read 400 ns after rst falls: the run
* stops there, the next probe is set and the run resumes.
set low = -1e-3
set high_end = 1e-3
set middle = 0
let sample_at = $&tfirst + 17 * 2u + 0.9u
stop when time gt $&sample_at
tran 2n 51u
foreach slot 18 19 20 21 22 23 24 25
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision gt $&level
    set high_end = $middle
  else
    set low = $middle
  end
  let middle = ($low + $high_end) / 2
  set middle = "$&middle"
  alter vprobe dc = $middle
  delete all
  if $slot lt 25
    let sample_at = $&tfirst + $slot * 2u + 0.9u
    stop when time gt $&sample_at
  end
  resume
end
let offset_signed_mv = ($low + $high_end) / 2 * 1000
let offset_mv = abs(offset_signed_mv)
echo "decision_offset_signed_mv = $&offset_signed_mv"
echo "decision_offset_mv = $&offset_mv"

* EIGHT CASES
* Slot 0 is a zero trial after normal mode, then eight pairs of a large trial and a 0.15 mV one.
linearize v(cmp) v(rst)
let step = time[1] - time[0]
set cases = ( pos93_pos pos93_neg neg93_pos neg93_neg pos48_pos pos48_neg neg48_pos neg48_neg )
let signs = vector(8)
let signs[0] = 1
let signs[1] = -1
let signs[2] = 1
let signs[3] = -1
let signs[4] = 1
let signs[5] = -1
let signs[6] = 1
let signs[7] = -1
let worst_ns = 0
let wrong = 0
let case = 0
foreach name $cases
  * the small trial of case k sits in slot 2k + 2; rst falls 0.5 us into it, plus the driver delays
  let fall = $&tfirst + (2 * case + 2) * 2u + 0.5u
  let first = floor(fall / step) + 1
  let last = floor((fall + 1.45u) / step)
  let window = v(cmp)[$&first,$&last]
  let clock = time[$&first,$&last]
  let rst_window = v(rst)[$&first,$&last]
  * time from the logic's rst edge, taken where it crosses the logic threshold
  let released = vecmax((rst_window gt $&level) * clock)
  let high = window gt $&level
  let final = high[length(high) - 1]
  let settled = vecmax((high ne final) * (clock - released))
  let decide_ns = settled * 1e9
  if decide_ns lt 0
    let decide_ns = 0
  end
  let decide_ns = abs(decide_ns)
  let right = (final eq (signs[case] gt 0))
  echo {$name}_ns = $&decide_ns
  echo {$name}_right = $&right
  if decide_ns gt worst_ns
    let worst_ns = decide_ns
  end
  if right eq 0
    let wrong = wrong + 1
  end
  let case = case + 1
end
echo "decide_worst_ns = $&worst_ns"
echo "wrong_decisions = $&wrong"
.endc
.end
