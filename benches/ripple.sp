KURIQ ripple: a clean channel and four under 13 MHz square supply ripple
.include ../circuits/kuriq.sp
.include sequencer_short.sp
.include channel.sp
.include timing.inc

.param phase=30
.param ripple_period={1 / ripple_frequency}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 0
vclkc clkc 0 pulse(0 {vdd} {conversion_period / 2 - 0.1n} 0.2n 0.2n {conversion_period / 2 - 0.2n} {conversion_period})

xclean vdda vddd clkc pd clean_emit clean_done clean_ramp clean_i6 clean_i5 clean_i4 clean_i3 clean_i2 clean_i1 clean_i0
+ clean_q6 clean_q5 clean_q4 clean_q3 clean_q2 clean_q1 clean_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* ripple rising edge 0 degrees of ripple before the last fine sample closes
.param r0_start={((t_emit_rise_short - conversion_period) - 0 / 360 * ripple_period) - floor(((t_emit_rise_short - conversion_period) - 0 / 360 * ripple_period) / ripple_period) * ripple_period}
vr0 r0_vdd 0 pulse({vdd - ripple_pp / 2} {vdd + ripple_pp / 2} {r0_start} {ripple_edge} {ripple_edge} {ripple_period / 2 - ripple_edge} {ripple_period})
xr0 r0_vdd r0_vdd clkc pd r0_emit r0_done r0_ramp r0_i6 r0_i5 r0_i4 r0_i3 r0_i2 r0_i1 r0_i0
+ r0_q6 r0_q5 r0_q4 r0_q3 r0_q2 r0_q1 r0_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* ripple rising edge 45 degrees of ripple before the last fine sample closes
.param r1_start={((t_emit_rise_short - conversion_period) - 45 / 360 * ripple_period) - floor(((t_emit_rise_short - conversion_period) - 45 / 360 * ripple_period) / ripple_period) * ripple_period}
vr1 r1_vdd 0 pulse({vdd - ripple_pp / 2} {vdd + ripple_pp / 2} {r1_start} {ripple_edge} {ripple_edge} {ripple_period / 2 - ripple_edge} {ripple_period})
xr1 r1_vdd r1_vdd clkc pd r1_emit r1_done r1_ramp r1_i6 r1_i5 r1_i4 r1_i3 r1_i2 r1_i1 r1_i0
+ r1_q6 r1_q5 r1_q4 r1_q3 r1_q2 r1_q1 r1_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* ripple rising edge 90 degrees of ripple before the last fine sample closes
.param r2_start={((t_emit_rise_short - conversion_period) - 90 / 360 * ripple_period) - floor(((t_emit_rise_short - conversion_period) - 90 / 360 * ripple_period) / ripple_period) * ripple_period}
vr2 r2_vdd 0 pulse({vdd - ripple_pp / 2} {vdd + ripple_pp / 2} {r2_start} {ripple_edge} {ripple_edge} {ripple_period / 2 - ripple_edge} {ripple_period})
xr2 r2_vdd r2_vdd clkc pd r2_emit r2_done r2_ramp r2_i6 r2_i5 r2_i4 r2_i3 r2_i2 r2_i1 r2_i0
+ r2_q6 r2_q5 r2_q4 r2_q3 r2_q2 r2_q1 r2_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* ripple rising edge 135 degrees of ripple before the last fine sample closes
.param r3_start={((t_emit_rise_short - conversion_period) - 135 / 360 * ripple_period) - floor(((t_emit_rise_short - conversion_period) - 135 / 360 * ripple_period) / ripple_period) * ripple_period}
vr3 r3_vdd 0 pulse({vdd - ripple_pp / 2} {vdd + ripple_pp / 2} {r3_start} {ripple_edge} {ripple_edge} {ripple_period / 2 - ripple_edge} {ripple_period})
xr3 r3_vdd r3_vdd clkc pd r3_emit r3_done r3_ramp r3_i6 r3_i5 r3_i4 r3_i3 r3_i2 r3_i1 r3_i0
+ r3_q6 r3_q5 r3_q4 r3_q3 r3_q2 r3_q1 r3_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

.tran 1n {t_done_short + 30 * conversion_period} 0 1n

.save clean_done clean_emit clean_ramp clean_i6 clean_i5 clean_i4 clean_i3 clean_i2 clean_i1 clean_i0 clean_q6 clean_q5 clean_q4 clean_q3 clean_q2 clean_q1 clean_q0 r0_done r0_emit r0_ramp r0_i6 r0_i5 r0_i4 r0_i3 r0_i2 r0_i1 r0_i0 r0_q6 r0_q5 r0_q4 r0_q3 r0_q2 r0_q1 r0_q0 r1_done r1_emit r1_ramp r1_i6 r1_i5 r1_i4 r1_i3 r1_i2 r1_i1 r1_i0 r1_q6 r1_q5 r1_q4 r1_q3 r1_q2 r1_q1 r1_q0 r2_done r2_emit r2_ramp r2_i6 r2_i5 r2_i4 r2_i3 r2_i2 r2_i1 r2_i0 r2_q6 r2_q5 r2_q4 r2_q3 r2_q2 r2_q1 r2_q0 r3_done r3_emit r3_ramp r3_i6 r3_i5 r3_i4 r3_i3 r3_i2 r3_i1 r3_i0 r3_q6 r3_q5 r3_q4 r3_q3 r3_q2 r3_q1 r3_q0

.control
run
linearize
set wr_singlescale
set wr_vecnames
wrdata ripple_clean.txt clean_done clean_emit clean_ramp clean_i6 clean_i5 clean_i4 clean_i3 clean_i2 clean_i1 clean_i0 clean_q6 clean_q5 clean_q4 clean_q3 clean_q2 clean_q1 clean_q0
wrdata ripple_0.txt r0_done r0_emit r0_ramp r0_i6 r0_i5 r0_i4 r0_i3 r0_i2 r0_i1 r0_i0 r0_q6 r0_q5 r0_q4 r0_q3 r0_q2 r0_q1 r0_q0
wrdata ripple_1.txt r1_done r1_emit r1_ramp r1_i6 r1_i5 r1_i4 r1_i3 r1_i2 r1_i1 r1_i0 r1_q6 r1_q5 r1_q4 r1_q3 r1_q2 r1_q1 r1_q0
wrdata ripple_2.txt r2_done r2_emit r2_ramp r2_i6 r2_i5 r2_i4 r2_i3 r2_i2 r2_i1 r2_i0 r2_q6 r2_q5 r2_q4 r2_q3 r2_q2 r2_q1 r2_q0
wrdata ripple_3.txt r3_done r3_emit r3_ramp r3_i6 r3_i5 r3_i4 r3_i3 r3_i2 r3_i1 r3_i0 r3_q6 r3_q5 r3_q4 r3_q3 r3_q2 r3_q1 r3_q0
quit
.endc
.end
