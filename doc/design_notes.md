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
