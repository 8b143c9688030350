# ----------------------------------------------------------------------------
# test_noise_fits.py    noise spectra, chopped sources and flicker fits
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from seam import MeasurementError
from seam import model

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
FREQUENCY = np.logspace(0, 5.6, 57)          # the loop_noise grid, dec 10 from 1 Hz


def write_raw(path, vectors, plot="Noise Spectral Density Curves", points=None):
    """An ngspice binary raw file of real vectors, names in order."""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points or table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tdensity" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def flicker_density(white, corner, frequency=FREQUENCY):
    return white * (1 + corner / frequency)


def noise_plot(sources, gain):
    """noise1 vectors for input-referred source densities and a gain, as ngspice writes them."""
    total = sum(sources.values())
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": np.sqrt(total)}
    for name, density in sources.items():
        vectors[f"onoise_{name}"] = np.sqrt(density) * gain
        # generator vectors extend the device's name and are not sources of their own
        vectors[f"onoise_{name}_flicker"] = np.full(FREQUENCY.size, 1e3)
    vectors["onoise_spectrum"] = np.sqrt(total) * gain
    return vectors


SOURCES = {
    "n.xdut.xcore.xm3.nsg13_lv_nmos": flicker_density(4e-24, 8000.0),
    "n.xdut.xcore.x77.nr1":           flicker_density(5e-24, 0.0),
    "n.xdut.xint1.xmqp.nsg13_lv_pmos": flicker_density(1e-24, 3000.0),
    "n.xdut.xint1.xmbp.nsg13_lv_nmos": flicker_density(3e-25, 1500.0),
    "rdac1":                          flicker_density(1e-25, 0.0),
}

# the extracted core renumbers its devices, so only connections tell them apart
NETLIST = """
.subckt seam_open VDD VSS INP INN CLK RST_N VREFP VREFN DOUT
xcore  VDD VSS VREFP VREFN INP INN Z1P Z1N X2P X2N
+      PRE PREB FB1S FB1C FB2S FB2C VSN1 VPL1           seam_core
xint1  VDD VSS INP INN Z1P Z1N O1P O1N VBP VBN VCP1 VCM1 CMO1 CMG1
+      BOP GP BON GN                                    integrator1
.ends seam_open
.subckt seam_core VDD VSS VREFP VREFN X1P X1N Z1P Z1N X2P X2N PRE PREB FB1S FB1C FB2S FB2C VSN1 VPL1
X77 sn1n VSS VSS rppd l=45.6u w=6u b=0
X126 VSS VSS VSS rppd l=45.6u w=6u b=0
X187 t1 tr1 VSS rppd l=14.3u w=1u b=0
X478 sn1p VSS VSS rppd l=45.6u w=6u b=0
X114 VDD sp1p VDD rppd l=36.5u w=6u b=0
X535 VDD sp1n VDD rppd l=36.5u w=6u b=0
XM0 Z1P VPL1 sp1p VDD sg13_lv_pmos w=960u l=4u ng=240
XM1 Z1N VPL1 sp1n VDD sg13_lv_pmos w=960u l=4u ng=240
XM2 X1P FB1C br1 VSS sg13_lv_nmos w=36u l=0.13u ng=18
XM3 X1P VSN1 sn1p VSS sg13_lv_nmos w=480u l=5u ng=120
XM5 X1N VSN1 sn1n VSS sg13_lv_nmos w=480u l=5u ng=120
XM10 VSS VSS VSS VSS sg13_lv_nmos w=80u l=5u ng=20
.ends seam_core
.subckt integrator1 VDD VSS X1P X1N Z1P Z1N OUTP OUTN VBP VBN VCP1 VCM1 CMO1 CMG1 BOP GP BON GN
XMBP   BOP   X1P   VSB   VSS   sg13_lv_nmos  w=240u  l=5u    ng=60  ; booster
XMQP   Z1P   CMG1  SQP   VDD   sg13_lv_pmos  w=80u   l=2u    ng=20  ; CMFB source
XMQN   Z1N   CMG1  SQN   VDD   sg13_lv_pmos  w=80u   l=2u
+      ng=20
XRQP   VDD   SQP   VSS         rppd          w=2.3u  l=21.8u b=0
XRQN   VDD   SQN   VSS         rppd          w=2.3u  l=21.8u b=0
XRR    VDD   SR    VSS         rppd          w=0.5u  l=19.2u b=0
.ends integrator1
"""

CHOPPED = {("xcore", "x77"), ("xcore", "x478"), ("xcore", "x114"), ("xcore", "x535"),
           ("xcore", "xm0"), ("xcore", "xm1"), ("xcore", "xm3"), ("xcore", "xm5"),
           ("xint1", "xmqp"), ("xint1", "xmqn"), ("xint1", "xrqp"), ("xint1", "xrqn")}


# ----------------------------------------------------------------------------
# Band power and fit
# ----------------------------------------------------------------------------

def test_band_power_known_answers():
    assert model.band_power(FREQUENCY, np.full(FREQUENCY.size, 2e-24), 1e3, 250e3) == pytest.approx(2e-24 * 249e3)
    assert model.band_power(FREQUENCY, 3e-20 / FREQUENCY, 1e3, 250e3) == pytest.approx(3e-20 * math.log(250))
    assert model.band_power(FREQUENCY, 1e-30 * FREQUENCY**2, 1e3, 250e3) == pytest.approx(1e-30 * (250e3**3 - 1e9) / 3)


def test_band_outside_the_grid_fails():
    with pytest.raises(MeasurementError):
        model.band_power(FREQUENCY[:50], np.ones(50), 1e3, 250e3)


@pytest.mark.parametrize("white, corner", [(13.4e-24, 6950.0), (4e-25, 1440.0), (2e-24, 0.0)])
def test_fit_known_answer(white, corner):
    fitted, knee, misfit = model.fit_flicker(FREQUENCY, flicker_density(white, corner))
    assert fitted == pytest.approx(white, rel=1e-9)
    assert knee == pytest.approx(corner, rel=1e-9, abs=1e-6)
    assert misfit < 1e-6
    assert model.fitted_band_power(fitted, knee) == pytest.approx(
        model.band_power(FREQUENCY, flicker_density(white, corner), model.NOISE_LOW, model.BAND), rel=1e-9)


def test_fit_reports_its_misfit():
    bent = flicker_density(1e-24, 1000.0) * (1 + (FREQUENCY / 1e5) ** 2)
    _, _, misfit = model.fit_flicker(FREQUENCY, bent)
    assert misfit > 3


# ----------------------------------------------------------------------------
# Raw file and sources
# ----------------------------------------------------------------------------

def test_sources_are_referred_to_the_input(tmp_path):
    gain = 1e9 / (1 + (FREQUENCY / 10) ** 2)
    frequency, total, spectra = model.source_spectra(write_raw(tmp_path / "noise.raw", noise_plot(SOURCES, gain)))
    assert np.allclose(frequency, FREQUENCY)
    assert set(spectra) == set(SOURCES)
    for name, density in SOURCES.items():
        assert np.allclose(spectra[name], density, rtol=1e-9)
    assert np.allclose(total, sum(SOURCES.values()), rtol=1e-9)


def test_sources_that_miss_the_total_fail(tmp_path):
    vectors = noise_plot(SOURCES, np.ones(FREQUENCY.size))
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.05
    with pytest.raises(MeasurementError):
        model.source_spectra(write_raw(tmp_path / "noise.raw", vectors))


def test_wrong_plot_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", noise_plot(SOURCES, np.ones(FREQUENCY.size)), plot="Integrated Noise")
    with pytest.raises(MeasurementError):
        model.source_spectra(path)


def test_truncated_or_missing_raw_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", noise_plot(SOURCES, np.ones(FREQUENCY.size)))
    whole = path.read_bytes()
    for cut in (8, 3):
        path.write_bytes(whole[:-cut])
        with pytest.raises(MeasurementError):
            model.read_raw(path)
    with pytest.raises(MeasurementError):
        model.read_raw(tmp_path / "missing.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n")
    with pytest.raises(MeasurementError):
        model.read_raw(tmp_path / "text.raw")


# ----------------------------------------------------------------------------
# Chopped sources
# ----------------------------------------------------------------------------

def test_chopped_devices_are_found_by_connection():
    assert model.chopped_instances(NETLIST) == CHOPPED


def test_chopped_devices_of_the_schematic():
    text = "\n".join(path.read_text() for path in sorted((model.ROOT / "circuits").glob("*.spice")))
    pairs = model.chopped_instances(text)
    expected = {("xcore", name) for name in ("xmn1p", "xmn1n", "xrn1pa", "xrn1pb", "xrn1na", "xrn1nb",
                                             "xmp1p", "xmp1n", "xrp1pa", "xrp1pb", "xrp1na", "xrp1nb")}
    expected |= {("xint1", name) for name in ("xmqp", "xmqn", "xrqp", "xrqn")}
    assert expected <= pairs
    assert all(outer == "xchop" for outer, _ in pairs - expected)


def test_chopper_devices_are_chopped():
    text = NETLIST.replace("\n.ends seam_open", "\nxchop VDD VSS CHS CHC chopper\n.ends seam_open")
    text += ".subckt chopper VDD VSS CHS CHC\nXMSSP D1P CHS X1P VSS sg13_lv_nmos w=48u l=0.13u\n" \
            "XMLSP L1P CHS Z1P VDD sg13_lv_pmos w=128u l=0.13u\n.ends chopper\n"
    assert model.chopped_instances(text) == CHOPPED | {("xchop", "xmssp"), ("xchop", "xmlsp")}


def test_netlist_without_the_sources_fails():
    with pytest.raises(MeasurementError):
        model.chopped_instances(NETLIST.replace("VSN1 sn1", "VBN sn1").replace("VPL1 sp1", "VBN sp1"))
    with pytest.raises(MeasurementError):
        model.chopped_instances(NETLIST.replace("seam_open", "seam_top"))


def test_split_and_fits_known_answer(tmp_path):
    path = write_raw(tmp_path / "noise.raw", noise_plot(SOURCES, 1e6 / FREQUENCY))
    found = model.noise_fits(path, NETLIST)
    chopped = 4e-24 + 5e-24 + 1e-24
    assert found["noise_chopped_sources"] == 3
    assert found["noise_chopped_white_pa"] == pytest.approx(math.sqrt(chopped) * 1e12)
    assert found["noise_chopped_corner_hz"] == pytest.approx((4e-24 * 8000 + 1e-24 * 3000) / chopped)
    assert found["noise_rest_white_pa"] == pytest.approx(math.sqrt(4e-25) * 1e12)
    assert found["noise_rest_corner_hz"] == pytest.approx(3e-25 * 1500 / 4e-25)
    assert found["noise_fit_inband_na"] == pytest.approx(found["noise_inband_na"], rel=1e-3)
    assert max(found["noise_chopped_misfit_db"], found["noise_rest_misfit_db"]) < 1e-6


# ----------------------------------------------------------------------------
# ngspice known answer
# ----------------------------------------------------------------------------

# A 10 k resistor with flicker noise (KF I^2 / f) and a 40 k one without,
# both at the input node, read through noiseless filters that make the output
# density fall steeply. The bias puts 1 V * 8 k / 18 k across the 10 k.
KNOWN_DECK = """* noise_known_answer.sp    resistor noise through a steep filter
vbias  b  0  1
rbias  b  a  10k noisy=0
rflick a  0  flicker 10k
.model flicker r kf=1e-12 af=2 ef=1
rwhite a  0  40k
iin    0  a  dc 0 ac 1
ca     a  0  1n
ebuf   c  0  a 0 1
rf1    c  d  1k noisy=0
cf1    d  0  1u
rf2    d  e  1k noisy=0
cf2    e  0  1u
.control
noise v(e) iin dec 10 1 400e3 1
setplot noise1
set filetype = binary
write known.raw
.endc
.end
"""


def test_ngspice_spectra_known_answer(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "known.sp").write_text(KNOWN_DECK)
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, total, spectra = model.source_spectra(tmp_path / "known.raw")
    assert set(spectra) == {"rflick", "rwhite"}

    thermal = 4 * BOLTZMANN * KELVIN
    flicker = 1e-12 * (8 / 18 / 10e3) ** 2
    white, corner, misfit = model.fit_flicker(frequency, spectra["rflick"])
    assert white == pytest.approx(thermal / 10e3, rel=1e-3)
    assert corner == pytest.approx(flicker / (thermal / 10e3), rel=1e-3)
    assert misfit < 0.01
    white, corner, _ = model.fit_flicker(frequency, spectra["rwhite"])
    assert white == pytest.approx(thermal / 40e3, rel=1e-3)
    assert corner == pytest.approx(0, abs=1e-3)

    # the integral of the input density, not ngspice's inoise_total
    expected = thermal * (1 / 10e3 + 1 / 40e3) * 249e3 + flicker * math.log(250)
    assert model.band_power(frequency, total, 1e3, 250e3) == pytest.approx(expected, rel=1e-3)
