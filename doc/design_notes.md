# Design notes

Each entry is a design failure met while the blocks were brought up, with its cause and the fix. Figures are from schematic runs at the corner named.

## Reference ladder
- The first enable switches (PMOS W=3, NMOS W=1, L=0.5) dropped 6.4 mV and 4.3 mV, so `vcm` sat 1 mV low. The switches were widened to W=9 and W=2, about 2 mV each and nearly equal.
- With the preset's 20 pF on each tap, `vcm` and `vamp` took 64 to 78 us to settle within 1 mV after enable, against a preset of 32 clock cycles. The system deck showed what this costs; see the start-up notes below for the cause and the boost string that fixed it.

## Comparator
- A cross-coupled pair drawn 2.3 um against 2.0 um gave only 2.8 mV of hysteresis, because the two widths fall in different model bins. The ratio is now set with repeated unit devices (6 against 5), which gives 10.2 mV at tt.

## Bias generator and DAC
- Plain NMOS mirrors erred by up to 2.6% over the corners because their drains follow vdd. Self-cascode units (W=8 L=1 over W=2 L=4) bring this within 0.7%.
- Minimum-length code and enable inverters in the DAC leaked 125 nA at the fast corner. Every enable and code inverter and every clamp now has L=0.5.
- A pfet of W=0.42 and L=20 stopped ngspice at ss with the kit's plain library (negative Pclm). It was shortened to L=8.
- With the default trapezoidal integration the DAC's output current read about 20% low for more than 100 us after a code step. Gear integration removes it, so it is an integration artefact, not a circuit fault.
- The first cut of the DAC gave 117 kHz at code 32 in the range bench at tt, too high to leave code 32 near the middle of the window. The reference mirror was raised to 37 units, which scales every DAC current by the same ratio, and code 32 then read 105.1 kHz (but see the start-up notes below: that window was inside an overshoot).
- A 100 MOhm resistance across the bench's reference source added 12 nA (1.2%). The block benches use 1 GOhm.

## Start-up of the whole circuit
Figures in this section are from the system deck at tt on the schematic, or from shorter copies of it (the first 60 to 700 us) that saved the internal nodes named.

- The first system runs ended their search at code 31 with `vi` at 97.3 kHz, and the envelope overshot by 120% (`env_overshoot_pct` 119.6, row at most 20%). After `run` rose, the amplitude first fell from 100 mV to 64 mV within half a period, the amplitude loop pulled `vctrl` from 0.73 V to 0.26 V, and the envelope then grew to 218 mV before it settled near 700 us. The search judged its first codes during this swing.
- Cause one, the reference ladder: with the timing capacitors on its taps through the preset, the ladder had not settled when `run` rose 32 us after `en`. `vcm` sat 41 mV low and rose by that much within 3 us of `run`, which the oscillator took as a step on its state. Fix: a boost string of a quarter of the main resistance, with its own tap switches, is switched in only while `en` is high and `run` low. The ladder bench now gives the preset taps settled to 1 mV 15.8 us after enable at tt (17.6 us at slow, 14.2 us at fast), and 0.04 mV of error when `run` rises. Alone, this left the search at code 31 and 97.3 kHz, and the overshoot at 104%.
- Cause two, the bottom plate of the integrating capacitor: the preset held `vctrl`, but the node `vb` under the capacitor settles through a diode of about 3 MOhm, about 40 us against 12.3 pF. When `run` let `vctrl` go, the rest of that settling (38 mV) moved `vctrl` down within 1 us. Half-size dummy switches on `vctrl` changed nothing, which ruled out the switches' channel charge. Fix: during the preset, `vb` is held at a replica of its balance voltage (eight copies of its diode on eight bias units), and the replica of `vctrl0` turns off about 1 us after `run` rises, so that `vc0` holds while the switches open. The step at `run` fell from 37 mV to 4 mV.
- Cause three, the balance point: `vctrl0` gave a loss equal to the excess conductance, but the regulated loop settles at a `vctrl` about 0.09 V higher (0.823 V against 0.735 V), because the VDTA's excess phase adds negative conductance at `vi`. The VDTA AC bench gives lags of 0.33 and 1.06 degrees in its two transconductors at 100 kHz, which at 13 uS is about 0.3 uS. With the replica tail at 1.25 times the balance current, the envelope rose to 115 mV before it settled at about 102 mV. The replica now runs at 1.375 times the balance current, which gives a `vctrl0` of 0.826 V in the loss and excess bench at tt.
- The range bench measures 180 to 360 us after enable. Before these fixes that window lay inside the overshoot, so its frequencies read high (105.1 kHz at code 32 against about 97.6 kHz at the regulated amplitude).

## Simulation time
- The system deck with a pulse clock took 30 to 38 min at tt, because each corner of the 1 MHz pulse forced the time step down, about 52 time points per microsecond. The clock source is now a 1 MHz sine that the kit's input buffer squares, as a crystal oscillator's output would be, which halves the time.
- The system deck runs at `reltol=3e-3`, which halves the time again. In a 62 us copy of the deck at tt, `vi - vcm` and `vq - vcm` agreed with a run at the default `reltol=1e-3` within 0.7 mV at every point compared, 8 us after `run` rose. A run with `chgtol=1e-13` was as fast but moved the crossings by 0.1 us, and was not taken.
- Sharing one cascode among the units of each DAC group (their drains are one node) took the DAC from 612 to 352 devices and the CPU time of a 300 us copy of the system deck from 114 s to 85 s at tt.
- A step limit of 200 ns instead of 100 ns took that copy to 74 s, and its `vi` crossings drifted by only 0.05% at tt. In the full configuration run, though, the fast corner's envelope jumped by up to 60% within two cycles, again and again, and the amplitude loop row failed (63% overshoot, t90 122 us). The same deck with 100 ns at the same code scale gave 2.9% and 41.7 us, and with 200 ns at the earlier code scale 37.6% and 424 us, so the step, not the circuit, made the jumps. The system deck keeps 100 ns.

- With the track-and-hold detector of the amplitude loop, a system run at one corner no longer finished within 40 minutes when eight ran side by side. Copies of the system deck cut to 0.25 ms at tt, four at a time, took 262 s of CPU with the extracted core and both detectors, 205 s with the negative detector taken out, 257 s with the core's schematic and both detectors, and 190 s with the schematic and one detector. Each detector's hold window is a cascade of logic edges twice a period, and the solver's step must climb back to 100 ns after each, so the second detector costs about 28% and the extraction about 2%. On the same copy, `trtol=14` took 314 s, `reltol=5e-3` 311 s, `vntol=1e-5` with `abstol=1e-11` 324 s, and 20 fF on each logic node of the detector (slower edges) 330 s. None was taken.
- The system deck now ends 350 us after the re-enable (1.75 ms in place of 1.95 ms), about 10% less time. The re-enable's figures read the last 100 us as the settled amplitude.
## Trim range
- With the reference mirror at 37 units, the search ended at code 34 at tt, 58 at slow and 22 at fast, and two of the ten mismatch samples at slow ran out of range at code 63 (one of them at 98.6 kHz). Code 63 gave only 103.3 kHz at slow, and code 0 gave 77.1 kHz at fast, so the window sat high in the DAC's range. The reference mirror now has 35 units, which raises every DAC current by 5.7% and moves the codes down by about four steps. The bias currents of the VDTA benches follow the DAC (0.805, 1.178 and 1.710 uA at codes 0, 26 and 63 at tt).

## Trim search: the first count
- With code 32 forced from power-up and `run` at 60 us (a copy of the range bench), the frequency over the 4th to 20th periods after `run`, the span of the first count, read 101.96 kHz at tt against 102.13 kHz over a span 290 us later (0.16% slow), 86.39 against 86.70 kHz at slow (0.35%) and 113.54 against 113.68 kHz at fast (0.12%). The envelope still sags after `run`, and the frequency follows it. One count is 0.63%, so a chip whose right code is 31 and whose code 32 lies within a third of a count of the target could keep bit 5 and end at 32.
- Fix: when the search ends at 32, the logic counts code 32 once more, with the amplitude settled, and keeps 32 only if that count reads slow. At the trim frequencies of tt (f(code) near 1.1% a step), a search that ends at 32 runs 32 + 3 + 40 us of preset, synchronisation and wait, then counts of about 160, 141, 150, 155, 157, 159 and 160 us (codes 32, 48, 40, 36, 34, 33 and 32 again), about 1157 us in all. A second count after a search that ends at 31 would follow trials at 16, 24, 28, 30 and 31, all slower than 100 kHz (about 184, 172, 165, 162 and 160 us), and end near 1230 us, past the 1200 us of the function row; it is not needed, since the first count's error is slow at all three corners and bit 5 was then judged fast in spite of it.

## Amplitude step bench and the integrating capacitor
Figures here are from the amp_step bench (code 32, schematic), run alone with `signoff sim` at the corner named.

- The kick was first timed by the kit's sky130_fd_sc_hd__dfxtp_1 cell, clocked by the buffered `sq` with D tied to the bench's arm signal. Its output followed its clock after the kick, and in one run stepped at 259 us, while D was still low, with trapezoidal and with Gear integration and with a kit buffer after it. The cause was not traced. Each toggle was a further kick, and the first reading (a kick of 29%) was wrong. The bench now uses ngspice's digital flip-flop between bridges, followed by a kit buffer, and the kick steps once.
- The first reading of the recovery took the ratio of the swing back to the kick as the log decrement of a type-1 second-order loop, and read 43.8 degrees at tt. The amplitude loop is type 2: its zero makes the envelope swing back past its settled value even when the loop is well damped. Read as a type-2 loop, the same run gave a damping of 0.61 and 59.6 degrees, against 59.4 degrees from the agc_ota AC bench at tt.
- Taking the kick from the first two cycles after it, extended back to the kick's instant, read 67.5 degrees in that run. The peak detector samples once a period, so the envelope holds for about the first cycle after the kick, and that extension overstated the kick. The bench takes the first whole cycle after the kick, which can only read the margin low.
- With the kick 440 us after `run`, slow read 40.1 degrees, but the envelope was still creeping up by about 1% in 100 us when the kick came, and the settled value taken before the kick was wrong. The kick now comes 940 us after `run`, and the measurement fails if the envelope drifts by more than 0.5% over the 200 us before the kick. At slow it still creeps by about 0.2% in that span (tt and fast wander by 0.1 to 0.2%), so the straight line fitted over that span is carried on as the settled value through the recovery. With 12.3 pF of integrating capacitor this read 62.5 degrees at tt, 48.3 at slow and 65.4 at fast: slow missed the project's row of 50 degrees. The agc_ota AC bench gave 58.1 degrees at slow; it leaves out the peak detector's sampling.
- Fix: the integrating capacitor went from 12.3 pF (78 by 78 um) to about 19 pF (97 by 97 um), which moves the zero from 0.99 to 0.64 kHz at tt, under a quarter of the 2.64 kHz crossover, while the proportional path keeps the crossover where it was. The amp_step bench then read 70.5 degrees at tt, 67.5 at slow and 68.0 at fast, and the AC bench 66.1 degrees at tt. Seven units in place of five in the proportional pair, tried at tt with the earlier bench, read 58.0 degrees against 59.6, and was not taken.

## VDTA matching and the trim window
The untrimmed frequency spread by about 5 to 6% (one sigma) with mismatch. The range bench at slow over the ten fixed-seed samples gave a mean `f_code32_khz` of 87.83 kHz and a sigma of 3.26 kHz (3.7%) before the changes below. To find its sources, each device's threshold was offset by 1 mV through a source in series with its gate, and the change of sqrt(gmF gmS) (or of `ibf` and `ibs`, read by `.sens`) was weighted with the kit's threshold mismatch (5.5 mV um for nfet_01v8_lvt, 10.9 mV um for pfet_01v8_lvt, 3.4 and 5.9 mV um for the standard devices) over the square root of each device's area. This was run at ss, 1.62 V, 0 C with high R and C, code 32, in short decks in the build folder.

| Source (one sigma of the frequency) | Before | After |
|---|---|---|
| VDTA output mirrors (top and bottom) | 2.4% | 1.3% |
| VDTA pmos bias diode and its reference | 1.9% | 0.3% |
| VDTA level shifters and their bias | 2.0% | 0.5% |
| VDTA pair units | 1.1% | 0.5% |
| VDTA, all devices | 3.8% | 1.5% |
| bias_gen, the p mirror that gives `idac` | 3.0% | 0.4% |
| bias_gen, input diode and sinks | 1.2% | 0.95% |
| bias_dac, sinks, reference and arrays | 1.3% | 0.8% |
| Bias chain, all devices | 3.5% | 1.3% |

The largest terms were the current ratios of mirrors in weak inversion, where a threshold offset moves the current by 1/(n UT), about 3% per mV. The loop of level shifters and pair units set the pair current directly as the review expected, but the output mirrors, the pmos bias diode of the shifters and the bias generator's 4 by 2 um mirror to `idac` moved it as much or more.

- Every matching device of the VDTA was made about four times larger with its W/L kept. At slow with the full 100 mV swing this left the n pair units only 34 mV above saturation, because pfet_01v8_lvt at L = 2 um has a 25 mV higher threshold than at 1 um and the p shifters lifted the n gates by that. Wider p shifters (32 by 4 um) and longer n shifters (3 by 18 um) move both pair gates down by about 20 mV and give 61 mV at code 63 of the old window and 50 mV at code 63 of the new one (ss, 1.62 V, 0 C, high R and C, 1.865 uA).
- n rose from 0.76 to 0.84 and the third harmonic from 1.0 to 1.2% (vdta_dc and vdta_ac, tt), because the larger pair units ran at a lower inversion level. The degeneration resistors went from l = 12 to l = 30, which gives n = 0.75 and 0.77% at tt.
- The larger mirrors and pair units added about 3 degrees of lag to each transconductor (vdta_ac, tt: -3.3 and -4.0 degrees). The lag of a weak-inversion mirror node grows with its area, and its mismatch falls only with the square root, so the mirrors were sized as a compromise and the rest is cancelled. A capacitor from `vq` into one output mirror of gmS gave it a lead, but its second harmonic rose from 0.02% to 1.05%, because the injected current drew the mirror diode near cut-off at the low end of the pair current. Splitting it between the top mirror of pair 1 and the bottom mirror of pair 2 gives 0.08%.
- gmF's lead capacitor had sat on `vif`, behind the preset switch. At 2.2 pF, the switch's resistance (under 10 kOhm) would add about 0.8 degree of lag at slow, and the 100 mV step of `vif` when `run` rises would put a 10 mV charge step on `vq`. It now sits on `vi`, and vdta_ac drives `vi` with gmF's input, as the preset switch does while `run` is high.
- A capacitor between `vi` and `vq` moves gmF's lag onto gmS and leaves the loop's excess phase unchanged. It sets the quadrature, and the lead into gmS's mirrors sets the excess phase, which the amplitude loop's preset assumes. Both leads keep vdta_ac at -0.25 and -1.95 degrees at tt, a loop excess phase of 2.2 degrees, the same as the first cut once its lead capacitor's share on `vi` is counted. With the largest mirrors tried (32 by 2.8 um on top), the leads had to cancel 12 degrees and the excess phase ran from 1.0 degree at slow to 3.7 degrees at fast, because the MIM leads follow the cap corner and the mirror lags do not. With the mirrors now used it runs from 1.55 to 3.1 degrees, against 2.2 at every corner before.
- Self-cascode sinks of four times the area, tried in bias_gen, did not copy the smaller units: the other outputs fell to 0.70 uA (bias_dac_dc, tt), and `idac` rose by 41% when only its sinks grew. Every n group of bias_gen now has twice as many units of the first shape at half the current, and the other outputs stay at 1.00 uA.
- With the n pair units' bodies at `vss`, gm fell from 13.2 to 4.5 uS at slow, because their sources sit near 0.8 V. With the n shifters' bodies at `vss`, gm rose to 19.3 uS and the shifters' gain fell to about 0.8, so the two pairs of each transconductor would see unequal drives. Both keep their isolated wells.

With these changes the range bench at slow over the ten fixed-seed samples gives a mean `f_code32_khz` of 88.30 kHz and a sigma of 1.88 kHz (2.1%), against 3.7% before. The share estimates above add to 2.0%.

### Trim window
The larger VDTA, its lead capacitors and the degeneration moved the window, and the range had no room for the mismatch spread. The DAC's base went from 56 to 52 units, which raises the largest current step to 1/52 (1.92% in bias_dac_dc) and so the largest frequency step to 1.42% at tt and fast and 1.44% at slow with n from vdta_dc (0.738, 0.738 and 0.750 over the new code 0 to 63 currents). The DAC's reference went from 35 to 31 units, which puts 100 kHz between codes 25 and 26 at tt (range bench, tt: 74.74, 105.80 and 130.28 kHz at codes 0, 32 and 63). The range bench gives, on the schematic and without mismatch:

| Crossing | Code 0 (kHz) | Code 32 (kHz) | Code 63 (kHz) |
|---|---|---|---|
| tt | 74.74 | 105.80 | 130.28 |
| slow (ss, 1.62 V, 0 C, high R and C) | 61.86 | 88.40 | 109.57 |
| slow_hot_low (ss, 1.62 V, 70 C, high R and C) | 60.04 | 85.34 | 105.44 |
| fast_hot_low (ff, 1.62 V, 70 C, low R and C) | 81.35 | 116.03 | 141.64 |
| fast_cold_high (ff, 1.98 V, 0 C, low R and C) | 95.42 | 134.36 | 164.04 |
| ss_lowrc_cold (ss, 1.62 V, 0 C, low R and C) | 83.41 | 123.65 | 145.21 |
| ss_lowrc_hot (ss, 1.62 V, 70 C, low R and C) | 80.72 | 118.83 | 143.86 |
| ff_highrc_cold (ff, 1.98 V, 0 C, high R and C) | 69.40 | 96.44 | 117.58 |
| ff_highrc_hot (ff, 1.98 V, 70 C, high R and C) | 63.92 | 89.40 | 109.29 |

Three sigma of the spread (6.4% with the slow sigma) would need code 0 under 92.1 kHz and code 63 over 108.5 kHz at every crossing. Two crossings fall short: code 0 at fast_cold_high is 95.42 kHz, 2.7% under 98 kHz (1.3 sigma), and code 63 at slow_hot_low is 105.44 kHz, 3.4% over 102 kHz (1.6 sigma). The window was centred between these two. Holding three sigma at both would need a range about 6% wider, which a 6-bit DAC with steps under 1.5% cannot give at n near 0.75.

The VDTA at the new DAC currents (0.843, 1.265 and 1.865 uA at codes 0, 26 and 63) gives:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| gm at codes 0, 26 and 63 (uS) | 10.71, 14.62, 19.24 | 10.05, 13.79, 18.24 | 10.93, 14.92, 19.63 | vdta_dc |
| n | 0.738 | 0.750 | 0.738 | vdta_dc |
| Lag of gmF and gmS at 100 kHz (deg) | 0.22, 1.80 | -0.23, 1.64 | 0.71, 2.17 | vdta_ac |
| Third harmonic of gmF and gmS at 100 mV (%) | 0.69, 0.80 | 0.72, 0.89 | 0.34, 0.42 | vdta_ac |
| Second harmonic of gmF and gmS at 100 mV (%) | 0.05, 0.24 | 0.03, 0.10 | 0.89, 1.14 | vdta_ac |
| Supply current at code 26 (uA) | 9.79 | 9.28 | 10.32 | vdta_dc |
| Supply current with en low (nA) | 3.8 | 3.3 | 22.1 | vdta_dc |

A negative lag is a lead. The n pair units have 50 mV of headroom at code 63 at slow with the full swing, the least of any device.
## Amplitude loop: detector kick, offset and preset
Figures here are from the peak_detector, agc_ota_ac and loss_excess_dc benches (schematic, `signoff sim` at the corner named), from DC decks of the agc_ota and of the loss and excess pairs with mismatch at slow (ten seeds, outside the configuration), and from copies of the system deck cut to 0.075 to 0.6 ms with `vctrl` saved.

- The detector's first stage held the last positive peak and its track switch closed onto `vi` at `vi`'s negative peak, so 200 fF charged to the positive peak stepped `vi` by about 2 mV once a period, and the second harmonic set the THD. The detector bench drove `vi` through 10 kOhm, which absorbed the step. The bench now drives `vi` and `vq` as the oscillator does, with a sine current into 20 pF and 1 MOhm for DC, and compares `vi` with an undisturbed copy: the step at the switch's closing read 2.04 mV at tt, 2.21 mV at slow and 1.77 mV at fast. A first version of that drive left `vq` on its 10 kOhm source, which delayed `vq` by 7 degrees and read `err_mv` 3.8 mV low; both nodes are now driven alike.
- Fix: the first stage tracks `vi` all the time except a hold of about 0.5 us that starts when `vq` crosses `vcm` (at `vi`'s peak). A 125 nA unit discharging about 55 fF times the hold, and the second stage takes the sample inside it. `vi` has then moved by only a few millivolts when the switch closes again, and the step read 0.07 to 0.12 mV at the three corners, with `err_mv` within 0.2 mV. The final detector reads `err_mv` 0.29, -0.09 and 0.43 mV and a step of 0.12, 0.16 and 0.09 mV at tt, slow and fast.
- The amplitude sat 5.5% high at tt because the integrating OTA had 5.9 mV of systematic offset: its input pair and plain mirror saw drain voltages 0.4 V apart (the mirror diode near 0.41 V, `vctrl` near 0.82 V). Under mismatch at slow the offset spread over about -4 to +9 mV, mostly from the lvt p input pair, whose threshold mismatch at 64 um2 read twice that of a standard n or p device. A cascoded p-pair version cut the systematic part but not the spread, and a standard p pair collapsed its tail at slow (the tail node reached vdd). The OTA now has an n pair (8 by 4 um) on a long p mirror (8 by 8 um), with a tail of three quarters of a unit so that its gm stays near the old one. The DC deck reads -1.0 mV at tt and 1.1 mV at slow, and 0.1 to 3.9 mV over the ten seeds at slow. The agc_ota AC bench then read a crossover of 3.28 kHz, a zero of 0.49 kHz and 68.5 degrees at tt (2.64 kHz, 0.64 kHz and 66.1 degrees before), because the old offset had also unbalanced the proportional path's diode and lowered its gain. A 16 by 4 um pair put 180 fF on `vpk` against 14 fF before, and was not taken; the 8 by 4 um pair adds about 90 fF, so the first hold capacitor went from 200 to 300 fF to keep a sample moving `vpk` about two thirds of the way.
- The new mirror's 1 pF of gate floated up to vdd while disabled and was discharged at 5 nA after enable, so it had not settled when `run` rose, and the integrator pulled `vctrl` down by 30 mV within 10 us of `run`. The mirror's source now opens and its gate is pulled low while `en` is low, and the step at `run` fell to 5 mV.
- Without the detector's kick the loop needs more loss at code 32: a system copy at tt rose from 97 to 117 mV before the loop caught it, with `vctrl` climbing from 0.819 V (preset) to 0.86 V. At slow it needed about 0.03 V more than the preset. The vctrl0 replica now runs at 1.5 times the balance tail in place of 1.375, which gives a `vctrl0` of 0.856 V in the loss and excess bench at tt, and `gl_preset_us` of 1.59, 1.50 and 1.69 at tt, slow and fast (1.49 at tt before).
- The gl/gx ratio at the preset spread by 5.9% (one sigma) over ten seeds at slow, mostly from the 8 um2 mirrors that set the gain of the excess pair and the loss pair's output and tail mirrors. These are now 32 to 64 um2, and the spread fell to 3.7%.
- The first system run of the new detector at fast with 1.62 V read an amplitude of 80.8 mV, 1.43% THD and 113% overshoot. A system copy to 0.13 ms showed `vpk` falling from 0.896 to 0.700 V at 78 us: as `c` fell slowly through the gate's threshold, the hold timer's node recharged within 50 ns, the gate saw both inputs high, and a hold window opened at `vi`'s negative peak. The proportional path then took 0.4 V off `vctrl` and the envelope grew to 170 mV. The timer now recharges from a 62 nA source, about 0.8 us to mid-rail, so the window can open only on a rising `c`, and the same copy kept `vpk` within 0.895 to 0.898 V.
- With these changes the system deck at tt (`signoff sim`, no samples) read `amp_mv` 98.97, `thd_pct` 0.42, `h2_mv` 0.354, `h3_mv` 0.223, `env_overshoot_pct` 2.9, `t90_us` 41.8 and `idd_ua` 25.31, against 105.5, 0.99, 0.98, 0.32, 2.3, 41.8 and 25.0 before. The amp_step bench at slow (code 32, nominal) shows the envelope creeping from 84.9 mV just after `run` to 90.8 mV at 1 ms, against 89.8 mV of `vamp - vcm`, and read `pm_deg` 65.7 (67.5 before); at tt it read 73.6 (70.5 before). At fast with 1.62 V the system deck read `amp_mv` 87.6 and `thd_pct` 1.59, with `h2_mv` 1.39 and `h3_mv` 0.05. Folded over a period, the residual there is a smooth second harmonic with no step. DC decks at the same condition give under 1 nA of second-harmonic current from the excess pair, the loss pair and the preset switches at 88 mV peak, against about 26 nA that the residual needs, so that second harmonic comes from another block.
- The system post stops with "fewer than 16 periods of vi before the first code change" in these runs, because the code reads 0, not 32, just after `en` rises. The figures above come from the same post with the first-count figure left out.
- Six of the ten slow mismatch samples were run as copies of the system deck cut to 0.45 ms (seeds 1 to 6, the netlist of this revision, with the logic's search). None had settled: `vi` still crept by 1 to 4 mV per 100 us at the end, with `vctrl` still rising. At the end the amplitude read 95.4, 89.3, 105.6, 94.7, 111.2 and 108.7 mV against 90 mV of target, and no cycle before the end exceeded the last by more than 1.8%. In the same runs the peak of `vi` stood 4 to 17 mV above `vcm` + 90 mV, and the mean of `vi` sat -5 to +7 mV from `vcm`. The detector compares the positive peak of `vi` with `vamp`, which is referred to `vcm`, so an offset of `vi`'s own mean (set by gmF's input offset) goes straight into the amplitude. The agc_ota offset over ten seeds (0.9 to 3.4 mV at slow, `vctrl` at 0.91 V), the ladder's `vamp - vcm` (89.0 to 90.3 mV over six seeds) and the detector's bench error (-0.19 and -0.37 mV over two seeds) are each too small to explain the spread.
- Fix: the loop now regulates the peak-to-peak amplitude. A second copy of the detector, with `vq` and `vcm` swapped at its comparator, samples `vi`'s negative peak into `vpn`, and the ladder has a tap `vaml` one unit below `vcm`. The integrating transconductor became a differential-difference stage: pair A compares `vpk` with `vamp` and pair B compares `vaml` with `vpn`, both into the one long mirror, so the integrator holds `vpk - vpn` at `vamp - vaml` and the mean of `vi` drops out. Each pair runs on half of the old tail (three units of an eight-unit diode, 4.7 nA), so the integrator's gain for the amplitude is unchanged. The proportional path still compares `vpk` with `vamp`; in steady state its output is a fixed offset that the integrator absorbs. The second detector has its own 1 uA bias (`ibn`) from bias_gen. Block benches at tt: `err_mv` 0.41 and `errn_mv` -0.62, a step of 0.15 and -0.18 mV in `vi` as each track switch closes, `pm_deg` 68.4 at a crossover of 3.27 kHz in the agc_ota AC bench (68.5 and 3.28 before), `vcm_minus_vaml_mv` 99.77 in the ladder bench. At slow and fast the detector bench reads `errn_mv` -0.39 and -0.78.
- The negative detector's first stage was first held at `vaml` while `run` was low, like its second stage. `vi` is preset to `vamp`, so when the track switch closed after `run` rose, 300 fF 200 mV below `vi` would pull `vi` down by about 2.9 mV. The first stage of each detector is now held at `vi`'s preset level (`vpre`, which is `vamp` for both), and only the second stage at its reference.
## Drawn core (vdta_core)
The drawn core holds the VDTA's transistors, its phase-lead capacitors and both timing capacitors. `make layout` draws it with `layout/vdta_core.tcl` into build/layout/vdta_core.gds, and `make layout-png` draws doc/vdta_core_layout.png from it outside CI. The script places the kit's generated devices from a table at its top (one row a device, with its size and its four nets) and a list of placement rows, so a change of size or of a connection is a change of one table row. A device that the table holds and the rows do not place stops the build. The schematic is spice/vdta_core.spice, the VDTA netlist with its wire estimates taken out and the 32 capacitor units added.

![vdta_core layout](vdta_core_layout.png)

The timing capacitors sit above the transistors as 32 units of 25 um square in an array of 8 columns and 4 rows inside a ring of 28 dummies. Each column holds one capacitor and the columns run C1, C2, C1, C2, C2, C1, C2, C1, so both share the array's centroid. A metal5 stripe runs down each column to the metal4 bus of its capacitor under the array, and every bottom plate joins one metal3 sheet at `vss`. The dummies' top plates are tied to their bottom plates.

The transistors sit in seven rows below the array, from the bottom: the input bias mirror with its split references, the isolated n followers, the bottom output mirrors, the p followers and p pairs with the degeneration resistors, the isolated n pairs, the p bias mirror, and the top output mirrors with the output cascodes and the phase-lead capacitors. gmF is drawn left of a central bundle of vertical metal2 spines and gmS is its mirror image on the right. Each unit mirror is interdigitated with its reference, with dummies at the ends of the mirror rows. Devices whose gate is longer than it is wide are turned a quarter turn. Every device has its own guard ring. An n device whose body is its source sits in an isolated p-well, one deep n-well for each body net with its n-well ring tied to `vdd`, and a p device whose body is not `vdd` has its own n-well.

Each row's terminals rise on metal2 stubs to one metal3 track a net in the channel above the row. Ports and nets of both halves meet on the central spines, where the ports are labelled. A net of one half that spans several rows gets its own metal4 spine over its devices, near the middle of its terminals, and gmS takes the mirror of gmF's spine. Signal tracks alternate with quiet ones (supplies, biases and enables). The follower outputs and the mirror gates take the lowest tracks, their vias sit at the top of each device, and on a turned device the more sensitive of drain and source takes the top strip. These rules come from the lag measurements below.

| Figure | Value | Run |
|---|---|---|
| area | 109,441 um2 | `signoff run signoff/vdta_core.toml`, vdta_core.area_um2 |
| wiring capacitance | 4,295 fF | same run, vdta_core.wiring_fF |
| lag of `vq` behind `vi` at 100 kHz, tt / slow / fast | 90.08 / 89.34 / 90.83 deg | same run, core_phase bench on the extracted core |
| lag on the schematic, tt / slow / fast | 89.41 / 88.69 / 90.14 deg | `signoff sim signoff/vdta_core.toml core_phase --corner tt,slow,fast --schematic` |
| negative conductance of the core at `vi`, 100 kHz, tt / slow / fast | 0.48 / 0.17 / 0.89 uS extracted, against 0.49 / 0.24 / 0.83 uS for the 21 um leads on the schematic, and 0.49 / 0.18 / 0.96 uS extracted with the 1 um cascode replica ("VDTA second harmonic at the fast corner") | AC deck of the core alone, outside the configuration |

The core_phase bench drives `vi` through 1 kOhm and `vif` from `vi` through 5 kOhm (the preset's gate), feeds the biases from 1.265 uA sources (the DAC at code 26, tt), feeds `vcm` through 220 kOhm with 4 pF as the ladder does, and loads `vq` with 1 pF of gate. A servo on the drive's DC level holds `vq` at `vcm`. Because it moves `vi` and `vif` together, it leaves the ratio of `vq` to `vi` untouched. On the final layout, the preset's own transmission gate in place of the 5 kOhm moves the lag by under 0.01 degrees.

The lag was first centred with gmF's phase-lead capacitors at 18.5 um and `vcm` fed from 10 kOhm and 20 pF, which read 90.85 / 90.26 / 91.41 degrees extracted at tt / slow / fast. Feeding `vcm` as the ladder does and the biases at the DAC's code-26 current put fast at 91.44 degrees, only 0.06 inside the limit. Widening the two lead capacitors to 20.5 um (in the netlist and the script) took about 0.7 degrees off at every corner, which centres the three corners in the 88.5 to 91.5 degree window with at least 0.74 degrees to spare (the run in the table above).

Failures met while drawing:
- With the drawn core in the system deck, the envelope ran away after `run` rose at every corner (tt: from 100 to 550 mV peak within 250 us, then 80 mV with a wobble after the search, `env_overshoot_pct` 618, trim code 19 and 88.7 kHz, in a `signoff sim` run at tt, slow and fast on the extracted core). Copies of the system deck cut to 0.25 ms showed that the schematic core settled near 104 mV with or without the second detector, and the extracted core ran away with or without it, so the cause was the extraction. An AC deck that drives `vi` of the core alone (the core_phase bench's drive without its source resistance) and reads the real part of the admittance at 100 kHz gave a negative conductance of 0.49, 0.24 and 0.83 uS on the schematic at tt, slow and fast, and 0.95, 0.61 and 1.37 uS on the extracted core. Removing the extracted capacitance of one net at a time put nearly all of the difference on gmS's follower outputs and mirror gates (0.02 to 0.07 uS each), the same wiring that had added lag to gmF. The core_phase row reads gmF's lag alone, so gmS's extra lag had gone unseen, and the loop's preset and range were set for the schematic's conductance. gmS's two lead capacitors went from 21 to 24.5 um, which gives 0.48, 0.17 and 0.89 uS on the extracted core. The cap's outline in the script now keeps 1.1 um above and below its plate, because the taller cap first put its bottom plate 0.5 um from the channel's metal3 (capm.2b_a, capm.11). A rectangular 21 by 28.6 um cap of the old height, tried first, shorted `vq` to `vdd` in LVS through its wider footprint and was not taken. `signoff run signoff/vdta_core.toml` then passed with an area of 109,054 um2, 4,294 fF of wiring and a lag of 90.03, 89.30 and 90.70 degrees at tt, slow and fast.
- Magic's `move by` did not take the x offset of a generated device ("Coordinate value cannot be parsed"), so the devices landed on one column. Devices are now moved with `move to`, from their lower-left corner.
- The generator's lower gate pad on a 0.15 um gate (0.29 by 0.23 um) is under the metal1 minimum area, so Magic and KLayout both flagged met1.6. The script grows the unused pad. The n-tap of each deep n-well ring first failed li.5 and li.6, and the stacked via3 and via2 pads failed the metal3 minimum area. Both pads were enlarged.
- With the generator's full metal4 top plates, the extraction added 1.1 pF from each of `vi` and `vq` to `vss`, because it counts metal4 over metal3 inside each unit in parallel with the MIM itself. Physically the MIM's own top plate shields that field. The plates' metal4 now covers a fifth of each unit (ccov 20).
- The first array was a checkerboard, with two stripes a column, each crossing units of the other capacitor. The extraction gave 261 fF from `vi` to `vq`, which took about 0.7 degrees off the lag at tt (90.42 against about 91.1 with the coupling removed). The array is now made of whole columns.
- On the first VDTA netlist, with every spine in the central bundle, the extracted core lagged 0.7 degrees more than the schematic at tt (90.96 against 90.29). Removing the wiring capacitance of one net at a time from the extracted netlist showed that the follower outputs (`f_pos_down`, `f_pos_up`) and the output mirror gates (`f_top1`, `f_bot2`) carry nearly all of it, because the followers run at about 0.34 uA and a few tens of fF matter there. Local metal4 spines took 0.17 degrees off.
- The settled VDTA netlist has larger units, split mirror references and new phase-lead capacitors. Its gmS capacitors were first drawn with only their terminals mirrored, so the top plate's metal4 lead crossed the bottom plate's own metal4 strip, and LVS found `s_top1` and `s_bot2` on `vq`. The cells are now flipped. The slot widths then took the gmS twin's sides the wrong way round, which put two metal2 stubs 0.11 um apart beside those capacitors (met2.2).
- On the settled netlist the first drawing lagged about 1.0 degree more than the schematic at every corner, so fast read 91.76 degrees against the limit of 91.5. Part of it is the wells, which the schematic does not hold: the n-wells of the p followers put about 49 fF from `f_pos_up` to `vss`, and the isolated p-well of the n followers about 37 fF from `f_pos_down` to `vdd`. The rest is wire. Splitting the isolated row so that the followers sit beside their sinks and the pairs beside their mirrors, clustering each follower's sink, source and off switch, giving those nets the lowest tracks and the shortest stubs, moving the output cascode into the output mirror row and tightening the deep n-well margin and the device gaps brought fast to 91.41 degrees. Wider track pitch (1.8 um) and plain alphabetical tracks both made it worse.

## Amplitude loop at the corners with the drawn core
Figures here are from the full run of `signoff run signoff/imagquad.toml` at revision 6af6db5 (the extracted core, every other block on its schematic; the values are in build/signoff/imagquad/spec/values.csv of that run), from the loss and excess bench run alone at tt, slow and fast, and from copies of that run's system decks at tt, slow and fast cut to 0.3 to 0.4 ms, with `vctrl`, `vpk`, `vpn` and the agc_ota's internal nodes saved.

- At tt the loop does what it should: `amp_mv` 99.80, `thd_pct` 0.28 and `env_overshoot_pct` 2.3. The preset puts `vctrl` at 0.849 V, and the loop settles near 0.845 V at code 32.
- At fast the envelope overshot by 48.8% (row at most 20). The preset puts `vctrl` at 0.790 V when `run` rises (the loss and excess bench gives a `vctrl0` of 0.786 V), and the loop needs about 0.875 V at code 32. The envelope grew from 107 to 161 mV within 120 us of `run`, while `vpk - vamp` reached 52 mV and the integrator slewed at its limit, 9.4 nA into 19 pF (0.5 mV/us). The search then ran on a falling envelope, and after the bench's re-enable the envelope reached 149 mV again.
- At slow the envelope sagged instead. The preset puts `vctrl` at 0.897 V (gl 1.50 uS against gx 0.99 uS in the loss and excess bench), and the loop settles at about 0.82 V at code 32. After `run` the envelope fell from 88 to 74 mV within 20 us and came back to 89 mV only about 1.1 ms later. With `vpk - vamp` and `vaml - vpn` both near -15 mV, the integrator's two pairs (4.7 nA tails, about 0.07 uS each) give about 2 nA, so `vctrl` fell by only about 0.1 mV/us. The amp_step bench at slow therefore stopped on its own check (the envelope drifted by 3.87% before the kick), and two of the ten slow mismatch samples read 83.4 and 83.6 mV (row at least 85), because the amplitude is read while it still creeps. In sample 8 the re-enable's sag (to about 60 mV) was read as a 33.4% overshoot over a low settled value.
- The cause at both ends is the preset. The replica sets `vctrl0` at 1.5 times the loss tail at which gl equals gx, which is right at tt, where the VDTA's negative conductance at `vi` is about 0.48 uS. That conductance comes from the transconductors' excess phase and grows with gm and frequency: 0.17, 0.48 and 0.89 uS at slow, tt and fast at 100 kHz (the core's AC deck), more at code 32 at fast (about 114 kHz). The loss that the loop needs is then about 1.2, 1.5 and 2.0 times gx at slow, tt and fast, against the replica's fixed 1.5. The loop's own pace cannot make up for it: its zero at 0.5 to 0.6 kHz sets a tail of about 300 us, and more integrator gm would move the zero up unless the 19 pF grows with it.
- Tried and not taken, each on the same three copies: (1) an attack path in the agc_ota, a pair of 8 by 4 um on 250 nA whose `vpk` side feeds a diode above a 137.5 nA threshold source, so that it adds up to about 110 nA into `vctrl` once `vpk` stands about 7 mV above `vamp`, with its tail switched on by `run`. The tail node's step at `run` kicked `vpk` down by 94 mV through the pair's gate, and `vctrl` fell to 0.43 V at tt. (2) The same pair at 4 by 2 um with its tail on whenever `en` is high: the fast peak fell from 161 to 147 mV, still 37% over the settled value, and tt and slow did not change. (3) The same with a mirror-image release path that takes up to 110 nA out of `vctrl` once `vpk` stands 7 mV below `vamp`: fast peaked at 144 mV, and at slow the envelope still sat at 74 to 79 mV over the first 300 us. The netlist keeps the agc_ota without either path. The fourth attempt, in the next section, met these rows.
- Crossings (doc/crossings.md, same revision) show the same preset error: `env_overshoot_pct` 56.4% at fast_hot_low, 58.8% at fast_cold_high and 101.5% at ss_low_rc_hot, and 11 to 18% at the other four crossings that gave figures. slow_hot_low needs more than code 63 (code 63 gives 100.1 kHz there), so the trim window is too narrow at that crossing.

## Amplitude loop: a linear proportional path and a faster integrator
This is the fourth attempt at the rows of the section above. Figures come from these runs:
- the agc_ota AC bench (`signoff sim signoff/imagquad.toml agc_ota_ac --corner tt,slow,fast`);
- copies of the system deck at tt, slow and fast cut to 0.4 ms, with only `agc_ota` changed and `vctrl`, `vb`, `vpk` and `vpn` saved;
- `signoff sim signoff/imagquad.toml system amp_step model range --corner tt,slow,fast --samples 0` and `signoff sim signoff/imagquad.toml system --corner slow --samples 10` on the final netlist (the extracted core, every other block on its schematic).

A behavioural model of the envelope loop was written for this analysis in Python, outside the project, and is not kept. It follows these equations:
- dA/dt = A kL (vctrl_bal - vctrl) / (2 C1), with kL = 4.3 uS/V and C1 = 25 pF;
- vctrl = vb + Q / Ci, and dQ/dt = It [tanh(ea / 2nUT) + tanh(eb / 2nUT)] on Ci = 19 pF;
- vb follows the proportional path's law;
- `vpk` and `vpn` move two thirds of the way to A once a period, half a period apart.

With the circuit's numbers (It = 4.7 nA, and a diode at vb on 12.5 nA against a 62.5 nA pair), and the preset errors of the section above (-0.085 V at fast, +0.077 V at slow), the model gave a peak of 166 mV at fast and a dip to 73.5 mV at slow. The full run gave 161 and 74 mV. Read as a type-2 loop with a sampled detector, the model gave 80 degrees from a 10% kick, where the amp_step bench read 77.

The model shows where the overshoot comes from. Once `run` rises, the envelope grows at A kL Δ / (2 C1) for a preset error Δ. The proportional path stops the growth only when the amplitude error e reaches Δ / gp, and the integrator then takes the error away with the loop's zero. Two things held the old path back:
- Its gain gp was 2.5.
- Its diode load let vb rise by only about 60 mV, so at fast the rest of the 0.085 V came from the integrator, at 9.4 nA into 19 pF.

The overshoot falls as the gain rises, and the slow tail falls as the integrator's gm rises. The loop's zero then moves up, and the phase margin from the kick sets how far. In the model:
- a symmetric path with gp = 5.5 and a range of ±0.47 V, with tails of 18.8 nA, gave 14.5% at fast, a dip to -15% at slow that recovered within 230 us, and 65 degrees;
- gp = 4.4 gave 16.9%.

Changes to agc_ota:
- The proportional pair's load is a resistor: ten 200 um segments of res_high_po_0p35, about 2 MOhm. It is fed with 250 nA against a 250 nA tail, so vb rests at about 0.5 V and swings over 0 to 1 V. The gain is the range over 2 n UT.
- The pair is 16 by 1 um lvt, so that 125 nA a side stays in weak inversion.
- The integrator's tails went from 4.7 to 18.75 nA, through four units on `nb` in place of one.
- The replica that holds vb during the preset is two segments on 1.25 uA, on a rail of its own.

The agc_ota AC bench read these values at tt, slow and fast. Its margin assumes a full period of detector delay.

| Figure | tt | slow | fast | Before (tt) |
|---|---|---|---|---|
| crossover (kHz) | 7.79 | 6.89 | 8.42 | 3.28 |
| zero (kHz) | 0.71 | 0.61 | 0.79 | 0.49 |
| margin (deg) | 55.3 | 58.7 | 52.7 | 68.4 |

Failures met on the way:
- Units of 4 by 4 um mirrored from the 1 by 4 um units of `pbias` gave 16 nA in place of 50 nA, because the two widths fall in different model bins. The path now has its own rail of 8 by 4 um units, fed by two units of `iba`, and every ratio on it is set by repeated devices of one shape.
- A first version ran the pair on 0.5 uA into 0.4 MOhm with no replica. Its 16 by 1 um pair was in moderate inversion: it read a gm/I of 18 /V at 0.5 uA, and the gain was 3.4. The current was cut to 250 nA and the load raised to 2 MOhm. That load would take about 40 us to settle on Ci during the preset, so vb needs a replica.
- With the replica's current sources on the path's rail, vb stepped down by 75 mV within 0.5 us of `run` rising at tt (copy of the system deck, v(vb) from 0.419 to 0.342 V). When the replica turned off, its ten drains rose to vdd, and their overlap capacitance pulled the shared rail and cut vb's bias. On its own rail, vb moved by 4 mV at tt across `run`.

In the copies cut to 0.4 ms, the new loop read as follows (after `run` rises, against the old netlist in the same copies):

| Copy | Peak of the envelope | Lowest | At 200 us |
|---|---|---|---|
| fast, new | 124.5 mV (14.5% over the settled 108.7) | | 110.3 mV |
| fast, old | 159.9 mV | | 141.9 mV |
| slow, new | | 75.4 mV | 84.7 mV |
| slow, old | | 72.1 mV | 75.7 mV |

Whole benches on the final netlist:

| Figure | tt | slow | fast | Before (full run at 01c8da3) |
|---|---|---|---|---|
| `env_overshoot_pct` (%) | 2.39 | 1.72 | 15.52 | 0.6 / 13.5 / 49.6 |
| `amp_mv` (mV) | 100.77 | 91.90 | 107.90 | 99.70 / 88.49 / 106.99 |
| `t90_us` (us) | 41.9 | 41.8 | 41.9 | 41.9 / 41.8 / 51.9 |
| `thd_pct` (%) | 0.30 | 0.22 | 0.89 | 0.27 / 0.22 / 0.87 |
| `idd_ua` (uA) | 29.0 | 30.2 | 30.2 | 28.3 at tt |
| amp_step `pm_deg` (deg) | 63.2 | 67.2 | 63.8 | 77.1 / no value / 77.5 |
| amp_step `kick_pct` (%) | -7.4 | -6.7 | -7.9 | -9.0 / no value / -9.3 |
| model `error_pct` (%) | 0.06 | 0.56 | 0.24 | 0.16 / 1.08 / 0.25 |

Notes on these figures:
- At slow the amplitude now settles at 91.9 mV, against a `vamp - vcm` of about 90 mV. Before, it was read at 88.5 mV while it still crept.
- The margin fell from about 77 to 63 degrees. The row is at least 50.
- The amp_step bench at slow gives a value again, because the envelope has settled before the kick.
- The fast corner's overshoot, 15.5%, is still the figure nearest its limit. The rest of the preset error is a detector period of growth plus Δ / gp.

Over the ten slow mismatch samples (`signoff sim signoff/imagquad.toml system --corner slow --samples 10`):

| Figure | Now | Before (full run at 01c8da3) |
|---|---|---|
| `amp_mv` (mV) | 90.1 to 93.6 | 82.8 to 91.9, two below 85 |
| `env_overshoot_pct` (%) | 0.7 to 4.7 | 0.9 to 31.9, four above 20 |

The rows amp_loop_stability, amp_disturbance, amp_kick, amplitude_mismatch and amp_loop_mismatch are met in these runs, and left the pending list.

`make crossings` on the same netlist gave figures at every crossing (doc/crossings.md):
- `env_overshoot_pct` read 1.7 to 20.9%, against 11.1 to 101.5% with the old loop.
- The one miss is ss_low_rc_hot, at 20.9%. It has slow transistors, low R and C, and 70 C, so the code-32 frequency (108.2 kHz) and the core's excess phase are both high there. It is on the pending list.

The faster integrator also changes the loop's large-signal recovery: it now slews at 37.5 nA into 19 pF, about 2 mV/us. `make mode-changes` (doc/mode_changes.md) was not run again on this netlist, so its figures are those of the old loop.

## Co-simulation time reversal
- In slow mismatch sample 2 of the full run and in the system bench at ss_low_rc_cold of the crossings, ngspice's d_cosim printed "XSPICE time is behind vtime" and then "Error: time reversal" from the Icarus shim (at 0.46 ms and 1.02 ms). signoff takes no value from such a run, so every mismatch row reads as an error in that run. The run itself went on to its end, with the logic ahead of the analog side for a while.
- d_cosim runs the logic only after ngspice has accepted a time step, and the logic cannot be wound back. The adc_bridge posts each clock edge 1 ns after the time point at which `clk_b` crossed vdd/2, so the edge normally falls inside the next step, which can be up to 100 ns long. When the logic answers the edge with a new output (a code bit, `run` or `done`) and the step ends more than d_cosim's 1 ns output delay after the edge, d_cosim rejects the step and sets a breakpoint a third of that delay after the edge. ngspice then redoes the step from its start to that breakpoint. Nothing makes it accept the shorter step. If the retry fails the truncation-error test or the Newton iteration, ngspice cuts it again, and the step that it finally accepts can end before the edge that Icarus has already taken. In sample 2 it ended 0.63 ns before the edge.
- The bench therefore gives every clock, reset and enable event of the logic its own time point. A second dac_bridge (`abridge_step`) takes `d_clk`, `d_rst_n` and `d_en`, the inputs that can change an output without waiting for a later clock. A dac_bridge sets a breakpoint at each input event, so the step ends on the edge before Icarus sees it, and any later retry starts after the edge. The bridge's 0.5 ns ramps add a breakpoint inside the logic's 1 ns output delay, so the logic's answer is normally posted without a cut step. The bridge's outputs drive nothing, and the logic's outputs still follow an edge by 1 ns.
- A copy of the sample 2 deck cut to 0.5 ms stopped with the same message at 460.237 us. With the bridge the same copy ran to its end without it, in about the same CPU time (297 s against 309 s) with 13,243 time points against 7,980. The full 1.75 ms copy of sample 2 with the bridge ran to its end in 25 CPU minutes with 47,187 time points (28,794 in the failing run). It gave trim code 56, 100.503 kHz, 89.30 degrees, 91.37 mV, 0.162% THD, a t90 of 41.89 us and an envelope overshoot of 21.3%, which is over the amp_loop_mismatch row's 20%. The mismatch rows still need a full run with the bridge.
- At tt the whole bench with the bridge (`signoff sim` with `--samples 0`) took about 22 CPU minutes with 45,694 time points against 27,274 in the full run. The trim code is the same and the done time moved by one sample of the waveform file. Frequency, phase, amplitude and t90 moved by 0.11% or less and THD by 1.9%, while the overshoot fell from 2.32 to 0.59%.

| Figure | Full run | With the bridge |
|---|---|---|
| trim_code | 32 | 32 |
| trim_done_us | 1158.2 | 1158.25 |
| freq_khz | 99.9733 | 99.9721 |
| phase_deg | 89.8999 | 89.918 |
| amp_mv | 99.8023 | 99.697 |
| thd_pct | 0.280209 | 0.274978 |
| t90_us | 41.8925 | 41.9179 |
| env_overshoot_pct | 2.32195 | 0.591662 |

- The overshoot fell because the full run's envelope at tt steps up by 1 to 1.5 mV at times when the code does not change (112, 325 and 387 us, and again at 1725 us after the trim). Two copies of the full run's tt deck without the bridge, cut to 0.45 ms, do not show these steps: one with a 20 ns step limit and one at reltol 1e-3. Both agree with the bridged run within 0.2 mV over that span, so the 2.32% came from the step control at reltol 3e-3 and 100 ns steps. The bridge's time points at every clock edge shorten the steps as a side effect.

## Simulation cost and parallel runs
- One full run at revision 6af6db5 took 6563 s in its spec group, while a `make crossings` with four workers ran beside it for the first 62 minutes. Both were started from their own shell sessions, and the kernel shares the CPU between sessions before it looks at nice values, so the crossings took half of the machine in spite of nice 19. Setting the crossings session's autogroup nice to 19 gave the full run its eight cores back. The earlier reading that the machine behaves like about four cores may have come from the same effect; it was not checked again.
- Each system run needed about 35 CPU minutes with the extracted core and both detectors (about 27,000 output rows over 1.75 ms) in that run, where twelve simulations shared the eight cores, and about 24 CPU minutes in the later `.ci/run` on a clean clone, where eight ran side by side and nothing else. A copy cut to 0.15 ms ran in 87 s of CPU with ngspice's default sparse solver, and with `.options klu` it had reached only 85 us after 4.6 minutes, so KLU was not taken.
- The comparison of the 1.75 ms system deck against the 1.95 ms one at tt was not run on this revision. The slow corner's creep (above) means that the shorter window reads the amplitude of slowly settling samples low; the longer window would not have settled them either.

## Large-signal recovery and the supply ramp
Figures from doc/mode_changes.md (`make mode-changes` at tt on the extracted core, revision c3b8b75 with documents edited, the same netlists as 6af6db5).

- Enabled during a 500 us supply ramp, the envelope peaked at 610 mV and came back within 10% of its settled value 1078 us after the ramp ended; the search ended at code 31 with 98.56 kHz, 1198 us after enable, and the amplitude still crept at 82.3 mV at the end. The README states the operating condition for `en`.
- A charge step into `vq` that drove the envelope from 98.7 to 261 mV recovered in 528 us. The integrator slews at 9.4 nA into 19 pF (about 0.5 mV/us), and the proportional path saturates for errors of a few tens of millivolts, so the recovery is slew-limited. The attack and release paths tried for the overshoot at fast would act on this case too; they were not taken, because they left that overshoot at 37% (above).
- Re-enables after a 10 us and a 200 us disable at tt: t90 42.3 and 41.8 us, overshoot 1.7 and 1.1%.

## Trim logic flow
Figures from `signoff sim signoff/imagquad.toml flow --corner tt` at revision 25661a5, before `keep` had its synchroniser; at revision d1b1587 the same bench read 0 violations and hold slacks of 0.266 and 0.093 ns at slow and fast.

- The routed logic met its rows in the first run, with no DRC or antenna violation, and the flow found no hold violation to repair at either corner. The tightest hold check at fast was the removal check from `reset_sync[1]` to the other registers' resets, 0.122 ns.
- `keep` entered the `IDLE` branch without a synchroniser. The edge that reads it, the third after `en` rises, sets `use_held` and decides whether `code`, `result`, `trial_bit`, `fail`, `trim_valid` and `recount` are cleared for a new search, so a change of `keep` close to that edge could leave these registers disagreeing (for example `use_held` high while `code` is reset to 32, which ends in `done` at code 32 with no search). Static timing cannot show this, because the constraints bound `keep` as an asynchronous input. Fix: `keep` now passes a two-stage synchroniser like `en`'s, and `IDLE` reads its output. The system bench raises `keep` 100 us before its re-enable, so its runs are unchanged.

## Real-number model
Figures here are from the model bench (`signoff sim signoff/imagquad.toml model --corner X`, the extracted core and every other block on its schematic), or from copies of its decks run alone in the bench's folder.

- Taken with the loss pair's tail off, the capacitances put the model 0.5% below the transistors at code 32, tt (99.34 kHz from the parameters against 99.87 kHz in a transistor run from the preset). The loss pair's output lags, so its conductance carries a negative capacitance: c11 fell from 24.99 to 24.75 pF with the preset tail on. The bench now runs its AC sweep with the tail off and at `vctrl0` and takes the capacitances where the loss equals the growth, and code 32 agreed within 0.1%.
- Built from the DC slopes alone, the transconductors would put the model about 0.8% high at tt. In the running IP, gmF's transadmittance at 100 kHz is 1.4% under its DC slope at code 32: about 0.5% in the core alone, 0.6% from `vcm`, which moves with `vi` and `vq` (1 uF on `vcm` in a copy of the AC deck took that part away), and the rest elsewhere in the assembly. The bench scales each cubic by its AC share at the code's frequency.
- With one growth conductance for every code, the model's envelope at fast rose to 142 mV at code 0 against the transistors' 126 mV, and its window frequency read 1.14% high. The growth with the loss pair's tail off is 1.88, 2.10 and 2.20 uS at codes 0, 32 and 63 at fast, because the core's negative conductance grows with gm. Each `dac` line now carries its own growth (GX_S), and code 0 read 0.05% high. A line without it still loads, with `gx_s`.
- At slow the transistors' envelope dips to about 52 mV in the first period after `run` at code 0 and is back near 80 mV three periods later, while the model's falls steadily to about 70 mV, so the model's window frequency reads about 1% low there (1.08% in the final run). A proportional path with 1.9 times the gain below the target and 0.7 times above it, the chords of the measured `vb` over 20 mV, took slow's code 0 to -0.73% but fast's code 32 from +0.24% to +0.40%, and was not taken.
- Icarus 13 stopped the model at its first parameter line ("%cmp/u operand width mismatch"), because it does not run a `case` over a string. The reader now tests the names in turn. Icarus also cannot pass one module's string parameter on to `PARAMS`, so the model testbench takes the file names as macros.
- Every point of a DC sweep with `bias_gen`, or with `ref_ladder` (whose boost string floats while `run` is high), or with the ladder's taps through 220 kOhm, fell back to gmin stepping: the loss deck took 142 s at tt. The loss deck now feeds its pairs from sources at `bias_gen`'s own output currents and the taps from sources at the ladder's voltages through 1 kOhm, and takes 7 s. The DAC's sweep keeps `bias_gen` and takes 12 to 19 s.
- At slow and fast the loss pair alone still sent every point of its control sweep (5 mV steps) to gmin stepping under signoff's ngspice settings (`ngbehavior=hsa`), 45 to 57 s, and not without them (2 s). The sweep now takes 0.1 V steps over the whole range and 5 mV steps only within 20 mV of `vctrl0`, 9 s at slow.
- Outside signoff, ngspice stops at the slow corner on the kit's model check ("u0 at current temperature ... is not positive") for the DAC's cascodes (pfet_01v8, 1 um fingers, L = 1 um) at 0 C. signoff's start-up file sets `ng_nomodcheck`, so a deck run by hand at slow needs `SPICE_USERINIT_DIR` pointed at the spice folder of a signoff run.

## CI time: the system deck's step control
Figures here are from full-length runs of copies of the system deck (`signoff sim` on a scratch configuration with the project's cells and corners, at tt, at fast and on slow mismatch samples 1 and 2, the extracted core), and from copies cut to 60 us or 120 us at tt. Time points, rejected points and Newton iterations are ngspice's own counts (`rusage all`). The CPU times are ngspice's analysis times. They depend on how many simulations share the eight cores: the committed deck ran with 10 to 12 beside it, the copies with the levers with 7 or 8, so compare the iterations first.

| System deck | Corner | Time points | Rejected | Newton iterations | Analysis CPU (s) |
|---|---|---|---|---|---|
| committed (analog clock, trtol cut to 1) | tt | 51,993 | 5,990 | 347,301 | 2,167 |
| committed | fast | 52,019 | 6,259 | 347,702 | 2,174 |
| committed | slow sample 1 | 52,117 | 5,578 | 364,080 | 2,195 |
| committed | slow sample 2 | 52,686 | 5,980 | 367,961 | 2,251 |
| digital clock and `xtrtol=7` (taken) | tt | 30,762 | 796 | 180,592 | 994 |
| digital clock and `xtrtol=7` | fast | 30,171 | 623 | 173,268 | 949 |
| digital clock and `xtrtol=7` | slow sample 1 | 32,366 | 1,313 | 224,554 | 1,233 |
| digital clock and `xtrtol=7` | slow sample 2 | 32,381 | 1,312 | 226,558 | 1,183 |

- Two causes set the deck's cost. Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, and the logic's 1 MHz clock was an analog sine squared by a kit buffer, whose edges forced short steps twice a microsecond. The deck now sets `xtrtol=7` before the analysis, and an XSPICE `d_osc` drives the logic's clock directly. The clock's kit buffer stays in place on a static input, so every kit device keeps its place in the netlist and its mismatch draw. The `d_osc` phase puts the rising edges at 0.25 us after each microsecond, where the squared sine crossed half the supply. The Newton iterations fell by 48% at tt, 50% at fast and 38% on both slow samples.
- Every figure of the four runs stayed within a tenth of its margin. The largest moves were the amplitude at tt (100.77 to 100.21 mV, margin 14.2 mV), the overshoot on slow sample 2 (2.47 to 1.63%, margin 17.5 points) and at tt (2.39 to 2.75%), and the phase at tt (89.87 to 89.92 degrees). The trim codes (32, 18, 54 and 56) and the done times did not change, and no run printed d_cosim's time reversal.
- Not taken: the bridge that gives each clock event its own time point, driven from the rising clock edges alone through a divide-by-two flip-flop (the logic uses no falling edge). A 60 us copy took 875 time points and 3,111 iterations against 1,041 and 3,321. In the full runs (with the kick below) the envelope jumped at 1.06 ms at tt, to 113.7 mV for two periods, and the overshoot read 13.7% at tt and 25.4% at fast against 2.4 and 15.5%, with 109.0 mV at fast against 107.9. The time points at both clock edges keep the steps short enough for the envelope at reltol 3e-3, as the co-simulation notes above found for the bridge itself.
- Not taken: the same bridge without the clock, 686 time points and 2,787 iterations in the 60 us copy. It gives up the clock edge's own time point, which keeps d_cosim from cutting a step back behind an edge that Icarus has taken.
- Not taken: `.options bypass=1` (3,636 iterations in the 60 us copy) and KLU, which needed 61,019 iterations and 164 s for the 60 us copy against 3,321 and 18 s.
- Not taken: a looser voltage tolerance in the system deck. In 100 us copies of the committed deck at tt (digital clock, `xtrtol=7`), four side by side, the committed tolerances took 1,733 time points (26 rejected), 7,312 Newton iterations and 47.6 s of analysis CPU; `vntol=1e-5` took 1,755 points, 7,723 iterations and 50.3 s; `vntol=1e-4` 1,748 points, 7,541 iterations and 48.4 s; and `abstol=1e-10` 1,758 points, 8,074 iterations and 55.0 s. None cut the iterations, so none was carried to full-length runs.
- In 120 us copies of the range deck at tt, the iterations follow the simulated time, about 58 a microsecond, and not the number of time points: a 150 ns step limit cut the time points from 1,396 to 1,040 and the iterations only from 7,018 to 6,578. Gear integration (7,799), a looser current or charge tolerance (7,581 and 7,071), gmin of 1e-10 (7,439), rshunt or cshunt on every node (7,986 and 7,571) and ngspice's behaviour without `ngbehavior=hsa` (7,388) did not help either. The full range deck at `reltol=3e-3` saved about 5% of its CPU and moved code 0 at tt from 70.64 to 70.73 kHz, and was not taken.

## CI time: the amplitude loop's kick
- A kick in the system deck after the re-enable's settled span (armed at 1.75 ms, the run lengthened to 2.15 ms) does not give the loop's margin at the trimmed code. The envelope is not settled there. Over the 200 us before the kick it still rose by 1.0% at tt and fell by 5.9% at fast, where the re-enable's overshoot (to 120 mV) decays over about 300 us (finding D2), so the measurement refused both. With the reference span cut to 100 and 150 us, tt read 38.7 and 31.8 degrees, against 63.2 degrees from the amp_step bench at the same code, because the creep before the kick is carried on as a straight line. A reading there needs the start-up repaired first, or about 0.5 ms more in each of the thirteen system runs. The amp_step bench stays, and its margin is still read at code 32 at the three nominal corners.
- In the first cut of that kick, a 0.15 pF capacitor from the kick's kit buffer to `vq` loaded `vq` from the start of the run, as it does in the amp_step bench, and would have moved the frequency by about 0.3%. A capacitor into a 0 V source, whose current a current-controlled source repeats into `vq`, gives the same charge with no load before the kick.
- Not taken: `xtrtol=7` in the amp_step bench. With the kick at 1 ms and the run cut to 1.3 ms, tt read no figure (the envelope's swing did not decay), slow's envelope drifted by 4.74% before the kick, and fast read 77.0 degrees against 63.8, with 138,000 to 150,000 iterations and 546 to 627 s of CPU. With the kick at 0.6 ms as well, fast's envelope still drifted by 1.09% before the kick. At reltol 1e-3 and trtol 7 the envelope wanders by more than the kick's recovery, so this deck keeps trtol at 1.

## CI time: the model bench
- The model bench's three transistor runs need nothing that the fits give, so they now start at once, beside the DAC, transfer, loss and admittance runs. At tt, beside seven other simulations, the bench took 162 s of wall time and 339 s of CPU, with the same figures to the last digit printed. With the transistor runs in turn, beside eight to ten other simulations, it had taken 400 s.

## VDTA second harmonic at the fast corner
The THD of `vi` at fast was 0.89% in the system bench, nearly all of it second harmonic, and it moved with mismatch. The figures here come from these runs:
- vdta_ac, `signoff sim signoff/imagquad.toml vdta_ac --corner C` (extracted core), and at ff, 70 C, 1.62 V with `--corner fast --at temp=70 --at vdd=1.62`;
- DC and transient decks of the core's schematic with 0 V senses in the branches of gmS, in the build folder;
- a short deck that forces the whole IP to one code through the kit buffers, as the range bench does, runs 0.45 ms and reads the harmonics of `vi` over the last 100 us. It ran through `signoff sim` with a scratch configuration of the project's cells and corners, on the extracted core, nominal and with mismatch seeds 1 and 2.

The term was traced as follows:
- vdta_ac read a second harmonic of 0.88% in gmF and 1.09% in gmS at fast, and 0.74% and 1.55% at ff, 70 C, 1.62 V, against 0.08% and 0.22% at tt. The schematic core read the same (1.57% in gmS at ff, 70 C, 1.62 V).
- With gmS of the schematic core driven at 1 kHz in place of 100 kHz, its second harmonic was 1.7% at ff, 70 C, 1.62 V. The term is static, so neither the lead capacitors into gmS's mirrors nor a time constant causes it.
- In the same decks, both pair currents carry the same even part (about 55 nA of second harmonic on 0.54 uA), which cancels at the output only if the top and bottom output mirrors have the same gain at every current. Over the ±100 mV sweep the bottom mirror's gain fell from 2.01 to 1.96 and the top mirror's from 2.03 to 1.86.
- At the largest top current the top output devices had only 0.13 V across them. The cascode bias `vcp` sits one mirror unit's and one replica's source-gate voltage under vdd, and the cascode takes one of them back. The top output devices are therefore left with about one source-gate voltage of an lvt pfet at low current density, which falls with the threshold. `vcp` stood 0.40 V under vdd at fast and at ff, 70 C, 1.62 V, against 0.73 V at tt and 1.02 V at slow.
- In a copy of the core with a source in series with the replica, lowering `vcp` by 50, 100 and 150 mV took gmS's second harmonic at fast from 1.11% to 0.51, 0.25 and 0.13%. At slow it rose only from 0.12% to 0.17%. Raising `vcn` by 50 or 100 mV did not help.

Fix: the replica of the cascode (`xbcp_top`) is 1 um long in place of 0.5 um, in the netlist and the layout script. `vcp` falls by about 100 mV (fast 1.583 to 1.477 V, tt 1.067 to 0.967 V, slow 0.604 to 0.514 V), and the top output devices keep at least 0.22 V at fast and at ff, 70 C, 1.62 V. At slow the top cascode still has 0.15 V across it with `vi` at its peak, and gmS's second harmonic with `vi` swinging in quadrature at the code-63 current rose only from 0.09% to 0.12%. Replicas of 1.5 and 2 um took gmS lower at fast (0.14% and 0.07%) but raised gmF's (0.13% and 0.22%) and slow's gmS (0.15% and 0.19%), and were not taken. The two pairs of each transconductor take their drive from different followers, so part of the term adds in gmF where it cancels in gmS.

| vdta_ac, second harmonic of gmF and gmS (%) | Before | After |
|---|---|---|
| tt | 0.08, 0.22 | 0.19, 0.14 |
| slow | 0.11, 0.15 | 0.14, 0.18 |
| fast | 0.88, 1.09 | 0.07, 0.22 |
| ff, 70 C, 1.62 V | 0.74, 1.55 | 0.33, 0.54 |
| fast, gmS over mismatch seeds 1 to 5 | 0.51 to 1.33 | 0.20 to 0.35 |

The mismatch row used vdta_ac with `--samples 5` in the scratch configuration.

The short deck, on the extracted core, at the code that the search finds at each corner before the change (18 at fast, 32 at tt, 56 at slow):

| Short deck | THD before (%) | THD after (%) | Second harmonic before and after (mV) | Frequency before and after (kHz) |
|---|---|---|---|---|
| fast | 0.90 | 0.33 | 0.97, 0.25 | 99.96, 103.25 |
| fast, seed 1 | 1.05 | 0.31 | 1.14, 0.24 | 100.54, 101.01 |
| fast, seed 2 | 1.04 | 0.37 | 1.15, 0.34 | 99.46, 103.64 |
| tt | 0.28 | 0.25 | 0.20, 0.15 | 100.00, 100.95 |
| slow | 0.24 | 0.21 | 0.19, 0.16 | 100.08, 100.85 |

At fast the third harmonic (0.27 mV) is now about as large as the second.

The change has these side effects:
- The top mirrors' gain no longer sags, so gm rises. vdta_dc read 14.76 uS at code 26 at tt and 15.26 uS at fast, against 14.62 and 14.92 uS, and n went from 0.738 to 0.736 at tt. The frequency at a given code rises by about 1% at tt and slow and by 3.3% at fast, so the search at fast will end about two codes lower. At the crossings the window moves up by about 1% (1.1% at ff, 1.98 V, 0 C and 0.9% at ss, 1.62 V, 70 C in the schematic decks), which widens the top end at slow_hot_low, where code 63 is short of 102 kHz.
- The lag of `vq` behind `vi` in the core_phase row rose by 0.05, 0.04 and 0.13 degrees at tt, slow and fast (table above). The lead of the capacitor between `vi` and `vq` falls as gmF rises.
- The negative conductance of the core at `vi` at 100 kHz (AC deck of the core alone, extracted) went from 0.48, 0.18 and 0.89 uS to 0.49, 0.18 and 0.96 uS at tt, slow and fast, because it grows with both gms. The amplitude loop's preset therefore errs by a little more at fast.
- The output offset current at code 26 went from -3.9 to 14.4 nA at tt and from -8.4 to 23.2 nA at fast (vdta_dc), about 1 to 1.5 mV at the input. The output resistance at `vi` at fast rose from 51 to 84 MOhm.

The system bench at fast on the extracted core (`signoff sim signoff/imagquad.toml system --corner fast --samples 0`) read after the change:

| Figure | Before (clean-clone CI run at d4730ff) | After |
|---|---|---|
| `thd_pct` (%) | 0.89 | 0.34 |
| `h2_mv`, `h3_mv` (mV) | | 0.25, 0.26 |
| `trim_code` | 18 | 15 |
| `f_first_count_khz` (kHz) | 113.87 at code 32 in the range bench | 117.75 |
| `freq_khz` (kHz) | | 99.96 |
| `phase_deg` (deg) | | 90.88 |
| `amp_mv` (mV) | 107.86 | 108.38 |
| `env_overshoot_pct` (%) | 15.3 | 22.2 |

The start-up overshoot at fast now misses its row (at most 20). It is the first start that overshoots, from code 32 (the envelope peaks near 132 mV against 108 mV settled), while the re-enable at the trimmed code reads 14.5%. This is the preset's error of finding D2 in the design review. The core's growth at code 32 rises with gm and with the code-32 frequency, and both rose at fast. The repair of the second harmonic therefore needs the preset's repair for that finding before it can be merged, or the same run at fast again after it.

## Start-up at code 32: the preset loss
Figures here are from the start-up bench (benches/startup.sp, `signoff sim signoff/imagquad.toml startup --corner fast --samples 10`, and single runs at tt, slow and fast), from the loss and excess, agc_ota AC, amplitude step and system benches at the corner named, and from copies of the start-up bench's run folders rerun with more nodes saved. Every run simulates the drawn core as extracted and the other blocks on their schematics.

The start-up bench enables the IP at code 32, as the trim logic's reset code does, raises `run` 33 us later and stops 207 us after `run`. It reads each cycle's half peak-to-peak against the loop's own target, half of `vamp - vaml` from the same run, so a record that ends while the envelope still rises cannot read as settled. A record whose last five cycles lie more than 5% from the target, or whose peak more than 2% over the target falls in its last 50 us, gives no figure. It keeps the system bench's sixteen kit buffers, in the same order, ahead of the IP, so a mismatch sample is the same chip in both benches.

On the netlist of revision 4013164 the bench read, over the ten fast samples:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Peak over the target (%) | 20.2 | 20.5 | 11.7 | 19.2 | 10.2 | 10.6 | 1.4 | 2.3 | 14.9 | 10.4 |
| End of the record over the target (%) | 7.2 | 8.3 | 3.9 | 7.4 | 2.4 | 3.5 | -0.9 | -0.8 | 6.8 | 3.0 |

Samples 1, 2, 4 and 9 gave no figure, because the envelope still stood 7 to 8% over the target 207 us after `run`, so the row would have failed on them. The same bench at tt and slow (a 400 us record) read a dip to 4.9% and 17.5% under the target and no overshoot.

The cause is the preset of `vctrl`. Its replica gave 1.5 times the loss tail at which the loss equals the excess conductance. The loop needs more where the core's negative conductance is larger, which grows with the untrimmed frequency at code 32 (about 84, 100 and 114 kHz at slow, tt and fast) and with mismatch. Over samples 1 to 4 the preset put `vctrl` at 0.785 to 0.804 V and the loop was still near 0.87 to 0.88 V at the end. The crossings show the same pattern: every crossing with low R and C overshot by 13 to 21% in the system bench, and every one with high R and C by 2 to 6%.

The preset now starts on the side of too much loss at every corner and sample. The replica runs at twice the balance tail (sixteen units of `iba` in place of twelve), so the envelope dips after `run` and the loop pulls it back up, and the overshoot that is left is the small swing of a type-2 loop past its target. The loss and excess bench reads `gl_preset_us` 2.06, 1.94 and 2.19 at tt, slow and fast (1.59, 1.50 and 1.69 before), and the project's loss_preset row now holds 1.6 to 2.6.

Tried and not taken:
- The integrating capacitor at half its size (68 by 68 um, about 9.4 pF) with the same preset. The dip recovered about twice as fast (at slow, 3.6% under the target 188 us after `run` against 17.3%), and the ten fast samples read 0 to 2.9%. The agc_ota AC bench read 49.5, 53.2 and 46.0 degrees at tt, slow and fast, and the amplitude step bench at fast read 44.5 degrees, under the project's row of 50. The capacitor stays at 19 pF.
- The start-up bench at `reltol=3e-3`, like the system bench. In fast sample 7, with the half-size capacitor, the positive detector's held sample `vpk` stepped by up to 41 mV each time its sample switch opened, at every period from 60 to 150 us, so `vctrl` fell while the envelope stood 10% over the target and the envelope then swung from 21% under to 20% over. The same run folder rerun at the default `reltol=1e-3` shows no such step and reads a dip to 21.5% and a peak 2.9% under the target, and `chgtol=1e-16` at 3e-3 did not remove it. The rerun at 1e-3 took no longer (3.8 against 4.0 minutes), so the start-up bench keeps the default. The system bench still runs at 3e-3, and its fast figures may hold the same false steps; this has not been checked.

The start-up bench with the new preset, on the netlist that also holds the VDTA change and the trim window below (with the 11-over-78 DAC ratio that preceded the final one), read 2.5, 0, 12.1, 14.5, 5.0, 0, 0, 3.2, 7.0 and 9.1% over the ten fast samples (0 where the envelope only dipped). Sample 4 ended 5.8% over the target, and a first version of the bench, which asked for the end within 5% of the target on both sides, gave it no figure. An envelope that ends over the target after an earlier peak has shown its peak, so the bench now refuses only an end more than 5% under the target. Samples 3 and 4 overshoot because the window change and the VDTA change each raised the untrimmed frequency at fast (code 32 now reads about 132 kHz at fast and 0 C in the range bench), and the core's negative conductance grows with it. The system bench read (`signoff sim signoff/imagquad.toml system --corner fast` and `--corner slow`, with the 11-over-78 DAC ratio that preceded the final one):

| Figure | fast | slow |
|---|---|---|
| `trim_code` | 9 | 46 |
| `f_first_count_khz` (kHz) | 124.42 | 89.77 |
| `freq_khz` (kHz) | 99.60 | 100.36 |
| `phase_deg` (deg) | 90.88 | 89.34 |
| `amp_mv` (mV) | 108.31 | 91.79 |
| `thd_pct` (%) | 0.34 | 0.21 |
| `t90_us` (us) | 41.9 | 222.1 |
| `env_overshoot_pct` (%) | 1.9 | 8.2 |

At slow the envelope now dips after `run` and takes about 200 us to come back, so `t90_us` is set by the re-enable's dip, and the swing back past the target reads 8.2%. The first count at slow read 89.77 kHz against 89.51 kHz at code 32 in the range bench, so the dip moves it by 0.3%, less than a quarter of a code step. `t90_us` now counts a dip under 90% after the first rise: it is the end of the last cycle under 90% of the settled value, not the first cycle over it.

## Trim window: recentred by about 6%
The window's top (code 63 at slow and 70 C) and bottom (code 0 at fast and 0 C) now have rows of the project's own on the range bench, dac_reach_high_hot (at least 106 kHz) and dac_reach_low_cold (at most 94 kHz), each 2.5 sigma of the untrimmed spread beyond the window. They use `at` on the existing corners, so no row without a corner list runs there. The DAC's unit current rose from iref/62 to iref/57.2: thirteen sink units of 125 nA feed a reference of 93 units (four units and 31 before), and the base of 52 units is unchanged, so the largest step stays at code 0. The range bench (`signoff sim signoff/imagquad.toml range --corner slow --at temp=70` and `--corner fast --at temp=0`) read:

| DAC ratio | Core | Code 63 at slow, 70 C (kHz) | Code 0 at fast, 0 C (kHz) |
|---|---|---|---|
| iref/62 (before) | before the cascode change | 100.19 | 87.95 |
| iref/56.7 (11 sinks, 78 units) | before the cascode change | 106.05 | 93.94 |
| iref/56.7 | with the cascode change | 106.78 | 94.57 |
| iref/57.2 (13 sinks, 93 units) | with the cascode change | 106.17 | 94.03 |
| iref/57.33 (18 sinks, 129 units, now) | with the cascode change | 106.04 | 93.89 |

The VDTA's top cascode change (section "VDTA second harmonic at the fast corner") raised gm by about 1% at slow and 3% at fast, which widened the spread between the two ends by 2.2%. Together the two rows leave 0.12% of slack. With 13 sinks into 93 units, code 0 at fast and 0 C missed by 0.04%. Once repeated units cost no simulation time (section "CI time: repeated units as one kit instance"), a finer ratio of whole units became cheap: 18 sinks into 129 units give iref/57.33, 0.18% less current, and both rows pass, code 63 at slow and 70 C by 0.04% and code 0 at fast and 0 C by 0.11% (the same two range runs, on this netlist). The reference then takes 2.25 uA in place of 1.625 uA from the supply. Both margins are thin: a wider window with steps still under 1.5% needs a seventh bit or a base that shrinks with the code (steps equal in frequency rather than in current).

Other figures of the change:
- The frequency rises as about I^0.64 at code 63 at slow and 70 C but I^0.74 at code 0 at fast and 0 C, so the window moves by only about 0.2% of current between the two rows.
- A base of 51 units in place of 52 (8 sinks into 56 units), tried before the cascode change, gave the two rows about 0.5% and 0.3% of margin (106.33 and 93.46 kHz), but the model bench's largest step rose to 1.448, 1.482 and 1.463% at tt, slow and fast, against 1.421, 1.452 and 1.437% with 52 units. It was not taken.
- The DAC's outputs at tt are 0.913, 1.370 and 2.020 uA at codes 0, 26 and 63, and its supply current 4.50 uA, against 0.843, 1.265, 1.865 and 3.16 uA before (bias_dac_dc, tt).
- With 2.02 uA at code 63, the VDTA's n pair units keep 44.1 mV of saturation margin at ss, 1.62 V, 0 C with high R and C and 100 mV on each input (50.5 mV at the old 1.85 uA), in DC decks of the VDTA schematic outside the configuration. Code 63 still oscillates at slow (110.33 kHz) and at slow and 70 C.
- The VDTA's own benches (vdta_dc, vdta_ac and vdta_core_phase) still bias the core at the old DAC currents of codes 0, 26 and 63, so their tables above describe those currents.

## Failures of the clean-clone run at 736868e
`.ci/run` on a clean clone of revision 736868e gave no value for four rows, and two benches were changed after it:
- The model bench at fast stopped with "152166 Hz lies outside the AC sweep". The recentred window puts code 63 at fast near 152 kHz, above the 150 kHz top of the AC sweep that the core's admittances are read from. The sweep now runs from 50 to 175 kHz in six points.
- The amplitude step bench at slow stopped because the envelope still drifted by 0.77% over the 200 us before the kick at 1 ms (at most 0.5%). With the preset on the side of too much loss, the envelope at code 32 at slow dips after `run` and creeps back over about 1 ms. From that run's record, the drift over the 200 us before a kick falls from 1.09% at 0.9 ms to 0.78% at 1 ms. The kick now comes at 1.3 ms, and the run ends at 1.6 ms.

## CI time: repeated units as one kit instance
The clean-clone CI run at 736868e took 631 CPU minutes, and the landing CI of that revision's successor ran past its time limit. Device evaluation takes about 70% of a system run. Of the IP's 876 transistors outside the drawn core (160 in it), 418 were the DAC's, mostly repeated unit devices, and over 100 more were repeated units of the amplitude loop, the detectors, the comparator and the loss and excess transconductors.
- Repeated units that share all four nodes are now one kit instance with `m=N mult=N`: in the DAC (spice/bias_dac.py: every output group, the 93-unit reference and the 8- and 13-unit sinks) and in the unit arrays of agc_ota, peak_detector, comparator, loss_pair and excess_gm. The DAC fell from 418 to 72 devices, agc_ota from 114 to 50 transistors, and the IP outside the drawn core from 876 to 414 transistors (counted on the netlists, the two detectors twice). The drawn core is not changed.
- `m=N` repeats the device in ngspice. The kit's mismatch term divides by `sqrt(l*w*mult)`, so `mult=N` gives the group the spread of N independent units' sum, and the corner terms, which use the device's own `w`, stay those of one unit. One wider device would change both.
- Checks run: 32 units of the DAC's 1 by 8 um p unit against one instance with `m=32 mult=32` gave the same current at tt to seven digits from 0.6 to 1.2 V of gate voltage. Over 30 seeds at tt_mm, the spread of the 32-unit sum was 0.51% and that of the one instance 0.60%; a single unit's is about 2.9%, and the two spreads agree within the 13% uncertainty of 30 samples. The system bench at tt without mismatch gave code 24, done at 1030.2 us, 99.544 kHz, 89.964 degrees, 100.48 mV, 0.258% THD, t90 153.16 us, 1.71% overshoot and 30.00 uA, against 24, 1030.2, 99.54, 89.97, 100.46, 0.26, 153.2, 1.6 and 30.0 in the clean-clone run at 736868e. It took 1,188 s of CPU beside seven other simulations. The start-up bench at fast took 185 s a sample against 286 s, two samples each, side by side.
- What it changes: each kit device draws its mismatch in netlist order, and fewer instances draw fewer numbers, so every mismatch sample is another chip than before (as the DAC's added units of revision 736868e had already made them). The rows over the slow and fast samples were rerun on the new chips (see the README's CI section).

## Start-up at code 32 on the new chips
Writing the repeated units as one kit instance made every mismatch sample another chip. The start-up bench over the ten fast samples (`signoff sim signoff/imagquad.toml startup --corner fast`, revision f7b6ca5) read, over the loop's target:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Peak over the target (%) | 2.9 | 15.2 | 3.7 | 0 | 7.3 | 0.8 | 0 | 0.3 | 0 | 2.9 |
| End of the record over the target (%) | 0.1 | 6.2 | 3.3 | -2.9 | 3.3 | 0.5 | -1.0 | -1.1 | -1.2 | 1.4 |

The row (at most 20%) passes, but the error still depends on the sample. Sample 2 read 3.4% on the netlist with 13 sink units into 93 (the same chip, with 0.18% more DAC current) and 15.2% with 18 into 129. In both runs the proportional path's output `vb` jumps when `run` rises and the detectors take their first samples: by +28 mV in the first and by -38 mV in the second, and `vb` had rested 20 mV apart during the preset (0.502 and 0.483 V). A fall of 38 mV at `vb` takes `vctrl` down with it, about 0.16 uS less loss, and the envelope climbs to 127 mV before the integrator catches it. The first samples after `run`, and where `vb` rests in the preset, set the start, not only the preset loss. This has not been repaired; finding D2 stays open with it.
- The system bench shows the same start on that chip: its first start at fast sample 2 climbed to 130 mV (reltol 3e-3), and a 300 us copy of that run at the default reltol to 127 mV, so the system bench's looser tolerance adds about 3 mV here and does not make the climb.
