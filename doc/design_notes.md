# Design notes

These notes record how the integrator was sized, the hand budgets behind it, where we left the plan and why, and every design failure met on the way. The core (ota and cmfb) is drawn by `layout/ota_core.tcl`. Unless a line names another command, a figure comes from `signoff run signoff/integrator.toml`, which simulates the drawn core from its extraction (capacitance only) with bias and rcnet as schematics. Figures marked schematic come from `signoff sim signoff/integrator.toml BENCH --schematic --samples 0`, and device currents and margins from `signoff sim signoff/schematic.toml margins`. A capacitance-only extraction leaves the operating point as it is, so the DC checks that need device names run on the schematic.

## Operating point

The OTA tail takes 433 uA at tt. Each folding sink carries 303 uA: 217 uA from the input pair, 37 uA of correction current from stage 2 and 50 uA for the NMOS cascode. Each output branch is fed by a 55 uA PMOS source, of which 5 uA goes to the level shifter. The whole IP takes 0.73 mA at tt (startup bench), against 1.7 mA allowed.

| block | device group | size (W/L in um) | current at tt |
|---|---|---|---|
| ota | tail, pfet_01v8_lvt | 1200/2 | 433 uA |
| ota | input pair, pfet_01v8_lvt, well at the source | 480/0.5 each | 217 uA each, gm 2.86 mS |
| ota | folding sinks, nfet_01v8 | 640/2 each | 303 uA each |
| ota | NMOS cascodes | 32/0.5 each | 50 uA each |
| ota | PMOS sources and cascodes, pfet_01v8_lvt | 160/2 and 64/0.5 | 55 uA each |
| cmfb | level shifters, 30 kOhm and nfet sink | 26/8 | 4.6 uA each |
| cmfb | reference feed, copy sink, split lvt cascode, PMOS mirror with 30 kOhm | 26/8, 2 x 14/1, 84/12 | 4.7 uA |
| cmfb | feed cascode gate, PMOS source, follower and diode, NMOS sink and diode | 30/2, 84/1 and 28/1, 12/2 and 14/1 | 10 uA and 2.5 uA from VDD |
| cmfb | midpoint followers, lvt, and their sink | 7/1 each, 26/8 | 4.7 uA |
| cmfb | DDA pairs, pfet_01v8_lvt, well at the source | 40/1 each | 10 uA each |
| cmfb | DDA split tails, pfet_01v8_lvt | 128/8 each | 10 uA each |
| cmfb | degeneration, res_high_po_1p41 | 2 x 30 kOhm a pair | |
| cmfb | stage-1 sinks, nfet_01v8 | 124/8 each | 22 uA each |
| cmfb | stage-1 mirror, pfet_01v8_lvt with 40 kOhm | 8/2 each | 2.2 uA each |
| cmfb | Cc, cap_mim_m3_1 | 22.2 x 22.2 | 1.0 pF each |
| cmfb | Mc, pfet_01v8_lvt in triode | 5.4/0.5 | 15 kOhm |
| cmfb | stage 2, pfet_01v8_lvt | 18/0.5 each | 37 uA each |
| rcnet | Rin, res_high_po_1p41 | 1.41/172.5 | 40 kOhm |
| rcnet | Cf, cap_mim_m3_1 | 2 x 21.57 x 21.57 | 1.88 pF |

Every res_high_po is drawn at 1.41 um (0.69 um for the two bias line filters), with L scaled for the value it had at 1 um, and named as Magic extracts it. Cf is two MIM units a side, because the generator draws at most 30 x 30 um. The plain pfet_01v8 needs 1.0 to 1.2 V of Vsg at the low current densities these sources run at, so every PMOS source and mirror is a pfet_01v8_lvt.

## Bias generator

iref enters a single NMOS diode stacked on a 20 kOhm res_high_po. The pin sits at Vgs + 0.2 V: 0.92 V at tt and 1.00 V at ss_cold, so a source on VDD keeps 0.62 V at the worst corner (sine bench, iref_headroom_v). The diode's gate is vbnc, so the NMOS cascodes hold the folding nodes at the 0.2 V across the resistor.

Two copies of the input leg (same device and resistor, gate on vbnc) each carry iref without any feedback, and the generator needs no start-up circuit. One feeds the PMOS reference xmp0, a plain diode at the sources' density. Its Vsd is its Vsg rather than the sources' 0.3 V, so every PMOS current sits a few percent low, and the NMOS family, fed by the cascoded copy xmp1, follows by the same ratio. The other feeds the PMOS cascode gate, a diode (1/0.5) at twenty times the cascodes' density. The sources keep Vsg(xmpb) - Vsg(cascode) of Vsd, which grows with their Vdsat over corners (R17). The correction current now stays within 36.7 to 37.5 uA over the three corners, against 33.3 to 40.1 uA in the first cut.

The Mc gate replica is a stage-2 copy at a quarter of its current and a diode below it. The copy is diode-connected at about 0.7 V of Vsd where stage 2 runs at 1.2 to 1.8 V, so at L = 0.5 cmg sits up to 90 mV from it, and Rc moves by that much (R18). Rc reads 15.3, 20.9 and 13.6 kOhm at tt, ss_cold and ff_hot (margins bench, mc_kohm). No row depends on a closer match, so the comment in bias.sp now says what the replica does.

## Saturation margins

The margins bench reads Vds - Vdsat of every MOSFET of bias, ota and cmfb except Mc, which is meant to sit in triode, at balance and with the outputs held at both peaks (R17). The own row saturation_margin asks for 50 mV.

| corner | least margin | device |
|---|---|---|
| tt | 64.6 mV | NMOS cascodes at the peaks (xmcasnp, xmcasnn) |
| ss_cold | 64.1 mV | Mc replica sink (xmnv) |
| ff_hot | 58.7 mV | folding sinks at the peaks (xmsinkp, xmsinkn) |

The OTA tail keeps 0.23 V over its Vdsat at ss_cold (row tail_margin).

signoff/schematic.toml also runs the margins and noise_groups benches at the six crossings and at four more skews: sf and fs at 1.98 V and 85 C (sf_hot, and fs_hot among the crossings), fs at 1.62 V and -40 C (fs_cold), tt at -40 C (tt_cold) and ff at 1.98 V and -40 C with typical passives (ff_cold). tail_margin, correction_current, noise_groups_sum and vcmref_current_dc hold at all of them. saturation_margin is judged at the nine corners where it holds, and its misses are listed under Crossings.

## Reference feed

vcmref must draw no DC current, because its source impedance turns a current into common-mode error (R16). The reference shifter's sink (xmshr) is copied by a fourth sink of the same size (xmshc), and a PMOS mirror feeds the copy's current back into vcmref. Two things set how well the copy holds, and failure 30 measured both:

- The copy's drain must sit at refs, the reference sink's own Vds, because these L = 8 sinks move about 5 percent per volt (0.25 nA/mV at 4.7 uA). A split lvt cascode (xmfcna, xmfcnb) holds it there. Its gate (fgate) is refs lifted by a PMOS follower (xmflev), dropped again by a PMOS diode at the follower's density (xmfrep), and lifted by an NMOS diode at the cascodes' density (xmfgdio). Each step is undone by a device of its own type, so the drain stayed within 20 mV of refs at every corner of signoff/schematic.toml in a diagnostic deck on the schematic, and it does not move with the output swing. The follower takes most of its 10 uA source, so the drift of the vbp family against the vbn family barely changes its density.
- The mirror's diode sits at its Vsg and its output at VDD - 0.6 V. The lvt PMOS moves 1.3 to 1.8 percent per volt at L = 12, and a longer one does no better. A 30 kOhm resistor in each source (xrfdio, xrfeed) degenerates the mirror about fourfold for 0.14 V of headroom. A cascoded output would remove the error, but its gate would sit at VDD less two Vsg, about 0 V at 1.62 V and -40 C, where no sink can hold its bias current in saturation. A low-voltage cascoded mirror does not fit at fs_hot, where the mirror's Vsg is 0.42 V and its own Vdsat 0.20 V.

The generator's sources take 10 and 2.5 uA from VDD and the midpoint followers (failure 31) 4.7 uA, by design. The supply current row was not rerun after this change.

The margins bench prints the vcmref current (vcmref_na) and the least Vds - Vdsat over the feed's devices (feed_margin_mv), balanced and at both peaks. The table gives the worst of the three points at every corner of signoff/schematic.toml, from `signoff sim signoff/schematic.toml margins` on the schematic, which has the drawn core's operating point.

| corner | vcmref current | feed's least margin | device (point) |
|---|---|---|---|
| tt | 9.4 nA | 328 mV | xmfmsnk (balanced) |
| ss_cold | 4.0 nA | 132 mV | xmfcnb (balanced) |
| ff_hot | 22.2 nA | 197 mV | xmfrep (balanced) |
| ss_cold_high | 8.9 nA | 342 mV | xmshc (balanced) |
| ff_hot_low | 10.8 nA | 196 mV | xmfrep (balanced) |
| ss_cold_fast_rc | 3.5 nA | 143 mV | xmfcnb (balanced) |
| ff_hot_slow_rc | 18.3 nA | 191 mV | xmfmsnk (balanced) |
| sf_cold | 5.6 nA | 90 mV | xmfcna (balanced) |
| fs_hot | 22.4 nA | 106 mV | xmfmsnk (balanced) |
| sf_hot | 13.8 nA | 331 mV | xmshc (balanced) |
| fs_cold | 3.5 nA | 250 mV | xmfmsnk (balanced) |
| tt_cold | 5.9 nA | 357 mV | xmshc (balanced) |
| ff_cold | 14.9 nA | 350 mV | xmfmsnk (balanced) |

The row vcmref_current_dc (at most 50 nA) holds these in CI. What remains is the mirror's, which grows with VDD - 0.6 V - Vsg, so it is largest hot at 1.98 V. On the extracted core at tt the sine bench reads 9.2 nA (row vcmref_current, `signoff sim signoff/integrator.toml sine --corner tt --samples 0`), against 38.3 nA before.

## Common-mode loop

Stage 1 has Gm1 = 4 Gm_pair, about 59 uS into cmb, with Gm_pair = 1/(Rs + 2/gm) = 1/(60k + 8k) for each degenerated pair at 10 uA. With Mc at 15 kOhm, k = 1 + Gm1 Rc/2 = 1.44. The measured loop gain is single-pole from a few kHz to the crossover, because at the break the stage-1 current flows through Mc and Cc straight into the outputs, so we size the loop from the measured curve.

| corner | DC gain at the lower peak | crossover | phase margin, extracted | phase margin, schematic |
|---|---|---|---|---|
| tt | 92.7 dB | 3.2 MHz | 83.2 deg | 87.7 deg |
| ss_cold | 96.4 dB | 3.8 MHz | 105.1 deg | 110.8 deg |
| ff_hot | 79.7 dB | 3.2 MHz | 65.2 deg | 69.0 deg |

The crossover sits at 3 to 4 MHz, below the 5 to 15 MHz the plan aimed for, because the Cc that holds the phase at ff_hot also loads the outputs. The loop gain at 2 MHz is therefore small, and the 2 MHz common-mode line is set mainly by how little the DDA makes of it (see failures 16 and 23).

## Mismatch shares of the common-mode error

Each share is a hand estimate from the kit's mismatch constants (sigma of Vth = constant / sqrt(W L), 10.89 mV um for pfet_01v8_lvt and 3.356 mV um for nfet_01v8, 2.06 % um for res_high_po) and the gm/Id of each device at the tt operating point. It is the sigma of the output common-mode offset.

| group | per-device sigma | path to the output | share |
|---|---|---|---|
| DDA pairs, 40/1 | 1.72 mV | offset of each pair halved, two pairs | 1.72 mV |
| DDA split tails, 128/8 | 0.34 % of 10 uA | 0.71 of the tail difference reaches the drains, over 2 Gm_pair | 0.82 mV |
| stage-1 sinks, 124/8 | 0.17 % of 22 uA | current difference over Gm1 | 0.65 mV |
| stage-1 mirror, 8/2 with 40 kOhm | 1.5 % of 2.2 uA | current difference over Gm1 | 0.56 mV |
| level shifters, 30 kOhm and 26/8 | 0.40 % of 0.15 V | reference shifter in full, output shifters halved | 0.73 mV |
| total | | | 2.2 mV |

The 20-seed run on the extracted core gives a worst seed of 5.55 mV against 15 mV, with a mean of 2.5 mV and a sigma of 1.4 mV for the largest error of each seed. The DDA pairs now dominate. A larger pair would load the 30 kOhm shifters and move their pole toward the crossover.

## Noise

The noise bench refers the OTA's noise to a 0 V source in series with the pair's gates, driven in antiphase (+0.5 and -0.5), so ngspice divides by the exact transfer from there (R14). That transfer is 1 + Cin/Cf, not 1 + (Cin + Cgg)/Cf as R14 expected, because the series source drives the pair's own Cgg too. The figure therefore keeps the Cgg share of the noise gain, which the integrator really sees. `signoff/schematic.toml` holds a second bench, noise_groups, that prints the contribution of each device group at 1 MHz and the input-shorted figure (output noise over the transfer of a current injected at the folding nodes, times the pair's gm). The row noise_groups_sum checks that the groups add up to the total.

| corner | vn_nv | pair | sinks | PMOS sources | cascodes | cmfb | input-shorted |
|---|---|---|---|---|---|---|---|
| tt | 9.78 | 3.74 | 8.50 | 1.93 | 1.34 | 1.99 | 8.28 |
| ss_cold | 7.89 | 2.92 | 6.89 | 1.49 | 1.00 | 1.76 | 6.92 |
| ff_hot | 11.48 | 4.57 | 9.80 | 2.44 | 1.97 | 2.27 | 9.31 |

All in nV/rtHz at 1 MHz, on the schematic. The tail, the bias generator and the bench's iref mirror add less than 1e-9 nV/rtHz. Extracted, vn_nv reads 9.96 at tt and 11.72 at ff_hot, so noise_estimate (5.6 to 10.4 at tt) and the stretch row (15) are met.

The folding sinks dominate, because they carry the pair's current plus the correction and cascode currents, and their noise refers to the input through the pair's gm. These attempts were made on the figure (all with the same referral):

| attempt | change | vn_nv at tt, ss_cold, ff_hot | kept |
|---|---|---|---|
| 1 | tail 1000/2, pair 460/0.5, output branches 42 uA, first-cut common-mode loop | 10.21 at tt, other corners not run | no: 2 percent of margin |
| 2 | tail 1100/2 (422 uA), pair 510/0.5 | 9.82, 8.05, 11.37 | no: cm_line_2f 0.525 mV and ugf_typ 2.036 MHz with the first-cut common-mode loop |
| 3 | as 2, output branches 56 uA | 9.98, 8.19, 11.48 | no: cm_line_2f 0.520 mV and ugf_typ 2.041 MHz |
| 4 | tail 1200/2, pair 480/0.5, sinks 640/2, branches 55 uA, Cf retuned, on the repaired common-mode loop | 9.82, 7.92, 11.52 | yes: cm_line_2f 0.37 mV |

Attempts 1 to 3 were run on the first cut's bias and cmfb. The split feed cascode of R16 lowered the 2 MHz line from 0.30 to 0.25 mV, which made room for attempt 4.

## Sine window

The signal shifts the differential DC level a little, and the lossy integrator (DC gain about 55 into the next stage) settles to it with about 5 us. The sine bench runs thirty periods and measures the last two, and prints dm_drift_mv, the mean differential output of the last period less that of the one before (R15). The own row dm_drift asks for 0.1 mV or less, and the worst figure is -0.058 mV at ss_cold. With twelve periods it read -0.35 mV at ss_cold. The longer run costs about 170 s of CPU a sine run on the extracted core.

## Model

The model (`model/`) describes the OTA by the per-side current it drives out of outp and into outn, against the differential gate voltage vg and output vd:

    I(vg, vd) = gm(vd) (vg - vos) + I0(vd)

gm(vd) and I0(vd) are Chebyshev series over the measured swing. They come from the static transfer of bias and ota_core into two differential loads, 40 kOhm and 160 kOhm (20 and 80 kOhm a side, either side of the next stage's 40 kOhm). On each load I = vd/R, and I is linear in vg between them, because the integrator holds vg to a few millivolts. vos is the gate voltage that gives zero current at balance, which the model takes out as the benches' servo does. The rest of the OTA is linear: the gate and output capacitances (Cin, Co) and a single transconductance pole, from the core's admittances at balance, and its input-referred noise as S (1 + (fc/f)^a), fitted to a .noise spectrum from 1 kHz to 2 MHz. Rin, Cf, Rin's capacitance at the virtual ground, the 500 Ohm source and the next stage's load are simulated at the corner too (passives deck).

The integrator is solved in differential variables with the elements of one side:

    input:  (vs - vg)/(Rs + Rin) + s Cf (vd - vg) - s (Cin + Cnode) vg = 0
    output: 2 I(vg', vd) - vd/RL - s (CL + Co) vd - s Cf (vd - vg) = 0

where vg' is vg through the transconductance pole. The periodic steady state at 1 MHz comes from harmonic balance on 64 samples a period (Newton's method on the output samples), with the source amplitude set for 1.0 Vpp differential out, and the THD counts harmonics 2 to 9 as the sine bench does. The dynamic range is the input sine that gives 1.0 Vpp out at 2 MHz over the input-referred noise from 1 kHz to 2 MHz. The two Rin are counted once, as 2 x 4kTR in series with the source, and the OTA's noise over the signal gain, |1 + s (Rs + Rin) Cf| in the ideal case. The output common-mode error is the static one against swing, from the same transfer, and its 2 MHz line is the static curve's line carried to the output by the closed common-mode loop, T/(1 + T) at 2 MHz from the cmloop bench, as a sensing error would be.

The model bench (`model/bench.py`, bench model in signoff/integrator.toml) runs these decks at the corner in hand through signoff's header and the extracted netlist, then the sine bench's own deck for the transistor THD, and prints model THD less transistor THD (thd_error_db), the dynamic range (dr_db) and the model's parameters. It takes about 350 s of CPU a corner in CI, of which the transistor sine is 250 s and the transfer 60 s.

The model against the transistors, from `signoff run signoff/integrator.toml` (bench model, extracted core):

| corner | THD, model | THD, transistors | thd_error_db | phase error, model and transistors | ugf, model | 2 MHz CM line, model and transistors | dr_db |
|---|---|---|---|---|---|---|---|
| tt | -79.39 dBc | -80.35 dBc | 0.96 | 0.215 and 0.208 deg | 1.995 MHz | 0.12 and 0.35 mV | 76.2 dB |
| ss_cold | -82.02 dBc | -83.46 dBc | 1.45 | -0.096 and -0.103 deg | 1.634 MHz | 0.56 and 0.49 mV | 78.7 dB |
| ff_hot | -75.71 dBc | -76.48 dBc | 0.77 | 0.856 and 0.848 deg | 2.505 MHz | 0.22 and 0.76 mV | 73.9 dB |

Its parameters in the same run:

| corner | gm a side | loaded gain at balance | gain at the lower peak | Cin | Co | pole | white noise, flicker corner, exponent | Rin | Cf |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.22 mS | 39.0 dB | -0.76 dB | 0.81 pF | 1.34 pF | 143 MHz | 9.9 nV/rtHz at 1 MHz, 258 kHz, 0.83 | 40.0 kOhm | 1.887 pF |
| ss_cold | 1.41 mS | 40.9 dB | -0.79 dB | 0.72 pF | 1.46 pF | 180 MHz | 8.0 nV/rtHz at 1 MHz, 387 kHz, 0.84 | 43.9 kOhm | 2.122 pF |
| ff_hot | 1.08 mS | 36.9 dB | -0.76 dB | 0.90 pF | 1.22 pF | 109 MHz | 11.6 nV/rtHz at 1 MHz, 205 kHz, 0.82 | 35.5 kOhm | 1.665 pF |

The Norton current is a Chebyshev series of degree 24, which fits the transfer into 40 kOhm within 0.031 percent of its range at every corner, and the noise law fits the spectrum within 2.6 percent of its power. The third harmonic dominates in both model and transistors, and it follows the gain's fall of about 0.8 dB at the peaks into the next stage's load, which the loop divides down. The model reads about 1 dB more distortion than the transistors at every corner. A series of degree 10 first gave -0.23, -0.43 and 0.50 dB, closer, but it misfit the transfer by up to 0.41 percent and put 9 dB too much distortion at 0.4 Vpp, so the closer figure was an accident of the fit. The degree stays where the fit has converged (degrees 20 and 24 agree within 0.1 dB).

The transistor THD that the model is held to comes from the settled window of the thirty-period sine (R15), and is converged. On the extracted core at tt, from copies of the sine bench's deck:

| run | thd_dbc | CPU |
|---|---|---|
| as in the bench: step 1 ns, reltol 1e-3 | -80.345 | 266 s |
| step 0.5 ns | -80.355 | 483 s |
| reltol 1e-4 | -80.362 | 305 s |
| step 0.5 ns and reltol 1e-4 | -80.355 | 581 s |

The four ran side by side, so the CPU times are high. The THD moves by 0.02 dB at most, against the 1 dB that is allowed.

The model holds the third harmonic (-80.7 dBc at tt in both) and the phase, but not the 2 MHz common-mode line at tt and ff_hot. There the line the transistors show is mostly dynamic: the 1 MHz current through the DDA source nodes crosses the pairs' nonlinearity (failure 23), which a static transfer does not hold. The model's line is a lower bound where the static part is small.

Under the planted fault (below) the model's THD reads -74.7 dBc against -83.3 dBc for the transistors at tt (the fault run of the same sign-off). The fault lowers the OTA's gm by 37 percent and triples the 2 MHz common-mode line (1.04 mV), and we expect that the common-mode line, multiplied by the differential gain's dependence on the common mode, adds a third harmonic of the opposite sign that the static transfer does not hold. This was not checked further. The model's agreement stands at the design's corners, not for a circuit far from them.

### Planted fault

tests/faults/copy_resistor_width.patch draws the degenerated copy's resistor that feeds the PMOS reference at the 0.69 um width, a width that the generator offers next to the right one. Its resistance doubles, the copy carries well under iref and every OTA current follows it. The model's noise parameter moves from 9.9 to 11.8 nV/rtHz at tt and its gm from 1.22 to 0.77 mS, and the own row model_noise (the model's noise at 1 MHz within 30 percent of the design review's 8 nV/rtHz, at tt) catches it.

### Records

`make model-sweeps` runs the model bench and the transistor sine at four amplitudes at tt, and writes from the model the THD against amplitude and frequency and the dynamic range against band into doc/records (generated by model/sweeps.py). The records in doc/records were written by model/sweeps.py from the model bench's folder of the sign-off run at tt and the transistor sine runs of `make model-sweeps`:

| output, Vpp differential | 0.4 | 0.7 | 1.0 | 1.3 |
|---|---|---|---|---|
| THD, model | -99.9 dBc | -88.8 dBc | -79.4 dBc | -66.5 dBc |
| THD, transistors | -97.9 dBc | -91.1 dBc | -80.3 dBc | -66.6 dBc |

The model follows the transistors within 2.3 dB from 0.4 to 1.3 Vpp. THD rises steeply above 1.0 Vpp (-61.0 dBc at 1.4 Vpp in the model), where the NMOS cascodes near the edge of saturation at the lower output. Against frequency at 1.0 Vpp the model's THD is -66.8 dBc at 100 kHz, -77.7 dBc at 500 kHz and -79.3 dBc at 2 MHz, because the feedback factor, Rin against 1/(s Cf), falls at low frequency, and with it the loop gain that divides the output stage's distortion. The dynamic range against the band edge (full scale fixed at 1.0 Vpp out at 2 MHz) is 84.8, 82.1, 79.2, 76.2 and 72.8 dB at 0.25, 0.5, 1, 2 and 4 MHz. No point failed.

## Layout

The core is drawn by one Magic script from the kit's generators, with every wire drawn by the script. The OTA is a column on the left: folding sinks and NMOS cascodes in a p-tap ring, the input pair as ABBA/BAAB rows in its own well at cs, then stage 2, the PMOS cascodes, the PMOS sources and the tail in the vdd well. The cmfb's first column holds the shifter sinks (with the midpoint followers' sink), stage-1 sinks and cascodes, the feed cascodes and the feed gate's sink on vss, then the DDA tails, the feed mirror, the stage-1 mirror and the feed gate's two sources on vdd. The feed gate's follower and diode sit in their own well at flev above the resistor bank. The second column holds Cc side by side, Mc in its own well, the two DDA pairs as cross-quads of four wells each at its own source, and the resistor bank with a dummy bar at each end. Matched groups are rows in one orientation with a dummy at each end, and tap strips run between rows for the 15 um latch-up rule. Every port is labelled on metal3 in the top cell.

`signoff run signoff/ota_core.toml` passes drc (KLayout and Magic), lvs and pex, and its own row core_gain (the core's open-loop gain at 10 Hz, at least 40 dB) reads 57.5 dB at worst. The core is 64,000 um2, against the plan's 0.05 mm2. The plan's budget predates the heavier pair and tail for noise, the L = 8 matching groups and the 10 uA DDA tails. The extraction puts 7.3 pF of wiring in all.

What the extraction cost, row by row (worst corner, schematic against extracted):

| row | schematic | extracted |
|---|---|---|
| cm_error | 0.85 mV | 1.44 mV |
| cm_error_mismatch | | 5.55 mV |
| cm_loop_gain | 80.1 dB | 79.7 dB |
| cm_phase_margin | 69.0 deg | 65.2 deg |
| dm_phase_margin | 68.2 deg | 69.0 deg |
| thd | -77.1 dBc | -76.5 dBc |
| function | 0.97 deg | 0.85 deg |
| function_typ | 1.998 MHz | 1.994 MHz |
| startup | 5.47 us | 5.81 us |
| cm_line_2f | 0.19 mV | 0.35 mV |
| noise (stretch) | 11.48 nV/rtHz | 11.72 nV/rtHz |
| cm_step_margin | 70.2 deg | 63.3 deg |
| dm_step_margin | 67.5 deg | 68.3 deg |

The schematic figures have no wire-load estimates, since the block that held them left ota_core.sp with the drawing.

## Where we left the plan

- rcnet has a vss port. The body terminal of res_high_po must be tied, and the plan's port list had no substrate for it.
- Mc connects the Cc node to the stage-2 gate end (cmg) and not to cmb. The top joins the two nets, so the circuit is the same, but the loop-gain break between cmb and cmg then cuts every common-mode path.
- The correction current is 37 uA and each output branch 55 uA, where the plan had 25 and 100. The uncascoded tail's current follows its Vds, so the correction current, a difference of large currents, only stays within 30 percent when its nominal share is larger. The branches were lightened for noise.
- The tail is 433 uA and the supply current 0.73 mA, where the plan had 250 uA and 0.9 mA or less for the whole IP. The pair takes most of the folding sinks' current for noise.
- The common-mode crossover is 3 to 4 MHz, not 5 to 15 MHz.
- The DDA pairs keep each device's well at its own source and are drawn as cross-quads of four wells, not one well a pair (failure 16).
- The DDA tails are 10 uA, where the plan had 40 uA for all of stage 1 (failure 23).
- The core is 0.061 mm2, not 0.05 mm2.
- The sine bench runs thirty periods and measures the last two.

## Design failures

Each entry gives what was seen, its cause and the fix.

1. The DDA was dead at tt: both folding nodes rose to the tails' level and stage 1 gave no output. The long-channel stage-1 sinks carried no more than the two tails feeding each folding node, so the cascodes had no current. The tails were resized so that each sink carries about 2.5 times a tail current.
2. The OTA tail gave 332 uA against 250 uA designed, and the correction current fell to nothing. A pfet_01v8_lvt at L = 0.5 changes its current by about 30 percent over 0.4 V of Vds, and the uncascoded tail sits at 0.45 V more Vds than its reference. The whole vbp family moved to L = 2 and the correction current's share was raised (see above).
3. The output common mode was 5 mV off at tt with no mismatch. The stage-1 mirror's diode and output sat at 0.8 V and 0.3 V of Vsd, and the mirror's current error divided by Gm1 became the offset. The mirror moved to a longer, degenerated device, and the offset is now under 0.8 mV at every corner.
4. At ff_hot the mirror output went into triode and the error reached 28 mV. Stage 2 in deep weak inversion left cmb only 0.11 V below VDD. Stage 2 was made stronger (W/L from 83 to 36) and the mirror's resistor drop smaller.
5. Mc's resistance varied 14:1 over the corners (7.7 to 106 kOhm). With the replica and Mc deep in weak inversion, Rc followed exponentially the few tens of mV by which cmb differed from the replica's level. The stage-2 replica now carries a quarter of the stage-2 current at the same density, the Mc replica diode runs at four times its former current, and Rc stays within 11.9 to 19.7 kOhm.
6. The start-up bench ended with the outputs railed apart. The servo's DC level is undefined at VDD = 0, and the operating point put it at -1.35 V. The bench now starts the servo from zero with an initial condition.
7. The first common-mode loop gain had phase lead below its crossover. Mc on cmb closed a local positive loop through the break (see above). Mc moved to the cmg side.
8. The common-mode phase margin was 51 degrees at tt. The 30 kOhm level shifters drove about 1 pF of DDA gate (W/L 100/2), a pole near 5 MHz. The DDA pairs were cut to 40/1, which costs about 1 mV of mismatch sigma.
9. The common-mode phase margin was 50 degrees at ff_hot. The stage-1 mirror at 16/4 had 0.7 pF of gate on a 2 uA branch, a pole near 4 MHz on half of the stage-1 signal. The mirror went to 8/2 with a 40 kOhm degeneration resistor.
10. A trial with 15 uA level shifters at 10 kOhm moved the output common mode to 0.33 V, and it was backed out.
11. Moving the folding sinks to L = 2 moved vbn, and the long-channel DDA and shifter sinks on that line lost half their current, which killed the DDA again. They were resized to the new line.
12. The ff_hot common-mode margin was 58.7 degrees after the noise change, too close to the row for a core that is still to be extracted. Cc went from 0.5 to 0.75 pF, which gave 71 degrees, and the differential margin stayed at 80 degrees.
13. The stretch noise row read 16.8 nV/rtHz at ff_hot. The input pair was doubled to 320/0.5, which raises its gm from 1.6 to 1.85 mS at the same current and gives 15.0 nV/rtHz.
14. A trial with the folding sinks at twice the current density (250/2) gave 14.8 nV/rtHz at ff_hot but more than doubled the current of the long-channel devices on vbn, which put the output common mode 71 mV off. It was backed out.
15. The reference feed drew 293 nA from vcmref at tt after R16's first fix (a plain PMOS mirror of an NMOS copy of the reference sink). The copy's drain sat 0.7 V above the reference sink's and the mirror's output 0.56 V below its diode, and these L = 4 devices move 3 to 5 percent a volt. The copy is now held near the reference sink's Vds by a split lvt cascode on the pairs' midpoints, and the mirror is L = 12.
16. With the DDA bodies at VDD (one well a pair, the plan's choice), the 2 MHz common-mode line rose from 0.33 to 0.68 mV and cm_error from 0.76 to 1.97 mV at tt, because body effect makes each pair's threshold follow its source. With the body at the resistor midpoint it was 0.41 mV. Each device keeps its well at its own source, and the pairs are drawn as cross-quads of four wells.
17. The first tracking cascode bias (a diode at twenty times the cascodes' density below the 25 kOhm drop) left the wide-swing reference's own cascode xmpc0 11 to 40 mV at ff_hot. Its Vsd is Vsg(xmp0) - Vsd(xmp0), and the lvt Vsg is only 0.47 V there. xmp0 became a plain diode, which scales every current by the same few percent, and the drop went.
18. The margins bench found no operating point at the ss_cold upper peak ('singular matrix: check nodes xdrive.servo and outp'), and with a 1 GOhm leak a railed one at the ff_hot lower peak. The bench's servo now has a DC gain of 1000 (a 125 Ohm leak on its 1 F), which leaves 0.01 mV of error, and every bench that solves a peak converges at every corner. The margins bench prints no figure unless the servo met all three targets.
19. noise_estimate read 13.6 nV/rtHz at tt after R14's referral. R14 expected the gate-source referral to remove the pair's Cgg from the noise gain, but a source in series with the gate also drives that Cgg, so its transfer is 1 + Cin/Cf as before. See the noise section for the four attempts.
20. The 20-seed mismatch run gave 11.8 mV at its worst seed (sigma 2.3 mV) after the OTA was resized. The shifter sinks, DDA tails and stage-1 sinks went from L = 4 to L = 8 at four times the area, which gave 8.3 mV on the schematic.
21. The skewed crossings took the vcmref current to 98 nA at fs_hot, because the feed cascode's Vgs and the pair's Vsg belong to different devices. Wider cascodes (7/1) centre the spread, 42 nA at fs_hot and 53 nA at sf_cold on the schematic.
22. Drawn, the common-mode phase margin fell to 59.8 deg at ff_hot (66.6 on the schematic). Cc went from 0.75 to 1.0 pF.
23. Drawn, the 2 MHz common-mode line rose from 0.35 to 1.15 mV at tt, over the 0.5 mV row. The extraction puts about 160 fF on each DDA source (the four wells, tail drains and wiring). The 1 MHz current through it crosses the pair's own nonlinearity into a 2 MHz current that the two pairs add. Removing only the caps of the source nodes from the extracted netlist gave 0.29 mV. The DDA tails went from 5 to 10 uA, since the line falls with the square of the tail current, and the line reads 0.35 mV extracted.
24. The sine and startup benches probed the tail node as v(xdut.xcore.xota.cs). In the extracted core that net is xota_cs, and signoff maps only one level of hierarchy, so the probe failed. The tail margin is judged by the margins bench on the schematic, and the probes were removed.

25. At the sf_cold crossing (slow N, fast P, -40 C, 1.62 V) the common-mode loop of the extracted core is unstable: phase margin -12 deg at a 23 MHz crossover, and the sine bench reads 126 mV of common-mode error. On the schematic the same corner keeps 91 deg, with a 10.7 MHz crossover. Above a few MHz the next stage's input resistors make the outputs' common-mode load resistive (20 kOhm into the 4 pF of its virtual ground), so the loop gain flattens near 0 dB from about 5 to 20 MHz, and stage 2's gm, highest at fast P and cold, lifts that shelf above 0 dB. One attempt, stage 2 at L = 1 (W/L 9) for less gm, moved cmg down and left ss_cold unstable and out of saturation, and was backed out. This case is open, and listed in signoff/pending.

26. The model's static transfer was first a DC sweep of the gate voltage, with the outputs forced and then into a resistor. ngspice fell back to gmin stepping at every point of the extracted core, and 282 points took 16 minutes. A slow gate triangle in a transient (down, up and down, 20 us a branch) gives the static curve in 86 s of CPU at a 10 ns step (about 50 s at the 20 ns step now used, which moves the model THD by 0.001 dB), once the rising and falling branches are averaged, which cancels the output capacitance's lag.
27. Under the planted fault the transfer into 160 kOhm reached only +/-0.70 V, and the model bench stopped, because it asked for +/-0.8 V. The bench now fits the range that both transfers cover, up to 0.8 V, and stops only below 0.6 V, the sine's peak with room for its harmonics. The triangle into 160 kOhm was widened from 10 to 15 mV.
28. The model's Norton current was first a Chebyshev series of degree 10. It gave the closest THD agreement at 1.0 Vpp (-0.23 dB at tt), but it misfit the transfer by up to 0.41 percent and put 9 dB too much distortion at 0.4 Vpp, because it smeared the gain's knee near the swing's edge over the whole range. The series is now of degree 24, where the fit has converged (0.031 percent at worst), and the bench stops above 0.1 percent of misfit.
29. A signoff run of ota_core.toml failed with no layout file, because `make model-sweeps`, started beside it, runs `make layout`, which removes build/layout before it draws again. Nothing was wrong with the core, and the rerun passed. make targets that depend on layout must not run beside a sign-off run, since the layout script writes into build/layout itself.

30. The vcmref current reached 81 nA at ss_cold_high and 62 nA at sf_cold, and with the outputs held at the peaks it read 54 nA even at tt (102 nA at ss_cold_high), which the sine bench's average over a period had hidden. Reading the copy's and the mirror's currents at each operating point (a diagnostic deck on the schematic) split it into two parts. The mirror's Vsd difference gave 15 to 70 nA, growing with VDD. The copy's drain came from the pairs' Vsg less the cascode's Vgs, so it sat 0.23 V below refs at fs_hot and 0.18 V above it at sf_cold, and it rose 70 mV at the peaks, where the two cascode halves follow the higher midpoint. That gave -67 to +63 nA. The cascode gate is now built from refs in same-type steps and the mirror is degenerated (see the reference feed). The current reads 22.4 nA at worst (fs_hot), and the feed keeps at least 90 mV of margin (sf_cold), where its cascodes had -31 mV. Two cascoded mirrors were tried first and dropped, for the headroom given in the reference feed.
31. With the feed cascodes off the midpoints, the 2 MHz common-mode line of the extracted core rose from 0.35 to 0.56 mV at tt, over the 0.5 mV row (0.19 to 0.26 mV on the schematic). The split cascode had worked as a follower pair on wa and wb. Its common source follows the higher midpoint and so carries a rectified copy of the swing, which its gates and, in the layout, about 7 fF to fb and 9 fF to outns fed back as a 2 MHz current against the DDA's own line. With its gates held at a DC level, the old extracted netlist read 0.58 mV. A follower pair on the midpoints (xmfma, xmfmb) with an L = 8 sink in the shifter rows now keeps that load, and the line reads 0.352 mV extracted at tt (`signoff sim signoff/integrator.toml sine --corner tt --samples 0`). A sink at L = 2 left 0.54 mV, and four times wider followers moved it by 0.01 mV. The margin still rests on the follower node's coupling in the layout (13 fF to outns, 14 fF to fcopy), so a redraw near the shifter rows must be checked against this row. The same run reads cm_error 1.05 mV against 0.95 mV before.

## Crossings

`make crossings` runs every integrator bench on the extracted core at six crossings, and the margins and noise_groups benches on the schematic at the same six and the four skews of signoff/schematic.toml. The crossings are ss at -40 C and 1.98 V with high passives (ss_cold_high), ff at 85 C and 1.62 V with low passives (ff_hot_low), ss at -40 C and 1.62 V with low passives (ss_cold_fast_rc), ff at 85 C and 1.98 V with high passives (ff_hot_slow_rc), and the N and P skews sf at -40 C and 1.62 V (sf_cold) and fs at 85 C and 1.98 V (fs_hot), with typical passives. The target exits non-zero, because it judges every row there, the rows that hold only at tt included.

| crossing | cm_error | cm_phase_margin | dm_phase_margin | thd | startup | vcmref_current | saturation_margin |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 0.89 mV | 91.7 deg | 69.1 deg | -83.3 dBc | 6.09 us | 81.3 nA | 62.8 mV |
| ff_hot_low | 1.26 mV | 68.9 deg | 69.3 deg | -76.6 dBc | 4.85 us | 12.6 nA | 58.4 mV |
| ss_cold_fast_rc | 1.14 mV | 84.9 deg | 66.6 deg | -85.9 dBc | 5.46 us | 41.5 nA | 61.1 mV |
| ff_hot_slow_rc | 1.75 mV | 81.0 deg | 72.1 deg | -70.8 dBc | 5.92 us | 35.1 nA | 10.9 mV |
| sf_cold | 125.7 mV | -11.9 deg | 69.8 deg | -56.9 dBc | not settled in 20 us | 62.1 nA | -30.7 mV |
| fs_hot | 2.62 mV | 72.6 deg | 69.7 deg | -74.7 dBc | 5.53 us | 4.0 nA | 14.2 mV |

The binding rows hold at the four crossings of process, supply, temperature and passives. The unity-gain frequency moves with the passives (1.51 to 2.73 MHz), as the rows that hold it only at tt expect. What misses, each listed in signoff/pending:

- sf_cold: the common-mode loop is unstable on the extracted core (failure 25), and with it cm_error, thd, sine_amplitude, dm_mean and startup. The Mc replica sink (xmnv) leaves saturation at balance (-11.3 mV), and the DDA tails keep 45.8 mV at the peaks.
- ff_hot_slow_rc: the saturation margin is 10.9 mV (the NMOS cascodes at the peaks), because the high resistors lift the folding nodes, which sit at iref times the bias resistor.
- fs_hot: the stage-1 mirror output (xmmirb) keeps 14 mV of margin, because cmb rises toward VDD where stage 2 is slow, and the NMOS cascodes keep 38.8 mV at the peaks.
- sf_hot (one of the four skews): the NMOS cascodes keep 39.7 mV at the peaks.

The vcmref_current and saturation_margin columns above are from before failure 30. The margins figures in this list come from `signoff sim signoff/schematic.toml margins`, and the vcmref current now holds at every crossing (see the reference feed).
