KURIQ loops: loop gain of the mixer-bias replica loop and of the memory sampling loops
.include ../circuits/bias.sp
.include ../circuits/wires.sp
.include ../circuits/mixer.sp
.include ../circuits/lowpass.sp
.include ../circuits/memory.sp
.include ../circuits/integrator.sp

* mixer-bias replica loop

vdda vdda 0 {vdd}

* bias lines from a bias cell of their own
imb_bias 0 mb_ibias {bias_current}
xmb_bias vdda 0 mb_ibias 0 0 mb_clk1 mb_bias_vsig mb_bias_vgb mb_bias_vgr mb_nb mb_nbc mb_pb mb_pbc bias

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

* memory sampling loops of the in-phase channel

* The in-phase channel of the core is built from its blocks so that the loop can
* be broken at the amplifier input (mem_sense), a gate, by voltage and current
* injection (Middlebrook). The clocks sit at their DC level; the mixer-bias loop
* then sets VGB for the same mixer current as with the clocks running.
vmem_vdda mem_vdda 0 {vdd}
vmem_pd mem_pd 0 0
imem_bias 0 mem_ibias {bias_current}
xmem_bias mem_vdda 0 mem_ibias mem_pd mem_pd mem_clk1 mem_vsig mem_vgb mem_vgr mem_nb mem_nbc mem_pb mem_pbc bias
emem_vsig mem_vsig 0 mem_vgb 0 1
vmem_clk1 mem_clk1 0 0.4
vmem_clk2 mem_clk2 0 0.4
vmem_ramp mem_ramp 0 0.8
vmem_cmpin mem_cmpin 0 0.8
vmem_low mem_low 0 0

* control levels, altered between the configurations
vmem_preset mem_preset 0 {vdd}
vmem_coarse mem_coarse 0 {vdd}
vmem_fine mem_fine 0 0

xmem_mixer mem_drain mem_vsig mem_clk1 0 mixer
xmem_lowpass mem_vdda 0 mem_drain mem_x mem_nb mem_pbc lowpass
xmem_memory mem_vdda 0 mem_x mem_sense mem_ramp mem_g2 mem_g3 mem_nb mem_nbc mem_pb mem_preset mem_coarse mem_fine memory
xmem_integrator mem_vdda 0 mem_x mem_ramp mem_cmpin mem_low mem_low mem_low mem_low integrator
xmem_wires 0 mem_vsig mem_clk1 mem_clk2 mem_ramp mem_cmpin mem_drain mem_drain_q mem_x mem_x_q mem_g2 mem_g3 mem_g2_q mem_g3_q core_wires

* A held gate keeps the voltage that the previous configuration left on it: the
* hold sources are set from that operating point, through 1 Gohm (a 1.6 kHz
* corner on the fine capacitor, far below the loops).
vmem_hold2 mem_hold2 0 0.6
rmem_hold2 mem_hold2 mem_g2 1g
vmem_hold3 mem_hold3 0 0.6
rmem_hold3 mem_hold3 mem_g3 1g

* loop-breaking probe
vmem_probe mem_sense mem_x dc 0 ac 1
imem_probe 0 mem_sense dc 0 ac 0
.nodeset v(mem_x)=0.8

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


* first coarse sample: fine gate preset
op
let mem_tmp = v(mem_vdda)
set mem_vdd_level = $&mem_tmp
let mem_tmp = v(mem_g3)
set mem_g3_level = $&mem_tmp
ac dec 40 1k 1g
let mem_tv = -v(mem_x)/v(mem_sense)
alter vmem_probe acmag=0
alter imem_probe acmag=1
ac dec 40 1k 1g
let mem_ratio = -i(vmem_probe)/(1 - i(vmem_probe))
let mem_h = (ac3.mem_tv*mem_ratio + 1)/(mem_ratio - 1)
let mem_t = mem_h/(1 + ac3.mem_tv - mem_h)
let mem_tdb = vdb(mem_t)
let mem_tph = 180/pi*cph(mem_t)
meas ac mem_ugb_first when mem_tdb=0 fall=1
meas ac mem_phase_first find mem_tph when mem_tdb=0 fall=1
let phase_margin_deg = mem_phase_first + 180
print phase_margin_deg
let crossover_mhz = mem_ugb_first/1e6
print crossover_mhz

* second coarse sample: fine gate held
alter vmem_preset dc=0
alter vmem_hold3 dc=$mem_g3_level
alter vmem_probe acmag=1
alter imem_probe acmag=0
op
let mem_tmp = v(mem_g2)
set mem_g2_level = $&mem_tmp
ac dec 40 1k 1g
let mem_tv = -v(mem_x)/v(mem_sense)
alter vmem_probe acmag=0
alter imem_probe acmag=1
ac dec 40 1k 1g
let mem_ratio = -i(vmem_probe)/(1 - i(vmem_probe))
let mem_h = (ac5.mem_tv*mem_ratio + 1)/(mem_ratio - 1)
let mem_t = mem_h/(1 + ac5.mem_tv - mem_h)
let mem_tdb = vdb(mem_t)
let mem_tph = 180/pi*cph(mem_t)
meas ac mem_ugb_coarse when mem_tdb=0 fall=1
meas ac mem_phase_coarse find mem_tph when mem_tdb=0 fall=1
let phase_margin_deg = mem_phase_coarse + 180
print phase_margin_deg
let crossover_mhz = mem_ugb_coarse/1e6
print crossover_mhz

* fine sample: coarse gate held
alter vmem_coarse dc=0
alter vmem_fine dc=$mem_vdd_level
alter vmem_hold2 dc=$mem_g2_level
alter vmem_probe acmag=1
alter imem_probe acmag=0
op
ac dec 40 1k 1g
let mem_tv = -v(mem_x)/v(mem_sense)
alter vmem_probe acmag=0
alter imem_probe acmag=1
ac dec 40 1k 1g
let mem_ratio = -i(vmem_probe)/(1 - i(vmem_probe))
let mem_h = (ac7.mem_tv*mem_ratio + 1)/(mem_ratio - 1)
let mem_t = mem_h/(1 + ac7.mem_tv - mem_h)
let mem_tdb = vdb(mem_t)
let mem_tph = 180/pi*cph(mem_t)
meas ac mem_ugb_fine when mem_tdb=0 fall=1
meas ac mem_phase_fine find mem_tph when mem_tdb=0 fall=1
let phase_margin_deg = mem_phase_fine + 180
print phase_margin_deg
let crossover_mhz = mem_ugb_fine/1e6
print crossover_mhz
let mem_closed = mem_t/(1 + mem_t)
meas ac mem_bandwidth_fine when vdb(mem_closed)=-3
meas ac mem_rejection_fine find vdb(mem_closed) at=20meg
let fine_bandwidth_mhz = mem_bandwidth_fine/1e6
print fine_bandwidth_mhz
let fine_20mhz_db = mem_rejection_fine
print fine_20mhz_db
.endc
.end
