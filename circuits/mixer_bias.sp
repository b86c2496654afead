* The replica's gate (SENSE) and VGB are driven by two matched followers from the
* loop filter. The replica couples about 10 % of CLK1 onto its own gate through its
* 130 fF gate-source capacitance, and this must not reach VGB. The parent joins
* DRIVE to SENSE, and a loop-gain bench breaks the loop there.
.subckt mixer_bias VDDA VSS CLK1 PD PB VGB DRIVE SENSE

* power-down drive
xpd_p pd_n PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpd_n pd_n PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xoff_p off pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_n off pd_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* replica of one mixer
xreplica drain SENSE CLK1 VSS sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1

* replica current up through a pmos diode and back down
* gm/ID 18 at L=0.5, 14 nA/um: 0.82 V diode, so the replica keeps 0.3 V at ss_cold
xdiode drain drain VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1
* 0.13 pF: second loop pole near 2.5 MHz, for 20 MHz rejection
xdrain_cap VDDA drain sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xcopy copy drain VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1
* gm/ID 22 at L=2, 0.12 uA/um
xsink copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreturn filter copy VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* reference: four pb units in series, 250 nA
xreference1 reference1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference2 reference2 PB reference1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference3 reference3 PB reference2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference4 filter PB reference3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* loop filter
* 1.1 pF against 7 uS of replica gm: unity gain near 0.7 MHz
xfilter filter VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* replica follower
* The followers are low-threshold devices: a 1.8 V pmos would need its gate below
* VSS. Each has a normal-threshold tail from PB, which is off in power-down.
* gm/ID 11 at L=1, 0.5 uA/um, same density and drain level as the output follower
xdrive drive_foot filter DRIVE DRIVE sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdrive_foot drive_foot drive_foot VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdrive_tail DRIVE PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
* 1 pF holds the clock feedthrough on the replica gate to 4 mV
xdrive_cap DRIVE VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* output follower
xout out_foot filter VGB VGB sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=2.32 as=3.48 pd=17.2 ps=25.7 nf=4
xout_foot out_foot out_foot VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nf=4
xout_tail VGB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 ad=2.32 as=2.9 pd=18.3 ps=22.9 nf=8
* 17 pF: the mixers' own clock feedthrough on VSIG reaches VGB through the coupling
* resistor, and this keeps it under 50 uV at 20 MHz
xhold1 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold2 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold3 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold4 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold5 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58

* start-up boost of the filter and the replica gate
* Both get a current in proportion to the shortfall of the replica current below
* half its value. A class-A loop alone would slew the filter at 0.2 V/us.
xdetect detect copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
xhalf detect PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xshortfall detect detect VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xboost_pull boost_n detect VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nf=2
xboost_diode boost_n boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The bleed takes the diode fully off once the boost ends. Without it the mirrors
* leak a decaying current into the filter for microseconds.
xboost_bleed boost_n PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xboost filter boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xboost_drive DRIVE boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* start-up push of VGB, from the shortfall of the output follower below half its tail
xlag lag out_foot VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xlag_reference lag PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlag_shortfall lag lag VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpush_pull push_n lag VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nf=4
xpush_diode push_n push_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpush_bleed push_n PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* up to 30 uA into VGB
xpush VGB push_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=2.32 as=3.48 pd=17.2 ps=25.7 nf=4

* power-down clamps
xclamp_filter filter off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_drive DRIVE off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp_vgb VGB off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends
