# Two-pole OTA model and fit

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from giaprimlib import DesignError

FEWEST_POINTS = 8
ZERO_PHASE_FLOOR_DEG = 0.01


@dataclass(frozen=True)
class TwoPole:
    """A(s) = gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)), frequencies in Hz.

    A negative zero_hz is a right-half-plane zero and None is no zero.
    """

    gain: float
    pole1_hz: float
    pole2_hz: float
    zero_hz: float | None = None

    def __post_init__(self):
        if not np.isfinite(self.gain) or self.gain <= 1:
            raise DesignError(f"OTA DC gain must exceed 1 and be finite, got {self.gain!r}")
        for name in ("pole1_hz", "pole2_hz"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise DesignError(f"OTA {name} must be positive and finite, got {value!r}")
        if self.zero_hz is not None and (not np.isfinite(self.zero_hz) or self.zero_hz == 0):
            raise DesignError(f"OTA zero must be finite and non-zero, or None, got {self.zero_hz!r}")

    @classmethod
    def at_unity(cls, gain, unity_hz, pole2_hz, zero_hz=None):
        """The OTA whose gain falls to exactly 1 at unity_hz, with the first pole placed to suit."""
        if not np.isfinite(unity_hz) or unity_hz <= 0:
            raise DesignError(f"unity-gain frequency must be positive and finite, got {unity_hz!r}")
        ratio = gain ** 2 * (1 + _over(unity_hz, zero_hz) ** 2) / (1 + (unity_hz / pole2_hz) ** 2)
        if ratio <= 1:
            raise DesignError(f"a gain of {gain:g} with a second pole at {pole2_hz:g} Hz never reaches "
                              f"unity gain at {unity_hz:g} Hz")
        return cls(gain=gain, pole1_hz=unity_hz / np.sqrt(ratio - 1), pole2_hz=pole2_hz, zero_hz=zero_hz)

    def response(self, frequency_hz):
        s = 1j * np.asarray(frequency_hz, dtype=float)
        numerator = 1 + (0 if self.zero_hz is None else s / self.zero_hz)
        return self.gain * numerator / ((1 + s / self.pole1_hz) * (1 + s / self.pole2_hz))

    @property
    def unity_hz(self):
        # |A|^2 = 1 is a quadratic in f^2 with exactly one positive root, since the gain exceeds 1
        inverse_zero = 0.0 if self.zero_hz is None else 1 / self.zero_hz ** 2
        square = 1 / (self.pole1_hz * self.pole2_hz) ** 2
        linear = 1 / self.pole1_hz ** 2 + 1 / self.pole2_hz ** 2 - self.gain ** 2 * inverse_zero
        constant = 1 - self.gain ** 2
        root = (-linear + np.sqrt(linear ** 2 - 4 * square * constant)) / (2 * square)
        return float(np.sqrt(root))

    @property
    def phase_margin_deg(self):
        return float(180 + phase_deg(self, self.unity_hz))

    def rates(self, clock_hz):
        """Pole rates and the zero's time constant in units of the clock period (rad per T, T)."""
        pole1 = 2 * np.pi * self.pole1_hz / clock_hz
        pole2 = 2 * np.pi * self.pole2_hz / clock_hz
        inverse_zero = 0.0 if self.zero_hz is None else clock_hz / (2 * np.pi * self.zero_hz)
        return pole1, pole2, inverse_zero


@dataclass(frozen=True)
class Fit:
    ota: TwoPole
    unity_hz: float
    phase_margin_deg: float
    largest_error: float


def phase_deg(ota, frequency_hz):
    """Phase of A(j 2 pi f), unwrapped, in degrees."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    lag = np.arctan(frequency_hz / ota.pole1_hz) + np.arctan(frequency_hz / ota.pole2_hz)
    lead = 0.0 if ota.zero_hz is None else np.arctan(frequency_hz / ota.zero_hz)
    return np.degrees(lead - lag)


def fit(frequency_hz, response):
    """Two-pole model fitted to a complex open-loop differential gain against frequency."""
    frequency, values = _checked(frequency_hz, response)
    reference = float(np.exp(np.mean(np.log(frequency))))
    s = 1j * frequency / reference

    # Start from a weighted linear fit of the rational function
    start = _linear_start(s, values)

    # Refine on the log of the complex ratio, so that every point weighs alike
    def residual(parameters):
        model = _model(parameters, s)
        ratio = model / values
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    solution = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    log_gain, log_pole1, log_pole2, zero_term = solution.x
    poles = sorted([np.exp(log_pole1) * reference, np.exp(log_pole2) * reference])
    zero_hz = None if zero_term == 0 else reference / zero_term

    # A zero that moves the phase at the top of the sweep by less than the floor cannot be told from none
    if zero_hz is not None and np.degrees(abs(np.arctan(frequency[-1] / zero_hz))) < ZERO_PHASE_FLOOR_DEG:
        zero_hz = None
    ota = TwoPole(gain=float(np.exp(log_gain)), pole1_hz=float(poles[0]), pole2_hz=float(poles[1]),
                  zero_hz=None if zero_hz is None else float(zero_hz))
    largest = float(np.max(np.abs(ota.response(frequency) / values - 1)))
    return Fit(ota=ota, unity_hz=ota.unity_hz, phase_margin_deg=ota.phase_margin_deg, largest_error=largest)


def _over(frequency, zero_hz):
    return 0.0 if zero_hz is None else frequency / zero_hz


def _checked(frequency_hz, response):
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
        values = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise DesignError(f"the AC response cannot be read as numbers ({error})") from None
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise DesignError(f"frequency and response must be one-dimensional and of equal length, got "
                          f"{frequency.shape} and {values.shape}")
    if len(frequency) < FEWEST_POINTS:
        raise DesignError(f"the AC response has {len(frequency)} points, and the two-pole fit needs at least "
                          f"{FEWEST_POINTS}")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise DesignError("the AC response holds a NaN or infinite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DesignError("the frequency axis must be positive and strictly increasing")
    if np.any(values == 0):
        raise DesignError("the AC response holds a gain of exactly zero")
    if values[0].real <= 0:
        raise DesignError("the gain at the lowest frequency must have a positive real part, so the sweep must "
                          "start below the first pole and the response must not be inverted")
    return frequency, values


def _model(parameters, s):
    log_gain, log_pole1, log_pole2, zero_term = parameters
    return (np.exp(log_gain) * (1 + s * zero_term)
            / ((1 + s / np.exp(log_pole1)) * (1 + s / np.exp(log_pole2))))


def _linear_start(s, values):
    """Sanathanan-Koerner iterations on H (1 + a1 s + a2 s^2) = b0 + b1 s."""
    weight = 1 / np.abs(values)
    coefficients = None
    for _ in range(6):
        columns = np.stack([values * s, values * s ** 2, -np.ones_like(s), -s], axis=1) * weight[:, None]
        target = -values * weight
        matrix = np.vstack([columns.real, columns.imag])
        solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        coefficients = solution
        a1, a2 = solution[0], solution[1]
        weight = 1 / np.abs(values * (1 + a1 * s + a2 * s ** 2))
    a1, a2, b0, b1 = coefficients
    roots = np.roots([a2, a1, 1.0]) if a2 != 0 else np.array([-1 / a1])
    if b0 > 0 and len(roots) == 2 and np.all(np.isreal(roots)) and np.all(roots.real < 0):
        poles = -roots.real
        return np.array([np.log(b0), np.log(poles[0]), np.log(poles[1]), b1 / b0])

    # Fall back on the low-frequency gain and two poles spread over the sweep
    magnitude = np.abs(values)
    return np.array([np.log(magnitude[0]), np.log(abs(s[0].imag)), np.log(abs(s[-1].imag)), 0.0])
