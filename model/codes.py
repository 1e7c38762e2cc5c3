import numpy as np

CODE_MIN, CODE_MAX = -64, 63


class ThresholdScale:
    """Input-referred threshold against DAC code, from thresholds measured at a few codes."""

    def __init__(self, codes, thresholds):
        codes = np.asarray(codes, dtype=float)
        thresholds = np.asarray(thresholds, dtype=float)
        if codes.ndim != 1 or codes.shape != thresholds.shape or codes.size < 2:
            raise ValueError("need matching 1-D codes and thresholds, two or more")
        if not (np.isfinite(codes).all() and np.isfinite(thresholds).all()):
            raise ValueError("codes and thresholds must be finite")
        if codes.min() < CODE_MIN or codes.max() > CODE_MAX or (codes != np.round(codes)).any():
            raise ValueError("codes must be integers within -64..63")
        order = np.argsort(codes)
        self.codes, self.thresholds = codes[order], thresholds[order]
        if (np.diff(self.codes) == 0).any():
            raise ValueError("a code is measured twice")
        if (np.diff(self.thresholds) <= 0).any():
            raise ValueError("measured thresholds do not rise with code")
        self.step, self.offset = np.polyfit(self.codes, self.thresholds, 1)

    def threshold(self, code):
        """Threshold at any code: linear between measured codes, the fitted line outside them."""
        code = np.asarray(code, dtype=float)
        inside = np.interp(code, self.codes, self.thresholds)
        outside = self.offset + self.step * code
        return np.where((code < self.codes[0]) | (code > self.codes[-1]), outside, inside)

    def code(self, threshold):
        """Nearest code to a wanted threshold, and whether it had to be clipped to the range."""
        threshold = float(threshold)
        if not np.isfinite(threshold):
            raise ValueError("threshold must be finite")
        every = np.arange(CODE_MIN, CODE_MAX + 1)
        best = int(every[np.argmin(np.abs(self.threshold(every) - threshold))])
        clipped = (best == CODE_MIN and threshold < self.threshold(CODE_MIN)) or \
                  (best == CODE_MAX and threshold > self.threshold(CODE_MAX))
        return best, bool(clipped)


def to_bits(code):
    """D6..D0 of a two's-complement code, D6 first."""
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside -64..63")
    word = code & 0x7F
    return [(word >> bit) & 1 for bit in range(6, -1, -1)]
