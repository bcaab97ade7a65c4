# Design notes

These notes record how the integrator was sized, the hand budgets behind it, where we left the plan and why, and every design failure met on the way. The core (ota and cmfb) is drawn by `layout/ota_core.tcl`. Unless a line names another command, a figure comes from `signoff run signoff/integrator.toml`, which simulates the drawn core from its extraction (capacitance only) with bias and rcnet as schematics. Figures marked schematic come from `signoff sim signoff/integrator.toml BENCH --schematic --samples 0`, and device currents and margins from `signoff sim signoff/schematic.toml margins`. A capacitance-only extraction leaves the operating point as it is, so the DC checks that need device names run on the schematic.

## Operating point

The OTA tail takes 433 uA at tt. Each folding sink carries 303 uA: 217 uA from the input pair, 37 uA of correction current from stage 2 and 50 uA for the NMOS cascode. Each output branch is fed by a 55 uA PMOS source, of which 5 uA goes to the level shifter. The whole IP takes 0.74 mA at tt (startup bench, with the benches' reference mirror on a supply of its own), against 1.7 mA allowed.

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
| cmfb | stage-1 mirror, pfet_01v8_lvt with 20 kOhm | 8/2 each | 2.2 uA each |
| cmfb | Cc, cap_mim_m3_1 | 22.2 x 22.2 | 1.0 pF each |
| cmfb | Mc, pfet_01v8_lvt in triode | 40/0.5 | 11 kOhm |
| cmfb | shifter bypass, cap_mim_m3_1 | 10 x 10 | 0.2 pF each |
| bias | cmg follower, nfet_01v8_lvt pair and pfet_01v8_lvt mirror | 10/2 and 56/4 | 10 uA a side |
| bias | Mc gate replica, pfet_01v8_lvt self-cascode | 80/0.5 over 160/2 | 1.5 uA |
| cmfb | stage 2, pfet_01v8_lvt | 18/0.5 each | 37 uA each |
| rcnet | Rin, res_high_po_1p41 | 1.41/172.5 | 40 kOhm |
| rcnet | Cf, cap_mim_m3_1 | 2 x 21.57 x 21.57 | 1.88 pF |

Every res_high_po is drawn at 1.41 um (0.69 um for the two bias line filters), with L scaled for the value it had at 1 um, and named as Magic extracts it. Cf is two MIM units a side, because the generator draws at most 30 x 30 um. The plain pfet_01v8 needs 1.0 to 1.2 V of Vsg at the low current densities these sources run at, so every PMOS source and mirror is a pfet_01v8_lvt.

## Bias generator

iref enters a single NMOS diode stacked on a 20 kOhm res_high_po. The pin sits at Vgs + 0.2 V: 0.92 V at tt and 1.00 V at ss_cold, so a source on VDD keeps 0.62 V at the worst corner (sine bench, iref_headroom_v). The diode's gate is vbnc, so the NMOS cascodes hold the folding nodes at the 0.2 V across the resistor.

Two copies of the input leg (same device and resistor, gate on vbnc) each carry iref without any feedback, and the generator needs no start-up circuit. One feeds the PMOS reference xmp0, a plain diode at the sources' density. Its Vsd is its Vsg rather than the sources' 0.3 V, so every PMOS current sits a few percent low, and the NMOS family, fed by the cascoded copy xmp1, follows by the same ratio. The other feeds the PMOS cascode gate, a diode (1/0.5) at twenty times the cascodes' density. The sources keep Vsg(xmpb) - Vsg(cascode) of Vsd, which grows with their Vdsat over corners (R17). The correction current now stays within 36.7 to 37.5 uA over the three corners, against 33.3 to 40.1 uA in the first cut.

Mc's gate (vmc) comes from a replica below a copy of cmg. A unity-gain follower (an lvt NMOS pair with a PMOS mirror, 20 uA) copies cmg onto cx without drawing current from it, and a self-cascode (xmcr, 80/0.5, over xmcq, 160/2) carries 1.5 uA from cx down to vmc. xmcr runs in triode at 10 to 15 mV of Vsd, as Mc does at none, so the two share their short-channel effects. A sink on the mirror's diode side matches the replica's current, so both halves of the follower carry the same current. The follower bench prints cx less cmg (follower_offset, a stretch row): -0.39 mV at tt and -0.86 mV at ff_hot with cmg from a diode of stage 2's size, and in the whole integrator at its operating point cx sits within 1.8 mV of cmg in full band and within 2.5 mV in lp (ff_hot, read from the operating points of the sine bench's deck). Every device of the follower and the replica keeps at least 62 mV over its Vdsat at sf_cold (1.62 V, -40 C), where vmc sits at 0.14 V, and at least 74 mV at ss_cold, fs_hot, ff_hot and sf_hot (the margins bench with these devices read out, at this revision). The bias block gains a cmg port for it, which the top ties to the joined cmb/cmg net and the loop benches tie to the stage-2 side of their break.

## Modes

ena and lp each go through an inverter (nfet 1/0.15, pfet 2/0.15) in every cell that uses them, so bias and rcnet each take the pins and make their own levels. No switch sits in the drawn core.

With ena low, PMOS clamps pull vbp, vbpc and cmg to vdd and NMOS clamps pull vbnc, vbn and vmc to vss (R26), and two NMOS clamps in rcnet hold the outputs at vss. Every current source is then off at both ends. iref flows through xrfc into the vbnc clamp, so the benches' mirror keeps its 20 uA and the pin sits at 96 to 115 mV. The benches now hang that mirror on a supply of its own, so i(vdd) is the IP's own current (R28). The off-state bench reads 0.021 uA at tt, 0.016 uA at ss_cold and 0.24 uA at ff_hot, and outputs within 0.031 mV of vss, with 20.1 uA in the mirror's supply (the same run).

The wake-up bench starts from the off state's operating point and raises ena. The outputs settle in 5.1 to 5.7 us in full band and 6.7 to 7.6 us in lp over the three corners, against 10 us (the same run). Both outputs first move toward vdd, because vbp reaches the PMOS sources while vbn is still charging the 45 pF of the sinks' gates from one iref (failure 40). A wake-up without the vmc clamp gave the same figures (vmc already sat low in the off state's operating point), so the clamp is kept for R26's reason and is not the planted fault.

In lp, a twin of the PMOS reference (xmp0h) joins xmp0 through a switch in its drain, and every current mirrored from vbp, and through xmp1 from vbn, halves. The PMOS cascode gate's diode keeps its current, so the sources keep the Vsd they have in full band (failure 41). Mc's replica keeps three quarters of its current through two switched twins (failure 42). Rin gains a second segment a side, with the lp switch (nfet 40/0.15, 35 Ohm at tt, 16 to 93 Ohm over corners and skews) across the segment at the virtual ground. The first segment is 67 Ohm short, the switch's 35 Ohm and 32 Ohm that the ac bench asked for beyond it, so the full band reads 1.994 MHz at tt as before. Toggling Rin, and not Cf, changes no capacitor's charge (R27).

At tt the low-power band reads 0.997 MHz and 0.39 mA, against 0.9 to 1.1 MHz and 0.45 mA, and the full band 1.993 MHz and 0.74 mA. In the same run (.ci/run on a fresh clone of commit 91e78dc; the margins and correction current on the schematic):

| figure, lp | tt | ss_cold | ff_hot |
|---|---|---|---|
| cm_error at 500 kHz | 1.53 mV | 1.10 mV | 1.93 mV |
| THD at 500 kHz | -80.1 dBc | -82.8 dBc | -77.5 dBc |
| cm phase / gain margin | 77.2 deg / 14.5 dB | 92.1 deg / 13.7 dB | 62.0 deg / 13.5 dB |
| OTA noise at 500 kHz | 12.9 nV/rtHz | 10.9 nV/rtHz | 14.7 nV/rtHz |
| saturation margin | 54.6 mV | 55.6 mV | 60.0 mV |
| correction current | 19.6 uA | 20.8 uA | 19.1 uA |
| wake-up | 6.85 us | 7.56 us | 6.75 us |

At the six skews and cold corners the common-mode loop keeps 60.2 deg (fs_hot) and 11.7 dB (sf_hot) in lp, and the differential loop 72.4 deg and 30.8 dB (rows lp_cm_phase_margin to lp_dm_gain_margin of signoff/skews.toml, in the same run).

A toggle of lp with the IP running settles within 2.7 us. Going from lp to full band, the output common mode leaves the reference by up to 1.26 V for about 1.5 us (0.97 to 1.26 V over the corners), because the PMOS currents double ahead of what the common-mode loop can correct. Going into lp it moves by 35 to 54 mV. The lp switches in rcnet are not the cause: a copy of the toggle deck at tt that toggled rcnet alone moved the common mode by 16 mV, and one that toggled bias alone, with the replica's twins held, by 0.99 V. vbn reaches the sinks through the 10 kOhm line filter xrfn and the 45 pF of their gates, about 0.45 us, while vbp moves the PMOS tail and sources directly. When every current doubles, the PMOS side leads by more than the 37 uA that stage 2 can take away, and the outputs rail until vbn catches up. Filtering vbp alike, or bypassing xrfn while the band changes, would shorten it and was not tried. The datasheet asks for lp to be changed while the outputs are not in use.

## Saturation margins

The margins bench reads Vds - Vdsat of every MOSFET of bias, ota and cmfb except Mc and the upper device of its gate replica (xmcr), which are meant to sit in triode, at balance and with the outputs held at both peaks (R17). The own row saturation_margin asks for 50 mV.

| corner | least margin | device |
|---|---|---|
| tt | 64.6 mV | NMOS cascodes at the peaks (xmcasnp, xmcasnn) |
| ss_cold | 64.5 mV | NMOS cascodes at the peaks (xmcasnp, xmcasnn) |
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

Stage 1 has Gm1 = 4 Gm_pair, about 56 uS into cmb at tt, with Gm_pair = 1/(Rs + 2/gm) for each degenerated pair at 10 uA (Rs = 60 kOhm, gm from the margins bench). Mc (40/0.5, eight fingers) gives Rc of 8.4 to 12.4 kOhm, so k = 1 + Gm1 Rc/2 stays between 1.22 and 1.38. Above the crossover the next stage's input resistors make the outputs' common-mode load resistive, and the loop sits on a shelf whose height follows stage 2's gm times Rc. Its gain margin is set on that shelf, where the phase reaches -180 deg at 12 to 39 MHz. A 0.2 pF MIM across each output shifter (xcbp, xcbn) moves that crossing up, because the 30 kOhm shifters and the DDA gates otherwise put a pole near 20 MHz.

The loop on the extracted core, worst of balanced and both peaks, from `signoff sim signoff/integrator.toml cmloop` and `signoff sim signoff/skews.toml cmloop` on this revision. Rc and stage 2's gm come from the margins bench on the schematic, and the shelf is |T| at 10 MHz at balance. The skews take high passives cold and low passives hot.

| corner | Rc | stage 2 gm | Gm1 | Gm1 Rc/2 | gm2 Rc | shelf | phase margin | gain margin |
|---|---|---|---|---|---|---|---|---|
| tt | 10.9 kOhm | 343 uS | 56 uS | 0.31 | 3.75 | -8.3 dB | 76.9 deg at 2.9 MHz | 15.0 dB at 21 MHz |
| ss_cold | 12.0 kOhm | 431 uS | 53 uS | 0.32 | 5.16 | -6.4 dB | 90.9 deg at 2.8 MHz | 13.0 dB at 33 MHz |
| ff_hot | 10.2 kOhm | 299 uS | 60 uS | 0.31 | 3.04 | -10.7 dB | 60.6 deg at 3.1 MHz | 14.2 dB at 13 MHz |
| sf_cold | 12.2 kOhm | 412 uS | 53 uS | 0.32 | 5.02 | -5.8 dB | 93.4 deg at 3.0 MHz | 12.0 dB at 33 MHz |
| fs_cold | 9.0 kOhm | 391 uS | 52 uS | 0.23 | 3.51 | -9.5 dB | 81.8 deg at 2.5 MHz | 18.8 dB at 40 MHz |
| sf_hot | 12.4 kOhm | 313 uS | 61 uS | 0.38 | 3.89 | -10.8 dB | 57.5 deg at 3.1 MHz | 12.9 dB at 12 MHz |
| fs_hot | 10.3 kOhm | 307 uS | 60 uS | 0.31 | 3.17 | -11.5 dB | 59.2 deg at 2.9 MHz | 14.1 dB at 12 MHz |
| tt_cold | 9.9 kOhm | 389 uS | 53 uS | 0.26 | 3.87 | -7.9 dB | 86.4 deg at 2.6 MHz | 15.9 dB at 36 MHz |
| ff_cold | 8.4 kOhm | 355 uS | 53 uS | 0.22 | 2.99 | -9.4 dB | 82.7 deg at 2.5 MHz | 18.8 dB at 42 MHz |

The least gain margin is 12.0 dB (sf_cold) and the least phase margin 57.5 deg (sf_hot), against 10 dB and 55 deg, so 2.0 dB and 2.5 deg are kept for mismatch and a later re-extraction. The differential loop keeps at least 66.8 deg and 29.6 dB at every corner and skew. The shifter bypass and the lower Rc raise the 2 MHz line at tt from 0.35 to 0.48 mV (row cm_line_2f, 0.5 mV), which is what bounds Rc from below at tt. With the wire estimates between the blocks (R31) the same skews keep 11.8 dB (sf_cold) and 57.5 deg (sf_hot), and the line reads 0.490 mV (.ci/run on a fresh clone of commit 91e78dc).

### Choosing Rc

Before the change, Mc (5.4/0.5) took its gate from a stage-2 replica diode with a second diode below it, and Rc spread 2:1, from 11.4 kOhm (ff_cold) to 26.4 kOhm (sf_cold). We first measured the landed core with Mc scaled (`make mc-sweep`, the extracted core with Mc's width multiplied, typical passives at the skews). Each cell gives the gain margin and the phase margin, worst of balanced and both peaks. Rc and stage 2's gm are those of the unscaled Mc.

| corner | Rc | stage 2 gm | Mc x1 | x1.5 | x2 | x3 | x4 |
|---|---|---|---|---|---|---|---|
| tt | 15.3 kOhm | 344 uS | 9.7 dB / 83.2 deg | 12.9 / 74.3 | 14.4 / 69.3 | 14.8 / 64.3 | 14.2 / 61.6 |
| ss_cold | 20.9 kOhm | 432 uS | 5.1 / 105.4 | 9.3 / 92.8 | 12.3 / 85.5 | 15.5 / 78.1 | 16.8 / 74.3 |
| ff_hot | 13.6 kOhm | 300 uS | 11.5 / 65.2 | 12.9 / 58.1 | 12.7 / 54.1 | 11.5 / 49.8 | 10.7 / 47.4 |
| sf_cold | 26.4 kOhm | 415 uS | unstable (-12 deg) | 3.2 / 83.4 | 6.5 / 95.2 | 10.7 / 83.8 | 13.1 / 77.4 |
| sf_hot | 14.6 kOhm | 311 uS | 11.8 / 69.3 | 14.2 / 61.6 | 14.8 / 57.1 | 13.6 / 52.4 | 12.6 / 49.9 |
| fs_cold | 16.3 kOhm | 394 uS | 10.8 / 85.7 | 14.1 / 77.1 | 15.7 / 72.3 | 15.9 / 67.5 | 15.2 / 65.0 |
| fs_hot | 14.6 kOhm | 304 uS | 12.8 / 72.6 | 14.7 / 66.2 | 14.8 / 62.7 | 13.9 / 59.0 | 13.1 / 57.2 |
| tt_cold | 14.3 kOhm | 391 uS | 9.3 / 89.7 | 12.9 / 80.0 | 14.8 / 74.8 | 15.8 / 69.4 | 15.4 / 66.7 |
| ff_cold | 11.4 kOhm | 357 uS | 11.7 / 84.2 | 14.9 / 76.3 | 16.0 / 72.1 | 15.9 / 67.8 | 15.1 / 65.0 |

Against gm2 Rc, the product of stage 2's gm and Rc, every corner falls on one curve: the gain margin reaches 12 dB below gm2 Rc of about 3.1 (sf_cold) to 4.6 (ss_cold), and the phase margin at ff_hot falls under 58 deg below about 2.7. With 2 dB and 3 deg kept for mismatch and a later re-extraction, the window was 2.7 to 3.1, about +/-7 percent, and it needed Rc lowest at sf_cold and highest at ff_hot, about 0.8:1. A law that tracks the DDA degeneration gives 1.1:1 the wrong way, because res_high_po is highest cold.

Three replicas were tried on the schematic (Rc at sf_cold over Rc at ff_hot, with the gain of the law at tt taken out):

| replica below the cmg copy | Rc at sf_cold / ff_hot | vmc at sf_cold |
|---|---|---|
| PMOS diode at 0.04 uA/sq, L = 0.5 (weak inversion, meant to give Rc in proportion to T) | 1.90 | 0.19 V |
| the same at L = 1 and L = 2 | 1.10 and 0.93, with Mc 4 to 20 times larger for the same Rc | 0.14 and 0.12 V |
| PMOS diode at 0.08 uA/sq, L = 0.5 | 1.49 | 0.15 V |
| self-cascode, 80/0.5 over 160/2, 1.5 uA (kept) | 1.17 | 0.14 V |

A diode replica runs at its full Vsg of Vsd while Mc sits at none, and at L = 0.5 drain-induced barrier lowering then gives the diode more current cold than Mc gets at the same gate drive, so Rc rose cold. Longer devices cure that but need an Mc of 140 to 210 um. The self-cascode's upper device works at Mc's own few millivolts. At 1.62 V and -40 C cmg sits only about 0.15 V above the pfet_01v8_lvt threshold, which is why Mc is 40 um wide. No replica gave the falling Rc that the window asked for, so the window was widened instead: the shifter bypass adds 3 to 4 dB of gain margin cold and costs no phase margin, and with it a flat Rc of about 11 kOhm holds both margins. Cc stays 1.0 pF. A 1.5 pF Cc also widened the window, but it raised the 2 MHz line to 0.64 mV at tt (failure 32).

## Mismatch shares of the common-mode error

Each share is a hand estimate from the kit's mismatch constants (sigma of Vth = constant / sqrt(W L), 10.89 mV um for pfet_01v8_lvt and 3.356 mV um for nfet_01v8, 2.06 % um for res_high_po) and the gm/Id of each device at the tt operating point. It is the sigma of the output common-mode offset.

| group | per-device sigma | path to the output | share |
|---|---|---|---|
| DDA pairs, 40/1 | 1.72 mV | offset of each pair halved, two pairs | 1.72 mV |
| DDA split tails, 128/8 | 0.34 % of 10 uA | 0.71 of the tail difference reaches the drains, over 2 Gm_pair | 0.82 mV |
| stage-1 sinks, 124/8 | 0.17 % of 22 uA | current difference over Gm1 | 0.65 mV |
| stage-1 mirror, 8/2 with 20 kOhm | 3.0 % of 2.2 uA | current difference over Gm1 | 1.1 mV |
| level shifters, 30 kOhm and 26/8 | 0.40 % of 0.15 V | reference shifter in full, output shifters halved | 0.73 mV |
| total | | | 2.4 mV |

The 20-seed run on the extracted core gives a worst seed of 4.45 mV against 15 mV, with a mean of 3.0 mV and a sigma of 1.1 mV for the largest error of each seed. The DDA pairs dominate, and the stage-1 mirror comes next since its degeneration went from 40 to 20 kOhm (failure 35), which about doubles its share. A larger pair would load the 30 kOhm shifters and move their pole toward the crossover.

## Mismatch of the common-mode loop

The 20 seeds run the common-mode loop and the step bench at sf_hot, the skew with the least phase margin, in signoff/skews.toml, and the 2 MHz line at tt in signoff/integrator.toml (R32). Under the seeds the phase margin spreads with a sigma of about 3 deg at sf_hot, and the worst seeds miss 55 deg (signoff/pending). The review's estimate put the cause in the replica's Vsg against Mc's, but a run that moved each group's threshold by its own sigma at sf_hot (balanced operating point, on a copy of the bias block with the vbn branch at four times iref) gave:

| group | phase margin for +1 sigma |
|---|---|
| xmp1, the vbn branch's copy of vbp | +1.75 deg |
| xmn0 | +1.16 deg |
| xmpb, the vbpc diode | -0.94 deg |
| Mc (Rc -2.9 percent) | -0.61 deg |
| DDA tails, shifters, stage-1 sinks, xmp0, stage-1 cascodes | -0.40, -0.34, -0.31, +0.31, -0.25 deg |
| follower pair xmcf, xmcd | -0.34, +0.33 deg |
| xmcr, xmcq, xmcm, xmcp | 0.07 to 0.14 deg each |

The vbn family against the vbp family sets the stage-1 mirror's current, the small difference between the stage-1 sinks (21.65 uA) and two DDA tails (20.73 uA), about 1 uA at sf_hot. One percent of ratio error moves it by about a quarter, and with it stage 2's current and Rc. The worst seed there carried 0.39 uA in place of 0.92 uA, and copying the bias block's mismatch alone into the nominal deck reproduced its margin. The Rc path (Mc, replica, follower) adds only about 0.8 deg of sigma together.

The step bench cannot see this spread. The 2 mV series step puts 83 percent of its final change on cmb within 0.5 ns, through the capacitance between cmb and cmg, so its overshoot carries little of the loop, and cm_step_margin reads 70.8 to 72.0 deg on every seed, the worst loop seed among the best.

In the sign-off run (.ci/run on a fresh clone of commit 91e78dc), with the vbn branch at one iref, the worst seed reads 25.9 deg, a crossover at 1.4 MHz with the -180 deg crossing at 2.8 MHz and 10.9 dB of gain margin, and the next 49.7 deg. The step margins stay at 71.2 deg (cm) and 66.3 deg (dm) on every seed. Three attempts in the bias block (failure 46) did not reach 58 deg on the worst seed. What is left needs a stage-1 mirror branch that carries more than its present 1 uA at sf_hot, or a loop less sensitive to that current, which is a change to the drawn core.

Decks that are rerun outside signoff must be given signoff's .spiceinit (SPICE_USERINIT_DIR, with ngbehavior=hsa). Without it the mismatch draw differs, and one seed read 65.6 deg in place of 48.1.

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

The lossy integrator has a slow pole, set by the OTA's loaded gain at balance (39 dB) times (Rin + Rs) Cf: 7.1 us at tt, 10.8 us at ss_cold and 4.4 us at ff_hot (sine bench, slow_tau_us). The sine bench starts that pole at rest, so the window can follow the start within a few periods.

- The cosine is switched on at the phase where its Laplace transform is zero at the slow pole, tan(phase) = -1/(w tau) - w t_edge/2, with tau from 1/gain at 10 and 20 kHz. A start on the output's zero crossing, the bench's first rule, left about 10 mV on the slow pole at tt.
- The signal shifts the differential level by a few tenths of a millivolt. The run stops at 0.5, 1.5 and 2.5 us, takes the distance still to go from the mean outputs of the two periods between, and closes it with a 50 ns pulse on the source (slow_step_mv, 0.14 mV at tt).
- The servo takes out the offset at the operating point and is held from 1 ns on (source_drive_held in the fixture). Left running, it is moved by the integral of the output and shifted dm_mean_mv by 0.06 mV at tt.

The last two periods (2.7 to 4.7 us) are measured, and the post script fails if its window starts before 2.6 us. dm_drift_mv is still the mean differential output of the last period less that of the one before (R15), and the own row dm_drift asks for 0.1 mV or less. The bench's method is tested on a behavioural lossy integrator with a known settled level (tests/test_sine_bench.py).

The thirty-period bench of the previous revision against this one, each from `signoff sim signoff/integrator.toml sine --corner C --samples 0` with one core:

| corner | bench | thd_dbc | dm_mean_mv | dm_drift_mv | cm_error_mv | CPU |
|---|---|---|---|---|---|---|
| tt | thirty periods | -80.35 | 0.491 | -0.0238 | 0.950 | 193 s |
| tt | five periods | -80.05 | 0.334 | -0.0006 | 0.950 | 38 s |
| ss_cold | thirty periods | -83.47 | 1.081 | -0.0583 | 0.924 | 143 s |
| ss_cold | five periods | -83.16 | 0.506 | -0.0010 | 0.918 | 41 s |
| ff_hot | thirty periods | -76.48 | 0.245 | -0.0034 | 1.441 | 141 s |
| ff_hot | five periods | -76.44 | 0.219 | 0.0003 | 1.441 | 40 s |

phase_error_deg, out_vpp, cm_2f_mv, iref_headroom_v and vcmref_na moved by less than 0.1 percent, servo_t0_mv stayed below 1e-9 mV, and amp_error_pct moved by 0.004 at most (-0.0294 to -0.0257 at ss_cold). The thirty-period window had not settled. At tt its period means still fell by a factor of 0.865 a period and extrapolate to 0.33 mV, the new dm_mean_mv. Its drift also leaked into the harmonics. A straight line fitted together with harmonics 1 to 9 gives -80.05 dBc for the thirty-period window and -80.04 dBc for the new one at tt, and -83.14 and -83.13 dBc at ss_cold. Under mismatch (seeds 1 and 2 at tt, `--samples 2`) dm_drift_mv went from -0.025 and -0.027 mV to 0.0009 and -0.0044 mV, cm_error_mv stayed at 4.518 and 1.56 mV, and thd_dbc moved by 0.24 and 0.30 dB.

`make sim` on a fresh clone takes 50 s of wall time, the layout and its extraction included, against 176 s with the thirty-period bench.

## Model

The model (`model/`) describes the OTA by the per-side current it drives out of outp and into outn, against the differential gate voltage vg and output vd:

    I(vg, vd) = gm(vd) p(vg - vos) + I0(vd)

p is the input pair's own curve, scaled to unit slope at balance, from a gate triangle with the outputs shorted through 1 Ohm. gm(vd) and I0(vd) are Chebyshev series over the measured swing, from the static transfer of bias and ota_core into two differential loads, 40 kOhm and 160 kOhm (20 and 80 kOhm a side, either side of the next stage's 40 kOhm). On each load I = vd/R, and I is linear in p between them, because the integrator holds vg to a few millivolts. vos is the gate voltage that gives zero current at balance, which the model takes out as the benches' servo does. The output capacitance is Co at balance plus a charge Q(vd) beyond Co vd, from AC runs of the core at nine output levels (1.36 pF at balance, about 1.40 pF at the peaks at tt). The rest of the OTA is linear: Cin and a single transconductance pole, from the core's admittances at balance, and its input-referred noise as S (1 + (fc/f)^a). The noise is the input-shorted figure (R21): the output noise over the transfer of a current into the folding nodes, divided by the pair's gm, both on the extracted core, so Cin appears once, in the integrator's noise gain. Rin, Cf, Rin's capacitance at the virtual ground, the 500 Ohm source and the next stage's load are simulated at the corner too (passives deck).

The integrator is solved in differential variables with the elements of one side:

    input:  (vs - vg)/(Rs + Rin) + s Cf (vd - vg) - s (Cin + Cnode) vg = 0
    output: 2 I(vg', vd) - vd/RL - s (CL + Co) vd - s Q(vd) - s Cf (vd - vg) = 0

where vg' is vg through the transconductance pole. The periodic steady state comes from harmonic balance on 64 samples a period (Newton's method on the output samples), with the source amplitude set for 1.0 Vpp differential out, and the THD counts harmonics 2 to 9 as the sine bench does.

The output common mode is taken from the closed integrator at swing (R20). A block run holds the differential output at nine levels with the servo and moves it by a small AC on the source from 100 kHz to 10 MHz. The ratio of output common mode to output differential at each level and frequency is the conversion, common-mode loop included, whose imaginary part holds the DDA source nodes' charge that the swing steers between the pairs' devices (failure 23). For a sensing error of the form S(vd) + d/dt P(vd) behind any linear loop, harmonic k of the common mode is harmonic k of the conversion at k f integrated over the level, so neither the loop nor the split into S and P is needed. The static error is the largest of the resulting waveform over a period, and the line is its second harmonic.

The dynamic range is the full-scale input over the input-referred noise in the band (1 kHz to 2 MHz in full band, to 1 MHz in lp). Full scale is defined at the input: the sine that gives 1.0 Vpp out at the band edge, which is 1.0 Vpp differential at the input at tt (the bench prints it as fs_in_vpp, 1.22 Vpp at ss_cold and 0.80 Vpp at ff_hot). The bench also prints dr_out1m_db, with full scale at 1.0 Vpp out at 1 MHz, which reads about 6 dB lower in full band (R22). The two Rin are counted once, as 2 x 4kTR in series with the source, and the OTA's noise over the signal gain, |1 + s (Rs + Rin) (Cf + Cin)| in the ideal case.

In lp the model reads SIGNOFF_LP and runs every block deck with lp high, and compares with the sine at 500 kHz. The block decks instantiate bias, ota_core and rcnet directly and so leave out the integrator's wire estimates (R31), which the sine it is compared with carries.

The model bench (`model/bench.py`, bench model in signoff/integrator.toml) runs these decks at the corner in hand through signoff's header and the extracted netlist, then the sine bench's own deck, and prints model THD less transistor THD (thd_error_db), the model's and the transistors' common-mode line and static error and their ratios in dB, the dynamic range (dr_db) and the model's parameters. It takes 167 to 200 s of CPU a corner and band (`signoff sim signoff/integrator.toml model --corner C --at lp=N` with one core).

Two errors had cancelled in full band before the pair's own curve was fitted. Fitted against vg, the pair's compression landed in gm(vd) and was applied in phase with the swing, and the swing-dependent output capacitance was missing. In full band the two nearly cancelled (0.7 to 1.3 dB), and in lp, where the pair at half current compresses more (k3 about -50/V^2 against -31/V^2), the model read 4.7 to 6.9 dB more distortion than the transistors. The pair's curve alone gave -1.0 to -2.2 dB in both bands, and with the output charge added every corner and band agrees within 0.74 dB.

The model against the transistors, from the model bench of the sign-off run named in the datasheet (.ci/run on a fresh clone of commit 91e78dc, extracted core):

| corner, band | THD, model and transistors | thd_error_db | phase error, model and transistors | ugf, model | 2 MHz CM line, model and transistors | CM static error, model and transistors | dr_db | dr_out1m_db |
|---|---|---|---|---|---|---|---|---|
| tt | -80.36 and -79.76 dBc | -0.59 | 0.162 and 0.138 deg | 1.994 MHz | 0.41 and 0.49 mV | 0.81 and 0.96 mV | 76.3 dB | 70.3 dB |
| ss_cold | -83.73 and -83.03 dBc | -0.69 | -0.143 and -0.165 deg | 1.633 MHz | 0.62 and 0.67 mV | 1.30 and 1.33 mV | 78.8 dB | 72.8 dB |
| ff_hot | -76.32 and -76.16 dBc | -0.16 | 0.797 and 0.770 deg | 2.504 MHz | 0.82 and 0.90 mV | 1.21 and 1.32 mV | 74.1 dB | 68.1 dB |
| tt, lp | -80.33 and -80.12 dBc | -0.21 | 1.207 and 1.011 deg | 0.997 MHz | 0.69 and 0.71 mV | 1.47 and 1.53 mV | 76.4 dB | |
| ss_cold, lp | -82.89 and -82.78 dBc | -0.11 | 0.595 and 0.359 deg | 0.817 MHz | 0.44 and 0.47 mV | 1.03 and 1.10 mV | 78.8 dB | |
| ff_hot, lp | -77.61 and -77.53 dBc | -0.08 | 2.248 and 2.090 deg | 1.255 MHz | 0.84 and 0.86 mV | 1.85 and 1.93 mV | 74.2 dB | |

In lp the THD is compared at 500 kHz and the dynamic range is over 1 kHz to 1 MHz, where the band edge is 1 MHz, so both full-scale definitions agree. The line and the static error agree within 1.7 dB at every corner in both bands, where the static model read 0.12 against 0.35 mV at tt before (R20).

Its parameters in the same runs:

| corner, band | gm a side | loaded gain at balance | gain at the lower peak | Cin | Co | pole | input-shorted noise at 1 MHz, flicker corner | Rin | Cf |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.22 mS | 39.0 dB | -0.82 dB | 0.81 pF | 1.36 pF | 143 MHz | 8.29 nV/rtHz, 228 kHz | 40.0 kOhm | 1.887 pF |
| ss_cold | 1.41 mS | 40.9 dB | -0.85 dB | 0.72 pF | 1.48 pF | 180 MHz | 6.94 nV/rtHz, 361 kHz | 43.9 kOhm | 2.122 pF |
| ff_hot | 1.08 mS | 36.8 dB | -0.82 dB | 0.90 pF | 1.24 pF | 108 MHz | 9.34 nV/rtHz, 172 kHz | 35.5 kOhm | 1.665 pF |
| tt, lp | 0.70 mS | 34.6 dB | -0.64 dB | 0.74 pF | 1.36 pF | 102 MHz | 10.29 nV/rtHz, 142 kHz | 80.0 kOhm | 1.887 pF |
| ss_cold, lp | 0.77 mS | 36.2 dB | -0.66 dB | 0.68 pF | 1.48 pF | 114 MHz | 8.81 nV/rtHz, 220 kHz | 87.8 kOhm | 2.122 pF |
| ff_hot, lp | 0.66 mS | 33.0 dB | -0.58 dB | 0.82 pF | 1.24 pF | 87 MHz | 11.37 nV/rtHz, 108 kHz | 71.0 kOhm | 1.665 pF |

The flicker exponent is 0.85 at every corner. The model's input-shorted noise at 1 MHz (R21) against the noise_groups bench's input-shorted figure on the schematic in the same run: 8.29 and 8.28 nV/rtHz at tt, 6.94 and 6.92 at ss_cold, 9.34 and 9.32 at ff_hot. The gate-series figure of the noise bench reads 9.96, 8.03 and 11.73, about 20 percent higher, because a source in series with the gate also drives Cgg (failure 19).

The Norton current is a Chebyshev series of degree 24, which fits the transfer into 40 kOhm within 0.031 percent of its range at every corner. A series of degree 10 misfit the transfer by up to 0.41 percent and put 9 dB too much distortion at 0.4 Vpp, so the degree stays where the fit has converged (failure 28).

The transistor THD that the model is held to comes from the sine bench's settled window (see Sine window), and is converged. Copies of the bench's deck at tt, as signoff wrote it with the extracted core, were run by plain ngspice one at a time, each beside one other simulation:

| run | thd_dbc | CPU |
|---|---|---|
| as in the bench: step 1 ns, reltol 1e-3 | -80.080 | 26 s |
| step 0.5 ns | -80.089 | 47 s |
| reltol 1e-4 | -80.098 | 31 s |
| step 0.5 ns and reltol 1e-4 | -80.091 | 54 s |

The THD moves by 0.02 dB at most, against the 1 dB that is allowed. These runs were made on an earlier revision of the core, before the modes.

### Planted fault

tests/faults/copy_resistor_width.patch draws the degenerated copy's resistor that feeds the PMOS reference at the 0.69 um width, a width that the generator offers next to the right one. Its resistance doubles, the copy carries well under iref and every OTA current follows it. The OTA's noise at 1 MHz rises from 9.96 to 11.81 nV/rtHz at tt, and the own row noise_estimate (within 30 percent of the design review's 8 nV/rtHz) catches it. The fault used to be caught by the model's rows, because the model read 8.6 dB more distortion than the transistors under it. With the pair's own curve and the output capacitance against swing in the model, it now reads -0.53 dB under the fault at tt, and its input-shorted noise (9.95 nV/rtHz) stays inside the model_noise window, so the model no longer tells the fault from a good circuit (`signoff sim` of the model and noise benches on a patched copy of this revision).

### Records

`make model-sweeps` runs the model bench and the transistor sine at four amplitudes at tt, and writes from the model the THD against amplitude and frequency and the dynamic range against band into doc/records (generated by model/sweeps.py). The records in doc/records were written by it on this revision, in full band:

| output, Vpp differential | 0.4 | 0.7 | 1.0 | 1.3 |
|---|---|---|---|---|
| THD, model | -102.2 dBc | -90.8 dBc | -80.4 dBc | failed |
| THD, transistors | -102.1 dBc | -90.4 dBc | -79.8 dBc | -66.3 dBc |

The model follows the transistors within 0.6 dB from 0.4 to 1.0 Vpp. Above 1.1 Vpp it stops, because the output capacitance is measured at levels out to +/-0.6 V. Levels out to +/-0.8 V were tried, but there the output devices leave saturation and the capacitance taken from the AC current is no longer positive, and the fit over the wider range moved tt in lp from -0.21 to +0.69 dB, so the levels stay at +/-0.6 V. The make target exits non-zero because signoff sim judges the off-target sine runs against the rows, and the failed points are written as failed. Against frequency at 1.0 Vpp the model's THD is -67.3 dBc at 100 kHz, -78.2 dBc at 500 kHz and -85.1 dBc at 2 MHz, because the feedback factor, Rin against 1/(s Cf), falls at low frequency, and with it the loop gain that divides the output stage's distortion. The dynamic range against the band edge (full scale fixed at the input that gives 1.0 Vpp out at 2 MHz) is 85.1, 82.3, 79.4, 76.3 and 73.0 dB at 0.25, 0.5, 1, 2 and 4 MHz.

## Layout

The core is drawn by one Magic script from the kit's generators, with every wire drawn by the script. The OTA is a column on the left: folding sinks and NMOS cascodes in a p-tap ring, the input pair as ABBA/BAAB rows in its own well at cs, then stage 2, the PMOS cascodes, the PMOS sources and the tail in the vdd well. The cmfb's first column holds the shifter sinks (with the midpoint followers' sink), stage-1 sinks and cascodes, the feed cascodes and the feed gate's sink on vss, then the DDA tails, the feed mirror, the stage-1 mirror and the feed gate's two sources on vdd. The second column holds Cc side by side, Mc in its own well, the two DDA pairs as cross-quads of four wells each at its own source, and the resistor bank with a dummy bar at each end. Above the bank sit the two shifter bypass capacitors, one over the other, each between its shifter's two pads, and above them the feed gate's follower and diode in their own well at flev. Matched groups are rows in one orientation with a dummy at each end, and tap strips run between rows for the 15 um latch-up rule. Every port is labelled on metal3 in the top cell.

`signoff run signoff/ota_core.toml` passes drc (KLayout and Magic), lvs and pex, and its own row core_gain (the core's open-loop gain at 10 Hz, at least 40 dB) reads 57.5 dB at worst. The core is 62,269 um2, against the plan's 0.05 mm2. The plan's budget predates the heavier pair and tail for noise, the L = 8 matching groups and the 10 uA DDA tails. The extraction puts 7.3 pF of wiring in all.

What the extraction cost, row by row (worst corner, schematic against extracted), on the core before the common-mode loop's replica and bypass changed. This table was not rerun for the present core:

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
- The tail is 433 uA and the supply current 0.74 mA, where the plan had 250 uA and 0.9 mA or less for the whole IP. The pair takes most of the folding sinks' current for noise.
- The common-mode crossover is 3 to 4 MHz, not 5 to 15 MHz.
- The DDA pairs keep each device's well at its own source and are drawn as cross-quads of four wells, not one well a pair (failure 16).
- The DDA tails are 10 uA, where the plan had 40 uA for all of stage 1 (failure 23).
- The core is 0.062 mm2, not 0.05 mm2.
- The sine bench starts its slow pole at rest and measures the last two of five periods.
- Mc's gate replica sits in the bias block and sees cmg through a follower, so bias gains a cmg port. The plan's replica copied cmg from a stage-2 diode (R25).
- Rc is held nearly flat over corners rather than lowest where stage 2 is strongest, and a 0.2 pF bypass across each output shifter widens the window instead (common-mode loop section). Mc is 40/0.5, more than seven times the plan's width.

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

25. At the sf_cold crossing (slow N, fast P, -40 C, 1.62 V) the common-mode loop of the extracted core is unstable: phase margin -12 deg at a 23 MHz crossover, and the sine bench reads 126 mV of common-mode error. On the schematic the same corner keeps 91 deg, with a 10.7 MHz crossover. Above a few MHz the next stage's input resistors make the outputs' common-mode load resistive (20 kOhm into the 4 pF of its virtual ground), so the loop gain flattens near 0 dB from about 5 to 20 MHz, and stage 2's gm, highest at fast P and cold, lifts that shelf above 0 dB. One attempt, stage 2 at L = 1 (W/L 9) for less gm, moved cmg down and left ss_cold unstable and out of saturation, and was backed out. The cause is the shelf: its height follows stage 2's gm times Rc, and the Mc gate replica put Rc highest (26.4 kOhm) where stage 2 is strongest, so gm2 Rc reached 11 at sf_cold against 4.1 at ff_hot. Mc's gate now comes from a self-cascode below a follower copy of cmg, which holds Rc within 8.4 to 12.4 kOhm, and a 0.2 pF bypass across each output shifter lifts the phase on the shelf. sf_cold keeps 12.0 dB of gain margin and 93.4 deg with high passives (common-mode loop section).

26. The model's static transfer was first a DC sweep of the gate voltage, with the outputs forced and then into a resistor. ngspice fell back to gmin stepping at every point of the extracted core, and 282 points took 16 minutes. A slow gate triangle in a transient (down, up and down, 20 us a branch) gives the static curve in 86 s of CPU at a 10 ns step (about 50 s at the 20 ns step now used, which moves the model THD by 0.001 dB), once the rising and falling branches are averaged, which cancels the output capacitance's lag.
27. Under the planted fault the transfer into 160 kOhm reached only +/-0.70 V, and the model bench stopped, because it asked for +/-0.8 V. The bench now fits the range that both transfers cover, up to 0.8 V, and stops only below 0.6 V, the sine's peak with room for its harmonics. The triangle into 160 kOhm was widened from 10 to 15 mV.
28. The model's Norton current was first a Chebyshev series of degree 10. It gave the closest THD agreement at 1.0 Vpp (-0.23 dB at tt), but it misfit the transfer by up to 0.41 percent and put 9 dB too much distortion at 0.4 Vpp, because it smeared the gain's knee near the swing's edge over the whole range. The series is now of degree 24, where the fit has converged (0.031 percent at worst), and the bench stops above 0.1 percent of misfit.
29. A signoff run of ota_core.toml failed with no layout file, because `make model-sweeps`, started beside it, runs `make layout`, which removes build/layout before it draws again. Nothing was wrong with the core, and the rerun passed. make targets that depend on layout must not run beside a sign-off run, since the layout script writes into build/layout itself.

30. The vcmref current reached 81 nA at ss_cold_high and 62 nA at sf_cold, and with the outputs held at the peaks it read 54 nA even at tt (102 nA at ss_cold_high), which the sine bench's average over a period had hidden. Reading the copy's and the mirror's currents at each operating point (a diagnostic deck on the schematic) split it into two parts. The mirror's Vsd difference gave 15 to 70 nA, growing with VDD. The copy's drain came from the pairs' Vsg less the cascode's Vgs, so it sat 0.23 V below refs at fs_hot and 0.18 V above it at sf_cold, and it rose 70 mV at the peaks, where the two cascode halves follow the higher midpoint. That gave -67 to +63 nA. The cascode gate is now built from refs in same-type steps and the mirror is degenerated (see the reference feed). The current reads 22.4 nA at worst (fs_hot), and the feed keeps at least 90 mV of margin (sf_cold), where its cascodes had -31 mV. Two cascoded mirrors were tried first and dropped, for the headroom given in the reference feed.
31. With the feed cascodes off the midpoints, the 2 MHz common-mode line of the extracted core rose from 0.35 to 0.56 mV at tt, over the 0.5 mV row (0.19 to 0.26 mV on the schematic). The split cascode had worked as a follower pair on wa and wb. Its common source follows the higher midpoint and so carries a rectified copy of the swing, which its gates and, in the layout, about 7 fF to fb and 9 fF to outns fed back as a 2 MHz current against the DDA's own line. With its gates held at a DC level, the old extracted netlist read 0.58 mV. A follower pair on the midpoints (xmfma, xmfmb) with an L = 8 sink in the shifter rows now keeps that load, and the line reads 0.352 mV extracted at tt (`signoff sim signoff/integrator.toml sine --corner tt --samples 0`). A sink at L = 2 left 0.54 mV, and four times wider followers moved it by 0.01 mV. The margin still rests on the follower node's coupling in the layout (13 fF to outns, 14 fF to fcopy), so a redraw near the shifter rows must be checked against this row. The same run reads cm_error 1.05 mV against 0.95 mV before.
32. A Cc of 1.5 pF widened the common-mode window (gain margin 14 dB or more cold, 60 deg at ff_hot with Mc 14 times wider), but it raised the 2 MHz line at tt from 0.35 to 0.64 mV, over the 0.5 mV row, and cm_error to 1.28 mV. The line rises as Cc rises and as Rc falls (0.41 mV at 11 kOhm, 0.48 mV at 7.5 kOhm, both at 1.0 pF). Cc stayed 1.0 pF and the shifter bypass took its place.
33. The first Mc replica below the cmg copy was a PMOS diode near weak inversion, meant to give Rc in proportion to T. It gave Rc 1.9 times higher at sf_cold than at ff_hot, because the diode at its full Vsd gets more current from drain-induced barrier lowering than Mc gets at none, and more so cold. The self-cascode replaced it (common-mode loop section).
34. Lowering vbnc for the NMOS cascodes' margin at ff_hot_slow_rc (cascodes 128/0.5, the vbnc diode and the iref copies at 24/0.5, stage-1 cascodes 10/0.5) met 50 mV there and at ff_hot, but the stage-1 cascodes' new operating point cost the common-mode loop 1.7 dB of gain margin at ss_cold and 5.5 deg at ff_hot on the schematic, and the extracted gain margin fell to 9.97 dB. It was backed out, and the crossing stays listed (crossings).
35. The stage-1 mirror at 16/2 cured its margin at fs_hot, but its doubled gate capacitance lowered its pole and cost 5 deg of common-mode phase margin at ff_hot. It went back to 8/2, and its degeneration from 40 to 20 kOhm gives the same margin.
36. After the reference feed and the shifter bypass were merged, lvs found one xmflev drain off vss. The feed follower's well above the bank took vss from a trunk that the bypass capacitors now sit across, and its replacement started at the ring's top edge, where the trunk gets no via onto the ring. The trunk now starts 1 um inside the ring, on the right of the capacitors.
37. The first planted fault for the Mc gate tracking (the cmg follower on vbnc) left the loop unstable at ss_cold, where loopgain.py refused the record, and signoff does not count a row that gave no value as caught. A loop that is already past -180 deg at its first 0 dB crossing now reports the negative gain margin of its last -180 deg crossing below it, so the fault fails cm_gain_margin with a figure at every corner. A record with no -180 deg crossing at all is still refused. Two other tracking slips (the replica on the follower's mirror diode, and the follower on vbp) cost phase margin at ff_hot but left the gain margin over 10 dB, so they were not used.
38. Mc's group grew with its width and moved the quads and the bank's band, and the layout script stopped on hbus collisions (cmg against the band's levels, fa against vbnc). Mc is drawn as eight fingers of 5 um, the height it had at 5.4/0.5, so the column keeps its former levels.

39. The first lp switches were nfet 10/0.15 in fingers of 5 um. A deck that read their on-resistance over corners stopped at ss and 85 C, where that bin's Pclm is negative and ngspice ends on the model check. The switches are 40/0.15 in fingers of 10 um, which also brings their resistance to 16 to 93 Ohm over corners and skews.
40. The wake-up bench shows both outputs at vdd from about 2 to 4.5 us after ena rises, because vbn is charged only by xmp1's iref while the PMOS sources are already on. The branch from xmp1 to xmn0 was run at four times iref at the same densities, which settled the wake-up 1.3 us sooner at tt and 2.8 us sooner at ss_cold in lp for 30 uA. It also raised the 2 MHz common-mode line at tt from 0.490 to 0.504 mV, over its 0.5 mV row, once the wire estimates were in, so it was backed out. The wake-up meets its 10 us row without it (Modes).
41. With a second twin on the PMOS cascode gate's diode, lp shrank every saturation margin by about the square root of two, and the PMOS sources kept 46.4 mV at ss_cold at the peaks. The correction current fell to 14.4 uA, 39 percent of its full-band value, not half. The cascode gate keeps its full-band current now, which gives 54.6 mV at worst and 19.2 to 20.6 uA (margins bench on the schematic, lp).
42. In lp the replica of Mc's gate first ran at half its current, Rc rose, and the common-mode loop kept 8.8 dB of gain margin at sf_cold. Twins that kept the full current took fs_hot to 50.9 deg, and three quarters with the cascode-gate twin of failure 41 still in place gave 54.1 deg. With failure 41 mended, twins at three quarters keep 58.7 deg at fs_hot and 11.6 dB at sf_hot in lp.
43. The follower of cmg could not be given a loop break. xmcd's gate is tied to cx inside bias, and the closed response H gives no loop gain from H/(1 - H), which floors at +3 dB above 300 MHz because cmg reaches cx through xmcf's Cgs. The follower bench reads the overshoot of a 2 mV step on cmg and the peaking of H instead, on and 2 us after a wake-up.
44. The model's passives deck stopped once the modes were added: it had its own vlp source beside the new one, and its next-stage node lp met the new pin. The next stage's nodes were renamed.
45. A cascode bias that tracks the sinks' Vdsat (R33) was tried twice on the schematic, on a copy of the bias block as it stood before failure 41. First a separate replica, a 6/0.5 diode over a 2.0/2 nfet in triode, both on vbnc, fed from a cascoded copy of vbp: the folding sinks and NMOS cascodes kept 54 mV or more at seven corners in full band, but in lp the stack's Vds fell about 50 mV and left the sinks 29 to 40 mV, and the 2 MHz line at tt rose to 0.577 mV. Then the input leg and both iref copies degenerated by a 2.3/2 nfet in triode on vbnc in place of the 20 kOhm resistors: every margin at tt, ss_cold, ff_hot and the three hot crossings was 58.5 mV or more and lp kept 55 mV, but the 2 MHz line at tt rose from 0.475 to 0.573 mV. A level that tracks Vdsat falls about 18 mV more at tt than hot, and the line follows the folding level at tt. Triode widths of 1.6 to 2.3 gave lines of 0.448 to 0.573 mV, and at 1.9 or less the ff_hot cascodes fell under 50 mV. Both were backed out, and the folding level stays on the resistor.
46. Three attempts on the common-mode loop's spread under mismatch at sf_hot (R32), on copies of the bias block with the vbn branch at four times iref, where the worst of the 20 seeds read 48.1 deg and sigma 3.2 deg. The vbn branch at eight times iref with xmp1 lengthened to 436/4, and xmpb and its lp twin at 6/2, cut sigma to 1.5 deg with a worst seed of 56.5 deg, but moved the vbn to vbp ratio by skew, so fs_hot fell to 32 deg and sf_cold to 6.2 dB. The vbpc diode at four times the current moved vbpc by 9 to 16 mV and cost 0.56 dB of gain margin at sf_cold (a mult parameter on a res_high_po instance is ignored by ngspice, which first broke the loop). The vbn branch at eight times iref with the same fingers and densities kept every nominal loop figure within 0.4 deg and 0.3 dB and took the worst seed to 52.8 deg (sigma 2.2 deg), but raised the 2 MHz line at tt to 0.508 mV. None was kept, and the branch stays at one iref (failure 40).
47. The model read 4.7 to 6.9 dB more THD than the transistors in lp, against 0.7 to 1.3 dB in full band. A cubic of the pair added on top of the old fit counted the pair's compression twice and made lp worse (6.9 dB at tt), and was backed out. Fitting the two loads against the pair's own curve from a shorted-output triangle gave -1.0 to -2.2 dB in both bands, which showed that the full-band agreement had been two errors cancelling. The remaining third-harmonic current was a quarter period from the swing and doubled with frequency, and AC runs at nine output levels showed Co rising from 1.36 to about 1.40 pF toward the peaks. With that charge added, every corner and band agrees within 0.74 dB (model section).
48. The output-capacitance runs were widened from +/-0.6 V to +/-0.8 V so that the amplitude sweep reaches 1.4 Vpp. At +/-0.8 V the output devices leave saturation, the capacitance taken from the AC current came out negative and the model bench stopped, and the wider fit moved tt in lp from -0.21 to +0.69 dB. The levels went back to +/-0.6 V, and the sweep records its points above 1.1 Vpp as failed.
49. The first level runs of the output capacitance stopped on an ngspice error in the deck's loop: a vector made before the loop is out of sight after each ac analysis. The loop now counts with a string.
50. signoff refused the off-state output level (0.03 mV against a 10 mV row) as a figure that seems to lack its unit's prefix. The level is right, so the offstate bench lists out_off_mv and idd_off_ua under as_printed.

## Crossings

`make crossings` runs every integrator bench on the extracted core, and the margins and noise_groups benches on the schematic, at ten crossings. Six cross the specification's ranges: ss at -40 C and 1.98 V with high passives (ss_cold_high), ff at 85 C and 1.62 V with low passives (ff_hot_low), ss at -40 C and 1.62 V with low passives (ss_cold_fast_rc), ff at 85 C and 1.98 V with high passives (ff_hot_slow_rc), and the N and P skews sf at -40 C and 1.62 V (sf_cold) and fs at 85 C and 1.98 V (fs_hot). Four more are the skews and cold corners of the loop rows: sf at 85 C and 1.98 V (sf_hot), fs at -40 C and 1.62 V (fs_cold), tt at -40 C (tt_cold) and ff at -40 C and 1.98 V (ff_cold). The skews take typical passives here, and the worst-case ones in signoff/skews.toml. The target exits non-zero, because it judges every row there, the rows that hold only at tt included.

From `make crossings` on this revision (commit 3ddfc2c's cells, run outside CI), full band:

| crossing | cm_error | thd | cm phase / gain margin | dm phase margin | startup | vcmref_current | saturation_margin |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 0.94 mV | -82.7 dBc | 89.1 deg / 14.4 dB | 69.9 deg | 6.35 us | 9.0 nA | 62.8 mV |
| ff_hot_low | 1.27 mV | -76.3 dBc | 61.1 deg / 13.6 dB | 69.6 deg | 5.03 us | 10.5 nA | 58.8 mV |
| ss_cold_fast_rc | 1.39 mV | -85.7 dBc | 77.2 deg / 12.9 dB | 67.2 deg | 5.75 us | 3.3 nA | 65.2 mV |
| ff_hot_slow_rc | 2.49 mV | -70.2 dBc | 76.6 deg / 16.9 dB | 72.5 deg | 6.14 us | 17.9 nA | 10.7 mV |
| sf_cold | 3.19 mV | -85.2 dBc | 89.1 deg / 11.8 dB | 70.3 deg | 6.03 us | 6.7 nA | 45.8 mV |
| fs_hot | 2.10 mV | -74.2 dBc | 69.0 deg / 15.9 dB | 70.3 deg | 5.73 us | 22.7 nA | 37.9 mV |
| sf_hot | 1.73 mV | -75.0 dBc | 65.7 deg / 14.4 dB | 69.7 deg | 6.36 us | 13.0 nA | 39.6 mV |
| fs_cold | 1.47 mV | -84.6 dBc | 76.9 deg / 20.2 dB | 70.1 deg | 5.67 us | 4.3 nA | 61.4 mV |
| tt_cold | 0.99 mV | -84.9 dBc | 82.1 deg / 16.5 dB | 69.7 deg | 5.89 us | 5.7 nA | 64.0 mV |
| ff_cold | 1.30 mV | -84.4 dBc | 78.4 deg / 19.7 dB | 70.7 deg | 5.88 us | 14.3 nA | 63.8 mV |

The same run judged the low-power band at every crossing too. cm_error stays within 3.1 mV (fs_hot), THD within -69.8 dBc (ff_hot_slow_rc), and the common-mode loop keeps 63.2 deg (ff_hot_low) and 12.1 dB (ss_cold_fast_rc). Two things miss there, each listed in signoff/pending:

- The saturation margin in lp is 1.7 mV at ff_hot_slow_rc, 27.5 mV at fs_hot and 29.5 mV at sf_hot, on the NMOS cascodes, while ss_cold_high keeps 53.0 mV. At half current the cascodes' Vgs falls while the folding nodes stay at iref times the bias resistor, so the full-band cause (R33) bites harder in lp. A folding level that follows the sinks in lp needs the same fix as R33.
- The differential loop's record in lp at ff_hot_slow_rc has a zero near 1.3 kHz, where |T| dips to -79 dB and the phase turns by 180 deg. loopgain unwraps the phase across it the wrong way and reports -285 deg at the rising 0 dB crossing near 13 kHz. The crossover at 31 MHz keeps about 76 deg, read from the same record. The measurement is not mended: a rising crossing far below the band should not be taken as the crossover, and the unwrap needs a rule at such a zero.

In full band every binding row holds at all ten, and so do the vcmref current (22.7 nA at worst, 50 nA allowed) and the loop rows. The common-mode loop that oscillated at sf_cold keeps 89.1 deg and 11.8 dB there. The unity-gain frequency moves with the passives (1.50 to 2.73 MHz), as the rows that hold it only at tt expect, and the 2 MHz line, which is held only at tt, reaches 1.54 mV at sf_cold. What misses, each listed in signoff/pending:

- ff_hot_slow_rc, fs_hot and sf_hot: the NMOS cascodes at the low peak keep 10.7, 37.9 and 39.6 mV. The folding nodes sit at iref times the bias resistor, so high passives and heat lift them toward the cascodes' drains, while ff_hot with low passives leaves the folding sinks only 58.7 mV. Three attempts on the schematic: the cascodes at 96/0.5 with the vbnc diode and the iref copies at 20/0.5 gave 53.0 mV at ff_hot_slow_rc but 47.3 mV on the sinks at ff_hot; the same with those at 16/0.5 gave 43.2 and 57.2 mV; the cascodes at 128/0.5 with those at 24/0.5 and the stage-1 cascodes at 10/0.5 gave 53.4 and 52.3 mV, but moved the stage-1 cascodes' operating point and cost the common-mode loop 1.7 dB and 5.5 deg (failure 34). The level is left as it was. Two more attempts set the folding level from a device that tracks the sinks' Vdsat, and each cost the 2 MHz line at tt its row (failure 45).
- sf_cold: the DDA tails keep 45.8 mV at the peaks. This was hidden behind the feed cascodes and the Mc replica sink, which missed there before and now keep 90 and 62 mV. At the high peak the pair's sources sit a shift below the output plus the pair's Vsg, which leaves the tails 0.22 V at 1.62 V. Three attempts on the schematic: shifters of 25 kOhm (0.125 V of shift, with the feed's degeneration resistors shortened by the same edit) took the tails to 26 mV, because the sources follow the shifted outputs; shifters of 36 kOhm (0.18 V) gave 58.8 mV but raised the 2 MHz line at tt from 0.29 to 0.50 mV on the schematic; DDA pairs of 60/1 gave 58.7 mV and a line of 0.26 mV on the schematic, but drawn at the cross-quads' present pitch their wells break the n-well spacing rule (hvi.5), so the quads would have to be redrawn. The tails are left as they are, and the best figure is 45.8 mV.

The vcmref current is read at every crossing in CI by the row vcmref_current_dc of signoff/schematic.toml, and the saturation margin at the crossings where it is met.
