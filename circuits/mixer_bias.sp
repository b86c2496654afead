* The replicas' gates (SENSE) and VGB are driven by two matched followers from the
* loop filter. Each replica couples about 10 % of CLK1 onto its own gate through
* its 130 fF gate-source capacitance, and this must not reach VGB. The parent joins
* DRIVE to SENSE, and a loop-gain bench breaks the loop there.
.subckt mixer_bias VDDA VSS CLK1 PD PB VGB DRIVE SENSE

* power-down drive
xpd_p pd_n PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpd_n pd_n PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xoff_p off pd_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_n off pd_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* replicas of one mixer
* Four in parallel, because the replica's own noise reaches VGB divided by its
* transconductance, so four halve it on the mixer current.
xreplica1 drain SENSE CLK1 VSS sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1
xreplica2 drain SENSE CLK1 VSS sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1
xreplica3 drain SENSE CLK1 VSS sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1
xreplica4 drain SENSE CLK1 VSS sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1

* replica current up through a pmos diode and back down
* gm/ID 18 at L=0.5, 16 nA/um: 0.82 V diode, so the replicas keep 0.3 V at ss_cold
xdiode drain drain VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=9.28 as=11.6 pd=66.3 ps=82.9 nf=8
* 0.25 pF: second loop pole near 4 MHz, for 20 MHz rejection. More of it
* delays the wake, since the replicas discharge this node before the boost ends.
xdrain_cap VDDA drain sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcopy copy drain VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=9.28 as=11.6 pd=66.3 ps=82.9 nf=8
* gm/ID 22 at L=2, 0.12 uA/um
xsink copy copy sink_foot VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=1.16 as=1.74 pd=9.16 ps=13.7 nf=4
xreturn filter copy return_foot VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=1.16 as=1.74 pd=9.16 ps=13.7 nf=4
* 150 kohm: 0.15 V at 1 uA, gm R of 3.3 cuts the mirror's own noise fourfold
* The degeneration is triode nmos with the gate on VDDA, since poly resistors here
* gave a false operating point of megavolts. More of it slows the recovery from
* the wake overshoot, because it limits the return current.
xsink_drop1 sink_foot VDDA sink_drop_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xsink_drop2 sink_drop_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xreturn_drop1 return_foot VDDA return_drop_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xreturn_drop2 return_drop_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* reference: four stacks of four pb units, 1 uA
xreference1a reference1a PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference1b reference1b PB reference1a VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference1c reference1c PB reference1b VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference1d filter PB reference1c VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference2a reference2a PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference2b reference2b PB reference2a VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference2c reference2c PB reference2b VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference2d filter PB reference2c VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference3a reference3a PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference3b reference3b PB reference3a VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference3c reference3c PB reference3b VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference3d filter PB reference3c VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference4a reference4a PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference4b reference4b PB reference4a VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference4c reference4c PB reference4b VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xreference4d filter PB reference4c VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* loop filter
* 4.4 pF against 28 uS of replica gm: unity gain near 0.7 MHz
xfilter filter VSS sky130_fd_pr__cap_mim_m3_1 W=46 L=46

* replica follower
* The followers are low-threshold devices: a 1.8 V pmos would need its gate below
* VSS. Each has a normal-threshold tail from PB, which is off in power-down.
* gm/ID 17 at L=0.5, 0.12 uA/um: the filter sits 0.46 V above VSS at ss_cold,
* which leaves room for the return degeneration
xdrive drive_foot filter DRIVE DRIVE sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 ad=9.28 as=11.6 pd=66.3 ps=82.9 nf=8
xdrive_foot drive_foot drive_foot VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nf=4
* eight pb units, as the output follower
xdrive_tail DRIVE PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 ad=2.32 as=2.9 pd=18.3 ps=22.9 nf=8
* 4.7 pF holds the clock feedthrough of four replica gates to 4 mV
xdrive_cap DRIVE VSS sky130_fd_pr__cap_mim_m3_1 W=48 L=48

* output follower, matched to the replica follower
xout out_foot filter VGB VGB sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 ad=9.28 as=11.6 pd=66.3 ps=82.9 nf=8
xout_foot out_foot out_foot VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nf=4
xout_tail VGB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 ad=2.32 as=2.9 pd=18.3 ps=22.9 nf=8
* 20 pF: the mixers' own clock feedthrough on VSIG reaches VGB through the coupling
* resistor, and this keeps it under 50 uV at 20 MHz with the loop's own ripple
xhold1 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold2 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold3 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold4 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold5 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58
xhold6 VGB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=58

* start-up boost of the filter and the replica gate
* Both get a current in proportion to the shortfall of the replica current below
* half its value. A class-A loop alone would slew the filter at 0.2 V/us.
* half of xsink, with twice its degeneration
xdetect detect copy detect_foot VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
xdetect_drop1 detect_foot VDDA detect_drop_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xdetect_drop2 detect_drop_1 VDDA detect_drop_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xdetect_drop3 detect_drop_2 VDDA detect_drop_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xdetect_drop4 detect_drop_3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xhalf detect PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xshortfall detect detect VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xboost_pull boost_n detect VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nf=2
xboost_diode boost_n boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The bleed takes the diode fully off once the boost ends. Without it the mirrors
* leak a decaying current into the filter for microseconds.
xboost_bleed boost_n PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* scaled to the 4.4 pF filter and the 4.7 pF drive capacitor
xboost filter boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=2.32 as=2.9 pd=18.3 ps=22.9 nf=8
xboost_drive DRIVE boost_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=4.64 as=5.22 pd=36.6 ps=41.2 nf=16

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
