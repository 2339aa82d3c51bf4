"""Equations of the reference: diode, halving, self-cascode stages, VREF, box TC, noise."""

from __future__ import annotations

import numpy as np

K_Q = 8.617333262e-5       # Boltzmann constant over electron charge, V/K
T0_K = 273.15              # 0 C in kelvin


def thermal_voltage(temp_c):
    """VT = k*T/q, T in kelvin from temp_c in C."""
    return K_Q * (np.asarray(temp_c, dtype=float) + T0_K)


def diode_vd(i_d, i_s, njs, temp_c):
    """VD = njs * VT * ln(ID / IS(T))."""
    return njs * thermal_voltage(temp_c) * np.log(np.asarray(i_d, dtype=float) / i_s)


def diode_njs(vd1, i1, vd2, i2, temp_c):
    """njs = (VD2 - VD1) / (VT * ln(I2 / I1)): the diode law at two currents."""
    return (vd2 - vd1) / (thermal_voltage(temp_c) * np.log(i2 / i1))


def vctat(vd):
    """VCTAT = VD / 2: the halving pair."""
    return 0.5 * np.asarray(vd, dtype=float)


def stage_dv(m, rho, temp_c, kappa=0.0, tr_c=27.0):
    """dV_i = m_i(T) * VT * ln(1 + rho_i): one self-cascode stage, its slope factor
    m_i(T) = m_i * (1 + kappa_i * (T - Tr))."""
    t = np.asarray(temp_c, dtype=float)
    return m * (1.0 + kappa * (t - tr_c)) * thermal_voltage(t) * np.log1p(rho)


def stage_temp_fit(temp_c, dv, tr_c=27.0):
    """(c, b, d) of dV(T) = c + b*T + d*T*(T - Tr) through three or more (T, dV), least squares:
    b = m*(k/q)*ln(1 + rho), d/b = kappa, c the stage's 0 K intercept; T in kelvin."""
    t_k = np.asarray(temp_c, dtype=float) + T0_K
    if t_k.size < 3:
        raise ValueError("a stage's temperature law needs three temperatures")
    basis = np.column_stack([np.ones_like(t_k), t_k, t_k * (t_k - (tr_c + T0_K))])
    (c, b, d), *_ = np.linalg.lstsq(basis, np.asarray(dv, dtype=float), rcond=None)
    return c, b, d


def rho_code(rho0, f, n):
    """1 + rho_i(code) = (1 + rho_i0) * f_i**n: n of the stage's slices on, each multiplying
    (1 + rho) by the same factor f (the trim's sizing rule)."""
    return (1.0 + rho0) * np.power(f, n) - 1.0


def slices_on(code, first, count):
    """Slices of a stage (numbers first .. first+count-1) that are on at `code` (slice k on when
    code >= k)."""
    return np.clip(np.asarray(code) - first + 1, 0, count)


def vref(vd, stage_dvs):
    """VREF = VD/2 + sum_i dV_i."""
    return vctat(vd) + np.sum(stage_dvs, axis=0)


def diode_vd_temp(temp_c, v0_k, slope, gamma, tr_c=27.0):
    """VD(T) = V0 + s*T - gamma*(k/q)*T*ln(T/Tr): the diode law with IS(T) ~ T**XTI*exp(-Eg/(njs*k*T))
    and ID(T) ~ T**alpha, so that gamma = njs*(XTI - alpha); T in kelvin."""
    t_k = np.asarray(temp_c, dtype=float) + T0_K
    return v0_k + slope * t_k - gamma * K_Q * t_k * np.log(t_k / (tr_c + T0_K))


def diode_temp_fit(temp_c, vd, tr_c=27.0):
    """(V0, s, gamma) of diode_vd_temp through three or more (T, VD), least squares."""
    t_k = np.asarray(temp_c, dtype=float) + T0_K
    if t_k.size < 3:
        raise ValueError("the diode's temperature law needs three temperatures")
    basis = np.column_stack([np.ones_like(t_k), t_k, -K_Q * t_k * np.log(t_k / (tr_c + T0_K))])
    (v0, s, g), *_ = np.linalg.lstsq(basis, np.asarray(vd, dtype=float), rcond=None)
    return v0, s, g


def line(temp_c, v0_k, slope):
    """A straight line in absolute temperature: V = V0 + slope * T (V0 at 0 K)."""
    return v0_k + slope * (np.asarray(temp_c, dtype=float) + T0_K)


def line_fit(temp_c, v):
    """(V0 at 0 K, slope) of the least-squares line V = V0 + slope * T."""
    t_k = np.asarray(temp_c, dtype=float) + T0_K
    slope, v0 = np.polyfit(t_k, np.asarray(v, dtype=float), 1)
    return v0, slope


def box_tc_ppm(temps_c, v):
    """Box TC = (max V - min V) / (mean V * (Tmax - Tmin)) * 1e6, in ppm/C."""
    t = np.asarray(temps_c, dtype=float)
    v = np.asarray(v, dtype=float)
    return (v.max() - v.min()) / (v.mean() * (t.max() - t.min())) * 1e6


def noise_rms(freq, density, f_lo, f_hi):
    """sqrt(integral of density**2 df) from f_lo to f_hi, density in V/sqrt(Hz): the power density
    taken as a power law between neighbouring points (exact for flat and 1/f noise)."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if f_lo < f.min() * (1 - 1e-9) or f_hi > f.max() * (1 + 1e-9) or f_hi <= f_lo:
        raise ValueError(f"noise band {f_lo}..{f_hi} Hz outside the data's {f.min()}..{f.max()} Hz")
    if np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise ValueError("noise density: frequencies not rising or a density not positive")
    total = 0.0
    for fa, fb, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        a, b = max(fa, f_lo), min(fb, f_hi)
        if b <= a:
            continue
        alpha = np.log(sb / sa) / np.log(fb / fa)
        s_a = sa * (a / fa) ** alpha
        if abs(alpha + 1) < 1e-9:
            total += s_a * a * np.log(b / a)
        else:
            total += s_a * a / (alpha + 1) * ((b / a) ** (alpha + 1) - 1)
    return float(np.sqrt(total))
