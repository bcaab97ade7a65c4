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

Every figure below is the worst over the corners of its row, from one whole sign-off run of this revision (`signoff run signoff/integrator.toml`, which `make test` calls). The drawn core (ota_core) is simulated from its extraction, capacitance only, and bias and rcnet, which are not drawn, from their schematics. signoff therefore prints each row as met on the schematic, with a note that names bias and rcnet as the cells simulated from SPICE. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | Figure | Corner | Source | Command |
|---|---|---|---|---|---|
| cm_error | at most 5 mV | 1.44 mV | ff_hot | extracted core | `signoff sim signoff/integrator.toml sine --samples 0` |
| cm_error_mismatch | at most 15 mV, worst of 20 seeds | 5.55 mV | tt | extracted core | `signoff sim signoff/integrator.toml sine --corner tt` |
| cm_loop_gain | at least 40 dB | 79.7 dB | ff_hot | extracted core | `signoff sim signoff/integrator.toml cmloop` |
| cm_phase_margin | at least 55 deg | 65.2 deg | ff_hot | extracted core | `signoff sim signoff/integrator.toml cmloop` |
| dm_phase_margin | at least 55 deg | 69.0 deg | ff_hot | extracted core | `signoff sim signoff/integrator.toml dmloop` |
| thd | at most -60 dBc | -76.5 dBc | ff_hot | extracted core | `signoff sim signoff/integrator.toml sine --samples 0` |
| supply_current | at most 1.7 mA, tt | 0.73 mA | tt | extracted core | `signoff sim signoff/integrator.toml startup --corner tt` |
| noise (stretch) | at most 15 nV/rtHz | 11.7 nV/rtHz | ff_hot | extracted core | `signoff sim signoff/integrator.toml noise` |
| dynamic_range (stretch) | at least 72 dB | not built | | model | |
| model_thd | -3 to 3 dB, tt | not built | | model | |
| function_typ | 1.8 to 2.2 MHz, tt | 1.994 MHz | tt | extracted core | `signoff sim signoff/integrator.toml ac --corner tt` |
| function | -3 to 3 deg | 0.85 deg | ff_hot | extracted core | `signoff sim signoff/integrator.toml sine --samples 0` |
| startup | at most 10 us | 5.81 us | ss_cold | extracted core | `signoff sim signoff/integrator.toml startup` |

The configuration adds rows of its own for the checks of the design review (doc/design_review.rst), all met.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| sine_amplitude | -1 to 1 % of 1.0 Vpp | -0.051 % | ff_hot |
| iref_headroom | at least 0.2 V | 0.62 V | ss_cold |
| servo_start | -5 to 5 mV | 0.0 mV | every corner |
| dm_mean | -5 to 5 mV | 1.08 mV | ss_cold |
| dm_drift | -0.1 to 0.1 mV | -0.058 mV | ss_cold |
| vcmref_current | at most 50 nA | 43.4 nA | ss_cold |
| cm_line_2f | at most 0.5 mV, tt | 0.35 mV | tt |
| ugf_typ | 1.96 to 2.04 MHz, tt | 1.994 MHz | tt |
| noise_estimate | 5.6 to 10.4 nV/rtHz, tt | 9.96 nV/rtHz | tt |
| cm_step_margin | at least 55 deg | 63.3 deg | ss_cold |
| dm_step_margin | at least 55 deg | 68.3 deg | ff_hot |

Two more configurations hold what the integrator's cannot. `signoff run signoff/ota_core.toml` (kind analog) passes drc in KLayout and Magic, lvs and pex of the drawn core, and its row core_gain, the core's open-loop gain at 10 Hz, reads 57.5 dB at worst (at least 40 dB). The core is 61,200 um2. `signoff run signoff/schematic.toml` runs the checks that need device names, which the extracted netlist renumbers, on the schematic. A capacitance-only extraction leaves the operating point as it is.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| saturation_margin | at least 50 mV over Vdsat, every saturated device, balanced and at both peaks | 58.7 mV | ff_hot |
| tail_margin | at least 0.05 V | 0.23 V | ss_cold |
| correction_current | 25.2 to 46.8 uA | 36.7 to 37.5 uA | every corner |
| noise_groups_sum | -0.01 to 0.01 % | 0.0 % | every corner |

![Layout of ota_core](doc/ota_core_layout.png)

The picture is made by `make layout-png` from the GDS that `make layout` writes.

signoff/pending lists what is not built yet: the model and its bench, the datasheet and the planted fault that moves a model figure.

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
- `layout/` contains the Magic Tcl script that draws ota_core and the script that pictures it.
- `tests/faults/` contains the planted faults, each a patch that signoff applies to a copy.
- `model/` will hold the Python model of the OTA.

## Running

- `make sim` runs the sine bench at tt without the mismatch seeds, prints its figures and plots the outputs and their common mode into `doc/sine_tt.png`.
- `make layout` draws ota_core into `build/layout/` (.mag and .gds). `make layout-png` redraws `doc/ota_core_layout.png` from it, outside CI, with KLayout's Python module.
- `make crossings` runs every bench at six crossings of the specification's ranges, on the extracted core, outside CI. Its figures are recorded in `doc/design_notes.md`.
- `make check` runs our own tests. It fails when pytest collects no test.
- `make test` validates every file in `signoff/`, runs `make check` and `make layout`, then `make signoff`, which runs `signoff run` on each configuration in turn and prints `signoff/pending`.
- `.ci/run` installs the Debian and Python packages, checks for ngspice, magic and signoff, runs `make test` and prints its wall and CPU time. CI runs it as root from a fresh clone with CI=true, and it needs nothing from HOME.

The Python packages are in `requirements.txt`.

## Sign-off

The project needs three tools that are installed on the machine and are not packages: `signoff`, ngspice and Magic (with the sky130A setup under PDK_ROOT). `.ci/run` fails when any is missing from PATH.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and `make signoff` accepts it. SIGNOFF FAIL, SIGNOFF ERROR, a non-zero exit code or a missing verdict line fail the target. `signoff/pending` is the list of figures not yet met and of parts not yet built.
