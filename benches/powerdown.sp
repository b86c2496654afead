KURIQ powerdown: PD rises in the middle of an integration, then the supply current
.include ../circuits/kuriq.sp
.include sequencer_short.sp
.include channel.sp
.include timing.inc

.param phase=30
.param pd_rise={t_cint_open_short + 80 * conversion_period}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 pwl(0 0 {pd_rise} 0 {pd_rise + 0.2n} {vdd})
vclkc clkc 0 pulse(0 {vdd} {conversion_period / 2 - 0.1n} 0.2n 0.2n {conversion_period / 2 - 0.2n} {conversion_period})

xchannel vdda vddd clkc pd emit done ramp i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

.tran 1n {pd_rise + 4u} 0 1n
.meas tran active_avg avg i(vdda) from={pd_rise - 200n} to={pd_rise}
.meas tran active_ua param='-active_avg * 1e6'
.meas tran down_avg avg i(vdda) from={pd_rise + 3u} to={pd_rise + 4u}
.meas tran current_na param='-down_avg * 1e9'

.save i(vdda) emit done

.control
run
quit
.endc

.end
