* kuriq channel top
* The sequencer is not included here: a deck includes circuits/sequencer.sp,
* or benches/sequencer_short.sp for a run that starts awake with a short wake.
.include wires.sp

.subckt kuriq VDDA VDDD VSS PDIN CLK1 CLK2 RAMP IBIAS CLKC PD EMIT READY DONE
+ I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0

* analog blocks
xbias VDDA VSS IBIAS PD holdv CLK1 vsig vgb vgr nb nbc pb pbc bias
xtia VDDA VSS PDIN vsig vgb nb nbc pb pbc PD tia
xcore VDDA VSS vsig vgr CLK1 CLK2 RAMP cmpin nb nbc pb pbc PD track preset coarse fine join cint xhold muxi muxq core
xcmp VDDA VSS cmpin RAMP cmpout nb nbc pb pbc PD pre comparator

* sequencer
xseq VDDD VSS CLKC PD cmpout EMIT READY DONE I6 I5 I4 I3 I2 I1 I0 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ holdv track preset coarse fine join cint xhold pre muxi muxq sequencer

* estimated wiring between blocks
xwires vsig cmpin RAMP vgb VSS top_wires
.ends
