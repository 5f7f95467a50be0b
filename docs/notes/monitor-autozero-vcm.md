# Monitor auto-zero: switches on vcm moved the threshold

## What we saw

With the auto-zero switches of the stage inputs tied to vcm, the comparator's threshold
depended on the previous round (tt, seeds 301 and 302, schematic). After a round that read
high it sat up to 0.1 mV lower than after one that read low. In that run the bench's preset
source also stepped back during the reset.

## Cause

vcm comes from a resistor ladder of about 170k. While `rst` is high, vmon, vmb and the six
stored nodes all hang on it, and the stage nodes bring back the charge they took during the
strobe, which depends on the last decision. vcm was still settling at the release. The reset
switches are not equal (xrb is twice xra, for the swap charge), so vmon and vmb followed it with
different lags and were left a little apart when the stages stored their zero.

## Fix

The stored nodes are tied to `vaz`, a divider of their own at about the same level. vcm now
carries only the caps, as before. The bench's preset steps back at the start of the reset, as
the caps' own charge does. The difference between the two sides fell to 0.005 mV at tt on the
same two seeds, and to 0.06 mV at worst over 16 seeds at every corner.

The bench could not then run on a committed monitor, so those runs were of a cell that is not
the committed one (the 16 seeds are the b4aec57 rows of `monitor-comparator-autozero.md`).
On the committed monitor, which has the `vaz` divider, the worst difference between the sides
over our seeds 301 to 316 is 0.037, 0.021 and 0.053 mV at tt, ss and ff (schematic, the runs of
that note).
