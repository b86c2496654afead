* reference for the fixed memory branches, from a replica mixer and low-pass

.subckt replica VDDA VSS VDDQ IN GM1 NBC TRACK

* control drivers, on the quiet rail as the memory's
xtn1 track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xtp1 track_b TRACK VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xtn2 track_t track_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xtp2 track_t track_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* five memory units, diode-connected through their cascode
* each channel's M1 is four of them, so it takes 80 % of the low-pass output
* cascode: gm/ID 20, L=8, five fourths of M1's
xk IN NBC r VSS sky130_fd_pr__nfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* unit: 0.18 uA at L=8, moderate inversion, as M1's
xd1 r IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xd2 r IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xd3 r IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xd4 r IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xd5 r IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* track and hold of the M1 gates
* GM1 follows the replica through the wake step and then holds, so the replica's noise
* and drift stop there and the memory samples cancel what was frozen.
* minimum switch with a half-size dummy: its charge lands before the memory samples, which absorb it
xwt IN track_t GM1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdt GM1 track_b GM1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* 0.5 pF beside 1.1 pF of M1 gates: 1 pA of leakage moves M1 by 20 pA over a measurement
xhold GM1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends replica
