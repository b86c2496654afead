.subckt tia VDDA VSS PDIN VSIG VGB NB NBC PB PBC PD

* power-down drive
xpd_p pd_n PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpd_n pd_n PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xoff_p off pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_n off pd_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* gain stage
* gm/ID 18 at L=0.15, 1.7 uA/um: 3.3 mS for 180 uA with 70 fF of gate
xinput fold PDIN VSS VSS sky130_fd_pr__nfet_01v8 W=104 L=0.15 ad=15.1 as=18.8 pd=106 ps=133 nf=8
* L=0.25 for gm/gds 58, 2.8 uA/um
xcascode out cascode_gate fold VSS sky130_fd_pr__nfet_01v8 W=64 L=0.25 ad=9.28 as=13.9 pd=65.2 ps=97.7 nf=4
* gm/ID 7.4 and 8.6 at L=0.5: small drains on the output, 0.35 V across the source
xload_cascode out load_cascode load_mid VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=5.8 as=8.7 pd=41.2 ps=61.7 nf=4
xload load_mid load_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=56 L=0.5 ad=8.12 as=12.2 pd=57.2 ps=85.7 nf=4

* feedback resistor, 40 kohm in two native halves
* Native devices are used because a 1.8 V nmos with its source near 0.7 V would
* need a gate above VDDA at ss_cold. Each half is 20 kohm with its gate 0.38 V
* above the channel.
xfeedback1 out feedback_gate feedback_mid VSS sky130_fd_pr__nfet_03v3_nvt W=0.5 L=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xfeedback2 feedback_mid feedback_gate PDIN VSS sky130_fd_pr__nfet_03v3_nvt W=0.5 L=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* 24 fF: 65 deg of phase margin and 180 MHz closed loop at tt, and 59 deg at ss, 0 C with
* fast passives, the worst crossing
xfeedback_cap out PDIN sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3

* feedback gate bias
* The diode chain repeats the feedback device and hangs from the resistor midpoint,
* so the overdrive is fixed by 0.5 uA and the channel stays linear up to 5 uA.
xgate_source1 gate_source PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xgate_source2 feedback_gate PB gate_source VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xgate_diode1 feedback_gate feedback_gate gate_chain1 VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xgate_diode2 gate_chain1 feedback_gate gate_chain2 VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xgate_diode3 gate_chain2 feedback_gate gate_chain3 VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xgate_diode4 gate_chain3 feedback_gate feedback_mid VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* load bias
* 5 uA diode at L=0.5, about 36 times into the load
xload_sink load_gate NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=1.74 as=1.74 pd=13.7 ps=13.7 nf=5
xload_diode load_gate load_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.9 L=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 nf=1
* 90 kohm: 0.45 V across the load source
xload_drop VDDA load_head VSS sky130_fd_pr__res_xhigh_po_0p35 L=12.3
xload_cascode_diode load_cascode load_cascode load_head VDDA sky130_fd_pr__pfet_01v8 W=1.4 L=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
xload_cascode_sink load_cascode NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=1.74 as=1.74 pd=13.7 ps=13.7 nf=5
* The load gates must be quiet at 20 MHz: without these caps the output sees 0.3 pF.
xload_cap VDDA load_gate sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xload_cascode_cap VDDA load_cascode sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* nmos cascode bias
* copy of the cascode at its density, 150 kohm below it: 0.3 V across the input device
xcascode_source cascode_gate PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
xcascode_copy cascode_gate cascode_gate cascode_foot VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.25 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1
xcascode_drop cascode_foot VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.3
xcascode_cap cascode_gate VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* output buffer
* The mixer gates behind the coupling capacitor would add 0.3 pF to the amplifier
* output. A native follower isolates them and keeps its source near the output level.
* gm/ID 16 at 42 uA: its pole sits near 500 MHz behind the coupling load
xbuffer buffer_head out buffer VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 ad=1.45 as=2.9 pd=10.6 ps=21.2 nf=2
* series switch: the native device leaks between the rails in power-down without it
xbuffer_switch buffer_head off VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* gm/ID 13 at L=0.5, 5 uA/um: a small drain on the buffer node
xbuffer_tail buffer buffer_gate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=1.45 as=2.9 pd=10.6 ps=21.2 nf=2
xbuffer_source buffer_gate PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.6 ps=10.6 nf=1
xbuffer_diode buffer_gate buffer_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* coupling to the mixer gates
* 1.5 pF and 72 kohm: corner 1.2 MHz with both mixer gates and the wire on VSIG
xcoupling buffer VSIG sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
xvsig_bias VSIG VGB VSS sky130_fd_pr__res_xhigh_po_0p35 L=9.8

* power-down clamps
xclamp_load load_gate pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_load_cascode load_cascode pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_cascode cascode_gate off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_buffer buffer_gate off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_feedback feedback_gate off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends
