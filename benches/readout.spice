* tafslope readout of held codes, one per period, after the transient

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done)
tran 5n $&tstop 0 $&max_step
let k = 0
while k < levels
  let at = t0 + (k + 1)*period - 0.5u
  let level = first + step*k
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
  let valid = ready gt vdd/2
  echo level_$&k = $&level
  echo code_$&k = $&code
  echo done_$&k = $&valid
  let k = k + 1
end
.endc
