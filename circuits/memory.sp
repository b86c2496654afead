* three-branch current memory with its sampling amplifier

.subckt memory VDDA VSS X SENSE RAMP G2 G3 NB NBC PB PRESET COARSE FINE

* control drivers
xpn1 preset_b PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpp1 preset_b PRESET VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpn2 preset_t preset_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpp2 preset_t preset_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xcn1 coarse_b COARSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcp1 coarse_b COARSE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xcn2 coarse_t coarse_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcp2 coarse_t coarse_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xfn1 fine_b FINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xfp1 fine_b FINE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xfn2 fine_t fine_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xfp2 fine_t fine_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* fixed branch
xm1 m1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=8 ad=0.38 as=0.38 pd=3.18 ps=3.18 nf=1
xm1c X NBC m1 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* coarse branch, three degenerated units
xm2a m2 G2 s2a VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm2b m2 G2 s2b VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm2c m2 G2 s2c VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xr2a s2a VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=130
xr2b s2b VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=130
xr2c s2c VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=130
xm2k X NBC m2 VSS sky130_fd_pr__nfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xs2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* fine branch, one unit
xm3 m3 G3 s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xr3 s3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=130
xm3k X NBC m3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xs3 G3 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* sampling amplifier
xtail tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xina da SENSE sa VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xinb db RAMP sb VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xrsa sa VDDA tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrsb sb VDDA tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xla da da VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlb db db VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xma out da VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmb dn db VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnd dn dn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnm out dn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* With X far above RAMP the input pair stops working and the output would stay low,
* so this device lifts the output once X is a threshold above it. It is off in normal
* operation, where X sits 0.2 V above the output.
xlift VDDA SENSE out VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* output load: sixteen memory units, so the output sits at the memory gate level
xob out PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.6 L=2 ad=0.46 as=0.46 pd=4.18 ps=4.18 nf=1
xod1 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod2 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod3 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod4 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod5 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod6 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod7 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod8 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod9 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod10 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod11 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod12 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod13 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod14 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod15 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xod16 out out so VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xro so VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=40.6

* offset servo
* The current that M2 and M3 need spreads by a fifth over corners, and a proportional
* loop answers it with an X offset of up to 100 mV, which compresses the input pair.
* During PRESET (wake and the first coarse sample) a fifth of the difference of the
* two input currents is integrated on csv, which trims the output bias until X sits
* on RAMP. It then holds, so the samples that are kept see no integrator.
xsvb sd db VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsva na da VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsvd na na VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsvn sd na VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xgsn sd preset_t vs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xgsp sd preset_b vs VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcsv vs VDDA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xsv out vs VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* write switches, nmos with a dummy on the gate side
* The pmos half is left out: at gate levels of 0.4 to 0.7 V it never conducts, and
* its well at VDDA doubles the leakage onto the held gate at 70 C.

* leakage balance: off pmos junctions that offset the nmos junction leakage on each held gate
xlc2 G2 VDDA G2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.05 as=0.05 pd=1.1 ps=1.1 nf=1
xlc3 G3 VDDA G3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.19 as=0.19 pd=1.74 ps=1.74 nf=1

* coarse write switch
xwcn out coarse_t G2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdcn G2 coarse_b G2 VSS sky130_fd_pr__nfet_01v8 W=0.46 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5 nf=1

* fine write switch
xwfn out fine_t G3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdfn G3 fine_b G3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* fine preset from the amplifier output, through a resistor that keeps the fine capacitor off the loop
xrp out pr VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
xwpn pr preset_t G3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdpn G3 preset_b G3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends memory
