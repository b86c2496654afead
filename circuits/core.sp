* mixers, low-pass filters, current memories and integrators of both channels

.include mixer.sp
.include lowpass.sp
.include replica.sp
.include memory.sp
.include integrator.sp

* PD has no load here: every branch of the core hangs off the bias lines, which are off while PD is high.
.subckt core VDDA VSS VSIG VGR CLK1 CLK2 RAMP CMPIN NB NBC PB PBC PD TRACK PRESET COARSE FINE JOIN CINT XHOLD MUXI MUXQ

* quiet rail
* The switch drivers and the pmos wells around X, G2, G3 and GM1 run from VDDA through a
* 0.8 MHz low-pass referred to VSS, as the memory is, so that 13 MHz supply ripple does not
* reach the stored current through their gate and junction capacitance. It carries only
* switching charge and leakage, and dips by 26 to 38 mV at an edge of FINE, JOIN or a
* mux at ff, 70 C, which it recovers in about 200 ns.
xrq VDDA vddq VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
xcq vddq VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica chain for the fixed branches
* The replica mixer's gate sits on the mixer-bias loop's own replica follower, at the
* level of VGB, so CLK1 coupled through its gate never reaches VGB or VSIG.
xmixr dr VGR CLK1 VSS mixer
xlpr VDDA VSS dr xr NB PBC lowpass
xrep VDDA VSS vddq xr gm1 NBC TRACK replica

* in-phase channel
xmixi di VSIG CLK1 VSS mixer
xlpi VDDA VSS di xi NB PBC lowpass
xmemi VDDA VSS vddq xi xi RAMP gm1 g2i g3i NB NBC PB PRESET COARSE FINE memory
xinti VDDA VSS vddq xi RAMP CMPIN JOIN CINT XHOLD MUXI integrator

* quadrature channel
xmixq dq VSIG CLK2 VSS mixer
xlpq VDDA VSS dq xq NB PBC lowpass
xmemq VDDA VSS vddq xq xq RAMP gm1 g2q g3q NB NBC PB PRESET COARSE FINE memory
xintq VDDA VSS vddq xq RAMP CMPIN JOIN CINT XHOLD MUXQ integrator

.ends core
