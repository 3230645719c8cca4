#!/usr/bin/env python3
# ============================================================================
# noise_figures.py   Decision noise at the converter input from the noise bench
# ============================================================================
import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23

# Frequency grids of bench/noise.sp: first, last, points per decade
NOISE_GRID = (1e3, 100e9, 20)
RAMP_GRID = (100.0, 1e9, 200)

# Clock of 32 MHz and the ramp to the mid-scale crossing
CLOCK_PERIOD = 31.25e-9
RAMP_TIME = 128 * CLOCK_PERIOD
RAMP_FLAT_ABOVE = 1e6

# The auto-zero opens two periods before a conversion ramp is released. A
# calibration ramp from trial code 8 up, which holds the deck's code 12, is
# released on the falling edge half a period later, so that longer interval
# is taken.
RESET_INTERVAL = 2.5 * CLOCK_PERIOD

# Held input sampled at 190 ns of the coupling transient
SAMPLE_TIME = 190e-9

# Checks
COUPLING_TOLERANCE = 0.05
TOTAL_TOLERANCE = 0.005
WEIGHT_PHASE_LIMIT = 1e-3

# Referred to the calibration and to a conversion
GAIN_PCT_PER_MV = 0.2
LSB_UV = 1e6 / 256

SPECTRA = {
    "hold": ("hold.dat", ("onoise_spectrum",), NOISE_GRID),
    "autozero_x": ("autozero_x.dat", ("onoise_spectrum",), NOISE_GRID),
    "autozero_c": ("autozero_c.dat", ("onoise_spectrum",), NOISE_GRID),
    "autozero_r": ("autozero_r.dat", ("onoise_spectrum",), NOISE_GRID),
    "autozero_xc": ("autozero_xc.dat", ("onoise_spectrum",), NOISE_GRID),
    "autozero_xr": ("autozero_xr.dat", ("onoise_spectrum",), NOISE_GRID),
    "autozero_cr": ("autozero_cr.dat", ("onoise_spectrum",), NOISE_GRID),
    "preamp": ("preamp.dat", ("onoise_spectrum", "inoise_spectrum"), NOISE_GRID),
    "ramp": ("ramp.dat", ("onoise_spectrum",), RAMP_GRID),
    "reset": ("reset.dat", ("onoise_spectrum",), NOISE_GRID),
}

SCALARS = (
    "weight_c", "weight_c_imag", "weight_r", "weight_r_imag",
    "held_plus", "held_minus", "swap_plus", "swap_minus",
    "ramp_plus", "ramp_minus", "ramp_step", "sample_time",
    "resistance", "kelvin", "rt_density",
) + tuple(f"{name}_total" for name in SPECTRA)


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_scalars(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            try:
                value = float(text)
            except ValueError:
                raise NoiseError(f"{path}:{number}: unreadable line '{line}'") from None
            if not equals or not name or not math.isfinite(value):
                raise NoiseError(f"{path}:{number}: unreadable line '{line}'")
            values[name] = value
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    return values


def check_grid(path, frequency, grid):
    first, last, per_decade = grid
    points = round(per_decade * math.log10(last / first)) + 1
    expected = first * 10.0 ** (np.arange(points) / per_decade)
    if len(frequency) != points or not np.allclose(frequency, expected, rtol=1e-6):
        raise NoiseError(f"{path}: frequencies are not {per_decade} a decade from {first:g} to {last:g} Hz")


def read_spectrum(path, columns, grid):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["frequency", *columns]:
            raise NoiseError(f"{path}: columns {header} are not frequency, {', '.join(columns)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable row ({error})") from None
    if table.shape[1] != len(columns) + 1:
        raise NoiseError(f"{path}: {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: negative or non-finite values")
    check_grid(path, table[:, 0], grid)
    return {name: table[:, index] for index, name in enumerate(("frequency", *columns))}


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
def integrate(frequency, power):
    """Area under a power density, by trapezoids on a log frequency axis."""
    height = power * frequency
    return float(np.sum(np.diff(np.log(frequency)) * (height[1:] + height[:-1]) / 2))


def check_total(name, frequency, density, total):
    """The spectrum must be the one whose total its own run printed."""
    area = math.sqrt(integrate(frequency, density ** 2))
    if not total > 0 or abs(area / total - 1) > TOTAL_TOLERANCE:
        raise NoiseError(f"{name}: spectrum gives {area:.4g} V rms, its run {total:.4g} V rms")


def frozen_charge_power(x, c, r, xc, xr, cr, weight_c, weight_r):
    """Power density of x - weight_c c - weight_r r, from those of x, c, r
    and of their pairwise sums."""
    cross_xc = (xc - x - c) / 2
    cross_xr = (xr - x - r) / 2
    cross_cr = (cr - c - r) / 2
    power = (x + weight_c ** 2 * c + weight_r ** 2 * r
             - 2 * weight_c * cross_xc - 2 * weight_r * cross_xr
             + 2 * weight_c * weight_r * cross_cr)
    scale = x + weight_c ** 2 * c + weight_r ** 2 * r
    if np.any(power < -1e-6 * scale):
        raise NoiseError("the weighted spectrum is negative, so the sums do not belong to x, c and r")
    return np.maximum(power, 0.0)


def ramp_weight(frequency, ramp_time=RAMP_TIME):
    """Difference between the ramp's start and its crossing, 4 sin^2(pi f T).
    Where the grid is coarser than the ripple it takes its mean of 2."""
    weight = 4 * np.sin(np.pi * frequency * ramp_time) ** 2
    return np.where(frequency < RAMP_FLAT_ABOVE, weight, 2.0)


def interval_weight(frequency, interval):
    """Change of a stationary noise over interval, 4 sin^2(pi f interval),
    averaged over the cell that each point holds in the log-axis trapezoids.
    The mean tends to 2 where a cell spans many ripples."""
    if not interval > 0:
        raise NoiseError(f"interval {interval:.4g} s is not positive")
    edges = np.sqrt(frequency[1:] * frequency[:-1])
    low = np.concatenate((frequency[:1], edges))
    high = np.concatenate((edges, frequency[-1:]))
    phase = 2 * np.pi * interval
    width = phase * (high - low)
    exact = 4 * np.sin(np.pi * frequency * interval) ** 2
    wide = width > 1e-3
    mean = 2 - 2 * (np.sin(phase * high) - np.sin(phase * low)) / np.where(wide, width, 1.0)
    return np.where(wide, mean, exact)


def couplings(values):
    """Preamplifier input per held input (swap) and per ramp difference."""
    if abs(values["sample_time"] - SAMPLE_TIME) > 1e-12:
        raise NoiseError(f"coupling transient sampled at {values['sample_time']:.4g} s, not {SAMPLE_TIME:.4g} s")
    held = values["held_plus"] - values["held_minus"]
    if held == 0 or values["ramp_step"] == 0:
        raise NoiseError("coupling transient moved neither the held input nor the ramp")
    swap = -(values["swap_plus"] - values["swap_minus"]) / held
    ramp = (values["ramp_plus"] + values["ramp_minus"]) / (2 * values["ramp_step"])
    check_coupling(swap, ramp)
    return swap, ramp


def check_coupling(swap, ramp):
    if not (swap > 0 and ramp > 0) or abs(swap / ramp - 1) > COUPLING_TOLERANCE:
        raise NoiseError(f"coupling of the held input {swap:.4g} against {ramp:.4g} of the ramp, "
                         f"more than {COUPLING_TOLERANCE:.0%} apart")


def check_weights(values):
    weight_c, weight_r = values["weight_c"], values["weight_r"]
    if not (weight_c > 0 and weight_r > 0 and weight_c + weight_r < 1):
        raise NoiseError(f"weights {weight_c:.4g} and {weight_r:.4g} are not capacitive")
    for name in ("weight_c", "weight_r"):
        if abs(values[f"{name}_imag"]) > WEIGHT_PHASE_LIMIT * values[name]:
            raise NoiseError(f"{name} has a phase")
    return weight_c, weight_r


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(folder):
    values = read_scalars(os.path.join(folder, "scalars.txt"))
    spectra = {}
    for name, (file_name, columns, grid) in SPECTRA.items():
        spectrum = read_spectrum(os.path.join(folder, file_name), columns, grid)
        check_total(name, spectrum["frequency"], spectrum["onoise_spectrum"], values[f"{name}_total"])
        spectra[name] = spectrum

    swap, ramp = couplings(values)
    weight_c, weight_r = check_weights(values)
    input_per_ramp = ramp / swap

    # Hold, already at the input
    hold = spectra["hold"]
    hold_v = math.sqrt(integrate(hold["frequency"], hold["onoise_spectrum"] ** 2))

    # Auto-zero, frozen charge over Cr
    frequency = spectra["autozero_x"]["frequency"]
    power = {name: spectra[f"autozero_{name}"]["onoise_spectrum"] ** 2
             for name in ("x", "c", "r", "xc", "xr", "cr")}
    charge = frozen_charge_power(power["x"], power["c"], power["r"], power["xc"], power["xr"], power["cr"],
                                 weight_c, weight_r)
    charge_v = math.sqrt(integrate(frequency, charge))
    voltage_v = math.sqrt(integrate(frequency, power["x"]))
    autozero_v = charge_v / weight_r * input_per_ramp

    # Preamplifier, output over its gain from the ramp
    preamp = spectra["preamp"]
    if not preamp["inoise_spectrum"][0] > 0:
        raise NoiseError("preamp: no gain from the ramp")
    ramp_gain = preamp["onoise_spectrum"][0] / preamp["inoise_spectrum"][0]
    preamp_out_v = math.sqrt(integrate(preamp["frequency"], preamp["onoise_spectrum"] ** 2))
    preamp_v = preamp_out_v / ramp_gain * input_per_ramp

    # Integrator over the ramp
    ramp_spectrum = spectra["ramp"]
    ramp_power = ramp_spectrum["onoise_spectrum"] ** 2 * ramp_weight(ramp_spectrum["frequency"])
    ramp_v = math.sqrt(integrate(ramp_spectrum["frequency"], ramp_power)) * input_per_ramp

    # Integrator in reset, its change from the auto-zero opening to the
    # release, which the ramp carries to the crossing
    reset = spectra["reset"]
    reset_power = reset["onoise_spectrum"] ** 2
    reset_out_v = math.sqrt(integrate(reset["frequency"], reset_power))
    reset_change_v = math.sqrt(integrate(reset["frequency"], reset_power
                                         * interval_weight(reset["frequency"], RESET_INTERVAL)))
    reset_v = reset_change_v * input_per_ramp

    terms_uv = {"hold_uv": 1e6 * hold_v, "autozero_uv": 1e6 * autozero_v,
                "preamp_uv": 1e6 * preamp_v, "ramp_uv": 1e6 * ramp_v,
                "reset_uv": 1e6 * reset_v}
    total_uv = math.sqrt(sum(value ** 2 for value in terms_uv.values()))

    # Poly resistor against 4kTR
    if not (values["resistance"] > 0 and values["kelvin"] > 0):
        raise NoiseError("resistor check: no resistance or temperature")
    thermal = math.sqrt(4 * BOLTZMANN * values["kelvin"] * values["resistance"])

    return {
        **terms_uv,
        "total_uv": total_uv,
        "cal_gain_pct": GAIN_PCT_PER_MV * total_uv / 1000,
        "conversion_lsb": total_uv / LSB_UV,
        "coupling_swap": swap,
        "coupling_ramp": ramp,
        "weight_c": weight_c,
        "weight_r": weight_r,
        "inputs_charge_uv": 1e6 * charge_v,
        "inputs_voltage_uv": 1e6 * voltage_v,
        "preamp_gain": ramp_gain / ramp,
        "reset_output_uv": 1e6 * reset_out_v,
        "resistance_kohm": values["resistance"] / 1000,
        "rt_density_nv": 1e9 * values["rt_density"],
        "resistor_noise_ratio": values["rt_density"] / thermal,
    }


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("noise_figures: no folder named and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except NoiseError as error:
        print(f"noise_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
