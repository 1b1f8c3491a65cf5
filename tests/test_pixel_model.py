import math

import pytest

from model import pixel
from model.pixel import DriverLaw, ModelError, OledLaw, Parameters


def square_law(beta=2e-6, vt0=0.8, ut=1e-4):
    """With a thermal voltage this small, the law is the square law down to a fraction of a mV."""
    return DriverLaw(beta=beta, vt0=vt0, gamma=0.0, phi=0.7, slope_scale=1.0, theta=0.0, ut=ut)


def plain_pixel(**changes):
    values = dict(driver=square_law(), oled=OledLaw(saturation=1e-30, ideality_ut=0.052, series=1e5),
                  vref=1.0, vint=0.2, cathode=-2.1, vgs_comp=0.8, k=1.0 - 1e-12, q_write=0.0, q_emit=0.0,
                  channel_share=0.0, bootstrap_loss=0.0)
    values.update(changes)
    return Parameters(**values)


# DRIVER

def test_square_law_well_above_threshold():
    # beta / 2 (VGS - VT)^2 = 1e-6 * 0.5^2
    assert pixel.driver_current(square_law(), 1.3, 0.4) == pytest.approx(2.5e-7, rel=1e-6)


def test_weak_inversion_falls_by_e_every_n_ut():
    driver = square_law(ut=0.0257)
    low, lower = (pixel.driver_current(driver, vgs, 0.0) for vgs in (0.3, 0.3 - driver.ut))
    assert low / lower == pytest.approx(math.e, rel=1e-3)


def test_body_term_raises_the_threshold_with_the_source():
    driver = DriverLaw(beta=1e-6, vt0=0.8, gamma=0.8, phi=0.7, slope_scale=1.0, theta=0.0, ut=0.0257)
    assert pixel.threshold(driver, 0.6) - pixel.threshold(driver, 0.2) == pytest.approx(
        0.8 * (math.sqrt(1.3) - math.sqrt(0.9)), rel=1e-9)
    assert pixel.driver_current(driver, 1.5, 0.6) < pixel.driver_current(driver, 1.5, 0.2)


def test_fit_recovers_a_known_driver():
    truth = DriverLaw(beta=9e-7, vt0=0.78, gamma=0.72, phi=0.72, slope_scale=1.2, theta=0.03, ut=0.0257)
    points = [(vgs / 100, vs, pixel.driver_current(truth, vgs / 100, vs))
              for vs in (0.2, 0.5, 0.8) for vgs in range(80, 230, 3)]
    fitted = pixel.fit_driver(points, 25.0)
    assert fitted.fit_error < 2e-3
    assert pixel.driver_current(fitted, 1.3, 0.6) == pytest.approx(pixel.driver_current(truth, 1.3, 0.6), rel=2e-3)


def test_fit_refuses_garbled_points():
    with pytest.raises(ModelError):
        pixel.fit_driver([(1.2, 0.2, "nan-ish")] * 20, 25.0)
    with pytest.raises(ModelError):
        pixel.fit_driver([(1.2, 0.2, 1e-8)] * 20, 25.0)  # one source level only


# OLED

def test_oled_fit_recovers_its_law():
    truth = OledLaw(saturation=8.6e-31, ideality_ut=0.0522, series=1e5)
    points = [(pixel.anode_voltage(truth, current), current) for current in (1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7)]
    fitted = pixel.fit_oled(points)
    assert fitted.series == pytest.approx(1e5, rel=1e-3)
    assert fitted.ideality_ut == pytest.approx(0.0522, rel=1e-4)


# COUPLING

def phases_for(k, q_write, vgs_comp=1.14, vref=1.6):
    return [{"comp": vgs_comp, "write": vgs_comp + k * (level - vref) + q_write,
             "emit": [(anode, vgs_comp + k * (level - vref) + q_write + 0.01 - 0.15 * (anode - 0.2))
                      for anode in (0.4, 0.6, 0.8)]}
            for level in (1.6, 2.3)]


def test_coupling_recovers_k_and_loss_in_either_order():
    phases = phases_for(0.65, 0.01)
    forward = pixel.coupling_from_phases([1.6, 2.3], 1.6, 0.2, phases, square_law())
    backward = pixel.coupling_from_phases([2.3, 1.6], 1.6, 0.2, phases[::-1], square_law())
    for found in (forward, backward):
        assert found["k"] == pytest.approx(0.65, rel=1e-9)
        assert found["q_write"] == pytest.approx(0.01, abs=1e-9)
        assert found["bootstrap_loss"] == pytest.approx(0.15, rel=1e-9)


def test_coupling_needs_two_distinct_levels():
    with pytest.raises(ModelError):
        pixel.coupling_from_phases([1.6, 1.61], 1.6, 0.2, phases_for(0.65, 0.0), square_law())


# EMISSION

def test_plain_pixel_gives_the_square_law_of_its_data_step():
    # no residual, no body term, k of 1: beta / 2 (VDATA - VREF)^2 = 1e-6 * 0.3^2
    assert pixel.emission_current(plain_pixel(), 1.3) == pytest.approx(9e-8, rel=1e-5)


def test_coupling_scales_the_data_step():
    assert pixel.emission_current(plain_pixel(k=0.5), 1.3) == pytest.approx(1e-6 * 0.15 ** 2, rel=1e-5)


def test_bootstrap_loss_lowers_the_current():
    assert pixel.emission_current(plain_pixel(bootstrap_loss=0.1), 1.3) < pixel.emission_current(plain_pixel(), 1.3)


def test_droop_sign_and_size():
    params = plain_pixel()
    # gate falls 1 mV over 1 ms: 1 - (0.299 / 0.3)^2
    assert pixel.droop(params, 1.3, -1.0, 1e-3) == pytest.approx(1 - (0.299 / 0.3) ** 2, rel=1e-3)
    assert pixel.droop(params, 1.3, 1.0, 1e-3) < 0


def test_law_errors_are_zero_on_the_law_and_signed_off_it():
    vdata = [1.6, 1.7, 1.8]
    exact = [2e-6 * (volts - 1.3) ** 2 for volts in vdata]
    assert pixel.law_errors(vdata, exact, 1.3) == pytest.approx([0, 0, 0], abs=1e-12)
    errors = pixel.law_errors(vdata, [exact[0] * 1.02, exact[1], exact[2] * 0.98], 1.3)
    assert errors[0] > 0 > errors[2]


def test_noise_of_a_flat_density():
    params = plain_pixel()
    spectrum = [(frequency, 1e-24) for frequency in (1, 10, 100, 1000)]
    band, sampled = pixel.noise(params, 1.3, spectrum, (1, 1000), 100e-15, 25.0)
    assert band == pytest.approx(math.sqrt(1e-24 * 999) / 9e-8, rel=1e-6)
    gm = 2e-6 * 0.3
    assert sampled == pytest.approx(gm * math.sqrt(2 * 1.380649e-23 * 298.15 / 100e-15) / 9e-8, rel=1e-3)


def test_noise_refuses_a_negative_density():
    with pytest.raises(ModelError):
        pixel.noise(plain_pixel(), 1.3, [(1, 1e-24), (10, -1e-24)], (1, 1000), 100e-15, 25.0)


# PARAMETERS

def test_record_round_trip():
    params = plain_pixel(k=0.65)
    assert pixel.from_record(pixel.to_record(params)) == params


def test_missing_parameter_is_named():
    record = pixel.to_record(plain_pixel())
    del record["driver.beta"]
    with pytest.raises(ModelError, match="driver.beta is missing"):
        pixel.from_record(record)


@pytest.mark.parametrize("value", ["0.65x", float("nan"), None, True])
def test_garbled_parameter_fails(value):
    record = pixel.to_record(plain_pixel())
    record["k"] = value
    with pytest.raises(ModelError):
        pixel.from_record(record)


def test_coupling_outside_its_range_fails():
    with pytest.raises(ModelError):
        plain_pixel(k=1.4)
