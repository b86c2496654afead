* estimated wire loads for the schematic, dropped once the core is extracted

* nets inside the core
.subckt core_wires VSS VSIG CLK1 CLK2 RAMP CMPIN DI DQ XI XQ G2I G3I G2Q G3Q DR XR GM1
cvsig VSIG VSS 6f
cclk1 CLK1 VSS 4f
cclk2 CLK2 VSS 4f
cramp RAMP VSS 8f
ccmpin CMPIN VSS 4f
cdi DI VSS 3f
cdq DQ VSS 3f
cxi XI VSS 4f
cxq XQ VSS 4f
cg2i G2I VSS 1f
cg3i G3I VSS 1f
cg2q G2Q VSS 1f
cg3q G3Q VSS 1f
cdr DR VSS 3f
cxr XR VSS 4f
cgm1 GM1 VSS 4f
.ends core_wires

* nets between the blocks of the channel
.subckt top_wires VSIG CMPIN RAMP VGB VSS
cvsig VSIG VSS 20f
ccmpin CMPIN VSS 10f
cramp RAMP VSS 30f
cvgb VGB VSS 10f
.ends top_wires
