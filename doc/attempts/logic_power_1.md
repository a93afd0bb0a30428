# logic_power, attempt 1: ports left unbuffered

Change: the flow leaves the block's ports unbuffered (DONT_BUFFER_PORTS), so each output reaches the analog cells through at most one buffer (commit c353aaa), on the routed block as first built (commit 1702751).

Run: `signoff sim signoff/nevo_latch.toml adc_power --corner tt` on a copy of the project with its own build, comparator core extracted, the other analog cells schematic.

| Design | logic_power_mw | power_mw | User time, s |
|---|---|---|---|
| routed block as first built | 0.1920 | 0.3320 | 1140 |
| attempt 1 | 0.1817 | 0.3220 | 1060 |

Outcome: 52 cells and 10 uW fewer, 0.0817 mW above the 0.1 mW share. Kept, and attempt 2 builds on it (doc/notes/sar_logic_power.md, section 8).
