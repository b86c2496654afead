KURIQ comparator: delay on the 0.4 mV/ns ramp, hysteresis and residual offset at the input, decisions at 0.45 and 1.15 V
.include ../circuits/bias.sp
.include ../circuits/comparator.sp

.param vmid=0.8 edge=0.2n cycle={conversion_period} half={vdd/2}
.param slope={0.4e-3/1n} slow={0.01e-3/1n}
.param low_end=0.45 high_end=1.15 reach=32m turn=5m

* Each conversion is clocked as the second one of the sequence: the mux opens as
* RAMP returns to VMID, PRE is high in cycles 2 to 5, the mux closes in cycle 7 and
* RAMP steps in cycle 8. The first conversion starts from a long precharge, crosses
* VMID on the channel's ramp, then turns RAMP round at 0.01 mV/ns for both trip
* points. The other two cross the ends of the range at 0.4 mV/ns from 32 mV below.

* conversion at VMID
.param t1=400n
.param t1_step={t1 + 8*cycle}
.param t1_cross={t1_step + 0.256/slope}
.param t1_turn={t1_cross + turn/slope}
.param t1_bottom={t1_turn + 2*turn/slow}
.param t1_top={t1_bottom + 2*turn/slow}

* conversions at the ends of the range
.param t2={t1_top}
.param t2_step={t2 + 8*cycle}
.param t2_top={t2_step + 2*reach/slope}
.param t3={t2_top}
.param t3_step={t3 + 8*cycle}
.param t3_top={t3_step + 2*reach/slope}
.param t_end={t3_top + 4*cycle}

vdda vdda 0 {vdd}
vcomparator_supply vdda_comparator 0 {vdd}
vpd pd 0 0
vholdv holdv 0 0
ibias 0 ibias {bias_current}

* clocks at their DC level, for the bias cell's replica loop
vclk1 clk1_source 0 dc 0.4
rclk1 clk1_source clk1 {clk_resistance}

xbias vdda 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xcmp vdda_comparator 0 cmpin ramp cmpout nb nbc pb pbc pd pre comparator

* wire loads of the channel on CMPIN and RAMP, and one sequencer input on CMPOUT
ccmpin cmpin 0 14f
cramp ramp 0 38f
ccmpout cmpout 0 2f

* RAMP through its source resistance
vramp ramp_source 0 pwl(0 {vmid}
+ {t1_step} {vmid} {t1_step + edge} {vmid - 0.256}
+ {t1_turn} {vmid + turn} {t1_bottom} {vmid - turn} {t1_top} {vmid + turn} {t1_top + edge} {vmid}
+ {t2_step} {vmid} {t2_step + edge} {low_end - reach} {t2_top} {low_end + reach} {t2_top + edge} {vmid}
+ {t3_step} {vmid} {t3_step + edge} {high_end - reach} {t3_top} {high_end + reach} {t3_top + edge} {vmid})
rramp ramp_source ramp {ramp_resistance}

* integrator node, moved while the mux is open
vx x 0 pwl(0 {vmid} {t2 + cycle} {vmid} {t2 + cycle + edge} {low_end}
+ {t3 + cycle} {low_end} {t3 + cycle + edge} {high_end})

* mux as in the integrator
xmux_n x mux_t cmpin 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xmux_p x mux_b cmpin vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
vmux mux_t 0 pwl(0 0
+ {t1 + 7*cycle} 0 {t1 + 7*cycle + edge} {vdd} {t1_top} {vdd} {t1_top + edge} 0
+ {t2 + 7*cycle} 0 {t2 + 7*cycle + edge} {vdd} {t2_top} {vdd} {t2_top + edge} 0
+ {t3 + 7*cycle} 0 {t3 + 7*cycle + edge} {vdd} {t3_top} {vdd} {t3_top + edge} 0)
emux mux_b 0 vdda mux_t 1

* precharge: high from the start until the first conversion's cycle 6
vpre pre 0 pwl(0 {vdd} {t1 + 6*cycle} {vdd} {t1 + 6*cycle + edge} 0
+ {t2 + 2*cycle} 0 {t2 + 2*cycle + edge} {vdd} {t2 + 6*cycle} {vdd} {t2 + 6*cycle + edge} 0
+ {t3 + 2*cycle} 0 {t3 + 2*cycle + edge} {vdd} {t3 + 6*cycle} {vdd} {t3 + 6*cycle + edge} 0)

.tran 0.1n {t_end} 0 0.2n

boverdrive overdrive 0 v = v(ramp) - v(cmpin)

* delay from RAMP crossing CMPIN to CMPOUT falling, at VMID
.meas tran ramp_mid when v(overdrive)=0 rise=1 td={t1_step + 10n}
.meas tran out_mid when v(cmpout)={half} fall=1 td={t1_step + 10n}
.meas tran delay_ns param='(out_mid - ramp_mid)*1e9'

* trip points as RAMP turns, referred to the input
.meas tran trip_down find v(overdrive) when v(cmpout)={half} rise=1 td={t1_turn}
.meas tran trip_up find v(overdrive) when v(cmpout)={half} fall=1 td={t1_bottom}
.meas tran hysteresis_mv param='(trip_up - trip_down)*1e3'
.meas tran offset_mv param='(trip_up + trip_down)*1e3/2'

* ends of the range: CMPOUT must be high 1 LSB before the crossing and low 1 LSB after it
.meas tran low_before find v(cmpout) at={t2_step + (reach - 4m)/slope}
.meas tran low_after find v(cmpout) at={t2_step + (reach + 4m)/slope}
.meas tran high_before find v(cmpout) at={t3_step + (reach - 4m)/slope}
.meas tran high_after find v(cmpout) at={t3_step + (reach + 4m)/slope}
.meas tran resolves_low param='low_before > 0.9*vdd ? (low_after < 0.1*vdd ? 1 : 0) : 0'
.meas tran resolves_high param='high_before > 0.9*vdd ? (high_after < 0.1*vdd ? 1 : 0) : 0'
.meas tran ramp_low when v(overdrive)=0 rise=1 td={t2_step + 10n}
.meas tran out_low when v(cmpout)={half} fall=1 td={t2_step + 10n}
.meas tran delay_low_ns param='(out_low - ramp_low)*1e9'
.meas tran ramp_high when v(overdrive)=0 rise=1 td={t3_step + 10n}
.meas tran out_high when v(cmpout)={half} fall=1 td={t3_step + 10n}
.meas tran delay_high_ns param='(out_high - ramp_high)*1e9'

* comparator supply while the ramp runs
.meas tran supply_a avg i(vcomparator_supply) from={t1_step} to={t1_cross}
.meas tran supply_ua param='-supply_a*1e6'

.save v(ramp) v(cmpin) v(cmpout) v(overdrive) i(vcomparator_supply)

.control
set num_threads=1
run
quit
.endc
.end
