* tafslope_comparator noise: input-referred noise at the trip point

.include ../analog/tafslope_comparator.spice
.csparam vdd={vdd}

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

* supply, bias sink and power-down controls
Vdd vdd 0 {vdd}
Ibias ibias 0 0.5u
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* inputs at 0.3 V, c2 moved to the trip point before the noise run
Vc1 c1 0 0.3
Vc2 c2 c1 dc 0 ac 1

* comparator with its followers and the drivers' input as load
Xfollow vdd 0 c1 c2 vbf d1 d2 tail followers
Xdut vdd 0 d1 d2 tail vbf out ibias pd pdb tafslope_comparator
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* find the trip point, coarse then fine
save v(out)
let half = vdd/2
let trip = 1
dc vc2 -0.03 0.03 0.0001
meas dc trip when v(out)=half cross=1
if abs(trip) < 0.03
  let low = trip - 0.0002
  let high = trip + 0.0002
  dc vc2 $&low $&high 0.000001
  meas dc trip when v(out)=half cross=1
  alter vc2 dc = $&trip
  op

  * integrate the input-referred noise over the decision band
  * The comparator integrates its input for about 50 ns after the crossing, so the band ends at
  * 1/(2*50 ns). Noise below 10 kHz is slower than a conversion and acts as offset.
  * KLU breaks .noise, so the sparse solver is selected.
  option sparse
  save all
  noise v(xdut.o1) vc2 dec 20 10k 10meg
  let vnoise = inoise_total*1e6
  echo "vnoise_uv = $&vnoise"
  echo "noise_band_low_khz = 10"
  echo "noise_band_high_mhz = 10"
else
  echo "trip point not found"
end
.endc

.end
