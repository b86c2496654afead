Design review
=============

The plan was reviewed before any circuit was designed, by reading and by hand
calculation, and a second review of the plan and the specification added four
cases. Each row gives the failing case, its severity, the fix taken or the reason
for none, and the test or run that covers it. A run that has not been made yet
says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The light is delayed by phi against CLK1, so the I mixer current falls with
       cos(phi) and the Q mixer current rises with sin(phi). With one count sign
       for both, atan2 returns -phi and the untrimmed errors alternate by 180 deg.
     - blocks
     - I = 64 - N and Q = N - 64 in the sequencer package. The benches, the
       measurement code and the case generator use the same convention.
     - Measurement-code tests (four quadrants, flipped sign, swapped I and Q).
       Phase rows, whose untrimmed error is printed for each phase.
   * - 2
     - Memories written with X at the diode voltage of M2 and read at VMID give
       0.3 to 0.5 nA common to I and Q through the low-pass output resistance.
     - blocks
     - A sampling amplifier for each channel holds X at RAMP while a branch is
       written. The low-pass output is cascoded.
     - ``memory_readback`` (written on the sequence's timing, read at VMID and
       VMID +/- 256 mV). ``loop_phase_margin`` for the amplifier loops.
   * - 3
     - Convert Q starts with the comparator already in the ramp-above state, so a
       count to the first edge gives Q = -64. The comparator latency was not
       subtracted, and the input range was not met at 1.62 V.
     - blocks
     - The count is armed after two cycles with the input above the ramp and
       stops at the rising crossing. The latency is subtracted in the package.
     - Phase rows. The sequencer bench with its comparator cases is not built yet
       and is listed in ``signoff/pending``.
   * - 4
     - Switch hand-overs on one clock edge overlap by 10 to 50 ps and store 0.3 to
       1.5 nA.
     - blocks
     - One idle cycle at every hand-over, set in the package. RAMP steps one cycle
       after the mux closes.
     - Phase rows at every corner. The sequencer bench that asserts no overlap is
       not built yet.
   * - 5
     - Four 40-cycle samples cannot store to 0.1 %, and M3 starts from an unknown
       gate after power-down.
     - blocks
     - Amplifier-held sampling, coarse 40 and fine 60 cycles repeated, M3 preset
       during wake, complementary switches with dummies.
     - ``memory_readback`` at every corner.
   * - 6
     - VGB taken from a filtered 250 nA replica gate is about 140 kohm, so the EMIT
       step leaves a coupling tail of 2.3 nA at typical.
     - blocks
     - VGB is driven by a follower inside the replica loop, and VSIG is held at
       VGB with PD high and early in the wake step.
     - ``wakeup``, ``loop_phase_margin``. The dark run misses at every corner,
       with I = -2 and Q = 2 at tt (Dark run).
   * - 7
     - The clock enters at the mixer source, so the clock factor is 40 mV / UT and
       the signal is 23 % larger than planned.
     - degrades
     - Gain recomputed and the amplitude budgeted at the comparator.
     - The phase bench prints the amplitude in LSB at every corner.
   * - 8
     - The common-offset line of the phase budget was smaller than the plan's own
       block limits.
     - blocks
     - Budget rebuilt line by line. A third ramp is not taken, because the
       specification fixes two ramps.
     - Phase rows. The dark run misses at every corner, with I = -2 and Q = 2
       at tt and ss_cold and I = -3 and Q = 3 at ff_hot (Dark run).
   * - 9
     - A 130 MHz TIA with the photodiode load needs 2.1 to 3.7 mS, which 90 uA
       cannot give.
     - degrades
     - TIA at 150 to 250 uA, total budget 325 uA.
     - ``tia_phase_margin`` (also prints bandwidth and 20 MHz phase),
       ``active_current``.
   * - 10
     - 20 MHz rejection at ff_hot is 62 dB against the 70 dB needed.
     - degrades
     - The fine sampling loop adds the missing rejection. The low-pass stays near
       2.5 MHz.
     - ``memory`` bench prints the stored 20 MHz residue at every corner.
   * - 11
     - No run measured a measurement that starts at PD falling.
     - degrades
     - The ``wakeup`` bench runs a whole measurement from PD falling at ss_cold
       against one that starts awake. The short wake is a package parameter that
       only benches use.
     - ``wakeup_time``.
   * - 12
     - A row with samples and no corners could be read as running at every corner.
     - checked
     - The mismatch row names its corner.
     - A whole sign-off run.

Second review of the plan
-------------------------

Its four cases are numbered S1 to S4 here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Noise present at the closing edge of the last fine sample is frozen in the
       memory and integrated as signal. Transient runs are silent, so no row shows
       it.
     - degrades
     - The mixer-bias replica loop was made quieter: four replicas, degenerated
       mirrors and a larger filter. The front end's sampled noise in the mixer
       current fell from 0.72 to 0.31 nA rms at tt (0.37 at ss_cold, 0.29 at
       ff_hot), about 2.4 deg rms against the 7.5 nA signal. The rest comes from
       the kT/C noise of the coupling and the TIA buffer's bias. The memory's own
       noise has not been estimated. Still open, and listed.
     - ``make noise`` (an estimate from ``.noise``, weighted by the memory's
       double sampling and the integration window), not a row.
   * - S2
     - After a measurement at ff_hot, PD rising leaves VGB charged, and both mixers
       keep drawing current. A bench that starts with PD high cannot show it.
     - blocks
     - VGB and the replica loop's inner node are pulled to VSS while PD is high.
       The mixers then draw 3 pA at ff_hot in a bias and TIA deck.
     - ``powerdown``, which raises PD in the middle of an integration. The row is
       still missed at 311 nA at ff_hot, from a branch not yet found.
   * - S3
     - RAMP has no timing reference on a pin. PD is asynchronous, so a user
       counting from PD falling can be a cycle off, which costs 2 deg or more.
     - degrades
     - RAMP steps are specified as CLKC counts from EMIT falling. The sequencer
       releases its reset through a two-flip-flop synchroniser. The measurement
       code fails a run whose RAMP steps are not where the package puts them.
     - Measurement-code test with a ramp one cycle late. Every phase run.
   * - S4
     - The memory stores the supply ripple present at one instant, so one ripple
       phase can hide the error.
     - degrades
     - The ``ripple`` bench runs four ripple phases 45 deg apart, referred to the
       closing edge of the last fine sample, and reports the largest shift.
     - ``ripple_shift``.

Review of the first circuit
---------------------------

The first whole-channel circuit was reviewed by reading its netlists and benches
and by runs of its memory and of whole channels. The rows keep that review's
numbers. The runs named below were made on the schematic at tt unless a corner is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The write loops ran out of range in the channel. The low-pass gave about
       480 nA at X against a fixed M1 of 211 nA, XQ ended the fine samples at
       1.41 V and Q read 63. Two runs at ss_cold that differed only in PD's
       history stored 2.46 nA apart.
     - blocks
     - M1 mirrors four fifths of a replica mixer and low-pass, its gate held from
       the end of the wake step. M2 is written diode-connected through its
       cascode, and only M3 by the amplifier. No servo, lift or preset loop.
     - ``memory`` bench, which prints M1, M2 and M3, M2's headroom and the
       low-pass headroom at every corner. Phase rows, in which no code sits at a
       rail (the whole sign-off run: every code within -44 and 39 at the three
       corners and in the mismatch samples). ``wakeup_time``, which
       compares the stored current of each channel with an awake run at ss_cold.
       The crossed corners are not run yet.
   * - 14
     - The phase benches did not start awake. The operating point froze the clocks
       at their first values, and VGB and the low-pass output moved during the
       first samples.
     - blocks
     - The operating point takes each clock at 0.4 V less UT ln I0(b), the
       amplitude rises over two periods, the sequencer's reset-high outputs are
       high at the operating point, and the bench wake is 100 cycles.
     - ``phase`` prints ``vgb_drift_mv`` over the sample step at every corner:
       under 2 uV at tt (``make trim``). The low-pass drift, 26 nA at tt on the
       schematic, which the second coarse and fine pair absorbs, was printed too
       until the core was drawn. Signoff renames the nets inside a drawn cell only
       for an instance in the deck itself, and the phase deck reaches the core
       through the channel top, so that probe was dropped.
   * - 15
     - A code at a rail passed as a figure, so the background row was met with
       Q = 63 in both runs.
     - blocks
     - A code of -64 or 63 voids the figure of the run with a message naming the
       channel.
     - Measurement-code tests with Q = 63 and I = -64 in every mode.
       ``background_shift`` rerun in the whole sign-off run: 0.98 deg, with no
       code at a rail.
   * - 16
     - 311 nA with PD high at ff_hot, from switch drivers of L = 0.15 and from the
       servo and lift devices.
     - blocks
     - Switch drivers in the core use L = 0.5. The servo and lift devices are gone.
     - ``powerdown``, which reads the current once it has stopped falling and
       prints each block's share: 6.6 nA at ff_hot, 4.4 nA of it in the bias cell.
   * - 17
     - The wakeup bench summed I, Q and the comparator on RAMP, so opposite errors
       cancelled. The loops bench did not find the fine loop's crossover.
     - degrades
     - Settled is judged in each channel on its own, from the current through its
       integrator's hold switch. The loops bench has a line for the replica loop,
       the coarse diode write and the fine sampling loop.
     - ``wakeup_time`` (4.56 us at ss_cold, the two channels 0.059 and 0.028 nA
       from the awake run), ``loop_phase_margin``. The comparator's storage loop
       and the replica diode have no line yet and are listed.
   * - 18
     - The low-pass followers had their bodies on their sources without saying
       so, and n3 fell to about 0.16 V at ss_cold.
     - degrades
     - The follower bodies stay on their sources, each in its own p-well over a
       deep n-well, which the netlist states and the drawn core must carry.
     - ``memory`` bench prints n3, the output device's and cascode's headroom and
       X's ceiling at every corner.
   * - 19
     - One sequence cost 6.4 CPU minutes, against 3.
     - blocks
     - The square conversion clock set four breakpoints a cycle, after each of
       which ngspice cut the step tenfold. The benches now use a sine about the
       bridge threshold, KLU and trtol 0.25.
     - One sequence timed on an idle machine: 230 s, still above the budget and
       listed. A clean-clone CI run took 1981 s on 8 cores.
   * - 20
     - With M2 and M3 both written diode-connected, M3's time constant was 0.23
       to 0.68 us, and 1.0 to 1.9 nA stayed stored.
     - blocks
     - M3 is written by the sampling amplifier through a proportional output,
       resting at about 30 nA and spanning 0 to about 90 nA, with a 0.3 pF gate
       capacitor behind a tee switch. XHOLD holds X at RAMP through the first
       four cycles of each fine sample, so the write starts balanced.
     - ``memory_readback`` at every corner: 0.089 % at tt, missed at 0.131 % at
       ss_cold and 0.136 % at ff_hot, listed. Phase rows, met.
   * - 21
     - CLK2 frozen at its 0.44 V peak at the operating point gave the Q mixer an
       eighth of its running mean.
     - blocks
     - See 14.
     - As 14.
   * - 22
     - Joining X to Cint stepped X by 0.24 to 0.36 V, about 60 pA common to I and Q.
     - degrades
     - The last fine write holds X near RAMP, within the proportional offset of
       the fine loop (a few millivolts for a few nanoamperes of correction).
     - ``memory_readback`` read at VMID.
   * - 23
     - A live M1 carries the replica mixer's shot noise into the integration,
       about 1.4 deg rms.
     - degrades
     - M1's gate is held on a capacitor from the end of the wake step.
     - ``make noise`` does not yet include the replica chain and the memory's own
       noise, which is listed.
   * - 24
     - Supply ripple, started settled, moved phase 30 by up to 17.4 deg at tt.
     - blocks
     - 0.52 uA/V of 13 MHz current reached X at tt, from the integrator
       switches' gates and wells, the low-pass cascode and the amplifier input's
       overlap. Their drivers and wells run from a quiet rail referred to VSS,
       the cascode is 4 um wide and the inputs 1 um.
     - ``ripple_shift`` at every corner: 3.12 deg at ff_hot, 2.36 at tt and 1.65
       at ss_cold in the whole sign-off run, met. The memory bench prints the
       transconductance from VDDA to the stored current, 2.0 to 2.9 nS against
       8.9.
   * - 25
     - The crossed corners: the TIA had 53.9 deg at ss, 0 C with fast passives,
       and the fine sampling loop 40.3 deg at sf, 1.98 V, 42.8 deg at ff, 70 C
       with slow passives and no operating point at ff, 0 C, 1.98 V.
     - degrades
     - The TIA feedback capacitor is 24 fF and the fine loop's degeneration is
       doubled.
     - ``signoff/crossed.toml`` keeps the four cases as rows, passed in the whole
       sign-off run; ``make crossed`` runs every block's shortest bench at the ten
       crossings, where only the memory readback misses (listed).
   * - 26
     - With no light the codes sat at -2 and 1 at tt: the mux left the comparator
       input 4 mV high, about 1 LSB common to I and Q.
     - degrades
     - The mux dummies are as large as the switch, because the mux counts when it
       closes.
     - ``make converter``: -0.45 mV left at ff_hot case 3. ``make dark`` still
       misses by 1 to 3 LSB (listed). Phase rows, met.
   * - 27
     - With 1 um inputs the sampling amplifier's tail keeps 85 mV against a
       saturation voltage of 97 mV at ss_cold with X at VMID, and its output
       conductance rises from 0.52 to 3.44 uS (operating point of the bias cell
       and one memory). The reads at VMID - 256 mV push it further.
     - degrades
     - Not mended. Low-threshold 1 um inputs would keep the small overlap and
       give the tail back about 60 mV.
     - Listed (``amplifier_tail_headroom``); ``memory_readback``,
       ``loop_phase_margin``.
   * - 28
     - The quiet rail dips by 26 to 38 mV at an edge of FINE, JOIN or a mux at
       ff_hot and recovers in about 200 ns, after the fine switch has opened, so
       its recovery reaches the held gates through the on dummies and the
       leakage-balance devices. By hand, some 0.2 mV on G2, about 0.4 nA common to
       I and Q; not simulated.
     - degrades
     - Not mended. The static loads of the rail (wells, the leakage-balance
       devices, the degeneration gates) could take a filter of their own, apart
       from the drivers' switching charge.
     - Listed (``quiet_rail_dip``); ``memory_readback``, ``make dark``.
   * - 29
     - The drawn core puts about 80 fF of wiring on X against the 4 fF the
       schematic was sized with. X's pole then set both memory loops, whose
       crossovers fell from 1.4 and 2.0 MHz to 0.55 and 0.39 MHz, so neither
       sample settled, and the integrating capacitance, which X joins, rose by
       half, which halved the amplitude.
     - breaks
     - The fine loop's degeneration is 55 kohm a side, its output load eight
       units, and the coarse degeneration 0.11 Mohm, which bring the loops back to
       0.9 to 1.3 MHz with the extracted loads. X's wiring is not yet short
       enough, and the amplitude is not restored.
     - ``loops`` with the extracted loads of ``circuits/wires.sp``; the phase,
       memory and wake-up rows on the extracted core (listed where missed).
   * - 30
     - On the extracted core the held gates move with their neighbours: G2 and
       G3 carry 1 to 6 fF each to X, to their own and the other channel's
       degeneration nodes and to switch lines, so the stored current follows X
       during a read (some 20 nA over 256 mV) and the two channels store
       different offsets.
     - breaks
     - Not mended. The held gates need shielded tracks and spines of their own,
       apart from X and from the other channel.
     - ``memory`` on the extracted core (``signoff/core.toml`` and the channel's
       row, listed).
   * - 31
     - Drawn wiring inside the fine write loop left it 33 deg of margin at ff_hot.
     - degrades
     - M3 shares its cascode's diffusion, the cascode is L=0.5, both mid-row.
     - ``fine_loop``, extracted: 51.1 deg at ff_hot.
