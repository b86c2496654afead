KURIQ loops_bias: mixer-bias replica loop gain, broken between the replica follower and the replica gate
.include ../circuits/bias.sp

vdda vdda 0 {vdd}

* bias lines from a bias cell of their own
imb_bias 0 mb_ibias {bias_current}
xmb_bias vdda 0 mb_ibias 0 0 mb_clk1 mb_bias_vsig mb_bias_vgb mb_nb mb_nbc mb_pb mb_pbc bias

* clocks at their DC level
vmb_clk1 mb_clk1_source 0 dc 0.4
rmb_clk1 mb_clk1_source mb_clk1 {clk_resistance}
vmb_clk2 mb_clk2_source 0 dc 0.4
rmb_clk2 mb_clk2_source mb_clk2 {clk_resistance}

* loop under test, with the coupling network and both mixers on VGB
xmb_loop vdda 0 mb_clk1 0 mb_pb mb_vgb mb_drive mb_sense mixer_bias
rmb_b mb_vsig mb_vgb 72k
cmb_c mb_vsig 0 1.5p
xmb_mixer_i mb_drain_i mb_vsig mb_clk1 0 sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmb_mixer_q mb_drain_q mb_vsig mb_clk2 0 sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
rmb_load_i vdda mb_drain_i 1meg
rmb_load_q vdda mb_drain_q 1meg

* probe: voltage in series from the follower to the replica gate, current into the gate
vmb_probe mb_drive mb_sense dc 0 ac 0
imb_probe 0 mb_sense dc 0 ac 0

.control
set num_threads=1
save all
op
alter vmb_probe acmag=1
alter imb_probe acmag=0
ac dec 40 1k 1g
alter vmb_probe acmag=0
alter imb_probe acmag=1
ac dec 40 1k 1g
let mb_tv = -ac1.v(mb_drive)/ac1.v(mb_sense)
let mb_ti = -ac2.i(vmb_probe)/(1 + ac2.i(vmb_probe))
let mb_loop = (mb_tv*mb_ti - 1)/(mb_tv + mb_ti + 2)
let mb_gain_db = db(mb_loop)
let mb_phase_deg = 180/pi*cph(mb_loop)
meas ac mb_dc_gain_db find mb_gain_db at=1k
meas ac mb_crossover_hz when mb_gain_db=0 fall=1
meas ac mb_crossover_phase find mb_phase_deg when mb_gain_db=0 fall=1
let phase_margin_deg = 180 + mb_crossover_phase
let mb_unity_mhz = mb_crossover_hz/1e6
print mb_unity_mhz
print phase_margin_deg
.endc
.end
