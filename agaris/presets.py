"""Reference rate and the loop's preset band and vi"""

import numpy as np

from agaris import measure
from agaris.bench import vco

FREF = 62.5e6


def search_bands(context, run_dir, target):
    """Bisect the band code at vi = vmid, then sweep the two bands around the target."""
    return vco.bands_near(context, run_dir, target)


def choose_presets(sweep, target):
    """Band with the most tuning left, and the vi that puts it on target."""
    offsets = np.asarray(sweep.offsets)
    index, margin = measure.best_band(sweep.band_table(), target)
    band = sweep.bands[index]
    row = sweep.freq[index]
    if not np.all(np.diff(row) > 0):
        raise measure.MeasureError(f"band {band} does not tune upwards with vi: {row}")
    offset = float(np.interp(target, row, offsets))
    slope = np.gradient(row, offsets)
    kv = float(np.interp(offset, offsets, slope))
    if margin <= 0:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz, best margin {margin:.1f} %")
    return band, margin, offset, kv
