# bias_start printed no figure for a bias that did not start

## 1 What was seen

With the start-up device's gate moved from SU to VBN (the planted fault tests/faults/bias_startup_sense.patch), bias_start at ss_cold printed neither t_start_us nor startup_current's iref_ua. signoff reported both rows as not measured instead of missed.

## 2 Cause

The deck withheld every figure when any case ended below 1 uA, the same as for a measure that failed. A bias that never starts is a measured result, not a missing one.

## 3 Fix

A case whose current never starts now counts the whole window after its trigger (13 us, a lower bound) as its start time, and its final current as measured. The deck still withholds its figures when a trigger measure fails or a started current has not settled at the end. In schematic runs of bias_start with the fault planted, ss_cold now prints t_start_us = 13.0 and iref_ua = 5.5e-7, both missed; the clean cell gives 0.33 us and 7.1 uA there.
