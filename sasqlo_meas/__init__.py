from .meter import (
    MeasurementError,
    amplitude,
    crossings,
    envelope,
    frequency,
    lead_deg,
    read_waveforms,
    settle_time,
    worst,
)

__all__ = [
    "MeasurementError",
    "amplitude",
    "crossings",
    "envelope",
    "frequency",
    "lead_deg",
    "read_waveforms",
    "settle_time",
    "worst",
]
