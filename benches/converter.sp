KURIQ converter: known voltages on both Cint plates, converted by the sequencer against RAMP, started awake
.include ../circuits/kuriq.sp
.include sequencer_short.sp
.include channel.sp
.include timing.inc

* Cint levels against VMID for each case, I and Q
.param case=1
.param level_i={case == 1 ? 0.3 : case == 2 ? -0.3 : -0.12}
.param level_q={case == 1 ? -0.3 : case == 2 ? 0.3 : 0.02}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 0
vclkc clkc 0 sin({vdd / 2} {vdd / 2} {1 / conversion_period} 0 0 180)

xchannel vdda vddd clkc pd emit done ramp i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0 channel
+ background={background} ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* level switches
* They close for the last 8 cycles of the integration and open half a cycle after JOIN, so the
* plates hold exactly their level when XHOLD closes, and the charge of JOIN is not counted.
* Each is a 10 mS conductance scaled by FORCE, so it is exactly open at the operating point. With
* sw elements the operating point at ss_cold ran into an overflow in a memory resistor's model.
.param force_close={t_emit_fall_short - 8 * conversion_period}
.param force_open={t_emit_fall_short + conversion_period / 2}
vforce force 0 pwl(0 0 {force_close} 0 {force_close + 0.1n} 1 {force_open} 1 {force_open + 0.1n} 0)
vlevel_i source_i 0 {vmid + level_i}
vlevel_q source_q 0 {vmid + level_q}
bforce_i xchannel.xdut.xcore.xinti_top source_i i = 0.01 * v(force) * (v(xchannel.xdut.xcore.xinti_top) - v(source_i))
bforce_q xchannel.xdut.xcore.xintq_top source_q i = 0.01 * v(force) * (v(xchannel.xdut.xcore.xintq_top) - v(source_q))

.options klu trtol=0.25
.tran 1n {t_done_short + 30 * conversion_period} 0 1n

* levels, against VMID
.meas tran i_level_mv param='1e3 * level_i'
.meas tran q_level_mv param='1e3 * level_q'

* Cint plate and comparator input 1 ns before each mux closes, and the input 1 ns before each ramp step
.param before_mux_i={t_ramp_i_step_short - conversion_period - 1n}
.param before_mux_q={t_ramp_q_step_short - conversion_period - 1n}
.meas tran i_plate find v(xchannel.xdut.xcore.xinti_top) at={before_mux_i}
.meas tran i_precharge find v(xchannel.xdut.cmpin) at={before_mux_i}
.meas tran i_ramp_idle find v(ramp) at={before_mux_i}
.meas tran i_input find v(xchannel.xdut.cmpin) at={t_ramp_i_step_short - 1n}
.meas tran q_plate find v(xchannel.xdut.xcore.xintq_top) at={before_mux_q}
.meas tran q_precharge find v(xchannel.xdut.cmpin) at={before_mux_q}
.meas tran q_ramp_idle find v(ramp) at={before_mux_q}
.meas tran q_input find v(xchannel.xdut.cmpin) at={t_ramp_q_step_short - 1n}
.meas tran i_plate_mv param='1e3 * (i_plate - vmid)'
.meas tran i_precharge_mv param='1e3 * (i_precharge - i_ramp_idle)'
.meas tran i_input_mv param='1e3 * (i_input - vmid)'
.meas tran q_plate_mv param='1e3 * (q_plate - vmid)'
.meas tran q_precharge_mv param='1e3 * (q_precharge - q_ramp_idle)'
.meas tran q_input_mv param='1e3 * (q_input - vmid)'

.save v(done) v(emit) v(ramp) v(i6) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xchannel.xdut.xcore.xinti_top) v(xchannel.xdut.xcore.xintq_top) v(xchannel.xdut.cmpin)

.control
run
linearize v(done) v(emit) v(ramp) v(i6) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(done) v(emit) v(ramp) v(i6) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
quit
.endc
.end
