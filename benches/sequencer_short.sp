* sequencer, short wake: kuriq_cosim in d_cosim under Icarus, bridged to VDDD-level pins

.subckt sequencer VDDD VSS CLKC PD CMPOUT EMIT READY DONE I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ HOLDV TRACK PRESET COARSE FINE JOIN CINT XHOLD PRE MUXI MUXQ

* inputs, threshold at half supply
asense [CMPOUT PD CLKC] [cmpout_d pd_d clkc_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic, first node of each vector is its most significant bit
alogic [cmpout_d pd_d clkc_d]
+ [emit_d ready_d done_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+  holdv_n track_n preset_n coarse_n fine_d join_d cint_n xhold_d pre_d muxi_d muxq_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kuriq_cosim_short.vvp"] delay=100p

* reset-high outputs, inverted back
ainvert_holdv holdv_n holdv_d invert
ainvert_track track_n track_d invert
ainvert_preset preset_n preset_d invert
ainvert_coarse coarse_n coarse_d invert
ainvert_cint cint_n cint_d invert
.model invert d_inverter rise_delay=1p fall_delay=1p

* outputs, 100 ps clock to output and 200 ps edges
adrive [emit_d ready_d done_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+  holdv_d track_d preset_d coarse_d fine_d join_d cint_d xhold_d pre_d muxi_d muxq_d]
+ [EMIT READY DONE I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+  HOLDV TRACK PRESET COARSE FINE JOIN CINT XHOLD PRE MUXI MUXQ] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.ends
