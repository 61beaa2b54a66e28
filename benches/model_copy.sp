* tafslope model copy: conveyor copy at five photocurrents in one run

.include ../analog/tafslope_bias.spice
.include ../analog/tafslope_conveyor.spice
.options method=gear

* supply the two blocks alone on vdda and the loads on vload
Vsupply vdda 0 {vdd}
Vload vload 0 {vdd}

* release PD at 1 us
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpdb pdb_src 0 pwl(0 0 1u 0 1.001u {vdd})
Rpd pd_src pd 1k
Rpdb pdb_src pdb 1k
Cpd pd 0 20f
Cpdb pdb 0 20f

* bias with the comparator and refmirror diodes as loads
Xbias vdda 0 ib_conv ib_comp ib_ref pd pdb tafslope_bias
XCOMP ib_comp ib_comp vload vload sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF ib_ref ib_ref vload vload sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* photodiode, stepped by 0 .. 4 Iref just after each sample
Vmonitor pdin photo 0
Iph photo 0 pwl(0 0 7.1u 0 7.101u 0.5u 12.1u 0.5u 12.101u 1u 17.1u 1u 17.101u 1.5u 22.1u 1.5u 22.101u 2u)
Cphoto pdin 0 5p
Rshunt pdin 0 1g

* convey
Xconveyor vdda 0 pdin icopy vcas_c ib_conv pd pdb tafslope_conveyor

* load the copy as the copy bench does
XSTEER drain vcas_c icopy vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUMP 0 vload icopy vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTWIN 0 vload icopy vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.param pedestal=0.125u
.csparam pedestal={pedestal}
Ipedestal vload icopy {pedestal} $ the core's pedestal segment
Cwire_icopy icopy 0 20f $ wire load estimate
Cwire_vcas vcas_c 0 20f $ wire load estimate
Vsense drain c1 0
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XRESET c1 rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample for 1 us, 3.9 us after each step and 5 us after wake
Vrst rst_src 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 7.001u 0 7.002u {vdd}
+ 11u {vdd} 11.001u 0 12.001u 0 12.002u {vdd} 16u {vdd} 16.001u 0 17.001u 0 17.002u {vdd}
+ 21u {vdd} 21.001u 0 22.001u 0 22.002u {vdd} 26u {vdd} 26.001u 0 27.001u 0 27.002u {vdd})
Rrst rst_src rst 1k
Crst rst 0 10f

.control
save i(vsense) i(vmonitor)
echo model_copy: transient to 27.1 us
tran 1n 27.1u 0 5n

* take each sample's charge and photocurrent as average currents
let pedestal_ua = pedestal*1e6
echo pedestal_ua = $&pedestal_ua
let start = 6.001u
foreach level 0 1 2 3 4
  let finish = start + 1u
  meas tran charge integ i(vsense) from=$&start to=$&finish
  meas tran photo avg i(vmonitor) from=$&start to=$&finish
  let copy_ua = charge/1u*1e6
  let level_ua = photo*1e6
  echo level_ua = $&level_ua
  echo copy_ua = $&copy_ua
  let start = start + 5u
end
.endc

.end
