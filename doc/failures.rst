Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the
fix taken. Figures name the run that showed them. Missed limits and their
recorded attempts follow at the end.

Front end
---------

Rf gate above VDDA
   A triode ``nfet_01v8`` feedback resistor with its source near 0.7 V needed a
   gate near 1.8 V at ss_cold. Rf and its gate-bias chain now use the native
   ``nfet_03v3_nvt``.

Rf replica offset
   A replica of the input stage sat 74 mV off PDIN because its current density
   differed from the input device's. The gate chain now hangs from the midpoint
   of Rf itself.

Rf saturated at 5 uA of background
   The output railed and PDIN fell to -0.5 V. Referring the gate of Rf to its
   midpoint keeps the channel linear, and Rf is flat from 0 to 500 nA.

TIA bandwidth of 70 to 85 MHz
   The mixer gates behind Cc loaded the TIA output with 0.3 pF. A native source
   follower now drives Cc.

20 MHz phase spread of 5 deg over corners
   The load's gate nodes had no decoupling, so the output saw 0.32 pF at 20 MHz.
   MIM decoupling on those nodes brought the spread to 0.65 deg.

TIA load current of 125 uA instead of 200 uA
   The PMOS source had 0.3 V across it and sat in triode. It now has 0.45 V and
   a resized diode.

No headroom for an NMOS VGB follower
   Its gate would need about 1.75 V at ss_cold. The follower is a low-threshold
   PMOS, whose normal-threshold tail is off with PD high.

Millivolts of 20 MHz ripple on VGB
   The replica's 127 fF gate-source capacitance coupled CLK1 onto its gate, which
   was VGB. The replica now has its own follower, matched to the VGB follower, and
   VGB carries 17 pF.

Slow wake of the replica loop
   A class-A loop slews about 0.2 V/us. A digital boost chattered, and a
   proportional boost left a slow tail through its mirror. The loop now has a
   proportional boost with bleed devices.

Replica reference 45 % high
   One ``W=1 L=4`` device meant as a quarter unit gave 360 nA. Four unit PMOS in
   series now give the quarter.

Bias lines slow to settle
   NB and PB took 0.6 to 0.8 us. Self-limiting start-up helpers were added to
   both lines.

Leakage after PD rises
   The native buffer let 16 nA decay into VDDA after PD rose. A series PMOS
   switch now cuts it.

Sequencer and comparator
------------------------

No headroom for a comparator pair with diode loads
   The kit's PMOS needs 1.0 to 1.1 V of gate drive, which leaves about 0.5 V at
   1.62 V. The first stage has resistor loads and AC-coupled inputs, with its
   offset stored during PRE.

Offset storage dead at ss
   The storage switches sat near mid-rail, where neither device conducts at ss.
   The load resistors are tapped halfway, so the switch node sits above 1.25 V
   and PMOS switches suffice.

Latch stuck at ff and a slow output stage
   The off side of the latch rose to the rail. Bleeds of 1 uA and a 15 uA
   second-stage tail fixed both.

Comparator leakage of 84 nA with PD high at ff_hot
   Off devices with L = 0.15 leak about 30 nA per um at 70 C. The power-down
   logic now uses L = 0.5, and a PMOS header cuts the output mirrors.

Reset missed at time zero
   A reset held high from time zero gives the flip-flops no edge in Icarus. The
   cosimulation wrapper raises its power-on pulse at time zero and drops it at
   1 ns.
