* current-mode low-pass filter

.subckt lowpass VDDA VSS IN OUT NB PBC

* mixer load, referred to VDDA
* 1.3 Mohm with 45 fF and the mixer drain: first pole at 1.8 MHz
xr1 VDDA IN VDDA sky130_fd_pr__res_xhigh_po_0p35 l=176
* drawn as two halves in common centroid with the other channel's
xc1a IN VDDA sky130_fd_pr__cap_mim_m3_1 w=2.3 l=4.6
xc1b IN VDDA sky130_fd_pr__cap_mim_m3_1 w=2.3 l=4.6

* first buffered section
* gm/ID 24 at 26 nA/um, L=1
* The follower bodies sit on their sources, each in its own p-well over a deep n-well
* that the drawn core carries, so body effect leaves n3 its headroom at ss_cold.
xf1 VDDA IN f1 f1 sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
* 1 uA from NB
xs1 f1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xr2 f1 n2 VDDA sky130_fd_pr__res_xhigh_po_0p35 l=125
* pole at 1.8 MHz
xc2a n2 VDDA sky130_fd_pr__cap_mim_m3_1 w=3.25 l=6.5
xc2b n2 VDDA sky130_fd_pr__cap_mim_m3_1 w=3.25 l=6.5

* second buffered section
* gm/ID 24, L=1, body on source over the deep n-well
xf2 VDDA n2 f2 f2 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* 0.5 uA from NB
xs2 f2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xr3 f2 n3 VDDA sky130_fd_pr__res_xhigh_po_0p35 l=125
* with the output gate: pole at 1.8 MHz
xc3a n3 VDDA sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xc3b n3 VDDA sky130_fd_pr__cap_mim_m3_1 w=2 l=4

* voltage back to current
* The output device is wide so that it stays in weak inversion: its 1/gm is then a
* small, stable part of the degeneration, and gain and output current vary little
* over corners (3.5 to 3.9, 0.84 to 1.05 uA).
xrs VDDA ps VDDA sky130_fd_pr__res_xhigh_po_0p35 l=28
* The kit's poly resistor model let the solver put ps at -9 kV in one operating point at
* ss_cold, with the output device off. This n+ diode to VSS, reverse-biased in operation,
* gives the node a path that rules that solution out.
xdps VSS ps sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
* gm/ID 17 at 57 nA/um, L=2
xout pd n3 ps VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* W/L 8, narrow because its gate and well ride on the supply and every fF from them to X
* stores 13 MHz ripple; PBC sits low enough to leave the output device 0.17 V at ss.
* short, so that it loads X little when X leaves its range; the body sits on the source in its own well
xcas OUT PBC pd pd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends lowpass
