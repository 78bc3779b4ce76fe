Design review
=============

The plan of erdrive was reviewed before design work by reviewers who had no part in it and who
worked concrete failing cases through it by hand. The table keeps each finding with its
severity, the fix that the design carries or the reason for none, the test or run that covers
it, and the figure that run gave on the first cut. Every figure is from the schematic, from the
sign-off run named in the last column, made on 2026-12-19. A finding whose covering part is not
built yet says so.

Findings on the plan
--------------------

REVIEW_TABLE

Summed detector-path error
--------------------------

The plan allots 0.20 dB at 3 sigma to the detector path out of the 0.5 dB flatness limit at
+6 dBm. The detector bench measures the whole path at once, so its mismatch statistic is the
sum of the terms below, and the block benches give the terms one by one at typical.

DETECTOR_TABLE

Second review of the plan
-------------------------

A second reading of the plan raised one case, which held.

SECOND_TABLE
