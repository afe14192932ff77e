Design review
=============

The plan was reviewed before any design work by reading and hand calculation. A second review of the plan followed, also by reading. Each finding below names its failing case, its severity, the fix and the run that covers it. Where no run covers a finding yet, the table says so.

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
     - The model will use the describing-function gm at the regulated amplitude. The ``vdta`` DC bench prints ``gm_large_us`` beside the small-signal figures.
     - Not covered yet: the model is not built (pending).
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
     - Rows ``amp_disturbance`` (at least 50 degrees) and ``amp_kick`` (a kick of 5 to 15%) of the project's configuration, at three corners: 70.5, 67.5 and 68.0 degrees at tt, slow and fast in the full sign-off run, after the integrating capacitor went from 12.3 to 19 pF (with 12.3 pF slow read 48.3 degrees; see the design notes). Mismatch samples are not run on this bench.
   * - S3
     - The first judgement sees the envelope sag while the parasitic loss is removed, so code 32 can read slow and a chip whose right code is 31 ends at 32.
     - medium
     - Held for this design in direction, smaller in size: with code 32 from power-up, the count over the 4th to 20th periods after ``run`` reads 0.16% slow at tt, 0.35% at slow and 0.12% at fast against a count 290 us later (a quarter to a half of one count). When a search ends at 32 (bit 5 kept, every later bit rejected), the logic counts code 32 once more, then keeps 32 if it reads slow and takes 31 if not. A search that ends at 31 is not counted again: bit 5 was judged fast although the first count reads slow, so the judgement stands, and a further count there would end about 1230 us after enable, past the 1200 us of the function row, because every trial below 32 runs slower than 100 kHz.
     - Icarus testbench ``tests/trim_tb.sv``: a chip that needs 31 with a first count 0.9% slow ends at 31 (run once against the logic without the second count, the same case ended at 32), a chip that needs 32 keeps 32, one that needs 33 is not counted again, and the search with a second count ends within 1200 us. The sign of the first count's error was simulated at the three nominal corners only, not over mismatch.
