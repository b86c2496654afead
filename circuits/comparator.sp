* comparator: ac-coupled preamplifier with offset storage, hysteresis latch, logic output

.subckt comparator VDDA VSS CMPIN RAMP CMPOUT NB NBC PB PBC PD PRE

* The inputs are coupled onto the pair gates g1 and g2, which are set during PRE by
* feedback from the load taps h1 and h2. The pair then works at one level for any
* input from 0.45 to 1.15 V, which no direct NMOS or PMOS pair does at 1.62 V with
* this kit's PMOS threshold. NBC and PBC are not used: the sinks have no room for
* a cascode at 1.62 V.

* power-down inverter
* L=0.5 on every logic device that is off with PD high: L=0.15 leaks 30 nA/um at ff, 70 C
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpdp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* precharge drivers
* The offset storage switches take the first two stages and the precharge switch
* the slow last three, so g1 and g2 are released while CMPIN still sits on RAMP.
xpre1n prex PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpre1p prex PRE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpre2n prey prex VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpre2p prey prex VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpre3n preb prey VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpre3p preb prey VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpre4n prea preb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpre4p prea preb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpre5n prec prea VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpre5p prec prea VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* precharge switch
* Each dummy turns on after its switch turns off (prec after prea, prea after preb).
xswn CMPIN prea RAMP VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xswp CMPIN preb RAMP VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdmn CMPIN prec CMPIN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdmp CMPIN prea CMPIN VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* input coupling
* 128 fF: 0.78 of the input reaches the gates against their 36 fF
xcc1 CMPIN g1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xcc2 RAMP g2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* offset storage, pmos alone because the taps sit above 1.25 V
xos1 g1 prex h1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xos2 g2 prex h2 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xod1 g1 prey g1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xod2 g2 prey g2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* preamplifier
* gm/ID 13 at 2.2 uA/um, gain 9 into the loads; offset is stored, so the pair is small
xm1 o1 g1 t1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xm2 o2 g2 t1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* 30 uA from NB (W=2k L=2)
xmt1 t1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=2 ad=8.7 as=11.6 pd=31.74 ps=42.32 nf=6
* 2 x 15 kohm a side: 0.5 V drop keeps the second pair saturated at 1.62 V, the taps set g at half of it
xr1a VDDA h1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
xr1b h1 o1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
xr2a VDDA h2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
xr2b h2 o2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2

* latch with hysteresis
* short wide pair: 2 uA/um keeps its tail out of triode at 1.62 V
xm5 a o1 t2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xm6 b o2 t2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* 15 uA from NB
xmt2 t2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 ad=5.8 as=5.8 pd=21.16 ps=21.16 nf=3
* short pmos loads for speed, cross pairs 1.2x the diodes: 0.3 to 0.5 mV of hysteresis at the input
xm7 a a VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm8 b b VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm9 a b VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 nf=1
xm10 b a VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 nf=1
* 1 uA bleeds keep the off side conducting, so it never rises to the rail
xm15 a NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm16 b NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* rail-to-rail output
* header cuts the short mirror devices off with PD high
xhd vo PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xm11 d a vo VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm12 e b vo VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* L=0.5 for the mirror, which sets the latch's systematic offset
xm13 e e VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 nf=1
xm14 d e VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 nf=1
xoutn CMPOUT d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xoutp CMPOUT d VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* power-down clamps: latch nodes high, output node low, so no inverter sits half on
xpda a pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpdb b pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpdd d PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

.ends
