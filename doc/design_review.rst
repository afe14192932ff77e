Design review
=============

The plan was reviewed before any design work by reading and hand calculation. A second review of the plan followed, also by reading. The first circuit was then reviewed with its runs, the plan for the drawn core and the remaining work by reading, and the peak-to-peak detector by reading against the specification and the plan alone. The drawn core, the model and the logic were reviewed with their runs and with runs outside the CI set, and the plan for cheaper CI and the held-out repairs by reading. Each finding below names its failing case, its severity, the fix and the run that covers it. Where no run covers a finding yet, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower and replica peak detector reads about 50 mV low at 100 mV peak, so the loop would regulate ``vi`` near 156 mV and THD would grow.
     - high
     - ``vi`` is sampled onto a hold capacitor at the instant ``vq`` rises through ``vcm`` (its peak), then passed to a second hold stage. Slope 1, no thermal-voltage term.
     - ``peak_detector`` bench (100 mV, 100 kHz sine through a source resistance, ``err_mv``); system ``amp_mv`` and ``thd_pct``.
   * - R2
     - Started from zero loss and a small preset, the envelope overshoots 46 to 85% and the first trim count runs through it.
     - high
     - While ``run`` is low, ``vi`` is held at ``vamp``, ``vq`` at ``vcm``, gmF's input at ``vcm`` and ``vctrl`` at the balance point. A boost string settles the ladder taps within the preset, and the bottom plate of the integrating capacitor is held at its own balance voltage, so nothing moves when ``run`` rises (see the design notes).
     - System bench power-up and re-enable (``env_overshoot_pct``, ``t90_us``) at every corner and across the slow mismatch set.
   * - R3
     - A resistive load at ``vi`` of 1 MOhm stops the oscillator.
     - high
     - ``vi`` and ``vq`` take capacitive loads only. The system and range benches load them with 2 pF and 1 pF of kit gate.
     - System and range benches at every corner.
   * - R4
     - The expansive pair's large-signal gm is 3 to 9% above its small-signal gm, so a model built from DC gm misses the 3% row.
     - high
     - The model takes each transconductor's cubic from its DC curve, with the describing-function gm at the regulated amplitude, and scales it by the transconductance that an AC run of the running IP gives at the code's frequency (doc/model.md).
     - Row model_agreement (model bench, ``error_pct``) at every corner; unit tests of the describing function on a known cubic in tests/test_model.py.
   * - R5
     - At an inversion coefficient of 3 to 5 the DAC reaches only 1.60 in frequency, short of the 1.73 the crossings need.
     - high
     - The core runs near an inversion coefficient of 1.5. K is set from the n that the ``vdta`` DC bench measures.
     - ``vdta`` DC bench (``n_gm``); range bench at three corners. The crossing runs are not made yet (pending).
   * - R6
     - With the ladder off while ``en`` is low, the state at re-enable is whatever leakage left, and start-up takes 400 to 500 us at slow.
     - medium
     - ``run`` falls with ``en`` without waiting for the clock. Every block with state takes ``en`` and ``run``, and the preset holds each node for 32 clock cycles after enable.
     - System bench power-up with no initial conditions and a re-enable after 50 us; ``make mode-changes`` for the 10 us and 200 us disables.
   * - R7
     - A 1 uA integrating OTA needs 1.2 to 2.4 nF for its zero, and a weak-inversion loss tail makes the loop gain follow the loss at balance.
     - medium
     - The OTA tail runs at tens of nA, the zero comes from a proportional path, and the loss tail is degenerated so it is linear in ``vctrl``.
     - ``agc_ota`` AC bench (gain and phase at the crossover, ``pm_deg``); system ``env_overshoot_pct``; the ``amp_step`` bench's margin (S2 below).
   * - R8
     - The first trim count runs while the amplitude, and with it the frequency, is still rising.
     - medium
     - The preset start gives the settled amplitude before the first count, and the logic waits four ``sq`` periods first.
     - System ``freq_khz`` at every corner. The logic bench around the model is not built yet (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``keep`` started the oscillator at a code that no search had found: after a reset (code 32), after a search interrupted by ``en``, and after a search that ended in ``fail``.
     - high
     - The logic holds a ``trim_valid`` flag, set only when a search ends without ``fail`` and cleared by ``rst_n`` and at every search start. ``keep`` is ignored while it is low.
     - Icarus testbench ``tests/trim_tb.sv``, one case for each of the three starts.
   * - S2
     - The stability row reads overshoot after a preset start, which has no step in it, so a loop with about 22 degrees of margin would pass.
     - medium
     - The ``amp_step`` bench kicks the settled envelope by about 10% with a charge step into ``vq`` at its negative peak, where a charge moves the amplitude and not the phase (a bench flip-flop clocked by ``sq`` times it). The loop is type 2: the envelope integrates the net conductance at ``vi`` and the OTA is proportional and integral. So the envelope swings back past its settled value at any damping, and the size of that swing against the kick gives the damping and the margin of the type-2 loop. The review's example of a damping of 0.2 swings back by 57% of its kick and reads 22.6 degrees.
     - Rows ``amp_disturbance`` (at least 50 degrees) and ``amp_kick`` (a kick of 5 to 15%) of the project's configuration, at three corners: 70.5, 67.5 and 68.0 degrees at tt, slow and fast in the full sign-off run, after the integrating capacitor went from 12.3 to 19 pF (with 12.3 pF slow read 48.3 degrees; see the design notes). With the linear proportional path and the faster integrator, `signoff sim` on the amp_step bench read 63.2, 67.2 and 63.8 degrees. Mismatch samples are not run on this bench.
   * - S3
     - The first judgement sees the envelope sag while the parasitic loss is removed, so code 32 can read slow and a chip whose right code is 31 ends at 32.
     - medium
     - Held for this design in direction, smaller in size: with code 32 from power-up, the count over the 4th to 20th periods after ``run`` reads 0.16% slow at tt, 0.35% at slow and 0.12% at fast against a count 290 us later (a quarter to a half of one count). When a search ends at 32 (bit 5 kept, every later bit rejected), the logic counts code 32 once more, then keeps 32 if it reads slow and takes 31 if not. A search that ends at 31 is not counted again: bit 5 was judged fast although the first count reads slow, so the judgement stands, and a further count there would end about 1230 us after enable, past the 1200 us of the function row, because every trial below 32 runs slower than 100 kHz.
     - Icarus testbench ``tests/trim_tb.sv``: a chip that needs 31 with a first count 0.9% slow ends at 31 (run once against the logic without the second count, the same case ended at 32), a chip that needs 32 keeps 32, one that needs 33 is not counted again, and the search with a second count ends within 1200 us. The sign of the first count's error was simulated at the three nominal corners only, not over mismatch.

Review of the first circuit
---------------------------

The first circuit was read with its netlists, its CI run and its system waveforms, and the system deck was also run outside the three CI corners and with mismatch samples of other seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The detector's first stage held the last positive peak and its track switch closed onto ``vi`` at ``vi``'s negative peak, so ``vi`` stepped by about 1.9 mV once a period. The second harmonic set THD: 2.28% at ff, 70 C and 1.62 V. The detector's bench drove ``vi`` through 10 kOhm, which hid the step.
     - high
     - The first stage tracks ``vi`` at all times except a hold window of about 0.4 us that opens when ``vq`` rises through ``vcm``, and the second stage takes its sample inside that window. ``vi`` has barely moved when the track switch closes again. The detector bench now drives ``vi`` and ``vq`` as the oscillator does (a sine current into 20 pF) and prints the step against an undisturbed copy: 2.04 mV before, 0.15 mV now at tt.
     - ``peak_detector`` bench (``vi_step_mv``, ``vi_stepn_mv``) at every crossing; the system deck prints ``h2_mv`` and ``h3_mv`` beside ``thd_pct``, judged by the rows thd (three corners), thd_stretch and thd_mismatch, and at the crossings in doc/crossings.md.
   * - C2
     - The amplitude sat 5.5% high at tt and moved by -7 to +14% with mismatch.
     - high
     - The integrating OTA's input pair became an n pair on a long p mirror, which took its systematic offset from 5.9 to -1.0 mV. The remaining spread came from the mean of ``vi``, which gmF's input offset moves by up to 7 mV while the detector compared the positive peak with a tap referred to ``vcm``. The loop now regulates the peak-to-peak amplitude: a second detector samples the negative peak, and the OTA is a differential-difference stage that holds ``vpk - vpn`` at ``vamp - vaml`` (see the design notes and the third review below).
     - Rows amplitude (three corners) and amplitude_mismatch (85 to 115 mV over the ten slow samples). The full run at revision 01c8da3 (extracted core) read 99.70 mV at tt, and 82.8 to 91.9 mV over the ten slow samples, because at slow the envelope sagged after ``run`` and still crept when the amplitude was read. With the linear proportional path and the faster integrator (design notes), the `signoff sim` runs of the system bench read 100.77 mV at tt, 91.90 mV at slow, and 90.12 to 93.64 mV over the ten slow samples (-1.9 to +1.9% of nominal), inside 85 mV and the 5% aim.
   * - C3
     - The untrimmed frequency moved by 5 to 6% (one sigma) with mismatch, and one slow sample needed more than code 63.
     - high
     - Each matched device of the VDTA is about four times larger at the same W/L, and the mirror that gives ``idac`` in bias_gen sixteen times. The range bench over the ten slow samples gives a sigma of 2.1% at code 32 (3.7% before). The DAC base went to 52 units and its reference to 31, which puts 100 kHz between codes 25 and 26 at tt with steps of at most 1.44%. Holding three sigma at both ends of every crossing would need a range about 6% wider, which six bits with steps under 1.5% cannot give at n near 0.75. The window is centred between the two crossings that bind (1.3 and 1.6 sigma, see the design notes).
     - Range bench at every crossing (doc/crossings.md); rows trim_code_mismatch (final code 1 to 62 over the slow samples) and untrimmed_spread (printed). In the full run at revision 01c8da3 the first count at code 32 read 82.1 to 86.5 kHz over the ten slow samples (1.55% one sigma, 83.86 kHz nominal) and the search ended at codes 51 to 60 (56 nominal). The crossings show the window too narrow at slow_hot_low, where code 63 gives 100.19 kHz (row dac_reach_high, at least 102); the search there ends at code 62 with 99.76 kHz. That crossing is on the pending list.
   * - C4
     - Start-up overshoot reached 26.7% in slow sample 3 against 20%.
     - medium
     - The preset's ``vctrl0`` replica gave a loss that missed the excess conductance by 5.9% (one sigma) over the slow samples, mostly through the 8 um2 mirrors that set the gains of the excess pair and of the loss pair's output and tail. These mirrors are now 32 to 64 um2 (3.7%). The replica runs at 1.5 times the balance tail, because the loop settles above the balance point once the detector no longer kicks ``vi``.
     - Row amp_loop_mismatch (``env_overshoot_pct`` at most 20% over the slow samples). The full run at revision 01c8da3 read 0.9 to 31.9% over the ten slow samples (four above 20%) and 49.6% at fast (row amp_loop_stability). The replica's fixed ratio of 1.5 misses the loss that the loop needs with the drawn core, about 1.2, 1.5 and 2.0 times gx at slow, tt and fast. An attack path and a release path in the agc_ota were tried on copies and not taken. The proportional path now drives a resistor, with a gain of about 5 over plus and minus 0.5 V in place of 2.5 over +60 mV, and the integrator runs four times as fast, so the loop holds the preset's error with a small amplitude error (design notes). The `signoff sim` runs of the system bench read 2.4, 1.7 and 15.5% at tt, slow and fast, and 0.7 to 4.7% over the ten slow samples. At the crossings (``make crossings`` on this netlist, doc/crossings.md) it read 1.7 to 20.9%, over 20% only at ss_low_rc_hot, which is on the pending list.
   * - C6
     - Enabled during a slow supply ramp, the envelope reached 650 mV and the loop took about 600 us to recover.
     - medium
     - The README states the operating condition: ``en`` rises only after ``vdd`` is inside 1.62 to 1.98 V. The supply ramp and a disturbance to about three times the amplitude are recorded by ``make mode-changes`` (revision c3b8b75, extracted core, tt): the ramp's envelope peaked at 610 mV and came back within 10% 1078 us after the ramp ended, with the search ending at code 31 and 98.56 kHz; the disturbance drove the envelope from 98.7 to 261 mV and it recovered in 528 us. These figures are of the old loop, whose integrator slewed at 9.4 nA into 19 pF (0.5 mV/us). The integrator now slews at 37.5 nA (about 2 mV/us) and the proportional path reaches plus and minus 0.5 V; ``make mode-changes`` was not run again on this netlist.
     - ``make mode-changes``, doc/mode_changes.md.
   * - C5
     - One system run cost about 12.5 CPU minutes, and CI took 24 minutes before the extracted core, the model and the faults.
     - medium
     - The system deck ends 350 us after its re-enable (1.75 ms in place of 1.95 ms). The track-and-hold detectors made each run costlier than the review measured: a 0.25 ms copy shows that each detector's logic edges cost about a quarter of the run, and none of the solver options tried made it cheaper, KLU included (design notes). The faults are aimed at short benches. Not fixed: with the extracted core and both detectors one system run needs about 24 CPU minutes when eight run side by side on the 8 cores, and the configuration runs thirteen system decks, three range decks and three amplitude step decks, so ``.ci/run`` took 3733 s (62 minutes) alone on 8 cores on a clean clone at revision 8bd1c39. With the model bench, the logic testbenches, the flow, the noise bench and the two further faults it took 5269 s (88 minutes) at revision 01c8da3, of which the spec group took 4742 s and the faults 441 s (SIGNOFF OPEN for imagquad, SIGNOFF PASS for vdta_core), against the aim of about 30 minutes. Not fixed.
     - The time of ``.ci/run``.

Review of the plan for the remaining work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A loss-polarity fault caught only by the system deck would run three system runs on a share of the cores after every other check.
     - high
     - The fault (tests/faults/loss_polarity.patch) is caught by the row loss_preset on ``gl_preset_us`` of the loss and excess DC bench, which runs in seconds at each corner.
     - The fault's entry in signoff/imagquad.toml.
   * - P2
     - Removing ``vdta`` and ``timing_caps`` from the list would leave every deck on the hand netlist.
     - medium
     - ``imagquad_analog`` instantiates ``vdta_core``, whose layout is listed in signoff/imagquad.toml, and the old netlists are gone.
     - Each run's cells.spice begins ``vdta_core, extracted by Magic``.
   * - P3
     - The range budget had no mismatch term.
     - medium
     - See C3.
     - Range bench at every crossing; row trim_code_mismatch.
   * - P4
     - A step figure that takes only the largest rise misses a DAC-weight fault, and gm interpolated between three currents hides it.
     - low
     - ``step_max_pct`` is the largest absolute step with its code (``step_max_code``), and both transconductors are swept at all 64 DAC currents.
     - Row dac_step (model bench) at every corner; the planted DAC-weight fault (tests/faults/dac_weight.patch), which that row catches; unit tests of the step picker with steps of both signs in tests/test_model.py.

Review of the peak-to-peak detector
-----------------------------------

The second detector and the differential-difference OTA were read against the specification and the plan alone, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PD1
     - At ss, 0 C and 1.62 V the negative detector's p-type low-Vt switches sit near 0.72 V with their n-well at ``vdd``. A hand estimate of the body effect put their threshold about 0.2 V above the gate drive, so the first stage would stop tracking ``vi`` about 50 mV above its trough and the loop would raise the amplitude toward 140 mV.
     - high
     - No change. The detector bench at slow reads ``errn_mv`` -0.39 (and -0.78 at fast), so the switches conduct there in the kit's models, far more than the estimate assumed. The finding stays open for the crossings that lower the gate drive further (slow and hot at 1.62 V).
     - ``peak_detector`` bench at every crossing (doc/crossings.md); rows amplitude and amplitude_mismatch at slow.
   * - PD2
     - The negative detector's first stage was held at ``vaml`` while ``run`` was low, 200 mV below ``vi``'s preset, so closing its track switch after ``run`` rose would pull ``vi`` down by about 2.9 mV.
     - medium
     - Each detector's first stage is held at ``vi``'s preset level, and only the second stage at its reference.
     - System ``env_overshoot_pct`` and ``t90_us`` at every corner.

Review of the drawn core, the model and the logic
--------------------------------------------------

The second landing was read with its netlists, configurations, pending list, datasheet and system waveforms, and the system and range decks were also run outside the CI corners and with mismatch samples of other seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``.ci/run`` on a clean clone took 4,119 s on 8 cores and 386 CPU minutes, 77% of it in thirteen system runs. Any XSPICE device cut trtol to 1 for the whole circuit, and the logic's analog clock forced short steps twice a microsecond.
     - high
     - The system deck keeps trtol at 7 (``xtrtol``), and a digital oscillator drives the logic's clock, with the clock's kit buffer left on a static input. The Newton iterations fell by 38 to 50%, with every figure within a tenth of its margin at tt, at fast and on slow samples 1 and 2. The model bench runs its three transistor runs beside its block runs, and the drawn core's sign-off runs beside the main one. CI still takes longer than 30 minutes and 200 CPU minutes, so the finding stays open.
     - Pending row ``ci_time`` with the wall and CPU time of the last clean-clone run; the levers, taken or not, with their time points, iterations and CPU time in the design notes ("CI time").
   * - D2
     - At fast the envelope overshoots at start-up by 22.5 and 23.7% with the configuration's own seeds 1 and 2, and by 27.1% in a held-out sample, against 20%, because the core's growth at code 32 exceeds the preset loss.
     - high
     - The preset of ``vctrl`` now gives twice the balance loss (1.5 times before), so the start is on the side of too much loss and the envelope dips after ``run`` instead of overshooting. Before the change the start-up bench read 1.4 to 20.5% over the loop's target on the ten fast samples, and four of them still stood 7 to 8% over it at the end of the record. After it, with the trim window and VDTA changes of D3 and D6, it read 0 to 14.5%, and 0 to 15.2% on the chips that the repeated units written as one kit instance give. At slow the re-enable's dip sets ``t90_us`` (222 us, against 500). The error still depends on the sample: the proportional path's output ``vb`` jumps by some tens of mV, either way, when ``run`` rises and the detectors take their first samples, and sample 2 read 3.4% with 13 sink units into 93 and 15.2% with 18 into 129, 0.18% less DAC current (design notes, "Start-up at code 32 on the new chips"). That part stays open.
     - Row startup_overshoot_fast: the start-up bench over the ten fast samples. The design notes ("Start-up at code 32: the preset loss").
   * - D3
     - At ss, 1.62 V, 70 C with high R and C, code 63 gives 100.19 kHz (at least 102 is needed) and six held-out samples give 98.23 to 101.84 kHz.
     - high
     - The DAC's unit current rose from iref/62 to iref/57.33 (18 sink units into a reference of 129 units), about 6.4% more frequency at every code. Code 63 at slow and 70 C reads 106.04 kHz and code 0 at fast and 0 C 93.89 kHz (range bench with ``--at``). The VDTA change of D6 widened the spread between those ends, so both rows pass by thin margins (0.04% and 0.11%). At iref/57.2 the bottom row had missed by 0.04%.
     - Rows dac_reach_high_hot and dac_reach_low_cold on the range bench, with ``at``.
   * - D4
     - The amplitude loop's margin is read at code 32, not at the trimmed code, and never over the mismatch set.
     - medium
     - A kick in the system deck after the re-enable's settled span was built and run. The envelope there still drifts (by 1.0% at tt and 5.9% at fast over the 200 us before the kick), so the margin cannot be read until the start-up error of D2 is repaired, or without about 0.5 ms more in each system run. It stays open.
     - Pending row ``amp_step_mismatch``; the runs in the design notes ("CI time: the amplitude loop's kick").
   * - D5
     - doc/mode_changes.md was written on the amplitude loop that has since been replaced.
     - medium
     - ``make mode-changes`` was run again at tt on revision 6beb49c, with the current loop and preset. Both re-enables came back to 90% in 192 and 193 us with 0.4% overshoot (the preset's dip), the supply ramp peaked at 113 mV and was back within 10% 21 us after the ramp (610 mV and 1078 us on the old loop), and the large disturbance recovered in 87 us.
     - doc/mode_changes.md, outside CI.
   * - D6
     - THD at fast reaches 1.76% with the configuration's own seed 1, set by the second harmonic (0.86 to 1.91 mV over the fast samples run).
     - high
     - The top output mirrors of both transconductors were near the edge of saturation at ff and 70 C, and their gain fell with the current. The replica that sets the cascode bias is now 1 um long, which gives those mirrors 0.22 V. The system bench at fast read 0.34% THD (0.89% before), but its start-up overshoot rose from 15.3 to 22.2%, because gm and the code-32 frequency rose at fast (finding D2). With the preset of D2 the system bench at fast read 0.34% THD and 1.9% overshoot. Over the ten fast samples (``make fast-samples`` on revision 6beb49c) it read 0.31 to 0.44% THD, with second harmonics of 0.23 to 0.40 mV (0.86 to 1.91 mV before). The same runs read 19.6% of envelope overshoot on sample 2, the start of finding D2.
     - doc/crossings.md, last section, outside CI. Nothing in CI: the THD row over mismatch judges the slow corner only.

Review of the plan for cheaper CI and the held-out repairs
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A kick after ``done`` and before the disable lands in the window where the frequency, phase, amplitude, THD and supply current are read.
     - high
     - The kick that was tried came after the re-enable's settled span, and the re-enable's figures were read before it. It was not taken (see D4).
     - The design notes ("CI time: the amplitude loop's kick").
   * - E2
     - Cutting the re-enable from the mismatch runs would read the start-up row at code 32 and drop half of the overshoot row.
     - high
     - The disable, ``keep`` and re-enable stay in every system run.
     - Rows startup_mismatch and amp_loop_mismatch over the ten slow samples.
   * - E3
     - Removing or adding a kit device before the IP gives every device of the IP new mismatch draws, and a lever checked on a short copy at tt sees neither that nor a change of step control at fast.
     - high
     - Every kit buffer stays in place, with the clock's on a static input. Each lever of the step control was run full length at tt, at fast and on slow samples 1 and 2 before it was kept, and the trim codes and done times of all four runs stayed the same. The clock bridge on rising edges alone passed its short copy and failed the full runs, and was not taken. No unit is widened into one device, but repeated units that share all four nodes are now one kit instance with ``m=N mult=N``: that keeps one unit's corner terms and the spread of the units' sum, and draws fewer numbers, so the mismatch samples are other chips than before. This departs from the plan's fix, which kept the chips; the rows over the samples were rerun on the new chips in CI.
     - The runs in the design notes ("CI time: the system deck's step control" and "CI time: repeated units as one kit instance").
   * - E4
     - Two crossings added as corners would run every row without a corner list there.
     - high
     - No corner is added. The window rows use ``at`` on the slow and fast corners.
     - The configuration's three corners, unchanged; rows dac_reach_high_hot and dac_reach_low_cold.
   * - E5
     - A start-up deck that ends while a slowly starting envelope still rises reads no overshoot.
     - high
     - The start-up bench reads the overshoot against the loop's target, half of ``vamp - vaml`` from the same run, and gives no figure when the envelope ends more than 5% under the target, or peaks more than 2% over it in the last 50 us. It ran first on the unrepaired netlist.
     - Row startup_overshoot_fast; the unrepaired run in the design notes ("Start-up at code 32: the preset loss").

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow the start-up figure reads 90% of an envelope still rising; a held code leaves 98 to 102 kHz when temperature or supply moves.
     - medium
     - The README and datasheet narrow both claims.
     - Documents only; no run.
