* TRIM_TT, THE CODE FOR 2 FC AT TYPICAL WITHOUT MISMATCH, HELD AT EVERY CORNER
* Set from `python3 -m knit.trim --nominal`; the trim bench reads it from here.
.param trim_tt=32
