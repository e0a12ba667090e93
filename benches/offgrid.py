"""offgrid: the loop off the 0.1 GHz grid -> doc/datasheet.md, section 17 (a generated table).

FREQS: five frequencies, fixed before any run and never tuned for: the centres of the five equal
sub-bands of 1.0-2.0 GHz (1.1, 1.3, 1.5, 1.7, 1.9 GHz), each moved up by a third of the grid step
and rounded to 1 MHz, so that each lies 33 MHz from its nearest grid point. The same five at
every corner.
"""
FREQS = (1.133, 1.333, 1.533, 1.733, 1.933)
