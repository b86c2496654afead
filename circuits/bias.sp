.include mixer_bias.sp

.subckt bias VDDA VSS IBIAS PD HOLDV CLK1 VSIG VGB VGR NB NBC PB PBC

* power-down drive
xpd_p pd_n PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpd_n pd_n PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xoff_p off pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_n off pd_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* hold drive: nor of PD and HOLDV
xnor_p1 nor_mid PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnor_p2 hold_n HOLDV nor_mid VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnor_n1 hold_n PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnor_n2 hold_n HOLDV VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xhold_p hold hold_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xhold_n hold hold_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* master diode
* Every device on IBIAS is degenerated, because the master's own noise is the same
* fraction of every bias current and reaches the mixer current unfiltered. The
* resistors are triode nmos with the gate on VDDA, matched to the master by width,
* since poly resistors here can give a false operating point. IBIAS then sits at
* 0.96 V at ss_cold.
* gm/ID 18 at L=2, 0.5 uA/um: the nb unit, 4 um2 against flicker noise
xmaster IBIAS IBIAS master_foot VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 200 kohm: 0.19 V at 1 uA, gm R of 3.6. More would leave the pb sink in triode
* at ss_cold, where PB sits at 0.42 V.
xmaster_drop1 master_foot VDDA master_drop_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmaster_drop2 master_drop_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* pmos line
* The lines run at 5 uA on five units each to slew their consumers' gates at wake.
* five master units
xpb_sink PB IBIAS pb_sink_foot VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=1.74 as=1.74 pd=13.7 ps=13.7 nf=5
* five master degenerations in parallel
xpb_sink_drop1a pb_sink_foot VDDA pb_sink_mid1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=9 ad=0.122 as=0.244 pd=1.42 ps=2.84 nf=2
xpb_sink_drop1b pb_sink_mid1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=9 ad=0.122 as=0.244 pd=1.42 ps=2.84 nf=2
xpb_sink_drop2a pb_sink_foot VDDA pb_sink_mid2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=9 ad=0.122 as=0.244 pd=1.42 ps=2.84 nf=2
xpb_sink_drop2b pb_sink_mid2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=9 ad=0.122 as=0.244 pd=1.42 ps=2.84 nf=2
xpb_sink_drop3a pb_sink_foot VDDA pb_sink_mid3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpb_sink_drop3b pb_sink_mid3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* gm/ID 10.5 at L=2, 0.5 uA/um
xpb_diode PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=2 ad=1.74 as=1.74 pd=13.7 ps=13.7 nf=5

* start-up help on the pmos line, while a pb unit carries under half its current
xpb_sense pb_sense PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* half a master unit, with twice its degeneration
xpb_sense_half pb_sense IBIAS pb_sense_foot VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpb_sense_drop1 pb_sense_foot VDDA pb_sense_drop_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpb_sense_drop2 pb_sense_drop_1 VDDA pb_sense_drop_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpb_sense_drop3 pb_sense_drop_2 VDDA pb_sense_drop_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpb_sense_drop4 pb_sense_drop_3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpb_help_p pb_help pb_sense VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpb_help_n pb_help pb_sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpb_help_switch PB pb_help pb_help_foot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* about 10 uA while the help is on
xpb_help_sink pb_help_foot IBIAS pb_help_source VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 nf=1
xpb_help_drop1 pb_help_source VDDA pb_help_mid VSS sky130_fd_pr__nfet_01v8 W=4.2 L=9 ad=1.22 as=1.22 pd=8.98 ps=8.98 nf=1
xpb_help_drop2 pb_help_mid VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=9 ad=1.22 as=1.22 pd=8.98 ps=8.98 nf=1

* nmos line
xnb_source NB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=2 ad=1.74 as=1.74 pd=13.7 ps=13.7 nf=5
xnb_diode NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=1.74 as=1.74 pd=13.7 ps=13.7 nf=5

* start-up help on the nmos line, while an nb unit carries under half its current
xnb_sense nb_sense NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnb_sense_half nb_sense PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnb_help_p nb_help nb_sense VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnb_help_n nb_help nb_sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnb_help_switch NB nb_help nb_help_head VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnb_help_source nb_help_head PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=2 ad=2.9 as=3.48 pd=22.9 ps=27.5 nf=10

* nmos cascode line: an nb unit above 200 kohm at 1 uA
xnbc_source NBC PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnbc_diode NBC NBC nbc_foot VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnbc_drop nbc_foot VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=27

* pmos cascode line: a pb unit below 240 kohm at 1 uA, low enough for the narrow lowpass cascodes
xpbc_drop VDDA pbc_head VSS sky130_fd_pr__res_xhigh_po_0p35 L=32
xpbc_diode PBC PBC pbc_head VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpbc_sink PBC NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* decoupling
xnb_cap NB VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xnbc_cap NBC VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xpb_cap VDDA PB sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xpbc_cap VDDA PBC sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* power-down clamps
xclamp_ibias IBIAS off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_nb NB off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_nbc NBC off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_pb PB pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_pbc PBC pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_pb_sense pb_sense off VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xclamp_nb_sense nb_sense pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* VSIG hold switch
xhold_switch_n VSIG hold VGB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xhold_switch_p VSIG hold_n VGB VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* mixer gate bias, its loop closed here
xmixer_bias VDDA VSS CLK1 PD PB VGB VGR VGR mixer_bias
.ends
