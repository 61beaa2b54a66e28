* tafslope_core: matched capacitors, reference unit and input pair
.subckt tafslope_core VDDA VSS c1 c2 vbp vbpc gu1 gu2 gud icopy gc1 gcd rst1 rst2 vbf f1 f2 d1 d2 tail

* C1 and C2, four 0.75 pF units each
XC1a c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC1b c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC1c c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC1d c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC2a c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC2b c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC2c c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
XC2d c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22

* reset switches
* W/L 8 keeps Ron near 0.5 kohm at ss, 1.62 V, -20 C; L 0.5 cuts hot leakage
XMR1 c1 rst1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 c2 rst2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference unit, four segments of 0.125 uA
* long and narrow for low gm/I and a light vbp line
XMU1 unit vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMU2 unit vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMU3 unit vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMU4 unit vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18

* fixed cascode
* low Vt leaves headroom for the steering cascode at 1.62 V and 0.78 V on a capacitor
XMC steer vbpc unit VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit steering cascodes
* 8 um2 keeps the unit current the same on every path, W/L 8 keeps them saturated
XMS1 c1 gu1 steer VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 c2 gu2 steer VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSD VSS gud steer VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy steering cascodes
* same device as the unit steering, saturated up to the 2 uA full-scale copy
XMK1 c1 gc1 icopy VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKD VSS gcd icopy VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* off dummy that gives C2 the drain load of the copy cascode on C1
XMK2 c2 VDDA icopy VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pedestal, one more unit segment into the copy node
* It rides on the copy into C1 for the one-clock sample, so it adds
* Iref/4 for T, 16 LSB, set by a device ratio and the clock alone.
XMP ped vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPC icopy vbpc ped VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the fixed cascode scaled to one segment

* source followers to the comparator, common-centroid quad
* Each capacitor sees only its own follower's gate. With the bulk on the source
* that gate charge depends on this capacitor's voltage alone, so it cannot
* change with the role of the capacitor or the level of its twin.
XMF1a VSS c1 f1 f1 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2a VSS c2 f2 f2 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2b VSS c2 f2 f2 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF1b VSS c1 f1 f1 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower current sources, 2 uA each, four times the comparator's vbf diode
* A follower must settle within the reset time after its capacitor is reset from the held
* level, because the rest of its fall couples into the capacitor through its gate.
XMB1 f1 vbf VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 f2 vbf VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator input pair on the follower outputs, common-centroid quad
XM1a d1 f1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low Vt, W/L 48 a side above the 0.71 V low end at 2 uA
XM2a d2 f2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um2 a side, a light follower load that settles within the reset
XM2b d2 f2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XM2a
XM1b d1 f1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XM1a

.ends tafslope_core
