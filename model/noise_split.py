from dataclasses import dataclass, field, replace

import numpy as np


@dataclass(frozen=True)
class NoiseSplit:
    """Noise at the slicers in two parts, and the clock jitter.

    The front end's part is one voltage on the shared fan-out node: every slicer sampling at one
    instant sees the same value, and two instants see values correlated by the front end's noise
    autocorrelation at their offset. Each slicer's own part is independent of every other's.
    Jitter is common to both phases.
    """
    frontend: float                 # V rms
    slicer: float                   # V rms
    jitter: float                   # s rms
    lags: np.ndarray = field(default_factory=lambda: np.zeros(0))          # s
    correlation: np.ndarray = field(default_factory=lambda: np.zeros(0))   # front-end noise, against lag

    def __post_init__(self):
        for name in ("frontend", "slicer", "jitter"):
            value = getattr(self, name)
            if value is None or not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be finite and not negative, got {value}")
        lags = np.asarray(self.lags, dtype=float)
        correlation = np.asarray(self.correlation, dtype=float)
        if lags.shape != correlation.shape or lags.ndim != 1:
            raise ValueError("lags and correlation must be one-dimensional and of one length")
        if lags.size:
            if lags[0] != 0 or np.any(np.diff(lags) <= 0):
                raise ValueError("lags must start at zero and rise")
            if not np.all(np.isfinite(correlation)) or abs(correlation[0] - 1) > 1e-6 \
                    or np.any(np.abs(correlation) > 1 + 1e-9):
                raise ValueError("correlation must be 1 at zero lag and within -1..1")
        elif self.frontend > 0:
            raise ValueError("front-end noise needs its correlation against lag")
        object.__setattr__(self, "lags", lags)
        object.__setattr__(self, "correlation", correlation)

    @property
    def total(self):
        return float(np.hypot(self.frontend, self.slicer))

    def rho(self, lag):
        """Correlation of the front-end noise at two instants lag (s) apart."""
        lag = abs(float(lag))
        if self.lags.size == 0:
            return 1.0
        if lag > self.lags[-1]:
            raise ValueError(f"lag {lag} s is beyond the measured correlation")
        return float(np.interp(lag, self.lags, self.correlation))

    def scaled(self, total):
        """The same split and correlation at another total rms."""
        if not np.isfinite(total) or total <= 0:
            raise ValueError(f"total noise must be positive, got {total}")
        if self.total == 0:
            raise ValueError("a split with no noise cannot be scaled")
        ratio = total / self.total
        return replace(self, frontend=self.frontend * ratio, slicer=self.slicer * ratio)

    def in_front_end(self):
        """The same total with all of it on the shared fan-out node."""
        if self.lags.size == 0:
            raise ValueError("front-end noise needs its correlation against lag")
        return replace(self, frontend=self.total, slicer=0.0)

    def with_slicer(self, extra):
        """Extra independent noise on each slicer, as the threshold errors act in placement."""
        return replace(self, slicer=float(np.hypot(self.slicer, extra)))


def one_pole(frontend, slicer, jitter, bandwidth, span=1e-9, step=1e-12):
    """A split whose front-end noise is white noise through one pole at bandwidth (Hz)."""
    if not np.isfinite(bandwidth) or bandwidth <= 0:
        raise ValueError(f"bandwidth must be positive, got {bandwidth}")
    lags = step * np.arange(int(round(span / step)) + 1)
    return NoiseSplit(frontend, slicer, jitter, lags, np.exp(-2 * np.pi * bandwidth * lags))


def assumed(measured_frontend, measured_slicer, total, jitter, lags, correlation):
    """The split of an assumed total rms in the measured ratio of front end to slicer."""
    measured = NoiseSplit(measured_frontend, measured_slicer, jitter, lags, correlation)
    return measured.scaled(total)
