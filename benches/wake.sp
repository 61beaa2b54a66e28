* tafslope wake: PD released mid-clock, START 5 us later, against steady conversions

.include rig.spice
.param iref_dc=0.5u
.csparam vdd={vdd}

* photodiode: an overrange level first, then mid-scale
cpd pdin 0 5p
rpd pdin 0 1g
iph pdin 0 pwl(0 0 8u 0 8.1u {6*iref_dc} 20u {6*iref_dc} 20.1u {iref_dc*128.5/64})

* conversions: overrange, the one after it, one cut by PD, the wake one, a steady one
vstart start_src 0 pwl(0 0
+ 10.2u 0 10.201u {vdd} 11.2u {vdd} 11.201u 0
+ 24.2u 0 24.201u {vdd} 25.2u {vdd} 25.201u 0
+ 74.2u 0 74.201u {vdd} 75.2u {vdd} 75.201u 0
+ 115.2u 0 115.201u {vdd} 116.2u {vdd} 116.201u 0
+ 165.2u 0 165.201u {vdd} 166.2u {vdd} 166.201u 0)
rstart start_src start 1k
cstart start 0 20f

* PD raised inside the third conversion and released mid-clock
vpd pd_src 0 pwl(0 0 86.7u 0 86.701u {vdd} 110.0u {vdd} 110.001u 0)
rpd_in pd_src pd 1k
cpd_in pd 0 20f

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done)
+ v(xdut.vbp) v(xdut.xconveyor.gate)
tran 5n 213u 0 10n
let times = vector(4)
let times[0] = 23.5u
let times[1] = 73.5u
let times[2] = 164.5u
let times[3] = 212.5u
let codes = vector(4)
let k = 0
while k < 4
  let at = times[k]
  meas tran b0 find v(code0) at=$&at
  meas tran b1 find v(code1) at=$&at
  meas tran b2 find v(code2) at=$&at
  meas tran b3 find v(code3) at=$&at
  meas tran b4 find v(code4) at=$&at
  meas tran b5 find v(code5) at=$&at
  meas tran b6 find v(code6) at=$&at
  meas tran b7 find v(code7) at=$&at
  meas tran ready find v(done) at=$&at
  let code = (b0 gt vdd/2) + 2*(b1 gt vdd/2) + 4*(b2 gt vdd/2) + 8*(b3 gt vdd/2)
  let code = code + 16*(b4 gt vdd/2) + 32*(b5 gt vdd/2) + 64*(b6 gt vdd/2) + 128*(b7 gt vdd/2)
  let codes[k] = code + 1000*(ready lt vdd/2)
  let k = k + 1
end

* codes of the four finished conversions; an unfinished one reads 1000 or more
let overrange_code = codes[0]
let after_overrange_code = codes[1]
let wake_code = codes[2]
let steady_code = codes[3]
let code_shift_lsb = abs(wake_code - steady_code)
let overrange_shift_lsb = abs(after_overrange_code - steady_code)
echo overrange_code = $&overrange_code
echo after_overrange_code = $&after_overrange_code
echo wake_code = $&wake_code
echo steady_code = $&steady_code
echo code_shift_lsb = $&code_shift_lsb
echo overrange_shift_lsb = $&overrange_shift_lsb

* settling after the release at 110 us, up to the wake START: last time outside
* a band around the idle value at 164 us, between the wake and steady
* conversions; 40 uV on vbp is 0.1 % of the unit current in weak inversion
let window = (time gt 110u) * (time lt 115.2u)
meas tran vbp_end find v(xdut.vbp) at=164u
let outside = window * (abs(v(xdut.vbp) - vbp_end) gt 40u)
let unit_settle_us = (vecmax(outside * time) - 110u) * 1e6
if unit_settle_us lt 0
  let unit_settle_us = 0
end
echo unit_settle_us = $&unit_settle_us
meas tran gate_end find v(xdut.xconveyor.gate) at=164u
let outside = window * (abs(v(xdut.xconveyor.gate) - gate_end) gt 1m)
let m1_gate_settle_us = (vecmax(outside * time) - 110u) * 1e6
if m1_gate_settle_us lt 0
  let m1_gate_settle_us = 0
end
echo m1_gate_settle_us = $&m1_gate_settle_us
.endc
.end
