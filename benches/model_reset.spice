* tafslope model reset pulses

* Time every short reset pulse of the run before, on either capacitor.
* Pulses over 0.2 us are the long resets between sequences and are left out.
.control
let half = vdd/2
foreach node rst1 rst2
  let logic = v($node) gt half
  let points = length(logic)
  let change = logic[1,points-1] - logic[0,points-2]
  let rises = floor(mean(change gt 0.5)*(points-1) + 0.5)
  let falls = floor(mean(change lt -0.5)*(points-1) + 0.5)
  let first_high = logic[0]
  let k = 1
  while k le rises
    let fall = k + first_high
    if fall le falls
      meas tran t_up when v($node)=$&half rise=$&k
      meas tran t_down when v($node)=$&half fall=$&fall
      let width = t_down - t_up
      if width gt 0 and width lt 0.2u
        echo reset_pulse = $&width
      end
    end
    let k = k + 1
  end
end
.endc
