import math
from dataclasses import dataclass

import numpy as np

# rates in Mcps, times in ns, currents in uA, charges in pC, so that pC x Mcps = uA
# and a rate times a time carries a factor 1e-3

ARMED = "armed"
WINDOW = "window"
LOST = "lost"

SEED = 7
RATES = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
PHOTONS = 1_000_000
BATCHES = 20


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")


def _rates(rate):
    rate = np.asarray(rate, dtype=float)
    if not (np.all(np.isfinite(rate)) and np.all(rate > 0)):
        raise ValueError("photon rates must be finite and positive")
    return rate


def counted_rate(rate, dead_time):
    """Non-paralysable law, m = n / (1 + n D)."""
    _positive("dead time", dead_time)
    rate = _rates(rate)
    return rate / (1 + rate * dead_time * 1e-3)


def law_loss(rate, dead_time):
    """Count loss of the non-paralysable law, 1 - m / n = n D / (1 + n D)."""
    rate = _rates(rate)
    return 1 - counted_rate(rate, dead_time) / rate


def supply_current(count_rate, idle, charge):
    """Mean supply current, I = I_idle + Q m."""
    if not (math.isfinite(idle) and idle >= 0):
        raise ValueError(f"idle current must be finite and not negative, got {idle}")
    if not (math.isfinite(charge) and charge >= 0):
        raise ValueError(f"charge must be finite and not negative, got {charge}")
    count_rate = np.asarray(count_rate, dtype=float)
    if not (np.all(np.isfinite(count_rate)) and np.all(count_rate >= 0)):
        raise ValueError("count rates must be finite and not negative")
    return idle + charge * count_rate


@dataclass(frozen=True)
class Pixel:
    """Dead time, recharge window and restart law of the pixel, in ns.

    dead_time runs from a photon on the armed pixel to its re-arm, window from the
    recharge start to the re-arm, and restart from the re-arm to the next one when a
    photon lands in the window. window_counts says whether that photon gives an OUT
    pulse of its own, and jitter is the sigma of each hold-off.
    """

    dead_time: float
    window: float
    restart: float
    window_counts: bool = True
    jitter: float = 0.0

    def __post_init__(self):
        _positive("dead time", self.dead_time)
        _positive("restart", self.restart)
        if not (math.isfinite(self.window) and 0 <= self.window < self.dead_time):
            raise ValueError(f"window must lie between 0 and the dead time, got {self.window}")
        if not (math.isfinite(self.jitter) and self.jitter >= 0):
            raise ValueError(f"jitter must be finite and not negative, got {self.jitter}")


def restarted_rearm(pixel, photon, rearm):
    """Re-arm after a photon in the recharge window.

    The avalanche is held off by the recharge switch until the old re-arm, so the new
    hold-off runs from there, unless the photon comes so late that its own dead time
    ends later.
    """
    return max(photon + pixel.dead_time, rearm + pixel.restart)


@dataclass(frozen=True)
class Events:
    outcomes: np.ndarray
    counted: np.ndarray
    rearms: np.ndarray


def events(photons, pixel, seed=SEED):
    """Outcome of every photon (armed, window or lost), its OUT pulse, and the re-arm times."""
    photons = np.asarray(photons, dtype=float)
    if photons.ndim != 1 or not np.all(np.isfinite(photons)):
        raise ValueError("photons must be a list of finite times")
    if np.any(np.diff(photons) < 0):
        raise ValueError("photons are not in time order")

    # one draw a photon, so a photon's jitter does not depend on the outcomes before it
    if pixel.jitter > 0:
        shifts = np.random.default_rng(seed).normal(0.0, pixel.jitter, photons.size).tolist()
    else:
        shifts = [0.0] * photons.size

    outcomes = []
    rearms = []
    rearm = -math.inf
    for photon, shift in zip(photons.tolist(), shifts):
        if photon >= rearm:
            outcomes.append(ARMED)
            rearm = photon + pixel.dead_time + shift
        elif photon >= rearm - pixel.window:
            outcomes.append(WINDOW)
            rearm = restarted_rearm(pixel, photon, rearm) + shift
        else:
            outcomes.append(LOST)
            continue
        rearms.append(rearm)

    outcomes = np.array(outcomes, dtype=object)
    counted = (outcomes == ARMED) | ((outcomes == WINDOW) & pixel.window_counts)
    return Events(outcomes, counted.astype(bool), np.array(rearms))


def poisson_train(rate, count, seed, start=0.0):
    """Photon times of a Poisson train."""
    _positive("rate", rate)
    if count < 1:
        raise ValueError(f"a train needs at least one photon, got {count}")
    gaps = np.random.default_rng(seed).exponential(1e3 / rate, count)
    return start + np.cumsum(gaps)


@dataclass(frozen=True)
class Record:
    rate: float
    counted_rate: float
    loss: float
    loss_error: float
    law_loss: float
    window_share: float
    photons: int


def record(rate, pixel, photons=PHOTONS, batches=BATCHES, seed=SEED):
    """Counted rate and loss of a long Poisson train, with the standard error of the loss.

    The train runs as independent batches, each from an armed pixel, and the standard
    error comes from the spread of the batch losses.
    """
    if batches < 2 or photons < batches:
        raise ValueError(f"need at least two batches of one photon, got {photons} photons in {batches}")
    size = photons // batches
    losses = []
    windows = []
    for batch in range(batches):
        train = poisson_train(rate, size, seed=(seed, batch))
        found = events(train, pixel, seed=(seed, batch, 1))
        losses.append(1 - found.counted.mean())
        windows.append(np.mean(found.outcomes == WINDOW))
    loss = float(np.mean(losses))
    return Record(
        rate=float(rate),
        counted_rate=float(rate * (1 - loss)),
        loss=loss,
        loss_error=float(np.std(losses, ddof=1) / math.sqrt(batches)),
        law_loss=float(law_loss(rate, pixel.dead_time)),
        window_share=float(np.mean(windows)),
        photons=size * batches,
    )


def records(pixel, rates=RATES, photons=PHOTONS, batches=BATCHES, seed=SEED):
    return [record(rate, pixel, photons, batches, seed) for rate in rates]


RECORD_COLUMNS = ("rate_mcps", "photons", "counted_mcps", "loss_pct", "loss_error_pct", "law_loss_pct",
                  "window_pct", "current_ua")


def record_table(rows, idle, charge):
    """Long records as text, one rate a line, with the mean supply current of each."""
    lines = [" ".join(RECORD_COLUMNS)]
    for row in rows:
        current = supply_current(row.counted_rate, idle, charge)
        lines.append(f"{row.rate:g} {row.photons} {row.counted_rate:.4f} {100 * row.loss:.3f} "
                     f"{100 * row.loss_error:.3f} {100 * row.law_loss:.3f} {100 * row.window_share:.3f} {current:.3f}")
    return "\n".join(lines) + "\n"
