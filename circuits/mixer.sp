* subthreshold mixer

.subckt mixer DRAIN VSIG CLK VSS
* gm/ID 24 at 16 nA/um, L=2.5: weak inversion for the exponential law; the bias replica copies this device
xmixer DRAIN VSIG CLK VSS sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
.ends mixer
