* tafslope residue: residue time gain of the core, each way

.include tafslope_core.spice
.include tafslope_refmirror.spice
.include tafslope_comparator.spice
.include tafslope_drivers.spice
.include tafslope_bias.spice
.csparam vdd={vdd}
.csparam mismatch={MC_MM_SWITCH}
.options method=gear reltol=1e-5 klu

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

* sequence timing
* Each sequence is init, the MSB trip and two stages, stage 1 (C1 to C2) and stage 2 (C2 to C1).
* The three sequences take each length once in each stage and pair them differently, so stage 2's
* gain is fitted with the length of the stage 1 before it as a second term (C2 starts its time to
* voltage from a reset residue that depends on its previous level). The long init lets vcas_u
* settle between sequences.
.param settle=3u idle=1.5u msb_width=0.3u clrb_width=0.3u
.param lshort=1.0u lmid=1.45u llong=1.9u
* time from a clrb edge to the start of the next time to voltage, 2L plus about this
.param stage_rest=0.3u
* An offset of 4 sigma delays the MSB trip by about 0.2 us, and stage 2 then runs that much
* longer, so each sequence leaves 1 us after its last trip is due.
.param finish=1u
.param start_a={settle}
.param edge_a1={start_a + idle + 0.06u + lshort}
.param edge_a2={edge_a1 + 2*lshort + stage_rest + lmid}
.param end_a={edge_a2 + 2*lmid + finish}
.param start_b={end_a}
.param edge_b1={start_b + idle + 0.06u + lmid}
.param edge_b2={edge_b1 + 2*lmid + stage_rest + llong}
.param end_b={edge_b2 + 2*llong + finish}
.param start_c={end_b}
.param edge_c1={start_c + idle + 0.06u + llong}
.param edge_c2={edge_c1 + 2*llong + stage_rest + lshort}
.param end_c={edge_c2 + 2*lshort + finish}
.param tstop={end_c}
.csparam start_a={start_a}
.csparam edge_a1={edge_a1}
.csparam edge_a2={edge_a2}
.csparam start_b={start_b}
.csparam edge_b1={edge_b1}
.csparam edge_b2={edge_b2}
.csparam start_c={start_c}
.csparam edge_c1={edge_c1}
.csparam edge_c2={edge_c2}
.csparam tstop={tstop}

* logic stand-in
.param mw={msb_width}
.param cw={clrb_width}
.param ns=1n
vinit init_src 0 pwl(0 {vdd}
+ {start_a+idle} {vdd} {start_a+idle+ns} 0
+ {start_b} 0 {start_b+ns} {vdd}
+ {start_b+idle} {vdd} {start_b+idle+ns} 0
+ {start_c} 0 {start_c+ns} {vdd}
+ {start_c+idle} {vdd} {start_c+idle+ns} 0)
vmsb msb_src 0 pwl(0 0
+ {start_a+idle} 0 {start_a+idle+ns} {vdd} {start_a+idle+mw} {vdd} {start_a+idle+mw+ns} 0
+ {start_b+idle} 0 {start_b+idle+ns} {vdd} {start_b+idle+mw} {vdd} {start_b+idle+mw+ns} 0
+ {start_c+idle} 0 {start_c+idle+ns} {vdd} {start_c+idle+mw} {vdd} {start_c+idle+mw+ns} 0)
varm arm_src 0 pwl(0 0
+ {edge_a1} 0 {edge_a1+ns} {vdd} {end_a} {vdd} {end_a+ns} 0
+ {edge_b1} 0 {edge_b1+ns} {vdd} {end_b} {vdd} {end_b+ns} 0
+ {edge_c1} 0 {edge_c1+ns} {vdd} {end_c} {vdd} {end_c+ns} 0)
vclrb clrb_src 0 pwl(0 0
+ {edge_a1} 0 {edge_a1+ns} {vdd} {edge_a1+cw} {vdd} {edge_a1+cw+ns} 0
+ {edge_a2} 0 {edge_a2+ns} {vdd} {edge_a2+cw} {vdd} {edge_a2+cw+ns} 0
+ {edge_b1} 0 {edge_b1+ns} {vdd} {edge_b1+cw} {vdd} {edge_b1+cw+ns} 0
+ {edge_b2} 0 {edge_b2+ns} {vdd} {edge_b2+cw} {vdd} {edge_b2+cw+ns} 0
+ {edge_c1} 0 {edge_c1+ns} {vdd} {edge_c1+cw} {vdd} {edge_c1+cw+ns} 0
+ {edge_c2} 0 {edge_c2+ns} {vdd} {edge_c2+cw} {vdd} {edge_c2+cw+ns} 0)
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
save v(c1) v(c2) v(f1) v(f2) v(cmp) v(rst1) v(rst2) v(trip) v(clrb) v(vcas_u)
let half = vdd/2
let maxstep = 20n

* measured stages: clrb edge, the event before the stage, X capacitor
let edges = vector(6)
let froms = vector(6)
let xcap = vector(6)
let edges[0] = edge_a1
let froms[0] = start_a
let xcap[0] = 1
let edges[1] = edge_a2
let froms[1] = edge_a1
let xcap[1] = 2
let edges[2] = edge_b1
let froms[2] = start_b
let xcap[2] = 1
let edges[3] = edge_b2
let froms[3] = edge_b1
let xcap[3] = 2
let edges[4] = edge_c1
let froms[4] = start_c
let xcap[4] = 1
let edges[5] = edge_c2
let froms[5] = edge_c1
let xcap[5] = 2
let stash = vector(4)

* full step, then half step on the nominal circuit only
let passes = 1
if mismatch eq 0
  let passes = 2
end
if $?no_step_check
  let passes = 1
end
let errors = vector(2)
let pass = 0
while pass < passes
  let step = maxstep/(pass + 1)
  echo residue: transient with a maximum step of $&step
  tran 1n $&tstop 0 $&step

  let t_in = vector(6)
  let t_out = vector(6)
  let part_a = vector(6)
  let part_b = vector(6)
  let os_a = vector(6)
  let os_b = vector(6)
  let reset_x = vector(6)
  let off_x0 = vector(6)
  let off_x1 = vector(6)
  let off_y0 = vector(6)
  let off_y1 = vector(6)
  let vcas_a = vector(6)
  let vcas_b = vector(6)
  let delay_a = vector(6)
  let delay_b = vector(6)
  let crossed_b = vector(6)
  let k = 0
  while k < 6
    if xcap[k] eq 1
      set cx = c1
      set cy = c2
      set fx = f1
      set fy = f2
      set rx = rst1
    else
      set cx = c2
      set cy = c1
      set fx = f2
      set fy = f1
      set rx = rst2
    end
    let from = froms[k]
    let edge = edges[k]
    let before = edge - 20n

    * events of the stage, each after the one before
    * A comparator with a large offset trips before the followers cross, so its trips are
    * taken from the start of each ramp and its delays can be negative.
    let t_start = -1
    let t_edge = -1
    let t_fa = -1
    let t_ca = -1
    let t_ra = -1
    let t_rae = -1
    let t_fb = -1
    let t_cb = -1
    let t_b = -1
    meas tran t_start when v($rx)=$&half fall=last from=$&from to=$&edge
    meas tran t_edge when v(clrb)=$&half rise=1 td=$&before
    meas tran t_fa when v($fy)=v($fx) rise=1 td=$&t_edge
    meas tran t_ca when v(cmp)=$&half cross=1 td=$&t_edge
    meas tran t_ra when v($rx)=$&half rise=1 td=$&t_edge
    meas tran t_rae when v($rx)=$&half fall=1 td=$&t_ra
    meas tran t_cb when v(cmp)=$&half cross=1 td=$&t_rae
    meas tran t_b when v(trip)=$&half rise=1 td=$&t_rae

    * A comparator that trips b before the followers cross resets X before they can, so the
    * crossing is looked for only up to just after trip b, and the hold levels then come from the trip.
    let b_end = t_b + 20n
    meas tran t_fb when v($fx)=v($fy) rise=1 from=$&t_rae to=$&b_end
    let t_hold_b = t_fb
    let crossed_b[k] = 1
    if t_fb le t_rae
      let t_hold_b = t_cb
      let crossed_b[k] = 0
    end
    let length = t_edge - t_start
    let latest = t_edge + 2.2*length + 0.6u
    if t_start le from or t_edge le t_start or t_ca le t_edge or t_ra le t_ca or t_fa le t_edge
      let errors[0] = errors[0] + 1
    end
    if t_rae le t_ra or t_cb le t_rae or t_b lt t_cb or t_b gt latest
      let errors[0] = errors[0] + 1
    end

    * levels and terms
    let hold_x = t_edge + 50n
    let hold_y = t_ca + 50n
    let peak_a = t_ca + 40n
    let rise_b = t_b - 30n
    let peak_b = t_b + 10n
    let after_reset = t_rae + 5n
    meas tran vx_hold find v($cx) at=$&t_fa
    meas tran vy_peak max v($cy) from=$&t_ca to=$&peak_a
    meas tran vy_hold find v($cy) at=$&t_hold_b
    meas tran vx_peak max v($cx) from=$&rise_b to=$&peak_b
    meas tran vx_reset find v($cx) at=$&after_reset
    meas tran fx0 find v($fx) at=$&hold_x
    meas tran cx0 find v($cx) at=$&hold_x
    meas tran fx1 find v($fx) at=$&t_fa
    meas tran fy0 find v($fy) at=$&hold_y
    meas tran cy0 find v($cy) at=$&hold_y
    meas tran fy1 find v($fy) at=$&t_hold_b
    meas tran va find v(vcas_u) at=$&t_ca
    meas tran vb find v(vcas_u) at=$&t_cb
    let t_in[k] = length
    let t_out[k] = t_b - t_edge
    let part_a[k] = t_ra - t_edge
    let part_b[k] = t_b - t_rae
    let os_a[k] = vy_peak - vx_hold
    let os_b[k] = vx_peak - vy_hold
    let reset_x[k] = vx_reset
    let off_x0[k] = fx0 - cx0
    let off_x1[k] = fx1 - vx_hold
    let off_y0[k] = fy0 - cy0
    let off_y1[k] = fy1 - vy_hold
    let vcas_a[k] = va
    let vcas_b[k] = vb
    let delay_a[k] = t_ca - t_fa
    let delay_b[k] = t_cb - t_fb
    let k = k + 1
  end

  * stage 1 gain as the fitted slope of output time on input time
  let in_12 = vector(3)
  let out_12 = vector(3)
  let a_12 = vector(3)
  let b_12 = vector(3)
  let in_21 = vector(3)
  let prior_21 = vector(3)
  let out_21 = vector(3)
  let a_21 = vector(3)
  let b_21 = vector(3)
  let j = 0
  while j < 3
    let k = 2*j
    let in_12[j] = t_in[k]
    let out_12[j] = t_out[k]
    let a_12[j] = part_a[k]
    let b_12[j] = part_b[k]
    let prior_21[j] = t_in[k]
    let in_21[j] = t_in[k + 1]
    let out_21[j] = t_out[k + 1]
    let a_21[j] = part_a[k + 1]
    let b_21[j] = part_b[k + 1]
    let j = j + 1
  end
  let dx = in_12 - mean(in_12)
  let gain_12 = mean(dx*(out_12 - mean(out_12)))/mean(dx*dx)
  let gain_12_a = mean(dx*(a_12 - mean(a_12)))/mean(dx*dx)
  let gain_12_b = mean(dx*(b_12 - mean(b_12)))/mean(dx*dx)

  * stage 2 gain fitted on its own input time and on the stage 1 input before it
  let dx = in_21 - mean(in_21)
  let dw = prior_21 - mean(prior_21)
  let sxx = mean(dx*dx)
  let sww = mean(dw*dw)
  let sxw = mean(dx*dw)
  let det = sxx*sww - sxw*sxw
  let dy = out_21 - mean(out_21)
  let gain_21 = (sww*mean(dx*dy) - sxw*mean(dw*dy))/det
  let history_21 = (sxx*mean(dw*dy) - sxw*mean(dx*dy))/det
  let dy = a_21 - mean(a_21)
  let gain_21_a = (sww*mean(dx*dy) - sxw*mean(dw*dy))/det
  let dy = b_21 - mean(b_21)
  let gain_21_b = (sww*mean(dx*dy) - sxw*mean(dw*dy))/det
  let stash[2*pass] = gain_12
  let stash[2*pass + 1] = gain_21
  let order_errors = errors[0]
  echo residue: pass $&pass, gain_12 $&gain_12, gain_21 $&gain_21, order errors so far $&order_errors
  let pass = pass + 1
end

* figures of the last pass, gains of the full step
* A stage with a missing trip can still give a slope near 2 from the next sequence's
* events, so no gain is printed then and the gain rows fail with residue_order.
let gain_12 = stash[0]
let gain_21 = stash[1]
let order_errors = errors[0]
echo order_errors = $&order_errors
if order_errors eq 0
  echo gain_12 = $&gain_12
  echo gain_21 = $&gain_21
  echo gain = $&gain_12
  echo gain = $&gain_21
else
  echo residue: stage events missing or out of order, no gain printed
end
if passes eq 2
  let gain_step_diff = max(abs(stash[2] - stash[0]), abs(stash[3] - stash[1]))
  echo gain_step_diff = $&gain_step_diff
end
echo gain_12_a = $&gain_12_a
echo gain_12_b = $&gain_12_b
echo gain_21_a = $&gain_21_a
echo gain_21_b = $&gain_21_b
echo history_21 = $&history_21

* terms at the shortest and longest stage each way
let picks = vector(4)
let picks[0] = 0
let picks[1] = 4
let picks[2] = 5
let picks[3] = 3
let j = 0
while j < 4
  let k = picks[j]
  if j eq 0
    set tag = short_12
  end
  if j eq 1
    set tag = long_12
  end
  if j eq 2
    set tag = short_21
  end
  if j eq 3
    set tag = long_21
  end
  let value = t_in[k]*1e6
  echo t_in_$tag = $&value
  let value = os_a[k]*1e3
  echo overshoot_a_$tag = $&value
  let value = os_b[k]*1e3
  echo overshoot_b_$tag = $&value
  let value = reset_x[k]*1e3
  echo x_after_reset_$tag = $&value
  let value = off_x0[k]*1e3
  echo follower_x_hold_start_$tag = $&value
  let value = off_x1[k]*1e3
  echo follower_x_hold_end_$tag = $&value
  let value = off_y0[k]*1e3
  echo follower_y_hold_start_$tag = $&value
  let value = off_y1[k]*1e3
  echo follower_y_hold_end_$tag = $&value
  let value = vcas_a[k]*1e3
  echo vcas_u_trip_a_$tag = $&value
  let value = vcas_b[k]*1e3
  echo vcas_u_trip_b_$tag = $&value
  let value = delay_a[k]*1e9
  echo delay_a_$tag = $&value
  if crossed_b[k] eq 1
    let value = delay_b[k]*1e9
    echo delay_b_$tag = $&value
  else
    echo residue: the comparator tripped b before the followers crossed at $tag
  end
  let j = j + 1
end
.endc
.end
