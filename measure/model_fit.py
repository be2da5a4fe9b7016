"""Fits that turn the block simulations into the parameters of the Verilog-A model."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import i0e

from measure.errors import MeasureError
from measure.waveform import read_wrdata

BOLTZMANN_OVER_Q = 8.617333262e-5
NODES = ["d1", "d2", "g1", "g2", "s1", "s2", "cm"]


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# tables

def read_table(path, scale, columns, min_points=2):
    """Read an ngspice wrdata table whose first column is `scale`, keyed by the names asked for."""
    return read_wrdata(path, columns, min_points, scale)


def read_admittance_column(path):
    """One column of the admittance matrix: the complex current into the network at each held node.

    The file holds the currents of the holding sources, real and imaginary part of each,
    and a source's current is counted into its positive terminal, so the sign is turned.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if len(lines) != 2:
        raise MeasureError(f"{path}: one frequency expected, found {len(lines) - 1} rows")
    names = lines[0].split()
    expected = ["frequency"] + [f"i(v{node})" for node in NODES for _ in (0, 1)]
    if [name.lower() for name in names] != expected:
        raise MeasureError(f"{path}: columns {names} are not the held nodes {NODES}")
    try:
        values = np.array([float(field) for field in lines[1].split()])
    except ValueError as error:
        raise MeasureError(f"{path}: cannot be parsed ({error})") from None
    if values.size != len(expected) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {values.size} values, {len(expected)} expected")
    currents = values[1::2] + 1j * values[2::2]
    return values[0], -currents


# pair

def ekv(v, ut):
    return np.log1p(np.exp(np.minimum(v / (2 * ut), 80.0))) ** 2


def drain_swing(vds, knee=0.05):
    """Vds above a soft knee at zero, so that the drain's pull never turns the current round."""
    return knee * np.log1p(np.exp(np.minimum(vds / knee, 80.0)))


def drain_current(params, vg, vs, vd, ut):
    """EKV drain current with the source and drain weighed by n and the gate slope m.

    In plain EKV m equals n. Kept apart, gms is exactly n gm at every bias, while m
    follows the gate's own slope, which the kit's device makes steeper in moderate inversion.
    The drain's own pull is a linear modulation, lam per volt of Vds.
    """
    forward = (vg - params["vt0"] - params["n"] * vs) / params["m"]
    reverse = (vg - params["vt0"] - params["n"] * vd) / params["m"]
    modulation = 1 + params.get("lam", 0.0) * drain_swing(vd - vs)
    return params["is_spec"] * (ekv(forward, ut) - ekv(reverse, ut)) * modulation


def fit_pair(vg, vs, vd, current, ut, floor=1e-10, ceiling=None, centre=None, spread=2.0, lam=0.0):
    """EKV fit of a drain current swept on the gate and on the source, the drain held.

    Points outside `floor` to `ceiling` are left out, and the fit is on the logarithm,
    so weak and moderate inversion weigh alike. With `centre` given, points within about
    e**spread of that current weigh up to five times more, so the small signal at the
    operating point comes out close while the large-signal shape is kept. The drain's
    pull `lam` comes from a drain step and is held in the fit.
    """
    vg, vs, current = (np.asarray(value, float) for value in (vg, vs, current))
    if not vg.size == vs.size == current.size or vg.size < 8:
        raise MeasureError(f"pair transfer: {vg.size} gate and {vs.size} source voltages for {current.size} currents")
    if not np.all(np.isfinite(current)):
        raise MeasureError("pair transfer: a current is not finite")
    ceiling = ceiling if ceiling is not None else current.max()
    used = (current > floor) & (current <= ceiling)
    if used.sum() < 8:
        raise MeasureError(f"pair transfer: only {used.sum()} points between {floor:g} and {ceiling:g} A")
    overdrive = vg[used] - vs[used]

    def unpack(x):
        return {"is_spec": math.exp(x[0]), "vt0": float(x[1]), "n": float(x[2]), "m": float(x[3]), "lam": lam}

    weight = np.ones(used.sum())
    if centre is not None:
        weight += 4 * np.exp(-0.5 * (np.log(current[used] / centre) / spread) ** 2)

    def residual(x):
        return weight * (np.log(drain_current(unpack(x), vg[used], vs[used], vd, ut)) - np.log(current[used]))

    start = [math.log(1e-6), float(np.median(overdrive)), 1.3, 1.3]
    result = least_squares(residual, start, bounds=([-40, -1, 0.8, 0.8], [0, 2, 4, 4]))
    if not result.success:
        raise MeasureError(f"pair transfer: the fit did not converge ({result.message})")
    params = unpack(result.x)
    params["rms_log_error"] = float(np.sqrt(np.mean((result.fun / weight) ** 2)))
    if params["rms_log_error"] > 0.3:
        raise MeasureError(f"pair transfer: the EKV curve misses the points by {params['rms_log_error']:.2f} rms in log")
    return params


def pair_small_signal(params, vg, vs, vd, ut, step=1e-4):
    """Gate, source and drain transconductances of the fitted pair device at one bias."""
    def current(g, s, d):
        return float(drain_current(params, np.array(g), np.array(s), np.array(d), ut))
    gm = (current(vg + step, vs, vd) - current(vg - step, vs, vd)) / (2 * step)
    gms = -(current(vg, vs + step, vd) - current(vg, vs - step, vd)) / (2 * step)
    gmd = (current(vg, vs, vd + step) - current(vg, vs, vd - step)) / (2 * step)
    return gm, gms, gmd


# passive network

PASSIVE = ["cc", "cg", "cgs", "cgd", "crb", "csb", "gsb", "cs", "cd", "gd", "cx", "gx", "cravg", "cbyp", "ccm"]
SCALE = {name: (1e-9 if name.startswith("g") else 1e-12) for name in PASSIVE}


def network_admittance(params, omega, sections=3):
    """Admittance matrix of the model's core at the held nodes, in the order of NODES.

    `params` holds the passive elements, the resistors rb, rs and ravg, the pair's
    gm, gms and gmd, and the load's transconductance to the common mode, gload.
    The distributed lines are cut into `sections` as in the Verilog-A model.
    """
    names = list(NODES)
    inner = []
    for side in ("1", "2"):
        inner += [f"b{side}_{k}" for k in range(1, sections)]
        inner += [f"a{side}_{k}" for k in range(1, sections)]
    names += inner
    index = {name: k for k, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)), complex)
    jw = 1j * omega

    def between(a, b, y):
        i, j = index[a], index[b]
        matrix[i, i] += y
        matrix[j, j] += y
        matrix[i, j] -= y
        matrix[j, i] -= y

    def ground(a, y):
        matrix[index[a], index[a]] += y

    def line(a, b, prefix, resistance, capacitance):
        chain = [a] + [f"{prefix}_{k}" for k in range(1, sections)] + [b]
        for left, right in zip(chain, chain[1:]):
            between(left, right, sections / resistance)
            ground(left, jw * capacitance / sections / 2)
            ground(right, jw * capacitance / sections / 2)

    for side, other in (("1", "2"), ("2", "1")):
        d, g, s = f"d{side}", f"g{side}", f"s{side}"
        line(d, g, f"b{side}", params["rb"], params["crb"])
        line(d, "cm", f"a{side}", params["ravg"], params["cravg"])
        between(d, f"g{other}", jw * params["cc"])
        ground(g, jw * params["cg"])
        between(g, s, jw * params["cgs"])
        between(g, d, jw * params["cgd"])
        ground(s, jw * params["csb"] + params["gsb"])
        ground(d, jw * params["cd"] + params["gd"])
        between(d, "cm", jw * params["cbyp"])

        # pair device from drain to source, and the load's pull from the common mode
        for row, sign in ((d, 1), (s, -1)):
            matrix[index[row], index[g]] += sign * params["gm"]
            matrix[index[row], index[s]] -= sign * params["gms"]
            matrix[index[row], index[d]] += sign * params["gmd"]
        matrix[index[d], index["cm"]] += params["gload"]

    between("s1", "s2", jw * params["cs"] + 1 / params["rs"])
    between("d1", "d2", jw * params["cx"] + params["gx"])
    ground("cm", jw * params["ccm"])

    held = len(NODES)
    outer, coupling_out = matrix[:held, :held], matrix[:held, held:]
    coupling_in, internal = matrix[held:, :held], matrix[held:, held:]
    return outer - coupling_out @ np.linalg.solve(internal, coupling_in)


def symmetric_part(matrix):
    """The part of an admittance matrix that is the same with the two sides swapped.

    The squarer's latch leaves one side of its input pair on at rest, which gives the
    pins a small difference and a non-reciprocal coupling that a symmetric core can't
    hold. Both cancel in the differential impedance.
    """
    swap = [NODES.index(name) for name in ("d2", "d1", "g2", "g1", "s2", "s1", "cm")]
    return (matrix + matrix[np.ix_(swap, swap)]) / 2


def fit_network(measured, omega, fixed):
    """Passive elements that make the model's admittance matrix match the symmetric part of the measured one.

    Real and imaginary parts are weighed by the size of their row's diagonal, so the
    losses at the pins count although 12 pF dominates there. The pins' entries in the
    common-mode column are left out, because the loads' pull through the common-mode
    loop rolls off near 32.768 kHz while the model keeps its DC value, and the loop
    does not act in the differential mode.
    """
    measured = np.asarray(measured, complex)
    if measured.shape != (len(NODES), len(NODES)) or not np.all(np.isfinite(measured)):
        raise MeasureError(f"admittance matrix: shape {measured.shape}, {len(NODES)} x {len(NODES)} expected")
    target = symmetric_part(measured)
    diagonal = np.diag(target)
    if np.any(np.abs(diagonal.real) == 0) or np.any(np.abs(diagonal.imag) == 0):
        raise MeasureError("admittance matrix: a node has no admittance of its own")
    real_weight = 1 / np.abs(diagonal.real)[:, None]
    imag_weight = 1 / np.abs(diagonal.imag)[:, None]
    used = np.ones(target.shape, bool)
    used[[NODES.index("d1"), NODES.index("d2")], NODES.index("cm")] = False

    def unpack(x):
        params = dict(fixed)
        params.update({name: value * SCALE[name] for name, value in zip(PASSIVE, x)})
        return params

    def residual(x):
        error = network_admittance(unpack(x), omega) - target
        return np.concatenate([(error.real * real_weight)[used], (error.imag * imag_weight)[used]])

    start = np.ones(len(PASSIVE))
    result = least_squares(residual, start, bounds=(0, np.inf), x_scale=10.0, max_nfev=20000)
    if not result.success:
        raise MeasureError(f"admittance matrix: the fit did not converge ({result.message})")
    params = {name: value * SCALE[name] for name, value in zip(PASSIVE, result.x)}
    params["rms_relative_error"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return params


# regulator

def boost_static(amplitude, params, ut):
    """Tail reference current against peak differential amplitude, for the model's detector.

    Each pin swings half the amplitude, and the hold rises by nf UT ln I0(a/(nf UT)).
    """
    x = np.asarray(amplitude, float) / 2 / (params["nf"] * ut)
    # ln I0(x), written to stay finite for large x
    rise = params["nf"] * ut * (np.log(i0e(x)) + x)
    return params["ibase"] + params["iboost"] / (1 + np.exp((rise - params["h0"]) / (params["nc"] * ut)))


BOOST = ["ibase", "iboost", "h0", "nc", "nf"]


def fit_boost(amplitude, current, ut, held=None):
    """Fit the detector and comparator to tail reference currents at a set of amplitudes.

    Parameters named in `held` keep the values given there, for a second mode of the
    regulator that shares the base and the detector with the first.
    """
    held = dict(held or {})
    if set(held) - set(BOOST):
        raise MeasureError(f"boost: {', '.join(sorted(set(held) - set(BOOST)))} can't be held")
    amplitude = np.asarray(amplitude, float)
    current = np.asarray(current, float)
    if amplitude.size != current.size or amplitude.size < 6:
        raise MeasureError(f"boost: {amplitude.size} amplitudes for {current.size} currents")
    if current.min() <= 0:
        raise MeasureError("boost: a tail reference current is not positive")
    order = np.argsort(amplitude)
    if np.any(np.diff(current[order]) > 0.02 * current.max()):
        raise MeasureError("boost: the tail reference rises with the amplitude")
    span = current.max() - current.min()
    if span < 0.1 * current.max():
        raise MeasureError("boost: the tail reference hardly moves with the amplitude")

    # currents in nA, so that every free parameter is of order one
    scale = {"ibase": 1e-9, "iboost": 1e-9, "h0": 1.0, "nc": 1.0, "nf": 1.0}
    start = {"ibase": current.min() * 1e9 * 0.9, "iboost": span * 1e9 * 1.1, "h0": 0.05, "nc": 1.5, "nf": 1.5}
    lower = {"ibase": 0, "iboost": 0, "h0": -0.5, "nc": 0.3, "nf": 0.5}
    upper = {"ibase": 100, "iboost": 100, "h0": 1.0, "nc": 10, "nf": 5}
    free = [name for name in BOOST if name not in held]

    def unpack(x):
        return {**held, **{name: value * scale[name] for name, value in zip(free, x)}}

    def residual(x):
        return (boost_static(amplitude, unpack(x), ut) - current) / current.max()

    result = least_squares(residual, [start[name] for name in free],
                           bounds=([lower[name] for name in free], [upper[name] for name in free]))
    if not result.success:
        raise MeasureError(f"boost: the fit did not converge ({result.message})")
    params = unpack(result.x)
    params["rms_relative_error"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return params


def hold_decay(time, params, ut, start_amplitude, hold_rate):
    """Tail reference current after the pins stop at time zero, from the detector's settled hold.

    With the pins at rest the hold obeys dh/dt = k (exp(-h/(nf UT)) - 1), whose solution
    is exp(u) - 1 = (exp(u0) - 1) exp(-k t/(nf UT)) with u = h/(nf UT).
    """
    scale = params["nf"] * ut
    x = start_amplitude / 2 / scale
    u0 = np.log(i0e(x)) + x
    u = np.log1p(np.expm1(u0) * np.exp(-hold_rate * np.asarray(time, float) / scale))
    return params["ibase"] + params["iboost"] / (1 + np.exp((u * scale - params["h0"]) / (params["nc"] * ut)))


def _response(time, value, what):
    """A response that starts at time zero, as arrays, or an error naming `what`."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size != value.size or time.size < 10:
        raise MeasureError(f"{what}: {time.size} times for {value.size} values")
    if not np.all(np.isfinite(value)) or time[0] != 0 or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{what}: time must start at zero and rise, and every value be finite")
    return time, value


def fit_hold_rate(time, current, params, ut, start_amplitude):
    """Discharge rate of the hold (V/s) from the tail reference current once the pins stop."""
    time, current = _response(time, current, "hold decay")
    if current[-1] - current[0] < 0.1 * current[-1]:
        raise MeasureError("hold decay: the tail reference does not recover once the pins stop")

    def residual(x):
        return (hold_decay(time, params, ut, start_amplitude, math.exp(x[0])) - current) / current[-1]

    result = least_squares(residual, [math.log(1e4)], bounds=([0], [30]))
    if not result.success:
        raise MeasureError(f"hold decay: the fit did not converge ({result.message})")
    return math.exp(result.x[0]), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_first_order(time, value):
    """Final step and time constant of a first-order rise that starts at time zero from zero."""
    time, value = _response(time, value, "step")
    final = value[-1]
    if final == 0 or abs(final) < 10 * np.abs(value[:2]).max() or np.any(value[-5:] * np.sign(final) < 0):
        raise MeasureError("step: no clear step in the response")

    def residual(x):
        return (x[0] * -np.expm1(-time / x[1]) - value) / abs(final)

    guess = time[np.argmin(np.abs(value - 0.632 * final))]
    result = least_squares(residual, [final, max(guess, time[1])], bounds=([-np.inf, time[1] / 10], [np.inf, time[-1] * 10]))
    if not result.success:
        raise MeasureError(f"step: the fit did not converge ({result.message})")
    return float(result.x[0]), float(result.x[1]), float(np.sqrt(np.mean(result.fun ** 2)))
