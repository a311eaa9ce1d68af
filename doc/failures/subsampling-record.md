# Record above Nyquist: 1.2 dB down at ss_cold

## What failed

With the first boot switch, the transistor record at 14.9 MHz (third Nyquist zone, fitted at its
4.9 MHz alias) gave 48.08 dB at ss_cold, against 49.3 dB for the 4.9 MHz record of the CI run of
commit ad865de. That is 1.22 dB, and the aim is 1 dB up to the third zone.

## Search

The record's own residue.txt holds stage 1's residue at the end of every gain phase, so we compared
it with the residue of an ideal stage on the same sine at the best-fitting sampling instant
(oroval/sampling.py). That takes the sampling network, the hold and the gain phase together.

- The error left was 0.057 LSB rms at the input (0.14 LSB at most), which costs 0.17 dB against
  the quantisation noise. It does not follow x^2, x^3, the slope or x times the slope, so it is not
  the on-resistance of MS or MS1 moving with the signal. A different delay through MS and MS1 onto
  C2 and C1 is a linear error, which the fit takes out.
- The sampling instant fitted 0.7 ns ahead of the rising CLK edge, where P1E falls, and the boot
  switch was still on until P1 fell 0.65 ns later. The bottom plate sets the instant.
- An ideal 8-bit quantiser at those instants gives 50.03 dB at 14.9 MHz, and its figure moves by up
  to 0.7 dB when the instant moves by 50 ps, because 100 samples fall on the code grid differently.

## Cause

Most of the 1.22 dB is the statistic of 100 conversions, not the circuit. The part that belongs to
the sampling network is about 0.15 dB at ss_cold, and its error grows about seven times from 4.9 to
14.9 MHz without any pattern in the input. We think that part is the record's time step at a fast
input (reltol = 3e-4, trtol = 10 and bypass), but no record at reltol = 1e-4 without bypass has been
run at 14.9 MHz.

## Fix

No change was made to the sampling network for this. With the boot switch as mended for its edges
(the failure note on the boot switch edges), ss_cold gave 49.40 dB at 4.9 MHz and 48.47 dB at
14.9 MHz, 0.93 dB apart, with the sampling error at 0.0075 and 0.054 LSB. The datasheet has every
corner.
