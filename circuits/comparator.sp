* comparator: ac-coupled two-stage preamplifier with offset storage, latch, logic output

.subckt comparator VDDA VSS CMPIN RAMP CMPOUT NB NBC PB PBC PD PRE

* while PRE is high the coupled gates g1 and g2 are driven from the second-stage
* outputs, crossed, so the loop stores the offset of both stages. NBC and PBC are not
* used because no sink has room for a cascode at 1.62 V.

* power-down buffers
xpd1n awake PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpd1p awake PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpd2n asleep awake VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpd2p asleep awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* offset storage drivers
* PRE is gated with awake so that it never fights the power-down clamps. Every PMOS
* that can hold the full supply while off has L=0.25, because L=0.15 leaks 30 nA/um
* at ff, 70 C.
xst1n store_gate PRE store_stack VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xst1s store_stack awake VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xst1p store_gate PRE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xst1q store_gate awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xst2n store_dummy store_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xst2p store_dummy store_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* precharge release delays
* the wide switch opens 0.2 to 0.3 ns after the storage switches and the narrow one
* 1.2 to 3.3 ns after PRE falls, well before the mux closes. Both ramps are charged
* from PB to hold the delays over corners.
* 2 uA from PB, unit devices
xwd1a wide_feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xwd1b wide_feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xwd1p wide_delay store_dummy wide_feed VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xwd1n wide_delay store_dummy VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xwd2n wide_gate wide_delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xwd2p wide_gate wide_delay VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* 3 uA from PB into 8 fF
xnd1a narrow_feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnd1b narrow_feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnd1c narrow_feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnd1p narrow_delay wide_gate narrow_feed VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xnd1n narrow_delay wide_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xndc narrow_delay VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xnd2n narrow_buffer narrow_delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnd2p narrow_buffer narrow_delay VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xnd3n narrow_drive narrow_buffer VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnd3p narrow_drive narrow_buffer VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* strong edges keep the charge split of the narrow switch the same over corners
xnd4n narrow_gate narrow_drive VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1
xnd4p narrow_gate narrow_drive VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xnd5n narrow_dummy narrow_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnd5p narrow_dummy narrow_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* precharge switches
* lvt NMOS, because at 0.8 V a standard NMOS has 120 kohm um at ss, 0 C (1.62 V gate,
* body effect) and a PMOS is off. They never sit between the rails, and in a
* conversion their gate is at least 0.54 V below both terminals.
* the wide switch keeps CMPIN as stiff as RAMP while the storage switches open, so
* their charge lands alike on g1 and g2. The narrow switch then removes the charge of
* the wide one and leaves, with its half-size dummy, about 0.04 fC on CMPIN.
xswa CMPIN wide_gate RAMP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xswn CMPIN narrow_gate RAMP VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xswd CMPIN narrow_dummy CMPIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* input coupling
* 128 fF: 0.91 of the input reaches the gates
xcc1 g1 CMPIN sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xcc2 g2 RAMP sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* offset storage switches
* L=0.25: off leakage 0.04 pA/um at ff, 70 C against 0.8 nA/um at L=0.15
* full-size dummies, the channel charge goes almost all to the gate side
xos1 g1 store_gate p2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xos2 g2 store_gate p1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xod1 g1 store_dummy g1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xod2 g2 store_dummy g2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* first stage
* gm/ID 19 at 2.3 uA/um; 0.75 um2 keeps the charge that the pair draws from CMPIN small
xm1 o1 g1 t1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm2 o2 g2 t1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* 12 uA from NB
xmt1 t1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 ad=3.48 as=4.06 pd=27.48 ps=32.06 nf=12
* 66 kohm: 0.45 V drop, gain 8.5
xr1 VDDA o1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=9
xr2 VDDA o2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=9
* off PMOS drains: their junctions to VDDA rule out the false operating point of the
* poly loads (o2 at 127 V in one mismatch draw); p1 and p2 have the storage switches
xcl1 o1 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcl2 o2 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* second stage
* gm/ID 17 at 2.3 uA/um
xm3 p1 o1 t3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm4 p2 o2 t3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 8 uA from NB
xmt3 t3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=2.32 as=2.9 pd=18.32 ps=22.9 nf=8
* 50 kohm: gain 3, and the stored gates sit 0.2 V below VDDA
xr3 VDDA p1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.8
xr4 VDDA p2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.8

* latch with hysteresis
* gm/ID 17; 0.45 um2 to cut its share of the random offset
xm5 a p2 t2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6 b p1 t2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* 12 uA from NB
xmt2 t2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 ad=3.48 as=4.06 pd=27.48 ps=32.06 nf=12
* short loads for speed, cross pair 1.15 times the diodes: about 0.1 mV at the input
xm7 a a VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm8 b b VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm9 a b VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.15 L=0.15 ad=0.33 as=0.33 pd=2.88 ps=2.88 nf=1
xm10 b a VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.15 L=0.15 ad=0.33 as=0.33 pd=2.88 ps=2.88 nf=1
* 1 uA bleeds keep the off side conducting, so it never rises to the rail
xm15 a NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm16 b NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* latch preset
* 1 uA into b while the wide switch is on, so CMPOUT rests high instead of half way
* during the precharge
xps1 b wide_gate preset_sink VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xps2 preset_sink NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* rail-to-rail output
* header cuts the short mirror devices off with PD high
xhd output_supply asleep VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 0.9 times the latch loads, about 10 uA after a decision
xm11 decision a output_supply VDDA sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38 nf=1
xm12 mirror b output_supply VDDA sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38 nf=1
* short mirror for speed
xm13 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xm14 decision mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* small first inverter to keep the decision node light
xo1n buffer1 decision VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xo1p buffer1 decision VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xo2n buffer2 buffer1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xo2p buffer2 buffer1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xo3n CMPOUT buffer2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xo3p CMPOUT buffer2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.49 as=0.49 pd=4.04 ps=4.04 nf=1

* power-down clamps
* the delay ramps lose their PB current with PD high, so they are held high here
xpc1 wide_delay awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpc2 narrow_delay awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpc3 a awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpc4 b awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpc5 decision asleep VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

.ends
