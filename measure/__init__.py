# ============================================================================
# measure/__init__.py        waveform measurements of the Dievra benches
# ============================================================================

__all__ = ["COLUMNS", "Loadline", "LoadlineError", "analyse", "read_waveforms", "worst"]


# Load on first use, so that python3 -m measure.loadline runs the module once
def __getattr__(name):
    if name in __all__:
        from measure import loadline
        return getattr(loadline, name)
    raise AttributeError(f"module 'measure' has no attribute {name!r}")
