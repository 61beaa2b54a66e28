* tafslope extremes: dark and overrange inputs, whole converter

.include rig.spice
.param iref_dc=0.5u t0=12u period=50u levels=3 first=0 step=0
.csparam t0={t0}
.csparam period={period}
.csparam vdd={vdd}
.csparam levels={levels}
.csparam first={first}
.csparam step={step}
.csparam tstop={t0+levels*period}
.csparam max_step=10n

* photodiode: dark, then six times the reference, then dark again
cpd pdin 0 5p
rpd pdin 0 1g
iph pdin 0 pwl(0 0
+ {t0+1*period-4u} 0 {t0+1*period-3.9u} {6*iref_dc}
+ {t0+2*period-4u} {6*iref_dc} {t0+2*period-3.9u} 0)

* START once a period, PD held low
vstart start_src 0 pulse(0 {vdd} {t0+0.2u} 1n 1n 1u {period})
rstart start_src start 1k
cstart start 0 20f
vpd pd_src 0 0
rpd_in pd_src pd 1k
cpd_in pd 0 20f

.include readout.spice
.end
