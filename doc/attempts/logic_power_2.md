# logic_power, attempt 2: smaller clock drivers

Change: on top of attempt 1, clock_root is an sg13g2_buf_2 and clock_invert an sg13g2_inv_2 (commit 8cbeb3d).

Run: `signoff sim signoff/nevo_latch.toml adc_power --corner tt` on a copy of the project with its own build, comparator core extracted, the other analog cells schematic.

| Design | logic_power_mw | power_mw | User time, s |
|---|---|---|---|
| attempt 1 | 0.1817 | 0.3220 | 1060 |
| attempt 2 | 0.1828 | 0.3229 | 1078 |

Outcome: nothing saved, because the slower clock edges cost the sinks about as much as the smaller drivers save. Attempt 3 builds on it (doc/notes/sar_logic_power.md, section 8).
