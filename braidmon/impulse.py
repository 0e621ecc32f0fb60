"""Phase offset left by a supply impulse, two-pulse ring against one-pulse ring."""

from pathlib import Path

import numpy as np

from braidmon import ExtractionError
from braidmon.edges import rising
from braidmon.ring import worst_max
from braidmon.wave import column, read_wrdata

# one-pulse offset floor, absolute and in units of the fit rms
SMALLEST_OFFSET = 1e-15
NOISE_FACTOR = 3

# spacing error must stand this far above the spacing noise before the impulse
DECAY_NOISE_FACTOR = 10

# largest share of the one-pulse offset that the fit's drift may take
DRIFT_SHARE = 0.1


def phase_offsets(edges, at, pulses, fit_laps=20, fit_window=None, skip_laps=20, laps=10):
    """Mean residual of each pulse after the impulse against its own line t = t0 + n T.

    The pulses of a ring alternate at one tap, so edge i belongs to pulse i mod pulses
    and each pulse gets its own fit. Returns the offsets, the largest rms residual of the
    fits (the timing noise of the record) and the drift: how far apart the lines fitted to
    the two halves of the window land on the averaged laps. A ring still settling from
    start-up in the window shows a large drift.
    """
    if (fit_window is None and fit_laps < 3) or skip_laps < 0 or laps < 1:
        raise ExtractionError("need at least 3 fitted laps and 1 averaged lap")
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 * pulses:
        raise ExtractionError(f"{edges.size} edges at the tap, too few for {pulses} pulses")
    gap = float(np.median(np.diff(edges)))
    offsets = []
    noise = 0.0
    drift = 0.0
    for pulse in range(pulses):
        own = edges[pulse::pulses]
        lap = np.arange(own.size, dtype=float)

        # fit before the impulse
        before = np.flatnonzero(own < at)
        if fit_window is None:
            fit = before[-fit_laps:]
            if fit.size < fit_laps:
                raise ExtractionError(f"pulse {pulse}: {fit.size} laps before the impulse, need {fit_laps}")
        else:
            low, high = fit_window
            fit = before[(own[before] >= low) & (own[before] <= high)]
            if fit.size < 3:
                raise ExtractionError(f"pulse {pulse}: {fit.size} laps in the fit window, need 3")
        centre = lap[fit].mean()
        period, start = np.polyfit(lap[fit] - centre, own[fit], 1)

        # average over the laps after the impulse
        after = np.flatnonzero(own >= at)
        if after.size < skip_laps + laps:
            raise ExtractionError(f"pulse {pulse}: {after.size} laps after the impulse, "
                                  f"need {skip_laps + laps}")
        chosen = after[skip_laps:skip_laps + laps]
        residual = own[chosen] - (start + period * (lap[chosen] - centre))

        # a lost or extra edge swaps the pulse labels and shows as a residual near a whole gap
        spread = own[fit] - (start + period * (lap[fit] - centre))
        if np.abs(residual).max() > gap / 4 or np.abs(spread).max() > gap / 4:
            raise ExtractionError(f"pulse {pulse}: edges do not follow one line, "
                                  "a pulse was lost or added at the tap")
        offsets.append(float(residual.mean()))
        noise = max(noise, float(np.sqrt(np.mean(spread ** 2))))

        # each half of the window extrapolated to the averaged laps
        if fit.size >= 6:
            halves = [np.polyval(np.polyfit(lap[half], own[half], 1), lap[chosen]).mean()
                      for half in np.array_split(fit, 2)]
            drift = max(drift, abs(halves[0] - halves[1]))
    return offsets, noise, drift


def spacing_decay(edges, at, laps=3, noise_edges=20):
    """Pulse separation error at one tap, laps after the impulse, over the first error it left.

    Each separation (time from the other pulse's edge) is taken against the mean of its own
    pulse's separations before the impulse. A ring whose pulses do not interact keeps its
    error and gives 1. An error smaller than the separation noise before the impulse counts
    as that noise, so a ring that has cleared the error reads the noise floor over the first
    error. Returns the ratio and the first error in seconds.
    """
    edges = np.asarray(edges, dtype=float)
    if laps < 1:
        raise ExtractionError("need at least one lap after the impulse")
    if edges.size < 3:
        raise ExtractionError(f"{edges.size} edges at the tap, too few for two pulses")
    separation = np.diff(edges)
    times = edges[1:]
    before = np.flatnonzero(times < at)
    if before.size < noise_edges:
        raise ExtractionError(f"{before.size} separations before the impulse, need {noise_edges}")

    # own baseline of each pulse, as the pulses alternate at the tap
    error = np.empty_like(separation)
    for parity in (0, 1):
        own = before[before % 2 == parity][-(noise_edges // 2):]
        picked = np.arange(parity, separation.size, 2)
        error[picked] = separation[picked] - separation[own].mean()
    noise = float(np.abs(error[before[-noise_edges:]]).max())

    period = float(np.median(separation[before[-noise_edges:]])) * 2
    first = np.flatnonzero((times >= at) & (times < at + period))
    late = np.flatnonzero((times >= at + laps * period) & (times < at + (laps + 1) * period))
    if first.size == 0 or late.size < 2:
        raise ExtractionError(f"the record ends before lap {laps + 1} after the impulse")
    error_first = float(np.abs(error[first]).max())
    if error_first <= DECAY_NOISE_FACTOR * noise:
        raise ExtractionError(f"the impulse leaves a separation error of {error_first * 1e12:.4f} ps, "
                              f"within {DECAY_NOISE_FACTOR} x the noise {noise * 1e12:.4f} ps")
    error_late = max(float(np.abs(error[late]).max()), noise)
    return error_late / error_first, error_first


def post_impulse(report, run_dir, vdd, at, fit_laps=20, fit_window=None, skip_laps=20, laps=10):
    data = read_wrdata(Path(run_dir) / "impulse.txt")
    time = data["time"]
    if not time[0] < at < time[-1]:
        raise ExtractionError(f"--at {at:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    options = dict(fit_laps=fit_laps, fit_window=fit_window, skip_laps=skip_laps, laps=laps)

    tap_two = column(data, "two_s7")
    tap_one = column(data, "one_s3")
    try:
        two, _, drift_two = phase_offsets(rising(time, tap_two, vdd / 2), at, 2, **options)
    except ExtractionError as error:
        raise ExtractionError(f"two-pulse ring: {error}") from None
    try:
        one, noise, drift_one = phase_offsets(rising(time, tap_one, vdd / 2), at, 1, **options)
    except ExtractionError as error:
        raise ExtractionError(f"one-pulse ring: {error}") from None

    # the larger pulse offset, since a mean of 0.5 also fits one pulse moved and one untouched
    offset_two = worst_max(np.abs(two))
    offset_one = abs(one[0])

    # An offset within the timing noise of the edges counts as zero, as the ratio would only be noise.
    if offset_one <= max(SMALLEST_OFFSET, NOISE_FACTOR * noise):
        raise ExtractionError(f"one-pulse ring shows no phase offset after the impulse "
                              f"({offset_one * 1e12:.4f} ps against {noise * 1e12:.4f} ps rms timing noise)")

    # a fit that still holds the start-up transient moves both offsets
    drift = max(drift_one, drift_two)
    if drift > DRIFT_SHARE * offset_one:
        raise ExtractionError(f"the rings are still settling in the fit window: its two halves "
                              f"differ by {drift * 1e12:.3f} ps on the averaged laps against a "
                              f"one-pulse offset of {offset_one * 1e12:.3f} ps; fit later laps")

    try:
        decay, first = spacing_decay(rising(time, column(data, "two_s3"), vdd / 2), at)
    except ExtractionError as error:
        raise ExtractionError(f"two-pulse ring, stage 3: {error}") from None

    report.add("ratio", offset_two / offset_one)
    report.add("offset_two_ps", offset_two * 1e12)
    report.add("offset_one_ps", offset_one * 1e12)
    report.add("spacing_decay", decay)
    report.add("separation_error_ps", first * 1e12)
