* tafslope power: active power at mid-scale, back-to-back conversions

.include rig.spice
.param iph_dc={0.5u*128.5/64}

* photodiode at mid-scale
cpd pdin 0 5p
rpd pdin 0 1g
iph pdin 0 {iph_dc}

* START held high, so conversions follow one another
vstart start_src 0 pwl(0 0 10.2u 0 10.201u {vdd})
rstart start_src start 1k
cstart start 0 20f
vpd pd_src 0 0
rpd_in pd_src pd 1k
cpd_in pd 0 20f

.tran 5n 160u 0 10n
.meas tran idda avg i(vvdda) from=60u to=160u
.meas tran iddd avg i(vvddd) from=60u to=160u
.meas tran second_done_us when v(done)={vdd/2} rise=2 from=60u
.meas tran vdda_ua param='-idda*1e6'
.meas tran vddd_ua param='-iddd*1e6'
.meas tran active_uw param='vdd*(-idda - iddd - iph_dc)*1e6'
.end
