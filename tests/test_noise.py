import math

import numpy as np
import pytest

from radsync import noise

FC = 1e6
PERIODS = 16
WINDOW = PERIODS / FC
FREQ = np.geomspace(1.0, 1e8, 801)


def write(path, columns, transfer):
    """A wrdata file as ngspice writes it, from output densities and |H(f)|."""
    output = np.sqrt(sum(value ** 2 for value in columns.values()))
    table = {"frequency": FREQ, "inoise_spectrum": output / transfer}
    for name, value in columns.items():
        table[name] = value
        table[name + "_thermal"] = value
    table["onoise_spectrum"] = output
    names = list(table)
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][row]:.9e}" for name in names) for row in range(FREQ.size)]
    path.write_text("\n".join(lines) + "\n")
    return noise.read_spectra(path)


def integrator(gm=27.5e-6, cint=14e-12):
    return 2 * gm / (2 * math.pi * FREQ * cint)


def test_white_input_noise_gives_278_en(tmp_path):
    transfer = integrator()
    density = 40e-9
    spectra = write(tmp_path / "a.txt", {"onoise_m.xgm.m1": density * transfer,
                                         "onoise_r.xdac.r1": 1e-30 * transfer}, transfer)
    sigma = noise.chopped_sigma(spectra, spectra.group(["xgm"]), FC, PERIODS)
    assert sigma == pytest.approx(277.7 * density, rel=2e-3)


def test_harmonic_weights(tmp_path):
    transfer = integrator()
    # twice the power above 2 MHz: only the fundamental keeps weight 8/pi^2 at the low level
    power = np.where(FREQ < 2e6, 1.0, 2.0) * (30e-9) ** 2
    spectra = write(tmp_path / "a.txt", {"onoise_m.xgm.m1": np.sqrt(power) * transfer}, transfer)
    first = 8 / math.pi ** 2
    expected = (math.pi / 2) * 30e-9 * math.sqrt(first + 2 * (1 - first)) / math.sqrt(2 * WINDOW)
    got = noise.chopped_sigma(spectra, spectra.group(["xgm"]), FC, PERIODS)
    assert got == pytest.approx(expected, rel=5e-3)


def test_gain_from_transfer(tmp_path):
    transfer = integrator()
    spectra = write(tmp_path / "a.txt", {"onoise_m.xgm.m1": 1e-8 * transfer}, transfer)
    expected = (4 / math.pi) * 27.5e-6 * WINDOW / 14e-12
    assert noise.reading_gain(spectra, FC, PERIODS) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(40.0, rel=1e-2)


def test_white_dac_current_through_the_window(tmp_path):
    cint = 14e-12
    current = 2e-13  # A/sqrt(Hz), differential
    transfer = integrator(cint=cint)
    output = current / (2 * math.pi * FREQ * cint)
    spectra = write(tmp_path / "a.txt", {"onoise_m.xdac.m1": output}, transfer)
    got = noise.baseband_sigma(spectra, spectra.group(["xdac"]), FC, PERIODS)
    # integrate-and-dump of white current: sigma_out^2 = S T / (2 C^2), over G
    gain = (4 / math.pi) * 27.5e-6 * WINDOW / cint
    expected = math.sqrt(current ** 2 * WINDOW / 2) / cint / gain
    assert got == pytest.approx(expected, rel=2e-2)


def test_dac_low_frequency_noise_is_not_chopped(tmp_path):
    # 1/f current noise: the window passes it near DC, where the carrier sum would miss it
    transfer = integrator()
    current = 1e-12 / np.sqrt(FREQ)
    output = current / (2 * math.pi * FREQ * 14e-12)
    spectra = write(tmp_path / "a.txt", {"onoise_m.xdac.m1": output}, transfer)
    baseband = noise.baseband_sigma(spectra, spectra.group(["xdac"]), FC, PERIODS)
    chopped = noise.chopped_sigma(spectra, spectra.group(["xdac"]), FC, PERIODS)
    assert baseband > 5 * chopped


def test_sampled_noise_integrates_from_the_low_limit(tmp_path):
    transfer = integrator()
    density = 1e-8
    spectra = write(tmp_path / "b.txt", {"onoise_m.xota.m1": np.full_like(FREQ, density),
                                         "onoise_m.xcap.m1": np.full_like(FREQ, density)}, transfer)
    got = noise.sampled_sigma(spectra, spectra.group(["xota", "xcap"]))
    assert got == pytest.approx(math.sqrt(2 * density ** 2 * (1e8 - noise.F_LOW)), rel=1e-3)
    only = noise.sampled_sigma(spectra, spectra.group(["xota"]))
    assert got == pytest.approx(math.sqrt(2) * only, rel=1e-6)


def test_estimate_adds_terms_in_power(tmp_path):
    transfer = integrator()
    integrating = write(tmp_path / "i.txt", {"onoise_m.xgm.m1": 40e-9 * transfer,
                                             "onoise_r.xfixture.r1": 10e-9 * transfer,
                                             "onoise_m.xdac.m1": 1e-20 * transfer}, transfer)
    dumping = write(tmp_path / "d.txt", {"onoise_m.xota.m1": np.full_like(FREQ, 1e-20)}, transfer)
    figures = noise.estimate(integrating, dumping, FC, PERIODS)
    assert figures["input_noise_uv"] == pytest.approx(277.7 * 40e-9 * 1e6, rel=3e-3)
    assert figures["source_noise_uv"] == pytest.approx(277.7 * 10e-9 * 1e6, rel=3e-3)
    assert figures["source_noise_uv"] < figures["input_noise_uv"]


def test_device_parts_are_not_counted_twice(tmp_path):
    transfer = integrator()
    spectra = write(tmp_path / "a.txt", {"onoise_m.xgm.m1": 1e-8 * transfer}, transfer)
    assert spectra.device_names() == ["onoise_m.xgm.m1"]


def test_mosfet_names_with_dotted_parts(tmp_path):
    transfer = integrator()
    path = tmp_path / "a.txt"
    device = "onoise.m.xint.xgm.xm1.msky130_fd_pr__nfet_01v8"
    names = ["frequency", "inoise_spectrum", device, device + ".id", device + ".1overf",
             "onoise_r.xint.xgm.xr1.x0.rbody", "onoise_r.xint.xgm.xr1.x0.rbody_thermal", "onoise_spectrum"]
    rows = []
    for index, frequency in enumerate(FREQ):
        out = 2e-8 * transfer[index]
        rows.append([frequency, out / transfer[index], out, out, 0.0, out, out, out * 2 ** 0.5])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    spectra = noise.read_spectra(path)
    assert spectra.device_names() == [device, "onoise_r.xint.xgm.xr1.x0.rbody"]
    assert spectra.group(["xgm"]) == pytest.approx(2 * (2e-8 * transfer) ** 2)


def test_missing_group_fails(tmp_path):
    transfer = integrator()
    spectra = write(tmp_path / "a.txt", {"onoise_m.xgm.m1": 1e-8 * transfer}, transfer)
    with pytest.raises(noise.NoiseError, match="xdac"):
        spectra.group(["xdac"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_spectra(tmp_path / "absent.txt")
    path = tmp_path / "bad.txt"
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1 2 3\n10 x 3\n")
    with pytest.raises(noise.NoiseError, match="not a row of numbers"):
        noise.read_spectra(path)
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1 2 3\n10 -2 3\n")
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.read_spectra(path)
    path.write_text("freq a b\n1 2 3\n10 2 3\n")
    with pytest.raises(noise.NoiseError, match="frequency header"):
        noise.read_spectra(path)
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1 2 3\n10 2\n")
    with pytest.raises(noise.NoiseError, match="values under"):
        noise.read_spectra(path)


def test_sweep_must_reach_the_harmonics(tmp_path):
    transfer = integrator()
    spectra = write(tmp_path / "a.txt", {"onoise_m.xgm.m1": 1e-8 * transfer}, transfer)
    with pytest.raises(noise.NoiseError, match="does not reach"):
        noise.chopped_sigma(spectra, spectra.group(["xgm"]), 1e7, PERIODS)
