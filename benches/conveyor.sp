* tafslope_conveyor testbench: loop gain at M1's gate

.include ../analog/tafslope_bias.spice
.include ../analog/tafslope_conveyor.spice

.param iph=0

* supply and hold PD low
Vsupply vdda 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Rpdb vdda pdb 1k

* bias with the comparator and refmirror diodes as loads
Xbias vdda 0 ib_conv ib_comp ib_ref pd pdb tafslope_bias
XCOMP ib_comp ib_comp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF ib_ref ib_ref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* model the photodiode
Iph pdin 0 {iph}
Cpd pdin 0 5p
Rshunt pdin 0 1g

* convey
Xconveyor vdda 0 pdin icopy vcas_c ib_conv pd pdb tafslope_conveyor

* load the copy like the core does
* The steering cascode feeds 3 pF held near 0.3 V, and the dump cascode and the C2 dummy stay off.
* The pedestal segment feeds the copy node at all times, so with no light the
* node stays filled as in the macro.
XSTEER top vcas_c icopy vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUMP 0 vdda icopy vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTWIN 0 vdda icopy vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_icopy icopy 0 20f $ wire load estimate, as in the top level
Ipedestal vdda icopy 0.125u $ the core's pedestal segment
Cwire_vcas vcas_c 0 20f $ wire load estimate to the drivers
XCAP top 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
Rhold top hold 10k
Vhold hold 0 0.3

* start the operating point from the running bias
* The reference also solves with zero current, and its start-up kick does nothing in a DC solution.
.nodeset v(xbias.nbias)=0.55 v(xbias.pbias)={vdd-1.1}

* inject AC current at both ends of M1's gate lead
Iregulator 0 xconveyor.regulator dc 0 ac 0
Igate 0 xconveyor.gate dc 0 ac 0

.control
save v(xconveyor.regulator) v(xconveyor.gate)

* inject at each end in turn, at no light and at full scale
* With a the regulator output and b the gate, the two runs give the transfer
* matrix [va1 va2; vb1 vb2]. Nothing but the gate resistor drives the gate, which fixes
* its conductance, and the loop gain at the gate is then
* vb1 (vb1 - va2) / (va1 vb2 - vb1^2). A current source across a series
* resistor is the Norton form of a series voltage injection, so this is
* Middlebrook's double injection without cutting the net.
foreach level 0 2u
  alterparam iph=$level
  reset
  alter iregulator acmag=1
  alter igate acmag=0
  ac dec 40 100 1g
  let va1 = v(xconveyor.regulator)
  let vb1 = v(xconveyor.gate)
  set first = $curplot
  alter iregulator acmag=0
  alter igate acmag=1
  ac dec 40 100 1g
  let va2 = v(xconveyor.regulator)
  let vb2 = v(xconveyor.gate)
  let va1 = {$first}.va1
  let vb1 = {$first}.vb1
  let loop = vb1 * (vb1 - va2) / (va1 * vb2 - vb1 * vb1)
  let gain = abs(loop)
  let phase = 180 / pi * cph(loop)

  * read the margin at the last unity crossing
  let dc_gain = gain[0]
  echo "loop_gain_dc = $&dc_gain"
  if vecmax(gain) > 1
    meas ac unity when gain=1 fall=last
    meas ac phase_unity find phase at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity / 1e6
    echo "unity_mhz = $&unity_mhz"
  else
    * a loop gain under 1 at every frequency has no crossing, reported as 180
    let margin = 180
  end
  echo "phase_margin_deg = $&margin"
end
.endc

.end
