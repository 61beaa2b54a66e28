* tafslope_drivers testbench: stage sequence

.include ../analog/tafslope_drivers.spice
.options method=gear reltol=1e-4

* supplies, the drivers' VDDA pin on its own source so the dividers are not counted
Vddd vddd 0 {vdd}
Vdda vdda 0 {vdd}
Vddad vddad 0 {vdd}
Vload vload 0 {vdd}
Vhalf half 0 {vdd/2}
Vgate gthr 0 {0.78*vdd}

* cascode bias levels, dividers with decoupling
Rcu1 vdda vcas_u 200k
Rcu2 vcas_u 0 250k
Ccu vcas_u 0 2p
Rcc1 vdda vcas_c 200k
Rcc2 vcas_c 0 200k
Ccc vcas_c 0 2p

* logic inputs, 1 ns edges through 1 kohm
Vinit init_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 17u 0 17.001u {vdd} 18u {vdd} 18.001u 0)
Rinit init_s init 1k
Vsamp samp_s 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0)
Rsamp samp_s samp 1k
Vmsb msb_s 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0)
Rmsb msb_s msb 1k
Varm arm_s 0 pwl(0 0 6u 0 6.001u {vdd} 17u {vdd} 17.001u 0)
Rarm arm_s arm 1k
Vclrb clrb_s 0 pwl(0 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0
+ 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0)
Rclrb clrb_s clrb 1k
Vpd pd_s 0 pwl(0 0 19.5u 0 19.501u {vdd} 22u {vdd} 22.001u 0)
Rpd pd_s pd 1k

* comparator: MSB trip, two stages, a third stage that reads trip a before b clears, then a dark input
Vcmp cmp_s 0 pwl(0 0 4.7u 0 4.701u {vdd} 4.85u {vdd} 4.851u 0
+ 7.27u 0 7.271u {vdd} 8.6u {vdd} 8.601u 0 8.75u 0 8.751u {vdd}
+ 11.37u {vdd} 11.371u 0 12.77u 0 12.771u {vdd} 12.92u {vdd} 12.921u 0
+ 13.5u 0 13.501u {vdd} 15.5u {vdd} 15.501u 0 15.65u 0 15.651u {vdd}
+ 19.2u {vdd} 19.201u 0)
Rcmp cmp_s cmp 1k

* device under test
Xdut vddd vddad 0 pd init samp msb arm clrb cmp vcas_u vcas_c gu1 gu2 gud gc1 gcd rst1 rst2 trip pda pdab tafslope_drivers

* steering cascode gates, a 8 um2 pfet each
Vcsrc csrc 0 {vdd-0.4}
XLU1 csrc gu1 csrc vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLU2 csrc gu2 csrc vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLUD csrc gud csrc vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC1 csrc gc1 csrc vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCD csrc gcd csrc vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches
XLR1 0 rst1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR2 0 rst2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* synchroniser input on trip
XLTP tripl trip vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTN tripl trip 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* power-down switches of the analog blocks
XLA1 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLA2 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLA3 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLA4 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLA5 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLA6 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLB1 vdda pdab vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLB2 vdda pdab vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLB3 vdda pdab vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLB4 vdda pdab vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
save v(half) v(gthr) v(cmp) v(trip) v(gu1) v(gu2) v(gud) v(gc1) v(gcd) v(rst1) v(rst2) v(pda) v(pdab)
save v(xdut.p) v(xdut.a) v(xdut.b) v(xdut.osa) v(xdut.osb) v(xdut.enable_b)
save v(xdut.master_en) v(xdut.master_enb) v(xdut.slave_en) v(xdut.slave_enb) i(vddd) i(vddad)
tran 0.5n 23u 0 5n
let vhalf = v(half)[0]
let vdd_level = 2*vhalf

* levels at sample times: h and l are logic levels, on and off are cascode gates
set checks = ( t 1.5u h xdut.p rst1 rst2 pdab l xdut.a xdut.b trip pda on gud gcd off gu1 gu2 gc1 )
set checks = ( $checks t 2.1u h rst2 l rst1 on gud gc1 off gu1 gu2 gcd )
set checks = ( $checks t 2.5u h rst2 l rst1 on gud gc1 off gu1 gu2 gcd )
set checks = ( $checks t 3.015u h xdut.a xdut.p rst2 l xdut.b rst1 on gu2 gcd off gu1 gud gc1 )
set checks = ( $checks t 3.5u h xdut.a l xdut.b rst1 rst2 on gu2 off gu1 gud )
set checks = ( $checks t 4.715u h xdut.b rst1 rst2 trip l xdut.a xdut.p on gu1 off gu2 gud )
set checks = ( $checks t 5u h xdut.b trip l xdut.a xdut.p rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 6.5u l xdut.a xdut.b xdut.p trip rst1 rst2 on gu2 off gu1 gud )
set checks = ( $checks t 7.285u h xdut.a rst1 l xdut.b xdut.p rst2 on gu1 off gu2 gud )
set checks = ( $checks t 8u h xdut.a l xdut.b rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 8.615u h xdut.b xdut.p rst1 rst2 trip l xdut.a on gu2 off gu1 gud )
set checks = ( $checks t 9.5u h xdut.b xdut.p trip l xdut.a rst1 rst2 on gu2 off gu1 gud )
set checks = ( $checks t 10.5u h xdut.p l xdut.a xdut.b trip rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 11.385u h xdut.a xdut.p rst2 l xdut.b rst1 on gu2 off gu1 gud )
set checks = ( $checks t 12u h xdut.a l xdut.b rst1 rst2 on gu2 off gu1 gud )
set checks = ( $checks t 12.785u h xdut.b rst1 rst2 trip l xdut.a xdut.p on gu1 off gu2 gud )
set checks = ( $checks t 13.2u h xdut.b trip l xdut.a xdut.p rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 13.7u h xdut.b trip l xdut.a xdut.p rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 14.015u h xdut.a rst1 l xdut.b xdut.p trip rst2 on gu1 off gu2 gud )
set checks = ( $checks t 14.5u h xdut.a l xdut.b xdut.p trip rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 15.2u h xdut.a l xdut.b xdut.p trip rst1 rst2 on gu1 off gu2 gud )
set checks = ( $checks t 15.515u h xdut.b xdut.p rst1 rst2 trip l xdut.a on gu2 off gu1 gud )
set checks = ( $checks t 16u h xdut.b xdut.p trip l xdut.a rst1 rst2 on gu2 off gu1 gud )
set checks = ( $checks t 17.5u h xdut.p rst1 rst2 pdab l xdut.a xdut.b trip pda on gud gcd off gu1 gu2 gc1 )
set checks = ( $checks t 18.5u h xdut.p rst2 l xdut.a xdut.b rst1 on gud gc1 off gu1 gu2 gcd )
set checks = ( $checks t 19.015u h xdut.a xdut.p rst2 l xdut.b on gu2 off gu1 gud )
set checks = ( $checks t 19.3u h xdut.b trip l xdut.a xdut.p on gu1 off gu2 gud )
set checks = ( $checks t 19.6u h xdut.p rst1 rst2 pda l xdut.a xdut.b trip pdab on gud gcd off gu1 gu2 gc1 )
set checks = ( $checks t 22.5u h xdut.p pdab l xdut.a xdut.b trip rst1 rst2 pda on gud gcd off gu1 gu2 gc1 )

* edges of each stage signal over the run: name, rises, falls
set counts = ( xdut.a 5 5 xdut.b 5 5 trip 5 5 xdut.p 3 3 xdut.osa 5 5 xdut.osb 5 5 xdut.enable_b 5 5 )
set counts = ( $counts xdut.master_en 5 5 xdut.slave_en 5 5 )

* ordered steps, each an earlier and a later edge: signal, r or f, occurrence
set steps = ( )
foreach k 1 2 3 4 5
  set steps = ( $steps xdut.a r $k xdut.osa r $k xdut.osa r $k xdut.osa f $k )
  set steps = ( $steps xdut.osa f $k xdut.enable_b r $k xdut.enable_b r $k xdut.b r $k )
  set steps = ( $steps xdut.a r $k xdut.master_en r $k xdut.master_en r $k xdut.b r $k )
  set steps = ( $steps xdut.b r $k xdut.master_en f $k xdut.master_en f $k xdut.slave_en r $k )
  set steps = ( $steps xdut.b r $k xdut.a f $k xdut.b r $k xdut.osb r $k )
  set steps = ( $steps xdut.b f $k xdut.slave_en f $k )
end
set steps = ( $steps xdut.slave_en r 1 xdut.p f 1 xdut.slave_en r 2 xdut.p r 1 xdut.slave_en r 3 xdut.p f 2 )
set steps = ( $steps xdut.slave_en r 4 xdut.p r 2 xdut.slave_en r 5 xdut.p f 3 )
set steps = ( $steps xdut.slave_en f 1 xdut.master_en r 2 xdut.slave_en f 2 xdut.master_en r 3 )
set steps = ( $steps xdut.slave_en f 3 xdut.master_en r 4 xdut.slave_en f 4 xdut.master_en r 5 )

* count the edges of every stage signal
echo "checking edge counts"
let wrong = 0
let position = 0
foreach token $counts
  if position = 0
    set name = $token
    let logic = v($name) gt vhalf
    let points = length(logic)
    let change = logic[1,points-1] - logic[0,points-2]
    let rises = floor(mean(change gt 0.5)*(points-1) + 0.5)
    let falls = floor(mean(change lt -0.5)*(points-1) + 0.5)
  end
  if position = 1
    if rises ne $token
      echo "wrong step: $name rises $&rises times, not $token"
      let wrong = wrong + 1
    end
  end
  if position = 2
    if falls ne $token
      echo "wrong step: $name falls $&falls times, not $token"
      let wrong = wrong + 1
    end
  end
  let position = position + 1
  if position = 3
    let position = 0
  end
end

* check that each step's later edge follows its earlier one
echo "checking step order"
let checked = 0
let position = 0
let t_first = -1
foreach token $steps
  if position = 0
    set name = $token
  end
  if position = 1
    set edge = $token
  end
  if position = 3
    set name = $token
  end
  if position = 4
    set edge = $token
  end
  if position = 2 | position = 5
    set occurrence = $token
    let logic = v($name) gt vhalf
    let points = length(logic)
    let change = logic[1,points-1] - logic[0,points-2]
    strcmp is_rise $edge r
    if $is_rise = 0
      let found = floor(mean(change gt 0.5)*(points-1) + 0.5)
    else
      let found = floor(mean(change lt -0.5)*(points-1) + 0.5)
    end
    let t_event = -1
    if found ge $occurrence
      if $is_rise = 0
        meas tran t_edge when v($name)=$&vhalf rise=$occurrence
      else
        meas tran t_edge when v($name)=$&vhalf fall=$occurrence
      end
      let t_event = t_edge
    end
    if position = 2
      let t_first = t_event
      set first = "$name $edge $occurrence"
    else
      let checked = checked + 1
      if t_first lt 0 | t_event le t_first
        echo "wrong step: $first then $name $edge $occurrence"
        let wrong = wrong + 1
      end
    end
  end
  let position = position + 1
  if position = 6
    let position = 0
  end
end
echo "steps_checked = $&checked"
echo "wrong_steps = $&wrong"

* measure the parity phases: peak of the lesser opening, and the gap at each hand-over
let master_open = (v(xdut.master_en) + vdd_level - v(xdut.master_enb) + abs(v(xdut.master_en) + v(xdut.master_enb) - vdd_level))/2
let slave_open = (v(xdut.slave_en) + vdd_level - v(xdut.slave_enb) + abs(v(xdut.slave_en) + v(xdut.slave_enb) - vdd_level))/2
let both_open = (master_open + slave_open - abs(master_open - slave_open))/2
let overlap = vecmax(both_open)
echo "parity_overlap_v = $&overlap"
if wrong = 0
  let gap = 1
  foreach k 1 2 3 4 5
    meas tran t_shut when v(xdut.master_enb)=$&vhalf rise=$k
    meas tran t_open when v(xdut.slave_en)=$&vhalf rise=$k
    if t_open - t_shut lt gap
      let gap = t_open - t_shut
    end
  end
  meas tran t_shut when v(xdut.slave_enb)=$&vhalf rise=3
  meas tran t_open when v(xdut.master_en)=$&vhalf rise=4
  if t_open - t_shut lt gap
    let gap = t_open - t_shut
  end
  let gap_ns = gap*1e9
  echo "parity_gap_ns = $&gap_ns"
else
  echo "parity gap not measured, the sequence is wrong"
end

* measure the reset one-shots at stage 1
let d_a = -1
let d_b = -1
if wrong = 0
  meas tran t_on when v(xdut.osa)=$&vhalf rise=2
  meas tran t_off when v(xdut.osa)=$&vhalf fall=2
  let d_a = (t_off - t_on)*1e9
  echo "d_a_ns = $&d_a"
  meas tran t_on when v(xdut.osb)=$&vhalf rise=2
  meas tran t_off when v(xdut.osb)=$&vhalf fall=2
  let d_b = (t_off - t_on)*1e9
  echo "d_b_ns = $&d_b"
  let d_min = d_a
  if d_b lt d_a
    let d_min = d_b
  end
  echo "d_ns = $&d_min"
end

* measure cmp to trip at the MSB trip and both trip b, keep the longest
if wrong = 0
  let worst = -1
  foreach start 4.6e-6 8.5e-6 12.7e-6
    meas tran t_cmp when v(cmp)=$&vhalf cross=1 td=$start
    meas tran t_trip when v(trip)=$&vhalf rise=1 td=$start
    let delay = (t_trip - t_cmp)*1e9
    if delay gt worst
      let worst = delay
    end
  end
  echo "tcmp_to_trip_ns = $&worst"

  * measure cmp to the steering gate at the MSB trip (gu1 turns on)
  meas tran t_cmp when v(cmp)=$&vhalf rise=1 td=4.6u
  meas tran t_gate when v(gu1)=v(gthr) fall=1 td=4.6u
  let delay = (t_gate - t_cmp)*1e9
  echo "tcmp_to_gate_ns = $&delay"
end

* measure supply currents over a conversion and in power-down
meas tran iavg avg i(vddd) from=2u to=17u
let idd = -iavg*1e6
echo "idd_avg_ua = $&idd"
meas tran iavga avg i(vddad) from=2u to=17u
let idda = -iavga*1e6
echo "idda_avg_ua = $&idda"
meas tran ipd avg i(vddd) from=20.5u to=21.5u
let iddpd = -ipd*1e9
echo "idd_pd_na = $&iddpd"
meas tran ipda avg i(vddad) from=20.5u to=21.5u
let iddapd = -ipda*1e9
echo "idda_pd_na = $&iddapd"

* check levels on a uniform 0.5 ns grid
echo "checking levels"
linearize
let vlogic = v(half)[0]
let vgate = v(gthr)[0]
let errors = 0
set next = node
set mode = h
foreach token $checks
  strcmp is_time $token t
  strcmp want_time $next time
  if $want_time = 0
    let index = floor($token/0.5e-9 + 0.5)
    set at = $token
    set next = node
  else
    if $is_time = 0
      set next = time
    else
      strcmp is_h $token h
      strcmp is_l $token l
      strcmp is_on $token on
      strcmp is_off $token off
      if $is_h = 0
        set mode = h
      else
        if $is_l = 0
          set mode = l
        else
          if $is_on = 0
            set mode = on
          else
            if $is_off = 0
              set mode = off
            else
              let level = v($token)[index]
              strcmp m_h $mode h
              strcmp m_l $mode l
              strcmp m_on $mode on
              if $m_h = 0
                let bad = level lt vlogic
              else
                if $m_l = 0
                  let bad = level gt vlogic
                else
                  if $m_on = 0
                    let bad = level gt vgate
                  else
                    let bad = level lt vgate
                  end
                end
              end
              if bad
                echo "check failed: $token not $mode at $at"
                let errors = errors + 1
              end
            end
          end
        end
      end
    end
  end
end
echo "level_errors = $&errors"
.endc

.end
