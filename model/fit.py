import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure as m  # noqa: E402

# slew is read between these fractions of the swing, clear of the start-up kick and of the linear tail
SLEW_FROM = 0.25
SLEW_TO = 0.75
# band of |A| over which the amplifier is an integrator: above the dominant pole, below the output pole
INTEGRATOR_GAIN = (10.0, 30.0)
# the closed loop is fitted up to this multiple of its -3 dB frequency
FIT_BANDWIDTHS = 1.5


def slew_rate(t, v, t_edge, t_end):
    """|dv/dt| in V/s between SLEW_FROM and SLEW_TO of the swing from v(t_edge) to v(t_end)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or not t[0] <= t_edge < t_end <= t[-1]:
        raise m.MeasureError("the step's window lies outside the run")
    v0 = float(np.interp(t_edge, t, v))
    v1 = float(np.interp(t_end, t, v))
    swing = v1 - v0
    if abs(swing) < 0.1:
        raise m.MeasureError(f"a swing of {swing:.3g} V is no large step")
    rising = swing > 0
    t_from = m.edge_time(t, v, v0 + SLEW_FROM * swing, rising, after=t_edge)
    t_to = m.edge_time(t, v, v0 + SLEW_TO * swing, rising, after=t_from)
    if not t_to > t_from:
        raise m.MeasureError("the slew window is empty")
    return (SLEW_TO - SLEW_FROM) * abs(swing) / (t_to - t_from)


def integrator_gain(f, a):
    """Unity-gain angular frequency (rad/s) of an amplifier gain A(f) in the band where it integrates, as the mean of
    w |A| over the points with INTEGRATOR_GAIN[0] <= |A| <= INTEGRATOR_GAIN[1]."""
    f = np.asarray(f, dtype=float)
    a = np.asarray(a, dtype=complex)
    mag = np.abs(a)
    sel = (mag >= INTEGRATOR_GAIN[0]) & (mag <= INTEGRATOR_GAIN[1])
    if np.count_nonzero(sel) < 3:
        raise m.MeasureError("the amplifier's gain passes through its integrating band in fewer than 3 points")
    phase = np.degrees(np.angle(a[sel]))
    # the inverting sign of the loop is outside A; an integrator lags by 90 deg, whichever sign it has
    lag = np.minimum(np.abs(phase + 90.0), np.abs(phase - 90.0))
    if lag.max() > 20.0:
        raise m.MeasureError(f"the amplifier is no integrator in its band (phase {phase.min():.0f} to "
                             f"{phase.max():.0f} deg)")
    return float(np.mean(2 * np.pi * f[sel] * mag[sel]))


def closed_loop_polynomial(f, h):
    """(g, a1, a2, a3) with H(s) = g / (1 + a1 s + a2 s^2 + a3 s^3) fitted to the closed-loop response h(f), g its
    value at the sweep's first point, up to FIT_BANDWIDTHS times its -3 dB frequency."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size < 10 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise m.MeasureError("closed-loop sweep too short, not increasing, or not finite")
    m.dc_phase_deg(np.degrees(np.angle(h[0])))
    g = h[0]
    hn = h / g
    f3 = m.minus3db_frequency(f, hn)
    sel = f <= FIT_BANDWIDTHS * f3
    if np.count_nonzero(sel) < 8:
        raise m.MeasureError("fewer than 8 points in the fitted band")
    # frequency scaled to the bandwidth so that the normal equations stay well conditioned
    w_ref = 2 * np.pi * f3
    s = 1j * f[sel] / f3
    y = (1 / hn[sel] - 1) * np.abs(hn[sel])
    basis = np.stack([s, s ** 2, s ** 3], axis=1) * np.abs(hn[sel])[:, None]
    lhs = np.vstack([basis.real, basis.imag])
    rhs = np.concatenate([y.real, y.imag])
    c = np.linalg.lstsq(lhs, rhs, rcond=None)[0]
    return float(abs(g)), c[0] / w_ref, c[1] / w_ref ** 2, c[2] / w_ref ** 3


def loop_time_constants(wc, a1, a2, a3):
    """(tau_lead, tau_lag, tau_out) in s of the loop  vod = wc e / (s (1 + s tau_out)),
    (1 + s tau_lag) e = u - (1 + s tau_lead) vod,  whose closed loop is
    1 / (1 + (tau_lead + 1/wc) s + (tau_out + tau_lag)/wc s^2 + tau_out tau_lag/wc s^3).
    Of the two lags, the longer is the summing node's and the shorter the amplifier's output pole."""
    if not (wc > 0 and math.isfinite(wc)):
        raise m.MeasureError(f"loop crossover {wc} is not positive")
    tau_lead = a1 - 1 / wc
    total = a2 * wc
    product = a3 * wc
    disc = total ** 2 - 4 * product
    if not (total > 0 and product > 0 and disc >= 0):
        raise m.MeasureError(f"the closed loop's poles do not split into two real lags (sum {total:.3g} s, "
                             f"product {product:.3g} s^2)")
    tau_lag = (total + math.sqrt(disc)) / 2
    tau_out = product / tau_lag
    if not tau_lead > 0:
        raise m.MeasureError(f"the network's lead {tau_lead:.3g} s is not positive")
    return tau_lead, tau_lag, tau_out


def fit_loop(f, h, a):
    """Loop parameters of one range from one AC run: h = vod over the ladders' drive, a = vod over vid at the
    amplifier's pins. The crossover is wc = wu / (1 + g): the inverting network's feedback factor is 1/(1 + g)."""
    g, a1, a2, a3 = closed_loop_polynomial(f, h)
    wu = integrator_gain(f, a)
    wc = wu / (1 + g)
    tau_lead, tau_lag, tau_out = loop_time_constants(wc, a1, a2, a3)
    return {"gain": g, "fc_hz": wc / (2 * math.pi), "tau_lead_s": tau_lead, "tau_lag_s": tau_lag,
            "tau_out_s": tau_out}


def closed_loop_response(params, f):
    """H(f) / g of the loop that fit_loop describes (for checking a fit against its run)."""
    wc = 2 * math.pi * params["fc_hz"]
    s = 2j * np.pi * np.asarray(f, dtype=float)
    tl, tg, to = params["tau_lead_s"], params["tau_lag_s"], params["tau_out_s"]
    return 1 / (1 + (tl + 1 / wc) * s + (to + tg) / wc * s ** 2 + to * tg / wc * s ** 3)


def settle_error_pct(model_times, transistor_times):
    """(model time, transistor time, |difference| / transistor x 100) of the edge that the model misses most, the
    edges taken in the same order from both (rise, fall): a model fast on one edge and slow on the other must not
    pass because its longer edge happens to match the transistors' longer one."""
    model_times = list(model_times)
    transistor_times = list(transistor_times)
    if not model_times or len(model_times) != len(transistor_times):
        raise m.MeasureError("the model and the transistors do not give a settling time for each edge")
    if not all(math.isfinite(x) and x > 0 for x in model_times + transistor_times):
        raise m.MeasureError("a settling time is not positive and finite")
    return max(((tm, tt, abs(tm - tt) / tt * 100) for tm, tt in zip(model_times, transistor_times)),
               key=lambda r: r[2])


def sine_codes(samples, cycles, bits=10):
    """Full-scale codes of `cycles` periods of a sine over `samples` points (coherent when the two are coprime)."""
    if samples < 16 or not 0 < cycles < samples / 2 or math.gcd(samples, cycles) != 1:
        raise m.MeasureError(f"{cycles} cycles in {samples} samples is not a coherent record")
    top = 2 ** bits - 1
    k = np.arange(samples)
    return [int(c) for c in np.round(top / 2 + top / 2 * np.sin(2 * np.pi * cycles * k / samples))]


def sfdr_dbc(samples, cycles):
    """Spurious-free dynamic range (dB) of a coherent record: the fundamental's bin against the largest other bin,
    DC left out."""
    x = np.asarray(samples, dtype=float)
    if x.size < 16 or not np.all(np.isfinite(x)):
        raise m.MeasureError("the record is too short or not finite")
    if not 0 < cycles < x.size / 2:
        raise m.MeasureError(f"bin {cycles} is outside the record's spectrum")
    spectrum = np.abs(np.fft.rfft(x - x.mean()))
    fundamental = spectrum[cycles]
    others = np.delete(spectrum[1:], cycles - 1)
    spur = others.max()
    if not fundamental > spur:
        raise m.MeasureError("the fundamental is not the largest tone")
    if spur == 0:
        raise m.MeasureError("the record has no spur at all: not a simulated output")
    return 20 * math.log10(fundamental / spur)
