KURIQ phase: one measurement at one light delay, started awake
.include ../circuits/kuriq.sp
.include sequencer_short.sp
.include channel.sp
.include timing.inc

.param phase=30

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 0
* a sine about the bridge threshold crosses it where the square clock's edges did, and sets no
* breakpoints. Each corner of a square clock restarted the time step at a few picoseconds.
vclkc clkc 0 sin({vdd / 2} {vdd / 2} {1 / conversion_period} 0 0 180)

xchannel vdda vddd clkc pd emit done ramp i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0 channel
+ phase={phase} background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* ngspice lowers trtol to 1 when XSPICE devices are present. Without the clock's breakpoints the
* integrator tops need 0.25 to stay within 0.4 mV. KLU breaks .noise, so it is set here and not in [spice].
.options klu trtol=0.25
.tran 1n {t_done_short + 30 * conversion_period} 0 1n
.meas tran supply_avg avg i(vdda) from={t_ready_short} to={t_ramp_q_return_short}
.meas tran supply_ua param='-supply_avg * 1e6'

* drift over the sample step, which a settled start keeps small
.param window={1 / modulation_frequency}
.meas tran vgb_start find v(xchannel.xdut.vgb) at={t_ready_short}
.meas tran vgb_end find v(xchannel.xdut.vgb) at={t_emit_rise_short}
.meas tran vgb_drift_mv param='1e3 * (vgb_end - vgb_start)'

* integrator nodes during the integration, against VMID
.meas tran xi_max max v(xchannel.xdut.xcore.xi) from={t_cint_open_short} to={t_emit_fall_short}
.meas tran xi_min min v(xchannel.xdut.xcore.xi) from={t_cint_open_short} to={t_emit_fall_short}
.meas tran xq_max max v(xchannel.xdut.xcore.xq) from={t_cint_open_short} to={t_emit_fall_short}
.meas tran xq_min min v(xchannel.xdut.xcore.xq) from={t_cint_open_short} to={t_emit_fall_short}
.meas tran x_swing_mv param='1e3 * max(max(xi_max, xq_max) - vmid, vmid - min(xi_min, xq_min))'

.save v(done) v(emit) v(ramp) v(i6) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdda)
+ v(xchannel.xdut.vgb) v(xchannel.xdut.xcore.xi) v(xchannel.xdut.xcore.xq)

.control
run
linearize v(done) v(emit) v(ramp) v(i6) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(done) v(emit) v(ramp) v(i6) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
quit
.endc
.end
