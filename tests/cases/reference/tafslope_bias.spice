* tafslope_bias: beta-multiplier reference

.subckt tafslope_bias VDDA VSS ib_conv ib_comp ib_ref pd pdb

* run the core, 0.25 uA a branch
* The wide side has four units and 186 kohm under it, so the current is
* Ut ln 4 / R and the gm it gives stays nearly flat over temperature.
xdiode_n nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.25 uA
xwide1 pbias nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 4:1 ratio
xwide2 pbias nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xwide3 pbias nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xwide4 pbias nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xdiode_p pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, low leakage in power-down
xmirror_p nbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the diode

* degenerate the wide side, 186 kohm in four segments
xres1 source res1 VSS sky130_fd_pr__res_high_po_0p35 l=49 $ 140 squares
xres2 res1 res2 VSS sky130_fd_pr__res_high_po_0p35 l=49 $ segment
xres3 res2 res3 VSS sky130_fd_pr__res_high_po_0p35 l=49 $ segment
xres4 res3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=49 $ segment

* source 0.5 uA into the conveyor
xconv1 ib_conv pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the core diode
xconv2 ib_conv pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* sink 0.5 uA from the comparator and the refmirror
xcomp1 ib_comp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the core diode
xcomp2 ib_comp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref1 ib_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref2 ib_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* start the core
* The kick node is set high in power-down and rises with the supply through its
* capacitor. It pulls pbias down until the core current clears it, and then
* nothing pulls it up again, so the start-up draws no current in operation.
xkick pbias kick kick_source VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull, cannot hold the core off its point
xkick_enable kick_source pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the kick path in power-down
xkick_clear kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the kick within 0.5 us of start
xkick_hold VDDA kick VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 30 fF to VDDA
xkick_set kick pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the kick in power-down

* pull the gates to their rails in power-down
xoff_p pbias pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xoff_n nbias pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage

.ends tafslope_bias
