* tafslope residue: residue time gain of the core, each way

.include ../analog/tafslope_core.spice
.include ../analog/tafslope_refmirror.spice
.include ../analog/tafslope_comparator.spice
.include ../analog/tafslope_drivers.spice
.include ../analog/tafslope_bias.spice
.csparam vdd={vdd}
.options klu reltol=1e-4

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
iiref vdda iref_src 0.5u
diref iref_src vdda dclamp
.model dclamp d is=1e-15
riref iref_src iref 1
ciref iref 0 1p

* conveyor copy stands in as a plain current, dumped throughout
icopy vdda icopy 0.5u

* logic stand-in: two sequences with stage-1 time-to-voltage of about 1.2 and 1.7 us
vinit init_src 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 15u 0 15.001u {vdd} 16u {vdd} 16.001u 0 27.8u 0 27.801u {vdd})
vmsb msb_src 0 pwl(0 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 16u 0 16.001u {vdd} 17u {vdd} 17.001u 0)
varm arm_src 0 pwl(0 0 7.3u 0 7.301u {vdd} 15u {vdd} 15.001u 0 17.8u 0 17.801u {vdd} 27.8u {vdd} 27.801u 0)
vclrb clrb_src 0 pwl(0 0 7.3u 0 7.301u {vdd} 8.3u {vdd} 8.301u 0 11.3u 0 11.301u {vdd} 12.3u {vdd} 12.301u 0
+ 17.8u 0 17.801u {vdd} 18.8u {vdd} 18.801u 0 23.3u 0 23.301u {vdd} 24.3u {vdd} 24.301u 0)
vsamp samp 0 0
vpd pd 0 0
rinit init_src init 1k
rmsb msb_src msb 1k
rarm arm_src arm 1k
rclrb clrb_src clrb 1k
cinit init 0 20f
cmsb msb 0 20f
carm arm 0 20f
cclrb clrb 0 20f

* core with its reference, comparator, drivers and bias
xbias vdda 0 ib_conv ib_comp ib_ref pda pdab tafslope_bias
xconv_load ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefmirror vdda 0 iref vbp vbpc vcas_u ib_ref pda pdab tafslope_refmirror
xcomparator vdda 0 d1 d2 tail vbf cmp ib_comp pda pdab tafslope_comparator
xdrivers vddd vdda 0 pd init samp msb arm clrb cmp vcas_u vcas_c gu1 gu2 gud gc1 gcd rst1 rst2 trip pda pdab
+ tafslope_drivers
xcore vdda 0 c1 c2 vbp vbpc gu1 gu2 gud icopy gc1 gcd rst1 rst2 vbf f1 f2 d1 d2 tail tafslope_core
rvcas_c vdda vcas_c 1meg
xvcas_c vcas_c vcas_c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ctrip trip 0 10f

.control
save v(c1) v(c2) v(rst1) v(rst2) v(trip) v(clrb)
tran 5n 28u 0 10n
let half = vdd/2
let clrb_rise = vector(4)
let k = 0
while k < 4
  let n = k + 1
  meas tran t_clrb when v(clrb)=$&half rise=$&n
  let clrb_rise[k] = t_clrb
  let k = k + 1
end

* first sequence, then second: stage 1 (X = C1) and stage 2 (X = C2)
let t_in = vector(4)
let t_out = vector(4)
let seq = 0
while seq < 2
  let start = 6u + 10u*seq
  let c_one = clrb_rise[2*seq]
  let c_two = clrb_rise[2*seq + 1]
  meas tran t_msb when v(trip)=$&half rise=1 td=$&start
  meas tran t_x1 when v(rst1)=$&half fall=1 td=$&t_msb
  meas tran t_b1 when v(trip)=$&half rise=1 td=$&c_one
  meas tran t_x2 when v(rst2)=$&half fall=1 td=$&t_b1
  meas tran t_b2 when v(trip)=$&half rise=1 td=$&c_two
  let t_in[2*seq] = c_one - t_x1
  let t_out[2*seq] = t_b1 - c_one
  let t_in[2*seq + 1] = c_two - t_x2
  let t_out[2*seq + 1] = t_b2 - c_two
  if seq eq 0
    meas tran t_a1 when v(rst1)=$&half rise=1 td=$&c_one
    meas tran t_a1_end when v(rst1)=$&half fall=1 td=$&t_a1
    meas tran reset_residue find v(c1) at=$&t_a1_end
    let reset_residue_mv = reset_residue*1e3
    let early = t_x1 + 0.3u
    let late = t_x1 + 0.8u
    meas tran v1_early find v(c1) at=$&early
    meas tran v1_late find v(c1) at=$&late
    let early = t_x2 + 0.3u
    let late = t_x2 + 0.8u
    meas tran v2_early find v(c2) at=$&early
    meas tran v2_late find v(c2) at=$&late
  end
  let seq = seq + 1
end
let gain_12 = (t_out[2] - t_out[0]) / (t_in[2] - t_in[0])
let gain_21 = (t_out[3] - t_out[1]) / (t_in[3] - t_in[1])
let cap_ratio_12 = gain_12 - 1
let cap_ratio_21 = gain_21 - 1
let t_in_12a_us = t_in[0]*1e6
let t_in_21a_us = t_in[1]*1e6
let t_in_12b_us = t_in[2]*1e6
let t_in_21b_us = t_in[3]*1e6
* unit current from the ramp slopes on nominal 3 pF
let iu_c1_ua = 3p*(v1_late - v1_early)/0.5u*1e6
let iu_c2_ua = 3p*(v2_late - v2_early)/0.5u*1e6
let slope_ratio_21 = (v2_late - v2_early)/(v1_late - v1_early)
echo t_in_12a_us = $&t_in_12a_us
echo t_in_12b_us = $&t_in_12b_us
echo t_in_21a_us = $&t_in_21a_us
echo t_in_21b_us = $&t_in_21b_us
echo gain_12 = $&gain_12
echo gain_21 = $&gain_21
echo cap_ratio_12 = $&cap_ratio_12
echo cap_ratio_21 = $&cap_ratio_21
echo reset_residue_mv = $&reset_residue_mv
echo iu_c1_ua = $&iu_c1_ua
echo iu_c2_ua = $&iu_c2_ua
echo slope_ratio_21 = $&slope_ratio_21
.endc
.end
