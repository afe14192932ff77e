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

## Drawn core (vdta_core)
The drawn core holds the VDTA's transistors, its phase-lead capacitors and both timing capacitors. `make layout` draws it with `layout/vdta_core.tcl` into build/layout/vdta_core.gds, and `make layout-png` draws doc/vdta_core_layout.png from it outside CI. The script places the kit's generated devices from a table at its top (one row a device, with its size and its four nets) and a list of placement rows, so a change of size or of a connection is a change of one table row. A device that the table holds and the rows do not place stops the build. The schematic is spice/vdta_core.spice, the VDTA netlist with its wire estimates taken out and the 32 capacitor units added.

![vdta_core layout](vdta_core_layout.png)

The timing capacitors sit above the transistors as 32 units of 25 um square in an array of 8 columns and 4 rows inside a ring of 28 dummies. Each column holds one capacitor and the columns run C1, C2, C1, C2, C2, C1, C2, C1, so both share the array's centroid. A metal5 stripe runs down each column to the metal4 bus of its capacitor under the array, and every bottom plate joins one metal3 sheet at `vss`. The dummies' top plates are tied to their bottom plates.

The transistors sit in seven rows below the array, from the bottom: the input bias mirror with its split references, the isolated n followers, the bottom output mirrors, the p followers and p pairs with the degeneration resistors, the isolated n pairs, the p bias mirror, and the top output mirrors with the output cascodes and the phase-lead capacitors. gmF is drawn left of a central bundle of vertical metal2 spines and gmS is its mirror image on the right. Each unit mirror is interdigitated with its reference, with dummies at the ends of the mirror rows. Devices whose gate is longer than it is wide are turned a quarter turn. Every device has its own guard ring. An n device whose body is its source sits in an isolated p-well, one deep n-well for each body net with its n-well ring tied to `vdd`, and a p device whose body is not `vdd` has its own n-well.

Each row's terminals rise on metal2 stubs to one metal3 track a net in the channel above the row. Ports and nets of both halves meet on the central spines, where the ports are labelled. A net of one half that spans several rows gets its own metal4 spine over its devices, near the middle of its terminals, and gmS takes the mirror of gmF's spine. Signal tracks alternate with quiet ones (supplies, biases and enables). The follower outputs and the mirror gates take the lowest tracks, their vias sit at the top of each device, and on a turned device the more sensitive of drain and source takes the top strip. These rules come from the lag measurements below.

| Figure | Value | Run |
|---|---|---|
| area | 103,418 um2 | `signoff run signoff/vdta_core.toml`, vdta_core.area_um2 |
| wiring capacitance | 4,257 fF | same run, vdta_core.wiring_fF |
| lag of `vq` behind `vi` at 100 kHz, tt / slow / fast | 90.85 / 90.26 / 91.41 deg | same run, core_phase bench on the extracted core |
| lag on the schematic, tt / slow / fast | 90.17 / 89.59 / 90.70 deg | `signoff sim signoff/vdta_core.toml core_phase --corner CORNER --schematic` |

The core_phase bench drives `vi` through 1 kOhm and `vif` from `vi` through 5 kOhm (the preset's gate), feeds the biases from 1.178 uA sources (the DAC at code 26, tt), and loads `vq` with 1 pF of gate. A servo on the drive's DC level holds `vq` at `vcm`. Because it moves `vi` and `vif` together, it leaves the ratio of `vq` to `vi` untouched. On the final layout, the preset's own transmission gate in place of the 5 kOhm moves the lag by under 0.01 degrees. With `vcm` fed as the ladder feeds it (220 kOhm and 4 pF) in place of 10 kOhm and 20 pF, the lag rises by 0.11 degrees at tt and 0.13 at fast, to 91.55 degrees, over the row's limit. The bench keeps the stiffer source because the row judges the core's own lag, and ripple on `vcm` has its own share of the phase budget.

Failures met while drawing:
- Magic's `move by` did not take the x offset of a generated device ("Coordinate value cannot be parsed"), so the devices landed on one column. Devices are now moved with `move to`, from their lower-left corner.
- The generator's lower gate pad on a 0.15 um gate (0.29 by 0.23 um) is under the metal1 minimum area, so Magic and KLayout both flagged met1.6. The script grows the unused pad. The n-tap of each deep n-well ring first failed li.5 and li.6, and the stacked via3 and via2 pads failed the metal3 minimum area. Both pads were enlarged.
- With the generator's full metal4 top plates, the extraction added 1.1 pF from each of `vi` and `vq` to `vss`, because it counts metal4 over metal3 inside each unit in parallel with the MIM itself. Physically the MIM's own top plate shields that field. The plates' metal4 now covers a fifth of each unit (ccov 20).
- The first array was a checkerboard, with two stripes a column, each crossing units of the other capacitor. The extraction gave 261 fF from `vi` to `vq`, which took about 0.7 degrees off the lag at tt (90.42 against about 91.1 with the coupling removed). The array is now made of whole columns.
- On the first VDTA netlist, with every spine in the central bundle, the extracted core lagged 0.7 degrees more than the schematic at tt (90.96 against 90.29). Removing the wiring capacitance of one net at a time from the extracted netlist showed that the follower outputs (`f_pos_down`, `f_pos_up`) and the output mirror gates (`f_top1`, `f_bot2`) carry nearly all of it, because the followers run at about 0.34 uA and a few tens of fF matter there. Local metal4 spines took 0.17 degrees off.
- The settled VDTA netlist has larger units, split mirror references and new phase-lead capacitors. Its gmS capacitors were first drawn with only their terminals mirrored, so the top plate's metal4 lead crossed the bottom plate's own metal4 strip, and LVS found `s_top1` and `s_bot2` on `vq`. The cells are now flipped. The slot widths then took the gmS twin's sides the wrong way round, which put two metal2 stubs 0.11 um apart beside those capacitors (met2.2).
- On the settled netlist the first drawing lagged about 1.0 degree more than the schematic at every corner, so fast read 91.76 degrees against the limit of 91.5. Part of it is the wells, which the schematic does not hold: the n-wells of the p followers put about 49 fF from `f_pos_up` to `vss`, and the isolated p-well of the n followers about 37 fF from `f_pos_down` to `vdd`. The rest is wire. Splitting the isolated row so that the followers sit beside their sinks and the pairs beside their mirrors, clustering each follower's sink, source and off switch, giving those nets the lowest tracks and the shortest stubs, moving the output cascode into the output mirror row and tightening the deep n-well margin and the device gaps brought fast to 91.41 degrees. Wider track pitch (1.8 um) and plain alphabetical tracks both made it worse.
