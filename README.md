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
integrator node. Before the emitter fires, the memories store the mixer current,
which holds the background and clock-squared terms, so that only the term in
cos(phi) or sin(phi) is integrated on a MIM capacitor. One comparator converts both
integrators by single slope against an external ramp, and a SystemVerilog sequencer
runs the measurement and counts the codes.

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

RESULTS_TABLE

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
