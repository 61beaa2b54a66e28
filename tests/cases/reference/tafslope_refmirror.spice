* tafslope_refmirror: reference mirror and cascode bias
.subckt tafslope_refmirror VDDA VSS IREF vbp vbpc vcas_u ibias pd pdb

* IREF diode behind its power-down switch
* switches are small, their Ron is outside every gate line
XMSI IREF pdb mirror VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion for gm on the pin capacitance at wake; L 16 because the
* mirror output sits at vbp, 0.2 V below the diode at ss and 0.55 V above it at ff
XMN0 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD0 mirror pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS master for the unit, segments and cascode copied from the core
XMN1 sink1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 vbp pdb sink1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM1 master vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMM2 master vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMM3 master vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMM4 master vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMMC vbp vbpc master VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU1 vbp pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire load estimate
Cwire_vbp vbp VSS 30f

* fixed cascode bias from the bias block current
* narrow low-Vt diode, about 0.3 V more Vsg than the cascode it biases
XMB vbpc vbpc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2 vbpc pdb ibias VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 vbpc pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire load estimate
Cwire_vbpc vbpc VSS 30f

* steering cascode on-level
* a standard-Vt diode over a low-Vt cascode puts the steering node about 0.5 V below VDDA
* vcas_u goes to VSS in power-down with the diode opened, so on wake the diode recharges
* the decoupling at a high current instead of a 0.5 uA sink discharging it
XMST top pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA vcas_u vcas_u top VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS3 vcas_u pdb sink3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 sink3 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 vcas_u pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* decoupling against the gate charge of the steering cascodes, about 3.3 pF
* a bigger value settles more slowly after each kick and gives no smaller ramp error
XMD1 VDDA vcas_u VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 VDDA vcas_u VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3 VDDA vcas_u VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD4 VDDA vcas_u VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire load estimate
Cwire_vcas vcas_u VSS 30f

.ends tafslope_refmirror
