# Active-RC integrator with a DDA common-mode loop

This IP is the first active-RC integrator of a continuous-time delta-sigma ADC in a receiver baseband, on SKY130 with 1.8 V devices only. A fully differential folded-cascode OTA (pfet_01v8_lvt input pair, PMOS sources, NMOS cascode sink) is closed around res_high_po input resistors and cap_mim_m3_1 feedback capacitors. Its output common mode is held by a two-stage DDA loop, compensated by a transistor and capacitor network (Mc and Cc) across the first stage, after "A Continuous-Time Common-Mode Feedback Circuit (CMFB) for High-Impedance Current Mode Application" by Luh, Choma and Draper, section 2.

```
        iref (10 uA)                      vcmref (0.6 V)
             |                                  |
        +----v----+    vbp vbnc vbn vmc    +----v-----------------------------+
        |  bias   |----------------------->| cmfb                             |
        +----+----+                        |   shifters, DDA stage 1 -> cmb   |---+
             |                             |   Mc and Cc, outputs to cmb      |   | cmb joined
             | vbp vbpc vbnc vbn           |   stage 2 <- cmg                 |<--+ to cmg
             |                             +-----^--------------------+-------+
             |                                   | outp, outn         | foldp, foldn
             v                                   |                    v
      +----------------------------------------------------------------------+
      | ota   folded cascode, pfet_01v8_lvt pair, PMOS sources,              |--+--> outp
      |       NMOS cascode sink                                              |--+--> outn
      +----------------------------------------------------------------------+  |
             ^ vip, vin                                                         |
             |                                                                  |
        +----+----+                                                             |
 inp -->|  rcnet  |<--------------------------- outp, outn ---------------------+
 inn -->| Rin, Cf |
        +---------+
```

The drawn core (ota_core) contains the ota and cmfb blocks. The rcnet block contains the input resistors (Rin) and the feedback capacitors (Cf), one of each a side.

## Results

Every figure below is the worst over the corners of its row, from one whole sign-off run of this revision (`signoff run signoff/integrator.toml`, which `make test` calls). All are simulated on the schematic with junction areas and wire-load estimates, because the core is not drawn yet. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | Figure | Corner | Source | Command |
|---|---|---|---|---|---|
| cm_error | at most 5 mV | 1.21 mV | ff_hot | schematic | `signoff sim signoff/integrator.toml sine --samples 0` |
| cm_error_mismatch | at most 15 mV, worst of 20 seeds | 6.96 mV | tt | schematic | `signoff sim signoff/integrator.toml sine --corner tt` |
| cm_loop_gain | at least 40 dB | 74.7 dB | ff_hot | schematic | `signoff sim signoff/integrator.toml cmloop` |
| cm_phase_margin | at least 55 deg | 70.7 deg | ff_hot | schematic | `signoff sim signoff/integrator.toml cmloop` |
| dm_phase_margin | at least 55 deg | 79.3 deg | ff_hot | schematic | `signoff sim signoff/integrator.toml dmloop` |
| thd | at most -60 dBc | -76.6 dBc | ss_cold | schematic | `signoff sim signoff/integrator.toml sine --samples 0` |
| supply_current | at most 1.7 mA, tt | 0.61 mA | tt | schematic | `signoff sim signoff/integrator.toml startup --corner tt` |
| noise (stretch) | at most 15 nV/rtHz | 15.0 nV/rtHz, unmet by 0.01 | ff_hot | schematic | `signoff sim signoff/integrator.toml noise` |
| dynamic_range (stretch) | at least 72 dB | not built | | model | |
| model_thd | -3 to 3 dB, tt | not built | | model | |
| function_typ | 1.8 to 2.2 MHz, tt | 2.01 MHz | tt | schematic | `signoff sim signoff/integrator.toml ac --corner tt` |
| function | -3 to 3 deg | 1.67 deg | ff_hot | schematic | `signoff sim signoff/integrator.toml sine --samples 0` |
| startup | at most 10 us | 2.88 us | ss_cold | schematic | `signoff sim signoff/integrator.toml startup` |

The configuration adds rows of its own for the checks of the design review (doc/design_review.rst). They are met except noise_estimate, whose figure is 13.3 nV/rtHz at tt against 5.6 to 10.4.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| sine_amplitude | -1 to 1 % of 1.0 Vpp | -0.058 % | ff_hot |
| iref_headroom | at least 0.2 V | 0.62 V | ss_cold |
| servo_start | -5 to 5 mV | 0.0 mV | every corner |
| dm_mean | -5 to 5 mV | 2.46 mV | ss_cold |
| cm_line_2f | at most 0.5 mV, tt | 0.30 mV | tt |
| tail_margin | at least 0.05 V | 0.23 V | ss_cold |
| correction_current | 25.2 to 46.8 uA | 33.3 to 40.1 uA | ff_hot, ss_cold |
| ugf_typ | 1.96 to 2.04 MHz, tt | 2.01 MHz | tt |
| noise_estimate | 5.6 to 10.4 nV/rtHz, tt | 13.3 nV/rtHz, unmet | tt |
| cm_step_margin | at least 55 deg | 67.4 deg | ss_cold |
| dm_step_margin | at least 55 deg | 73.0 deg | ff_hot |

signoff/pending lists what is unmet and what is not built yet: the model and its bench, the datasheet, the drawn and extracted core with its own configuration, and the planted faults.

## Ports

The top subcircuit is `integrator`.

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential input, into the Rin resistors |
| outp, outn | output | differential output at 0.6 V common mode, each swinging 0.35 to 0.85 V (1.0 Vpp differential) |
| vcmref | input | 0.6 V common-mode reference, draws no DC current |
| iref | input | 10 uA bias current, pushed into the pin by a source on vdd. The pin sits at Vgs + 0.2 V of an NMOS diode (0.92 V at tt, 1.00 V at ss_cold), which leaves the source at least 0.2 V (0.62 V at ss_cold) |

## Layout of the repository

- `cells/` contains the SPICE subcircuits, one block a file.
- `benches/` contains the ngspice testbenches, and `benches/post/` the Python scripts that read their output.
- `signoff/` contains the sign-off configurations, the copy of the locked limits and the pending list.
- `tests/` contains the pytest tests of our own measurement code, with our own inputs in `tests/cases/` and files taken from elsewhere in `tests/fixtures/`.
- `doc/` contains the design review, the design notes and the plots.
- `sweeps/` contains configurations for runs outside CI.
- `model/` will hold the Python model of the OTA.
- `layout/` will hold the Magic Tcl script that draws ota_core.

## Running

- `make sim` runs the sine bench at tt without the mismatch seeds, prints its figures and plots the outputs and their common mode into `doc/sine_tt.png`.
- `make crossings` runs every bench at four crossings of the specification's ranges, outside CI. Its figures are recorded in `doc/design_notes.md`.
- `make check` runs our own tests. It fails when pytest collects no test.
- `make test` validates every file in `signoff/`, runs `make check`, then `make signoff`, which runs `signoff run` on each configuration in turn and prints `signoff/pending`.
- `.ci/run` installs the Debian and Python packages, checks for ngspice and signoff, runs `make test` and prints its wall and CPU time. CI runs it as root from a fresh clone with CI=true, and it needs nothing from HOME.

The Python packages are in `requirements.txt`.

## Sign-off

The project needs two tools that are installed on the machine and are not packages: `signoff` and ngspice. `.ci/run` fails when either is missing from PATH.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and `make signoff` accepts it. SIGNOFF FAIL, SIGNOFF ERROR, a non-zero exit code or a missing verdict line fail the target. `signoff/pending` is the list of figures not yet met and of parts not yet built.
