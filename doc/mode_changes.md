# Mode changes

Written by `make mode-changes` (scripts/mode_changes.py) on 2026-12-27 03:47 UTC at revision 6beb49c, from runs of copies of the system and amplitude step benches at the tt corner, with the cells that signoff/imagquad.toml lists (the drawn core as extracted, where it has a layout).

## Re-enable

Each copy drops `en` in the settled oscillation after the search, with `keep` high, and re-enables it. t90 runs from the re-enable to the first whole cycle of `vi` at 90% of its settled amplitude. Overshoot is the largest cycle amplitude over the settled one (the mean of the last 100 us).

| case | en falls at | disable | t_off (us) | t90 (us) | overshoot (%) | settled amplitude (mV) | result |
|---|---|---|---|---|---|---|---|
| short_at_peak | vq peak | 10 us | 1323.00 | 192.3 | 0.4 | 98.9 | ran |
| long_at_crossing | vq crossing | 200 us | 1330.47 | 192.8 | 0.4 | 98.9 | ran |

## Outside the operating conditions

In the supply ramp, `vdd` rises from 0 to its value over 500 us while `en` is high from 20 us, so the preset and the first counts run on a low supply. Recovery is the time after the ramp ends to the last cycle of `vi` outside 10% of the settled amplitude (the mean over the last 100 us). `en` must rise only once `vdd` lies within 1.62 to 1.98 V, so this case shows what happens when that condition is broken.

### Supply ramp (system bench copy)

| figure | value |
|---|---|
| peak (mV) | 113 |
| recovered after the ramp (us) | 21 |
| done after enable (us) | 1081 |
| code | 25 |
| fail | 0 |
| settled (mV) | 100.3 |
| frequency at the end (kHz) | 100.32 |

In the large disturbance, a 2.35pF charge step into `vq` at its negative peak drives the settled envelope to about three times its target at code 32. Recovery is the time after the kick to the last cycle outside 10% of the settled amplitude.

### Large disturbance (amplitude step bench copy)

| figure | value |
|---|---|
| before (mV) | 99.9 |
| peak after the kick (mV) | 250 |
| recovered after the kick (us) | 87 |
| settled (mV) | 99.9 |

