# ==============================================================================
# search.py -- successive-approximation search judged from drive sweeps
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

FULL_CODE = 31
BITS = 5
RAISES = 2

# Largest drop of XOUT between neighbouring windows, as a share of the level
DIP = 0.03


# ------------------------------------------------------------------------------
# One code's drive sweeps
# ------------------------------------------------------------------------------

@dataclass
class CodeSweep:
    """XOUT peak-to-peak against the motional current at one code, pooled
    from the windows of its drive sweeps, and its steady state (the
    amplitude and drive where the negative resistance meets the ESR), None
    where the code was not swept to it."""
    code: int
    drive: np.ndarray
    xout: np.ndarray
    steady_pp: float = None
    steady_drive: float = None

    def __post_init__(self):
        drive = np.asarray(self.drive, dtype=float)
        xout = np.asarray(self.xout, dtype=float)
        if drive.ndim != 1 or drive.shape != xout.shape or drive.size < 2:
            raise ValueError(f"code {self.code}: sweep needs matching drive "
                             f"and XOUT arrays of two points or more")
        if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(xout))):
            raise ValueError(f"code {self.code}: NaN or inf in the sweep")
        if np.any(drive <= 0) or np.any(xout <= 0):
            raise ValueError(f"code {self.code}: sweep holds a drive or "
                             f"amplitude that is not positive")
        if (self.steady_pp is None) != (self.steady_drive is None):
            raise ValueError(f"code {self.code}: steady amplitude and drive "
                             f"must come together")
        for name in ("steady_pp", "steady_drive"):
            value = getattr(self, name)
            if value is not None and not (np.isfinite(value) and value > 0):
                raise ValueError(f"code {self.code}: {name} is {value}")

        # Windows of several sweeps interleave, so XOUT may dip by a little
        # between neighbours; a larger drop means a garbled sweep.
        order = np.argsort(drive)
        self.drive = drive[order]
        self.xout = xout[order]
        if self.xout[-1] <= self.xout[0] or np.any(
                np.diff(self.xout) < -DIP * self.xout[1:]):
            raise ValueError(f"code {self.code}: XOUT does not rise with the "
                             f"drive across the sweep")
        self._by_level = np.argsort(self.xout, kind="stable")

    def covers_drive(self, drive):
        return self.drive[0] <= drive <= self.drive[-1]

    def covers_level(self, level):
        return self.xout[0] <= level <= self.xout[-1]

    def xout_at(self, drive):
        if not self.covers_drive(drive):
            raise ValueError(f"code {self.code}: drive {drive * 1e3:.4f} mA "
                             f"outside the sweep's {self.drive[0] * 1e3:.4f} "
                             f"to {self.drive[-1] * 1e3:.4f} mA")
        return float(np.interp(drive, self.drive, self.xout))

    def drive_at(self, level):
        if not self.covers_level(level):
            raise ValueError(f"code {self.code}: {level:.4f} Vpp outside the "
                             f"sweep's {self.xout[0]:.4f} to "
                             f"{self.xout[-1]:.4f} Vpp")
        return float(np.interp(level, self.xout[self._by_level],
                               self.drive[self._by_level]))

    def drive_estimate(self, level):
        """Drive for a level beyond the sweep, from XOUT per drive at the
        sweep's nearer end."""
        end = 0 if level < self.xout[0] else -1
        return level * self.drive[end] / self.xout[end]

    def steady(self):
        if self.steady_pp is None:
            raise ValueError(f"code {self.code}: not swept to its steady state")
        return self.steady_pp, self.steady_drive


# ------------------------------------------------------------------------------
# One code change
# ------------------------------------------------------------------------------

def judge(amp_lo, step_pp, steady_pp, rise, fall):
    """AMP_LO after a code step and after the envelope has settled, and the
    trip that the envelope met on its way ("rise", "fall" or "").

    The motional current cannot change at the step, so XOUT moves at once to
    step_pp and the detector follows it. The envelope then moves to the
    code's steady amplitude and meets the rise going up or the fall going
    down. Between the two trips AMP_LO keeps its state.
    """
    if not 0 < fall < rise:
        raise ValueError(f"trips out of order: fall {fall}, rise {rise}")
    if amp_lo and step_pp <= fall:
        amp_lo = False
    elif not amp_lo and step_pp >= rise:
        amp_lo = True
    after_step = amp_lo

    trip = ""
    if steady_pp > step_pp and not amp_lo and steady_pp >= rise:
        amp_lo, trip = True, "rise"
    elif steady_pp < step_pp and amp_lo and steady_pp <= fall:
        amp_lo, trip = False, "fall"
    return after_step, amp_lo, trip


# ------------------------------------------------------------------------------
# Whole search
# ------------------------------------------------------------------------------

@dataclass
class Step:
    stage: str
    code: int
    step_pp: float
    steady_pp: float
    trip: str
    amp_lo: bool
    kept: bool


@dataclass
class Search:
    steps: list = field(default_factory=list)
    searched: int = 0
    final: int = 0
    amp_lo: bool = False
    start_drive: float = 0.0


def search(sweep_of, rise, fall):
    """The logic's search on drive sweeps.

    sweep_of(code, drive=None, level=None) gives a code's CodeSweep covering
    that motional current and that XOUT level. START ends on AMP_LO's rise
    at full code. Each trial then steps from the motional current at which
    the trial before ended: its steady state, or the fall where a trial that
    began high ended early. After bit 0 the check period raises a code whose
    AMP_LO stays low, at most twice.
    """
    result = Search()
    start = sweep_of(FULL_CODE, level=rise)
    drive = start.drive_at(rise)
    result.start_drive = drive
    amp_lo = True
    code = FULL_CODE
    kept_code = FULL_CODE

    for bit in range(BITS - 1, -1, -1):
        trial = kept_code & ~(1 << bit)
        if trial == 0:
            raise ValueError("trial at code 0: the core carries no current")
        sweep = sweep_of(trial, drive=drive)
        step_pp = sweep.xout_at(drive)
        steady_pp, steady_drive = sweep.steady()
        began, amp_lo, trip = judge(amp_lo, step_pp, steady_pp, rise, fall)
        if began and not amp_lo:
            drive = sweep_of(trial, level=fall).drive_at(fall)
        else:
            drive = steady_drive
        result.steps.append(Step(f"bit {bit}", trial, step_pp, steady_pp,
                                 trip, amp_lo, amp_lo))
        if amp_lo:
            kept_code = trial
        code = trial

    result.searched = kept_code
    raises = 0
    target = kept_code
    while True:
        if target != code:
            sweep = sweep_of(target, drive=drive)
            step_pp = sweep.xout_at(drive)
            steady_pp, drive = sweep.steady()
            _, amp_lo, trip = judge(amp_lo, step_pp, steady_pp, rise, fall)
            stage = "frozen" if raises == 0 else f"raise {raises}"
            result.steps.append(Step(stage, target, step_pp, steady_pp,
                                     trip, amp_lo, amp_lo))
            code = target
        if amp_lo or raises == RAISES or code == FULL_CODE:
            break
        raises += 1
        target = code + 1

    result.final = code
    result.amp_lo = amp_lo
    return result
