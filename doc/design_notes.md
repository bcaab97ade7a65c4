# Design notes

These notes record how the first cut of the integrator was sized, the hand budgets behind it, where we left the plan and why, and every design failure met on the way. All figures are from the schematic with wire-load estimates, simulated by `signoff sim signoff/integrator.toml BENCH` unless a line names another command. Nothing here is extracted yet.

## Operating point

The OTA tail takes 268 uA at tt. Each folding sink carries 252 uA: 134 uA from the input pair, 36 uA of correction current from stage 2 and 82 uA for the NMOS cascode. Each output branch is fed by an 87 uA PMOS source, of which 5 uA goes to the level shifter. The whole IP takes 0.61 mA at tt (startup bench), against 1.7 mA allowed.

| block | device group | size (W/L in um) | current at tt |
|---|---|---|---|
| ota | tail, pfet_01v8_lvt | 700/2 | 268 uA |
| ota | input pair, pfet_01v8_lvt, well at the source | 320/0.5 each | 134 uA each, gm 1.85 mS |
| ota | folding sinks, nfet_01v8 | 500/2 each | 252 uA each |
| ota | NMOS cascodes | 50/0.5 each | 82 uA each |
| ota | PMOS sources and cascodes, pfet_01v8_lvt | 240/2 and 100/0.5 | 87 uA each |
| cmfb | level shifters, 30 kOhm and nfet sink | 15.5/4 | 5 uA each |
| cmfb | DDA pairs, pfet_01v8_lvt, well at the source | 40/1 each | 5.3 uA each |
| cmfb | DDA split tails, pfet_01v8_lvt | 28/4 each | 5.3 uA each |
| cmfb | degeneration, res_high_po | 60 kOhm a pair | |
| cmfb | stage-1 sinks, nfet_01v8 | 40/4 each | 12.8 uA each |
| cmfb | stage-1 mirror, pfet_01v8_lvt with 40 kOhm | 8/2 each | 2.3 uA each |
| cmfb | Cc, cap_mim_m3_1 | 19.2 x 19.2 | 0.75 pF each |
| cmfb | Mc, pfet_01v8_lvt in triode | 5.4/0.5 | 14 kOhm |
| cmfb | stage 2, pfet_01v8_lvt | 18/0.5 each | 36 uA each |
| rcnet | Rin, res_high_po | 1/122 | 40 kOhm |
| rcnet | Cf, cap_mim_m3_1 | 30.25 x 30.25 | 1.85 pF |

The plain pfet_01v8 needs 1.0 to 1.2 V of Vsg at the low current densities these sources run at (1.2 V already at ss), so every PMOS source and mirror is a pfet_01v8_lvt.

## Bias generator

iref enters a single NMOS diode stacked on a 20 kOhm res_high_po. The pin sits at Vgs + 0.2 V: 0.92 V at tt and 1.00 V at ss_cold, so a source on VDD keeps 0.62 V at the worst corner (sine bench, iref_headroom_v). The diode's gate is vbnc, so the NMOS cascodes hold the folding nodes at the 0.2 V across the resistor (0.20 V at tt, 0.22 V at ss_cold, 0.18 V at ff_hot).

Two copies of the input leg (same device and resistor, gate on vbnc) each carry iref without any feedback, and feed the wide-swing PMOS reference (vbp) and the PMOS cascode gate (vbpc, 0.25 V below VDD through 25 kOhm). A third copy from vbp feeds the wide-swing NMOS leg that makes vbn with its drain at the folding-node level. The generator has no self-biased loop, so it needs no start-up circuit. vbn and vbnc reach the core through 10 kOhm res_high_po line filters that carry no DC current.

## Headroom at ss_cold

| node | figure at ss_cold | needed |
|---|---|---|
| OTA tail Vds | 0.367 V, Vdsat 0.136 V | Vdsat + 50 mV |
| folding node (sink Vds) | 0.220 V | about 0.1 V |
| NMOS cascode Vds at the low peak | 0.35 - 0.22 = 0.13 V | about 0.1 V |
| DDA tail Vds at balance | 0.50 V | about 0.15 V |
| vmc (sink Vds of the Mc replica) | 0.124 V | about 0.1 V |
| stage-1 mirror output Vsd | 0.77 V (0.36 V at ff_hot) | 0.09 V across R plus Vdsat |
| iref pin below VDD | 0.62 V | 0.2 V |

vmc at ss_cold and the mirror output at ff_hot pull in opposite directions: a weaker stage 2 raises cmb, which helps vmc and starves the mirror. Stage 2 is sized (W/L 36) between the two.

## Common-mode loop

Stage 1 has Gm1 = 4 Gm_pair = 47 uS into cmb, with Gm_pair = 1/(Rs + 2/gm) = 1/(60k + 25k) = 11.8 uS for each degenerated pair. Mc is 13.9 kOhm at tt (19.3 at ss_cold, 11.8 at ff_hot), so k = 1 + Gm1 Rc/2 = 1.33. Stage 2 gives gm2 = 0.34 mS per side at 36 uA. With these values the expression of the design review puts the zero at Gm1/(2 pi 2 Cc k) = 3.7 MHz, close to the crossover. The measured loop gain shows no such zero. Its phase is already back near -90 degrees from 2 kHz up, because at the break the stage-1 current flows through Mc and Cc straight into the output node, so we size the loop from the measured curve.

The measured loop gain at tt (cmloop, balanced) has its dominant pole at 71 Hz and then falls at 20 dB a decade with its phase within 5 degrees of -90 from 2 kHz to 8 MHz. It crosses at 4.3 MHz with 3 degrees of lag from all other poles. That is the single-stage behaviour the network is meant to give above its zero. The crossover is 3.7 to 5.0 MHz at the peaks and balanced over the corners, below the 5 to 15 MHz the plan aimed for, because the extra Cc that holds the phase at ff_hot also loads the outputs.

| corner | DC gain at the lower peak | crossover | phase margin |
|---|---|---|---|
| tt | 90.3 dB | 3.7 MHz | 85.5 deg |
| ss_cold | 95.9 dB | 4.2 MHz | 106 deg |
| ff_hot | 74.7 dB | 3.7 MHz | 70.7 deg |

## Mismatch shares of the common-mode error

Each share is a hand estimate from the kit's mismatch constants (sigma of Vth = constant / sqrt(W L), 10.89 mV um for pfet_01v8_lvt and 3.356 mV um for nfet_01v8, 2.06 % um for res_high_po) and the gm/Id of each device at the tt operating point. It is the sigma of the output common-mode offset.

| group | per-device sigma | path to the output | share |
|---|---|---|---|
| DDA pairs, 40/1 | 1.72 mV | offset of each pair halved, two pairs | 1.72 mV |
| DDA split tails, 28/4, gm/Id 9.6 | 0.99 % of 5.3 uA | 0.71 of the tail difference reaches the drains, over 2 Gm_pair | 1.56 mV |
| stage-1 sinks, 40/4, gm/Id 16.4 | 0.44 % of 12.8 uA | current difference over Gm1 | 1.70 mV |
| stage-1 mirror, 8/2 with 40 kOhm | 1.5 % of 2.3 uA | current difference over Gm1 | 1.04 mV |
| level shifters, 30 kOhm and 15.5/4 | 0.73 % of 0.15 V | reference shifter in full, output shifters halved | 1.35 mV |
| total | | | 3.3 mV |

The 20-seed mismatch run of the sine bench at tt gives a worst seed of 6.96 mV against 15 mV, with a sigma of 1.68 mV for the largest error of each seed, which fits a 3.3 mV offset sigma. The plan's 4 mV budget holds, but no group dominates, so halving the error would take about four times the area of every group.

## Noise

The OTA's input-referred noise at 1 MHz is 13.3 nV/rtHz at tt, 11.1 at ss_cold and 15.0 at ff_hot (noise bench). The folding sinks dominate: their gm is 2.4 times that of the input pair, so their channel noise refers to the input at more than the pair's own. With L = 0.5 sinks the figure was 25 nV/rtHz, most of it their flicker noise. The stretch row (15 nV/rtHz) is met at tt and ss_cold and missed by 0.01 nV/rtHz at ff_hot, and the design review's hand estimate of 8 nV/rtHz, which left the sinks out, is missed. A further step would be to run the sinks at a higher current density, which moves vbn and every long-channel device on it.

## Where we left the plan

- rcnet has a vss port. The body terminal of res_high_po must be tied, and the plan's port list had no substrate for it.
- Mc connects the Cc node to the stage-2 gate end (cmg) and not to cmb. The top joins the two nets, so the circuit is the same. With Mc on cmb the loop-gain break between cmb and cmg leaves the path stage 1, cmb, Mc, Cc, outputs closed. That path is positive feedback (stage 1 is non-inverting), so the measured loop gain had right-half-plane poles and its phase margin meant nothing.
- The correction current is 37 uA and each output branch 87 uA, where the plan had 25 and 100. The tail cannot be cascoded, so its current follows its Vds through drain-induced barrier lowering. At L = 2 it still reads 250, 267 and 288 uA at ss_cold, tt and ff_hot, and the correction current, a difference of large currents, only stays within 30 percent when its nominal share is larger.
- The common-mode crossover is near 4 MHz, not 5 to 15 MHz, as explained above.
- The sine bench runs twelve periods and measures the last two. The lossy integrator's own pole (DC gain about 55 into the next stage) decays with about 5 us, and no input phase cancels it together with the fast pole.
- Cf is 1.85 pF, not 2 pF, so that the unity-gain frequency is 2.0 MHz at tt with the source and the finite gain counted (ac bench, 2.01 MHz).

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

## Crossings

`make crossings` runs every bench at four crossings of the specification's ranges: ss at -40 C and 1.98 V with high passives, ff at 85 C and 1.62 V with low passives, ss at -40 C and 1.62 V with low passives, and ff at 85 C and 1.98 V with high passives. Every binding row holds at all four. The worst figures are cm_error 1.34 mV, cm_loop_gain 71.9 dB, cm_phase_margin 72.9 deg, dm_phase_margin 78.9 deg, thd -70.7 dBc, function 1.76 deg and startup 2.89 us, and the correction current stays within 33.4 to 37.3 uA. The target exits non-zero, because it also judges the rows that hold only at tt (function_typ, ugf_typ, cm_line_2f, noise_estimate), whose figures move with the passives, and the stretch noise row, which reads 15.2 nV/rtHz at ff with high passives.
