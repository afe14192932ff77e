# Mode changes

Written by `make mode-changes` (scripts/mode_changes.py) on 2026-12-25 18:32 UTC at revision c3b8b75-dirty, from runs of copies of the system and amplitude step benches at the tt corner, with the cells that signoff/imagquad.toml lists (the drawn core as extracted, where it has a layout).

## Re-enable

Each copy drops `en` in the settled oscillation after the search, with `keep` high, and re-enables it. The instants at which `en` falls were read from a system bench run at the same corner (/tmp/ci1/main/build/signoff/imagquad/spec/system/tt/system.dat), whose deck matches the reference copy up to 1.36 ms. t90 runs from the re-enable to the first whole cycle of `vi` at 90% of its settled amplitude. Overshoot is the largest cycle amplitude over the settled one (the mean of the last 100 us).

| case | en falls at | disable | t_off (us) | t90 (us) | overshoot (%) | settled amplitude (mV) | result |
|---|---|---|---|---|---|---|---|
| short_at_peak | vq peak | 10 us | 1330.65 | 42.3 | 1.7 | 99.7 | ran |
| long_at_crossing | vq crossing | 200 us | 1338.12 | 41.8 | 1.1 | 100.3 | ran |

## Outside the operating conditions

In the supply ramp, `vdd` rises from 0 to its value over 500 us while `en` is high from 20 us, so the preset and the first counts run on a low supply. Recovery is the time after the ramp ends to the last cycle of `vi` outside 10% of the settled amplitude (the mean over the last 100 us). `en` must rise only once `vdd` lies within 1.62 to 1.98 V, so this case shows what happens when that condition is broken.

### Supply ramp (system bench copy)

| figure | value |
|---|---|
| peak (mV) | 610 |
| recovered after the ramp (us) | 1078 |
| done after enable (us) | 1198 |
| code | 31 |
| fail | 0 |
| settled (mV) | 82.3 |
| frequency at the end (kHz) | 98.56 |

In the large disturbance, a 2.35pF charge step into `vq` at its negative peak drives the settled envelope to about three times its target at code 32. Recovery is the time after the kick to the last cycle outside 10% of the settled amplitude.

### Large disturbance (amplitude step bench copy)

| figure | value |
|---|---|
| before (mV) | 98.7 |
| peak after the kick (mV) | 261 |
| recovered after the kick (us) | 528 |
| settled (mV) | 98.2 |

