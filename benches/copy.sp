* tafslope_conveyor testbench: copy linearity, wake and power-down current

.include ../analog/tafslope_bias.spice
.include ../analog/tafslope_conveyor.spice

* integrate with gear
* Trapezoidal integration rings on the current into C1 while C1 is held in reset.
.option method=gear

.param iph=0

* supply the two blocks alone on vdda and the loads on vload
Vsupply vdda 0 {vdd}
Vload vload 0 {vdd}

* hold PD for 2 us, then release it
Vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vpdb pdb_src 0 pwl(0 0 2u 0 2.001u {vdd})
Rpd pd_src pd 1k
Rpdb pdb_src pdb 1k
Cpd pd 0 20f
Cpdb pdb 0 20f

* bias with the comparator and refmirror diodes as loads
Xbias vdda 0 ib_conv ib_comp ib_ref pd pdb tafslope_bias
XCOMP ib_comp ib_comp vload vload sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF ib_ref ib_ref vload vload sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* model the photodiode
Iph pdin 0 {iph}
Cphoto pdin 0 5p
Rshunt pdin 0 1g

* convey
Xconveyor vdda 0 pdin icopy vcas_c ib_conv pd pdb tafslope_conveyor

* load the copy like the core does
* The steering cascode feeds C1 and its reset switch, and the dump cascode and the C2 dummy stay off.
XSTEER drain vcas_c icopy vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUMP 0 vload icopy vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTWIN 0 vload icopy vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ipedestal vload icopy 0.125u $ the core's pedestal segment, which also feeds the copy node
Cwire_icopy icopy 0 20f $ wire load estimate, as in the top level
Cwire_vcas vcas_c 0 20f $ wire load estimate to the drivers
Vsense drain c1 0
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XRESET c1 rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release the reset for one sample period, 20 to 21 us
Vrst rst_src 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 21.001u 0 21.002u {vdd})
Rrst rst_src rst 1k
Crst rst 0 10f

.control
save i(vsense) i(vsupply) v(icopy) v(xconveyor.gate)
let levels = vector(5) * 0.5u
let copies = vector(5)
let k = 0
while k < 5
  let level = levels[k]
  alterparam iph=$&level
  reset
  tran 2n 22u

  * measure the power-down current of both blocks at full-scale light
  if k = 4
    meas tran idle avg i(vsupply) from=1u to=2u
    let idle_na = -idle * 1e9
    echo "pd_current_na = $&idle_na"
  end

  * time the wake by the last exit from 0.8 nA on the copy and 1 mV on M1's gate
  meas tran copy_final avg i(vsense) from=18u to=19.9u
  meas tran gate_final avg v(xconveyor.gate) from=18u to=19.9u
  let copy_error = abs(i(vsense) - copy_final)
  let gate_error = abs(v(xconveyor.gate) - gate_final)
  meas tran copy_last when copy_error=0.8n cross=last from=2u to=19.9u
  meas tran gate_last when gate_error=1m cross=last from=2u to=19.9u
  let wake_us = (copy_last - 2u) * 1e6
  let gate_us = (gate_last - 2u) * 1e6
  echo "wake_settle_us = $&wake_us"
  echo "gate_settle_us = $&gate_us"

  * take the charge of the sample period as an average current
  meas tran charge integ i(vsense) from=20.001u to=21.001u
  meas tran node find v(icopy) at=20.5u
  meas tran drawn avg i(vsupply) from=18u to=19.9u
  let supply_ua = -drawn * 1e6
  echo "supply_ua = $&supply_ua"
  let copies[k] = charge / 1u
  let copy_ua = copies[k] * 1e6
  echo "copy_ua = $&copy_ua"
  echo "icopy_v = $&node"
  let k = k + 1
end

* fit the end points and report the worst error in percent of full scale
let span = copies[4] - copies[0]
let line = copies[0] + span * levels / levels[4]
let error_pct = 100 * abs(copies - line) / span
let worst = vecmax(error_pct)
let gain = span / levels[4]
echo "copy_gain = $&gain"
echo "copy_err_pct = $&worst"
.endc

.end
