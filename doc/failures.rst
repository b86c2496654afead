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

Comparator early trip at ff_hot
   With L = 0.15 PMOS storage switches, a load tap that rose to VDDA left the
   switch at zero gate drive, and 0.8 nA per um of leakage moved the floating
   gates over the 1 us ramp, so the comparator tripped up to 13 ns early at
   1.05 V. The storage switches now have L = 0.25.

Precharge switch off at ss_cold
   At 0.8 V with a 1.62 V gate and body effect, a standard NMOS had 120 kohm um
   and the PMOS was off, so CMPIN stopped 0.8 to 1.5 mV short of RAMP and that
   error was stored. The precharge switches are low-threshold NMOS, which sit
   between CMPIN and RAMP and not between the rails.

Stored offset from the storage switches' charge
   CMPIN was held through the precharge switch and RAMP through 1 kohm, so the
   storage switches' charge landed unequally, up to 0.7 mV. A wide precharge
   switch now stays on until the storage switches have opened, and a narrow one
   with a dummy opens later with a sharp edge.

Comparator offset of 3 to 4 mV sigma
   Offset storage around the first stage alone leaves the second stage's offset
   divided only by the first stage's gain. The storage loop now closes around both
   stages, which gave 1.1 mV sigma over 48 seeded mismatch draws at tt.

Slow comparator common mode
   A 300 kohm series resistor added for the storage loop's stability gave the
   gate common mode a 45 ns time constant, and its drift put 0.45 mV of offset on
   at ss. The resistor was removed, and the two-stage loop settles within 5 ns at
   every corner.

False operating point of a poly load
   In one mismatch draw a comparator load resistor solved at 127 V and the cell
   drew 21 mA. Off PMOS drain junctions on the first-stage outputs now give those
   nodes a path that the solver sees.

PD and PRE both high
   The release-delay pull-up fought its NMOS and drew 131 uA. PRE is now gated by
   the power-down signal.

Reset missed at time zero
   A reset held high from time zero gives the flip-flops no edge in Icarus. The
   cosimulation wrapper raises its power-on pulse at time zero and drops it at
   1 ns.

Channel integration
-------------------

Every deck ran its transient twice
   In batch mode ngspice ran the deck's ``.tran`` once for the ``run`` in the
   control block and again at the end, and the second run could not restart the
   cosimulated sequencer. Each control block now ends in ``quit``.

A whole sequence took 6 CPU minutes
   With a 0.25 ns step limit one sequence at typical took about 300 s of CPU
   time, and twice that with the double run. A 1 ns limit, which the 20 MHz
   references still resolve with 50 points a period, brought it to 183 s
   (``ngspice -b`` on the phase deck at tt, 7.7 us, while other simulations
   shared the machine). That is still above the budget of 3 CPU minutes.

Memory loops started from an arbitrary operating point
   The phase benches start awake with a 16-cycle wake, but the sequencer came out
   of reset with every memory switch open, so the operating point left the memory
   gates wherever the solver put them. At tt, XI sat at 1.57 V when the first
   coarse sample began and 1.15 V when it ended. The sequencer now holds M2 in
   the sampling loop and M3 preset while it is powered down, as during wake. XI
   then ended the first coarse sample at 0.802 V.

Sampling loop does not hold X at RAMP in the channel
   With the clocks running and the low-pass attached, the fine sampling loop let
   XI fall to 0.1 V during the fine samples at tt, with the amplifier output at
   the floor set by its diode load. M1 was a fixed 211 nA from NB while the
   low-pass gave some 480 nA at X, and the coarse and fine loops, both written by
   the amplifier, held only -200/+100 nA and +/-50 nA, so the Q code sat at 63.
   Two runs at ss_cold that differed only in PD's history stored currents
   2.46 nA apart. The memory was rebuilt as the three-branch memory of the
   homodyne pixel paper (Current Memory section): M1 mirrors four fifths of a
   replica mixer and low-pass, with its gate held from the end of the wake step,
   M2 is written diode-connected through its cascode, and only M3 is written by
   the amplifier. The servo and lift devices are gone. The phase runs at tt then
   gave I and Q within range at all four phases (``make trim``).

Memory gates at the operating point
   The cosimulated sequencer drives every control low at the operating point,
   so TRACK, PRESET and COARSE were open there, GM1 solved at 0.01 V and X at
   1.76 V. The outputs that are high in reset now leave the cosimulation
   wrapper inverted and are inverted back by XSPICE inverters, which evaluate at
   the operating point, so the channel starts with every memory gate on its
   write path.

Clock onset transient
   Clocks that start at full amplitude at time zero drive the low-pass filters
   with a switched-on 20 MHz sinusoid, whose transient moved the low-pass output
   by about 70 nA over the first 0.5 us. The channel benches now raise the clock
   amplitude over two periods on a raised cosine, whose spectrum has its null at
   20 MHz, while the clock level rises from 0.4 V less UT ln I0(b) to 0.4 V, so
   the mean mixer current stays at its operating point.

Drift after the onset
   With the clocks running, VGB rose by 4.6 mV and the low-pass output fell and
   recovered by some 40 nA over the first microsecond, with a 16-cycle bench
   wake. VGB moves because the replica gates of the mixer-bias loop carry a few
   millivolts of CLK1 that the operating point cannot see, and the low-pass
   moves because its followers rectify part of the 20 MHz ripple at the mixer
   drain. Both are settled within about 1 us, so the bench wake is now 100
   cycles. VGB then moves by under 2 uV over the sample step, and each low-pass
   output by 26 nA, which the second coarse and fine pair absorbs (the phase
   bench prints both).

Fine preset away from the amplifier's rest
   The preset source and the output load's source, both drawn from PB as single
   narrow devices of different width, gave 0.51 and 0.71 uA against 0.24 and
   0.48 uA meant, so M3 was preset to 63 nA and rested at 45 nA. The fine loop
   then held X 48 mV above RAMP to make up the difference. Both sources are now
   the same W=0.5, L=4 device, two of them for the output, and preset and rest
   agree within 4 mV at the three corners.

Coarse write switch open at ss_cold
   In the wakeup bench at ss_cold the coarse branch was never written: G2 sat
   near 0.98 V, where a standard NMOS switch with a 1.62 V gate no longer
   conducts, so X rose to 1.3 V during the wake and M2 kept whatever gate
   voltage PD's history had left. The fine branch absorbed most of it, but the
   woken run stored 0.22 nA (I) and 0.26 nA (Q) away from the awake run and read
   17.4 deg untrimmed (``signoff sim signoff/kuriq.toml wakeup --corner
   ss_cold``). M2 is now twice as wide with half the degeneration, so G2 spans
   0.52 to 0.81 V over the corners at 60 to 210 nA, and the switch and its dummy
   are low-threshold devices.

Fine write slewing at ff_hot
   The memory readback reached 0.19 % at ff_hot (``signoff sim
   signoff/kuriq.toml memory --corner ff_hot``). Each fine sample began with X at
   M2's gate level, 0.12 V under RAMP, and M3 could only fall to zero, so X rose at
   the 33 nA of M3's preset, overshot to 0.88 V and was still ringing when the
   sample closed, with 0.5 to 0.7 nA left in X's capacitance. The sequencer now
   holds X at RAMP through XHOLD for the first four cycles of each fine sample, and
   the write starts balanced. XHOLD does not meet COARSE, which opens one idle
   cycle earlier.

Fine gate leaking through its write switch
   With the fine write mended, the readback at ff_hot still reached 0.12 %, all
   of it in the read at VMID - 256 mV. While X and RAMP sit low, the sampling
   amplifier's output runs toward VSS, and the single fine switch (L = 0.15, gate
   at VSS) then leaks G3 away at 70 C, while the memory branches and the low-pass
   together move by only 0.1 nA over that step at DC. The same leak acts during
   integration, where X leaves RAMP by up to 0.25 V. The fine switch is now a tee
   whose middle is held at the preset level while it is open.

Wider cascodes slowed NBC at wake
   To cut X's conductance, the M1 cascode was widened from 8 to 24 um and the
   replica's from 10 to 30 um, and the low-pass cascode lengthened to 1 um. The
   readback at ss_cold then reached 0.11 %, the trimmed phase error at tt 6.1 deg,
   and at ss_cold the woken run of the wakeup bench stored 1.5 uA away from the
   awake run: the cascode gates added about 4 pF to NBC, which one 1 uA diode then
   did not settle within the wake. The sizes were put back.

Wake-up margin at ss_cold
   With the 200-cycle wake, the woken run at ss_cold stored 0.103 to 0.110 nA
   away from the awake run in the in-phase channel, against 0.1 nA, while the
   bias lines and the replica loop finished settling. The full wake is now 250
   cycles, which puts the end of the last memory sample 4.55 us after PD falls,
   within the 5 us of the specification.

False operating point of the low-pass degeneration
   In the memory bench at ss_cold the in-phase low-pass came up dead: its
   operating point put the source node of the output device at -9390 V through
   the kit's poly resistor model, the output device stayed off, and X sat at VSS
   through the whole run, so the readback read 130 % (the whole sign-off run).
   An n+ diode to VSS on that node, reverse-biased in operation, now gives the
   solver a path that rules the solution out.

Second operating point of the fine loop in the loops bench
   At tt the operating point of the fine write settled with X at VSS and the
   amplifier output at its floor, so no crossover was found. The bench now
   hints X, G3 and the amplifier output at their working levels before that
   operating point, and finds 50.0 deg at tt, 52.5 deg at ss_cold and 46.7 deg at
   ff_hot (``signoff sim signoff/kuriq.toml loops --corner CORNER``).

Supply ripple stored by the memory
   The memory stored whatever 13 MHz current reached X when its last fine sample
   closed. An AC run of the core with the switches as in that sample, X held by an
   ideal source and an ammeter on each device at X, found 0.52 uA/V at tt: 0.23 from
   the integrator's switches, whose off gates, dummies and n-wells sat on VDDA,
   0.20 from the drain and gate of the low-pass output cascode (20 um wide, gate on
   PBC and well on its source, both riding on the supply), and 0.10 from the
   gate-drain overlap of the sampling amplifier's input, whose drain sits on a pmos
   diode. The fine loop stored about a tenth of it, some 51 nS. The switch drivers
   and pmos wells around X, G2, G3 and GM1 now run from a quiet rail (200 kohm and
   1 pF from VDDA, referred to VSS), the cascode is 4 um wide with PBC moved down
   to keep its headroom, and the amplifier's inputs are 1 um wide. The memory
   bench prints the transconductance from VDDA to the stored current at 13 MHz
   (three ripple phases on the close of the last fine sample): 1.9 to 2.7 nS at
   the three corners against 8.9 nS (``signoff sim signoff/kuriq.toml memory
   --corner CORNER``), and the ripple row fell from 8.3 to 1.5 deg at tt and from
   13.0 to 2.1 deg at ff_hot (``signoff sim signoff/kuriq.toml ripple --corner
   CORNER``).

Fine loop margin after the ripple repair
   With the smaller cascode and amplifier inputs, X carried about 10 fF less, and
   the fine loop's crossover rose to 2.9 MHz at ff_hot, where its phase margin fell
   to 42.7 deg. The triode degeneration of the amplifier was doubled (L = 8), which
   brings the crossover to 2.2 MHz and the margin to 52.7 deg at ff_hot, 55.5 at
   tt and 56.2 at ss_cold (``signoff sim signoff/kuriq.toml loops --corner
   CORNER``).

Offset of the converter at the mux
   With no light at all, the codes at tt were -2 and 1 while X moved by under 4 mV
   in the integration (``signoff sim signoff/kuriq.toml phase --corner tt --at
   pd_mean=0 --at pd_amplitude=0``), so most of the offset common to I and Q sat
   in the conversion. The converter bench put the comparator input 4.0 mV above
   0.70 times the Cint plate at ff_hot, about 1 LSB. The mux closes on the
   conversion, and a closing switch draws its whole channel charge from the node it
   joins, which half-size dummies only half return. Dummies the size of the switch
   leave -0.45 mV (``signoff sim signoff/kuriq.toml converter --corner ff_hot --at
   case=3``), and the worst phase error at ff_hot fell from 10.6 to 7.9 deg after
   the trim.

TIA margin at slow devices with fast passives
   The crossed corners found 53.9 deg of TIA phase margin at ss, 1.62 V, 0 C with
   res and cap low, against 55. The feedback capacitor grew from 20 to 24 fF, which
   gives 58.8 deg there and 65.5 deg at tt, with the closed loop at 180 MHz
   (``signoff sim build/crossed/crossed.toml tia_loop --corner CORNER``). The
   crossing is kept as a row of ``signoff/crossed.toml``.

Fine loop at the crossed corners
   Before its degeneration doubled, the fine sampling loop had 40.3 deg at sf with
   1.98 V and 42.8 deg at ff, 70 C with slow passives, and at ff, 0 C, 1.98 V the
   loops bench settled on a second operating point with X at 1.79 V and found no
   crossover. With the final memory the three give 47.1, 49.0 and 53.4 deg, and
   they are kept as rows of ``signoff/crossed.toml``.

Crossed corners after the ripple repair
   A first rerun of ``make crossed`` on the final circuit, with three workers beside
   the whole sign-off run, let three memory runs pass signoff's 30-minute limit, and
   a restart emptied the folders of five finished ones. ``scripts/crossed.py`` now
   records each run's exit and time and takes finished runs with ``--reuse``. The
   rerun with six workers then completed all 53 runs (one memory run reused from
   the first attempt, on the same circuits): every block works at every crossing,
   and only the memory readback misses, from 0.142 % at ff, 70 C, 1.62 V to 0.243 %
   at fs, 1.62 V (``doc/corners.rst``).

Wake-up after the ripple repair
   The woken run at ss_cold stored 0.219 nA away from the awake run in the
   in-phase channel with the 250-cycle wake, and 0.119 nA with 280 cycles. Probes
   on both runs showed the replica low-pass still ringing when TRACK fell: its n3
   was 2.3 mV off the awake run at cycle 280 and 0.6 mV off at cycle 300, and the
   held M1 gate kept 0.37 mV of it. A 290-cycle wake ends the last memory sample
   4.96 us after PD falls.

Charge sharing with the comparator input
   Cint (a 6 um by 6 um MIM) lost 38 % of its step to CMPIN when the mux closed,
   against the 15 fF allowed for in its sizing, because the comparator's 128 fF
   input coupling capacitor in series with its pair gate and the wire add about
   40 fF. The amplitude at typical was 26 LSB against 40. Cint is to be resized
   with the comparator's real input.

Drawn core
----------

Contacts at the ends of long strips
   The first DRC of the drawn core found 1,249 metal 1 and 1,105 local
   interconnect enclosure errors. The contact count of a strip was rounded so
   that its end contacts sat 0.065 um from the strip's ends. The counts now leave
   0.08 um of local interconnect and 0.06 um of metal 1 beyond the last contact.

Metal 3 minimum area
   A track with a single pin beside its own spine was 0.14 um2, under the 0.24 um2
   minimum. Tracks are now at least 0.8 um long.

X and the integrator plate loaded by the first routing
   The first routing ran every track to spines at the right-hand edge, past every
   row. Its extraction put 406 fF on XI, 259 fF on the integrator plate (67 fF of
   it to the mux's gate line) and 91 fF between DI and DQ, in 5,267 capacitors.
   The rows are now centred on one axis, each spine lies near its pins, a signal's
   track and spine keep clear of other lines, signals take the lowest tracks so
   that a switch's two risers stay short, and I and Q nets take mirror columns.
   The rows that touch X are kept together, with the switch drivers outside them.
   X then carries 76 to 82 fF and the plate 38 to 39 fF (``signoff extract
   signoff/core.toml core``).

XI shorted to XQ
   With twins sharing one track, LVS merged XI and XQ, because a twin whose pins
   lay on both sides of the axis took a spine across it. Twins now share a track
   only where their pins lie apart on either side, and take mirror spines.

Sixteen fingers rising one by one
   Each finger of the sampling amplifier's output load rose on its own metal 2
   riser, which put 30 fF between its output and its resistor node. The fingers of
   a device are now joined on metal 1, sources below and drains above.

Probes inside the drawn core
   Signoff renames a probe inside a drawn cell (x1.n to x1_n) only for an instance
   in the deck itself. The phase deck reaches the core through the channel top, so
   its low-pass probes found no vector on the extracted core and voided the run.
   They were dropped. The memory bench lost the top-level wire loads with the
   core's include of ``wires.sp`` and now includes it itself.

False operating point in a resistor chain
   The memory bench on the extracted core stopped at the operating point with
   ``-inf out of range for abs`` in the kit's poly resistor model, at the node
   between the two segments of the output load resistor. The 1.41 um resistors
   are now single segments, with their two pins to either side of the strip.

Memory loops too slow for the drawn X
   On the extracted core the memory wrote 26 nA (I) and 36 nA (Q) off its target,
   4.4 to 7.0 % of the stored current (``signoff sim signoff/kuriq.toml memory
   --corner tt``), and the phase error at tt was 60 deg at phase 30 and 166 deg at
   phase 120. At the end of the second fine sample X sat 40 to 73 mV under RAMP
   where the schematic held it within 4 mV. The schematic had been sized with 4 fF
   of wire on X, and the drawn X carries about 80 fF, which moved the coarse
   loop's crossover from 1.38 to 0.55 MHz and the fine loop's from 2.04 to 0.39
   MHz (the loops bench with the extracted wire loads), so neither sample settled
   in its 40 or 60 cycles. The fine loop's degeneration went from 90 to 35 kohm,
   its output load from sixteen units to eight, and the coarse degeneration from
   0.31 to 0.11 Mohm. With 120 fF on X the loops then cross over at 0.77 to 0.85
   MHz (coarse) and 0.90 to 1.09 MHz (fine), with at least 53.6 deg of margin.

Powerdown current still falling on the extracted core
   In the whole sign-off the extracted core's supply current with PD high was
   11.4 nA six microseconds after PD rose, and still fell by 3.5 nA a microsecond,
   so the bench printed no figure. The bench now waits twelve microseconds, where
   the current is 5.3 nA and falls by 0.4 nA a microsecond (``signoff sim
   signoff/kuriq.toml powerdown --corner ff_hot``).

Fine write loop slowed by the drawn wiring inside it
   The loops bench lumps the extracted wire loads of the core's ports and held
   gates to VSS, so the drawn wiring inside the fine write loop was never
   simulated. Broken at the sampling amplifier's gate on the extracted core
   (``signoff sim signoff/kuriq.toml fine_loop --corner tt,ss_cold,ff_hot``), the
   loop kept 33.3 deg at ff_hot, 38.0 at tt and 41.2 at ss_cold against 45. In a
   transient of the same deck, G3 answered a 2 nA step into X with 26 % of
   overshoot at ff_hot. M3's cascode node carried 25 fF of wiring and the cascode's
   own L=2 gate, which put its pole near 3 MHz, and G3 carried 76 to 88 fF, most of
   it tracks drawn as long as the other channel's twin because M3 sat at one end of
   its row. Scaling each net's extracted capacitance in turn (at ff_hot) gave about
   9 deg for the cascode node, 4 deg for half of G3's wiring, 1.4 deg for half of
   the amplifier output's and nothing for M3's source node.

   1. Each half of M3 drawn in one diffusion with its cascode, the cascode at
      L=0.5: 44.5 deg at ff_hot (Q 45.9), 48.1 at tt, 50.7 at ss_cold.
   2. M3 and its cascode moved to the middle of their row, so G3's tracks and
      spines shrink to 69 to 73 fF: 52.0 deg at ff_hot, 55.5 at tt and 57.9 at
      ss_cold. Met, but X took 11 fF more, 87 and 93 fF, and XI and XQ ran on
      neighbouring tracks with 4.3 fF between them.
   3. Twin signals on tracks of their own get another signal's track between
      them, which leaves 1.5 fF between XI and XQ: 51.1 deg at ff_hot (I), 54.7
      at tt and 57.1 at ss_cold, in the channel's sign-off of commit ba1472a.
      Met. G3 answers the step with 18 % of overshoot at ff_hot and settles
      within 10 % in 470 to 560 ns over the three corners.

Missed limits
-------------

Phase error at typical, at most 6 deg (schematic)
   1. First integrated core, a three-branch memory whose sampling amplifier has
      a low gain and a diode-loaded output: worst 46.0 deg at phase 30. The I
      codes carried an offset of -17 LSB and the amplitude was 26 LSB
      (``signoff sim signoff/kuriq.toml phase --corner tt --samples 0``).
   2. The same memory with an offset servo on the sampling amplifier: the I code
      saturated at -64 at every phase, worst 155.7 deg (same command).
   3. The sequencer holds M2 in the sampling loop and M3 preset while powered
      down: the I code follows cos(phi) (25, -11, -17 and 18 at 30, 120, 210 and
      300 deg), but the Q code saturates at 63, worst 134.1 deg (the whole
      sign-off run).

   4. The memory rebuilt with a replica-tracked M1, a diode-written M2 and an
      amplifier-written M3, started settled: untrimmed 11.5, 7.6, 4.0 and 6.6 deg,
      worst 4.1 deg after a trim of 7.44 deg (``make trim``). Met.
   5. M2 widened and its write switch made low-threshold for ss_cold: untrimmed
      12.4, 8.9, 2.4 and 7.5 deg, worst 5.4 deg after a trim of 7.79 deg
      (``make trim``). Met. The four runs carry an offset common to I and Q of
      about 3 LSB, which the trim cannot remove and which is not yet traced.
   6. The repairs that followed (X held at RAMP at the start of each fine
      sample, the fine tee, the low-pass clamp diode): untrimmed 12.4, 8.9, 2.4
      and 7.5 deg in the whole sign-off run, worst 5.4 deg after a trim of
      7.79 deg. Met.
   7. The ripple repair and the full-size mux dummies: untrimmed 11.7, 10.0, 4.6
      and 8.2 deg, worst 4.0 deg after a trim of 8.64 deg (``make trim``), and
      7.9 deg at ff_hot in the whole sign-off run. Met.

Phase error at typical, at most 6 deg (extracted core)
   Each attempt is one ``signoff sim signoff/kuriq.toml phase --corner tt`` on the
   extracted core, with the trim of 8.637 deg taken on the schematic.

   1. First compact routing, X at 115 fF: 59.6 deg at phase 30, with I = 34 and
      Q = -13 against 37 and 33 on the schematic.
   2. The rows that touch X kept together, X at 78 to 84 fF: 60.2 deg at phase
      30 and 166.1 deg at phase 120. X ended the second fine sample 40 to 73 mV
      under RAMP.
   3. The memory loops sped up for the drawn X (see "Memory loops too slow for
      the drawn X"): 18.8 to 80.7 deg over the four phases, with a gain near 20
      LSB and an offset of -23 LSB in Q. The same circuit on the schematic gives
      0.2 to 1.3 deg, and on the schematic with the extracted wire loads lumped
      to VSS 1.2 to 5.5 deg at half the amplitude. What the extracted core adds
      is the coupling of the held gates to X and to their neighbours (design
      review, row 30), and X's capacitance halves the amplitude.
   4. The fine-loop degeneration at 55 kohm for the loop margin with the extracted
      loads, in the whole sign-off run on commit 406bc00: 69.3, 130.1, 38.0 and
      13.1 deg at 30, 120, 210 and 300 deg, with gains of 22 and 19.5 LSB and
      offsets of +8.8 (I) and -29.3 LSB (Q).
   5. M3 stacked on an L=0.5 cascode in mid-row for the fine loop's margin (see
      "Fine write loop slowed by the drawn wiring inside it"), in the channel's
      sign-off of commit ba1472a: 59.4, 173.4, 56.8 and 0.9 deg, with gains of
      19.6 and 18.4 LSB and offsets of +20.5 (I) and -28.0 LSB (Q). The same
      circuit on the schematic gives 0.4 to 4.9 deg. The row stays open.

Memory readback error, at most 0.1 % (schematic)
   Met at 0.044 % by the first memory, driven without the rest of the channel.
   The rebuilt memory gave 0.078 % at tt, then, with the coarse branch written at
   ss_cold, 0.098 % at tt, 0.098 % at ss_cold and 0.186 % at ff_hot (``signoff
   sim signoff/kuriq.toml memory --corner CORNER``).

   1. XHOLD holds X at RAMP through the first four cycles of each fine sample:
      0.117 % at ff_hot, all of it in the reads at VMID - 256 mV.
   2. The fine switch made a tee held at the preset level: 0.136 % at ff_hot and
      0.089 % at tt. The reads at VMID - 256 mV still lose 0.5 to 0.65 nA,
      against 0.1 nA that the branches and the low-pass give at DC over that
      step, so the cause is not a DC output conductance and is not yet found.
   3. Wider M1 and replica cascodes and a longer low-pass cascode: 0.096 % at tt,
      0.113 % at ss_cold, and the wake-up at ss_cold broke (see above). Undone.
   4. The ripple repair (a 4 um low-pass cascode, 1 um amplifier inputs, the quiet
      rail): 0.141 % at tt and 0.181 % at ff_hot, again in the first read of the
      in-phase channel at VMID - 256 mV. The same deck with 150-cycle reads at tt
      brings that read from 0.82 to 0.18 nA, so most of the error is a transient
      that the reads do not wait for: each step of X and RAMP kicks NB by about
      1 mV through the sampling amplifiers' tails, and the low-pass filters carry
      it to their output, where it decays over about 1 us.
   5. Reads of 100 cycles: 0.19 % at tt, 0.23 % at ss_cold and 0.17 % at ff_hot,
      now in the first read of the quadrature channel, whose X floats on its Cint
      while the in-phase channel is read and then steps further onto CMPIN. The
      reads went back to 60 cycles.

   The whole sign-off run on the schematic, before the core was drawn, gives
   0.183 % at ff_hot, 0.177 % at ss_cold and 0.143 % at tt. The row stays open.

Memory readback error, at most 0.1 % (extracted core)
   1. First compact routing, X at 115 fF: 4.4 to 7.0 % at tt, with I and Q
      reading 26 and 36 nA off at VMID (``signoff sim signoff/kuriq.toml memory
      --corner tt``; ngspice also reported a false operating point in a resistor
      chain, since mended).
   2. The memory loops sped up, with 35 kohm of fine-loop degeneration: 6.48 % at
      tt. I read back within 0.4 nA at VMID, Q 31 nA off, and both followed X
      by 8 to 22 nA over 256 mV.
   3. The fine-loop degeneration at 55 kohm for the loop margin with the extracted
      loads, in the whole sign-off run: 6.88 % at ss_cold, 6.23 % at tt and 6.03 %
      at ff_hot, with Q reading 28 to 43 nA off at VMID.
   4. M3 stacked on an L=0.5 cascode in mid-row, in the channel's sign-off of
      commit ba1472a: 7.75 % at ff_hot, 7.17 % at tt and 7.12 % at ss_cold, with I
      reading 10 to 37 nA and Q 30 to 60 nA off at VMID. At ff_hot the Q memory's
      M3 is cut off at the close of its last fine write, with its source 0.5 mV
      under VSS.

Phase shift under supply ripple, at most 4 deg (schematic)
   13.0 deg at ff_hot, 8.3 deg at tt and 5.5 deg at ss_cold in the whole
   sign-off run, with the channel started settled.

   1. The quiet rail, the narrow low-pass cascode and amplifier inputs (see
      "Supply ripple stored by the memory"): 1.5 deg at tt and 2.1 deg at ff_hot.
      Met.
   2. With the mux dummies and the 24 fF TIA feedback capacitor as well, the whole
      sign-off run gives 3.12 deg at ff_hot, 2.36 deg at tt and 1.65 deg at
      ss_cold. Met. The ripple also moves the amplitude by up to 15 % with its
      phase, which the row at phase 30 hardly sees; its path is not traced.

Supply current with PD high, at most 100 nA (schematic)
   1. 311 nA at ff_hot with PD raised in the middle of an integration (the whole
      sign-off run). The bias cell and TIA alone draw 5 nA and the comparator
      0.25 nA in their own decks, which points at the core.
   2. The core's switch drivers at L = 0.5 and the servo and lift devices removed:
      6.6 nA at ff_hot once the current has stopped falling (bias 4.4, TIA 0.6,
      core 1.2, comparator 0.4 nA; ``signoff sim signoff/kuriq.toml powerdown
      --corner ff_hot``). Met.

A whole sequence in at most 3 CPU minutes
   1. 0.25 ns step limit: about 300 s.
   2. 1 ns step limit: 183 s (``ngspice -b`` on the phase deck at tt, while other
      simulations shared the machine). The first circuit's deck in fact took 6.4
      CPU minutes with one other run beside it.
   3. The repaired channel, with its replica chain and a 100-cycle bench wake,
      took about 8 CPU minutes with the square conversion clock. The clock's four
      breakpoints a cycle each cut the step tenfold, and 14,300 of 22,780 time
      points fell within 0.5 ns of a clock edge. A sine about the bridge threshold,
      which crosses it where the square clock's edges did, with KLU and trtol
      0.25, brought it to 239 s (``/usr/bin/time ngspice -b`` on the phase deck
      at tt, phase 30, with two to five other runs on the machine), and moved the
      integrator nodes by at most 0.38 mV, about 0.1 deg.
   4. A 2 ns step limit on top of that saved a further 10 % (198 s against 220 s
      side by side) but moved the Q integrator node by 1.0 mV, about 0.2 deg, so
      it was not taken.

   The kit's high-resistance poly model costs about a quarter of the time, and
   the remaining points are set mostly by the 1 ns step limit. On the final
   circuit one sequence took 230 s on an idle machine (``/usr/bin/time -v
   ngspice -b run.sp`` in the phase-30 run folder of the whole sign-off run). The
   row stays open.
