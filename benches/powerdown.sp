* tafslope powerdown: supply current with PD high, dark, at the fast corner

.include rig.spice

* dark photodiode
cpd pdin 0 5p
rpd pdin 0 1g
iph pdin 0 0

* PD high from power-up, no START
vstart start_src 0 0
rstart start_src start 1k
cstart start 0 20f
vpd pd_src 0 pwl(0 0 2u {vdd})
rpd_in pd_src pd 1k
cpd_in pd 0 20f

.tran 10n 60u
.meas tran idda avg i(vvdda) from=40u to=60u
.meas tran iddd avg i(vvddd) from=40u to=60u
.meas tran iiref avg i(viref) from=40u to=60u
.meas tran vdda_na param='-idda*1e9'
.meas tran vddd_na param='-iddd*1e9'
.meas tran iref_pin_na param='iiref*1e9'
.meas tran idd_na param='(-idda - iddd)*1e9'
.end
