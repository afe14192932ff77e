# Mode changes

Written by `make mode-changes` (scripts/mode_changes.py) on 2026-12-25 06:52 UTC, from schematic runs of copies of the system bench at the tt corner. Each copy drops `en` in the settled oscillation after the search, with `keep` high, and re-enables it. t90 runs from the re-enable to the first whole cycle of `vi` at 90% of its settled amplitude; overshoot is the largest cycle amplitude over the settled one (the mean of the last 100 us).

| case | en falls at | disable | t_off (us) | t90 (us) | overshoot (%) | settled amplitude (mV) | result |
|---|---|---|---|---|---|---|---|
| short_at_peak | vq peak | 10 us | 1324.95 | 41.9 | 0.0 | 105.7 | ran |
| long_at_crossing | vq crossing | 200 us | 1332.49 | 42.4 | 0.1 | 105.7 | ran |
