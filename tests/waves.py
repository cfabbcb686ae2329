# ----------------------------------------------------------------------------
# waves.py  crossings read from written waveforms, for the bench tests
# ----------------------------------------------------------------------------

import numpy


def crossing(time, wave, level, rising, after):
    """The first time after `after` that wave crosses level in the given sense, interpolated."""
    above = wave > level
    steps = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] >= after))
    assert steps.size, f"no {'rising' if rising else 'falling'} crossing of {level} V after {after:.4g} s"
    index = steps[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
