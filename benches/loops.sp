KURIQ loops: loop gain of the mixer-bias replica loop and of the memory write loops
.include ../circuits/bias.sp
.include ../circuits/wires.sp
.include ../circuits/mixer.sp
.include ../circuits/lowpass.sp
.include ../circuits/replica.sp
.include ../circuits/memory.sp
.include ../circuits/integrator.sp

* Two loops are left out because they close inside a cell, with no pair of ports
* to put a probe between: the replica diode (cascode drain and diode gates are both
* IN of replica) and the comparator offset storage during PRE (g1 and g2).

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

* in-phase channel with its replica chain

vmem_vdda mem_vdda 0 {vdd}
vmem_pd mem_pd 0 0
vmem_holdv mem_holdv 0 0
imem_bias 0 mem_ibias {bias_current}
xmem_bias mem_vdda 0 mem_ibias mem_pd mem_holdv mem_clk1 mem_vsig mem_vgb mem_vgr mem_nb mem_nbc mem_pb mem_pbc bias
* VSIG at VGB, as the TIA leaves it with no light
emem_vsig mem_vsig 0 mem_vgb 0 1
vmem_clk1 mem_clk1 0 0.4
vmem_clk2 mem_clk2 0 0.4
vmem_ramp mem_ramp 0 0.8
vmem_cmpin mem_cmpin 0 0.8

* controls, altered between the steps
vmem_track mem_track 0 {vdd}
vmem_preset mem_preset 0 {vdd}
vmem_coarse mem_coarse 0 {vdd}
vmem_fine mem_fine 0 0
vmem_cint mem_cint 0 {vdd}
vmem_low mem_low 0 0

xmem_replica_mixer mem_replica_drain mem_vgr mem_clk1 0 mixer
xmem_replica_lowpass mem_vdda 0 mem_replica_drain mem_replica_x mem_nb mem_pbc lowpass
xmem_replica mem_vdda 0 mem_vdda mem_replica_x mem_gm1 mem_nbc mem_track replica

xmem_mixer mem_drain mem_vsig mem_clk1 0 mixer
xmem_lowpass mem_vdda 0 mem_drain mem_x mem_nb mem_pbc lowpass
xmem_memory mem_vdda 0 mem_vdda mem_x mem_sense mem_ramp mem_gm1 mem_g2 mem_g3 mem_nb mem_nbc mem_pb
+ mem_preset mem_coarse mem_fine memory
xmem_integrator mem_vdda 0 mem_vdda mem_x mem_ramp mem_cmpin mem_low mem_cint mem_low mem_low integrator

xmem_core_wires 0 mem_vsig mem_clk1 mem_clk2 mem_ramp mem_cmpin mem_drain 0 mem_x 0 mem_g2 mem_g3 0 0
+ mem_replica_drain mem_replica_x mem_gm1 core_wires
xmem_top_wires mem_vsig mem_cmpin mem_ramp mem_vgb 0 top_wires

* held gates
* Each gate off its write path is held at the level of the step before, from a
* source through 1 Gohm. That is 1 mV per pA of junction leakage, and its corner on
* the gate capacitors lies below the sweep.
vmem_gm1_hold mem_gm1_hold 0 0.6
rmem_gm1_hold mem_gm1_hold mem_gm1 1g
vmem_g2_hold mem_g2_hold 0 0.6
rmem_g2_hold mem_g2_hold mem_g2 1g
vmem_g3_hold mem_g3_hold 0 0.6
rmem_g3_hold mem_g3_hold mem_g3 1g

* coarse probe from X to G2
* With COARSE low the probe alone joins G2 to X. Its series resistor is opened for
* the fine sample, where G2 is held.
vmem_coarse_probe mem_x mem_coarse_close dc 0 ac 0
rmem_coarse_close mem_coarse_close mem_g2 1m
imem_coarse_probe 0 mem_g2 dc 0 ac 0

* fine probe from X to SENSE, the amplifier gate
vmem_fine_probe mem_x mem_sense dc 0 ac 0
imem_fine_probe 0 mem_sense dc 0 ac 0

* The fine write's operating point has a second solution, with X at VSS and the
* amplifier output at its floor, which the solver finds at tt without these hints.
.nodeset v(mem_x)=0.8 v(mem_g3)=0.52 v(xmem_memory.out)=0.52 v(xmem_memory.fm)=0.52

.control
set num_threads=1
save all

* mixer-bias loop
op
alter vmb_probe acmag=1
ac dec 40 1k 1g
alter vmb_probe acmag=0
alter imb_probe acmag=1
ac dec 40 1k 1g
alter imb_probe acmag=0
let tv = -ac1.v(mb_drive)/ac1.v(mb_sense)
let ti = -ac2.i(vmb_probe)/(1 + ac2.i(vmb_probe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac mb_crossover_hz when loop_db=0 fall=1
meas ac mb_crossover_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + mb_crossover_deg
let bias_loop_crossover_mhz = mb_crossover_hz/1e6
print phase_margin_deg
print bias_loop_crossover_mhz
unlet phase_margin_deg

* wake: GM1 tracking, G2 diode-connected, G3 preset
op
let level = v(mem_vdda)
set vdd_level = $&level
let level = v(mem_gm1)
set gm1_level = $&level
let level = v(mem_g3)
set g3_level = $&level

* coarse write, the diode closed through the probe alone
* PRESET stays high, as in the first coarse sample, so G3 is kept at ref.
alter vmem_track dc=0
alter vmem_gm1_hold dc=$gm1_level
alter vmem_g3_hold dc=$g3_level
alter vmem_coarse dc=0
op
let level = v(mem_g2)
set g2_level = $&level
alter vmem_coarse_probe acmag=1
ac dec 40 1k 1g
alter vmem_coarse_probe acmag=0
alter imem_coarse_probe acmag=1
ac dec 40 1k 1g
alter imem_coarse_probe acmag=0
let tv = -ac3.v(mem_x)/ac3.v(mem_g2)
let ti = -ac4.i(vmem_coarse_probe)/(1 + ac4.i(vmem_coarse_probe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac coarse_crossover_hz when loop_db=0 fall=1
meas ac coarse_crossover_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + coarse_crossover_deg
let coarse_crossover_mhz = coarse_crossover_hz/1e6
print phase_margin_deg
print coarse_crossover_mhz
unlet phase_margin_deg

* fine write, G2 held
alter vmem_g2_hold dc=$g2_level
alter rmem_coarse_close r=1e15
alter vmem_preset dc=0
alter vmem_fine dc=$vdd_level
op
alter vmem_fine_probe acmag=1
ac dec 40 1k 1g
alter vmem_fine_probe acmag=0
alter imem_fine_probe acmag=1
ac dec 40 1k 1g
alter imem_fine_probe acmag=0
let tv = -ac5.v(mem_x)/ac5.v(mem_sense)
let ti = -ac6.i(vmem_fine_probe)/(1 + ac6.i(vmem_fine_probe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fine_crossover_hz when loop_db=0 fall=1
meas ac fine_crossover_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + fine_crossover_deg
let fine_crossover_mhz = fine_crossover_hz/1e6
print phase_margin_deg
print fine_crossover_mhz
.endc
.end
