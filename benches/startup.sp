* tafslope_bias testbench: start-up from PD release and from a supply ramp

.include ../analog/tafslope_bias.spice

* integrate with gear
* Trapezoidal integration rings on the sense currents once the bias has settled.
.option method=gear

* load the bias like the blocks do
* The conveyor's input diode drives twelve more units, and the comparator and refmirror diodes drive their mirrors.
.subckt conveyor_unit d g
XTOP d g tap 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBOTTOM tap g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
.subckt bias_loads VDD ib_conv ib_comp ib_ref
XDIODE1 ib_conv ib_conv conveyor_unit
XDIODE2 ib_conv ib_conv conveyor_unit
XDIODE3 ib_conv ib_conv conveyor_unit
XDIODE4 ib_conv ib_conv conveyor_unit
XDIODE5 ib_conv ib_conv conveyor_unit
XSINK1 VDD ib_conv conveyor_unit
XSINK2 VDD ib_conv conveyor_unit
XSINK3 VDD ib_conv conveyor_unit
XSINK4 VDD ib_conv conveyor_unit
XSINK5 VDD ib_conv conveyor_unit
XSINK6 VDD ib_conv conveyor_unit
XSINK7 VDD ib_conv conveyor_unit
XSINK8 VDD ib_conv conveyor_unit
XSINK9 VDD ib_conv conveyor_unit
XSINK10 VDD ib_conv conveyor_unit
XSINK11 VDD ib_conv conveyor_unit
XSINK12 VDD ib_conv conveyor_unit
XCOMP ib_comp ib_comp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOMPG VDD ib_comp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XREF ib_ref ib_ref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFG VDD ib_ref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* release PD at 2 us with the supply up
.param case1=1 case2=0
Vsupply1 vdd1 0 {vdd*case1}
Vpd1 pd1_src 0 pwl(0 {vdd*case1} 2u {vdd*case1} 2.001u 0)
Vpdb1 pdb1_src 0 pwl(0 0 2u 0 2.001u {vdd*case1})
Rpd1 pd1_src pd1 1k
Rpdb1 pdb1_src pdb1 1k
Cpd1 pd1 0 20f
Cpdb1 pdb1 0 20f
Xbias1 vdd1 0 conv1 comp1 ref1 pd1 pdb1 tafslope_bias
Vconv1 conv1 conv_load1 0
Vcomp1 comp1 comp_load1 0
Vref1 ref1 ref_load1 0
Xload1 vdd1 conv_load1 comp_load1 ref_load1 bias_loads

* ramp the supply from 0 in 10 us with PD low and pdb on the supply
Vsupply2 vdd2_src 0 pwl(0 0 10u {vdd*case2})
Rsupply2 vdd2_src vdd2 1
Cdecouple2 vdd2 0 100p
Rpd2 pd2 0 1k
Rpdb2 vdd2 pdb2 1k
Cpd2 pd2 0 20f
Cpdb2 pdb2 0 20f
Xbias2 vdd2 0 conv2 comp2 ref2 pd2 pdb2 tafslope_bias
Vconv2 conv2 conv_load2 0
Vcomp2 comp2 comp_load2 0
Vref2 ref2 ref_load2 0
Xload2 vdd2 conv_load2 comp_load2 ref_load2 bias_loads

.control
save i(vconv1) i(vcomp1) i(vref1) i(vconv2) i(vcomp2) i(vref2)

* run each case alone, the other one unpowered, and time the slowest load to 1%
tran 5n 40u
let latest = 0
foreach load conv comp ref
  meas tran final avg i(v{$load}1) from=35u to=40u
  let error = abs(i(v{$load}1) / final - 1)
  meas tran last when error=0.01 cross=last
  if last > latest
    let latest = last
  end
  let current = abs(final) * 1e6
  echo "ib_{$load}_ua = $&current"
end
let settle = (latest - 2u) * 1e6
echo "settle_us = $&settle"

alterparam case1=0
alterparam case2=1
reset
tran 5n 40u
let latest = 0
foreach load conv2 comp2 ref2
  meas tran final avg i(v$load) from=35u to=40u
  let error = abs(i(v$load) / final - 1)
  meas tran last when error=0.01 cross=last
  if last > latest
    let latest = last
  end
end
let settle = (latest - 10u) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc

.end
