* tafslope converter rig: supplies, clock, reset, reference and the macro

* KLU solves these 400-node transients about a quarter faster than SPARSE.
* reltol 1e-4 holds the MSB trip within 1 ns of a 0.5 ns-step run; 1e-3 was 11 ns off.
* Gear, because trapezoidal integration rings on a current into a capacitor held in reset.
.options klu method=gear reltol=1e-4

.include ../analog/tafslope_core.spice
.include ../analog/tafslope_conveyor.spice
.include ../analog/tafslope_refmirror.spice
.include ../analog/tafslope_comparator.spice
.include ../analog/tafslope_bias.spice
.include ../analog/tafslope_drivers.spice
.include ../analog/tafslope.spice

* supplies, VDDD apart from VDDA by vddd_offset
.param vddd_offset=0
vvdda vdda_src 0 pwl(0 0 2u {vdd})
rvdda vdda_src vdda 1
vvddd vddd_src 0 pwl(0 0 2u {vdd + vddd_offset})
rvddd vddd_src vddd 1
cvdda vdda 0 100p
cvddd vddd 0 100p

* 1 MHz clock and reset, 1 ns edges
* The clock pin is driven straight from its source. A 50 ohm source into 20 fF put a 1 ps pole
* on every edge and cost the solver about a tenth of a conversion's time points.
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_src 0 pwl(0 0 5u 0 5.001u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 20f

* reference current from the analog supply, with its pin capacitance; the
* diode gives the source its compliance when the pin is switched off
iiref vdda iref_src 0.5u
diref iref_src vdda dclamp
.model dclamp d is=1e-15
viref iref_src iref 0
ciref iref 0 1p

* macro
xdut vdda vddd 0 pdin iref clk rst_n pd start code7 code6 code5 code4 code3 code2 code1 code0 done tafslope
ccode7 code7 0 50f
ccode6 code6 0 50f
ccode5 code5 0 50f
ccode4 code4 0 50f
ccode3 code3 0 50f
ccode2 code2 0 50f
ccode1 code1 0 50f
ccode0 code0 0 50f
cdone done 0 50f
