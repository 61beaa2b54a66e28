* tafslope unit bench: reference unit, steering, reset and wake

.include ../analog/tafslope_core.spice
.include ../analog/tafslope_refmirror.spice

* supplies, core and mirror measured apart
Vcore vdda_core 0 {vdd}
Vmirror vdda_mirror 0 {vdd}
Vaux vaux 0 {vdd}
Vss vss_core 0 0

* power-down released at 4 us
Vpd pd_drive 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
Rpd pd_drive pd 1k
Vpdb pdb_drive 0 PWL(0 0 4u 0 4.001u {vdd})
Rpdb pdb_drive pdb 1k

* IREF source referred to the supply, saturating at the rail, with its pin load
Biref vaux iref_source I = 0.5u*(1 - exp(-max(V(vaux,iref_source), -0.1)/0.05))
Viref iref_source iref 0
Cpin iref 0 1p

* bias block output, awake with a 0.43 us time constant
Rbias_wake pdb_drive bias_on 430k
Cbias_wake bias_on 0 1p
Bibias ibias 0 I = 0.5u*V(bias_on)/{vdd}*(1 - exp(-max(V(ibias), -0.1)/0.05))

* steering controls, 1 = on
Vsu1 su1 0 PWL(0 0 10u 0 10.001u 1 18.8u 1 18.801u 0)
Vsu2 su2 0 PWL(0 0 19.8u 0 19.801u 1 22.8u 1 22.801u 0 23.3u 0 23.301u 1 29.1u 1 29.101u 0)
Vsud sud 0 PWL(0 1 10u 1 10.001u 0 18.8u 0 18.801u 1 19.8u 1 19.801u 0 22.8u 0 22.801u 1 23.3u 1 23.301u 0 29.1u 0 29.101u 1)
* The copy node carries the pedestal segment, so the copy goes onto held C1 while the dump
* current is read, and the core's VSS pin then carries the unit alone.
Vsc1 sc1 0 PWL(0 0 9u 0 9.001u 1 10u 1 10.001u 0 29.5u 0 29.501u 1 30.5u 1 30.501u 0)

* steering drivers, 5 kohm to vcas_u when on and to the supply when off
Bu1_on gu1 vcas_u I = V(su1)*V(gu1,vcas_u)/5k
Bu1_off vaux gu1 I = (1 - V(su1))*V(vaux,gu1)/5k
Bu2_on gu2 vcas_u I = V(su2)*V(gu2,vcas_u)/5k
Bu2_off vaux gu2 I = (1 - V(su2))*V(vaux,gu2)/5k
Bud_on gud vcas_u I = V(sud)*V(gud,vcas_u)/5k
Bud_off vaux gud I = (1 - V(sud))*V(vaux,gud)/5k

* copy steering, on-level copied from vcas_u
Bvcas_c vcas_c 0 V = V(vcas_u)
Bc1_on gc1 vcas_c I = V(sc1)*V(gc1,vcas_c)/5k
Bc1_off vaux gc1 I = (1 - V(sc1))*V(vaux,gc1)/5k
Bcd_on gcd vcas_c I = (1 - V(sc1))*V(gcd,vcas_c)/5k
Bcd_off vaux gcd I = V(sc1)*V(vaux,gcd)/5k

* conveyor copy, 1 uA from 29 us
Icopy vaux icopy PWL(0 0 29u 0 29.001u 1u)

* reset gates
Vrst1 rst1_drive 0 PWL(0 {vdd} 9u {vdd} 9.001u 0 15u 0 15.001u {vdd} 15.2u {vdd} 15.201u 0 22.9u 0 22.901u {vdd} 29.5u {vdd} 29.501u 0)
Rrst1 rst1_drive rst1 1k
Vrst2 rst2_drive 0 PWL(0 {vdd} 19.75u {vdd} 19.751u 0 23u 0 23.001u {vdd} 23.25u {vdd} 23.251u 0 25.3u 0 25.301u {vdd} 25.5u {vdd} 25.501u 0 29.2u 0 29.201u {vdd})
Rrst2 rst2_drive rst2 1k

* clamps that hold a capacitor at a level while its path current is read
Vclamp1_on clamp1_on 0 PWL(0 0 9u 0 9.001u 1 15u 1 15.001u 0)
Vlevel1 level1 0 PWL(0 0.35 12u 0.35 12.001u 0 13u 0 13.001u 0.67 14u 0.67 14.001u 0.78)
Vclamp1 c1 clamp1 0
Bclamp1 clamp1 0 I = V(clamp1_on)*V(clamp1,level1)/10
Vclamp2_on clamp2_on 0 PWL(0 0 23.3u 0 23.301u 1 25.3u 1 25.301u 0)
Vclamp2 c2 clamp2 0
Bclamp2 clamp2 0 I = V(clamp2_on)*(V(clamp2) - 0.35)/10

* follower bias as the comparator sets it, and the input pair held at its level; the
* followers start after the dump current is read, since they also return to VSS
Ibf vbf 0 PWL(0 0 10u 0 10.001u 0.5u)
XBF vbf vbf vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpair pair 0 1.2
Itail tail 0 0.4u

* device under test
Xcore vdda_core vss_core c1 c2 vbp vbpc gu1 gu2 gud icopy gc1 gcd rst1 rst2 vbf f1 f2 pair pair tail tafslope_core
Xmirror vdda_mirror 0 iref vbp vbpc vcas_u ibias pd pdb tafslope_refmirror

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17

.control
set num_threads=1
save v(c1) v(c2) v(xcore.steer) i(vcore) i(vmirror) i(viref) i(vss) i(vclamp1) i(vclamp2)
echo "unit: running 31 us transient"
tran 1n 31u 0 2n
echo "unit: transient done, measuring"

* measure power-down current of both supplies and the IREF pin
let icore_pd = 1e30
let imirror_pd = 1e30
let ipin_pd = 1e30
meas tran icore_pd avg i(vcore) from=2u to=3.9u
meas tran imirror_pd avg i(vmirror) from=2u to=3.9u
meas tran ipin_pd avg i(viref) from=2u to=3.9u
if (icore_pd < 1e29) & (imirror_pd < 1e29) & (ipin_pd < 1e29)
  let pd_current_na = (ipin_pd - icore_pd - imirror_pd)*1e9
  echo "pd_current_na = $&pd_current_na"
end

* measure the mirror supply current while awake, bias block current included
let mirror_current = 1e30
meas tran mirror_current avg i(vmirror) from=9.5u to=10u
if mirror_current < 1e29
  let mirror_current_ua = -mirror_current*1e6
  echo "mirror_current_ua = $&mirror_current_ua"
end

* read path currents, dump into VSS, C1 and C2 held at 0.35 V
let dump_current = 1e30
let c1_current = 1e30
let c2_current = 1e30
let pedestal_current = 1e30
meas tran dump_current avg i(vss) from=9.5u to=10u
meas tran pedestal_current avg i(vclamp1) from=9.5u to=10u
meas tran c1_current avg i(vclamp1) from=11.5u to=12u
meas tran c2_current avg i(vclamp2) from=24.8u to=25.3u
if (dump_current < 1e29) & (c1_current < 1e29) & (c2_current < 1e29)
  let iu_dump = dump_current*1e6
  let iu_c1 = c1_current*1e6
  let iu_c2 = c2_current*1e6
  let pedestal_ua = pedestal_current*1e6
  echo "pedestal_ua = $&pedestal_ua"
  echo "iu_dump = $&iu_dump"
  echo "iu_c1 = $&iu_c1"
  echo "iu_c2 = $&iu_c2"
  let iu_high = iu_dump
  let iu_low = iu_dump
  if iu_c1 > iu_high
    let iu_high = iu_c1
  end
  if iu_c2 > iu_high
    let iu_high = iu_c2
  end
  if iu_c1 < iu_low
    let iu_low = iu_c1
  end
  if iu_c2 < iu_low
    let iu_low = iu_c2
  end
  let iu_spread_pct = 100*(iu_high - iu_low)/iu_low
  echo "iu_spread_pct = $&iu_spread_pct"
end

* read the steering node on each path
let steer_dump = 1e30
let steer_c1 = 1e30
let steer_c2 = 1e30
meas tran steer_dump avg v(xcore.steer) from=9.5u to=10u
meas tran steer_c1 avg v(xcore.steer) from=11.5u to=12u
meas tran steer_c2 avg v(xcore.steer) from=24.8u to=25.3u
if (steer_dump < 1e29) & (steer_c1 < 1e29) & (steer_c2 < 1e29)
  let vdrain = steer_dump
  let vdrain_c1_shift_mv = (steer_c1 - steer_dump)*1e3
  let vdrain_c2_shift_mv = (steer_c2 - steer_dump)*1e3
  echo "vdrain = $&vdrain"
  echo "vdrain_c1_shift_mv = $&vdrain_c1_shift_mv"
  echo "vdrain_c2_shift_mv = $&vdrain_c2_shift_mv"
end

* time the path current after the switch onto held C1, to 0.05 %
if c1_current < 1e29
  let path_error = abs(i(vclamp1) - c1_current)/c1_current
  let t_path = -1
  meas tran t_path when path_error=0.5m fall=last from=10u to=12u
  if t_path > 0
    let path_settle_us = (t_path - 10u)*1e6
    echo "path_settle_us = $&path_settle_us"
  end
end

* compare the current into C1 held at 0, 0.67 and 0.78 V
let i_start = 1e30
let i_067 = 1e30
let i_078 = 1e30
meas tran i_start avg i(vclamp1) from=12.5u to=13u
meas tran i_067 avg i(vclamp1) from=13.5u to=14u
meas tran i_078 avg i(vclamp1) from=14.5u to=15u
if (i_start < 1e29) & (i_067 < 1e29) & (i_078 < 1e29)
  let ramp_error_pct = 100*(i_067 - i_start)/i_start
  let ramp_error_078_pct = 100*(i_078 - i_start)/i_start
  echo "ramp_error_pct = $&ramp_error_pct"
  echo "ramp_error_078_pct = $&ramp_error_078_pct"
end

* derive capacitance from 0.1 to 0.4 V, each capacitor above its reset twin and C2 below a held C1
let t1_low = -1
let t1_high = -1
let t2_low = -1
let t2_high = -1
let t3_low = -1
let t3_high = -1
meas tran t1_low when v(c1)=0.1 rise=1 from=15.2u
meas tran t1_high when v(c1)=0.4 rise=1 from=15.2u
meas tran t3_low when v(c2)=0.1 rise=1 from=19.8u
meas tran t3_high when v(c2)=0.4 rise=1 from=19.8u
meas tran t2_low when v(c2)=0.1 rise=1 from=25.5u
meas tran t2_high when v(c2)=0.4 rise=1 from=25.5u
if (t1_low > 0) & (t1_high > 0) & (t2_low > 0) & (t2_high > 0) & (c1_current < 1e29) & (c2_current < 1e29)
  let c1_pf = c1_current*(t1_high - t1_low)/0.3*1e12
  let c2_pf = c2_current*(t2_high - t2_low)/0.3*1e12
  let cap_ratio = c2_pf/c1_pf
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
  echo "cap_ratio = $&cap_ratio"
  if (t3_low > 0) & (t3_high > 0)
    let c2_below_pf = c2_current*(t3_high - t3_low)/0.3*1e12
    let role_cap_ff = (c2_below_pf - c2_pf)*1e3
    echo "role_cap_ff = $&role_cap_ff"
  end
end

* track held C1, droop with the unit on the dump, then pull while C2 ramps below it
let v_hold_a = 1e30
let v_hold_b = 1e30
let v_pull_a = 1e30
let v_pull_b = 1e30
meas tran v_hold_a find v(c1) at=18.9u
meas tran v_hold_b find v(c1) at=19.7u
if (t3_low > 0) & (t3_high > 0)
  meas tran v_pull_a find v(c1) at=$&t3_low
  meas tran v_pull_b find v(c1) at=$&t3_high
end
if (v_hold_a < 1e29) & (v_hold_b < 1e29) & (t1_low > 0) & (t1_high > 0)
  let hold_leak_pct = 100*((v_hold_a - v_hold_b)/0.8u)/(0.3/(t1_high - t1_low))
  echo "hold_leak_pct = $&hold_leak_pct"
end
if (v_pull_a < 1e29) & (v_pull_b < 1e29)
  let hold_pull_pct = 100*(v_pull_b - v_pull_a)/0.3
  echo "hold_pull_pct = $&hold_pull_pct"
end

* time the reset of C1 and C2
let r1_a = -1
let r1_b = -1
let r2_a = -1
let r2_b = -1
meas tran r1_a when v(c1)=20m fall=1 from=22.9u
meas tran r1_b when v(c1)=2m fall=1 from=22.9u
meas tran r2_a when v(c2)=20m fall=1 from=23u
meas tran r2_b when v(c2)=2m fall=1 from=23u
if (r1_a > 0) & (r1_b > 0) & (r2_a > 0) & (r2_b > 0)
  let tau1 = (r1_b - r1_a)/ln(10)*1e9
  let tau2 = (r2_b - r2_a)/ln(10)*1e9
  let reset_tau_ns = tau1
  if tau2 > tau1
    let reset_tau_ns = tau2
  end
  echo "reset_tau_ns = $&reset_tau_ns"
end
let v_res1 = 1e30
let v_res2 = 1e30
meas tran v_res1 find v(c1) at=22.927u
meas tran v_res2 find v(c2) at=23.027u
if (v_res1 < 1e29) & (v_res2 < 1e29)
  let reset_residue_uv = abs(v_res1)*1e6
  if abs(v_res2) > abs(v_res1)
    let reset_residue_uv = abs(v_res2)*1e6
  end
  echo "reset_residue_uv = $&reset_residue_uv"
end

* ramp C1 from the copy for 1 us
let tk_low = -1
let tk_high = -1
meas tran tk_low when v(c1)=0.1 rise=1 from=29.5u
meas tran tk_high when v(c1)=0.25 rise=1 from=29.5u
if (tk_low > 0) & (tk_high > 0) & (t1_low > 0) & (t1_high > 0) & (c1_current < 1e29)
  let copy_ratio = (0.15/(tk_high - tk_low))*(c1_current*(t1_high - t1_low)/0.3)/1u
  echo "copy_ratio = $&copy_ratio"
end

* time the wake, unit and pedestal current within 0.1 % of their value before the copy moves
let awake_current = 1e30
meas tran awake_current avg i(vss) from=8.5u to=9u
if awake_current < 1e29
  let wake_error = abs(i(vss) - awake_current)/awake_current
  let t_wake = -1
  meas tran t_wake when wake_error=1m fall=last from=4u to=9u
  if t_wake > 0
    let wake_settle_us = (t_wake - 4u)*1e6
    echo "wake_settle_us = $&wake_settle_us"
  end
end
.endc

.end
