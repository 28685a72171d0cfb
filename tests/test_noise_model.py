# ----------------------------------------------------------------------------
# test_noise_model.py: noise contributions, their fit and the raw reader
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sitreftrim import noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.logspace(1, 5, 81)
BOLTZMANN = 1.380649e-23

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# ----------------------------------------------------------------------------
# Devices and blocks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, group", [
    ("onoise.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt", "amplifier"),
    ("onoise.m.xdut.xbuf.xm7.msky130_fd_pr__pfet_01v8", "buffer"),
    ("onoise_q.xdut.xbody.xcore.x11.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "core pnp"),
    ("onoise_r.xdut.xbody.xcore.x64.rbody", "core resistors"),
    ("onoise.m.xdut.xbody.xcore.x0.msky130_fd_pr__pfet_01v8", "core mirror"),
    ("onoise.m.xdut.xbody.xtrim.xm0a.msky130_fd_pr__pfet_01v8", "trim legs"),
    ("onoise.m.xdut.xbody.xrx_en.xm1.msky130_fd_pr__nfet_01v8", "other"),
    ("onoise_rfn", "filter resistor"),
    ("onoise_ren", "other"),
])
def test_devices_fall_in_their_blocks(name, group):
    assert noise.group_of(name) == group


def test_a_name_that_is_not_output_noise_fails():
    with pytest.raises(ValueError):
        noise.group_of("inoise_spectrum")


def test_device_parts_are_not_counted_twice():
    names = ["frequency", "onoise.m.xdut.xamp.xm1.m0", "onoise.m.xdut.xamp.xm1.m0.1overf",
             "onoise.m.xdut.xamp.xm1.m0.id", "onoise_rfn", "onoise_rfn_thermal", "onoise_spectrum"]
    assert noise.device_totals(names) == ["onoise.m.xdut.xamp.xm1.m0", "onoise_rfn"]


def test_raw_case_reads_and_sums_by_block():
    names, values = noise.read_raw((CASES / "noise_small.raw").read_text())
    assert values.shape == (4, 7)
    freq, power = noise.block_densities(names, values)
    assert list(freq) == [10.0, 100.0, 1000.0, 10000.0]
    assert power["amplifier"][0] == pytest.approx(4e-7 ** 2)
    assert power["filter resistor"][3] == pytest.approx(1.5e-7 ** 2)
    total = sum(power.values())
    spectrum = values[:, names.index("onoise_spectrum")]
    assert np.allclose(total, spectrum ** 2)


@pytest.mark.parametrize("damage", ["short", "garbled", "header"])
def test_raw_reader_refuses_damage(damage):
    text = (CASES / "noise_small.raw").read_text()
    if damage == "short":
        text = "\n".join(text.splitlines()[:-3])
    elif damage == "garbled":
        text = text.replace("1.000000000000000e+02", "1.0e+02x", 1)
    else:
        text = text.replace("No. Points:", "Points:")
    with pytest.raises(ValueError):
        noise.read_raw(text)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_filter_fit_recovers_corner_and_resistance():
    temp = 85.0
    ohms, corner = 0.74e6, 12e3
    density = 4 * BOLTZMANN * (temp + 273.15) * ohms / (1 + (FREQ / corner) ** 2)
    fitted_corner, fitted_ohms = noise.fit_filter(FREQ, density, temp)
    assert fitted_corner == pytest.approx(corner, rel=1e-6)
    assert fitted_ohms == pytest.approx(ohms, rel=1e-6)


def test_filter_fit_refuses_a_rising_density():
    with pytest.raises(ValueError):
        noise.fit_filter(FREQ, 1e-16 * (1 + (FREQ / 1e3) ** 2), 27.0)


def test_block_fit_recovers_white_and_flicker():
    corner = 7.5e3
    filt = noise.Contribution(2e-16, 4e-13, True)
    buf = noise.Contribution(1e-15, 1e-13, False)
    power = {noise.FILTER: 4 * BOLTZMANN * 300.15 * 1e6 / (1 + (FREQ / corner) ** 2),
             "amplifier": filt.density(FREQ, corner), "buffer": buf.density(FREQ, corner)}
    fitted = noise.fit_noise(FREQ, power, 27.0)
    assert fitted.corner_hz == pytest.approx(corner, rel=1e-6)
    assert fitted.terms["amplifier"].white == pytest.approx(2e-16, rel=1e-6)
    assert fitted.terms["amplifier"].flicker == pytest.approx(4e-13, rel=1e-6)
    assert fitted.terms["buffer"].white == pytest.approx(1e-15, rel=1e-6)
    assert fitted.terms["core pnp"].white == 0


def test_band_power_matches_numeric_integration():
    grid = np.logspace(1, 5, 200001)
    for term in (noise.Contribution(2e-16, 4e-13, True), noise.Contribution(1e-15, 1e-13, False)):
        numeric = np.trapezoid(term.density(grid, 7.5e3), grid)
        assert term.power(10.0, 1e5, 7.5e3) == pytest.approx(numeric, rel=1e-6)


def test_white_noise_through_the_filter_is_kt_over_c():
    # 4kTR through RC, integrated to well past the corner, is kT/C
    ohms, cap = 1e6, 20e-12
    corner = 1 / (2 * math.pi * ohms * cap)
    term = noise.Contribution(4 * BOLTZMANN * 300.15 * ohms, 0.0, True)
    assert term.power(1e-6, 1e12, corner) == pytest.approx(BOLTZMANN * 300.15 / cap, rel=1e-4)


def test_budget_adds_in_power():
    model = noise.NoiseModel(1e4, 1e6, {"a": noise.Contribution(1e-16, 0, False),
                                        "b": noise.Contribution(0, 1e-13, False)})
    budget = model.budget()
    assert model.rms() == pytest.approx(math.hypot(budget["a"], budget["b"]))
    assert budget["a"] == pytest.approx(math.sqrt(1e-16 * (1e5 - 10)))


# ----------------------------------------------------------------------------
# The bench's noise run
# ----------------------------------------------------------------------------

def test_noise_deck_stops_after_the_first_run():
    body = bench.noise_body()
    deck = bench.checked_op.checked_deck(body, "/header.spice", "/cells.spice", {"v(vref)": 1.0}).splitlines()
    stop = deck.index("print noise_uvrms")
    assert deck[stop + 1:stop + 5] == ["setplot $spectrum_plot", "set filetype=ascii", "write model_noise.raw", "quit"]
    # The plot written is the one that the noise deck records as its spectrum, before the stop.
    assert "set spectrum_plot = $curplot" in deck[:stop]
    assert deck[1:3] == ['.include "/header.spice"', '.include "/cells.spice"']
    assert ".nodeset v(vref)=1" in deck
    assert all(line.split()[1].startswith('"/') for line in deck if line.startswith(".include"))


def test_transistor_noise_is_read_once():
    assert bench.transistor_noise("x\nnoise_uvrms = 3.321700e+01\n") == pytest.approx(33.217)
    with pytest.raises(ValueError):
        bench.transistor_noise("no figure here\n")
    with pytest.raises(ValueError):
        bench.transistor_noise("noise_uvrms = 1\nnoise_uvrms = 2\n")
