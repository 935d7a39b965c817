import numpy as np


def first_crossing(x, y, level):
    """x where y first falls through level, linear in y and log in x"""
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no crossing of {level:g}")
    k = below[0]
    share = (y[k - 1] - level)/(y[k - 1] - y[k])
    return float(np.exp(np.log(x[k - 1]) + share*(np.log(x[k]) - np.log(x[k - 1]))))


def response(f, a0, fp1, fp2, fp3, fz, fzf):
    s = 2j*np.pi*f
    return (a0*(1 + s/(2*np.pi*fz))*(1 + s/(2*np.pi*fzf))
            /((1 + s/(2*np.pi*fp1))*(1 + s/(2*np.pi*fp2))*(1 + s/(2*np.pi*fp3))))


def levenberg_marquardt(residual, x, iterations=400):
    def cost_of(point):
        with np.errstate(all="ignore"):
            r = residual(point)
        return np.sum(r**2) if np.all(np.isfinite(r)) else np.inf

    damping = 1e-3
    cost = cost_of(x)
    for _ in range(iterations):
        r = residual(x)
        jac = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-6
            shifted = x.copy()
            shifted[k] += step
            with np.errstate(all="ignore"):
                jac[:, k] = (residual(shifted) - r)/step
        normal = jac.T@jac
        if not np.all(np.isfinite(normal)):
            break
        delta = np.linalg.lstsq(normal + damping*np.diag(np.diag(normal)), -jac.T@r, rcond=None)[0]
        trial_cost = cost_of(x + delta)
        if trial_cost < cost:
            x, cost = x + delta, trial_cost
            damping = max(damping/10, 1e-12)
        else:
            damping *= 10
            if damping > 1e10:
                break
    return x, cost


def fit_open_loop(f, a):
    """a0 (1 + s/wz)(1 + s/wzf)/((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)), a zero below 0 in the right half plane

    a0 and fp1 come from the low-frequency response, the rest from 1/20 to 3 times the
    unity-gain frequency. The band below half of it, where the gain of -2 loop crosses
    unity, weighs three times as much, because the settling follows it.
    """
    f = np.asarray(f, float)
    a = np.asarray(a, complex)
    mag = np.abs(a)
    a0 = float(np.mean(mag[f <= 10]))
    fp1 = first_crossing(f, mag, a0/np.sqrt(2))
    fu = first_crossing(f, mag, 1.0)
    band = (f > fu/20) & (f < 3*fu)
    if np.count_nonzero(band) < 8:
        raise ValueError("too few points around the crossover")
    s = 2j*np.pi*f[band]
    target = np.log(a[band]*(1 + s/(2*np.pi*fp1))/a0)
    weight = np.where(f[band] < fu/2, 3.0, 1.0)

    # in units of the unity-gain frequency: the log of each pole, held between fu/100 and
    # 1000 fu, and the reciprocal of each zero, so that a zero may change sides
    w = 2*np.pi*fu
    normal = s/w

    def poles(x):
        return np.exp(np.clip(x[:2], np.log(1e-2), np.log(1e3)))

    def residual(x):
        p2, p3 = poles(x)
        r = np.log((1 + normal*x[2])*(1 + normal*x[3])/((1 + normal/p2)*(1 + normal/p3))) - target
        return np.concatenate([weight*r.real, weight*np.angle(np.exp(1j*r.imag))])

    # a zero may start on the wrong side of a local minimum, so both sides are tried
    starts = [np.array([np.log(2), np.log(5), nulling, feed/8]) for nulling in (1, -1) for feed in (-1, 1)]
    x = min((levenberg_marquardt(residual, start) for start in starts), key=lambda fit: fit[1])[0]
    fp2, fp3 = sorted(poles(x)*fu)
    fz, fzf = sorted((fu/c if c != 0 else 1e15 for c in x[2:]), key=abs)
    return {"a0": a0, "fp1": fp1, "fp2": float(fp2), "fp3": float(fp3), "fz": float(fz), "fzf": float(fzf)}


def fit_input_capacitance(f, y, low=1e6, high=1e7):
    band = (f >= low) & (f <= high)
    if not band.any():
        raise ValueError("no points for the input capacitance")
    return float(np.mean(y[band].imag/(2*np.pi*f[band])))


def fit_static(vod, vid, a0, span):
    """offset and c2..c5 of vid = vos + vod/a0 + c2 vod^2 + ... + c5 vod^5 within +-span"""
    keep = np.abs(vod) <= span
    x = vod[keep]
    basis = np.column_stack([np.ones_like(x), x, x**2, x**3, x**4, x**5])
    coef = np.linalg.lstsq(basis, vid[keep], rcond=None)[0]
    return {"vos": float(coef[0]), "a0_static": float(1/coef[1]), "c2": float(coef[2]),
            "c3": float(coef[3]), "c4": float(coef[4]), "c5": float(coef[5])}


def fit_cm_shift(vod, vcm, vdd, span):
    keep = np.abs(vod) <= span
    x = vod[keep]
    coef = np.polyfit(x, vcm[keep] - vdd/2, 2)
    return {"cm0": float(coef[2]), "cm2": float(coef[0])}


def fit_cm_loop(f, loop):
    """dc loop gain and the pole of a one-pole loop with the same crossover"""
    mag = np.abs(loop)
    acm = float(mag[0])
    if acm <= 1:
        raise ValueError("common-mode loop gain below one")
    fu = first_crossing(f, mag, 1.0)
    return {"acm": acm, "fcm": float(fu/np.sqrt(acm**2 - 1)), "fu_cm": fu}


def crossing_time(t, y, level, after, falling):
    """first time after 'after' that y passes level in the given direction"""
    start = np.searchsorted(t, after)
    t, y = t[start:], y[start:]
    side = y < level if falling else y > level
    hits = np.nonzero(side)[0]
    if hits.size == 0 or hits[0] == 0:
        raise ValueError(f"no crossing of {level:g} after {after:g}")
    k = hits[0]
    return float(t[k - 1] + (level - y[k - 1])*(t[k] - t[k - 1])/(y[k] - y[k - 1]))


def slew_rate(t_fall, vod_fall, t_rise, vod_rise, start, level=0.1):
    """differential slew through mid-scale, the mean of a falling and a rising edge"""
    down = 2*level/(crossing_time(t_fall, vod_fall, -level, start, True)
                    - crossing_time(t_fall, vod_fall, level, start, True))
    up = 2*level/(crossing_time(t_rise, vod_rise, level, start, False)
                  - crossing_time(t_rise, vod_rise, -level, start, False))
    return {"sr": float((down + up)/2), "sr_down": float(down), "sr_up": float(up)}
