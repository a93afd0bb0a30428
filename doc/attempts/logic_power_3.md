# logic_power, attempt 3: cycle count in Gray code

Change: on top of attempt 2, the cycle count steps in Gray code, so one count bit changes a cycle instead of 24 in 13 cycles (commit 8cbeb3d). The RTL keeps the four count registers from Yosys's one-hot recoding.

Run: `signoff sim signoff/nevo_latch.toml adc_power --corner tt` on a copy of the project with its own build, comparator core extracted, the other analog cells schematic. make build of the project gives a routed netlist identical to the attempt's.

| Design | logic_power_mw | power_mw | User time, s |
|---|---|---|---|
| attempt 2 | 0.1828 | 0.3229 | 1078 |
| attempt 3 | 0.1595 | 0.2996 | 1050 |

Outcome: 23 uW saved, kept. The flip-flops, clock gates and clock drivers alone take about 97 uW, so the 0.1 mW share is out of reach without fewer clocked registers (doc/notes/sar_logic_power.md, section 8).
