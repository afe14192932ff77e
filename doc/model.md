# Real-number model

`model/imagquad.sv` holds `imagquad_analog`, a SystemVerilog model of the IP's analog top for chip and logic simulation. It gives the two quadrature sines and the squared output of the transistor circuit at a fraction of its cost: the frequency follows the trim code through the DAC current and both transconductors, and the amplitude follows the amplitude loop from the preset. It runs in Icarus Verilog (`iverilog -g2012`) beside the trim logic `imagquad_trim`. With no parameter file it is a typical chip built into the model; with the file that the model bench writes it is the IP at one corner, made from the extracted core.

## Ports and parameters

| Port | Direction | Description |
|---|---|---|
| en | input | Enable. Low clears the state and holds `vi`, `vq` and `sq` at 0 |
| run | input | Low holds the preset: `vi` at `vcm` plus the target amplitude, `vq` at `vcm`, the loss at its preset |
| code[5:0] | input | DAC code |
| vi | output, real | In-phase output (V) |
| vq | output, real | Quadrature output (V) |
| sq | output | `vi` against `vcm` with hysteresis |

| Parameter | Default | Description |
|---|---|---|
| PARAMS | "" | Parameter file of one corner. Empty gives the built-in typical chip |
| C_SCALE | 1.0 | Factor on both timing capacitances, for chips at the ends of the window |
| IREF_SCALE | 1.0 | Factor on the DAC current. Each table entry then follows the current by a power law between its neighbouring codes |
| PRESET_SCALE | 1.0 | Factor on the preset loss |
| STEP_NS | 10.0 | Integration step (ns). The model also moves `sq` on this grid |

To use the model in a chip simulation, instantiate it in place of the analog top and give it the file of the corner you simulate:

```
imagquad_analog #(.PARAMS("imagquad_slow.params")) analog (
    .en(en), .run(run), .code(code), .vi(vi), .vq(vq), .sq(sq)
);
```

Icarus 13 cannot pass a string parameter of your own module on to `PARAMS` (elaboration stops with "Unable to bind variable"). Give `PARAMS` a literal or a macro, as benches/model/model_tb.sv does with `MODEL_PARAMS`.

## Equations

At every step while `en` and `run` are high, the model takes the DAC current I of the code (times IREF_SCALE) and, from the table at that current, a cubic i = g1 v + g3 v^3 for each transconductor and the growth conductance gx. It then computes:

- the describing-function transconductance of each transconductor at its node's amplitude, Gm = g1 + 0.75 g3 A^2, with gmF at the amplitude A of `vi` and gmS at the amplitude Aq of `vq`;
- the frequency, f = sqrt(GmF GmS) / (2 pi sqrt(C1 C2)), and the amplitude of `vq`, Aq = A sqrt(GmF C1 / (GmS C2));
- the envelope, dA/dt = A (gx - gloss) / (2 C1);
- the loss of the amplitude loop, gloss = L + kp (A - A0) with dL/dt = ki (A - A0), where A0 is the target amplitude, L starts at the preset loss and both L and gloss stay within 0 and gl_max;
- the outputs, `vi` = vcm + A cos(theta) and `vq` = vcm + Aq sin(theta), with theta the integral of 2 pi f.

`sq` rises when `vi - vcm` exceeds half the hysteresis and falls when it drops below minus half. While `run` is low the state is the preset, so each enable starts from the same point as the transistor circuit.

## The parameter file

The file holds one line for each name below and one line for each code, `dac CODE I_A G1F G3F G1S G3S GX_S`. Lines that begin with `#` are comments. A missing name or code, an unknown name or a line that does not parse stops the simulation with `$fatal`. A `dac` line without its last field takes `gx_s` for that code, so files of the earlier six-field form still load.

| Name | Unit | Meaning | Source at the corner |
|---|---|---|---|
| vcm_v | V | Common mode of both outputs | DC run of `ref_ladder` with `run` high |
| amp_v | V | Target amplitude A0 | `vamp - vcm` in the same run |
| c1_f, c2_f | F | Effective capacitances at `vi` and `vq` | AC run of the running IP (see below) |
| gx_s | S | Growth conductance at `vi` with the loss pair's tail off, at code 32 | The same AC run |
| gl_preset_s | S | Loss at the preset | DC run of `loss_pair` at the `vctrl0` that `agc_ota` gives with `run` low, less its conductance with its tail off |
| gl_max_s | S | Largest loss | The same sweep at `vctrl` = vdd, less the same |
| loop_kp_s_v | S/V | Proportional gain of the loop | Slope of the loss against `vctrl` at `vctrl0`, times the gain from the amplitude error to the integrating capacitor's bottom plate `vb` (DC run of `agc_ota` with `run` high) |
| loop_ki_s_vs | S/(V s) | Integral gain of the loop | The same slope, times the integrator's transconductance for the amplitude error, over the integrating capacitor (the kit's value of its MIM device at the corner) |
| hysteresis_v | V | Comparator hysteresis | The comparator's design value, 10 mV (its bench reads 10.2 mV at tt) |
| I_A | A | DAC output current of the code | DC sweep of `bias_dac` over the 64 codes, fed by `bias_gen` from 1 uA with 1 GOhm across the source, into copies of the core's bias inputs |
| G1F, G3F | S, S/V^2 | Cubic of gmF (`vi` into `vq`) | DC sweep of the extracted `vdta_core` at the code's current (see below) |
| G1S, G3S | S, S/V^2 | Cubic of gmS (`vq` into `vi`), with the sign that the loop needs | The same |
| GX_S | S | Growth conductance of the code | The AC runs at codes 0, 32 and 63, carried to every code by a quadratic in ln(I) |

## Making the file at a corner

Run the model bench at the corner you need:

```
signoff sim signoff/imagquad.toml model --corner slow
```

or `make model CORNER=slow`. The bench simulates the blocks through the corner's models and the extracted core, writes `imagquad.params` and `frequency.csv` (the settled frequency of every code, for the datasheet) into build/signoff/imagquad.sim.model/spec/model/CORNER/, and then checks the model against the transistors. It prints `step_max_pct` and `step_max_code`, the largest |f(k+1)/f(k) - 1| over the 64 settled codes and the code k where it falls, and `error_pct`, the worst of |f_model/f_transistor - 1| at codes 0, 32 and 63. One corner costs 4 to 4.6 CPU minutes, of which the three transistor runs take about 2.6. They need nothing that the fits give, so the bench starts them at once, beside the block runs, and a corner takes under 3 minutes of wall time. The bench stops with a non-zero exit and a message when a simulation fails or an output is missing or does not parse.

| Step | Deck or tool | What it gives |
|---|---|---|
| 1 | dac.sp: `bias_gen` and `bias_dac`, one DC sweep stepping the code | I(code), the other bias outputs, and the ladder's `vcm`, `vamp` and `vaml` |
| 2 | transfer.sp: the extracted `vdta_core` fed by current sources at I(code) with 1 GOhm across them, `vcm` stiff at the ladder's value, both outputs held at `vcm` | For each code, gmF's output current against `vif - vcm` and gmS's against `vq - vcm`, over plus and minus 150 mV in 10 mV steps |
| 3 | loss.sp: two `excess_gm` and two `loss_pair` held 10 mV either side of `vcm`, `agc_ota` in preset and running, and one MIM device of each size in the netlist, with the biases and the ladder's taps from sources at the values of step 1 | gx of the excess pair alone, `vctrl0`, the loss against `vctrl` (in 0.1 V steps, and in 5 mV steps within 20 mV of `vctrl0`), the loop's gains and the MIM values |
| 4 | admittance.sp: `imagquad_analog` with the loss pair's `vctrl` brought out, `run` high, the benches' gate loads, `vi` and `vq` held at `vcm` by the AC sources | The admittances between `vi` and `vq` from 50 to 150 kHz at codes 0, 32 and 63, with the loss pair's tail off and at `vctrl0` |
| 5 | Icarus: benches/model/model_tb.sv, one model for each code | Rising edges of `sq` and the envelope, from `en` to 1.2 ms |
| 6 | transient_0.sp, transient_32.sp, transient_63.sp: `imagquad_analog` at a forced code | `vi - vcm` from power-up to 100 us after `run`, at reltol 3e-3 as in the system bench |

### Transconductors

g1 is the slope at zero input of a cubic fitted over plus and minus 30 mV of the DC curve. The describing function is the fundamental of the output current for a sine input of the node's amplitude, taken from the sampled curve (gmF at `amp_v`, gmS at the amplitude of `vq` that the capacitances give). g3 follows as (Gm - g1) / (0.75 A^2), so the file's cubic meets the curve's describing function exactly at the regulated amplitude. At tt the rise is 3.9% at code 0, 2.0% at code 32 and 1.0% at code 63.

At the oscillation frequency the transconductors fall short of their DC slope, through their internal poles and through the ladder's `vcm`, which moves a little with `vi` and `vq`. The bench takes the ratio of each transconductance in the AC run (the real part of the transadmittance at the code's frequency) to its DC slope at codes 0, 32 and 63 and scales both g1 and g3 of every code by that ratio, carried between the three codes by a quadratic in ln(I). At tt the ratio is 0.986 for gmF and 0.996 to 0.998 for gmS.

### Node capacitances

C1 and C2 come from the admittance matrix Y between `vi` and `vq` of the running IP with every block and the benches' loads in place, so that they hold everything that loads the two nodes. With c_ij the imaginary part of y_ij over omega, the model takes C1 = c11 and C2 = (c11 c22 - c12 c21) / c11, which gives the frequency of the two-port exactly. The two sources of the AC run hold both nodes at `vcm` and each drives one node in turn.

The loss pair's output lags, so its conductance carries a negative capacitance at `vi`: 0.24 pF at its preset tail at tt. The bench therefore runs the AC sweep with the loss pair's tail off and at `vctrl0`, and takes the capacitances where the loss equals gx, at which the loop settles, by a straight line between the two runs. The same two runs give gx (growth with the tail off) and a second reading of the preset loss, which lies 0.3 to 2.3% under the DC run's at the three corners and checked codes.

The bench also reads the core's own capacitors from `$SIGNOFF_NETLIST` (the MIM units, the bridging and lead capacitors and the extracted wiring at `vi` and `vq`, each MIM valued by the kit at the corner) and prints their share as `c1_netlist_pf` and `c2_netlist_pf`. At tt these are 22.39 pF at `vi` (16 units of 1.265 pF, 1.71 pF from the two capacitors between `vi` and `vq`, and 0.45 pF of wiring) and 24.94 pF at `vq` (the same units and bridge, 2.43 pF of gmS's lead capacitors and 0.56 pF of wiring). The rest of C1, about 2.4 pF, is the 2 pF gate load, the inputs of the excess and loss pairs, the comparator and both detectors, and the core's own devices, less the loss pair's lag. At `vq` the core's own devices take about 0.95 pF off its capacitors (an AC run of the core alone at tt gives 23.99 pF there, and 22.46 pF at `vi`), and the 1 pF gate load and the detectors' inputs bring C2 back to within 0.1 pF of the netlist's share.

### Checks against the transistors

Each transistor run ramps the supply over 4 us, raises `en` at 5 us and `run` at 40 us through the kit's buffers, and forces the code through them, as the range bench does. The frequency is taken from the rising crossings of `vi - vcm` over the whole periods from 15 to 95 us after `run`. The model's frequency is taken from the rising edges of `sq` over the same span, in a run with the same `en` and `run` times. Both start from the preset, so the check covers the envelope's first 100 us as well as the frequency (the figures below give the envelope of both). The settled frequencies of the step check are taken from 0.7 to 1.2 ms.

## Figures

The figures below come from `signoff sim signoff/imagquad.toml system amp_step model range --corner tt,slow,fast --samples 0` on the netlist with the amplitude loop's linear proportional path (doc/design_notes.md, "Amplitude loop: a linear proportional path and a faster integrator"), with the model against the extracted core and every other block on its schematic. That run did not record the bench's CPU time.

| Figure | tt | slow | fast |
|---|---|---|---|
| amp_v, the target amplitude (mV) | 99.77 | 89.78 | 109.73 |
| C1, C2 (pF) | 24.75, 24.99 | 27.57, 27.87 | 22.02, 22.26 |
| The core's own capacitors at `vi`, `vq` (pF, from the netlist) | 22.39, 24.94 | 25.11, 27.95 | 19.83, 22.09 |
| gx at code 32, and the preset loss (uS) | 1.61, 1.59 | 1.22, 1.50 | 2.10, 1.70 |
| Settled frequency at codes 0, 32 and 63 (kHz) | 70.55, 99.81, 123.25 | 59.07, 84.20, 104.25 | 80.14, 113.75, 140.67 |
| Code whose settled frequency lies nearest 100 kHz | 32 | 56 | 18 |
| step_max_pct (step_max_code) | 1.44 (0) | 1.47 (0) | 1.46 (0) |
| Transistors against model over the window at code 0 (kHz) | 70.41, 70.42 | 58.27, 58.59 | 80.24, 80.44 |
| The same at code 32 (kHz) | 99.89, 99.83 | 83.97, 83.87 | 114.01, 114.18 |
| The same at code 63 (kHz) | 123.25, 123.23 | 104.03, 104.06 | 140.69, 140.88 |
| Envelope over the window, transistors against model, codes 0, 32 and 63 (mV) | 94/97, 98/100, 96/100 | 67/79, 78/79, 72/77 | 112/117, 122/125, 123/130 |
| error_pct | 0.06 | 0.56 | 0.24 |

Before the loop's change (the full run at revision 01c8da3), error_pct read 0.16, 1.08 and 0.25: the transistors' envelope at slow then dipped and crept, which the model's linear path did not follow.

The codes nearest 100 kHz are the codes at which the system bench's search ended at the three corners. The largest step falls at code 0 at every corner, where the DAC's relative step is largest, and stays under the 1.5% row by 0.03 to 0.06 points. With the planted DAC-weight fault (the 32-unit branch drawn with 16 units), the fault run of `signoff run signoff/imagquad.toml --only faults` read `step_max_pct` 13.16, 13.40 and 13.25 at code 31 at tt, slow and fast, so row dac_step fails at every corner.

## What the model leaves out

The model has no mismatch, no harmonics, no offset of either output from `vcm`, and `vq` is always in exact quadrature. gm follows a code change at once, with none of the DAC's settling. The loop's proportional path is linear, where the circuit's saturates once the amplitude error passes about 2 n UT (vb's range is about 0 to 1 V), and the integrator does not slew. The envelope equation holds no step at `run`: at slow the transistors' envelope at code 0 dips to about 67 mV over the window against the model's 79 mV, so the model's window frequency at code 0 reads 0.56% high there. The growth conductance is exact at codes 0, 32 and 63 and interpolated between them.
