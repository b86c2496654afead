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

* the specification's sources
xstimulus emit pdin clk1 clk2 ramp ibias stimulus phase={phase} background={background}
+ ramp_i={t_ramp_i_step_short} ramp_q={t_ramp_q_step_short}

* channel, wired as kuriq
xbias vdda_bias 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xtia vdda_tia 0 pdin vsig vgb nb nbc pb pbc pd tia
xcore vdda_core 0 vsig vgr clk1 clk2 ramp cmpin nb nbc pb pbc pd track preset coarse fine join cint xhold muxi muxq core
xcmp vdda_comparator 0 cmpin ramp cmpout nb nbc pb pbc pd pre comparator
xseq vddd 0 clkc pd cmpout emit ready done i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0
+ holdv track preset coarse fine join cint xhold pre muxi muxq sequencer
xwires vsig cmpin ramp vgb 0 top_wires

.options klu trtol=0.25
.tran 1n {pd_rise + 12u} 0 1n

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

* one microsecond windows after PD rises, twelve of them, because the drawn core's supply
* current still falls by 3 nA a microsecond six microseconds after PD rises
let windows = vector(12)
let k = 0
while k < 12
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
* agree within 2 nA, 2 % of the limit. What is left of a falling tail then only
* lowers the settled current below the figure.
let change_na = windows[10] - windows[11]
print change_na
if abs(change_na) < 2
  let bias_na = bias_last
  let tia_na = tia_last
  let core_na = core_last
  let comparator_na = comparator_last
  let current_na = windows[11]
  print bias_na tia_na core_na comparator_na current_na
else
  echo supply current still changing in the last window
end
quit
.endc

.end
