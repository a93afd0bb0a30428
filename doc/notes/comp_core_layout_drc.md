# comp_core layout: first DRC violations

## 1 What was seen

The first `signoff run signoff/comp_core.toml --only drc` reported M2.b (Metal2 space under 0.21 um) at x = -6.805 and 6.805, y = 65.5 and 66.1, and M3.b (Metal3 space) at x = 4.135, y = 65.7. A later change gave V2.c1 (Metal2 enclosure of Via2) at x = -4.45, y = 53.665.

## 2 Cause

The SR latch outputs reach the opposite gate columns through a Via1 and Via2 stack, whose Metal2 landing is 0.48 um tall. Between the LAT track and the buffer track it came 0.17 um and 0.08 um from them. The CLKC riser at x = 4.34 was 0.20 um from the BN1 riser at x = 3.93. The idle CLKC riser ended in a Via2 with no Metal2 under it.

## 3 Fix

The stack on those columns uses a horizontal piece of track, 0.7 um long and 0.21 um tall, in place of the tall landing. The CLKC riser moved to x = 4.45, and the idle riser has no Via2 at its lower end.
