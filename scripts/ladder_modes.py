# ----------------------------------------------------------------------------
# ladder_modes.py  decaying ladder modes and the check of their fits
# ----------------------------------------------------------------------------

import numpy as np

import ladder_design
import waveform

# Each fit is repeated with every pole z moved to z**(1 +- POLE_SHIFT), which
# scales decay rate and ringing frequency together.
POLE_SHIFT = 0.005

# The chopper flips every clock period, so the output repeats over two clock
# periods, and block fits take one free coefficient per sampling phase.
CHOPPER_PERIODS = 2


# ----------------------------------------------------------------------------
# Natural modes of the nominal ladder
# ----------------------------------------------------------------------------

def ladder_poles(caps_path, order=ladder_design.ORDER, clock=ladder_design.CLOCK_HZ):
    """Poles in z of the ideal ladder with the drawn capacitors.

    The output transfer function N(w)/D(w), w = 1/z, is fitted to the ladder
    equations at a few frequencies with D monic of the ladder's order, which
    is exact for exact data.
    """
    coefficients = ladder_design.coefficients_from_caps(ladder_design.read_caps(caps_path))
    frequency = np.linspace(0.0, 0.45, 4 * (order + 1)) * clock
    gain = ladder_design.node_gains(coefficients, frequency, clock)[2]
    w = np.exp(-2j * np.pi * frequency / clock)
    powers = np.vander(w, order + 1, increasing=True)
    matrix = np.hstack([powers, -gain[:, None] * powers[:, :order]])
    target = gain * w ** order
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    if np.max(np.abs(matrix @ solution - target)) > 1e-9 * np.max(np.abs(target)):
        raise waveform.MeasurementError(f"{caps_path}: the ladder response is not of order {order}")
    denominator = np.concatenate([solution[order + 1:], [1.0]])
    return 1.0 / np.roots(denominator[::-1])


def mode_columns(poles, periods):
    """Real basis of the decaying modes z**n, time n in clock periods.

    A conjugate pair gives two columns, a real pole one. Each mode also
    gets n z**n, its change with the pole to first order, so a circuit whose
    poles sit a little off the drawn ladder's (finite op-amp gain, strays)
    still fits, and the pole check sees only what is left at second order.
    """
    periods = np.asarray(periods, dtype=float)
    columns = []
    for pole in poles:
        if pole.imag < -1e-12:
            continue
        term = np.exp(np.log(complex(pole)) * periods)
        for part in (term, periods * term):
            columns.append(part.real)
            if pole.imag > 1e-12:
                columns.append(part.imag)
    return columns


# ----------------------------------------------------------------------------
# Fit over chopper-period blocks
# ----------------------------------------------------------------------------

def block_fit(samples, points_per_period, poles, tones=()):
    """Least-squares fit of uniform samples, phase by phase.

    The samples are cut into blocks of one chopper period. At each sampling
    phase the fit takes a constant, the decaying modes and every tone, each
    with a coefficient of its own. A tone is (first block, blocks, cycles,
    orders): cos and sin of each order of a tone of whole cycles over its
    blocks, zero elsewhere. A phase shift only rotates each pair, so one
    basis at the block starts serves every phase. Returns the settled level
    averaged over the phases, the samples less the fitted modes, the
    complex amplitude (peak, on the DFT convention of the tone's blocks) of
    each tone and order, and what the fit leaves, a row per block.
    """
    samples = np.asarray(samples, dtype=float)
    span = CHOPPER_PERIODS * points_per_period
    if len(samples) % span:
        raise waveform.MeasurementError("the fit does not span a whole number of chopper periods")
    blocks = np.reshape(samples, (-1, span))
    count = len(blocks)
    modes = mode_columns(poles, CHOPPER_PERIODS * np.arange(count))
    columns = [np.ones(count)] + modes
    for first, length, cycles, orders in tones:
        if first < 0 or first + length > count:
            raise waveform.MeasurementError("a tone lies outside the fitted span")
        inside = (np.arange(count) >= first) & (np.arange(count) < first + length)
        angle = 2 * np.pi * cycles * (np.arange(count) - first) / length
        for order in orders:
            columns += [np.where(inside, np.cos(order * angle), 0.0), np.where(inside, np.sin(order * angle), 0.0)]
    basis = np.column_stack(columns)
    if basis.shape[1] >= count:
        raise waveform.MeasurementError(f"{count} chopper periods cannot carry a fit of {basis.shape[1]} terms")
    coefficients, *_ = np.linalg.lstsq(basis, blocks, rcond=None)

    mode_rows = slice(1, 1 + len(modes))
    settled = blocks - basis[:, mode_rows] @ coefficients[mode_rows]

    amplitudes = []
    row = 1 + len(modes)
    phase = np.arange(span) / span
    for first, length, cycles, orders in tones:
        found = []
        for order in orders:
            phasor = coefficients[row] - 1j * coefficients[row + 1]
            found.append(complex(np.mean(phasor * np.exp(-2j * np.pi * order * cycles * phase / length))))
            row += 2
        amplitudes.append(found)
    return {
        "level": float(coefficients[0].mean()),
        "settled": settled.ravel(),
        "amplitudes": amplitudes,
        "residual": blocks - basis @ coefficients,
    }


# ----------------------------------------------------------------------------
# Pole check
# ----------------------------------------------------------------------------

def shifted_poles(poles, shift):
    return np.exp(np.log(np.asarray(poles, dtype=complex)) * (1 + shift))


def pole_spread(measure, poles):
    """Figures of measure(poles), and the largest absolute change of each
    when the poles move by POLE_SHIFT either way."""
    nominal = measure(poles)
    spread = dict.fromkeys(nominal, 0.0)
    for shift in (POLE_SHIFT, -POLE_SHIFT):
        moved = measure(shifted_poles(poles, shift))
        for name in nominal:
            spread[name] = max(spread[name], abs(moved[name] - nominal[name]))
    return nominal, spread


def check_spreads(rows):
    """Fail naming every (figure, spread, bound, unit) whose spread exceeds its bound."""
    failed = [f"{figure} moves by {spread:.3g} {unit} against a bound of {bound:g} {unit}"
              for figure, spread, bound, unit in rows if not spread <= bound]
    if failed:
        raise waveform.MeasurementError(
            f"the decaying-mode fit fails its check with the poles moved by {100 * POLE_SHIFT:g}%: "
            + "; ".join(failed))
