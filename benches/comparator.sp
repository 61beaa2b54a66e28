* tafslope_comparator testbench: delay against trip level, offset and supply current

.include ../analog/tafslope_comparator.spice

* source followers, their current sources and the input pair, as in the core
.subckt followers VDDA VSS c1 c2 vbf d1 d2 tail
XMF1a VSS c1 f1 f1 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2a VSS c2 f2 f2 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2b VSS c2 f2 f2 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF1b VSS c1 f1 f1 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 f1 vbf VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 f2 vbf VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1a d1 f1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2a d2 f2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2b d2 f2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1b d1 f1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends followers

* comparator with its followers, the bias sink and the drivers' cmp input as load
.subckt comparator_case VDD c1 c2 out pd pdb bias=0.5u
Xfollow VDD 0 c1 c2 vbf d1 d2 tail followers
Xdut VDD 0 d1 d2 tail vbf out ibias pd pdb tafslope_comparator
Ibias ibias 0 {bias}
XLP outb out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 0 out gate_p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGP2 0 out gate_p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGN1 0 out gate_n 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN2 0 out gate_n 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire load estimate
Cwout out 0 10f
.ends comparator_case

* trip levels, the top one lowered at the slow corner where C is high
.param top = {vdd < 1.7 ? 0.6 : 0.75}
.param level1 = 0.1
.param level2 = 0.16
.param level3 = 0.3
.param level4 = 0.33
.param level5 = {top}
.param cin = 3p
.param iramp = 0.5u
.param qstep = {cin/50n}

* held capacitor, stepped to the next level at the start of each 1.2 us window
.subckt held_input held
Cheld held 0 {cin}
Rleak held 0 1g
Iheld 0 held pwl(0 0
+ 1.21u 0 1.211u {qstep*level1} 1.26u {qstep*level1} 1.261u 0
+ 2.41u 0 2.411u {qstep*(level2-level1)} 2.46u {qstep*(level2-level1)} 2.461u 0
+ 3.61u 0 3.611u {qstep*(level3-level2)} 3.66u {qstep*(level3-level2)} 3.661u 0
+ 4.81u 0 4.811u {qstep*(level4-level3)} 4.86u {qstep*(level4-level3)} 4.861u 0
+ 6.01u 0 6.011u {qstep*(level5-level4)} 6.06u {qstep*(level5-level4)} 6.061u 0)
.ends held_input

* ramped capacitor, from 60 mV under each level to 40 mV over it at 0.167 V/us
.subckt ramp_input ramp
Cramp ramp 0 {cin}
Vstart start 0 -0.06
Rleak ramp start 1g
Iramp 0 ramp pwl(0 0
+ 0.3u 0 0.301u {iramp} 0.9u {iramp} 0.901u 0
+ 1.21u 0 1.211u {qstep*(level1-0.1)} 1.26u {qstep*(level1-0.1)} 1.261u 0
+ 1.5u 0 1.501u {iramp} 2.1u {iramp} 2.101u 0
+ 2.41u 0 2.411u {qstep*(level2-level1-0.1)} 2.46u {qstep*(level2-level1-0.1)} 2.461u 0
+ 2.7u 0 2.701u {iramp} 3.3u {iramp} 3.301u 0
+ 3.61u 0 3.611u {qstep*(level3-level2-0.1)} 3.66u {qstep*(level3-level2-0.1)} 3.661u 0
+ 3.9u 0 3.901u {iramp} 4.5u {iramp} 4.501u 0
+ 4.81u 0 4.811u {qstep*(level4-level3-0.1)} 4.86u {qstep*(level4-level3-0.1)} 4.861u 0
+ 5.1u 0 5.101u {iramp} 5.7u {iramp} 5.701u 0
+ 6.01u 0 6.011u {qstep*(level5-level4-0.1)} 6.06u {qstep*(level5-level4-0.1)} 6.061u 0
+ 6.3u 0 6.301u {iramp} 6.9u {iramp} 6.901u 0)
.ends ramp_input

* supplies and power-down controls
Vhalf half 0 {vdd/2}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src pdb 1k
Vpdh pdh_src 0 {vdd}
Rpdh pdh_src pdh 1k
Vpdbh pdbh_src 0 0
Rpdbh pdbh_src pdbh 1k

* rising output, ramp on c2
Xheld held held_input
Xramp ramp ramp_input
Vddr vddr 0 {vdd}
XR vddr held ramp outr pd pdb comparator_case

* falling output, ramp on c1
Xfheld fheld held_input
Xframp framp ramp_input
Vddf vddf 0 {vdd}
XF vddf framp fheld outf pd pdb comparator_case

* offset, c2 swept 30 mV either side of c1 at 20 mV/us and back
Cslow1 slow1 0 {cin}
Vslow1 slow1_src 0 0.3
Rslow1 slow1 slow1_src 1g
Cslow2 slow2 0 {cin}
Vslow2 slow2_src 0 0.27
Rslow2 slow2 slow2_src 1g
Islow2 0 slow2 pwl(0 0 0.3u 0 0.301u 60n 3.3u 60n 3.301u -60n 6.3u -60n 6.301u 0)
Vddo vddo 0 {vdd}
XO vddo slow1 slow2 outo pd pdb comparator_case

* powered down, bias sink off as in the bias block
Vddp vddp 0 {vdd}
XP vddp pc1 pc2 outp pdh pdbh comparator_case bias=0
Vpc1 pc1 0 0.3
Vpc2 pc2 0 0.35

.control
set num_threads=1
save v(half) v(held) v(ramp) v(outr) v(fheld) v(framp) v(outf) v(slow1) v(slow2) v(outo) i(vddr) i(vddp)
tran 0.5n 7.2u

* measure the delay at each level, sentinels first so a failed measure shows
* An offset under mismatch moves the trip ahead of the crossing, so a delay may come out negative.
foreach dir 1 2
  let failed = 0
  let tmin = 1e9
  let tmax = -1e9
  let start = 0
  foreach k 0 01 016 03 033 075
    let tin = -1
    let tout = -1
    if $dir = 1
      meas tran tin when v(ramp)=v(held) rise=1 td=$&start
      meas tran tout when v(outr)=v(half) rise=1 td=$&start
    else
      meas tran tin when v(framp)=v(fheld) rise=1 td=$&start
      meas tran tout when v(outf)=v(half) fall=1 td=$&start
    end
    if tin gt start & tout gt start + 0.3e-6 & tout lt start + 1.2e-6
      let td = (tout - tin)*1e9
      if $dir = 1
        echo "td_{$k}_ns = $&td"
      else
        echo "tdf_{$k}_ns = $&td"
      end
      if td lt tmin
        let tmin = td
      end
      if td gt tmax
        let tmax = td
      end
      if $k = 016
        let t016 = td
      end
      if $k = 033
        let t033 = td
      end
    else
      echo "delay at level $k direction $dir failed"
      let failed = failed + 1
    end
    let start = start + 1.2e-6
  end
  if failed = 0
    let spread = tmax - tmin
    let change = t033 - t016
    if $dir = 1
      echo "td_spread_ns = $&spread"
      echo "td_change_ns = $&change"
    else
      echo "tdf_spread_ns = $&spread"
      echo "tdf_change_ns = $&change"
    end
  end
end

* take the offset as the mean of the rising and falling trips
let slow_diff = v(slow2) - v(slow1)
let vrise = 1
let vfall = 1
meas tran vrise find slow_diff when v(outo)=v(half) rise=1
meas tran vfall find slow_diff when v(outo)=v(half) fall=1
if abs(vrise) < 0.1 & abs(vfall) < 0.1
  let offset = (vrise + vfall)/2*1000
  echo "offset_mv = $&offset"
else
  echo "offset measure failed"
end

* measure supply current in both output states, away from the crossings
meas tran ilow avg i(vddr) from=0.1u to=0.3u
meas tran ihigh avg i(vddr) from=1.0u to=1.2u
let idd = -ilow*1e6
if -ihigh*1e6 > idd
  let idd = -ihigh*1e6
end
echo "idd_ua = $&idd"
meas tran ipd avg i(vddp) from=1u to=7u
let pd_current = -ipd*1e9
echo "pd_na = $&pd_current"
.endc

.end
