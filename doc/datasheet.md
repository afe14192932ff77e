# imagquad datasheet

imagquad is a trimmed 100 kHz quadrature sine source for the bioimpedance front end of a wearable body-composition chip, on SKY130. Its in-phase output `vi` drives the electrode excitation path, and its quadrature output `vq` is the I/Q demodulator's reference. The two outputs are held 90 degrees apart by the structure of the oscillator itself, a single voltage differencing transconductance amplifier (VDTA) that drives two grounded 20 pF MIM capacitors. No clock runs while it oscillates. A start-up search sets the frequency to 100 kHz within about 1.2 ms of enable, with a 1 MHz clock that you supply.

## How it works

The VDTA is made of two Arbel-Goldminz transconductors. gmF integrates `vi - vcm` onto C2 and gives `vq`, and gmS integrates `vq - vcm` back onto C1, so f0 = sqrt(gmF gmS) / (2 pi sqrt(C1 C2)) and `vq` lags `vi` by 90 degrees. A small excess conductance at `vi` starts the oscillation. The amplitude loop samples `vi` at its positive and negative peaks (the instants at which `vq` crosses `vcm`), compares the peak-to-peak value with a fraction of the supply, and steers a differential-pair loss at `vi` through an integrating OTA, so `vi` settles at 100 mV peak at 1.8 V. A 6-bit current DAC with a base of 52 units sets both transconductor biases, so each code moves the frequency by 0.9 to 1.3%.

```
  iref 1 uA ─► bias_gen ─► bias_dac ◄── code[5:0] ◄──────────────┐
                              │ ibf, ibs                          │
                              ▼                                   │
              ┌───────── vdta_core ──────────┐                    │
              │ gmF: vi - vcm  ─► vq (C2)    │── vq ─► I/Q ref    │
              │ gmS: vq - vcm  ─► vi (C1)    │── vi ─► excitation │
              └──────────────────────────────┘                    │
   at vi:  excess_gm (start)                                      │
           loss_pair ◄─ vctrl ◄─ agc_ota ◄─┬─ peak_detector (vpk) ◄─ vi, vq
                                           └─ peak_detector (vpn) ◄─ vi, vq
           preset (vi to vamp, vq to vcm while run is low)        │
           comparator ─► sq ──────────────────────► imagquad_trim ┘
  ref_ladder ─► vcm, vamp, vaml      clk 1 MHz, rst_n, en, keep ─►┘ ─► run, done, fail
```

The IP is the analog top `imagquad_analog` and the trim logic `imagquad_trim`. For chip simulation, model/imagquad.sv is a real-number model of `imagquad_analog` with the same ports (doc/model.md).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | One rail, 1.62 to 1.98 V |
| iref | input | 1 uA reference current sunk into the IP from the chip's bias |
| en | input | Enable. Low turns every bias and the ladder off, and `run` falls at once |
| rst_n | input | Asynchronous reset of the logic, active low |
| clk | input | 1 MHz reference clock, which must run from enable until `done` |
| keep | input | Start at the held code without a search, after a search that ended without `fail`. The held code gives 100 kHz only at the supply and temperature of the search that found it. |
| vi | output | In-phase sine, 100 mV peak around vdd/2, capacitive load of at most 2 pF |
| vq | output | Quadrature sine, capacitive load of at most 1 pF |
| sq | output | In-phase square wave |
| code[5:0] | output | Trim code, 32 after reset |
| done | output | The search has ended, or the held code is in use |
| fail | output | The search saw no edge of `sq` for 64 clock cycles and holds code 32 |
| run | output | High while the oscillator runs, low during the preset and while `en` is low |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply `vdd` (V) | 1.62 | 1.8 | 1.98 |
| Junction temperature (C) | 0 | 27 | 70 |
| Reference current `iref` (uA) | | 1 | |
| Clock frequency (MHz) | | 1 | |
| Load at `vi` (pF, capacitive only) | | 2 | 2 |
| Load at `vq` (pF, capacitive only) | | 1 | 1 |

You must raise `en` only once `vdd` lies within its range. If `en` rises while the supply still ramps, the preset and the first counts run on a low supply, and the search judges its first codes while the envelope moves with the supply: at tt, with a 500 us ramp, the envelope peaked 13% over its target and the code came out one step from that of a settled supply (doc/mode_changes.md). You must not load `vi` or `vq` with a resistance, because the excess conductance that starts the oscillator is only about 1 uS.

## Using it

Hold `rst_n` low until the clock runs, then raise `en`. While `run` is low for 32 clock cycles, the preset holds `vi` at its target peak and `vq` at `vcm`, so the oscillation starts at its settled amplitude when `run` rises. The logic loads code 32, waits four periods of `sq`, and then judges six codes from the most significant bit down, each by counting clock cycles over 16 periods of `sq`. `done` rises when the code is final. If you raise `en` again with `keep` high, the held code is used at once. The code is not searched again while `en` stays high or at an enable with `keep` high, so the frequency then follows temperature and supply and can leave 98 to 102 kHz within the operating conditions. Raise `en` with `keep` low to search again once either has moved. Set `keep` at least two clock cycles before `en` rises, because the logic reads it through its own synchroniser at the third clock edge after `en`. A reset, a search that ended with `fail`, or a disable during a search makes the next enable search again.

## Electrical characteristics

The figures below are at the trimmed code, with 2 pF at `vi` and 1 pF at `vq`. Minimum and maximum are taken over the three corners and the ten slow mismatch samples, and for the range bench also over its runs at slow and 70 C and at fast and 0 C; the last column but one names where each extreme was found. The corners are:
- tt: 1.8 V, 27 C;
- slow: ss, 1.62 V, 0 C, high R and C;
- fast: ff, 1.98 V, 70 C, low R and C.

Sources of the figures:
- **Corners, mismatch and model:** the sign-off run of `.ci/run` on a clean clone at revision 46b37de, which ran the decks and fixed seeds of `signoff run signoff/imagquad.toml` and ended in SIGNOFF PASS, in 77 minutes on 8 cores and 455 CPU minutes. The system, start-up, range, amplitude step and model benches simulate `vdta_core` as extracted by Magic (capacitance only), and every other block on its schematic.
- **Crossings:** the last column gives the range over the eight crossings from `make crossings` on revision 6beb49c, whose netlists that run keeps (doc/crossings.md). The model, start-up and amplitude step benches were not run at the crossings.

| Parameter | Limit | Minimum | Typical (tt) | Maximum | Where the extremes lie | Over the crossings |
|---|---|---|---|---|---|---|
| Frequency after trim (kHz) | 98 to 102 | 99.64 | 100.32 | 100.32 | slow sample 7, tt | 99.30 to 100.57 |
| Lag of `vq` behind `vi` (deg) | 87 to 93 | 89.22 | 89.96 | 90.88 | slow sample 10, fast | 89.23 to 90.87 |
| Amplitude of `vi` (mV peak) | 85 to 115 | 91.26 | 100.37 | 108.30 | slow sample 4, fast | 90.13 to 109.66 |
| Amplitude of `vq` (mV peak) | | 89.04 | 99.63 | 107.62 | slow sample 10, fast | 89.25 to 109.11 |
| THD of `vi` (%) | at most 2 | 0.19 | 0.26 | 0.34 | slow sample 9, fast | 0.16 to 0.43 |
| Start-up to 90% of the amplitude read 250 to 350 us after the enable, at the trimmed code (us) | at most 500 | 41.9 | 152.2 | 243.2 | fast, slow sample 4 | 41.9 to 223.5 |
| Enable to `done` (us) | at most 1200 | 985 | 1032 | 1068 | fast, slow | 957 to 1068 |
| Supply current after trim (uA) | at most 50 at tt | 30.7 | 30.7 | 32.4 | tt, slow sample 2 | 28.9 to 35.0 |
| Envelope overshoot after start-up (%) | at most 20 | 1.8 | 2.5 | 8.7 | fast, slow sample 4 | 1.0 to 15.8 |
| Overshoot at code 32 over the loop's target, ten fast samples (%) | at most 20 | 0.0 | | 15.2 | start-up bench, fast samples 4 and 2 | not run |
| Amplitude loop margin from a kick at code 32 (deg) | at least 50 | 67.5 | 71.6 | 71.6 | fast, tt | not run |
| Final trim code | 1 to 62 | 10 | 25 | 49 | fast, slow sample 3 | 4 to 52 |
| Frequency at code 32, untrimmed (kHz) | | 86.07 | 106.09 | 131.84 | slow at 70 C, fast at 0 C | 86.07 to 131.84 |
| Frequency at code 0 (kHz) | at most 98 (at most 94 at fast and 0 C) | 60.81 | 75.27 | 93.89 | slow at 70 C, fast at 0 C | 60.81 to 93.89 |
| Frequency at code 63 (kHz) | at least 102 (at least 106 at slow and 70 C) | 106.04 | 130.57 | 161.83 | slow at 70 C, fast at 0 C | 106.04 to 161.83 |
| Largest frequency step between codes (%, model) | at most 1.5 | 1.41 | 1.42 | 1.46 | fast, slow, all between codes 0 and 1 | not run |
| Model against transistors at codes 0, 32 and 63 (%) | at most 3 | 0.22 | 0.22 | 0.35 | tt, fast | not run |

At the slow corner and the slow, hot crossing the envelope at the trimmed code still rises 350 us after the enable, so 90% of its settled amplitude is reached later than this figure. Frequency after trim is read at the supply and temperature of the search.

Where these figures come from:
- The frequency at codes 0, 32 and 63 comes from the range bench (the code forced, 360 us from the preset).
- The model's rows come from the model bench, and the margin from the amplitude step bench.
- The other rows of the transistors come from the system bench.

The untrimmed frequency spreads by 1.81% (one sigma over the mean) over the ten slow mismatch samples: the first count at code 32 reads 87.67 to 91.59 kHz, against 89.10 kHz nominal.

A figure marked missed is outside the specification's limit and is on the project's pending list (signoff/pending) with its cause.

## Curves

The curves are drawn by `make plots PLOT_RUN=...` from the sign-off run of `.ci/run` on a clean clone at revision 46b37de and from doc/crossings.md (revision 6beb49c).

Frequency against code at the three corners, from the model (lines) and from the transistor range bench at codes 0, 32 and 63 (points):

![frequency against code](freq_vs_code.png)

`vi` and `vq` over three periods after the search at tt, and the harmonics of `vi` (the system bench at tt in that sign-off run, extracted core):

![waveforms at tt](waveforms_tt.png)

The envelope of `vi` from enable, with the trial codes of the search, at tt (same run). The dashed line marks `done`.

![start-up and search at tt](startup_trim_tt.png)

Amplitude and THD of `vi` at the corners (sign-off run) and the crossings (`make crossings`), with the specification's limits:

![amplitude and THD](amplitude_thd.png)

The drawn core (layout/vdta_core.tcl), 109,441 um2 in its bounding box:

![vdta_core layout](vdta_core_layout.png)

## Noise

ngspice has no periodic noise analysis, so the noise of the running oscillator is an estimate. The noise bench (benches/noise.sp) holds `vi` and `vq` at mid-rail through noiseless 1 ohm senses, with the core, the excess and loss pairs at their preset, the reference ladder and the next stages in place, and reads by .noise the current that the blocks inject into each node at 100 kHz. A linear oscillator with that noise and a node capacitance C has a phase noise of L(df) = (in_vi^2 + in_vq^2) / (4 C^2 (2 pi df)^2 A^2) at an offset df from the carrier, for an amplitude A of 100 mV. This leaves out the flicker noise that the oscillator converts up to the carrier and the noise of the bias currents, which moves the frequency rather than the nodes.

| Figure | tt | slow | fast |
|---|---|---|---|
| Noise current into `vi` at 100 kHz (pA/rtHz) | 2.36 | 2.13 | 2.64 |
| Noise current into `vq` at 100 kHz (pA/rtHz) | 2.08 | 1.84 | 2.36 |
| Capacitance at `vi` (pF, from its admittance at 100 kHz) | 24.1 | 26.8 | 21.5 |
| Phase noise at 1 kHz offset (dBc/Hz, estimate) | -79.7 | -81.6 | -77.6 |
| Phase noise at 10 kHz offset (dBc/Hz, estimate) | -99.7 | -101.6 | -97.6 |

These figures come from `signoff sim signoff/imagquad.toml noise --corner tt,slow,fast` on revision 6beb49c, with the core as extracted. The table before it (2.27, 2.04 and 2.52 pA/rtHz into `vi`) was of an earlier netlist of the amplitude loop; writing the repeated units as one kit instance each moved no figure at tt.
