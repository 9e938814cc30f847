import math
import os

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured: missing or garbled input, or an undecided result."""


# reading ngspice output
def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return {name: array} for the given names.

    The first column is the scale (time or frequency). Every row must hold as many numbers as the header has names.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as err:
        raise MeasureError(f"{path}: unparsed line ({err})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    out = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (header {header})")
        out[name] = rows[:, header.index(name)]
    out["scale"] = rows[:, 0]
    return out


def read_point(path, names):
    """{name: value} from the one row that wrdata writes after an operating point, looked up by column name."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row")
    header, row = lines
    try:
        vals = [float(x) for x in row]
    except ValueError:
        raise MeasureError(f"{path}: unparsed line") from None
    if len(vals) != len(header):
        raise MeasureError(f"{path}: the row does not match the header {header}")
    missing = [n for n in names if n not in header]
    if missing:
        raise MeasureError(f"{path}: no column {missing[0]}")
    return {n: vals[header.index(n)] for n in names}


def complex_of(table, stem):
    """The complex vector written as columns re_STEM and im_STEM."""
    return table["re_" + stem] + 1j * table["im_" + stem]


# loop gain and stability
def middlebrook_loop_gain(va1, vn1, ia2):
    """Return ratio T from the two runs of a double-injection (Middlebrook) probe.

    A voltage source sits in series from the return side n to the forward side a (v(a) = v(n) + Vi), and a current
    source injects into n. Run 1 injects voltage, run 2 current:
        Tv = -v(n)/v(a)           (run 1)
        Ti = (1 - ia)/ia          (run 2; ia = current leaving n towards a)
        T  = (Tv*Ti - 1)/(Tv + Ti + 2)
    """
    va1, vn1, ia2 = (np.asarray(x, dtype=complex) for x in (va1, vn1, ia2))
    if np.any(va1 == 0) or np.any(ia2 == 0):
        raise MeasureError("probe run gave a zero forward voltage or current: the probe is not in the loop")
    tv = -vn1 / va1
    ti = (1 - ia2) / ia2
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("degenerate probe data")
    return (tv * ti - 1) / den


def unwrapped_phase_deg(h):
    """Phase in degrees, unwrapped along frequency, starting within (-180, 180] at the first point."""
    return np.degrees(np.unwrap(np.angle(h)))


def _log_interp_crossing(f, y, level, k):
    """Frequency where y crosses level between points k and k+1, interpolated in log f."""
    y0, y1 = y[k], y[k + 1]
    if y1 == y0:
        return f[k]
    frac = (level - y0) / (y1 - y0)
    return 10 ** (math.log10(f[k]) + frac * (math.log10(f[k + 1]) - math.log10(f[k])))


DC_PHASE_TOL_DEG = 10.0  # the first point of a sweep must lie this close to a multiple of 180 deg


def dc_phase_deg(ph0):
    """The DC phase (a multiple of 180 deg) of a response whose unwrapped phase at the sweep's first point is ph0.

    A loop or amplifier gain is real at DC. The sweep must start well below the dominant pole (two decades give
    0.6 deg), or the DC phase is a guess: at -89.9 deg a 0.2 deg rotation would flip it between 0 and -180.
    """
    k = round(ph0 / 180.0)
    if abs(ph0 - 180.0 * k) > DC_PHASE_TOL_DEG:
        raise MeasureError(f"the sweep starts too close to a pole: phase {ph0:.1f} deg at the first point "
                           f"is not within {DC_PHASE_TOL_DEG:g} deg of a multiple of 180")
    return 180.0 * k


def crossover(f, t):
    """(fc, pm_deg) of a loop gain T: first downward crossing of |T| = 1 and 180 + phase(T) there, with the phase
    unwrapped from its DC value."""
    f = np.asarray(f, dtype=float)
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency vector too short or not increasing")
    mag_db = 20 * np.log10(np.abs(t))
    if mag_db[0] <= 0:
        raise MeasureError(f"loop gain is below 1 at the lowest frequency ({mag_db[0]:.1f} dB)")
    below = np.nonzero(mag_db <= 0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 within the sweep")
    k = below[0] - 1
    fc = _log_interp_crossing(f, mag_db, 0.0, k)
    ph = unwrapped_phase_deg(t)
    dc = dc_phase_deg(ph[0])
    ph = ph - dc
    if round(dc / 180.0) % 2:
        # T < 0 at DC is positive feedback: count its phase from -180 deg, so the margin reads <= 0
        ph = ph - 180.0
    ph_fc = np.interp(math.log10(fc), np.log10(f[k:k + 2]), ph[k:k + 2])
    return fc, 180.0 + ph_fc


def minus3db_frequency(f, h):
    """First frequency where |h| has fallen 3 dB below its value at the lowest frequency."""
    mag_db = 20 * np.log10(np.abs(h))
    below = np.nonzero(mag_db <= mag_db[0] - 3.0)[0]
    if below.size == 0:
        raise MeasureError("response does not fall 3 dB within the sweep")
    k = below[0] - 1
    return _log_interp_crossing(np.asarray(f, dtype=float), mag_db, mag_db[0] - 3.0, k)


def open_loop(f, a):
    """(dc_gain_db, unity_gain_frequency, p2) of an open-loop gain A(f).

    dc gain is |A| at the lowest frequency; p2 is the frequency where the phase has fallen 135 deg below its DC
    value (the first non-dominant pole of a one-dominant-pole amplifier), or, when a
    zero turns the phase back up before it gets there, the frequency of the phase's lowest point. The sweep must
    start well below the dominant pole (dc_phase_deg).
    """
    f = np.asarray(f, dtype=float)
    a = np.asarray(a, dtype=complex)
    mag_db = 20 * np.log10(np.abs(a))
    gain_db = mag_db[0]
    below = np.nonzero(mag_db <= 0)[0]
    if gain_db <= 0 or below.size == 0:
        raise MeasureError("open-loop gain does not cross 0 dB within the sweep")
    k = below[0] - 1
    ugf = _log_interp_crossing(f, mag_db, 0.0, k)
    ph = unwrapped_phase_deg(a)
    drop = dc_phase_deg(ph[0]) - ph
    past = np.nonzero(drop >= 135.0)[0]
    if past.size:
        j = past[0] - 1
        return gain_db, ugf, _log_interp_crossing(f, drop, 135.0, j)
    # A nulling zero can cancel the non-dominant pole: the phase then stops short of -135 deg and turns back.
    # p2 is then taken at the phase's lowest point, where the amplifier's phase lag is greatest (conservative).
    k = int(np.argmax(drop))
    if k == len(f) - 1 or drop[-1] > drop[k] - 5.0:
        raise MeasureError("open-loop phase neither falls 135 deg nor turns back within the sweep")
    return gain_db, ugf, f[k]


def magnitude_at(f, h, f0):
    """|h| at f0, interpolated in log-log between the sweep's points."""
    return density_at(f, np.abs(np.asarray(h, dtype=complex)), f0)


def density_at(f, v, f0):
    """A spectral density (V/rtHz) at f0, interpolated in log-log between the sweep's points."""
    f = np.asarray(f, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (f[0] <= f0 <= f[-1]) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{f0} Hz is outside the sweep or the sweep is not increasing")
    if np.any(v <= 0):
        raise MeasureError("a noise density is not positive")
    return 10 ** np.interp(math.log10(f0), np.log10(f), np.log10(v))


KICK_TAIL = 100e-9  # s: the end of a kicked transient that must lie back at its start


def kick_deviation(table, names, window, tail=KICK_TAIL):
    """Largest |v(t) - v(start)| / window over the named columns of a kicked transient and over its last `tail`
    seconds, with the column that gives it and its deviation. window is one value for every net or {name: value}.
    A net that is still ringing or creeping at the end is judged by its largest excursion there, not by the one
    sample that happens to be last."""
    t = table["scale"]
    if t.size < 2:
        raise MeasureError("kicked transient holds fewer than two points")
    limit = window if isinstance(window, dict) else {n: window for n in names}
    sel = t >= t[-1] - tail
    devs = {n: float(np.max(np.abs(table[n][sel] - table[n][0]))) for n in names}
    name = max(devs, key=lambda n: devs[n] / limit[n])
    return devs[name] / limit[name], name, devs[name]


def check_working_point(table, names, window):
    """Raise unless every named net of a kicked transient ends within its window of where it started."""
    ratio, name, dev = kick_deviation(table, names, window)
    if not ratio <= 1.0:
        lim = window[name] if isinstance(window, dict) else window
        raise MeasureError(f"not the working point: {name} moved {dev * 1e3:.3g} mV after the kicks "
                           f"(window {lim * 1e3:.3g} mV)")
    return dev


# transients
def edge_time(t, v, level, rising, after=0.0):
    """First time after `after` at which v crosses level in the given direction (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    s = v - level
    for k in range(len(t) - 1):
        if t[k + 1] <= after:
            continue
        if (rising and s[k] < 0 <= s[k + 1]) or (not rising and s[k] > 0 >= s[k + 1]):
            return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def settling_time(t, v, t_edge, t_end, final, tol):
    """Time from t_edge until v stays within tol of final, judged up to t_end.

    The answer is the last moment in [t_edge, t_end] at which |v - final| exceeds tol (interpolated), less t_edge.
    Raises when v is outside the band at t_end (never settled) or the window holds no samples.
    """
    t = np.asarray(t, dtype=float)
    err = np.abs(np.asarray(v, dtype=float) - final) - tol
    sel = np.nonzero((t >= t_edge) & (t <= t_end))[0]
    if sel.size < 2:
        raise MeasureError("settling window holds no samples")
    if err[sel[-1]] > 0:
        raise MeasureError(f"never settled: {abs(v[sel[-1]] - final):.3g} V off the final value at the window's end")
    outside = sel[err[sel] > 0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    tk = t[k] + (t[k + 1] - t[k]) * err[k] / (err[k] - err[k + 1])
    return tk - t_edge


def glitch(t, v, t_edge, t_end, final):
    """(impulse, peak) of v about its final value over [t_edge, t_end]: the area of |v - final| and its largest
    value. The area includes the code step itself (1 LSB times the settling time constant), which is small against a
    glitch."""
    t = np.asarray(t, dtype=float)
    err = np.abs(np.asarray(v, dtype=float) - final)
    sel = (t >= t_edge) & (t <= t_end)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("glitch window holds no samples")
    return float(np.trapezoid(err[sel], t[sel])), float(err[sel].max())


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the simulator's own time points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("averaging window holds no samples")
    ts, vs = t[sel], v[sel]
    return np.trapezoid(vs, ts) / (ts[-1] - ts[0])


# static linearity
def endpoint_deviation_lsb(values):
    """Deviation of each code's output from the endpoint line, in LSB.

    values: {code: output voltage}; must hold codes 0 and 1023. Returns ({code: deviation}, span, lsb).
    """
    if 0 not in values or 1023 not in values:
        raise MeasureError("endpoint codes 0 and 1023 are both needed")
    span = values[1023] - values[0]
    if not span > 0:
        raise MeasureError(f"span {span} is not positive: output polarity or the code is wrong")
    lsb = span / 1023.0
    dev = {c: (v - (values[0] + c * lsb)) / lsb for c, v in values.items()}
    return dev, span, lsb


def inl_lsb(outputs):
    """Worst |INL| in LSB of a full 1024-code transfer curve against its endpoint line."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape != (1024,) or not np.all(np.isfinite(outputs)):
        raise MeasureError("INL needs 1024 finite outputs, one per code")
    dev, _, _ = endpoint_deviation_lsb({c: outputs[c] for c in range(1024)})
    return max(abs(d) for d in dev.values())


def worst(values, key=abs):
    """The element of values with the largest key (default: magnitude); raises on an empty list."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=key)


# device operating points
def read_device_points(path):
    """What benches/common/sat_write.sp writes after an operating point: ({"amplifier": path, "vrefbp": V, ...},
    [(name, vds, vdsat, id, l, w)] of ngspice's `show` listing, names cut as it cuts them (l and w None where the
    listing has no geometry rows), and [(name, vds, vdsat, id)] of the devices written by full name). Every line must
    be a listing row or a labelled line."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing device listing {path}")
    labels, listing, named = {}, [], []
    block = {}

    def close():
        if not block:
            return
        keys = set(block)
        if keys not in ({"device", "vds", "vdsat", "id"}, {"device", "vds", "vdsat", "id", "l", "w"}) \
                or len({len(v) for v in block.values()}) != 1:
            raise MeasureError(f"{path}: a block of the listing lacks a row or its rows differ in length")
        try:
            cols = [map(float, block[k]) for k in ("vds", "vdsat", "id")]
            geometry = [map(float, block[k]) for k in ("l", "w")] if "l" in keys else [[None] * len(block["device"])] * 2
            listing.extend(list(zip(block["device"], *cols, *geometry)))
        except ValueError:
            raise MeasureError(f"{path}: unparsed value in the listing") from None
        block.clear()

    with open(path) as fh:
        for line in fh:
            words = line.split()
            if not words:
                continue
            key = words[0]
            if key.startswith("BSIM4"):
                close()
            elif key in ("device", "vds", "vdsat", "id", "l", "w"):
                if key in block:
                    raise MeasureError(f"{path}: row {key} repeated within a block")
                block[key] = words[1:]
            elif key == "model":
                continue
            elif key == "amplifier" and len(words) == 2 and key not in labels:
                labels[key] = words[1]
            elif key in ("vrefbp", "vrefbn") and len(words) == 2 and key not in labels:
                try:
                    labels[key] = float(words[1])
                except ValueError:
                    raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
            elif key == "named" and len(words) == 5:
                try:
                    named.append((words[1], *map(float, words[2:])))
                except ValueError:
                    raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
            else:
                raise MeasureError(f"{path}: unparsed line {line.strip()[:80]!r}")
    close()
    missing = [k for k in ("amplifier", "vrefbp", "vrefbn") if k not in labels]
    if missing:
        raise MeasureError(f"{path}: no {missing[0]} line")
    if not listing:
        raise MeasureError(f"{path}: no device in the listing")
    values = [x for row in listing + named for x in row[1:] if x is not None] + [labels["vrefbp"], labels["vrefbn"]]
    if not all(math.isfinite(x) for x in values):
        raise MeasureError(f"{path}: non-finite value")
    return labels, listing, named
