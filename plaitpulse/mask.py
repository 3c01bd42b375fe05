import numpy as np

BAND_LOW = 3.1e9
BAND_HIGH = 10.6e9
BAND_LIMIT = -41.3

# upper edge in Hz and EIRP limit in dBm/MHz; a frequency on an edge takes the
# segment below it, as 47 CFR 15.209 (a) applies at or below 960 MHz
SEGMENTS = (
    # the 47 CFR 15.209 (a) bands below 30 MHz are not typed in, and -46.0 dBm/MHz
    # is carried down to 0 Hz instead as the tighter choice
    (30e6, -46.0),
    # 47 CFR 15.209 (a) field strengths at 3 m converted to EIRP in 1 MHz
    # (100, 150 and 200 uV/m), taken here in place of the -41.3 dBm/MHz of the
    # usual indoor mask drawing because they are the rule's own figures
    (88e6, -46.0),
    (216e6, -42.5),
    (960e6, -40.0),
    # 47 CFR 15.517 (c), indoor UWB, average EIRP in 1 MHz
    (1610e6, -75.3),
    (1990e6, -53.3),
    (3100e6, -51.3),
    (10600e6, -41.3),
    (np.inf, -51.3),
)

_EDGES = np.array([edge for edge, _ in SEGMENTS])
_LIMITS = np.array([limit for _, limit in SEGMENTS])


def limit(frequency):
    """Indoor UWB EIRP limit in dBm/MHz at frequency (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < 0) or not np.all(np.isfinite(frequency)):
        raise ValueError("mask frequencies must be finite and not negative")
    result = _LIMITS[np.searchsorted(_EDGES, frequency, side="left")]
    return float(result) if result.ndim == 0 else result
