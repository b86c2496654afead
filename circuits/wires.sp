* wire loads: estimated for the undrawn blocks, and taken from the extraction for the drawn core

* nets inside the core, for the loops bench's schematic pieces: each net's whole wiring
* capacitance in the drawn core (signoff extract signoff/core.toml core), taken to VSS
.subckt core_wires VSS VSIG CLK1 CLK2 RAMP CMPIN DI DQ XI XQ G2I G3I G2Q G3Q DR XR GM1
cvsig VSIG VSS 16f
cclk1 CLK1 VSS 16f
cclk2 CLK2 VSS 9f
cramp RAMP VSS 41f
ccmpin CMPIN VSS 12f
cdi DI VSS 70f
cdq DQ VSS 72f
cxi XI VSS 87f
cxq XQ VSS 93f
cg2i G2I VSS 64f
cg3i G3I VSS 69f
cg2q G2Q VSS 70f
cg3q G3Q VSS 73f
cdr DR VSS 60f
cxr XR VSS 94f
cgm1 GM1 VSS 112f
.ends core_wires

* nets between the blocks of the channel
.subckt top_wires VSIG CMPIN RAMP VGB VSS
cvsig VSIG VSS 16f
ccmpin CMPIN VSS 12f
cramp RAMP VSS 41f
cvgb VGB VSS 10f
.ends top_wires
