# adc_sine: supply currents ring under trap

## 1 What was seen

adc_sine with seven kept samples (phase 22 degrees, schematic, tt) was run twice: once under `signoff sim` with trap and KLU in its deck (1084 s of user time), and once as the same deck alone in ngspice 45 with the configuration's gear and Sparse (1488 s). The codes differed by one LSB in five of the seven conversions, the sampling instants by 30 ps, fit_err_lsb was 0.160 against 0.247 and power_mw 0.3237 against 0.3213.

The recorded supply and reference currents (i(vdd), i(vddl), i(vrefp), i(vrefn)) were then checked point by point. Under trap the current changed the sign of its slope at three successive time points, a point-to-point zigzag, at 56 to 59% of the 7034 points. Under gear the same count was 5 to 8% of 8905 points.

## 2 Cause

The trapezoidal rule does not damp a step on a capacitive node, so the current through it alternates about its true value from one time point to the next. The converter switches the DAC bottom plates and the kit-cell logic every half period, so the ringing never dies out. The average over whole conversions hides most of it (the power differs by 0.7%), but the waveforms are wrong.

trap with its damping raised (`xmu=0.4`, Sparse) on the deck as it stands (phase 15.6 degrees, run alone in ngspice) took 1176 s and still zigzagged at 22 to 52% of its points. Its codes differed by up to three LSB from those under gear with KLU, and fit_err_lsb was 1.74 against 0.34.

## 3 Fix

adc_sine keeps the configuration's gear and its own reltol of 1e-3. KLU was tried with gear as well and gave the same codes in the same time as Sparse over a whole run, so the deck sets no solver. The runs are listed in doc/ci_time.rst.
