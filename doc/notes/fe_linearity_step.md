# fe_linearity: 10 ps steps through the whole run

## 1 What was seen

One fe_linearity run at tt took 242 s of user time under `signoff sim` (schematic). The same deck run alone in ngspice 45 with `rusage all` took 32,635 time points for 323 ns, with only 60 rejected, and 276 s of CPU.

## 2 Cause

`.tran 10p` gave no largest step, so ngspice took the print step of 10 ps as its largest step and walked every quiet stretch of the 42 clock periods in 10 ps steps. This is the fault that doc/notes/adc_run_time.md describes for the whole-converter decks.

## 3 Fix

The deck now gives `.tran 10p TSTOP 0 250p`. The same run took 2746 time points and 30 s of CPU. No residue moved by more than 0.01 mV: resid_lsb went from 0.0379 to 0.0367 and parasitic_pct from 2.1620 to 2.1617. At ss_cold (old deck alone in ngspice, new deck under `signoff sim`) the largest change of a residue was 3 uV, resid_lsb went from 0.0244 to 0.0248 and the user time from 215 s to 24 s. trap took fewer time points (2321) but the same CPU time, and KLU took 40 s, so the deck keeps the configuration's gear and Sparse.
