KURIQ powerdown: PD rises in the middle of an integration, then the settled supply current of each block
.include ../circuits/wires.sp
.include sequencer_short.sp
.include channel.sp
.include timing.inc

.param phase=30
.param pd_rise={t_cint_open_short + 80 * conversion_period}

* supplies, one for each analog block
vbias_supply vdda_bias 0 {vdd}
vtia_supply vdda_tia 0 {vdd}
vcore_supply vdda_core 0 {vdd}
vcomparator_supply vdda_comparator 0 {vdd}
vddd vddd 0 {vdd}

vpd pd 0 pwl(0 0 {pd_rise} 0 {pd_rise + 0.2n} {vdd})
* the clock and options of phase.sp
vclkc clkc 0 sin({vdd / 2} {vdd / 2} {1 / conversion_period} 0 0 180)

* sources as in channel.sp
bpd pdin 0 i = {background} + max(min(v(emit)/{vdd}, 1), 0)
+ * ({pd_mean} + {pd_amplitude} * sin(2 * pi * {modulation_frequency} * time - {phase} * pi / 180))
cpd pdin 0 {pd_capacitance}
bclk1 clk1_source 0 v = 0.4 - mean_drop(8.617e-5 * (temper + 273.15), {clk_amplitude})
+ + mean_drop(8.617e-5 * (temper + 273.15), envelope(time))
+ + envelope(time) * sin(2 * pi * {modulation_frequency} * time)
bclk2 clk2_source 0 v = 0.4 - mean_drop(8.617e-5 * (temper + 273.15), {clk_amplitude})
+ + mean_drop(8.617e-5 * (temper + 273.15), envelope(time))
+ + envelope(time) * cos(2 * pi * {modulation_frequency} * time)
rclk1 clk1_source clk1 {clk_resistance}
rclk2 clk2_source clk2 {clk_resistance}
vramp ramp_source 0 pwl(0 {vmid} {t_ramp_i_step_short} {vmid} {t_ramp_i_step_short + ramp_edge} {vmid - 0.256}
+ {t_ramp_i_step_short + 128 * conversion_period} {vmid + 0.256}
+ {t_ramp_i_step_short + 128 * conversion_period + ramp_edge} {vmid}
+ {t_ramp_q_step_short} {vmid} {t_ramp_q_step_short + ramp_edge} {vmid - 0.256}
+ {t_ramp_q_step_short + 128 * conversion_period} {vmid + 0.256}
+ {t_ramp_q_step_short + 128 * conversion_period + ramp_edge} {vmid})
rramp ramp_source ramp {ramp_resistance}
ibias 0 ibias {bias_current}

* channel, wired as kuriq
xbias vdda_bias 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xtia vdda_tia 0 pdin vsig vgb nb nbc pb pbc pd tia
xcore vdda_core 0 vsig vgr clk1 clk2 ramp cmpin nb nbc pb pbc pd track preset coarse fine join cint xhold muxi muxq core
xcmp vdda_comparator 0 cmpin ramp cmpout nb nbc pb pbc pd pre comparator
xseq vddd 0 clkc pd cmpout emit ready done i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0
+ holdv track preset coarse fine join cint xhold pre muxi muxq sequencer
xwires vsig cmpin ramp vgb 0 top_wires

.options klu trtol=0.25
.tran 1n {pd_rise + 6u} 0 1n

.save i(vbias_supply) i(vtia_supply) i(vcore_supply) i(vcomparator_supply) v(pd) v(vdda_bias) emit done

.control
run
let bias = -1e9*i(vbias_supply)
let tia = -1e9*i(vtia_supply)
let core = -1e9*i(vcore_supply)
let comparator = -1e9*i(vcomparator_supply)
let total = bias + tia + core + comparator
let half = v(vdda_bias)[0]/2
meas tran pd_edge when v(pd)=$&half rise=1

let start = pd_edge - 200n
let stop = pd_edge
meas tran active_na avg total from=$&start to=$&stop
let active_ua = active_na/1e3
print active_ua

* one microsecond windows after PD rises
let windows = vector(6)
let k = 0
while k < 6
  let start = pd_edge + k*1u
  let stop = start + 1u
  meas tran window avg total from=$&start to=$&stop
  let windows[$&k] = window
  let k = k + 1
end
meas tran bias_last avg bias from=$&start to=$&stop
meas tran tia_last avg tia from=$&start to=$&stop
meas tran core_last avg core from=$&start to=$&stop
meas tran comparator_last avg comparator from=$&start to=$&stop

* The figures are printed only once the current has stopped falling, since a
* current still decaying in the last window reads high: the last two windows must
* agree within 3 % or within 0.5 nA, half a percent of the limit.
let change_na = abs(windows[5] - windows[4])
let change_pct = 100*change_na/abs(windows[5])
print change_pct change_na
if (change_pct < 3) | (change_na < 0.5)
  let bias_na = bias_last
  let tia_na = tia_last
  let core_na = core_last
  let comparator_na = comparator_last
  let current_na = windows[5]
  print bias_na tia_na core_na comparator_na current_na
else
  echo supply current still changing in the last window
end
quit
.endc

.end
