# Detector mismatch rows at typical alone

## 1. Cause

The two mismatch rows of the supply detector named tt and ss_cold. To run them at every corner their corners key was removed, and the CI run of commit 99f2096 then ran their 30 samples at tt alone: a row with samples runs at the typical corner unless it names its corners.

## 2. Fix

Both rows name tt, ss_cold and ff_hot. In the CI run of commit 4bb522c the 30 samples at each corner give a rising trip of at most 1.595 V and a falling-edge margin of at least 115.6 mV, both at ff_hot.

## 3. Run that showed it

The values.csv of the CI run of commit 99f2096, which held detector samples at tt only.
