# Active-RC integrator with DDA common-mode loop: datasheet

The IP is the first integrator of a continuous-time delta-sigma modulator on SKY130, built from 1.8 V devices only. A fully differential folded-cascode OTA (pfet_01v8_lvt input pair, PMOS sources, NMOS cascode sink) is closed around two res_high_po input resistors (40 kOhm) and two cap_mim_m3_1 feedback capacitors (1.88 pF), for a unity-gain frequency of 2.0 MHz. The output common mode is held at the reference by a two-stage DDA loop. Its first stage is bridged by a transistor and capacitor (Mc and Cc), which add a zero and a pole, so the loop behaves as a single stage at high frequency and stays stable with the output pole very low.

Two CMOS pins set the mode. ena switches the whole IP off to leakage with its outputs held at vss, and lp selects a low-power half band (1.0 MHz, half the current), in which Rin doubles and every bias current halves.

The OTA and its common-mode loop (ota_core) are drawn in Magic, 0.062 mm2. The bias generator and the passives, with their mode switches, are delivered as schematics.

Both loops keep at least 10 dB of gain margin and 55 deg of phase margin at the three corners of the sign-off and at six process skews and cold corners (sf and fs at -40 C and 1.62 V and at 85 C and 1.98 V, tt at -40 C, ff at -40 C and 1.98 V, with high passives cold and low passives hot). Above its crossover the common-mode loop sits on a shelf 6 to 11 dB below 0 dB, whose height follows stage 2's gm times Rc. Mc's gate replica holds Rc within 8.4 to 12.4 kOhm over corners and skews, and a 0.2 pF bypass across each output shifter keeps the phase on the shelf.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential input, into the 40 kOhm input resistors, at a 0.6 V common mode |
| outp, outn | output | differential output at the reference's common mode, 0.35 to 0.85 V each at 1.0 Vpp differential |
| vcmref | input | 0.6 V common-mode reference. Its level shifter is fed by a mirror that tracks the shifter's sink, so it draws at most 50 nA |
| iref | input | 10 uA bias current into the pin |
| ena | input | 1.8 V CMOS, high is on. Low switches the IP off (see Modes) |
| lp | input | 1.8 V CMOS, high selects the low-power half band, low the full band |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | tt, ss and ff corners of the PDK, with res and cap at their high and low corners |
| iref | 10 uA pushed into the pin by a source on vdd. The pin sits at 0.92 V at tt and 1.00 V at ss_cold, which leaves the source 0.62 V at 1.62 V |
| vcmref | 0.6 V. The benches feed it through 100 Ohm. The pin draws at most 50 nA (row vcmref_current), so a source of 10 kOhm shifts the output common mode by at most 0.5 mV |
| input source | 500 Ohm a side, at a common mode of 0.6 V (the reference's level) in every bench. At 0.9 V the input pair's tail leaves saturation at ss_cold, and the THD and common-mode error rows fail |
| load | the next integrator: 40 kOhm res_high_po a side to its virtual ground and 2 pF a side |
| output swing | 1.0 Vpp differential, 0.5 V peak, around 0.6 V |

## Using the IP

- The integrator has no DC feedback of its own. In the modulator the DAC loop closes it. Every bench stands in for that loop with a slow servo in series with the input source (DC gain 1000), which cancels the offset at the operating point.
- iref must come from a source on vdd with at least 0.2 V of compliance. A current mirror on the same supply (as in the benches, a 10/1 pfet_01v8 pair) is enough.
- vcmref reaches the DDA through a level shifter whose feed tracks its sink, so the reference can have a high output impedance. The current it delivers is printed by the sine bench at every corner.
- The output stage is a cascode and its gain falls into a resistive load. The next stage's 40 kOhm a side is counted in the sizing of Rin and Cf (the loaded OTA gain is about 90). A heavier load lowers the unity-gain frequency and raises the THD.
- Start-up needs no circuit. The outputs settle within 5 mV of the reference within 10 us of the supply ramp at every corner.
- ena and lp are driven rail to rail from the same supply. ena drives one inverter in bias and one in rcnet. lp drives one inverter in each and the gates of two 1/0.15 switches in bias, a few femtofarads in all.

## Modes

| ena | lp | Mode | Unity-gain frequency | Supply current at tt |
|---|---|---|---|---|
| low | either | off | | leakage, 0.02 uA |
| high | low | full band | 2.0 MHz | 0.74 mA |
| high | high | low-power half band | 1.0 MHz | 0.39 mA |

The figures of this section come from the sign-off run named above the figures table, whose toggle bench also prints the common-mode excursion (cm_peak_mv, 1.26 V at worst, ff_hot).

With ena low, vbp, vbpc and cmg are pulled to vdd and vbnc, vbn and vmc to vss, so every current source of the IP is off, and both outputs are held at vss. The iref current keeps flowing: it passes through the 10 kOhm filter of the vbnc line into the vbnc clamp, so the pin sits near 0.1 V and the reference source sees no change of load other than that. The reference may be switched off with the IP. vmc at vss leaves Mc fully on, so the common-mode loop has its zero from the first instant of wake-up.

When ena rises, the outputs settle within 5 mV of the reference, and the differential within 5 mV of its final value, in 5 to 6 us in full band and 7 to 8 us in the low-power band. For the first 2 to 4 us both outputs move toward vdd, because the PMOS sources turn on as vbp falls, before vbn has charged the 45 pF of NMOS sink gates. The wake-up bench starts from the off state's own operating point and prints when the outputs, vmc and vbp settle.

In the low-power half band a second res_high_po segment in each input resistor is switched in, so Rin is 80 kOhm and the unity-gain frequency halves. The lp switch sits at the virtual-ground end, where it sees only millivolts, and the segment in series with it is shortened by its on-resistance, so the full band keeps 40 kOhm. A twin of the PMOS reference diode halves every current mirrored from vbp and vbn. The cascode gate's diode keeps its full current, so the sources keep their full-band Vsd, and the replica that sets Mc's gate keeps three quarters of its current, so the common-mode loop keeps its margins. The signal rows of the low-power band are judged at 500 kHz.

lp can be changed while the IP runs. With zero input the outputs settle within 5 mV in under 3 us. A change from lp to full band drives the output common mode up to 1.3 V away from the reference for about 1.5 us, while the PMOS currents rise ahead of the NMOS sinks, whose bias line is filtered, and a change into lp moves it by about 50 mV. lp should be changed while the outputs are not in use, for example between bursts.

## Figures

Each row is given as its minimum, typical (tt) and maximum over the corners tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), or over the 20 mismatch seeds at tt. The source column says where the figure comes from. "Extracted core" means the drawn ota_core from its capacitance-only extraction, with the bias generator and the passives as schematics. "Model" rows come from the Python model, whose parameters are simulated at the same corner on the extracted core. "Schematic" rows need device names, which the extracted netlist renumbers, and run on the schematic. "Drawn core" is ota_core alone, extracted. The command is `signoff run signoff/integrator.toml` for the extracted core and the model, `signoff run signoff/schematic.toml` for the schematic and `signoff run signoff/ota_core.toml` for the drawn core alone, and `signoff sim CONFIG BENCH` runs one bench.

<!-- figures begin -->

This table was generated by doc/figures.py from a sign-off run (.ci/run on a fresh clone of commit 91e78dc) and must not be edited by hand.

| Row | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| cm_error | at most 5 | 0.9579 | 0.9579 | 1.328 | mV | extracted core |
| cm_error_mismatch | at most 15 | 0.8786 |  | 5.028 | mV | extracted core |
| cm_loop_gain | at least 40 | 80.49 | 90.95 | 93.77 | dB | extracted core |
| cm_phase_margin | at least 55 | 60.74 | 76.78 | 91.10 | deg | extracted core |
| dm_phase_margin | at least 55 | 69.35 | 70.21 | 70.28 | deg | extracted core |
| thd | at most -60 | -83.03 | -79.76 | -76.16 | dBc | extracted core |
| supply_current | at most 1.7 | 0.7410 | 0.7410 | 0.7410 | mA | extracted core |
| noise | at most 15 | 8.029 | 9.961 | 11.73 | nV/rtHz | extracted core |
| dynamic_range | at least 72 | 74.09 | 76.34 | 78.78 | dB | model |
| model_thd | at least -3, at most 3 | -0.5939 | -0.5939 | -0.5939 | dB | model |
| function_typ | at least 1.8, at most 2.2 | 1.993 | 1.993 | 1.993 | MHz | extracted core |
| function | at least -3, at most 3 | -0.1649 | 0.1384 | 0.7699 | deg | extracted core |
| startup | at most 10 | 5.308 | 5.624 | 6.183 | us | extracted core |
| sine_amplitude | at least -1, at most 1 | -0.05325 | -0.03534 | -0.02699 | % | extracted core |
| iref_headroom | at least 0.2 | 0.6196 | 0.8767 | 1.128 | V | extracted core |
| servo_start | at least -5, at most 5 | -6.480e-09 | 7.958e-10 | 7.958e-10 | mV | extracted core |
| dm_mean | at least -5, at most 5 | 0.2302 | 0.3398 | 0.4799 | mV | extracted core |
| dm_drift | at least -0.1, at most 0.1 | -9.260e-04 | -6.009e-04 | 2.712e-04 | mV | extracted core |
| vcmref_current | at most 50 | 3.820 | 9.222 | 21.73 | nA | extracted core |
| cm_line_2f | at most 0.5 | 0.4902 | 0.4902 | 0.4902 | mV | extracted core |
| ugf_typ | at least 1.96, at most 2.04 | 1.993 | 1.993 | 1.993 | MHz | extracted core |
| noise_estimate | at least 5.6, at most 10.4 | 9.961 | 9.961 | 9.961 | nV/rtHz | extracted core |
| cm_step_margin | at least 55 | 66.70 | 71.27 | 72.94 | deg | extracted core |
| dm_step_margin | at least 55 | 68.04 | 69.21 | 69.60 | deg | extracted core |
| cm_gain_margin | at least 10 | 12.86 | 15.26 | 15.26 | dB | extracted core |
| dm_gain_margin | at least 10 | 30.34 | 31.09 | 32.56 | dB | extracted core |
| model_noise | at least 5.6, at most 10.4 | 8.290 | 8.290 | 8.290 | nV/rtHz | model |
| follower_step_margin | at least 55 | 64.62 | 66.82 to 67.27 | 68.63 | deg | extracted core |
| follower_wake_margin | at least 55 | 68.87 | 72.74 to 73.08 | 73.84 | deg | extracted core |
| follower_offset | no limit | -0.9865 | -0.4183 to -0.3934 | 0.09380 | mV | extracted core |
| cm_line_2f_mismatch | at most 0.5 | 0.4521 |  | 0.7031 | mV | extracted core |
| ena_off_current | at most 1 | 0.02141 | 0.02141 | 0.02141 | uA | extracted core |
| ena_off_current_corners | at most 10 | 0.01577 | 0.02141 | 0.2373 | uA | extracted core |
| ena_off_outputs | at most 10 | 2.874e-05 | 2.874e-05 | 0.03096 | mV | extracted core |
| wake_up | at most 10 | 5.077 | 5.313 to 6.853 | 7.559 | us | extracted core |
| lp_ugf | at least 0.9, at most 1.1 | 0.9966 | 0.9966 | 0.9966 | MHz | extracted core |
| lp_supply_current | at most 0.45 | 0.3913 | 0.3913 | 0.3913 | mA | extracted core |
| lp_cm_error | at most 5 | 1.098 | 1.534 | 1.932 | mV | extracted core |
| lp_cm_error_mismatch | at most 15 | 0.7818 |  | 4.853 | mV | extracted core |
| lp_thd | at most -60 | -82.78 | -80.12 | -77.53 | dBc | extracted core |
| lp_cm_loop_gain | at least 40 | 82.50 | 93.82 | 96.31 | dB | extracted core |
| lp_cm_phase_margin | at least 55 | 61.98 | 77.20 | 92.07 | deg | extracted core |
| lp_cm_gain_margin | at least 10 | 13.53 | 14.48 | 14.48 | dB | extracted core |
| lp_dm_phase_margin | at least 55 | 72.46 | 73.25 | 73.39 | deg | extracted core |
| lp_dm_gain_margin | at least 10 | 31.08 | 32.29 | 33.76 | dB | extracted core |
| lp_noise | at most 21.2 | 10.95 | 12.94 | 14.72 | nV/rtHz | extracted core |
| lp_toggle | at most 10 | 1.277 | 1.434 to 2.359 | 2.609 | us | extracted core |
| model_cm_line | at least -3, at most 3 | -1.624 | -1.624 to -0.2914 | -0.2571 | dB | model |
| model_cm_static | at least -3, at most 3 | -1.413 | -1.413 to -0.3776 | -0.1647 | dB | model |
| model_thd_lp | at least -3, at most 3 | -0.2088 | -0.2088 | -0.2088 | dB | model |
| dynamic_range_lp | at least 72 | 74.15 | 76.40 | 78.82 | dB | model |
| saturation_margin | at least 50 | 58.76 | 64.55 to 81.30 | 81.30 | mV | schematic |
| tail_margin | at least 0.05 | 0.1873 | 0.5817 to 0.5818 | 0.9593 | V | schematic |
| correction_current | at least 25.2, at most 46.8 | 30.55 | 36.69 to 36.90 | 40.66 | uA | schematic |
| noise_groups_sum | at least -0.01, at most 0.01 | -5.551e-14 | -3.331e-14 | 4.441e-14 | % | schematic |
| vcmref_current_dc | at most 50 | 3.488 | 9.414 | 22.43 | nA | schematic |
| lp_saturation_margin | at least 50 | 54.59 | 54.59 to 144.0 | 144.0 | mV | schematic |
| lp_correction_current | at least 12.6, at most 23.4 | 19.08 | 19.57 to 19.77 | 20.96 | uA | schematic |
| core_gain | at least 40 | 57.58 | 59.69 | 60.73 | dB | drawn core |

<!-- figures end -->

The stretch rows (noise, dynamic_range and follower_offset) gate nothing. model_thd and model_thd_lp, the model's THD less the transistors', are held at tt only, and in the same run the model bench printed them at every corner: -0.59, -0.69 and -0.16 dB at tt, ss_cold and ff_hot in full band, and -0.21, -0.11 and -0.08 dB in the low-power band. Rows whose name begins with lp are judged with lp high, the sine and the noise at 500 kHz, and wake_up and lp_toggle in both bands (lp_toggle at lp = 0 is the change into the low-power band). The loop rows at the six skews and cold corners are in doc/figures_skews.md, from the same run: the common-mode loop keeps at least 57.5 deg (sf_hot) and 11.8 dB (sf_cold) in full band, and the differential loop 67.9 deg and 30.1 dB. Under the 20 seeds at sf_hot the common-mode phase margin falls to 25.9 deg on one seed, and at tt the 2 MHz line reaches 0.70 mV (Known limits).

## Supply, area and mismatch

The supply current and the mismatch spread come from the sign-off run named above the figures table, and the area from `make layout`.

- Supply current: 0.74 mA at tt in full band and 0.39 mA in the low-power band, settled, from the startup bench's transient (whole IP, extracted core). The benches' reference mirror has a supply of its own and is not counted, where the earlier figure of 0.76 mA included its 20 uA.
- Off: 0.021 uA at tt and 0.24 uA at ff_hot, from the off-state bench.
- Area: ota_core is 62,269 um2 as drawn by `make layout`. Rin and Cf add two res_high_po of 1.41 x 172.5 um and four MIM units of 21.57 x 21.57 um, and the bias generator about 20 devices. These are delivered as schematics and are not drawn.
- Mismatch: the output common-mode error under 20 fixed-seed mismatch samples at tt, untrimmed, ranges from 1.07 to 4.45 mV, with a median of 3.36 mV, a mean of 2.99 mV and a standard deviation of 1.14 mV (extracted core, sine bench).

## Curves

The curves are drawn by `make datasheet` (doc/plots.py) from the folders of the sign-off run named above the figures table and of `make model-sweeps`.

![Outputs and their common mode at the worst corner](outputs_worst.png)

The outputs and their common mode less the reference over the two measured periods at the corner where cm_error is worst (extracted core).

![Common-mode and differential loop gain](loop_gain.png)

Common-mode and differential loop gain and phase at balance, at every corner, from the Tian double injection of the cmloop and dmloop benches (extracted core).

![OTA noise](noise.png)

The OTA's input-referred noise at the pair's gates at every corner, from the model bench's .noise run (extracted core).

![THD against amplitude](thd_amplitude.png)

Integrator THD at 1 MHz against the differential output amplitude at tt, from the model and from the transistor sine at four amplitudes (`make model-sweeps` on this revision). The model stops above 1.1 Vpp, where its output-capacitance runs end.

![Layout of ota_core](ota_core_layout.png)

## Model

The Python model in `model/` takes every parameter from block runs at the same corner and in the same band: the OTA's Norton current against the input pair's own curve and the output swing, from its static transfer into two loads and with the outputs shorted, its capacitances and transconductance pole from small-signal runs, its output capacitance against swing, its input-shorted noise, the output common mode against swing from the closed integrator, and the passives and the bench's source and load from a short run of their own. It solves the integrator by harmonic balance for the THD and the common-mode error, and integrates the input-referred noise for the dynamic range. `signoff sim signoff/integrator.toml model --corner tt` runs it with the transistor sine it is compared with, and `--at lp=1` runs it in the low-power band at 500 kHz.

The dynamic range's full scale is defined at the input: the sine that gives 1.0 Vpp differential out at the band edge (2 MHz, or 1 MHz in lp), which is 1.0 Vpp differential at the input at tt. The model bench also prints the dynamic range with full scale at 1.0 Vpp out at 1 MHz (dr_out1m_db), about 6 dB lower in full band. Neither changes the dynamic_range row.

## Known limits

The rows above hold at the three corners of the sign-off, and the loop rows at the six skews and cold corners of signoff/skews.toml. At the crossings of the specification's ranges and the skews (`make crossings`, outside CI, on this revision's cells) every binding row holds in full band, and so does the vcmref current. These are not met and are listed in signoff/pending:

- The saturation margin of the NMOS cascodes at the low output peak is 10.7 mV at ff with high passives (85 C, 1.98 V), 37.9 mV at fs and 39.6 mV at sf (85 C, 1.98 V), against 50 mV. In the low-power band the same cascodes keep only 1.7, 27.5 and 29.5 mV there, because their Vgs falls at half current while the folding nodes stay put. The folding nodes sit at iref times a poly resistor, which high passives and heat lift toward the cascodes' drains.
- The DDA tails keep 45.8 mV at the peaks at sf, 1.62 V and -40 C.
- The 2 MHz line of the output common mode, held to 0.5 mV at tt, reaches 1.54 mV at sf, 1.62 V and -40 C.
- Under the 20 mismatch seeds at sf (85 C, 1.98 V) the common-mode loop's phase margin falls under 55 deg on the worst seeds, to 25.9 deg on one, and at tt the 2 MHz line of the output common mode exceeds 0.5 mV on several seeds, reaching 0.70 mV. The nominal figures meet both rows. The spread comes from the ratio of the NMOS to the PMOS bias currents, which sets the 1 uA of the loop's stage-1 mirror.
- A change of lp from the low-power band to full band moves the output common mode by up to 1.3 V for about 1.5 us (Modes).
