* TRIM_TT: the trim code that sets the threshold to 2 fC at typical without mismatch, used at
* every corner ("KNIT architecture: blocks, ports and budgets", section 1, "Trim code held"; DR-5: within mid code 32 +/- 4).
* Found by `python3 -m knit.trim --nominal` at tt (no mismatch); the trim bench reads it from here.
.param trim_tt=32
