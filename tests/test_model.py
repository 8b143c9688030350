# ----------------------------------------------------------------------------
# test_model.py    model parameters, noise shares and the ideal loop
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from seam import MeasurementError, dc_decode
from seam import model

FIGURES = {
    "charge_plus_after_plus_fc": 350.0, "charge_plus_after_minus_fc": 346.0,
    "charge_minus_after_plus_fc": -346.0, "charge_minus_after_minus_fc": -350.0,
    "dac2_plus_after_plus_fc": 142.0, "dac2_plus_after_minus_fc": 141.0,
    "dac2_minus_after_plus_fc": -141.0, "dac2_minus_after_minus_fc": -142.0,
    "tau_ns": 15.0, "dac1_signed_pct": 0.04314, "dac2_signed_pct": -0.002,
    "y1_pf": 20.0, "y2_pf": 6.9, "y1_node_mohm": 11.4, "y2_node_mohm": 8.7,
    "int1_gm_us": 123.0, "int2_gm_us": 77.0, "comparator_offset_na": 5.0,
    "inband_noise_na": 2.0, "y1_high_mv": 300.0, "y1_low_mv": -280.0,
    "noise_chopped_white_pa": 3.6, "noise_chopped_corner_hz": 7000.0,
    "noise_rest_white_pa": 0.6, "noise_rest_corner_hz": 1400.0,
    "y2_high_mv": 500.0, "y2_low_mv": -510.0,
}

# DAC1 windows made from a known table, memory charge and decay
TABLE  = {(1, 1): 350.0, (1, -1): 346.0, (-1, 1): -346.5, (-1, -1): -350.5}
MEMORY = 1.2
DECAY  = 0.6


def windows(table=TABLE, memory=MEMORY, decay=DECAY):
    found = {}
    names = {(1, 1): "plus_after_plus", (1, -1): "plus_after_minus",
             (-1, 1): "minus_after_plus", (-1, -1): "minus_after_minus"}
    for run, ones in model.FIXTURE_RUNS.items():
        signs = model.forced_signs(ones)
        for k in range(4):
            period = model.FIRST_WINDOW + k
            key = (signs[period], signs[period - 1])
            charge = table[key] + memory * model.older(signs, period, decay)
            if run == "alternating":
                found[f"charge_{names[key]}_fc"] = charge
            else:
                found[f"{run}_window_{k}_fc"] = charge
    return found


FIGURES.update(windows())


# ----------------------------------------------------------------------------
# Charge law
# ----------------------------------------------------------------------------

def test_exponential_slope_known_answer():
    # a pulse of 4.7 RC leaves a tail that gives 0.043% per 1% of width
    assert model.exponential_slope(4.7) == pytest.approx(0.04314, abs=2e-5)
    assert model.charge_shape(0.04314) == pytest.approx(4.7, abs=1e-3)


def test_doubled_slope_gives_another_shape():
    assert model.charge_shape(2 * 0.04314) < 4.2


def test_slope_without_tail_is_a_line():
    assert model.charge_shape(-0.0001) == 0.0


@pytest.mark.parametrize("slope", [1.0, 1.5, float("nan")])
def test_slope_with_no_exponential_fails(slope):
    with pytest.raises(MeasurementError):
        model.charge_shape(slope)


def test_centroid():
    period = model.PERIOD
    slope = model.exponential_slope(5.0)
    assert model.centroid(period / 2, 5.0, slope) == pytest.approx(0.5 + 0.1 * (1 - slope))
    assert model.centroid(period / 2, 5.0, slope, rectangular=True) == pytest.approx(0.75)


# ----------------------------------------------------------------------------
# DAC memory
# ----------------------------------------------------------------------------

def test_forced_signs_follow_the_fixture():
    # periods 6 to 9 of the alternating run: + after +, - after +, - after -, + after -
    assert model.forced_signs(2)[5:10] == [1, 1, -1, -1, 1]
    assert model.forced_signs(3)[6:10] == [1, -1, -1, -1]
    assert model.forced_signs(1)[:4] == [0, 0, 1, -1]


def test_memory_fit_known_answer():
    table, memory, decay, misfit = model.fit_memory(windows())
    assert decay == pytest.approx(DECAY, abs=1e-9)
    assert memory == pytest.approx(MEMORY, abs=1e-6)
    assert table[(-1, 1)] == pytest.approx(-346.5, abs=1e-6)
    assert misfit < 1e-6


def test_memory_of_the_other_sign_is_found():
    _, memory, _, _ = model.fit_memory(windows(memory=-MEMORY))
    assert memory == pytest.approx(-MEMORY, abs=1e-6)


def test_no_memory_keeps_the_table():
    table, memory, decay, _ = model.fit_memory(windows(memory=0.0))
    assert memory == pytest.approx(0, abs=1e-9)
    assert table == pytest.approx(TABLE)


def test_missing_window_fails():
    found = windows()
    del found["heavy_window_2_fc"]
    with pytest.raises(MeasurementError):
        model.fit_memory(found)


# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

NOISE_LOG = """\
inoise_total = 5.0000000000e-09
inoise_total_n.xcore.xr1.nr1 = 3.0000000000e-09
inoise_total_n.xcore.xr1.nr1_body thermal noise = 2.9000000000e-09
inoise_total_n.xm1.nsg13_lv_nmos = 4.0000000000e-09
inoise_total_n.xm1.nsg13_lv_nmos_flicker = 3.9000000000e-09
inoise_total_r2 = 0.0000000000e+00
inoise_total_r2_thermal = 0.0000000000e+00
onoise_total = 1.0000000000e-03
onoise_total_r2 = 1.0000000000e-03
"""


def test_rppd_share_known_answer():
    totals = model.noise_totals(NOISE_LOG)
    assert set(totals) == {"total", "n.xcore.xr1.nr1", "n.xm1.nsg13_lv_nmos", "r2"}
    assert model.rppd_share(totals) == pytest.approx(9 / 25)


def test_noise_sources_that_miss_the_total_fail():
    totals = model.noise_totals(NOISE_LOG.replace("4.0000000000e-09", "2.0000000000e-09", 1))
    with pytest.raises(MeasurementError):
        model.rppd_share(totals)


def test_missing_noise_list_fails():
    with pytest.raises(MeasurementError):
        model.noise_totals("inband_noise_na = 2.1\n")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_parameters_known_answer():
    values = model.parameters(FIGURES)
    assert values["dac1_pp"] == pytest.approx(350e-15)
    assert values["dac1_mm"] == pytest.approx(-350.5e-15)
    assert values["dac1_memory"] == pytest.approx(1.2e-15)
    assert values["dac2_pm"] == pytest.approx(141e-15)
    assert values["c1"] == pytest.approx(20e-12)
    assert values["r2"] == pytest.approx(8.7e6)
    assert values["shape1"] == pytest.approx(4.7, abs=0.01)
    assert values["shape2"] == 0.0
    assert values["slope2"] == pytest.approx(-0.002)
    # white of both fits as RMS charge a period, flicker as S_w f_c
    density = (3.6e-12) ** 2 + (0.6e-12) ** 2
    assert values["noise"] == pytest.approx(math.sqrt(density * model.PERIOD / 2))
    assert values["noise_chopped_share"] == pytest.approx(3.6**2 / (3.6**2 + 0.6**2))
    assert values["flicker_chopped"] == pytest.approx((3.6e-12) ** 2 * 7000)
    assert values["flicker"] == pytest.approx((0.6e-12) ** 2 * 1400)
    quiet = model.parameters(FIGURES, noise=False)
    assert quiet["noise"] == quiet["flicker"] == quiet["flicker_chopped"] == 0.0


@pytest.mark.parametrize("high, low, expected", [(300, -280, 280), (280, -300, 280)])
def test_limit_takes_the_nearer_rail_in_both_orders(high, low, expected):
    assert model.limit(high, low) == expected


def test_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["y2_pf"]
    with pytest.raises(MeasurementError):
        model.parameters(figures)


def test_non_finite_figure_fails():
    with pytest.raises(MeasurementError):
        model.parameters(dict(FIGURES, int1_gm_us=float("nan")))


def test_swapped_dac_sign_fails():
    figures = dict(FIGURES, **{name: -value for name, value in windows().items()})
    with pytest.raises(MeasurementError):
        model.parameters(figures)


def test_figure_reader_fails_on_garbled_value():
    with pytest.raises(MeasurementError):
        model.figure("y1_pf = 1.9e+01x\n", "y1_pf")
    with pytest.raises(MeasurementError):
        model.figure("y1_pf = nan\n", "y1_pf")
    assert model.figure("y1_pf = 1\ny1_pf = 2\n", "y1_pf") == 2


@pytest.mark.parametrize("first, second", [([0.1, -0.5, 0.48], [0.2, -0.45, 0.5]),
                                           ([0.2, -0.45, 0.5], [0.1, -0.5, 0.48])])
def test_largest_difference_in_both_orders(first, second):
    error, index = model.largest_difference(first, second)
    assert error == pytest.approx(0.1)
    assert index == 0


def test_largest_difference_needs_pairs():
    with pytest.raises(MeasurementError):
        model.largest_difference([0.1, 0.2], [0.1])


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def reference_bits(values, current, periods):
    """The same one-step equations, written out again."""
    y1 = y2 = 0.0
    previous, bits = 0, []
    period, c1, c2 = values["period"], values["c1"], values["c2"]
    for _ in range(periods):
        decision = int(values["gm2"] * y2 > values["offset"])
        sign = "m" if decision else "p"
        after = "m" if previous else "p"
        # the ideal set has no memory
        d1, d2 = values[f"dac1_{sign}{after}"], values[f"dac2_{sign}{after}"]
        mean = y1 + (current * period / 2 + d1 * (1 - values["centroid"])) / c1
        y2 = y2 + (values["gm1"] * period * mean + d2) / c2
        y1 = y1 + (current * period + d1) / c1
        bits.append(decision)
        previous = decision
    return np.array(bits)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("fraction", [-0.5, 0.0, 0.5, 0.3])
def test_ideal_dc_known_answer(image, fraction):
    values = model.ideal_parameters()
    decoded, record = model.dc_run(image, values, fraction, "ideal")
    assert decoded == pytest.approx(fraction, abs=2e-3)
    expected = reference_bits(values, fraction * model.full_scale(values), record.bits.size)
    assert np.array_equal(record.bits, expected)


def test_positive_input_gives_more_ones(image):
    values = model.ideal_parameters()
    _, record = model.dc_run(image, values, 0.5, "ones")
    assert np.mean(record.bits[model.SETTLE:]) == pytest.approx(0.75, abs=0.005)


def test_doubled_dac1_halves_the_decode(image):
    values = model.ideal_parameters()
    scale = model.full_scale(values)
    doubled = dict(values, **{name: 2 * values[name] for name in ("dac1_pp", "dac1_pm", "dac1_mp", "dac1_mm")})
    decoded, _ = model.dc_run(image, doubled, 0.5, "doubled", scale=scale)
    assert decoded == pytest.approx(0.25, abs=3e-3)


def test_ideal_tone_sndr(image):
    tone, _ = model.tone_run(image, model.ideal_parameters(), "ideal_tone")
    assert tone.signal_dbfs == pytest.approx(-6.0, abs=0.1)
    assert tone.sndr_db > 66


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1 0 0 0 0\n2 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        model.read_record(path, 2)
    path.write_text("1 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        model.read_record(path, 2)
    with pytest.raises(MeasurementError):
        model.read_record(tmp_path / "missing.txt", 2)
