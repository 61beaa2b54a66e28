* tafslope_conveyor: photodiode input conveyor

.subckt tafslope_conveyor VDDA VSS PDIN icopy vcas_c ibias pd pdb

* take the bias, five 0.1 uA units
* Every sink is a self-cascoded pair. The long bottom device runs in triode
* under the wide top one, which keeps the current flat above 0.3 V.
xbias_top1 ibias ibias bias_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide top, weak inversion
xbias_top2 ibias ibias bias_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xbias_top3 ibias ibias bias_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xbias_top4 ibias ibias bias_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xbias_top5 ibias ibias bias_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xbias_bottom1 bias_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow bottom sets 0.1 uA
xbias_bottom2 bias_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xbias_bottom3 bias_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xbias_bottom4 bias_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xbias_bottom5 bias_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit

* sink the minimum bias from the photodiode node, six units
xfloor_top1 PDIN ibias floor_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfloor_top2 PDIN ibias floor_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfloor_top3 PDIN ibias floor_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfloor_top4 PDIN ibias floor_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfloor_top5 PDIN ibias floor_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfloor_top6 PDIN ibias floor_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfloor_bottom1 floor_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xfloor_bottom2 floor_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xfloor_bottom3 floor_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xfloor_bottom4 floor_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xfloor_bottom5 floor_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xfloor_bottom6 floor_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit

* cascode the photodiode node, M1 in five units
xinput1 mirror gate PDIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, the regulator output pole stays far out
xinput2 mirror gate PDIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xinput3 mirror gate PDIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xinput4 mirror gate PDIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xinput5 mirror gate PDIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit

* drive M1 through a gate resistor
* The resistor is about 10 kohm and gives the testbench two nets to inject at when it breaks the loop.
xlead regulator gate VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 30 squares, pole near 1 GHz

* sense the photodiode node
xsense1 regulator PDIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt holds PDIN near 0.45 V
xsense2 regulator PDIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* load the regulator with a replica of M1 on a replica of one sense unit
* The load takes a third of the feed, so the gain is about 4 with no light and
* falls to 1.2 to 1.8 at full scale, where M1 is fastest.
xload_input regulator regulator replica VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one M1 unit
xload_sense replica replica VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one sense unit

* feed the regulator, three 0.1 uA units from their own diode
* The narrow diode also biases the mirror cascodes, so their sources sit about
* one saturation voltage under VDDA.
xfeed_diode feed feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 0.05, strong inversion
xfeed_top feed ibias feed_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xfeed_bottom feed_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xfeed1 regulator feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the diode
xfeed2 regulator feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the diode
xfeed3 regulator feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the diode

* mirror the input current, six unit fingers, cascoded like the copy
* A replica of the steering cascode under the diode cascode holds its drain near
* the copy node, so both mirror devices see the same drain voltage.
xdiode_switch diode_source pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ under 10 mV at 2.6 uA, L=0.5 against leakage
xdiode1 diode mirror diode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ Vsg 0.45 V at ff leaves room for both cascodes
xdiode2 diode mirror diode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xdiode3 diode mirror diode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xdiode4 diode mirror diode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xdiode5 diode mirror diode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xdiode6 diode mirror diode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xdiode_cascode diode_level feed diode VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16, weak inversion
xdiode_steer mirror vcas_c diode_level VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ steering cascode scaled by 1.9, which holds the diode drain on the copy node over most of the range

* copy 5/6 of it to the core
xcopy_switch copy_source pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the diode switch scaled like the copy, so both drop the same
xcopy1 copy mirror copy_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ five of the diode's six fingers leave the code gain room for mismatch
xcopy2 copy mirror copy_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xcopy3 copy mirror copy_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xcopy4 copy mirror copy_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xcopy5 copy mirror copy_source VDDA sky130_fd_pr__pfet_01v8_lvt w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ unit finger
xcopy_cascode icopy feed copy VDDA sky130_fd_pr__pfet_01v8_lvt w=6.65 l=0.5 ad=1.93 as=1.93 pd=13.88 ps=13.88 $ the diode cascode scaled like the copy

* remove the copied bias at the copy node, five units
* Five sixths of the six floor units reach the copy node, so five units remove
* exactly that, and the core's pedestal segment alone keeps the node filled
* with no light.
xremove_top1 icopy ibias remove_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xremove_top2 icopy ibias remove_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xremove_top3 icopy ibias remove_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xremove_top4 icopy ibias remove_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xremove_top5 icopy ibias remove_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xremove_bottom1 remove_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xremove_bottom2 remove_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xremove_bottom3 remove_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xremove_bottom4 remove_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xremove_bottom5 remove_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit

* set the copy cascode level
xlevel1 level level_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 0.05 puts the copy node 0.5 to 0.7 V under VDDA
xlevel2 level level_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second unit, 0.2 uA speeds the wake
xlevel_cascode vcas_c vcas_c level VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same device as the core's copy steering cascodes
xlevel_top1 vcas_c ibias level_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xlevel_top2 vcas_c ibias level_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xlevel_bottom1 level_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
xlevel_bottom2 level_tap ibias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit

* decouple vcas_c against the steering gate charge
* Each copy steering switch-on dumps about 80 fC onto vcas_c. A larger capacitor
* would slow the wake, and only the 0.2 uA sink brings vcas_c back down.
xlevel_decouple VDDA vcas_c VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=9 l=9 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ about 0.7 pF, low Vt keeps it inverted at ff

* link the level diodes, opened in power-down
xlink_n level_gate pdb level VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xlink_p level_gate pd level VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage

* clamp in power-down
* The photodiode node goes to VSS so that the photocurrent flows to ground and
* not from VDDA. vcas_c goes low as well, so the level diodes start far below
* their working point and recharge the decoupling at once on wake.
xclamp PDIN pd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA at a few mV
xoff_regulator regulator pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xoff_bias ibias pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xoff_level vcas_c pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xoff_mirror mirror pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xoff_level_gate level_gate pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage
xoff_feed feed pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 against leakage

.ends tafslope_conveyor
