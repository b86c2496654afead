* integrating capacitor and its switches

.subckt integrator VDDA VSS VDDQ X RAMP CMPIN JOIN CINT XHOLD MUX

* control drivers, L=0.5 against leakage with PD high (21 nA each at ff, 70 C, with L=0.15)
* Drivers and pmos wells sit on the quiet rail: from VDDA, the off gates and the wells of
* the switches on X drove 0.23 uA/V of 13 MHz ripple into X.
xjn1 join_b JOIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xjp1 join_b JOIN VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xjn2 join_t join_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xjp2 join_t join_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xrn1 cint_b CINT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrp1 cint_b CINT VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xrn2 cint_t cint_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrp2 cint_t cint_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xhn1 xhold_b XHOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xhp1 xhold_b XHOLD VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xhn2 xhold_t xhold_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xhp2 xhold_t xhold_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xmn1 mux_b MUX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmp1 mux_b MUX VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xmn2 mux_t mux_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmp2 mux_t mux_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* integrating capacitor
* 67 fF, sized with the comparator's input: the mux passes 0.70 to 0.76 of the plate
* voltage to it, and the amplitude spans 31 to 54 LSB over the corners
* two halves, drawn in common centroid with the other channel's
xcinta top VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=5.6
xcintb top VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=5.6

* join, dummies on both sides
xwjn X join_t top VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xwjp X join_b top VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdjn1 X join_b X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdjp1 X join_t X VDDQ sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdjn2 top join_b top VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdjp2 top join_t top VDDQ sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* capacitor to RAMP, dummies on the capacitor side
xwrn top cint_t RAMP VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xwrp top cint_b RAMP VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdrn top cint_b top VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdrp top cint_t top VDDQ sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* X to RAMP, dummies on the X side
xwhn X xhold_t RAMP VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xwhp X xhold_b RAMP VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdhn X xhold_b X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdhp X xhold_t X VDDQ sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* capacitor to the comparator, dummies on the capacitor side
* The mux counts when it closes, and a closing switch draws its whole channel charge
* from the joined node, so the dummies are as large as the switch. Half-size ones left
* the comparator input 4 mV high at ff, 70 C, about 1 LSB common to I and Q.
xwmn top mux_t CMPIN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xwmp top mux_b CMPIN VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdmn top mux_b top VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdmp top mux_t top VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends integrator
