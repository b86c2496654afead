* kuriq with the specification's sources around it

.param vmid=0.8 ramp_edge=1n

* light delayed by phase against CLK1, on while EMIT is high
.subckt channel VDDA VDDD CLKC PD EMIT DONE RAMP I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ params: phase=30 background=0 ramp_i=1 ramp_q=2

* photodiode
bpd pdin 0 i = {background} + max(min(v(EMIT)/{vdd}, 1), 0)
+ * ({pd_mean} + {pd_amplitude} * sin(2 * pi * {modulation_frequency} * time - {phase} * pi / 180))
cpd pdin 0 {pd_capacitance}

* reference clocks through their source resistance
vclk1 clk1_source 0 dc 0.4 sin(0.4 {clk_amplitude} {modulation_frequency} 0 0 0)
rclk1 clk1_source clk1 {clk_resistance}
vclk2 clk2_source 0 dc 0.4 sin(0.4 {clk_amplitude} {modulation_frequency} 0 0 90)
rclk2 clk2_source clk2 {clk_resistance}

* conversion ramp: VMID, a 256 mV step down, 4 mV a cycle for 128 cycles
vramp ramp_source 0 pwl(0 {vmid} {ramp_i} {vmid} {ramp_i + ramp_edge} {vmid - 0.256}
+ {ramp_i + 128 * conversion_period} {vmid + 0.256} {ramp_i + 128 * conversion_period + ramp_edge} {vmid}
+ {ramp_q} {vmid} {ramp_q + ramp_edge} {vmid - 0.256}
+ {ramp_q + 128 * conversion_period} {vmid + 0.256} {ramp_q + 128 * conversion_period + ramp_edge} {vmid})
rramp ramp_source RAMP {ramp_resistance}

* bias current pushed into the pin
ibias 0 ibias {bias_current}

xdut VDDA VDDD 0 pdin clk1 clk2 RAMP ibias CLKC PD EMIT ready DONE
+ I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0 kuriq
.ends
