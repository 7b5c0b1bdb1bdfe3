import math
import os

import numpy as np

from . import kit


class TouchstoneError(ValueError):
    """A Touchstone file is missing, unreadable or not a two-port."""


# touchstone

def write_s2p(path, freqs, s, z0=50.0, comment=""):
    """Write S (shape (nfreq, 2, 2)) as a Touchstone v1 file, RI format, Hz."""
    s = np.asarray(s, dtype=complex).reshape(-1, 2, 2)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if len(freqs) != s.shape[0]:
        raise ValueError(f"{path}: {len(freqs)} frequencies for {s.shape[0]} S matrices")
    with open(path, "w") as f:
        for c in (comment.splitlines() if comment else []):
            f.write(f"! {c}\n")
        f.write(f"# Hz S RI R {z0:g}\n")
        for fr, m in zip(freqs, s):
            # Touchstone two-port order: S11 S21 S12 S22
            vals = [m[0, 0], m[1, 0], m[0, 1], m[1, 1]]
            f.write(f"{fr:.10e} " + " ".join(f"{v.real:.10e} {v.imag:.10e}" for v in vals) + "\n")


def read_s2p(path):
    """Read a two-port Touchstone file with scikit-rf. A missing, empty or garbled file raises
    TouchstoneError with the file's name."""
    import skrf
    if not os.path.isfile(path):
        raise TouchstoneError(f"Touchstone file missing: {path}")
    if os.path.getsize(path) == 0:
        raise TouchstoneError(f"Touchstone file empty: {path}")
    try:
        net = skrf.Network(path)
    except Exception as e:  # scikit-rf raises several types for a bad file
        raise TouchstoneError(f"Touchstone file garbled: {path}: {type(e).__name__}: {e}") from None
    if net.nports != 2:
        raise TouchstoneError(f"Touchstone file {path}: {net.nports} ports, expected 2")
    if net.s.shape[0] < 1 or not np.all(np.isfinite(net.s)):
        raise TouchstoneError(f"Touchstone file garbled: {path}: no finite S data")
    return net


# gain and stability

def rollett(s):
    """Rollett K and |Delta| of one 2x2 S matrix."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def gmax(s):
    """G of the sizing: MAG = |S21/S12|(K - sqrt(K^2 - 1)) where K >= 1, else MSG = |S21/S12|.
    Returns (G, K, kind) with kind 'MAG' or 'MSG'."""
    k, _ = rollett(s)
    msg = abs(s[1, 0] / s[0, 1])
    if k >= 1:
        return msg * (k - math.sqrt(k * k - 1)), k, "MAG"
    return msg, k, "MSG"


# noise

def db(x):
    return 10 * math.log10(x)


def undb(x_db):
    return 10 ** (x_db / 10)


def noise_measure(nfmin_db, g_db):
    """M = (10^(NFmin/10) - 1)/(1 - 10^(-G/10)) ("An Ultra-Low-Power 24 GHz Low-Noise Amplifier
    Using 0.13 um CMOS Technology", section II-A, eq. 1). G must exceed 0 dB."""
    if g_db <= 0:
        raise ValueError(f"noise measure needs G > 0 dB, got {g_db} dB")
    return (undb(nfmin_db) - 1) / (1 - undb(-g_db))


def f_from_params(ys, fmin, rn, yopt):
    """F at source admittance ys: F = Fmin + Rn/Gs*|Ys - Yopt|^2 (linear F)."""
    ys = np.asarray(ys, dtype=complex)
    if np.any(ys.real <= 0):
        raise ValueError("source conductance must be positive")
    return fmin + rn / ys.real * np.abs(ys - yopt) ** 2


def nf_db_from_params(zs, nfmin_db, rn, zopt):
    """NF (dB) at source impedance zs from NFmin (dB), Rn (ohm) and Zopt (ohm)."""
    return db(float(f_from_params(1 / complex(zs), undb(nfmin_db), rn, 1 / complex(zopt))))


def friis(stages):
    """Cascade NF: stages is a list of (F, G_available), linear; returns total F."""
    f_tot, g_acc = 0.0, 1.0
    for i, (f, g) in enumerate(stages):
        f_tot += f if i == 0 else (f - 1) / g_acc
        g_acc *= g
    return f_tot


def f_from_noise(total, source):
    """F from the output noise densities (V/sqrt(Hz)) of the whole circuit and of the source
    resistor alone, the source held at 290 K."""
    if not (source > 0 and total >= source):
        raise ValueError(f"bad noise densities: total {total}, source {source}")
    return (total / source) ** 2


def fit_noise_params(ys, f):
    """Least-squares fit of F(Ys) = Fmin + Rn/Gs*|Ys - Yopt|^2 to F measured at source
    admittances ys (at least 4, linear F). Returns dict fmin, rn, yopt, rms (relative residual).

    Start: the form is linear in (Rn, Fmin - 2 Rn Gopt, -2 Rn Bopt, Rn |Yopt|^2) once multiplied
    by Gs; then scipy's least_squares refines on the relative error of F."""
    from scipy.optimize import least_squares
    ys = np.asarray(ys, dtype=complex)
    f = np.asarray(f, dtype=float)
    if len(ys) < 4 or len(ys) != len(f):
        raise ValueError(f"noise fit needs at least 4 source admittances, got {len(ys)}")
    gs, bs = ys.real, ys.imag
    a = np.column_stack([gs ** 2 + bs ** 2, gs, bs, np.ones_like(gs)]) / f[:, None]
    x, *_ = np.linalg.lstsq(a, gs, rcond=None)  # rows scaled by 1/F: relative weighting
    rn = x[0]
    bo = -x[2] / (2 * rn)
    go = math.sqrt(max(x[3] / rn - bo * bo, 1e-30))
    fmin = x[1] + 2 * rn * go

    def resid(p):
        return (f_from_params(ys, p[0], p[1], complex(p[2], p[3])) - f) / f
    p0 = np.array([fmin, rn, go, bo])
    sol = least_squares(resid, p0, x_scale=np.abs(p0) + 1e-12, xtol=1e-14, ftol=1e-14)
    fmin, rn, go, bo = sol.x
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if not (fmin >= 1 - 1e-6 and rn > 0 and go > 0):
        raise ValueError(f"noise fit failed: Fmin {fmin}, Rn {rn}, Gopt {go}")
    return {"fmin": float(fmin), "rn": float(rn), "yopt": complex(go, bo), "rms": rms}


def source_points(zc, n=8):
    """Source impedances for the noise fit, spread around a centre zc in the admittance plane:
    the centre, then n - 1 points on a circle of radius 0.6*|Yc| about Yc, kept at Gs > 0."""
    yc = 1 / complex(zc)
    r = 0.6 * abs(yc)
    pts = [yc]
    for k in range(n - 1):
        y = yc + r * np.exp(2j * math.pi * (k + 0.5) / (n - 1))
        if y.real <= 0.05 * abs(yc):
            y = complex(0.05 * abs(yc) + abs(y.real), y.imag)
        pts.append(y)
    return [1 / y for y in pts]


def kelvin(temp_c):
    return temp_c + 273.15


def sp_f_to_290(f_sp, temp_c=kit.TEMP_C):
    """ngspice's .sp noise figure takes the circuit temperature as reference; refer it to 290 K:
    F290 = 1 + (Fsp - 1)*T/290."""
    return 1 + (f_sp - 1) * kelvin(temp_c) / kit.T0


def sp_rn_to_290(rn_sp, temp_c=kit.TEMP_C):
    """ngspice's .sp Rn is normalised to the circuit temperature; refer it to 290 K:
    Rn290 = Rn_sp*T/290 (the excess-noise term of F scales as the reference temperature)."""
    return rn_sp * kelvin(temp_c) / kit.T0
