* tafslope_comparator: folded-cascode comparator behind the core's input pair

.subckt tafslope_comparator VDDA VSS d1 d2 tail vbf out ibias pd pdb

* mirror ibias into the nmos bias
XPB ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=8, low gm/Id for the folding sources
XPN vbn ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
XNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, reference for the tail

* bias the core's followers
XNF vbf vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 uA
XPF vbf vbf VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as the core's follower sources

* feed the tail
* The tail node falls to 0.14 V with 0.47 V on f1 and f2 (ff, 85 C), so the tail devices are wide
* enough to stay saturated there in weak inversion.
XT1 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 13/16 of XNB, the tail stays 20% under the folding current
XT2 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches XT1
XT3 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches XT1
XT4 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches XT1
XT5 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches XT1

* source the folding current
* Each side sources more than the whole tail, so neither drain node empties when the pair is fully
* steered. With equal currents a long overdrive left a drain node low, and the falling delay came
* out 3 ns longer after a long ramp than after a short one.
* At ss the followers' current sources come close to triode near the top of the range, and the
* follower gain drops there. Five units a side and the short mirror below make the first stage fast
* enough that this costs under 3 ns of rising delay.
XS1a d1 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS2a d2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS1b d1 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS2b d2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS1c d1 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS2c d2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS1d d1 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS2d d2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS1e d1 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit
XS2e d2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit

* fold into the output mirror
XC1 o1 ibias d1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds d1 0.32 V under VDDA at ss, 0.12 V over the sources' Vdsat
XC2 n2 ibias d2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XC1
XK2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low gm/Id against offset, L=4 halves the load on n2 of L=8
XK1 o1 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XK2

* clamp o1 below d1
* Without the clamp o1 rises to d1, the cascode leaves saturation and d1 climbs toward VDDA, and its
* return at the next crossing made the falling delay depend on the input level by 8 ns.
XCL VSS ibias o1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L four times XC1's, so it opens before XC1 leaves saturation

* amplify o1 and drive out
XA o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least gate load on o1
XAL o2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.22 uA, drawn only while out is high
XOP out o2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.35 against leakage at ff 85 C
XON out o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* power down, out held low
XQB ibias pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5, its leakage would shift the bias
XQF vbf pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns off the core's followers
XQN vbn pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 against leakage
XQO o1 pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 against leakage
XQ2 o2 pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ XAL is off in power-down

* wire loads to the core's input pair
* wire load estimate
Cwd1 d1 VSS 20f
* wire load estimate
Cwd2 d2 VSS 20f
* wire load estimate
Cwtail tail VSS 20f
* wire load estimate
Cwvbf vbf VSS 20f

.ends tafslope_comparator
