* current-mode low-pass filter

.subckt lowpass VDDA VSS IN OUT NB PBC

* mixer load, referred to VDDA
xr1 VDDA IN VDDA sky130_fd_pr__res_xhigh_po_0p35 l=176
xc1 IN VDDA sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* first buffered section
xf1 VDDA IN f1 f1 sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
xs1 f1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xr2 f1 n2 VDDA sky130_fd_pr__res_xhigh_po_0p35 l=88
xc2 n2 VDDA sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* second buffered section
xf2 VDDA n2 f2 f2 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xs2 f2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xr3 f2 n3 VDDA sky130_fd_pr__res_xhigh_po_0p35 l=88
xc3 n3 VDDA sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* voltage back to current
xrs VDDA ps VDDA sky130_fd_pr__res_xhigh_po_0p35 l=40
xout pd n3 ps VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xcas OUT PBC pd pd sky130_fd_pr__pfet_01v8 W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
.ends lowpass
