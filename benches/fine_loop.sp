KURIQ fine loop: loop gain of each memory's fine write loop, with the core as drawn
* core_cut is the core under test with each sampling amplifier's input gate taken off X
* onto a port of its own, and with X, GM1 and G2 brought out (kuriq.fine_loop writes it).

vdda vdda 0 {vdd}
vpd pd 0 0
ibias 0 ibias {bias_current}

* photodiode, dark
ipd pdin 0 {background}
cpd pdin 0 {pd_capacitance}

* clocks at their DC level, ramp at VMID
vclk1 clk1_source 0 dc 0.4
rclk1 clk1_source clk1 {clk_resistance}
vclk2 clk2_source 0 dc 0.4
rclk2 clk2_source clk2 {clk_resistance}
vramp ramp_source 0 dc 0.8
rramp ramp_source ramp {ramp_resistance}

* controls, altered between the steps
vholdv holdv 0 0
vtrack track 0 {vdd}
vpreset preset 0 {vdd}
vcoarse coarse 0 {vdd}
vfine fine 0 0
vjoin join 0 0
vcint cint 0 {vdd}
vxhold xhold 0 0
vmuxi muxi 0 0
vmuxq muxq 0 0
* The comparator's coupled gates float with PRE low and leave no operating point, so
* it stores its offset here. It shares only the bias lines and RAMP with the loop.
vpre pre 0 {vdd}

* the channel's analog blocks, as in its top
xbias vdda 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xtia vdda 0 pdin vsig vgb nb nbc pb pbc pd tia
xcore vdda 0 vsig vgr clk1 clk2 ramp cmpin nb nbc pb pbc pd track preset coarse fine join cint xhold muxi muxq
+ xi xq sense_i sense_q gm1 g2i g2q core_cut
xcmp vdda 0 cmpin ramp cmpout nb nbc pb pbc pd pre comparator
xwires vsig cmpin ramp vgb 0 top_wires

* held gates
* GM1 and G2 are held at the level of the step before, from a source through
* 1 GH, which is exact at the operating point and open above 1 Hz. A resistor
* would let the switches' subthreshold leakage pull the gates by tens of mV.
* Each hold stays open until its level is known.
vgm1_hold gm1_hold 0 0
lgm1_hold gm1_hold gm1_coil 1e9
rgm1_hold gm1_coil gm1 1e15
vg2i_hold g2i_hold 0 0
lg2i_hold g2i_hold g2i_coil 1e9
rg2i_hold g2i_coil g2i 1e15
vg2q_hold g2q_hold 0 0
lg2q_hold g2q_hold g2q_coil 1e9
rg2q_hold g2q_coil g2q 1e15

* probes: a voltage in series from X to the amplifier gate, a current into the gate
vprobe_i xi sense_i dc 0 ac 0
iprobe_i 0 sense_i dc 0 ac 0
vprobe_q xq sense_q dc 0 ac 0
iprobe_q 0 sense_q dc 0 ac 0

.control
set num_threads=1
save all

* wake: GM1 tracking, G2 diode-connected, G3 preset
op
let level = v(vdda)
set vdd_level = $&level
let level = v(gm1)
set gm1_level = $&level

* coarse write, GM1 held
alter vtrack dc=0
alter vgm1_hold dc=$gm1_level
alter rgm1_hold r=1
op
let level = v(g2i)
set g2i_level = $&level
let level = v(g2q)
set g2q_level = $&level

* fine write, G2 held
alter vg2i_hold dc=$g2i_level
alter rg2i_hold r=1
alter vg2q_hold dc=$g2q_level
alter rg2q_hold r=1
alter vcoarse dc=0
alter vpreset dc=0
alter vfine dc=$vdd_level
op
let x_i_offset_mv = 1000*(v(xi) - v(ramp))
let x_q_offset_mv = 1000*(v(xq) - v(ramp))
print x_i_offset_mv x_q_offset_mv

* four runs, one probe each
* The plots are numbered on from the operating points, so each one's name is kept.
alter vprobe_i acmag=1
ac dec 40 1k 1g
set voltage_i = $curplot
alter vprobe_i acmag=0
alter iprobe_i acmag=1
ac dec 40 1k 1g
set current_i = $curplot
alter iprobe_i acmag=0
alter vprobe_q acmag=1
ac dec 40 1k 1g
set voltage_q = $curplot
alter vprobe_q acmag=0
alter iprobe_q acmag=1
ac dec 40 1k 1g
set current_q = $curplot
alter iprobe_q acmag=0

* Middlebrook's double injection
let tv = -{$voltage_i}.v(xi)/{$voltage_i}.v(sense_i)
let ti = -{$current_i}.i(vprobe_i)/(1 + {$current_i}.i(vprobe_i))
let loop_i = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$voltage_q}.v(xq)/{$voltage_q}.v(sense_q)
let ti = -{$current_q}.i(vprobe_q)/(1 + {$current_q}.i(vprobe_q))
let loop_q = (tv*ti - 1)/(tv + ti + 2)
let loop_i_db = db(loop_i)
let loop_i_deg = 180/pi*cph(loop_i)
let loop_q_db = db(loop_q)
let loop_q_deg = 180/pi*cph(loop_q)
meas ac i_crossover_hz when loop_i_db=0 fall=1
meas ac i_crossover_deg find loop_i_deg when loop_i_db=0 fall=1
meas ac q_crossover_hz when loop_q_db=0 fall=1
meas ac q_crossover_deg find loop_q_deg when loop_q_db=0 fall=1
meas ac i_gain_1khz_db find loop_i_db at=1e3
meas ac q_gain_1khz_db find loop_q_db at=1e3
let i_phase_margin_deg = 180 + i_crossover_deg
let q_phase_margin_deg = 180 + q_crossover_deg
let i_crossover_mhz = i_crossover_hz/1e6
let q_crossover_mhz = q_crossover_hz/1e6
print i_phase_margin_deg q_phase_margin_deg i_crossover_mhz q_crossover_mhz
.endc
.end
