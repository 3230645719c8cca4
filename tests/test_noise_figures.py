# ============================================================================
# test_noise_figures.py   Known answers for the decision-noise arithmetic
# ============================================================================
import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
from noise_spectra import grid, lorentzian, write_spectrum  # noqa: E402

spec = importlib.util.spec_from_file_location("noise_figures", ROOT / "bench" / "noise_figures.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

KELVIN = 298.15


def run_ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, timeout=60)


NOISE_RUN = """noise {output} {source} dec 20 1k 100g
echo "{name}_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata {name}.dat onoise_spectrum
destroy all
"""


# ----------------------------------------------------------------------------
# Integration against ngspice
# ----------------------------------------------------------------------------
def test_kt_over_c_of_one_resistor(tmp_path):
    deck = "* kT/C\nvin b 0 dc 0 ac 0\nr1 a b 10k\nc1 a 0 2p\n.temp 25\n.control\nset wr_singlescale\nset wr_vecnames\n"
    deck += NOISE_RUN.format(output="v(a)", source="vin", name="hold") + ".endc\n.end\n"
    run_ngspice(tmp_path, deck)
    spectrum = noise.read_spectrum(tmp_path / "hold.dat", ("onoise_spectrum",), noise.NOISE_GRID)
    area = math.sqrt(noise.integrate(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2))
    assert area == pytest.approx(math.sqrt(noise.BOLTZMANN * KELVIN / 2e-12), rel=0.05)
    total = float((tmp_path / "scalars.txt").read_text().split("=")[1])
    noise.check_total("hold", spectrum["frequency"], spectrum["onoise_spectrum"], total)


def test_frozen_charge_of_a_floating_node(tmp_path):
    # Plates c and r have noisy drivers and capacitance of their own, and x
    # reaches ground through 1 MOhm. The charge on x must show kT Ctot, while
    # its voltage also carries the plates' noise.
    coupling, ramp, ground = 100e-15, 200e-15, 50e-15
    total = coupling + ramp + ground
    deck = f"""* frozen charge
vs s 0 dc 0 ac 0
rc c s 10k
rr r s 20k
rx x s 1meg
cc x c {coupling}
cr x r {ramp}
cg x 0 {ground}
cpc c 0 100f
cpr r 0 100f
bxc sxc 0 v = v(x) + v(c)
bxr sxr 0 v = v(x) + v(r)
bcr scr 0 v = v(c) + v(r)
.temp 25
.control
set wr_singlescale
set wr_vecnames
"""
    for name, output in (("x", "v(x)"), ("c", "v(c)"), ("r", "v(r)"),
                         ("xc", "v(sxc)"), ("xr", "v(sxr)"), ("cr", "v(scr)")):
        deck += NOISE_RUN.format(output=output, source="vs", name=name)
    run_ngspice(tmp_path, deck + ".endc\n.end\n")

    power = {}
    for name in ("x", "c", "r", "xc", "xr", "cr"):
        spectrum = noise.read_spectrum(tmp_path / f"{name}.dat", ("onoise_spectrum",), noise.NOISE_GRID)
        frequency, power[name] = spectrum["frequency"], spectrum["onoise_spectrum"] ** 2
    charge = noise.frozen_charge_power(power["x"], power["c"], power["r"], power["xc"], power["xr"], power["cr"],
                                       coupling / total, ramp / total)
    expected = math.sqrt(noise.BOLTZMANN * KELVIN / total)
    assert math.sqrt(noise.integrate(frequency, charge)) == pytest.approx(expected, rel=0.05)
    assert math.sqrt(noise.integrate(frequency, power["x"])) > 1.2 * expected


# ----------------------------------------------------------------------------
# Charge weighting
# ----------------------------------------------------------------------------
def sums(own, plate_c, plate_r, weight_c, weight_r):
    """Spectra of x = own + weight_c c + weight_r r, of c, r and of the sums."""
    return {
        "x": own + weight_c ** 2 * plate_c + weight_r ** 2 * plate_r,
        "c": plate_c,
        "r": plate_r,
        "xc": own + (1 + weight_c) ** 2 * plate_c + weight_r ** 2 * plate_r,
        "xr": own + weight_c ** 2 * plate_c + (1 + weight_r) ** 2 * plate_r,
        "cr": plate_c + plate_r,
    }


def weighted(power, weight_c, weight_r):
    return noise.frozen_charge_power(power["x"], power["c"], power["r"], power["xc"], power["xr"], power["cr"],
                                     weight_c, weight_r)


def test_weighting_cancels_plate_noise():
    frequency = grid(*noise.NOISE_GRID)
    own = np.full_like(frequency, 1e-16)
    plate_c = 1e-14 / (1 + (frequency / 1e9) ** 2)
    plate_r = 4e-15 / (1 + (frequency / 3e9) ** 2)
    power = sums(own, plate_c, plate_r, 0.3, 0.58)
    assert weighted(power, 0.3, 0.58) == pytest.approx(own, rel=1e-6)


def test_weights_in_the_wrong_order_leave_plate_noise():
    frequency = grid(*noise.NOISE_GRID)
    own = np.full_like(frequency, 1e-16)
    plate = np.full_like(frequency, 1e-14)
    power = sums(own, plate, plate, 0.3, 0.58)
    assert np.all(weighted(power, 0.58, 0.3) > 1.5 * own)
    power = sums(own, plate, plate, 0.58, 0.3)
    assert np.all(weighted(power, 0.3, 0.58) > 1.5 * own)


def test_sums_of_another_run_fail():
    frequency = grid(*noise.NOISE_GRID)
    power = sums(np.full_like(frequency, 1e-16), np.full_like(frequency, 1e-14), np.full_like(frequency, 1e-14),
                 0.3, 0.58)
    power["xc"] = power["x"] + power["c"] + 4e-14
    with pytest.raises(noise.NoiseError):
        weighted(power, 0.3, 0.58)


# ----------------------------------------------------------------------------
# Coupling
# ----------------------------------------------------------------------------
def coupling_values(held=5e-3, swap=0.486, ramp=0.487):
    return {"held_plus": held, "held_minus": -held,
            "swap_plus": -swap * held, "swap_minus": swap * held,
            "ramp_plus": ramp * 5e-3, "ramp_minus": ramp * 5e-3, "ramp_step": 5e-3,
            "sample_time": noise.SAMPLE_TIME}


def test_coupling_known_answer():
    swap, ramp = noise.couplings(coupling_values())
    assert swap == pytest.approx(0.486, rel=1e-9)
    assert ramp == pytest.approx(0.487, rel=1e-9)


def test_coupling_without_swap_is_caught():
    with pytest.raises(noise.NoiseError):
        noise.couplings(coupling_values(swap=0.486 / 2))
    with pytest.raises(noise.NoiseError):
        noise.check_coupling(0.487, 0.487 * 2)
    with pytest.raises(noise.NoiseError):
        noise.check_coupling(0.487 * 2, 0.487)


def test_coupling_of_the_wrong_sign_is_caught():
    with pytest.raises(noise.NoiseError):
        noise.couplings(coupling_values(swap=-0.486, ramp=-0.487))


def test_coupling_sampled_off_its_grid_fails():
    values = coupling_values()
    values["sample_time"] = 95e-9
    with pytest.raises(noise.NoiseError):
        noise.couplings(values)


# ----------------------------------------------------------------------------
# Ramp weight
# ----------------------------------------------------------------------------
def test_ramp_weight_of_white_noise():
    frequency = grid(*noise.RAMP_GRID)
    density = np.full_like(frequency, 1e-18)
    area = noise.integrate(frequency, density * noise.ramp_weight(frequency))
    assert area == pytest.approx(2 * 1e-18 * (frequency[-1] - frequency[0]), rel=0.01)


def test_ramp_weight_nulls_and_peaks():
    assert noise.ramp_weight(np.array([1 / noise.RAMP_TIME]))[0] == pytest.approx(0, abs=1e-12)
    assert noise.ramp_weight(np.array([0.5 / noise.RAMP_TIME]))[0] == pytest.approx(4)
    assert noise.ramp_weight(np.array([2e6]))[0] == 2


# ----------------------------------------------------------------------------
# Reset interval weight
# ----------------------------------------------------------------------------
def change_variance(rms, corner, interval=noise.RESET_INTERVAL):
    frequency = grid(*noise.NOISE_GRID)
    power = lorentzian(frequency, rms, corner) ** 2
    return noise.integrate(frequency, power * noise.interval_weight(frequency, interval))


@pytest.mark.parametrize("corner", [1e6, 2e6, 7e6, 2e7])
def test_one_pole_change_over_the_interval(corner):
    # A single pole has autocorrelation exp(-2 pi fc tau)
    rms = 145e-6
    expected = 2 * rms ** 2 * (1 - math.exp(-2 * math.pi * corner * noise.RESET_INTERVAL))
    assert change_variance(rms, corner) == pytest.approx(expected, rel=0.005)


def test_interval_much_longer_than_the_pole():
    assert change_variance(145e-6, 10 / noise.RESET_INTERVAL) == pytest.approx(2 * 145e-6 ** 2, rel=0.005)


def test_interval_much_shorter_than_the_pole():
    corner = 1e-3 / noise.RESET_INTERVAL
    variance = change_variance(145e-6, corner)
    assert variance < 0.01 * 2 * 145e-6 ** 2
    assert variance == pytest.approx(2 * 145e-6 ** 2 * 2 * math.pi * corner * noise.RESET_INTERVAL, rel=0.02)


def test_interval_weight_nulls_and_peaks():
    frequency = grid(*noise.NOISE_GRID)
    low = frequency < 0.1 / noise.RESET_INTERVAL
    exact = 4 * np.sin(np.pi * frequency[low] * noise.RESET_INTERVAL) ** 2
    assert noise.interval_weight(frequency, noise.RESET_INTERVAL)[low] == pytest.approx(exact, rel=0.01)
    assert noise.interval_weight(frequency, noise.RESET_INTERVAL)[-1] == pytest.approx(2, rel=0.01)
    tight = np.array([0.5, 0.500001, 0.999999, 1.0]) / noise.RESET_INTERVAL
    weight = noise.interval_weight(tight, noise.RESET_INTERVAL)
    assert weight[0] == pytest.approx(4, rel=1e-6)
    assert weight[-1] == pytest.approx(0, abs=1e-6)


def test_interval_is_taken_from_the_sequencer():
    assert noise.RESET_INTERVAL == pytest.approx(78.125e-9)
    assert change_variance(145e-6, 2e6, 2 * noise.CLOCK_PERIOD) < change_variance(145e-6, 2e6)


def test_interval_that_is_not_positive_fails():
    with pytest.raises(noise.NoiseError):
        noise.interval_weight(grid(*noise.NOISE_GRID), 0.0)


# ----------------------------------------------------------------------------
# A whole run folder
# ----------------------------------------------------------------------------
TERMS = {"hold": 60e-6, "charge": 200e-6, "preamp_out": 3.2e-3, "ramp": 150e-6, "reset_out": 145e-6}
RESET_CORNER = 3e6
PREAMP_GAIN = 16.0
WEIGHTS = (0.306, 0.578)
SWAP, RAMP = 0.485, 0.490


def build_folder(folder):
    frequency = grid(*noise.NOISE_GRID)
    hold = lorentzian(frequency, TERMS["hold"], 8e6)
    own = lorentzian(frequency, TERMS["charge"], 1e8) ** 2
    plate = lorentzian(frequency, 300e-6, 1e9) ** 2
    power = sums(own, plate, 0.5 * plate, *WEIGHTS)
    preamp_out = lorentzian(frequency, TERMS["preamp_out"], 5e7)
    ramp_frequency = grid(*noise.RAMP_GRID)
    ramp_density = lorentzian(ramp_frequency, TERMS["ramp"], 3e6)
    # A single pole has 2/(pi fc) of its power below fc, and the ramp weight
    # averages 2 there, so this density integrates to sqrt(2) x its rms.

    reset = lorentzian(frequency, TERMS["reset_out"], RESET_CORNER)

    spectra = {"hold": (frequency, {"onoise_spectrum": hold}),
               "reset": (frequency, {"onoise_spectrum": reset}),
               "preamp": (frequency, {"onoise_spectrum": preamp_out, "inoise_spectrum": preamp_out / PREAMP_GAIN}),
               "ramp": (ramp_frequency, {"onoise_spectrum": ramp_density})}
    for name in ("x", "c", "r", "xc", "xr", "cr"):
        spectra[f"autozero_{name}"] = (frequency, {"onoise_spectrum": np.sqrt(power[name])})

    lines = ["* noise.sp scalars"]
    for name, (file_name, _, _) in noise.SPECTRA.items():
        axis, columns = spectra[name]
        write_spectrum(folder / file_name, axis, columns)
        total = math.sqrt(noise.integrate(axis, columns["onoise_spectrum"] ** 2))
        lines.append(f"{name}_total = {total:.9g}")
    held = 5e-3
    values = {"weight_c": WEIGHTS[0], "weight_c_imag": 1e-7, "weight_r": WEIGHTS[1], "weight_r_imag": 2e-7,
              "held_plus": held, "held_minus": -held, "swap_plus": -SWAP * held, "swap_minus": SWAP * held,
              "ramp_plus": RAMP * 5e-3, "ramp_minus": RAMP * 5e-3, "ramp_step": 5e-3,
              "sample_time": noise.SAMPLE_TIME,
              "resistance": 101e3, "kelvin": KELVIN,
              "rt_density": math.sqrt(4 * noise.BOLTZMANN * KELVIN * 101e3)}
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    (folder / "scalars.txt").write_text("\n".join(lines) + "\n")


def test_folder_known_answers(tmp_path):
    build_folder(tmp_path)
    result = noise.figures(str(tmp_path))
    input_per_ramp = RAMP / SWAP
    ramp_area = math.sqrt(noise.integrate(grid(*noise.RAMP_GRID),
                                          lorentzian(grid(*noise.RAMP_GRID), TERMS["ramp"], 3e6) ** 2
                                          * noise.ramp_weight(grid(*noise.RAMP_GRID))))
    expected = {
        "hold_uv": 60.0,
        "autozero_uv": 1e6 * TERMS["charge"] / WEIGHTS[1] * input_per_ramp,
        "preamp_uv": 1e6 * TERMS["preamp_out"] / PREAMP_GAIN * input_per_ramp,
        "ramp_uv": 1e6 * ramp_area * input_per_ramp,
        "reset_uv": 1e6 * TERMS["reset_out"] * input_per_ramp
        * math.sqrt(2 * (1 - math.exp(-2 * math.pi * RESET_CORNER * 2.5 * 31.25e-9))),
    }
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert ramp_area == pytest.approx(math.sqrt(2) * TERMS["ramp"], rel=0.02)
    total = math.sqrt(sum(value ** 2 for value in expected.values()))
    assert result["total_uv"] == pytest.approx(total, rel=0.01)
    assert result["cal_gain_pct"] == pytest.approx(0.2 * total / 1000, rel=0.01)
    assert result["conversion_lsb"] == pytest.approx(total / 3906.25, rel=0.01)
    assert result["coupling_swap"] == pytest.approx(SWAP)
    assert result["coupling_ramp"] == pytest.approx(RAMP)
    assert result["preamp_gain"] == pytest.approx(PREAMP_GAIN / RAMP)
    assert result["inputs_charge_uv"] == pytest.approx(200.0, rel=0.01)
    assert result["inputs_voltage_uv"] > 1.2 * result["inputs_charge_uv"]
    assert result["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert result["reset_output_uv"] == pytest.approx(145.0, rel=0.01)


def test_main_prints_figures(tmp_path, capsys):
    build_folder(tmp_path)
    assert noise.main(["noise_figures.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["total_uv"]) > 0
    assert "cal_gain_pct" in printed and "conversion_lsb" in printed


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_empty_folder_fails(tmp_path, capsys):
    assert noise.main(["noise_figures.py", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_spectrum_fails(tmp_path):
    build_folder(tmp_path)
    (tmp_path / "autozero_cr.dat").unlink()
    with pytest.raises(noise.NoiseError, match="autozero_cr.dat: missing"):
        noise.figures(str(tmp_path))


@pytest.mark.parametrize("replacement", [None, CASES / "noise_reset_garbled.dat", "hold.dat"])
def test_reset_spectrum_missing_garbled_or_of_another_run_fails(tmp_path, replacement):
    build_folder(tmp_path)
    path = tmp_path / "reset.dat"
    if replacement is None:
        path.unlink()
    else:
        path.write_text((tmp_path / replacement).read_text())
    with pytest.raises(noise.NoiseError, match="reset"):
        noise.figures(str(tmp_path))


def test_garbled_row_fails(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "hold.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " nan(ind)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.figures(str(tmp_path))


def test_non_finite_value_fails(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "preamp.dat"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].split()[0] + " inf 1e-9"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match="non-finite"):
        noise.figures(str(tmp_path))


def test_wrong_header_fails(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "ramp.dat"
    text = path.read_text().replace("onoise_spectrum", "inoise_spectrum", 1)
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.figures(str(tmp_path))


def test_coarse_grid_fails(tmp_path):
    frequency = grid(1e3, 100e9, 10)
    write_spectrum(tmp_path / "hold.dat", frequency, {"onoise_spectrum": np.full_like(frequency, 1e-9)})
    with pytest.raises(noise.NoiseError, match="20 a decade"):
        noise.read_spectrum(tmp_path / "hold.dat", ("onoise_spectrum",), noise.NOISE_GRID)


def test_truncated_spectrum_fails(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "autozero_x.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.figures(str(tmp_path))


def test_spectrum_of_another_run_fails(tmp_path):
    build_folder(tmp_path)
    (tmp_path / "autozero_c.dat").write_text((tmp_path / "autozero_r.dat").read_text())
    with pytest.raises(noise.NoiseError, match="autozero_c"):
        noise.figures(str(tmp_path))


def test_missing_scalar_fails(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "scalars.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("weight_r ")))
    with pytest.raises(noise.NoiseError, match="weight_r"):
        noise.figures(str(tmp_path))


def test_empty_scalar_fails(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "scalars.txt"
    path.write_text(path.read_text() + "ramp_step = \n")
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.figures(str(tmp_path))


def test_weights_that_are_not_capacitive_fail(tmp_path):
    build_folder(tmp_path)
    path = tmp_path / "scalars.txt"
    path.write_text(path.read_text().replace(f"weight_c = {WEIGHTS[0]:.9g}", "weight_c = 0.6"))
    with pytest.raises(noise.NoiseError, match="capacitive"):
        noise.figures(str(tmp_path))
