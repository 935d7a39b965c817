import numpy as np


def interp_log(f, y, at):
    return float(np.interp(np.log(at), np.log(f), y))


def first_crossing(x, y, level):
    """x where y first falls through level, linear in y and log in x"""
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no crossing of {level:g}")
    k = below[0]
    share = (y[k - 1] - level)/(y[k - 1] - y[k])
    return float(np.exp(np.log(x[k - 1]) + share*(np.log(x[k]) - np.log(x[k - 1]))))


def two_pole(f, a0, fp1, fp2, fz):
    s = 2j*np.pi*f
    return a0*(1 + s/(2*np.pi*fz))/((1 + s/(2*np.pi*fp1))*(1 + s/(2*np.pi*fp2)))


def fit_open_loop(f, a, low=1/20, high=1/2):
    """a0, fp1, fp2 and fz of a0 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)), fz < 0 in the right half plane

    a0 and fp1 come from the low-frequency response. The second pole and the zero are fitted
    between low and high times the unity-gain frequency, where the gain of -2 loop crosses unity,
    because the poles above the crossover that they leave out would otherwise pull them there.
    """
    f = np.asarray(f, float)
    a = np.asarray(a, complex)
    mag = np.abs(a)
    a0 = float(np.mean(mag[f <= 10]))
    fp1 = first_crossing(f, mag, a0/np.sqrt(2))
    fu = first_crossing(f, mag, 1.0)
    band = (f > low*fu) & (f < high*fu)
    if np.count_nonzero(band) < 4:
        raise ValueError("too few points around the crossover")
    s = 2j*np.pi*f[band]
    rest = a[band]*(1 + s/(2*np.pi*fp1))/a0

    # first guess, linear in 1/wp2 and 1/wz
    weight = 1/np.abs(rest)
    lhs = np.column_stack([-s*rest, s])*weight[:, None]
    rhs = (rest - 1)*weight
    b, c = np.linalg.lstsq(np.vstack([lhs.real, lhs.imag]), np.concatenate([rhs.real, rhs.imag]),
                           rcond=None)[0]
    if b <= 0:
        raise ValueError("second pole fitted in the right half plane")

    # then on the log of the response, in log wp2 and 1/wz
    target = np.log(rest)

    def residual(x):
        r = np.log((1 + s*x[1])/(1 + s*np.exp(-x[0]))) - target
        return np.concatenate([r.real, np.angle(np.exp(1j*r.imag))])

    x = np.array([-np.log(b), c])
    damping = 1e-3
    cost = np.sum(residual(x)**2)
    for _ in range(100):
        r = residual(x)
        jac = np.empty((r.size, 2))
        for k, step in enumerate((1e-6, 1e-6*max(abs(x[1]), 1e-15))):
            shifted = x.copy()
            shifted[k] += step
            jac[:, k] = (residual(shifted) - r)/step
        normal = jac.T@jac
        delta = np.linalg.solve(normal + damping*np.diag(np.diag(normal)), -jac.T@r)
        trial_cost = np.sum(residual(x + delta)**2)
        if trial_cost < cost:
            x, cost = x + delta, trial_cost
            damping = max(damping/10, 1e-9)
        else:
            damping *= 10
            if damping > 1e6:
                break
    fp2 = float(np.exp(x[0])/(2*np.pi))
    fz = float(1/(2*np.pi*x[1])) if x[1] != 0 else 1e15
    return {"a0": a0, "fp1": fp1, "fp2": fp2, "fz": fz}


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
