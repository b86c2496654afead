# KURIQ

KURIQ is an indirect time-of-flight ranging channel for SKY130, a hard macro for a
proximity and presence-sensing microcontroller. It measures the phase of 20 MHz
modulated light from a photodiode and returns it as signed 7-bit I and Q codes,
which follow the cosine and sine of the phase. It is powered down between
measurements.

The photodiode current is converted by a transimpedance amplifier and AC coupled
onto the common gate of two subthreshold single-MOS mixers, whose sources carry the
20 MHz sine and cosine references. Each mixer current is filtered by a
source-follower RC low-pass and meets a three-branch current memory at the
integrator node X. Before the emitter fires, the memories store the mixer current,
which holds the background and clock-squared terms, so that only the term in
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

The figures below come from one whole sign-off, the test command of this README run
by `.ci/run` on a clean clone of commit 44aa548 with an empty HOME, on the schematic
of every block with estimated wire loads. No layout has been drawn, so no figure
comes from an extracted netlist, and the real-number model does not exist yet. The
phase rows are taken after the trim of kuriq/trim.toml (8.637 deg, made by `make
trim` on commit 7681bfa, whose circuits the run's commit keeps but for comments and the full wake, which the phase runs do not use). The commits after
it change comments, documents, the crossed-corner script and the memory bench's
time-out only.

| Row | Limit | Worst, schematic | Where | Status |
|---|---|---|---|---|
| Phase error, typical | at most 6 deg | 4.01 deg | tt, phase 210 | met |
| Phase error, every corner | at most 10 deg | 7.90 deg | ff_hot, phase 210 (3.35 at ss_cold) | met |
| Phase error, mismatch at typical (4 samples) | at most 10 deg | 6.36 deg | tt, phase 30, sample 4 | met |
| Phase shift, 0 to 500 nA background | at most 3 deg | 0.92 deg | tt, phase 120 | met |
| Phase shift under supply ripple | at most 4 deg | 3.12 deg | ff_hot (2.36 at tt, 1.65 at ss_cold) | met |
| Wake-up to a settled memory sample | at most 5 us | 4.96 us | ss_cold | met, I and Q within 0.043 and 0.047 nA of an awake run |
| Supply current with PD high | at most 100 nA | 6.5 nA | ff_hot | met |
| Active supply current | at most 600 uA | 326 uA | tt | met |
| TIA loop phase margin | at least 55 deg | 65.5 deg | tt, no background | met |
| Internal loop phase margin | at least 45 deg | 52.7 deg | ff_hot, fine sampling loop | met |
| Memory readback error | at most 0.1 % | 0.183 % | ff_hot (0.177 at ss_cold, 0.143 at tt) | missed |
| Stretch: 5 uA background, typical | at most 10 deg | 5.77 deg | tt, phase 30 | met (gates nothing) |
| Stretch: every corner | at most 5 deg | 7.90 deg | ff_hot, phase 210 | missed (gates nothing) |

The configuration `signoff/crossed.toml` keeps four crossed corners as rows (the TIA
at ss, 0 C with fast passives, and the fine sampling loop at three crossings), and
passed in the same run. The planted fault, the sampling amplifier's output load
resistor drawn four times too large, failed the loop margin row as it must. The run
took 3729 s, while the recorded runs below shared the machine, and ended in SIGNOFF
OPEN.

The amplitude spans 42 to 51 LSB at tt, 46 to 54 at ss_cold and 31 to 43 at ff_hot,
and X stays within 230 mV of VMID in every phase run. The memory bench prints the
transconductance from VDDA to the stored current at 13 MHz as 2.0 to 2.9 nS at the
three corners, against 8.9 nS, and X's ceiling as 1.03 V at ss_cold, 1.19 V at tt
and 1.35 V at ff_hot. The ceiling at ss_cold lies below VMID + 300 mV, although X
itself never comes near it.

The memory readback misses in the first read of a channel after X and RAMP step,
which has not decayed from the kick that the step gives NB through the sampling
amplifiers' tails. It is listed in `signoff/pending` with the logic, flow and model
rows that are not built yet, and `doc/failures.rst` records each failure met and
each missed limit's attempts. One whole-channel phase sequence took 230 s of CPU
time at tt on an idle machine before the ripple repair, above its budget of 3 CPU
minutes, and the row is listed.

## Layout

The core (the mixers, low-pass filters, current memories and integrators of both
channels, with the replica chain that sets M1, and the quiet rail) is drawn by
`layout/core.py`, a gdstk script that reads every device and size from
`circuits/core.sp` and writes `build/layout/core.gds`. Devices sit in rows, each in
its own guard ring, and I and Q are placed in common centroid: the mixers and the
replica mixer, the M1 units with the replica's five, M2, M3 and the cascodes of M1,
M2 and M3, R1 and the follower and degeneration resistors of the low-pass filters,
and the halves of Cint and of the low-pass capacitors. Every such row has dummies at
its ends. The low-pass followers sit in p-wells of their own over a deep n-well, as
their netlist bodies require. Each terminal rises on metal 2 to a metal 3 track in
the channel above its row, and a net that leaves its row runs on a metal 4 spine
near its pins. An I net and its Q twin take mirror tracks and spines, so their wiring
loads match. The ports are labelled on metal 4.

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

The recorded runs take `WORKERS=N` for the number of simulations at once (2 by default).

`.ci/run` installs what the checks use and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (the replica chain of the memories in `replica.sp`), the channel top `kuriq.sp` and the estimated wire loads |
| `rtl/` | the sequencer, its package and the cosimulation wrapper |
| `benches/` | ngspice decks, one for each bench of the sign-off, and the generated timing include |
| `kuriq/` | the measurement code and the trim constant |
| `scripts/` | gm/ID tables, the timing include, the trim search, the recorded runs and the crossed-corner runs |
| `layout/` | the script that draws the core and the one that plots it |
| `signoff/` | the locked limits, the configurations of the channel, the crossed corners and the drawn core, and the list of open items |
| `tests/` | tests of the measurement code and their inputs |
| `doc/` | design review, design failures, the crossed corners and the tables of the recorded runs |
