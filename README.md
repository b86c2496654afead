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
sampling amplifier that holds X at RAMP. One comparator converts both integrators
by single slope against an external ramp, and a SystemVerilog sequencer runs the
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
(the test command of this README, run on a clean clone), on the schematic of every
block with estimated wire loads. The memory row and the three benches that compare
whole channels were rerun with `signoff sim signoff/kuriq.toml BENCH` after their
decks were mended. No layout has been drawn, so no figure comes from an extracted
netlist, and the real-number model does not exist yet.

| Row | Limit | Worst, schematic | Where | Status |
|---|---|---|---|---|
| Phase error, typical | at most 6 deg | 134.1 deg | tt, phase 300 | missed |
| Phase error, every corner | at most 10 deg | 150 deg | ff_hot, phase 30 | missed |
| Phase error, mismatch at typical | at most 10 deg | 140.1 deg | tt, sample 3 | missed |
| Phase shift, 0 to 500 nA background | at most 3 deg | 0.89 deg | tt, phase 120 | met, but only because Q saturates in both runs |
| Phase shift under supply ripple | at most 4 deg | 123.7 deg | ff_hot | missed |
| Wake-up to a settled memory sample | at most 5 us | none | ss_cold | not measured, the memory does not settle |
| Supply current with PD high | at most 100 nA | 311 nA | ff_hot | missed |
| Active supply current | at most 600 uA | 323 uA | tt | met |
| TIA loop phase margin | at least 55 deg | 61.1 deg | tt, 500 nA | met |
| Internal loop phase margin | at least 45 deg | 50.8 deg where measured | ff_hot | not measured at tt and ss_cold |
| Memory readback error | at most 0.1 % | 0.044 % | ss_cold | met |

The background row is met only because the Q code saturates at 63 in both runs,
so its figure says nothing yet about background rejection. The phase rows are
missed because the sampling loop of the Q memory does not hold
its integrator node at RAMP in the whole channel, so the Q code saturates. The I
code follows cos(phi) with an amplitude of about 24 LSB at typical. The model,
sequencer and flow rows are not built yet. Every open item is listed in
`signoff/pending` with its reason, and `doc/failures.rst` records the failures met.

The phase sequence takes 183 s of CPU time at typical (`ngspice -b` on the phase
deck with a 1 ns step limit), above its budget of 3 CPU minutes. A whole sign-off
run took 22 minutes on 8 cores, and 54 minutes while other simulations shared the machine.

## Use

The project needs the sign-off tool `signoff` on the PATH, with ngspice 45, Icarus
Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on
the items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make phase` | the main job: four phases at typical, printing I, Q, phase and error of each |
| `make check` | the tests: measurement-code tests, then the whole sign-off |
| `make trim` | finds the phase offset at typical and 27 C and writes `kuriq/trim.toml` |
| `make gmid` | writes the gm/ID tables that the circuits were sized from |
| `make noise` | front-end noise estimate from `.noise` at three corners |

`.ci/run` installs what the checks use and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the channel top `kuriq.sp` and the estimated wire loads |
| `rtl/` | the sequencer, its package and the cosimulation wrapper |
| `benches/` | ngspice decks, one for each bench of the sign-off, and the generated timing include |
| `kuriq/` | the measurement code and the trim constant |
| `scripts/` | gm/ID tables, the timing include and the trim search |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `tests/` | tests of the measurement code and their inputs |
| `doc/` | design review and design failures |
