# ----------------------------------------------------------------------------
# test_model_noise.py    the model's noise spectrum against its fits
# ----------------------------------------------------------------------------

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.signal import welch

from seam import MeasurementError
from seam import model

# the fits of loop_noise at tt, white in A^2/Hz and corner in Hz
CHOPPED = (3.66e-12**2, 6950.0)
REST    = (0.626e-12**2, 1440.0)

BLOCK    = 16                      # periods summed into each written value
PERIODS  = 2**18                   # 8.4 ms a seed
SEEDS    = tuple(range(1, 17, 2))  # 67 ms in all
SEGMENT  = 2**12                   # blocks, 2.1 ms, so 488 Hz bins
CHECKED  = (2.5e3, 25e3, 250e3)
BAND     = 1.4                     # bins from f / 1.4 to 1.4 f are averaged


def noise_values(chopped=CHOPPED, rest=REST):
    values = model.ideal_parameters()
    white = chopped[0] + rest[0]
    values.update(noise=math.sqrt(white * model.PERIOD / 2), noise_chopped_share=chopped[0] / white,
                  flicker=rest[0] * rest[1], flicker_chopped=chopped[0] * chopped[1])
    return values


def fitted(frequency):
    return CHOPPED[0] * (1 + CHOPPED[1] / frequency) + REST[0] * (1 + REST[1] / frequency)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    image = folder / "seam_noise.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model.ROOT / "model/seam_model.sv"),
                           str(model.ROOT / "model/seam_noise_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed: {done.stderr.strip()}")
    return image


def block_currents(image, values, seed, periods=PERIODS, block=BLOCK, chop=False):
    """Mean input noise current of each block of periods, A."""
    sums = image.parent / f"sums_{seed}_{periods}_{block}_{int(chop)}.txt"
    arguments = [f"+{key}={value:.17g}" for key, value in values.items()]
    arguments += [f"+seed={seed}", f"+periods={periods}", f"+block={block}", f"+chop={int(chop)}",
                  f"+sums_file={sums}"]
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    if done.returncode != 0 or "ERROR" in done.stdout + done.stderr:
        raise MeasurementError(f"noise bench failed: {(done.stdout + done.stderr).strip()}")
    charges = np.loadtxt(sums, ndmin=1)
    if charges.size != periods // block:
        raise MeasurementError(f"{sums}: {charges.size} blocks, {periods // block} expected")
    return charges / (block * values["period"])


def spectrum(image, values, seeds, chop=False):
    """Welch density of the block currents, Hann and half overlap, averaged over the seeds."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(block_currents, image, values, seed, chop=chop) for seed in seeds]
        densities = [welch(run.result(), fs=1 / (BLOCK * values["period"]), nperseg=SEGMENT)
                     for run in runs]
    return densities[0][0], np.mean([density for _, density in densities], axis=0)


def banded(frequency, density, centre):
    inside = (frequency >= centre / BAND) & (frequency <= centre * BAND)
    return float(np.mean(density[inside]))


def error_db(frequency, density, centre):
    inside = (frequency >= centre / BAND) & (frequency <= centre * BAND)
    return 10 * math.log10(np.mean(density[inside]) / np.mean(fitted(frequency[inside])))


@pytest.fixture(scope="module")
def base(image):
    return spectrum(image, noise_values(), SEEDS)


@pytest.mark.parametrize("centre", CHECKED)
def test_noise_spectrum_matches_the_fits(base, centre):
    error = error_db(*base, centre)
    assert abs(error) < 1.0, f"{error:+.2f} dB at {centre:g} Hz"


def test_chop_flips_the_chopped_part_each_period(image):
    # All white power chopped, so each CHOP period is the base one times +1, -1, ...
    values = dict(noise_values(), noise_chopped_share=1.0, flicker=0.0)
    base = block_currents(image, values, 1, periods=4096, block=1)
    chopped = block_currents(image, values, 1, periods=4096, block=1, chop=True)
    assert np.allclose(chopped, base * (-1.0) ** np.arange(base.size), rtol=1e-6, atol=0)


def test_chop_leaves_the_unchopped_part(image):
    values = dict(noise_values(), noise_chopped_share=0.0, flicker_chopped=0.0)
    base = block_currents(image, values, 1, periods=4096, block=1)
    assert np.allclose(block_currents(image, values, 1, periods=4096, block=1, chop=True), base, rtol=1e-6, atol=0)


def test_chop_removes_the_chopped_flicker_from_every_block(image):
    # The chopped states are held for an even number of periods, so each
    # block of 16 sums their flicker to nothing.
    values = dict(noise_values(), noise=0.0)
    rest = block_currents(image, dict(values, flicker_chopped=0.0), 1, periods=65536)
    both = block_currents(image, values, 1, periods=65536, chop=True)
    assert np.max(np.abs(both - rest)) < 1e-6 * np.std(rest)


def test_split_white_keeps_its_level_in_chop_mode(image):
    values = noise_values(chopped=(CHOPPED[0], 0.0), rest=(REST[0], 0.0))
    frequency, density = spectrum(image, values, SEEDS[:2], chop=True)
    for centre in CHECKED[1:]:
        assert banded(frequency, density, centre) == pytest.approx(CHOPPED[0] + REST[0], rel=0.1)


def test_flicker_starts_at_its_stationary_variance(image):
    # First block of each seed, flicker alone: six poles of K ln 10 each.
    values = dict(noise_values(), noise=0.0)
    flicker = values["flicker"] + values["flicker_chopped"]
    first = [block_currents(image, values, seed, periods=BLOCK)[0] for seed in range(1, 129, 2)]
    ratio = np.var(first) / (6 * flicker * math.log(10))
    assert 0.6 < ratio < 1.6
