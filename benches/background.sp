KURIQ background: the same light delay without and with the largest background
.include ../circuits/kuriq.sp
.include sequencer_short.sp
.include channel.sp
.include timing.inc

.param phase=30

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 0
vclkc clkc 0 pulse(0 {vdd} {conversion_period / 2 - 0.1n} 0.2n 0.2n {conversion_period / 2 - 0.2n} {conversion_period})

xlow vdda vddd clkc pd low_emit low_done low_ramp low_i6 low_i5 low_i4 low_i3 low_i2 low_i1 low_i0
+ low_q6 low_q5 low_q4 low_q3 low_q2 low_q1 low_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}
xhigh vdda vddd clkc pd high_emit high_done high_ramp high_i6 high_i5 high_i4 high_i3 high_i2 high_i1 high_i0
+ high_q6 high_q5 high_q4 high_q3 high_q2 high_q1 high_q0 channel
+ phase={phase} background={background_max} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

.tran 1n {t_done_short + 30 * conversion_period} 0 1n

.save low_done low_emit low_ramp low_i6 low_i5 low_i4 low_i3 low_i2 low_i1 low_i0 low_q6 low_q5 low_q4 low_q3 low_q2 low_q1 low_q0 high_done high_emit high_ramp high_i6 high_i5 high_i4 high_i3 high_i2 high_i1 high_i0 high_q6 high_q5 high_q4 high_q3 high_q2 high_q1 high_q0

.control
run
linearize
set wr_singlescale
set wr_vecnames
wrdata background_low.txt low_done low_emit low_ramp low_i6 low_i5 low_i4 low_i3 low_i2 low_i1 low_i0 low_q6 low_q5 low_q4 low_q3 low_q2 low_q1 low_q0
wrdata background_high.txt high_done high_emit high_ramp high_i6 high_i5 high_i4 high_i3 high_i2 high_i1 high_i0 high_q6 high_q5 high_q4 high_q3 high_q2 high_q1 high_q0
quit
.endc
.end
