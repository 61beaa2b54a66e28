* tafslope model core: capacitors, unit, pedestal and comparator

.include ../analog/tafslope_core.spice
.include ../analog/tafslope_refmirror.spice
.include ../analog/tafslope_comparator.spice
.include ../analog/tafslope_bias.spice
.options method=gear reltol=1e-5 klu
.csparam vdd={vdd}

* test currents, ramps and trip levels
.param itest=0.5u
.param iramp=0.5u
.param islow=60n
.csparam itest={itest}
.param l1=0 l2=0.1 l3=0.3 l4=0.75
.param below=0.06

* supplies and reference
vvdda vdda 0 {vdd}
vaux vaux 0 {vdd}
iiref vdda iref_src 0.5u
diref iref_src vdda dclamp
.model dclamp d is=1e-15
riref iref_src iref 1
ciref iref 0 1p
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias, reference and comparator as in the converter
xbias vdda 0 ib_conv ib_comp ib_ref pd pdb tafslope_bias
xconv_load ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefmirror vdda 0 iref vbp vbpc vcas_u ib_ref pd pdb tafslope_refmirror
xcomparator vdda 0 d1 d2 tail vbf cmp ib_comp pd pdb tafslope_comparator
rvcas_c vdda vcas_c 1meg
xvcas_c vcas_c vcas_c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test
xcore vdda 0 c1 c2 vbp vbpc gu1 gu2 gud icopy gc1 gcd rst1 rst2 vbf f1 f2 d1 d2 tail tafslope_core

* load cmp like the drivers' input
xlp cmpb cmp vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 0 cmp gate_p vaux sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgp2 0 cmp gate_p vaux sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgn1 0 cmp gate_n 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 0 cmp gate_n 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_cmp cmp 0 10f

* the copy node carries only the pedestal segment
icopy vaux icopy 0

* windows, in us
* A: test current into C1, then into C2 one microsecond later
* B: unit into C2 and pedestal into C1
* C: four trip levels, 1.2 us each, C2 ramped past a held C1
* D: C1 held at 0.3 V and C2 swept slowly up and down through it
* A and B leave room for the 3.6 pF that the slow corner gives each capacitor.

* steering controls, 1 = on
vsu2 su2 0 pwl(0 0 8.8u 0 8.801u 1 13.2u 1 13.201u 0)
vsud sud 0 pwl(0 1 8.8u 1 8.801u 0 13.2u 0 13.201u 1)
vsc1 sc1 0 pwl(0 0 8.8u 0 8.801u 1 14.2u 1 14.201u 0)
vscd scd 0 pwl(0 1 8.8u 1 8.801u 0 14.2u 0 14.201u 1)

* drive the steering gates through 5 kohm, to their on-level or to the supply
bu1_off vaux gu1 i = v(vaux,gu1)/5k
bu2_on gu2 vcas_u i = v(su2)*v(gu2,vcas_u)/5k
bu2_off vaux gu2 i = (1 - v(su2))*v(vaux,gu2)/5k
bud_on gud vcas_u i = v(sud)*v(gud,vcas_u)/5k
bud_off vaux gud i = (1 - v(sud))*v(vaux,gud)/5k
bc1_on gc1 vcas_c i = v(sc1)*v(gc1,vcas_c)/5k
bc1_off vaux gc1 i = (1 - v(sc1))*v(vaux,gc1)/5k
bcd_on gcd vcas_c i = v(scd)*v(gcd,vcas_c)/5k
bcd_off vaux gcd i = (1 - v(scd))*v(vaux,gcd)/5k

* reset both capacitors before A and B, off from C on
vrst rst_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 8.4u 0 8.401u {vdd} 8.7u {vdd} 8.701u 0)
rrst1 rst_src rst1 1k
rrst2 rst_src rst2 1k
crst1 rst1 0 10f
crst2 rst2 0 10f

* test currents of window A
itest1 0 c1 pwl(0 0 3.1u 0 3.101u {itest} 7.3u {itest} 7.301u 0)
itest2 0 c2 pwl(0 0 4.1u 0 4.101u {itest} 8.3u {itest} 8.301u 0)

* clamp the capacitors to set levels in C and D
* The clamps are 10 ohm conductances that open in 1 ns and leave no charge behind.
vclamp1_on clamp1_on 0 pwl(0 0 14.5u 0 14.501u 1 14.8u 1 14.801u 0
+ 15.7u 0 15.701u 1 16u 1 16.001u 0 16.9u 0 16.901u 1 17.2u 1 17.201u 0
+ 18.1u 0 18.101u 1 18.4u 1 18.401u 0 19.5u 0 19.501u 1)
vclamp2_on clamp2_on 0 pwl(0 0 14.5u 0 14.501u 1 14.8u 1 14.801u 0
+ 15.7u 0 15.701u 1 16u 1 16.001u 0 16.9u 0 16.901u 1 17.2u 1 17.201u 0
+ 18.1u 0 18.101u 1 18.4u 1 18.401u 0 19.5u 0 19.501u 1 19.8u 1 19.801u 0)
vlevel1 level1 0 pwl(0 {l1} 15.6u {l1} 15.601u {l2} 16.8u {l2} 16.801u {l3} 18u {l3} 18.001u {l4}
+ 19.4u {l4} 19.401u 0.3)
vlevel2 level2 0 pwl(0 {l1-below} 15.6u {l1-below} 15.601u {l2-below} 16.8u {l2-below} 16.801u {l3-below}
+ 18u {l3-below} 18.001u {l4-below} 19.4u {l4-below} 19.401u 0.26)
bclamp1 c1 0 i = v(clamp1_on)*v(c1,level1)/10
bclamp2 c2 0 i = v(clamp2_on)*v(c2,level2)/10

* ramp C2 at the unit's slope in C, then sweep it at 20 mV/us in D
iramp 0 c2 pwl(0 0
+ 14.85u 0 14.851u {iramp} 15.5u {iramp} 15.501u 0
+ 16.05u 0 16.051u {iramp} 16.7u {iramp} 16.701u 0
+ 17.25u 0 17.251u {iramp} 17.9u {iramp} 17.901u 0
+ 18.45u 0 18.451u {iramp} 19.1u {iramp} 19.101u 0
+ 19.8u 0 19.801u {islow} 23.8u {islow} 23.801u {-islow} 27.8u {-islow} 27.801u 0)

.control
save v(c1) v(c2) v(f1) v(f2) v(cmp)
let half = vdd/2
* Keep the maximum step at 2.5 ns. The comparator delays move by under 0.03 ns when it is
* halved, but come out 0.2 ns short at 20 ns.
echo model_core: transient to 28.5 us
tran 1n 28.5u 0 2.5n

* time each ramp across the same levels, sentinels first
let span_v = 0.4
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(c1)=0.1 rise=1 from=3u to=8.4u
meas tran t2 when v(c1)=0.5 rise=1 from=3u to=8.4u
meas tran t3 when v(c1)=0.02 rise=1 from=3u to=8.4u
meas tran t4 when v(c1)=0.15 rise=1 from=3u to=8.4u
let test_c1_s = t2 - t1
let test_c1_low_s = t4 - t3
if t1 le 0 or t2 le 0 or t3 le 0 or t4 le 0
  echo model_core: test ramp on C1 not timed
  let test_c1_s = -1
  let test_c1_low_s = -1
end
let t1 = -1
let t2 = -1
meas tran t1 when v(c2)=0.1 rise=1 from=3u to=8.4u
meas tran t2 when v(c2)=0.5 rise=1 from=3u to=8.4u
let test_c2_s = t2 - t1
if t1 le 0 or t2 le 0
  echo model_core: test ramp on C2 not timed
  let test_c2_s = -1
end
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(c2)=0.1 rise=1 from=8.7u to=14.2u
meas tran t2 when v(c2)=0.5 rise=1 from=8.7u to=14.2u
meas tran t3 when v(c1)=0.02 rise=1 from=8.7u to=14.2u
meas tran t4 when v(c1)=0.15 rise=1 from=8.7u to=14.2u
let unit_c2_s = t2 - t1
let pedestal_c1_s = t4 - t3
if t1 le 0 or t2 le 0
  echo model_core: unit ramp on C2 not timed
  let unit_c2_s = -1
end
if t3 le 0 or t4 le 0
  echo model_core: pedestal ramp on C1 not timed
  let pedestal_c1_s = -1
end
echo test_current_a = $&itest
echo span_v = $&span_v
echo test_c1_s = $&test_c1_s
echo test_c2_s = $&test_c2_s
echo test_c1_low_s = $&test_c1_low_s
echo unit_c2_s = $&unit_c2_s
echo pedestal_c1_s = $&pedestal_c1_s

* time the capacitor crossing and the rising cmp at each trip level
* The delay runs from C2 reaching C1, so it holds the followers' lag behind the ramp and the
* static offset; the block runs take the offset out again. Under mismatch cmp can rise first.
let start = 14.8u
foreach level 0 0p1 0p3 0p75
  let finish = start + 0.9u
  let t_cross = -1
  let t_cmp = -1
  meas tran t_cross when v(c2)=v(c1) rise=1 from=$&start to=$&finish
  meas tran t_cmp when v(cmp)=$&half rise=1 from=$&start to=$&finish
  if t_cross gt 0 and t_cmp gt 0
    meas tran held find v(c1) at=$&t_cross
    let delay = t_cmp - t_cross
    echo held_$level = $&held
    echo delay_$level = $&delay
  else
    echo model_core: no crossing or no trip at level $level
  end
  let start = start + 1.2u
end

* read C2 - C1 where cmp rises and falls in the slow sweep
let sweep = v(c2) - v(c1)
let v_rise = 1
let v_fall = 1
meas tran v_rise find sweep when v(cmp)=$&half rise=1 from=19.8u to=23.8u
meas tran v_fall find sweep when v(cmp)=$&half fall=1 from=23.8u to=27.8u
if abs(v_rise) lt 0.1 and abs(v_fall) lt 0.1
  echo offset_rise_v = $&v_rise
  echo offset_fall_v = $&v_fall
else
  echo model_core: no trip in the slow sweep
end
.endc

.end
