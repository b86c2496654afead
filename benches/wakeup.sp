KURIQ wakeup: a whole measurement from PD falling, against one that starts awake
.include ../circuits/kuriq.sp
.include ../circuits/sequencer.sp
.include channel.sp
.include timing.inc

.param phase=30
* a whole number of modulation periods, so both memories sample at the same clock phase
.param pd_fall={100 * conversion_period}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vawake awake_pd 0 0
vwoken woken_pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 0.2n} 0)
vclkc clkc 0 pulse(0 {vdd} {conversion_period / 2 - 0.1n} 0.2n 0.2n {conversion_period / 2 - 0.2n} {conversion_period})

xawake vdda vddd clkc awake_pd awake_emit awake_done awake_ramp awake_i6 awake_i5 awake_i4 awake_i3 awake_i2 awake_i1 awake_i0
+ awake_q6 awake_q5 awake_q4 awake_q3 awake_q2 awake_q1 awake_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step} ramp_q={t_ramp_q_step}
xwoken vdda vddd clkc woken_pd woken_emit woken_done woken_ramp woken_i6 woken_i5 woken_i4 woken_i3 woken_i2 woken_i1 woken_i0
+ woken_q6 woken_q5 woken_q4 woken_q3 woken_q2 woken_q1 woken_q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step + pd_fall} ramp_q={t_ramp_q_step + pd_fall}

* net current into X and Cint while both are held at RAMP in the settle step
.tran 1n {t_done + pd_fall + 30 * conversion_period} 0 1n
.meas tran awake_emit_rise when v(awake_emit)={vdd / 2} rise=1
.meas tran woken_emit_rise when v(woken_emit)={vdd / 2} rise=1
.meas tran awake_held avg i(v.xawake.vramp) from={t_emit_rise + 40 * conversion_period} to={t_cint_open}
.meas tran woken_held avg i(v.xwoken.vramp) from={t_emit_rise + 40 * conversion_period + pd_fall} to={t_cint_open + pd_fall}
.meas tran pd_fall_time param='pd_fall'
.meas tran cycle_time param='conversion_period'

.save awake_emit woken_emit woken_done woken_ramp woken_i6 woken_i5 woken_i4 woken_i3 woken_i2 woken_i1 woken_i0 woken_q6 woken_q5 woken_q4 woken_q3 woken_q2 woken_q1 woken_q0 i(v.xawake.vramp) i(v.xwoken.vramp)

.control
run
linearize woken_done woken_emit woken_ramp woken_i6 woken_i5 woken_i4 woken_i3 woken_i2 woken_i1 woken_i0 woken_q6 woken_q5 woken_q4 woken_q3 woken_q2 woken_q1 woken_q0
set wr_singlescale
set wr_vecnames
wrdata wakeup_woken.txt woken_done woken_emit woken_ramp woken_i6 woken_i5 woken_i4 woken_i3 woken_i2 woken_i1 woken_i0 woken_q6 woken_q5 woken_q4 woken_q3 woken_q2 woken_q1 woken_q0
quit
.endc
.end
