* tafslope: top level

.subckt tafslope VDDA VDDD VSS PDIN IREF CLK RST_N PD START CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* control logic, co-simulated; vector bits are listed from the top bit down
acontrol_in [trip PD START RST_N CLK] [dtrip dpd dstart drst_n dclk] tafslope_logic_in
acontrol [dtrip dpd dstart drst_n dclk]
+ [ddone dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dclrb darm dmsb dsamp dinit] tafslope_logic
acontrol_out [dinit dsamp dmsb darm dclrb] [init samp msb arm clrb] tafslope_logic_out
acode_out [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone]
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE] tafslope_logic_out
.model tafslope_logic d_cosim simulation="$ROOT/build/rtl/tafslope_cosim.so"
* the logic runs on VDDD, which benches may set apart from vdd by vddd_offset
.model tafslope_logic_in adc_bridge in_low={(vdd + vddd_offset)/2} in_high={(vdd + vddd_offset)/2} rise_delay=100p fall_delay=100p
.model tafslope_logic_out dac_bridge out_low=0 out_high={vdd + vddd_offset} t_rise=100p t_fall=100p

* analog blocks
xbias VDDA VSS ib_conv ib_comp ib_ref pda pdab tafslope_bias
xrefmirror VDDA VSS IREF vbp vbpc vcas_u ib_ref pda pdab tafslope_refmirror
xconveyor VDDA VSS PDIN icopy vcas_c ib_conv pda pdab tafslope_conveyor
xcomparator VDDA VSS d1 d2 tail vbf cmp ib_comp pda pdab tafslope_comparator
xdrivers VDDD VDDA VSS PD init samp msb arm clrb cmp vcas_u vcas_c gu1 gu2 gud gc1 gcd rst1 rst2 trip pda pdab
+ tafslope_drivers
xcore VDDA VSS c1 c2 vbp vbpc gu1 gu2 gud icopy gc1 gcd rst1 rst2 vbf f1 f2 d1 d2 tail tafslope_core

* wire load estimates between the blocks
cw_cmp cmp VSS 10f
cw_trip trip VSS 10f
cw_gu1 gu1 VSS 15f
cw_gu2 gu2 VSS 15f
cw_gud gud VSS 15f
cw_gc1 gc1 VSS 15f
cw_gcd gcd VSS 15f
cw_rst1 rst1 VSS 10f
cw_rst2 rst2 VSS 10f
cw_icopy icopy VSS 20f
cw_pda pda VSS 30f
cw_pdab pdab VSS 30f
.ends tafslope
