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

The figures below come from one whole sign-off run, `signoff run signoff/kuriq.toml`
(the test command of this README, run by `.ci/run` on a clean clone), on the
schematic of every block with estimated wire loads. No layout has been drawn, so no
figure comes from an extracted netlist, and the real-number model does not exist
yet. The phase rows are taken after the trim of kuriq/trim.toml (7.787 deg, made by
`make trim` from that run's four phases at tt).

| Row | Limit | Worst, schematic | Where | Status |
|---|---|---|---|---|
| Phase error, typical | at most 6 deg | 5.41 deg | tt, phase 210 | met |
| Phase error, every corner | at most 10 deg | 8.04 deg | ff_hot, phase 210 | met |
| Phase error, mismatch at typical (4 samples) | at most 10 deg | 8.04 deg | tt, phase 210, sample 2 | met |
| Phase shift, 0 to 500 nA background | at most 3 deg | 0.98 deg | tt, phase 120 | met |
| Phase shift under supply ripple | at most 4 deg | 13.0 deg | ff_hot (5.5 at ss_cold, 8.3 at tt) | missed |
| Wake-up to a settled memory sample | at most 5 us | 4.56 us | ss_cold | met, I and Q within 0.059 and 0.028 nA of an awake run |
| Supply current with PD high | at most 100 nA | 6.6 nA | ff_hot | met |
| Active supply current | at most 600 uA | 328 uA | tt | met |
| TIA loop phase margin | at least 55 deg | 61.1 deg | tt, 500 nA | met |
| Internal loop phase margin | at least 45 deg | 46.7 deg | ff_hot, fine sampling loop | met |
| Memory readback error | at most 0.1 % | 0.136 % | ff_hot (0.131 at ss_cold, 0.089 at tt) | missed |
| Stretch: 5 uA background, typical | at most 10 deg | 5.97 deg | tt, phase 30 | met (gates nothing) |
| Stretch: every corner | at most 5 deg | 8.04 deg | ff_hot, phase 210 | missed (gates nothing) |

The run took 1981 s on 8 cores and ended in SIGNOFF OPEN. Its phase figures were
taken with the trim of the commit before, 7.688 deg; `make trim` was then rerun on
that run's four phases at tt, which gives 7.787 deg, and the phase figures above
apply the new trim to the same untrimmed errors (5.31, 7.94 and 7.94 deg before).
The amplitude spans 38 to 49 LSB at tt, 41 to 53 at ss_cold and 29 to 40 at ff_hot.
The memory bench prints M2 at 195 to 297 nA at its write, M3 at 28 to 33 nA (it
spans 0 to about 90 nA), and X's ceiling at 1.02 V at ss_cold, 1.17 V at tt and
1.32 V at ff_hot.

The phase runs at tt carry an offset common to I and Q of about 3 LSB, so the
trimmed errors at 30 and 210 deg sit at +4.6 and -5.4 deg while those at 120 and
300 deg stay near 1 deg. The source of that offset is not yet traced. The supply
ripple row is missed because the memory stores the ripple present when its last
fine sample closes, and the memory readback misses at ff_hot and ss_cold in the
reads at VMID - 256 mV. Both are listed in `signoff/pending` with the logic, flow and model
rows that are not built yet, and `doc/failures.rst` records each failure met and
each missed limit's attempts.

Two recorded runs on the schematic back the budgets. The dark run (`make dark`), a
whole measurement with the light stepped at EMIT and no modulation, misses at every
corner: I = -2 and Q = 2 at tt and ss_cold, and I = -3 and Q = 3 at ff_hot, so the
offset is there without any signal. The converter run (`make converter`) sets known
voltages on both Cint plates: 10 of its 14 conversions miss the ideal code of the
comparator input by more than 0.5 LSB, by up to 2.2 LSB at codes near 55, and two of
its three runs at ss_cold failed on an operating-point error. Both tables are in `doc/`.

One whole-channel phase sequence at tt, settled start included, took 230 s of CPU
time (228 s user, 1.7 s system) on an otherwise idle machine, measured with
`/usr/bin/time -v ngspice -b run.sp` in the folder that the run above left for
phase 30 at tt. That is above its budget of 3 CPU minutes, and the row is listed in
`signoff/pending` with its attempts in `doc/failures.rst`.

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice 45, Icarus
Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on
the items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make phase` | the main job: four phases at typical, printing I, Q, phase and error of each (the 5 uA background runs come along) |
| `make check` | the tests: measurement-code tests, then the whole sign-off of `signoff/kuriq.toml` and of `signoff/crossed.toml` (the crossed corners kept as rows) |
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
| `signoff/` | the locked limits, the configuration, the crossed-corner configuration and the list of open items |
| `tests/` | tests of the measurement code and their inputs |
| `doc/` | design review, design failures, the crossed corners and the tables of the recorded runs |
