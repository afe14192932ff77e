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
