# Noise summary that could not be read

## What failed

The noise bench first wrote its per-device summary with `wrdata contrib.txt all`. The post failed on it twice: first because `setplot noise1` after a second noise run picked up the sweep, not the summary, and then because the r3_cmc resistors name their sources with spaces ("body thermal noise"), so the header could not be split into columns.

## Fix

The one-point summary run (100 MHz, one point a summary) comes first and makes noise1 alone; the sweep makes noise2 and noise3, and the bench reads noise2. The summary is written as an ASCII raw file, which lists one vector a line, and rigtune/spicedata.py reads it with read_raw. PSP models give two sources the same name (two flicker terms), so read_raw keeps duplicates in order. A device's own total is the vector whose name prefixes its sources, and only those totals are summed (tests/test_noise_shares.py).
