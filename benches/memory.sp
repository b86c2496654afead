KURIQ memory: three written currents read back at VMID and VMID +/- 256 mV, and the stored 20 MHz residue
.include ../circuits/bias.sp
.include ../circuits/core.sp
.include ../circuits/wires.sp
.include timing.inc

* A first wake of 200 cycles, as in the sequence, then five blocks, each one short wake, the four
* memory samples of the sequence, a settle, and reads of both channels. Blocks 0
* and 4 write VSIG at VGB +2 mV and -2 mV, blocks 1 to 3 write VSIG at VGB with
* the clocks shifted by 0, 120 and 240 degrees against the sample edges, which
* gives the stored 20 MHz residue. After block 4 the mixer is turned off, which
* cuts off the low-pass output, and the current drawn into X is the stored current
* of the smallest pattern. Every error is taken relative to it, which overstates
* the errors of the larger patterns. Blocks 5 to 7 repeat block 4 with a 13 MHz
* sine on VDDA whose phase at the close of the last fine sample is 0, 120 and 240
* degrees, which gives the transconductance from the supply to the stored current.
* Cycle numbers below count from the start of a block.
.param vmid=0.8 edge=0.2n cycle={conversion_period}
.param first=200 wake=40 dwell=60 block=620
.param t0={first*conversion_period} period={block*conversion_period}
.param coarse1_end={wake + seq_coarse}
.param fine1_start={coarse1_end + seq_idle} fine1_end={fine1_start + seq_fine}
.param coarse2_start={fine1_end + seq_idle} coarse2_end={coarse2_start + seq_coarse}
.param fine2_start={coarse2_end + seq_idle} fine2_end={fine2_start + seq_fine}
.param settle_start={fine2_end + seq_idle} settle_end={settle_start + 10}
.param readi_start={settle_end + seq_idle} readi_end={readi_start + 3*dwell}
.param readq_start={readi_end + seq_idle} readq_end={readq_start + 3*dwell}
.param t_off={t0 + 8*period} off_wait=60
.param offi_start={off_wait + seq_idle} offq_start={offi_start + dwell + seq_idle}
.param t_end={t_off + (offq_start + dwell + seq_idle)*cycle}

* supply, with the ripple from a zero crossing in the wake of blocks 5 to 7 to one
* some 100 ns after their last fine sample closes
.param ripple_amp=25m w_ripple={6.283185307*ripple_frequency}
.param close5={t0 + 5*period + fine2_end*cycle} close6={close5 + period} close7={close6 + period}
.param ripple_span={28/ripple_frequency}
bvdda vdda 0 v = {vdd} + {ripple_amp}*(
+ sin({w_ripple}*(time - {close5})) * (time > {close5 - ripple_span}) * (time < {close5 + 1.5/ripple_frequency})
+ + sin({w_ripple}*(time - {close6}) + 2.094395102) * (time > {close6 - ripple_span - 1/3/ripple_frequency}) * (time < {close6 + 1.5/ripple_frequency - 1/3/ripple_frequency})
+ + sin({w_ripple}*(time - {close7}) + 4.188790205) * (time > {close7 - ripple_span - 2/3/ripple_frequency}) * (time < {close7 + 1.5/ripple_frequency - 2/3/ripple_frequency}))
vpd pd 0 0
vholdv holdv 0 0
ibias 0 ibias {bias_current}

* bias cell and core
xbias vdda 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xcore vdda 0 vsig vgr clk1 clk2 ramp cmpin nb nbc pb pbc pd track preset coarse fine join cint xhold muxi muxq core
xwires vsig cmpin ramp vgb 0 top_wires

* clocks, a third of a period later in blocks 2 and 3
vphase phase 0 pwl(0 0 {t0 + 2*period - 5*cycle} 0 {t0 + 2*period - 5*cycle + edge} 1
+ {t0 + 3*period - 5*cycle} 1 {t0 + 3*period - 5*cycle + edge} 2
+ {t0 + 4*period - 5*cycle} 2 {t0 + 4*period - 5*cycle + edge} 0)
bclk1 clk1_source 0 v = 0.4 + {clk_amplitude}*sin(2*pi*{modulation_frequency}*time + 2*pi/3*v(phase))
bclk2 clk2_source 0 v = 0.4 + {clk_amplitude}*cos(2*pi*{modulation_frequency}*time + 2*pi/3*v(phase))
rclk1 clk1_source clk1 {clk_resistance}
rclk2 clk2_source clk2 {clk_resistance}

* mixer drive: VGB plus the pattern, then the mixer off
evgb vgb_copy 0 vgb 0 1
vpattern vsig vgb_copy pwl(0 2m {t0 + period - 5*cycle} 2m {t0 + period - 5*cycle + edge} 0
+ {t0 + 4*period - 5*cycle} 0 {t0 + 4*period - 5*cycle + edge} -2m
+ {t_off} -2m {t_off + edge} -0.3)

* read source: RAMP through its resistance, and the same source onto CMPIN through an
* ammeter. Every step is 256 mV: the in-phase channel is read low, at VMID and high,
* the quadrature channel high, at VMID and low.
vrampdc ramp_mid 0 {vmid}
vramplo ramp_a ramp_mid pulse(0 -0.256 {t0 + readi_start*cycle} {edge} {edge} {dwell*cycle - edge} {period})
vramphi ramp_b ramp_a pulse(0 0.256 {t0 + (readi_start + 2*dwell)*cycle} {edge} {edge} {(readq_start + dwell - readi_start - 2*dwell)*cycle - edge} {period})
vramplq ramp_source ramp_b pulse(0 -0.256 {t0 + (readq_start + 2*dwell)*cycle} {edge} {edge} {(block - readq_start - 2*dwell)*cycle - edge} {period})
rramp ramp_source ramp {ramp_resistance}
rread ramp_source read {ramp_resistance}
vread read cmpin 0

* sequence controls at VDDD level, one idle cycle at each hand-over; the first
* wake and the final reads come from the pwl sources in series
vpreset1 preset_a 0 pwl(0 {vdd} {t0 - edge} {vdd} {t0} 0)
vpreset preset preset_a pulse(0 {vdd} {t0} {edge} {edge} {coarse1_end*cycle - edge} {period} 8)
vcoarse0 coarse_b 0 pwl(0 {vdd} {t0 - edge} {vdd} {t0} 0)
vcoarse1 coarse_a coarse_b pulse(0 {vdd} {t0} {edge} {edge} {coarse1_end*cycle - edge} {period} 8)
vcoarse2 coarse coarse_a pulse(0 {vdd} {t0 + coarse2_start*cycle} {edge} {edge} {seq_coarse*cycle - edge} {period} 8)
vfine1 fine_a 0 pulse(0 {vdd} {t0 + fine1_start*cycle} {edge} {edge} {seq_fine*cycle - edge} {period} 8)
vfine2 fine fine_a pulse(0 {vdd} {t0 + fine2_start*cycle} {edge} {edge} {seq_fine*cycle - edge} {period} 8)
vcint0 cint_a 0 pwl(0 {vdd} {t0 - edge} {vdd} {t0} 0)
vcint cint cint_a pulse(0 {vdd} {t0} {edge} {edge} {settle_end*cycle - edge} {period} 8)
vjoin0 join_a 0 pwl(0 0 {t_off} 0 {t_off + edge} {vdd} {t_end - cycle} {vdd} {t_end - cycle + edge} 0)
vjoin join join_a pulse(0 {vdd} {t0 + settle_start*cycle} {edge} {edge} {(readq_end - settle_start)*cycle - edge} {period} 8)
vmuxi0 muxi_a 0 pwl(0 0 {t_off + offi_start*cycle} 0 {t_off + offi_start*cycle + edge} {vdd}
+ {t_off + (offi_start + dwell)*cycle} {vdd} {t_off + (offi_start + dwell)*cycle + edge} 0)
vmuxi muxi muxi_a pulse(0 {vdd} {t0 + readi_start*cycle} {edge} {edge} {3*dwell*cycle - edge} {period} 8)
vmuxq0 muxq_a 0 pwl(0 0 {t_off + offq_start*cycle} 0 {t_off + offq_start*cycle + edge} {vdd}
+ {t_off + (offq_start + dwell)*cycle} {vdd} {t_off + (offq_start + dwell)*cycle + edge} 0)
vmuxq muxq muxq_a pulse(0 {vdd} {t0 + readq_start*cycle} {edge} {edge} {3*dwell*cycle - edge} {period} 8)
vxhold1 xhold_a 0 pulse(0 {vdd} {t0 + fine1_start*cycle} {edge} {edge} {seq_fine_hold*cycle - edge} {period} 8)
vxhold xhold xhold_a pulse(0 {vdd} {t0 + fine2_start*cycle} {edge} {edge} {seq_fine_hold*cycle - edge} {period} 8)
vtrack track 0 pwl(0 {vdd} {t0 - 2*edge} {vdd} {t0 - edge} 0)

* gear, because trapezoidal integration rings on the ammeter current at this step
.options method=gear
.tran 1n {t_end} 0 1n

* Each read averages the current into CMPIN over the last two 20 MHz periods of
* its level. The error at X is the current that leaves the core there. A step of
* X kicks the low-pass output through the drain capacitance of its cascode, which
* takes some 350 ns to settle, and a step of RAMP kicks NB through the sampling
* amplifiers' tails, so every read is 60 cycles long.
.param i_lo={(readi_start + dwell - 10)*cycle} i_mid={(readi_start + 2*dwell - 10)*cycle}
.param i_hi={(readi_start + 3*dwell - 10)*cycle} q_hi={(readq_start + dwell - 10)*cycle}
.param q_mid={(readq_start + 2*dwell - 10)*cycle} q_lo={(readq_start + 3*dwell - 10)*cycle}
.param span={10*cycle}

.meas tran i0_mid avg i(vread) from={t0 + i_mid} to={t0 + i_mid + span}
.meas tran i0_lo avg i(vread) from={t0 + i_lo} to={t0 + i_lo + span}
.meas tran i0_hi avg i(vread) from={t0 + i_hi} to={t0 + i_hi + span}
.meas tran q0_mid avg i(vread) from={t0 + q_mid} to={t0 + q_mid + span}
.meas tran q0_lo avg i(vread) from={t0 + q_lo} to={t0 + q_lo + span}
.meas tran q0_hi avg i(vread) from={t0 + q_hi} to={t0 + q_hi + span}
.meas tran i1_mid avg i(vread) from={t0 + period + i_mid} to={t0 + period + i_mid + span}
.meas tran i1_lo avg i(vread) from={t0 + period + i_lo} to={t0 + period + i_lo + span}
.meas tran i1_hi avg i(vread) from={t0 + period + i_hi} to={t0 + period + i_hi + span}
.meas tran q1_mid avg i(vread) from={t0 + period + q_mid} to={t0 + period + q_mid + span}
.meas tran q1_lo avg i(vread) from={t0 + period + q_lo} to={t0 + period + q_lo + span}
.meas tran q1_hi avg i(vread) from={t0 + period + q_hi} to={t0 + period + q_hi + span}
.meas tran i2_mid avg i(vread) from={t0 + 2*period + i_mid} to={t0 + 2*period + i_mid + span}
.meas tran q2_mid avg i(vread) from={t0 + 2*period + q_mid} to={t0 + 2*period + q_mid + span}
.meas tran i3_mid avg i(vread) from={t0 + 3*period + i_mid} to={t0 + 3*period + i_mid + span}
.meas tran q3_mid avg i(vread) from={t0 + 3*period + q_mid} to={t0 + 3*period + q_mid + span}
.meas tran i4_mid avg i(vread) from={t0 + 4*period + i_mid} to={t0 + 4*period + i_mid + span}
.meas tran i4_lo avg i(vread) from={t0 + 4*period + i_lo} to={t0 + 4*period + i_lo + span}
.meas tran i4_hi avg i(vread) from={t0 + 4*period + i_hi} to={t0 + 4*period + i_hi + span}
.meas tran q4_mid avg i(vread) from={t0 + 4*period + q_mid} to={t0 + 4*period + q_mid + span}
.meas tran q4_lo avg i(vread) from={t0 + 4*period + q_lo} to={t0 + 4*period + q_lo + span}
.meas tran q4_hi avg i(vread) from={t0 + 4*period + q_hi} to={t0 + 4*period + q_hi + span}
.meas tran i5_mid avg i(vread) from={t0 + 5*period + i_mid} to={t0 + 5*period + i_mid + span}
.meas tran q5_mid avg i(vread) from={t0 + 5*period + q_mid} to={t0 + 5*period + q_mid + span}
.meas tran i6_mid avg i(vread) from={t0 + 6*period + i_mid} to={t0 + 6*period + i_mid + span}
.meas tran q6_mid avg i(vread) from={t0 + 6*period + q_mid} to={t0 + 6*period + q_mid + span}
.meas tran i7_mid avg i(vread) from={t0 + 7*period + i_mid} to={t0 + 7*period + i_mid + span}
.meas tran q7_mid avg i(vread) from={t0 + 7*period + q_mid} to={t0 + 7*period + q_mid + span}
.meas tran i_mem avg i(vread) from={t_off + (offi_start + dwell - 10)*cycle} to={t_off + (offi_start + dwell)*cycle}
.meas tran q_mem avg i(vread) from={t_off + (offq_start + dwell - 10)*cycle} to={t_off + (offq_start + dwell)*cycle}

* figures
.meas tran error_pct param='100*abs(i0_mid/i_mem)'
.meas tran error_pct param='100*abs(i0_lo/i_mem)'
.meas tran error_pct param='100*abs(i0_hi/i_mem)'
.meas tran error_pct param='100*abs(q0_mid/q_mem)'
.meas tran error_pct param='100*abs(q0_lo/q_mem)'
.meas tran error_pct param='100*abs(q0_hi/q_mem)'
.meas tran error_pct param='100*abs(i1_mid/i_mem)'
.meas tran error_pct param='100*abs(i1_lo/i_mem)'
.meas tran error_pct param='100*abs(i1_hi/i_mem)'
.meas tran error_pct param='100*abs(q1_mid/q_mem)'
.meas tran error_pct param='100*abs(q1_lo/q_mem)'
.meas tran error_pct param='100*abs(q1_hi/q_mem)'
.meas tran error_pct param='100*abs(i4_mid/i_mem)'
.meas tran error_pct param='100*abs(i4_lo/i_mem)'
.meas tran error_pct param='100*abs(i4_hi/i_mem)'
.meas tran error_pct param='100*abs(q4_mid/q_mem)'
.meas tran error_pct param='100*abs(q4_lo/q_mem)'
.meas tran error_pct param='100*abs(q4_hi/q_mem)'
.meas tran stored_na param='1e9*i_mem'
.meas tran stored_na param='1e9*q_mem'
.meas tran residue_na param='2e9/3*sqrt(pow(i1_mid - (i2_mid + i3_mid)/2, 2) + 0.75*pow(i2_mid - i3_mid, 2))'
.meas tran residue_na param='2e9/3*sqrt(pow(q1_mid - (q2_mid + q3_mid)/2, 2) + 0.75*pow(q2_mid - q3_mid, 2))'

* supply to stored current at 13 MHz, the amplitude from the three ripple phases
.meas tran supply_ns param='2e9/3*sqrt(pow(i5_mid - (i6_mid + i7_mid)/2, 2) + 0.75*pow(i6_mid - i7_mid, 2))/ripple_amp'
.meas tran supply_ns param='2e9/3*sqrt(pow(q5_mid - (q6_mid + q7_mid)/2, 2) + 0.75*pow(q6_mid - q7_mid, 2))/ripple_amp'

* write ranges in block 0, at the close of the last fine sample of each channel
* M2 must stay well above zero and its cascode saturated, M3 within its amplifier's range
.param w_close={t0 + fine2_end*cycle} w_span={5*cycle}
* M2 and M3 currents from their degeneration nodes, at the resistors' nominal 114 and 371 kohm
.meas tran m2_i avg v(xcore.xmemi.s2) from={w_close - w_span} to={w_close}
.meas tran m3_i avg v(xcore.xmemi.s3) from={w_close - w_span} to={w_close}
.meas tran m2_q avg v(xcore.xmemq.s2) from={w_close - w_span} to={w_close}
.meas tran m3_q avg v(xcore.xmemq.s3) from={w_close - w_span} to={w_close}
.meas tran m2_na param='1e9*m2_i/114e3'
.meas tran m2_na param='1e9*m2_q/114e3'
.meas tran m3_na param='1e9*m3_i/371e3'
.meas tran m3_na param='1e9*m3_q/371e3'
* M3 rests at about 33 nA with the amplifier balanced and spans 0 to about 90 nA
.meas tran m3_low_left_na param='1e9*min(m3_i, m3_q)/371e3'

* headroom of the coarse write: X over the cascode source, and the cascode source over M2's source
.param c_close={t0 + coarse2_end*cycle}
.meas tran c_x find v(xcore.xi) at={c_close}
.meas tran c_m2 find v(xcore.xmemi.m2) at={c_close}
.meas tran c_s2 find v(xcore.xmemi.s2) at={c_close}
.meas tran m2_cascode_mv param='1e3*(c_x - c_m2)'
.meas tran m2_drain_mv param='1e3*(c_m2 - c_s2)'

* low-pass: second follower output, output device and cascode headroom at X = VMID
.meas tran n3_v find v(xcore.xlpi.n3) at={w_close}
.meas tran ps_v find v(xcore.xlpi.ps) at={w_close}
.meas tran pd_v find v(xcore.xlpi.pd) at={w_close}
.meas tran output_mv param='1e3*(ps_v - pd_v)'
.meas tran output_cascode_mv param='1e3*(pd_v - vmid)'
* X's range: the cascode leaves saturation some 0.15 V below its source
.meas tran x_ceiling_v param='pd_v - 0.15'

.save i(vread) v(xcore.xi) v(xcore.xmemi.m2) v(xcore.xmemi.s2) v(xcore.xlpi.n3) v(xcore.xlpi.ps) v(xcore.xlpi.pd)
+ v(xcore.xmemi.s3) v(xcore.xmemq.s2) v(xcore.xmemq.s3)

.control
set num_threads=1
run
quit
.endc
.end
