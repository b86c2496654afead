KURIQ tia_loop: TIA loop gain, closed-loop bandwidth and 20 MHz phase with the photodiode and the mixer gates
.include ../circuits/bias.sp
.include ../circuits/tia.sp

vdda vdda 0 {vdd}
vdda_tia vdda_tia 0 {vdd}
vdd_loads vdd_loads 0 {vdd}
vpd pd 0 0
vholdv holdv 0 0
ibias 0 ibias {bias_current}

* clocks at their DC level
vclk1 clk1_source 0 dc 0.4
rclk1 clk1_source clk1 {clk_resistance}
vclk2 clk2_source 0 dc 0.4
rclk2 clk2_source clk2 {clk_resistance}

xbias vdda 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xtia vdda_tia 0 pdin vsig vgb nb nbc pb pbc pd tia

* photodiode
ibackground pdin 0 dc {background}
cpd pdin 0 {pd_capacitance}
itest 0 pdin dc 0 ac 0

* mixer gates and wire on VSIG
xmixer_i drain_i vsig clk1 0 sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmixer_q drain_q vsig clk2 0 sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
rload_i vdd_loads drain_i 1meg
rload_q vdd_loads drain_q 1meg
cwire vsig 0 20f

* The loop closes inside the cell, so it is not broken. A second test current goes
* into the amplifier output by its inner name, and the loop gain is taken from the
* two-port between PDIN and that output, with the feedback network as its reverse path.
iprobe 0 xtia.out dc 0 ac 0

.control
set num_threads=1
save all
op
let supply_ua = -i(vdda_tia)*1e6
let bias_supply_ua = -i(vdda)*1e6
let output_v = v(xtia.out)
let input_v = v(pdin)
print output_v
print input_v

alter itest acmag=1
alter iprobe acmag=0
ac dec 40 1k 2g
alter itest acmag=0
alter iprobe acmag=1
ac dec 40 1k 2g

* impedance matrix and its inverse
let z11 = ac1.v(pdin)
let z21 = ac1.v(xtia.out)
let z12 = ac2.v(pdin)
let z22 = ac2.v(xtia.out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det

* loop gain
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
meas ac loop20_db find loop_db at=20meg
let phase_margin_deg = 180 + crossover_deg
let crossover_mhz = crossover_hz/1e6

* closed-loop transimpedance
let zt_db = db(z21)
let zt_deg = 180/pi*cph(z21)
meas ac zt_low_db find zt_db at=100k
meas ac zt_low_deg find zt_deg at=100k
let zt_rel_db = zt_db - zt_low_db
meas ac peaking_db max zt_rel_db from=100k to=2g
meas ac corner_hz when zt_rel_db=-3.0103 fall=last
meas ac zt20_deg find zt_deg at=20meg
let bandwidth_mhz = corner_hz/1e6
let phase20_deg = zt20_deg - zt_low_deg

* feedback resistor from the two-port's reverse admittance
let feedback_g = real(-y12)
meas ac feedback_s find feedback_g at=1k
let rf_kohm = 1/feedback_s/1e3

* coupling to VSIG
let zv_db = db(ac1.v(vsig))
meas ac zv_mid_db max zv_db from=1meg to=100meg
let zv_rel_db = zv_db - zv_mid_db
meas ac coupling_hz when zv_rel_db=-3.0103 rise=1
let coupling = ac1.v(vsig)/ac1.v(xtia.out)
let coupling_deg = 180/pi*ph(coupling)
let coupling_gain = mag(coupling)
meas ac coupling20_deg find coupling_deg at=20meg
meas ac coupling20_gain find coupling_gain at=20meg
let coupling_mhz = coupling_hz/1e6

let supply_ua = op1.supply_ua
let bias_supply_ua = op1.bias_supply_ua
print phase_margin_deg
print crossover_mhz
print bandwidth_mhz
print peaking_db
print phase20_deg
print rf_kohm
print supply_ua
print bias_supply_ua
print coupling_mhz
print coupling20_deg
print coupling20_gain
.endc
.end
