KURIQ noise_frontend: front-end noise on VGB, VSIG and the mixer current, with the memory sample and integration weighting
.include ../circuits/bias.sp
.include ../circuits/tia.sp

vdda vdda 0 {vdd}
vdda_tia vdda_tia 0 {vdd}
vdd_loads vdd_loads 0 {vdd}
vpd pd 0 0
vholdv holdv 0 0
* ac 1 only marks it as the .noise input
ibias 0 ibias dc {bias_current} ac 1

* clocks at their DC level
vclk1 clk1_source 0 dc 0.4
rclk1 clk1_source clk1 {clk_resistance}
vclk2 clk2_source 0 dc 0.4
rclk2 clk2_source clk2 {clk_resistance}

xbias vdda 0 ibias pd holdv clk1 vsig vgb vgr nb nbc pb pbc bias
xtia vdda_tia 0 pdin vsig vgb nb nbc pb pbc pd tia

* photodiode
ibackground pdin 0 dc {background}
cpd pdin 0 {pd_capacitance}

* mixers and wire on VSIG, drain currents through 0 V probes
xmixer_i drain_i vsig clk1 0 sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmixer_q drain_q vsig clk2 0 sky130_fd_pr__nfet_01v8 W=16 L=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
vload_i vdd_loads load_i 0
rload_i load_i drain_i 1meg
vload_q vdd_loads load_q 0
rload_q load_q drain_q 1meg
cwire vsig 0 20f

* mixer currents as voltages, 1 V per nA
* The noise common to both mixers comes from the front end, and what differs is
* the mixers' own, so the front-end part is (S(i+q) - S(i-q))/4.
hcurrent_i current_i 0 vload_i 1e9
hcurrent_q current_q 0 vload_q 1e9
hminus_q minus_q 0 vload_q -1e9

* poly resistor noise
* The kit's res_xhigh_po body is a voltage-dependent expression, which ngspice
* leaves silent in .noise. Each one gets the thermal noise of an ideal resistor
* of its own value, measured on a copy at this corner and injected across it.
* The list must follow the poly resistors of bias and tia.
vnoise_rb noise_rb 0 0
rnoise_rb noise_rb 0 1meg
fnoise_rb vsig vgb vnoise_rb 1
icopy_rb 0 copy_rb 100n
xcopy_rb copy_rb 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=9.8

vnoise_nbc noise_nbc 0 0
rnoise_nbc noise_nbc 0 1meg
fnoise_nbc xbias.nbc_foot 0 vnoise_nbc 1
icopy_nbc 0 copy_nbc 100n
xcopy_nbc copy_nbc 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=27

vnoise_pbc noise_pbc 0 0
rnoise_pbc noise_pbc 0 1meg
fnoise_pbc vdda xbias.pbc_head vnoise_pbc 1
icopy_pbc 0 copy_pbc 100n
xcopy_pbc copy_pbc 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=24

vnoise_load noise_load 0 0
rnoise_load noise_load 0 1meg
fnoise_load vdda_tia xtia.load_head vnoise_load 1
icopy_load 0 copy_load 100n
xcopy_load copy_load 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=12.3

vnoise_cascode noise_cascode 0 0
rnoise_cascode noise_cascode 0 1meg
fnoise_cascode xtia.cascode_foot 0 vnoise_cascode 1
icopy_cascode 0 copy_cascode 100n
xcopy_cascode copy_cascode 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=20.3

.control
set num_threads=1
save all
op
let rb_kohm = v(copy_rb)/100n/1e3
let mixer_gm_us = @m.xmixer_i.msky130_fd_pr__nfet_01v8[gm]*1e6
let mixer_current_na = i(vload_i)*1e9
let vgb_v = v(vgb)
print vgb_v mixer_current_na mixer_gm_us rb_kohm
foreach name rb nbc pbc load cascode
  let value = v(copy_$name)/100n
  alter rnoise_$name = value
end

* Linear steps of 10 kHz follow the ripple of the weighting up to 20 MHz.
noise v(vgb) ibias lin 2000 10k 20meg
noise v(vsig) ibias lin 2000 10k 20meg
noise v(current_i,minus_q) ibias lin 2000 10k 20meg
noise v(current_i,current_q) ibias lin 2000 10k 20meg

* per-interval densities, trapezoidal
let f = noise1.frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let fm = (f[1,n-1] + f[0,n-2])/2
let band = (fm ge 50k) & (fm le 1meg)
let wide = (fm ge 10k) & (fm le 2meg)
let s_vgb = noise1.onoise_spectrum^2
let s_vsig = noise3.onoise_spectrum^2
let s_sum = noise5.onoise_spectrum^2
let s_diff = noise7.onoise_spectrum^2
let s_front = (s_sum - s_diff)/4
let p_vgb = (s_vgb[1,n-1] + s_vgb[0,n-2])/2*df
let p_vsig = (s_vsig[1,n-1] + s_vsig[0,n-2])/2*df
let p_front = (s_front[1,n-1] + s_front[0,n-2])/2*df

* memory sample and integration
* Noise is held by the last fine sample and seen again, averaged, in the
* integration window 2.4 us later. The transfer |1 - exp(-jwT1)| |sinc(f T2)|
* applied to the .noise density is an estimate for this clocked path, since
* ngspice has no periodic noise analysis.
let t_sample = 2.4u
let t_integrate = 1.6u
let weight = (2*sin(pi*fm*t_sample)*sin(pi*fm*t_integrate)/(pi*fm*t_integrate))^2

* A band the sweep misses, or a power that is not positive (also NaN), prints
* nothing.
let points_band = mean(band)*length(band)
let points_wide = mean(wide)*length(wide)
let power_vgb = mean(p_vgb*band)*length(band)
let power_vgb_wide = mean(p_vgb*wide)*length(wide)
let power_vsig = mean(p_vsig*band)*length(band)
let power_vsig_wide = mean(p_vsig*wide)*length(wide)
let power_front = mean(p_front*band)*length(band)
let power_front_wide = mean(p_front*wide)*length(wide)
let power_sampled = mean(p_front*weight)*length(weight)
let valid = (points_band ge 50) & (points_wide ge 100)
let valid = valid & (power_vgb gt 0) & (power_vgb_wide gt 0) & (power_vsig gt 0)
let valid = valid & (power_vsig_wide gt 0) & (power_front gt 0)
let valid = valid & (power_front_wide gt 0) & (power_sampled gt 0)
if valid
  let vgb_noise_uv = 1e6*sqrt(power_vgb)
  let vgb_noise_wide_uv = 1e6*sqrt(power_vgb_wide)
  let vsig_noise_uv = 1e6*sqrt(power_vsig)
  let vsig_noise_wide_uv = 1e6*sqrt(power_vsig_wide)
  let mixer_noise_na = sqrt(power_front)
  let mixer_noise_wide_na = sqrt(power_front_wide)
  let sampled_noise_na = sqrt(power_sampled)
  print vgb_noise_uv
  print vgb_noise_wide_uv
  print vsig_noise_uv
  print vsig_noise_wide_uv
  print mixer_noise_na
  print mixer_noise_wide_na
  print sampled_noise_na
else
  echo "error: a noise band is missing or its power is not positive"
end
.endc
.end
