# Ramp measurements

import math
from pathlib import Path

import numpy as np
from scipy import signal, stats

RAMP_BEGIN = 0.4e-6
RAMP_END = 3.6e-6
RAMP_DURATION = 4e-6
MIN_SAMPLES = 20
MIN_NOISE_POINTS = 10

# Window edges are matched to within this fraction of the window length, because
# t_start + 0.4e-6 and a simulator time point can differ in the last bits.
EDGE_TOLERANCE = 1e-6

# Rows that print the same scale value are solver points closer than the last printed digit,
# which ngspice places around a breakpoint (0.3 fs apart in one record). One is kept when every
# column agrees within this fraction of its full scale, which is the benches' reltol.
REPEAT_TOLERANCE = 1e-5


def _number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a non-finite value at index {bad}")
    return array


def _trace(x, y, x_name, y_name):
    x = _array(x, x_name)
    y = _array(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} samples but {y_name} has {y.size}")
    if x.size < 2:
        raise ValueError(f"record has only {x.size} sample")
    steps = np.diff(x)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{x_name} is not strictly increasing at index {bad + 1}")
    return x, y


def window(t, v, t_start, begin=RAMP_BEGIN, end=RAMP_END):
    """Return the samples of t and v from t_start + begin to t_start + end."""
    t, v = _trace(t, v, "t", "v")
    t_start = _number(t_start, "t_start")
    begin = _number(begin, "begin")
    end = _number(end, "end")
    if end <= begin:
        raise ValueError(f"window end {end} is not after its begin {begin}")

    # check coverage
    first = t_start + begin
    last = t_start + end
    slack = EDGE_TOLERANCE * (end - begin)
    if t[0] > first + slack or t[-1] < last - slack:
        raise ValueError(
            f"record {t[0]:.6g} to {t[-1]:.6g} s does not cover the window "
            f"{first:.6g} to {last:.6g} s")

    # select samples
    inside = (t >= first - slack) & (t <= last + slack)
    count = int(np.count_nonzero(inside))
    if count < MIN_SAMPLES:
        raise ValueError(
            f"window {first:.6g} to {last:.6g} s holds {count} samples, "
            f"fewer than {MIN_SAMPLES}")
    return t[inside], v[inside]


def slope(t, v, t_start):
    """Least-squares slope in V/s over 0.4 to 3.6 us after t_start."""
    t_window, v_window = window(t, v, t_start)
    return float(stats.linregress(t_window - t_window[0], v_window).slope)


def inl_trace(t, v, t_start):
    """Samples of t and of v less the endpoint line over 0.4 to 3.6 us after t_start."""
    t, v = _trace(t, v, "t", "v")
    t_window, v_window = window(t, v, t_start)

    # endpoint line through the interpolated window edges
    first = t_start + RAMP_BEGIN
    last = t_start + RAMP_END
    v_first = float(np.interp(first, t, v))
    v_last = float(np.interp(last, t, v))
    line = v_first + (v_last - v_first) * (t_window - first) / (last - first)
    return t_window, v_window - line


def inl(t, v, t_start):
    """Largest distance in volts from the endpoint line over 0.4 to 3.6 us after t_start."""
    _, residual = inl_trace(t, v, t_start)
    return float(np.max(np.abs(residual)))


def swing(t, v, t_start, duration=RAMP_DURATION):
    """Return v(t_start) - v(t_start + duration), interpolated."""
    t, v = _trace(t, v, "t", "v")
    window(t, v, t_start, 0.0, duration)
    t_start = float(t_start)
    return float(np.interp(t_start, t, v) - np.interp(t_start + float(duration), t, v))


def check_swing(t, v, t_start, nominal, duration=RAMP_DURATION):
    """Return the swing, or raise unless it lies strictly within 50 % of nominal."""
    nominal = _number(nominal, "nominal swing")
    if nominal <= 0:
        raise ValueError(f"nominal swing must be positive, got {nominal}")
    measured = swing(t, v, t_start, duration)
    if not abs(measured - nominal) < 0.5 * nominal:
        raise ValueError(
            f"row swung {measured * 1e3:.4g} mV against a nominal {nominal * 1e3:.4g} mV, "
            f"outside the 50 % window")
    return measured


def settle_time(t, v, t_reset, level, band=1e-3):
    """Time from t_reset until v last leaves level +- band, 0 if it never leaves.

    The last exit is interpolated linearly to the band edge between its two samples.
    """
    t, v = _trace(t, v, "t", "v")
    t_reset = _number(t_reset, "t_reset")
    level = _number(level, "level")
    band = _number(band, "band")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    if t[0] > t_reset:
        raise ValueError(f"record starts at {t[0]:.6g} s, after t_reset {t_reset:.6g} s")

    # samples after reset
    after = t >= t_reset
    count = int(np.count_nonzero(after))
    if count == 0:
        raise ValueError(f"record ends at {t[-1]:.6g} s, before t_reset {t_reset:.6g} s")
    if count < MIN_SAMPLES:
        raise ValueError(f"only {count} samples after t_reset, fewer than {MIN_SAMPLES}")
    t_after = t[after]
    error = v[after] - level

    # find the last sample outside the band
    outside = np.abs(error) > band
    if outside[-1]:
        raise ValueError(
            f"record ends {error[-1] * 1e3:+.4g} mV from the level, outside the "
            f"{band * 1e3:.4g} mV band, so it never settled")
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])

    # interpolate to the band edge
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    t_cross = t_after[last] + fraction * (t_after[last + 1] - t_after[last])
    return float(t_cross - t_reset)


def _log_interp(f, density, frequency):
    index = int(np.searchsorted(f, frequency))
    if f[index] == frequency or index == 0:
        return float(density[index])
    f0, f1 = f[index - 1], f[index]
    d0, d1 = density[index - 1], density[index]
    if d0 <= 0 or d1 <= 0:
        return float(d0 + (d1 - d0) * (frequency - f0) / (f1 - f0))
    fraction = math.log(frequency / f0) / math.log(f1 / f0)
    return float(math.exp(math.log(d0) + fraction * math.log(d1 / d0)))


def integrate_noise(f, density, f_low=200e3, f_high=1e9):
    """RMS of a density in V/sqrt(Hz) from f_low to f_high by the trapezoid rule."""
    f, density = _trace(f, density, "frequency", "density")
    f_low = _number(f_low, "f_low")
    f_high = _number(f_high, "f_high")
    if f_low <= 0 or f_high <= f_low:
        raise ValueError(f"band {f_low:.6g} to {f_high:.6g} Hz is not valid")
    if f[0] <= 0:
        raise ValueError(f"frequency must be positive, starts at {f[0]:.6g} Hz")
    if np.any(density < 0):
        raise ValueError("density has a negative value")

    # check coverage
    slack = EDGE_TOLERANCE
    if f[0] > f_low * (1 + slack) or f[-1] < f_high * (1 - slack):
        raise ValueError(
            f"record {f[0]:.6g} to {f[-1]:.6g} Hz does not cover the band "
            f"{f_low:.6g} to {f_high:.6g} Hz")
    f_low = max(f_low, f[0])
    f_high = min(f_high, f[-1])
    inside = (f > f_low) & (f < f_high)
    count = int(np.count_nonzero(inside))
    if count < MIN_NOISE_POINTS:
        raise ValueError(f"band holds {count} points, fewer than {MIN_NOISE_POINTS}")

    # integrate the power density
    f_band = np.concatenate(([f_low], f[inside], [f_high]))
    d_band = np.concatenate(
        ([_log_interp(f, density, f_low)], density[inside], [_log_interp(f, density, f_high)]))
    power = d_band * d_band
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f_band))))


def band_rms(t, v, f_low, f_high, step, segment):
    """RMS of a transient record over f_low to f_high, from Welch's density estimate.

    The record is resampled every step, split into Hann-windowed segments of segment seconds
    with half overlap, each less its own line. A time point repeated by the simulator is
    dropped, but a time that runs back fails.
    """
    t = _array(t, "t")
    v = _array(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples but v has {v.size}")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError(f"t runs back at index {int(np.flatnonzero(steps < 0)[0]) + 1}")
    keep = np.concatenate((steps > 0, [True]))
    t, v = _trace(t[keep], v[keep], "t", "v")
    step = _number(step, "step")
    segment = _number(segment, "segment")
    f_low = _number(f_low, "f_low")
    f_high = _number(f_high, "f_high")
    if step <= 0 or segment <= 0:
        raise ValueError("step and segment must be positive")
    if f_low <= 0 or f_high <= f_low:
        raise ValueError(f"band {f_low:.6g} to {f_high:.6g} Hz is not valid")
    length = int(round(segment / step))
    if length < 16:
        raise ValueError(f"a segment of {segment:.6g} s holds under 16 steps of {step:.6g} s")
    grid = np.arange(t[0], t[-1], step)
    if grid.size < 2 * length:
        raise ValueError(f"record of {t[-1] - t[0]:.6g} s holds fewer than two segments")
    if f_low < 2 / segment:
        raise ValueError(f"band starts at {f_low:.6g} Hz, within two bins of zero")

    # estimate the one-sided density and integrate it over the band
    frequency, density = signal.welch(np.interp(grid, t, v), fs=1 / step, window="hann",
                                      nperseg=length, noverlap=length // 2, detrend="linear")
    inside = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(inside) < MIN_NOISE_POINTS:
        raise ValueError("the band holds too few frequency bins")
    return float(math.sqrt(np.trapezoid(density[inside], frequency[inside])))


def worst(values):
    """Return the entry with the largest absolute value (the first on a tie)."""
    array = _array(values, "values")
    return float(array[int(np.argmax(np.abs(array)))])


def code_errors(values):
    """Error in percent of each code's value against (k+1)/16 of the code-15 value.

    values holds one slope or current for each code from 0 to 15, in code order.
    """
    array = _array(values, "values")
    if array.size != 16:
        raise ValueError(f"expected 16 codes, got {array.size}")
    full = array[-1]
    if full == 0:
        raise ValueError("the code-15 value is zero")
    codes = np.arange(1, 17)
    return list((array / full * 16 / codes - 1) * 100)


def printed(text, pattern, names=None, once=True):
    """Name and value text of every line that pattern matches, in the order printed.

    Each line is stripped before it is matched. The pattern's first group is the name and its
    second the value. Given names, only those are kept. With once, a name printed on a second
    line is refused.
    """
    found, seen = [], set()
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match or (names is not None and match[1] not in names):
            continue
        if once and match[1] in seen:
            raise ValueError(f"{match[1]} is printed twice, again in {line.strip()[:60]!r}")
        seen.add(match[1])
        found.append((match[1], match[2]))
    return found


def _parse_row(line, number):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        raise ValueError(f"line {number} is not numeric: {line.strip()[:80]!r}") from None


def _header_columns(tokens):
    """Map a header to (scale columns, {name: column list})."""
    scale = tokens[0]
    scales = []
    vectors = {}
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == scale:
            scales.append(index)
            index += 1
        elif index + 1 < len(tokens) and tokens[index + 1] == token:
            # complex vectors are written as two columns of the same name
            vectors[token] = [index, index + 1]
            index += 2
        else:
            vectors[token] = [index]
            index += 1
    return scale, scales, vectors


def _merge_repeats(path, data, column, numbers, titles):
    """Rows of data with the scale rising, one row kept of each run of a printed value.

    Solver points closer than the last printed digit of the scale print as one value, so
    their values must lie between those of the rows just before and just after the run,
    within the solver's tolerance. A scale that goes back, or a repeat outside those bounds,
    is a broken record and raises.
    """
    scale = data[:, column]
    steps = np.diff(scale)
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0]) + 1
        raise ValueError(f"{path} line {numbers[row]}: {titles[column]} goes back from "
                         f"{scale[row - 1]:.12g} to {scale[row]:.12g}")

    # bound each run by its neighbours
    tolerance = REPEAT_TOLERANCE * np.max(np.abs(data), axis=0)
    keep = np.ones(len(data), dtype=bool)
    first = 0
    while first < len(data):
        last = first
        while last + 1 < len(data) and scale[last + 1] == scale[first]:
            last += 1
        if last > first:
            bounds = [data[first]] + [data[row] for row in (first - 1, last + 1)
                                      if 0 <= row < len(data)]
            low = np.min(bounds, axis=0) - tolerance
            high = np.max(bounds, axis=0) + tolerance
            for row in range(first + 1, last + 1):
                outside = (data[row] < low) | (data[row] > high)
                if np.any(outside):
                    bad = int(np.flatnonzero(outside)[0])
                    raise ValueError(
                        f"{path} line {numbers[row]} repeats {titles[column]} "
                        f"{scale[row]:.12g} with {titles[bad]} {data[row, bad]:.12g}, outside "
                        f"the rows around it beyond the solver's tolerance")
            keep[first + 1:last + 1] = False
        first = last + 1
    return data[keep]


def read_wrdata(path, names, scale="time"):
    """Read vectors from an ngspice wrdata file, with or without its header line.

    A file without a header takes scale as the name of its scale vector. The scale must rise.
    A row that repeats the scale value of the row before it is dropped when its values agree
    with that row within the solver's tolerance, and refused otherwise.
    """
    if names is None:
        raise ValueError("no vector names given")
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if path is None:
        raise ValueError("no wrdata file given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")
    lines = [(number, line) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    # split the header from the data
    first_number, first_line = lines[0]
    tokens = first_line.split()
    try:
        [float(token) for token in tokens]
        header = None
    except ValueError:
        header = tokens
        lines = lines[1:]
    if not lines:
        raise ValueError(f"wrdata file {path} has no data rows")
    width = len(header) if header else len(lines[0][1].split())

    # read the rows
    rows = []
    for number, line in lines:
        row = _parse_row(line, number)
        if len(row) != width:
            raise ValueError(f"{path} line {number} has {len(row)} columns, expected {width}")
        rows.append(row)
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row_index = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise ValueError(f"{path} line {lines[row_index][0]} has a non-finite value")

    # map the columns
    if header:
        scale, scales, vectors = _header_columns(header)
    else:
        if width == 2 * len(names):
            scales = list(range(0, width, 2))
            vectors = {name: [column + 1] for name, column in zip(names, scales)}
        elif width == len(names) + 1:
            scales = [0]
            vectors = {name: [column] for column, name in enumerate(names, 1)}
        else:
            raise ValueError(
                f"{path} has {width} columns and no header, which fits neither "
                f"{len(names)} pairs nor one scale and {len(names)} vectors")

    # all scale columns must agree
    for column in scales[1:]:
        if not np.array_equal(data[:, column], data[:, scales[0]]):
            raise ValueError(f"{path} holds vectors on different scales")

    # drop printed repeats of a time point
    titles = header if header else [scale] + [f"column {column + 1}" for column in range(1, width)]
    data = _merge_repeats(path, data, scales[0], [number for number, _ in lines], titles)

    result = {scale: data[:, scales[0]].copy()}
    lowered = {key.lower(): key for key in vectors}
    for name in names:
        if name == scale or name.lower() == scale.lower():
            result[name] = result[scale]
            continue
        key = name if name in vectors else lowered.get(name.lower())
        if key is None:
            raise ValueError(
                f"vector {name!r} is not in {path}; it holds {', '.join(vectors) or 'none'}")
        columns = vectors[key]
        if len(columns) == 2:
            result[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            result[name] = data[:, columns[0]].copy()
    return result
