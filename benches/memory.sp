KURIQ memory: three written currents read back at VMID and VMID +/- 256 mV, and the stored 20 MHz residue
.include ../circuits/bias.sp
.include ../circuits/core.sp
.include timing.inc

* Six blocks of one wake, the four memory samples, a settle and the reads.
* Blocks 0 to 2 write three currents (VSIG at VGB, +5 mV, -5 mV). Blocks 0, 3, 4
* and 5 write the same current with the clocks shifted by 0, 90, 180 and 270
* degrees against the sample edges, which gives the 20 MHz residue.
* Cycle numbers below are counted from the start of each block.
.param vmid=0.8 edge=0.2n cycle={conversion_period}
.param wake=40 block=490 t0={2*conversion_period}
.param coarse1_end={wake + seq_coarse}
.param fine1_start={coarse1_end + seq_idle} fine1_end={fine1_start + seq_fine}
.param coarse2_start={fine1_end + seq_idle} coarse2_end={coarse2_start + seq_coarse}
.param fine2_start={coarse2_end + seq_idle} fine2_end={fine2_start + seq_fine}
.param settle_start={fine2_end + seq_idle} settle_end={settle_start + 20}
.param readi_start={settle_end + seq_idle} readi_end={readi_start + 60}
.param readq_start={readi_end + seq_idle} readq_end={readq_start + 60}
.param off_start={readq_end + seq_idle} offi_start={off_start + 61} offi_end={offi_start + 20}
.param offq_start={offi_end + seq_idle} offq_end={offq_start + 20}
.param period={block*conversion_period}

vdda vdda 0 {vdd}
vpd pd 0 0
vholdv holdv 0 0
ibias 0 ibias {bias_current}

* bias cell and core
xbias vdda 0 ibias pd holdv clk1 vsig vgb nb nbc pb pbc bias
xcore vdda 0 vsig clk1 clk2 ramp cmpin nb nbc pb pbc pd preset coarse fine join cint xhold muxi muxq core
xwires vsig cmpin ramp vgb 0 top_wires

* clocks, phase steps of a quarter period from block 3 on
vphase phase 0 pwl(0 0 {t0 + 3*period - 5*cycle} 0 {t0 + 3*period - 5*cycle + edge} 1
+ {t0 + 4*period - 5*cycle} 1 {t0 + 4*period - 5*cycle + edge} 2
+ {t0 + 5*period - 5*cycle} 2 {t0 + 5*period - 5*cycle + edge} 3)
bclk1 clk1_source 0 v = 0.4 + {clk_amplitude}*sin(2*pi*{modulation_frequency}*time + pi/2*v(phase))
bclk2 clk2_source 0 v = 0.4 + {clk_amplitude}*cos(2*pi*{modulation_frequency}*time + pi/2*v(phase))
rclk1 clk1_source clk1 {clk_resistance}
rclk2 clk2_source clk2 {clk_resistance}

* mixer drive: VGB plus the pattern, and the mixer off for the normalising read
evgb vgb_copy 0 vgb 0 1
vpattern pattern vgb_copy pwl(0 0 {t0 + period - 5*cycle} 0 {t0 + period - 5*cycle + edge} 5m
+ {t0 + 2*period - 5*cycle} 5m {t0 + 2*period - 5*cycle + edge} -5m
+ {t0 + 3*period - 5*cycle} -5m {t0 + 3*period - 5*cycle + edge} 0)
vmixoff vsig pattern pulse(0 -0.3 {t0 + off_start*cycle} {edge} {edge} {(block - off_start - 2)*cycle} {period})

* read source: RAMP through its resistance, and the same source onto CMPIN through an ammeter
vrampdc ramp_mid 0 {vmid}
vrampi ramp_lo ramp_mid pulse(0 -0.256 {t0 + (readi_start + 20)*cycle} {edge} {edge} {20*cycle - edge} {period})
vrampih ramp_hi ramp_lo pulse(0 0.256 {t0 + (readi_start + 40)*cycle} {edge} {edge} {20*cycle - edge} {period})
vrampq ramp_qlo ramp_hi pulse(0 -0.256 {t0 + (readq_start + 20)*cycle} {edge} {edge} {20*cycle - edge} {period})
vrampqh ramp_source ramp_qlo pulse(0 0.256 {t0 + (readq_start + 40)*cycle} {edge} {edge} {20*cycle - edge} {period})
rramp ramp_source ramp {ramp_resistance}
rread ramp_source read {ramp_resistance}
vread read cmpin 0

* sequence controls at VDDD level, one idle cycle at each hand-over
vpreset preset 0 pulse(0 {vdd} {t0} {edge} {edge} {coarse1_end*cycle - edge} {period})
vcoarse1 coarse_a 0 pulse(0 {vdd} {t0} {edge} {edge} {coarse1_end*cycle - edge} {period})
vcoarse2 coarse coarse_a pulse(0 {vdd} {t0 + coarse2_start*cycle} {edge} {edge} {seq_coarse*cycle - edge} {period})
vfine1 fine_a 0 pulse(0 {vdd} {t0 + fine1_start*cycle} {edge} {edge} {seq_fine*cycle - edge} {period})
vfine2 fine fine_a pulse(0 {vdd} {t0 + fine2_start*cycle} {edge} {edge} {seq_fine*cycle - edge} {period})
vcint cint 0 pulse(0 {vdd} {t0} {edge} {edge} {settle_end*cycle - edge} {period})
vjoin join 0 pulse(0 {vdd} {t0 + settle_start*cycle} {edge} {edge} {(offq_end - settle_start)*cycle - edge} {period})
vmuxi1 muxi_a 0 pulse(0 {vdd} {t0 + readi_start*cycle} {edge} {edge} {60*cycle - edge} {period})
vmuxi2 muxi muxi_a pulse(0 {vdd} {t0 + offi_start*cycle} {edge} {edge} {20*cycle - edge} {period})
vmuxq1 muxq_a 0 pulse(0 {vdd} {t0 + readq_start*cycle} {edge} {edge} {60*cycle - edge} {period})
vmuxq2 muxq muxq_a pulse(0 {vdd} {t0 + offq_start*cycle} {edge} {edge} {20*cycle - edge} {period})
vxhold xhold 0 0

.tran 0.5n {t0 + 6*period} 0 0.5n

* Each read averages the current into CMPIN over the last two 20 MHz periods of
* its 20 cycles. The error at X is the current that leaves the core there; with
* the mixer off the low-pass output is cut off, so the current drawn in is the
* stored current (a few percent low, which overstates the error).
.param w1={(readi_start + 10)*cycle} w2={(readi_start + 20)*cycle}
.param w3={(readi_start + 30)*cycle} w4={(readi_start + 40)*cycle}
.param w5={(readi_start + 50)*cycle} w6={(readi_start + 60)*cycle}
.param q1={(readq_start + 10)*cycle} q2={(readq_start + 20)*cycle}
.param q3={(readq_start + 30)*cycle} q4={(readq_start + 40)*cycle}
.param q5={(readq_start + 50)*cycle} q6={(readq_start + 60)*cycle}
.param o1={(offi_start + 10)*cycle} o2={offi_end*cycle}
.param o3={(offq_start + 10)*cycle} o4={offq_end*cycle}

* block 0
.meas tran i0_mid avg i(vread) from={t0 + w1} to={t0 + w2}
.meas tran i0_lo avg i(vread) from={t0 + w3} to={t0 + w4}
.meas tran i0_hi avg i(vread) from={t0 + w5} to={t0 + w6}
.meas tran q0_mid avg i(vread) from={t0 + q1} to={t0 + q2}
.meas tran q0_lo avg i(vread) from={t0 + q3} to={t0 + q4}
.meas tran q0_hi avg i(vread) from={t0 + q5} to={t0 + q6}
.meas tran i0_mem avg i(vread) from={t0 + o1} to={t0 + o2}
.meas tran q0_mem avg i(vread) from={t0 + o3} to={t0 + o4}

* block 1
.meas tran i1_mid avg i(vread) from={t0 + period + w1} to={t0 + period + w2}
.meas tran i1_lo avg i(vread) from={t0 + period + w3} to={t0 + period + w4}
.meas tran i1_hi avg i(vread) from={t0 + period + w5} to={t0 + period + w6}
.meas tran q1_mid avg i(vread) from={t0 + period + q1} to={t0 + period + q2}
.meas tran q1_lo avg i(vread) from={t0 + period + q3} to={t0 + period + q4}
.meas tran q1_hi avg i(vread) from={t0 + period + q5} to={t0 + period + q6}
.meas tran i1_mem avg i(vread) from={t0 + period + o1} to={t0 + period + o2}
.meas tran q1_mem avg i(vread) from={t0 + period + o3} to={t0 + period + o4}

* block 2
.meas tran i2_mid avg i(vread) from={t0 + 2*period + w1} to={t0 + 2*period + w2}
.meas tran i2_lo avg i(vread) from={t0 + 2*period + w3} to={t0 + 2*period + w4}
.meas tran i2_hi avg i(vread) from={t0 + 2*period + w5} to={t0 + 2*period + w6}
.meas tran q2_mid avg i(vread) from={t0 + 2*period + q1} to={t0 + 2*period + q2}
.meas tran q2_lo avg i(vread) from={t0 + 2*period + q3} to={t0 + 2*period + q4}
.meas tran q2_hi avg i(vread) from={t0 + 2*period + q5} to={t0 + 2*period + q6}
.meas tran i2_mem avg i(vread) from={t0 + 2*period + o1} to={t0 + 2*period + o2}
.meas tran q2_mem avg i(vread) from={t0 + 2*period + o3} to={t0 + 2*period + o4}

* blocks 3 to 5, at VMID only
.meas tran i3_mid avg i(vread) from={t0 + 3*period + w1} to={t0 + 3*period + w2}
.meas tran q3_mid avg i(vread) from={t0 + 3*period + q1} to={t0 + 3*period + q2}
.meas tran i4_mid avg i(vread) from={t0 + 4*period + w1} to={t0 + 4*period + w2}
.meas tran q4_mid avg i(vread) from={t0 + 4*period + q1} to={t0 + 4*period + q2}
.meas tran i5_mid avg i(vread) from={t0 + 5*period + w1} to={t0 + 5*period + w2}
.meas tran q5_mid avg i(vread) from={t0 + 5*period + q1} to={t0 + 5*period + q2}

* figures
.meas tran error_pct param='100*abs(i0_mid/i0_mem)'
.meas tran error_pct param='100*abs(i0_lo/i0_mem)'
.meas tran error_pct param='100*abs(i0_hi/i0_mem)'
.meas tran error_pct param='100*abs(q0_mid/q0_mem)'
.meas tran error_pct param='100*abs(q0_lo/q0_mem)'
.meas tran error_pct param='100*abs(q0_hi/q0_mem)'
.meas tran error_pct param='100*abs(i1_mid/i1_mem)'
.meas tran error_pct param='100*abs(i1_lo/i1_mem)'
.meas tran error_pct param='100*abs(i1_hi/i1_mem)'
.meas tran error_pct param='100*abs(q1_mid/q1_mem)'
.meas tran error_pct param='100*abs(q1_lo/q1_mem)'
.meas tran error_pct param='100*abs(q1_hi/q1_mem)'
.meas tran error_pct param='100*abs(i2_mid/i2_mem)'
.meas tran error_pct param='100*abs(i2_lo/i2_mem)'
.meas tran error_pct param='100*abs(i2_hi/i2_mem)'
.meas tran error_pct param='100*abs(q2_mid/q2_mem)'
.meas tran error_pct param='100*abs(q2_lo/q2_mem)'
.meas tran error_pct param='100*abs(q2_hi/q2_mem)'
.meas tran written_na param='1e9*i0_mem'
.meas tran written_na param='1e9*i1_mem'
.meas tran written_na param='1e9*i2_mem'
.meas tran residue_na param='0.5e9*sqrt((i0_mid - i4_mid)^2 + (i3_mid - i5_mid)^2)'
.meas tran residue_na param='0.5e9*sqrt((q0_mid - q4_mid)^2 + (q3_mid - q5_mid)^2)'

.save i(vread)

.control
set num_threads=1
run
.endc
.end
