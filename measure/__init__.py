# ============================================================================
# measure/__init__.py        waveform measurements of the Dievra benches
# ============================================================================

from measure.loadline import (
    COLUMNS,
    Loadline,
    LoadlineError,
    analyse,
    read_waveforms,
    worst,
)

__all__ = [
    "COLUMNS",
    "Loadline",
    "LoadlineError",
    "analyse",
    "read_waveforms",
    "worst",
]
