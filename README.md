# imagquad

imagquad is a trimmed 100 kHz quadrature sine source for the bioimpedance front end of a wearable body-composition chip, on SKY130. One voltage differencing transconductance amplifier (VDTA), built from two Arbel-Goldminz transconductors, drives two grounded 20 pF MIM capacitors, so f0 = gm/(2 pi C) and the quadrature output `vq` lags the in-phase output `vi` by 90 degrees. A small excess conductance starts the oscillation, and an amplitude loop (two sampling detectors on the positive and negative peaks, an integrating OTA and a controlled loss pair) holds `vi` at 100 mV peak. A 6-bit bias DAC sets both transconductors, and a start-up search in SystemVerilog picks its code by counting 1 MHz clock cycles over 16 periods of the squared output.

## Quick start

On a machine with the tools listed under "Building and testing", these two commands run the whole oscillator with its trim logic at tt (about 16 to 20 minutes of one core), printing among its figures the trim code, frequency, phase, amplitude and THD, and then build everything and pass the tests and the sign-off (about 77 minutes on 8 cores):

```
make system
make ci
```

## Block diagram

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

The analog top `imagquad_analog` (spice/imagquad_analog.spice) connects the blocks. `vdta_core` holds the VDTA, its phase-lead capacitors and both timing capacitors, and is drawn (layout/vdta_core.tcl). The amplitude loop holds the peak-to-peak amplitude, `vpk - vpn`, at `vamp - vaml`, so the offset of `vi`'s mean from `vcm` does not enter it. The whole IP is `imagquad_analog` plus the trim logic `imagquad_trim` (rtl/imagquad_trim.sv), joined through the kit's sky130_fd_sc_hd buffer cells.

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone at revision 46b37de, with an empty HOME. It ended in SIGNOFF PASS for imagquad (35 of 35 spec items met, 3 of 3 faults caught) and for vdta_core. It runs the decks, corners and fixed seeds of `signoff run signoff/imagquad.toml`. The system, start-up, range, amplitude step and model benches simulate `vdta_core` as extracted by Magic (capacitance only), and every other block on its schematic (transistors with junction areas and estimated wire loads). The slow corner is 1.62 V, 0 C and the slow process with high resistance and capacitance. The fast corner is 1.98 V, 70 C and the fast process with low resistance and capacitance. The mismatch ranges are those of the ten fixed-seed samples at slow, except the start-up bench's, which are those of ten samples at fast. The model's figures compare the real-number model (doc/model.md) with the transistors at the same corner.

Two changes since the clean-clone run at 736868e moved the figures (doc/design_notes.md, "CI time: repeated units as one kit instance" and "Trim window: recentred by about 6%"):
- Repeated unit devices that share all four nodes are now one kit instance with `m=N mult=N`, which leaves every figure without mismatch as it was (the system bench at tt read the same to the last digit given) and cuts the CPU time of each run by about a third. Fewer instances draw fewer mismatch numbers, so the ten slow and the ten fast samples are other chips than before.
- The DAC's reference takes 18 sink units into 129 units in place of 13 into 93, 0.18% less current, so that both ends of the trim window meet their rows. The trim code at tt moved from 24 to 25 and at fast from 9 to 10, and the reference takes 0.6 uA more.

| Figure | Limit | tt | slow | fast | Over the mismatch samples | Bench |
|---|---|---|---|---|---|---|
| Enable to trim done (us) | at most 1200 | 1032.2 | 1068.2 | 985.2 | 1047.2 to 1066.2 | system |
| Trim code found | 1 to 62 | 25 | 46 | 10 | 43 to 49 | system |
| Frequency after trim (kHz) | 98 to 102 | 100.32 | 99.65 | 100.00 | 99.64 to 100.27 | system |
| Lag of `vq` behind `vi` (deg) | 87 to 93 | 89.96 | 89.34 | 90.88 | 89.22 to 89.47 | system |
| Amplitude of `vi` (mV peak) | 85 to 115 | 100.37 | 91.58 | 108.30 | 91.26 to 94.91 | system |
| THD of `vi` (%) | at most 2 (1 as a stretch goal) | 0.26 | 0.21 | 0.34 | 0.19 to 0.29 | system |
| Start-up to 90% of the amplitude read 250 to 350 us after the enable, at the trimmed code (us) | at most 500 | 152.2 | 223.5 | 41.9 | 162.0 to 243.2 | system |
| Supply current after trim (uA) | at most 50, tt only | 30.7 | 31.7 | 32.0 | 31.3 to 32.4 | system |
| Envelope overshoot (%) | at most 20 | 2.5 | 7.8 | 1.8 | 2.4 to 8.7 | system |
| Frequency of the first count at code 32 (kHz) | reported | 105.95 | 89.10 | 123.54 | 87.67 to 91.59 | system |
| Amplitude loop margin from a kick of the settled envelope (deg) | at least 50 (the project's own row) | 71.6 | 70.6 | 67.5 | not run | amp_step |
| Size of that kick (%) | -15 to -5 (the project's own row) | -7.4 | -6.8 | -8.3 | not run | amp_step |
| Overshoot after the preset start at code 32, over the loop's target (%) | at most 20 (the project's own row) | | | | 0.0 to 15.2 over ten fast samples | startup |
| Frequency at code 0 (kHz) | at most 98 | 75.27 | 62.74 | 87.88 | | range |
| Frequency at code 63 (kHz) | at least 102 | 130.57 | 110.24 | 151.59 | | range |
| Code 63 at slow and 70 C (kHz) | at least 106 (the project's own row) | | 106.04 | | | range |
| Code 0 at fast and 0 C (kHz) | at most 94 (the project's own row) | | | 93.89 | | range |
| Frequency at code 32, untrimmed (kHz) | reported | 106.09 | 89.23 | 123.52 | | range |
| Loss at the preset (uS) | 1.6 to 2.6 (the project's own row) | 2.06 | 1.94 | 2.19 | | loss_excess_dc |
| Largest step between codes (%), at code 0 at every corner | at most 1.5 | 1.42 | 1.46 | 1.41 | | model |
| Model against transistors, worst of codes 0, 32 and 63 (%) | at most 3 | 0.22 | 0.25 | 0.35 | | model |
| VDTA and capacitor core area (um2) | reported | 109,441 (bounding box of the drawn core) | | | | layout |

At the slow corner and the slow, hot crossing the envelope at the trimmed code still rises 350 us after the enable, so 90% of its settled amplitude is reached later than this figure.

The untrimmed frequency spreads by 1.81% (one sigma over the mean) over the ten slow samples of this run: the first count at code 32 reads 87.67 to 91.59 kHz. On the chips before the repeated units were written as one instance it spread by 1.35%, and earlier by 1.63%; ten samples leave a sigma uncertain by about a quarter.

The trim logic's rows (testbench, reset test and flow) are given in their own sections below. The datasheet (doc/datasheet.md) gives the same figures as minimum, typical and maximum over the corners, the crossings and the mismatch samples, with the main curves and a noise estimate. The loss at the preset comes from the loss and excess bench in the same run.

The amplitude loop meets its rows at every corner and over the slow samples. Its proportional path drives a resistor, which gives a gain of about 5 over plus and minus 0.5 V (doc/design_notes.md, "Amplitude loop: a linear proportional path and a faster integrator"). Its preset starts on the side of too much loss: before that change the start-up bench read 1.4 to 20.5% of overshoot over the ten fast samples, and four of them had not settled by the end of its record. It now reads 0 to 15.2%, but the start still depends on the sample: on sample 2 the proportional path's output steps down when `run` rises and the detectors take their first samples, and the same chip read 3.4% with 0.18% more DAC current (doc/design_notes.md, "Start-up at code 32 on the new chips"; pending row startup_sample_dependence). In the system bench over the ten fast samples, the same chip's first start read 19.6% of overshoot over its settled amplitude, outside any row of CI (doc/crossings.md).

The drawn core alone is signed off by `signoff run signoff/vdta_core.toml` (SIGNOFF PASS): Magic and KLayout DRC, LVS, and the lag of `vq` behind `vi` through gmF at 100 kHz on the extracted core, 90.08, 89.34 and 90.83 degrees at tt, slow and fast (88.5 to 91.5).

![vdta_core layout](doc/vdta_core_layout.png)

The crossings of the specification's ranges (doc/crossings.md, `make crossings` on revision 6beb49c, no mismatch, extracted core) meet every row at every crossing: frequency after trim 99.30 to 100.57 kHz, lag 89.23 to 90.87 degrees, amplitude 90.13 to 109.66 mV, THD 0.16 to 0.43%, start-up 41.9 to 223.5 us, envelope overshoot 1.0 to 15.8% (at ff_high_rc_hot) and done within 957 to 1068 us. At the slow corner and the slow, hot crossing the envelope at the trimmed code still rises 350 us after the enable, so 90% of its settled amplitude is reached later than this figure. Code 63 reads at least 106.04 kHz (slow_hot_low) and code 0 at most 93.89 kHz (fast_cold_high). The last section of that file is the system bench at fast over the ten mismatch samples (`make fast-samples`, same revision): THD 0.31 to 0.44%, frequency 99.13 to 100.24 kHz, amplitude 108.1 to 112.8 mV and envelope overshoot 0.3 to 19.6%.

The shortest bench of each block gives these figures at tt (`signoff sim signoff/imagquad.toml vdta_dc vdta_ac bias_dac_dc ref_ladder comparator peak_detector agc_ota_ac loss_excess_dc noise --corner tt` on revision 6beb49c, whose netlists the later revisions keep; vdta_dc and vdta_ac simulate the drawn core as extracted by Magic, the other benches their blocks' schematics). The peak_detector and noise benches gave the same figures to the last digit on the netlists before the repeated units were written as one kit instance each. The VDTA's benches still bias the core at the DAC currents of the window before revision 736868e:

| Block | Figure | Value | Bench |
|---|---|---|---|
| vdta_core | gm at codes 0, 26 and 63 of the DAC's current (uS) | 10.82, 14.76, 19.41 | vdta_dc |
| vdta_core | n, the exponent of gm against bias current | 0.736 | vdta_dc |
| vdta_core | large-signal gm rise at 100 mV (%) | 3.0 | vdta_dc |
| vdta_core | third harmonic of the output current at 100 mV, gmF and gmS (%) | 0.69, 0.86 | vdta_ac |
| vdta_core | second harmonic of the output current at 100 mV, gmF and gmS (%) | 0.19, 0.14 | vdta_ac |
| bias_dac | output at codes 0, 26 and 63 (uA) | 0.912, 1.368, 2.016 | bias_dac_dc |
| bias_dac | largest and smallest step between codes (%) | 1.92, 0.88 | bias_dac_dc |
| bias_dac | supply current of the DAC (uA) | 5.12 | bias_dac_dc |
| ref_ladder | `vcm`, `vamp - vcm`, `vcm - vaml` | 0.900 V, 99.77 mV, 99.77 mV | ref_ladder |
| ref_ladder | preset taps settled to 1 mV after enable (us) | 16.8 | ref_ladder |
| comparator | hysteresis (mV), delays (ns) | 10.2, 388 and 401 | comparator |
| peak_detector | error of the positive and negative detectors at 100 mV and 100 kHz (mV) | -0.01, -0.44 | peak_detector |
| peak_detector | step of `vi` as each track switch closes (mV) | 0.15, -0.18 | peak_detector |
| agc_ota | loop crossover (kHz), zero (kHz), phase margin with a full period of detector delay (deg) | 7.88, 0.71, 55.1 | agc_ota_ac |
| loss_pair | gx, and gl at the preset `vctrl0` (uS) | 1.04, 2.06 | loss_excess_dc |
| core with the excess and loss pairs | noise current into `vi` and `vq` at 100 kHz (pA/rtHz), and the linear estimate of phase noise at 1 kHz offset (dBc/Hz) | 2.36, 2.08, -79.7 | noise |

Re-enables after a 10 us and a 200 us disable, a supply ramp with `en` high and a large amplitude disturbance are recorded in doc/mode_changes.md (`make mode-changes` at tt on revision 6beb49c, extracted core, with its own reference run). After a disable with `keep` high the held code starts at once, and the envelope dips and comes back to 90% in 192 and 193 us with 0.4% overshoot. In the supply ramp (0 to 1.8 V over 500 us with `en` high) the envelope peaked at 113 mV, was back within 10% of its settled 100.3 mV 21 us after the ramp, and the search ended at code 25 (24 with a settled supply) after 1081 us. A charge step that drives the envelope to 250 mV recovers to within 10% in 87 us.

The rows of the specification that are not met yet, and the parts that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Trim logic flow

You can build the trim logic `imagquad_trim` into a routed block with `make flow`. It runs the kit's stock OpenROAD flow (ORFS, in $FLOW_HOME) on sky130_fd_sc_hd from synthesis to detailed routing and RC extraction, with the configuration and constraints in flow/, and stops there without streaming a GDS. The flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, with a 1 MHz clock and a derate of 5% early and late. OpenSTA then times the routed netlist with its extracted parasitics at each corner alone. The script counts the detailed router's DRC entries and the antenna checker's violating nets, checks them against the flow's own metrics, and reads the derate back from the constraints that each timing session holds. It uses two threads and writes only into build/flow (the bench's own folder when `signoff` runs it). A run takes about 80 s of wall time and 100 s of CPU time. The bench `flow` in signoff/imagquad.toml runs the same script once, and its rows are judged at tt.

`signoff sim signoff/imagquad.toml flow --corner tt` at revision d1b1587 gave these figures:

| Figure | Limit | Value |
|---|---|---|
| Routing DRC and antenna violations | 0 | 0 |
| Derate, early and late (%) | at least 5 | 5 |
| Setup slack at slow (ns) | at least 0 | 19.33 |
| Hold slack at slow (ns) | at least 0 | 0.266 |
| Setup slack at fast (ns) | at least 0 | 19.79 |
| Hold slack at fast (ns) | at least 0 | 0.093 |

The setup slack is that of the 20 ns bound on the paths from the asynchronous inputs to their registers, since every path within the 1 us cycle has more than 490 ns to spare. The hold slack is that of the removal check from the reset synchroniser to the other registers. The routed block holds 331 logic and clock cells, 64 of them registers, and 99 tap cells, 3,643 um2 in all at 49% utilisation.

## Sign-off

The project needs the `signoff` command, installed on the design machine, to judge its figures. `signoff run signoff/imagquad.toml` runs every bench of the configuration at the tt, slow and fast corners, with ten fixed-seed mismatch samples at slow where the specification asks for them, and compares each figure with its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | One rail, 1.62 to 1.98 V |
| iref | input | 1 uA reference current sunk into the IP |
| en | input | Enable. Low turns every bias and the ladder off, and `run` falls at once |
| rst_n | input | Asynchronous reset of the logic, active low |
| clk | input | 1 MHz reference clock, which must run during the 32-cycle preset and the search |
| keep | input | Start at the held code without a search, after a search that ended without `fail`. The held code gives 100 kHz only at the supply and temperature of the search that found it. |
| vi | output | In-phase sine, 100 mV peak around vdd/2, capacitive load of at most 2 pF |
| vq | output | Quadrature sine, capacitive load of at most 1 pF |
| sq | output | In-phase square wave |
| code[5:0], done, fail, run | outputs | Trim code and status |

## Operation

`en` must rise only after `vdd` lies within 1.62 to 1.98 V. Enabled while the supply still ramps, the preset and the first counts run on a low supply, and the search judges its first codes while the envelope moves with the supply (doc/mode_changes.md records such a case: at tt the envelope peaked 13% over its target and the code came out one step from that of a settled supply).

When `en` rises, the bias and the reference ladder turn on while `run` is low. The preset switches hold `vi` at `vamp` and `vq` at `vcm` for 32 clock cycles, so the oscillation starts at its target amplitude. A low-resistance boost string in the ladder charges the taps, and the capacitors on them, within the preset, and the amplitude loop's control voltage and its capacitor are held at their balance point. The logic then loads code 32, waits four periods of `sq`, and judges six codes from the most significant bit down, each over 16 periods of `sq`. `done` rises after the sixth judgement, 1.0 to 1.16 ms after enable in the full run. The first judgement runs while the envelope still sags a little after `run`, which makes code 32 read slow by 0.1 to 0.4%, so a search that ends at 32 counts code 32 once more and takes 31 if that count reads fast; it still ends within about 1.16 ms. With `keep` high at the next enable, the held code is used at once, but only if the last search ended without `fail` and no reset came since. Otherwise a new search is made. The code is not searched again while `en` stays high or at an enable with `keep` high, so the frequency then follows temperature and supply and can leave 98 to 102 kHz within the operating conditions. Raise `en` with `keep` low to search again once either has moved. The logic reads `keep` through its own two-stage synchroniser at the third clock edge after `en` rises, so `keep` must be set at least two clock cycles before `en` rises and held past that edge. If `sq` has no edge for 64 clock cycles, the search ends with `fail` high and code 32.

## Building and testing

You need ngspice, Icarus Verilog, Yosys (with its built-in read_slang), Magic with the SKY130 kit under $PDK_ROOT, OpenROAD with its flow scripts under $FLOW_HOME, Python 3 with NumPy, GNU make and `signoff`. The layout picture also needs KLayout's Python module ($PYTHON_EXE). The test command, which CI runs through .ci/run, is:

```
make ci
```

It builds the logic and the generated netlists, runs the unit tests of the waveform measurements and the trim logic testbench, and runs `signoff run` on each configuration in signoff/, the drawn core's beside the main one. Other targets:

| Target | What it does |
|---|---|
| `make test` | Unit tests of the measurements and the parser of the logic testbenches, then both logic testbenches in Icarus |
| `make blocks` | The shortest bench of each block at one corner (`CORNER=tt` by default) |
| `make mode-changes` | Re-enables after a 10 us and a 200 us disable, a supply ramp and a large amplitude disturbance at tt, written to doc/mode_changes.md (about an hour on 4 cores beside other runs) |
| `make crossings` | Every block bench, the range deck and the system deck at the eight crossings of the specification's ranges, written to doc/crossings.md (about two hours on 4 cores) |
| `make fast-samples` | The system deck at fast over the ten mismatch samples (the seeds of the rows over the slow samples) and once without mismatch, written as the last section of doc/crossings.md; no row of CI reads it (`CROSSING_CORES` sets the cores) |
| `make flow` | The trim logic through the stock OpenROAD flow and OpenSTA at slow and fast, into build/flow (about 80 s on two threads) |
| `make plots` | Draws the datasheet's curves into doc/ from a whole sign-off run (`PLOT_RUN`, build/signoff/imagquad by default) and doc/crossings.md, installing matplotlib first |
| `make layout` | Draws the core into build/layout/vdta_core.gds with Magic |
| `make layout-png` | Draws doc/vdta_core_layout.png from that layout with KLayout's Python module |
| `make model` | Makes the real-number model's parameter file and frequency table at one corner (`CORNER=tt` by default) and checks the model against the transistors (doc/model.md) |
| `make netlists` | Regenerates the DAC netlist from spice/bias_dac.py |

### How long CI takes

`.ci/run` on a clean clone at revision 46b37de, with an empty HOME, took 4,622 s (77 minutes) on 8 cores and 455 CPU minutes, the user and system time of the whole run (`/usr/bin/time`: 27,199 s user, 117 s system). That is over the specification's aim of 30 minutes, and over the 200 CPU minutes within which a machine with 2 cores would finish CI in 2 hours. The clean-clone run at 736868e had taken 5,771 s and 631 CPU minutes. Each simulation runs on one thread at full load, so the wall time of a run, from its files' times, stands for its CPU time:

| Bench | Runs | CPU (minutes) | Each run (s) |
|---|---|---|---|
| system | 13 | 247 | 859 to 1,416 |
| amp_step | 3 | 102 | 1,891 to 2,302 |
| range | 5 | 41 | 357 to 750 |
| startup | 10 | 28 | 146 to 186 |
| model | 3 | about 11 of wall time | 171 to 235 of wall time, several simulations at once |
| faults | 3 | 288 s of wall time for the three | |
| flow, logic | 1 each | 3 and 2 | |

The system runs cost 1,689 to 2,182 s each at 736868e. Writing the repeated units as one kit instance each (doc/design_notes.md, "CI time: repeated units as one kit instance") took the IP's transistors outside the drawn core from 876 to 414 and cut each run by about a third. `signoff run` starts the benches of the locked rows first and the project's own rows after them, so the three amplitude step runs, the longest single runs, started 30 minutes into the run and ended it: the sign-off's spec group took 4,210 s, and the 38 minutes of those three runs were its tail. A system run cannot be made much cheaper without changing what it checks, because its Newton iterations follow the simulated time (doc/design_notes.md, "CI time: the system deck's step control"). The pending row ci_time keeps these figures.

## Trim logic verification

The trim logic is verified in Icarus by two testbenches. The first (tests/trim_tb.sv) runs `imagquad_trim` with a 1 MHz clock on the real-number model for seven chips whose model parameters are written in the testbench:

| Chip | Model parameters | What it shows |
|---|---|---|
| typical | none changed | the search, `keep` after power-up, after a search and after a reset, and `en` falling at trial 48 |
| low end | `C_SCALE` 0.736 (best code 2) | the search at the bottom of the window, and `en` falling in the preset |
| high end | `C_SCALE` 1.233 (best code 61) | the search at the top of the window, and `en` falling between `run` and the first count |
| needs 31 | `C_SCALE` 0.9929, `PRESET_SCALE` 1.3 | a first count that reads slow, the second count of code 32, and `en` falling in it |
| needs 32 | `C_SCALE` 1.0012, `PRESET_SCALE` 1.1 | the same chip a code lower keeps 32, and `en` falling at trial 33 |
| needs 33 | `C_SCALE` 1.0095, `PRESET_SCALE` 1.3 | no second count when the search leaves 32, and `en` falling at trial 36 |
| stopped | `IREF_SCALE` 0 | the time-out with `fail` high and code 32, and `keep` after a `fail` |

Beside each chip runs a second model of the same parameters, which the testbench alone drives. Once its envelope has settled, the testbench counts 1 MHz clock cycles over 64 periods of its `sq` at each code around 100 kHz and takes the closest code as the best one. Every search must end at the best code or a neighbour, at a settled frequency within 2% of 100 kHz, and the chips that need 31 and 32 must end at the best code itself. After each disable `run` must fall before the next clock edge, and the next enable, with `keep` high, must start a new search from code 32 with `run` rising after the preset. The testbench prints a line for each check, then `checks` and `failures`.

The second testbench (tests/trim_reset_tb.sv) holds `rst_n` low while `en`, `keep` and `sq` are first unknown and then toggle through 0, 1, x and z. It releases the reset with the inputs driven, runs a search, resets again in the middle of it and releases once more. It samples `code`, `done`, `fail` and `run` ten times a clock period and prints `reset_unknown_outputs`, the number of output bits that were ever unknown or floating.

You run both with `make test`, which fails on any failed check that tests/known_misses does not list (a listed one is printed as a listed miss). The sign-off runs them as the command bench `logic`, at one corner because no analog corner bears on them. The planted fault tests/faults/logic_keep.patch reverses the comparison that keeps a trial bit. At revision 3dd8b28 these runs gave:

| Figure | Limit | Value | Run |
|---|---|---|---|
| `failures` | at most 0 | 0 of 110 checks | `signoff sim signoff/imagquad.toml logic --corner tt` |
| `reset_unknown_outputs` | at most 0 | 0 | the same run |
| `failures` with the logic fault | caught | 37 of 110 checks | `signoff run signoff/imagquad.toml --only faults` |

One run of the bench takes about 35 s of one core.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, hand-written except bias_dac.spice, which is generated by the script beside it |
| layout/ | The Magic script that draws `vdta_core` |
| rtl/ | The trim logic |
| model/ | The real-number model of the analog top |
| flow/ | The trim logic's flow configuration, constraints and flow script |
| benches/ | ngspice decks, benches/post/ with the waveform measurements, and benches/model/ with the model bench |
| signoff/ | The sign-off configuration, the rows of the specification and the pending list |
| tests/ | Unit tests, the logic testbenches, the planted faults, and their cases |
| doc/ | Datasheet, design review, design notes, the model's guide, crossing and mode-change results, and the plots |
| scripts/ | The crossing and mode-change runs and the layout picture |
