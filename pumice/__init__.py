"""Measurements of the ldo macro: waveform reading, settling times and the trim search.

Product code of the project (numpy and scipy only). Every function raises MeasureError on input
that it can't measure, never returns a guess.
"""


class MeasureError(Exception):
    """A waveform or log that can't give the figure asked for."""
