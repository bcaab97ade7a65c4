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

Every row of the locked limits file is listed. No figure has been recorded yet, so the Figure, Corner and Source cells stay pending until a run fills them. Source will say model, schematic or extracted.

| Row | Limit | Figure | Corner | Source | Command |
|---|---|---|---|---|---|
| cm_error | sine.cm_error_mv ≤ 5 mV | pending | pending | pending | `signoff sim signoff/integrator.toml sine --samples 0` |
| cm_error_mismatch | sine.cm_error_mv ≤ 15 mV, every one of 20 seeds | pending | pending | pending | `signoff sim signoff/integrator.toml sine --corner tt` |
| cm_loop_gain | cmloop.gain_db ≥ 40 dB | pending | pending | pending | `signoff sim signoff/integrator.toml cmloop` |
| cm_phase_margin | cmloop.pm_deg ≥ 55 deg | pending | pending | pending | `signoff sim signoff/integrator.toml cmloop` |
| dm_phase_margin | dmloop.pm_deg ≥ 55 deg | pending | pending | pending | `signoff sim signoff/integrator.toml dmloop` |
| thd | sine.thd_dbc ≤ -60 dBc | pending | pending | pending | `signoff sim signoff/integrator.toml sine --samples 0` |
| supply_current | startup.idd_ma ≤ 1.7 mA, tt only | pending | pending | pending | `signoff sim signoff/integrator.toml startup --corner tt` |
| noise (stretch) | noise.vn_nv ≤ 15 nV/rtHz | pending | pending | pending | `signoff sim signoff/integrator.toml noise` |
| dynamic_range (stretch) | model.dr_db ≥ 72 dB | pending | pending | pending | `signoff sim signoff/integrator.toml model` |
| model_thd | model.thd_error_db from -3 to 3 dB, tt only | pending | pending | pending | `signoff sim signoff/integrator.toml model --corner tt` |
| function_typ | ac.ugf_mhz from 1.8 to 2.2 MHz, tt only | pending | pending | pending | `signoff sim signoff/integrator.toml ac --corner tt` |
| function | sine.phase_error_deg from -3 to 3 deg | pending | pending | pending | `signoff sim signoff/integrator.toml sine --samples 0` |
| startup | startup.settle_us ≤ 10 us | pending | pending | pending | `signoff sim signoff/integrator.toml startup` |

The mismatch row runs at tt only. Every other row without a corner list must hold at tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Stretch rows are printed and gate nothing.

## Ports

The top subcircuit is `integrator`.

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential input, into the Rin resistors |
| outp, outn | output | differential output at 0.6 V common mode, each swinging 0.35 to 0.85 V (1.0 Vpp differential) |
| vcmref | input | 0.6 V common-mode reference, draws no DC current |
| iref | input | 10 uA bias current, pushed into the pin by a source on vdd |

## Layout of the repository

- `cells/` contains the SPICE subcircuits, one block a file.
- `benches/` contains the ngspice testbenches, and `benches/post/` the Python scripts that read their output.
- `signoff/` contains the sign-off configurations, the copy of the locked limits and the pending list.
- `tests/` contains the pytest tests of our own measurement code, with our own inputs in `tests/cases/` and files taken from elsewhere in `tests/fixtures/`.
- `doc/` contains the design review and the plots.
- `model/` will hold the Python model of the OTA.
- `layout/` will hold the Magic Tcl script that draws ota_core.

## Running

- `make sim` runs the sine bench at tt and plots the run into `doc/sine_tt.png`. Note that it also runs the 20 mismatch seeds of cm_error_mismatch, because that row is judged at tt.
- `make check` runs our own tests. It fails when pytest collects no test.
- `make test` validates every file in `signoff/`, runs `make check`, then `make signoff`, which runs `signoff run` on each configuration in turn and prints `signoff/pending`.
- `.ci/run` installs the Debian and Python packages, checks for ngspice and signoff, runs `make test` and prints its wall and CPU time. CI runs it as root from a fresh clone with CI=true, and it needs nothing from HOME.

The Python packages are in `requirements.txt`.

## Sign-off

The project needs two tools that are installed on the machine and are not packages: `signoff` and ngspice. `.ci/run` fails when either is missing from PATH.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and `make signoff` accepts it. SIGNOFF FAIL, SIGNOFF ERROR, a non-zero exit code or a missing verdict line fail the target. `signoff/pending` is the list of figures not yet met and of parts not yet built.
