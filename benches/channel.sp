* kuriq with the specification's sources around it

.param vmid=0.8 ramp_edge=1n

* clock onset
* The operating point is taken with each clock at the level that gives the mean mixer
* current of the running clock, 0.4 V less UT ln I0(clk_amplitude/UT). The amplitude then
* rises over two periods on a raised cosine, whose spectrum has its null at 20 MHz, so the
* low-pass filters see no onset transient, and the level rises with it to 0.4 V, so the
* mean mixer current never moves.
.param onset={2 / modulation_frequency}
.func envelope(t) {clk_amplitude * (t < onset ? 0.5 - 0.5 * cos(pi * t / onset) : 1)}
.func mean_drop(ut, a) {ut * ln(1 + pwr(a / ut, 2) / 4 + pwr(a / ut, 4) / 64 + pwr(a / ut, 6) / 2304 + pwr(a / ut, 8) / 147456)}

* light delayed by phase against CLK1, on while EMIT is high
.subckt stimulus EMIT PDIN CLK1 CLK2 RAMP IBIAS params: phase=30 background=0 ramp_i=1 ramp_q=2

* photodiode
bpd PDIN 0 i = {background} + max(min(v(EMIT)/{vdd}, 1), 0)
+ * ({pd_mean} + {pd_amplitude} * sin(2 * pi * {modulation_frequency} * time - {phase} * pi / 180))
cpd PDIN 0 {pd_capacitance}

* reference clocks through their source resistance
bclk1 clk1_source 0 v = 0.4 - mean_drop(8.617e-5 * (temper + 273.15), {clk_amplitude})
+ + mean_drop(8.617e-5 * (temper + 273.15), envelope(time))
+ + envelope(time) * sin(2 * pi * {modulation_frequency} * time)
bclk2 clk2_source 0 v = 0.4 - mean_drop(8.617e-5 * (temper + 273.15), {clk_amplitude})
+ + mean_drop(8.617e-5 * (temper + 273.15), envelope(time))
+ + envelope(time) * cos(2 * pi * {modulation_frequency} * time)
rclk1 clk1_source CLK1 {clk_resistance}
rclk2 clk2_source CLK2 {clk_resistance}

* conversion ramp: VMID, a 256 mV step down, 4 mV a cycle for 128 cycles
vramp ramp_source 0 pwl(0 {vmid} {ramp_i} {vmid} {ramp_i + ramp_edge} {vmid - 0.256}
+ {ramp_i + 128 * conversion_period} {vmid + 0.256} {ramp_i + 128 * conversion_period + ramp_edge} {vmid}
+ {ramp_q} {vmid} {ramp_q + ramp_edge} {vmid - 0.256}
+ {ramp_q + 128 * conversion_period} {vmid + 0.256} {ramp_q + 128 * conversion_period + ramp_edge} {vmid})
rramp ramp_source RAMP {ramp_resistance}

* bias current pushed into the pin
ibias 0 IBIAS {bias_current}

.ends stimulus

.subckt channel VDDA VDDD CLKC PD EMIT DONE RAMP I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ params: phase=30 background=0 ramp_i=1 ramp_q=2
xstimulus EMIT pdin clk1 clk2 RAMP ibias stimulus phase={phase} background={background} ramp_i={ramp_i} ramp_q={ramp_q}
xdut VDDA VDDD 0 pdin clk1 clk2 RAMP ibias CLKC PD EMIT ready DONE
+ I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0 kuriq
.ends channel
