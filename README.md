# KURIQ

KURIQ is an indirect time-of-flight ranging channel for SKY130, a hard macro for a
proximity and presence-sensing microcontroller. It measures the phase of 20 MHz
modulated light from a photodiode and returns it as signed 7-bit I and Q codes,
which follow the cosine and sine of the phase. It is powered down between
measurements.

The photodiode current is converted by a transimpedance amplifier and AC coupled
onto the common gate of two subthreshold single-MOS mixers, whose sources carry the
20 MHz sine and cosine references (CLK1 and CLK2, each 40 mV in amplitude on a DC
level of 0.4 V). Each mixer current is filtered by a source-follower RC low-pass and
meets a three-branch current memory at the integrator node X. Before the emitter
fires, the memories store the mixer current, which holds the background and
clock-squared terms, so that only the term in
cos(phi) or sin(phi) is integrated on a MIM capacitor. In each memory, M1 mirrors
four fifths of a replica mixer and low-pass and is held from the end of the wake
step, M2 is written diode-connected through its cascode, and M3 is written by a
sampling amplifier that holds X at RAMP. The switch drivers and the wells around X
run from a quiet rail, VDDA filtered into a capacitor to VSS, so that supply ripple
does not reach the stored current. One comparator converts both integrators by
single slope against an external ramp, and a SystemVerilog sequencer runs the
measurement and counts the codes.

```
                 VGB (replica loop)
                  | Rb
PDIN -- TIA --||--+-- VSIG ---------+-----------------+
          Cc                     mixer I - CLK1     mixer Q - CLK2
                                    |                 |
                                 low-pass I        low-pass Q
                                    |                 |
                     memory I -- XI - Cint    memory Q -- XQ - Cint
                                    +----- mux -------+
                                    comparator - RAMP
                                          |
                        sequencer - EMIT READY DONE I[6:0] Q[6:0]
```

## Results

The core is drawn (see Layout below), and every row of the channel is simulated on
its extracted netlist, capacitance only, with the schematics of the bias cell, the
TIA and the comparator. The figures below come from the whole sign-off of
`signoff/kuriq.toml` and `signoff/core.toml` (`signoff run`) on a clean clone of
commit ba1472a. Later commits change only documents, comments and the list of open
items. The fine loop bench breaks each memory's fine write loop inside the extracted
core, in a copy of its netlist whose sampling amplifier gates are taken off X. The loops
bench breaks the other internal loops, where the drawn core has no port, so it runs
on the schematic pieces with the extracted core's wire loads (`circuits/wires.sp`).
Signoff's table calls every figure of this configuration "on the schematic",
because the other blocks are schematics. The core in them is the extracted one.

| Row | Limit | Worst, extracted core | Where | Status |
|---|---|---|---|---|
| Phase error, typical | at most 6 deg | 173.4 deg | tt, phase 120 (59.4, 56.8 and 0.9 deg at 30, 210 and 300) | missed |
| Phase error, every corner | at most 10 deg | 173.4 deg | tt (141.4 at ss_cold, 150.3 at ff_hot) | missed |
| Phase error, mismatch at typical (4 samples) | at most 10 deg | 166.1 deg | tt, phase 120, sample 2; samples 1 and 4 gave no value | missed |
| Phase shift, 0 to 500 nA background | at most 3 deg | 0.0 deg | tt | met, with the channel itself off |
| Phase shift under supply ripple | at most 4 deg | 13.6 deg | ss_cold (3.5 at tt, 6.9 at ff_hot) | missed |
| Wake-up to a settled memory sample | at most 5 us | none | ss_cold | missed: the woken memory stores -0.04 and -4.47 nA away from the awake run against 0.1 nA |
| Supply current with PD high | at most 100 nA | 5.3 nA | ff_hot | met |
| Active supply current | at most 600 uA | 320.4 uA | tt | met |
| TIA loop phase margin | at least 55 deg | 65.5 deg | tt | met (schematic TIA) |
| Internal loop phase margin | at least 45 deg | 52.4 deg | ff_hot, fine write loop | met (schematic pieces, extracted wire loads) |
| Fine write loop phase margin, drawn core | at least 45 deg | 51.1 deg | ff_hot, I channel (54.7 at tt, 57.1 at ss_cold) | met |
| Memory readback error | at most 0.1 % | 7.75 % | ff_hot (7.17 at tt, 7.12 at ss_cold) | missed |

The fine write loop crosses over at 0.9 to 1.2 MHz. Each half of M3 is drawn in one
diffusion with its cascode, near the middle of its row, so that neither the cascode
node nor G3 carries long wiring inside the loop.

The drawn core passes Magic's and KLayout's DRC and matches `circuits/core.sp` in
netgen, in `signoff/core.toml`, and its planted layout fault (the MIM top-plate vias
left out) fails LVS as it must. The two circuit faults, the sampling amplifier's
output load resistor drawn four times too large and the TIA feedback capacitor drawn
at a tenth of its size, fail the loop and TIA margin rows.

On the extracted core the channel does not work. The same circuit on the schematic
gives 0.4 to 4.9 deg at tt (the schematic runs of `doc/matching.rst`). Drawn, X
carries 87 and 93 fF of wiring against the 4 fF the schematic was sized with, which
adds to the integrating capacitance, and the held gates G2 and G3 couple to X, to
the other channel's degeneration nodes and to switch lines. The memories then store
currents 10 to 60 nA away from their targets, the Q channel more than the I channel,
and at ff_hot the Q memory's M3 is cut off. The cause is not traced further, and
each missed row is in `signoff/pending` with its figure and, in `doc/failures.rst`,
its recorded attempts.

`doc/matching.rst` gives the I and Q gain and offset from the four phases at typical
and in the four mismatch samples. At typical the schematic gives gains of 50.9 and
49.2 LSB (Q 3.4 % low) and offsets of -3.5 and +3.3 LSB, and the extracted core
gains of 19.6 and 18.4 LSB (Q 5.7 % low) and offsets of +20.5 and -28.0 LSB. Over
the samples the extracted core's Q gain runs 8.0 to 13.9 % low and its worst offset
is -29.3 LSB, against 3.5 % and 7.8 LSB on the schematic. Two extracted samples
stopped in ngspice and are listed as failed.

The whole sign-off of the channel took 3839 s, with the drawn core's configuration
beside it, and the whole test command, run by `.ci/run` on a clean clone of commit
8d3c4f1 with an empty HOME, 3375 s. Both are far above the 30 minutes aimed at,
because one sequence on the extracted core takes about 9 CPU minutes. In that run the
channel's figures equal those above, and the crossed-corner configuration, whose rows
are the TIA and the internal loops, passed.

## Layout

The core (the mixers, low-pass filters, current memories and integrators of both
channels, with the replica chain that sets M1, and the quiet rail) is drawn by
`layout/core.py`, a gdstk script that reads every device and size from
`circuits/core.sp` and writes `build/layout/core.gds`. Devices sit in rows, each in
its own guard ring, and I and Q are placed in common centroid: the mixers and the
replica mixer, the M1 units with the replica's five, M2, M3 and the cascodes of M1,
M2 and M3, R1 and the follower and degeneration resistors of the low-pass filters,
and the halves of Cint and of the low-pass capacitors. Each half of M3 is drawn in
one diffusion with its cascode, so the node between them carries no wiring, and the
pairs sit in the middle of their row, near the spines of G3. The transistor groups in
common centroid have dummies at their ends, and the resistor and capacitor rows have
none. The low-pass followers sit in p-wells of their own over a deep n-well, as
their netlist bodies require.

Each terminal rises on metal 2 to a metal 3 track in the channel above its row, and
a net that leaves its row runs on a metal 4 spine near its pins. An I net and its Q
twin take mirror tracks and spines where their pins lie apart, so the integrator
plates carry 38 and 39 fF of wiring. Where twins take tracks of their own in one
row, another signal's track runs between them. X carries 87 and 93 fF. The ports
are labelled on metal 4.

![drawn core](doc/core_layout.png)

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/core.gds` |
| `signoff run signoff/core.toml` | Magic and KLayout DRC, netgen LVS against `circuits/core.sp`, extraction with capacitance only, and the memory readback on the extracted core |
| `signoff extract signoff/core.toml core` | the extracted netlist alone, in `build/extracted/core.spice` |
| `$PYTHON_EXE layout/plot.py` | the plot above, from the built GDS |

`signoff/kuriq.toml` names the drawn core's layout, so every bench of the channel
simulates the extracted core with the schematics of the other blocks.

## Recorded runs

The recorded runs below were made on the schematic before the core was drawn and
before the memory loops were sped up for it, and have not been repeated since.

| Run | Command | Result, schematic |
|---|---|---|
| Mismatch, 30 fixed-seed samples of phase 30 at tt | `make mismatch` | worst 8.27 deg, 30 of 30 within 10 deg (`doc/mismatch_run.rst`) |
| Dark, every corner | `make dark` | missed: I and Q codes -2 and 1 at tt, -1 and 1 at ss_cold, -3 and 3 at ff_hot (`doc/dark_run.rst`) |
| Converter, every corner | `make converter` | missed in 16 of 18 conversions: codes 2 to 4 % larger than the ideal code of the comparator input, up to 2.2 LSB (`doc/converter_run.rst`) |
| Crossed corners, ten crossings | `make crossed` | every block works; the TIA, loop, powerdown and comparator figures meet their limits, and the memory readback misses at every crossing, 0.14 to 0.24 % (`doc/corners.rst`) |

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice 45, Icarus
Verilog, Yosys, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`, and the
Python package gdstk. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on
the items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make phase` | the main job: four phases at typical, printing I, Q, phase and error of each (the 5 uA background runs come along) |
| `make check` | the tests: the layout is drawn, then the measurement-code tests run, then the whole sign-off of `signoff/kuriq.toml`, of `signoff/crossed.toml` (the crossed corners kept as rows) and of `signoff/core.toml` (the drawn core) |
| `make trim` | finds the phase offset at typical and 27 C and writes `kuriq/trim.toml` |
| `make gmid` | writes the gm/ID tables that the circuits were sized from |
| `make noise` | front-end noise estimate from `.noise` at three corners |
| `make dark` | the dark run at every corner, written to `doc/dark_run.rst` |
| `make converter` | the converter run at every corner, written to `doc/converter_run.rst` |
| `make mismatch` | 30 fixed-seed mismatch samples of phase 30 at typical, written to `doc/mismatch_run.rst` |
| `make crossed` | each block's shortest testbench at the crossed corners of supply, temperature and process, written to `doc/corners.rst` |
| `make matching` | I and Q gain and offset at typical and in four mismatch samples, on the schematic against the extracted core of the last `make check`, written to `doc/matching.rst` |
| `make layout` | draws the core into `build/layout/core.gds` |

The recorded runs take `WORKERS=N` for the number of simulations at once (2 by default).

`.ci/run` installs what the checks use and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (the replica chain of the memories in `replica.sp`), the channel top `kuriq.sp` and the estimated wire loads |
| `rtl/` | the sequencer, its package and the cosimulation wrapper |
| `benches/` | ngspice decks, one for each bench of the sign-off, and the generated timing include |
| `kuriq/` | the measurement code, the commands of the channel and fine-loop benches, and the trim constant |
| `scripts/` | gm/ID tables, the timing include, the trim search, the recorded runs and the crossed-corner runs |
| `layout/` | the script that draws the core and the one that plots it |
| `signoff/` | the locked limits, the configurations of the channel, the crossed corners and the drawn core, and the list of open items |
| `tests/` | tests of the measurement code and their inputs |
| `doc/` | design review, design failures, the crossed corners and the tables of the recorded runs |
