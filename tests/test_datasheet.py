import pytest

from model import pixel
from plots import datasheet
from plots.datasheet import PlotError


def sample(vref=1.0, data=1.3, vgs_comp=0.8):
    params = pixel.Parameters(
        driver=pixel.DriverLaw(beta=2e-6, vt0=0.8, gamma=0.0, phi=0.7, slope_scale=1.0, theta=0.0, ut=1e-4),
        oled=pixel.OledLaw(saturation=1e-30, ideality_ut=0.052, series=1e5), vref=vref, vint=0.2, cathode=-2.1,
        vgs_comp=vgs_comp, k=0.5, q_write=0.0, q_emit=0.0, channel_share=0.0, bootstrap_loss=0.0)
    return {**pixel.to_record(params), "data_mid": data, "transistor_na": 25.0}


def test_budget_puts_a_column_spread_on_the_column():
    shares = datasheet.budget([sample(vref=vref) for vref in (0.99, 1.0, 1.01)])
    assert shares["pixel"] == pytest.approx(0, abs=1e-12)
    assert shares["column"] == pytest.approx(shares["model"], rel=1e-9)
    assert shares["column"] > 0.01


def test_budget_puts_a_pixel_spread_on_the_pixel():
    shares = datasheet.budget([sample(vgs_comp=value) for value in (0.805, 0.8, 0.795)])
    assert shares["column"] == pytest.approx(0, abs=1e-12)
    # square law at 0.15 V of overdrive: +-5 mV moves the current by about +-6.7%
    assert shares["pixel"] == pytest.approx(0.0667, rel=0.02)


def test_budget_needs_samples():
    with pytest.raises(PlotError):
        datasheet.budget([sample(), sample()])


def test_printed_needs_exactly_one_value(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("midgray_na = 24.056\nuncompensated_na = 20.121\n")
    assert datasheet.printed(path, "midgray_na") == pytest.approx(24.056)
    path.write_text("midgray_na = 24.056\nmidgray_na = 24.1\n")
    with pytest.raises(PlotError):
        datasheet.printed(path, "midgray_na")


def test_waves_refuses_a_short_line(tmp_path):
    path = tmp_path / "waves"
    path.write_text(" time i(vlight0)\n 0 1e-9\n 1e-6\n")
    with pytest.raises(PlotError):
        datasheet.waves(path)


def test_window_means_of_a_ramp_and_a_square_wave():
    time = [index * 1e-6 for index in range(201)]
    ramp = [moment * 1e3 for moment in time]
    means = datasheet.window_means(time, ramp, 50e-6)
    assert [round(value, 9) for _, value in means] == [0.025, 0.075, 0.125, 0.175]
    square = [1.0 if index % 2 else -1.0 for index in range(201)]
    assert all(abs(value) < 1e-9 for _, value in datasheet.window_means(time, square, 50e-6))


def write_curve(folder, corner, tracking, held):
    log = folder / corner / "spec" / "tempco_curve" / corner / "command.log"
    log.parent.mkdir(parents=True)
    lines = [f"midgray_na_{temp}c = {value}\nheld_na_{temp}c = {held[index]}\n" for index, (temp, value) in enumerate(tracking)]
    log.write_text("trim_code = 16\n" + "".join(lines))


def test_temperature_curves_read_each_corner(tmp_path):
    for corner in datasheet.CORNERS:
        write_curve(tmp_path, corner, [(0, 24.0), (25, 25.0), (70, 26.0)], [17.0, 25.0, 35.0])
    curves = datasheet.temperature_curves(tmp_path)
    assert curves["ff_hot"]["temp"] == [0, 25, 70]
    assert curves["tt"]["tracking"] == [24.0, 25.0, 26.0]
    assert curves["sf_hot"]["held"] == [17.0, 25.0, 35.0]


def test_temperature_curves_need_every_corner(tmp_path):
    for corner in datasheet.CORNERS[:-1]:
        write_curve(tmp_path, corner, [(0, 24.0), (25, 25.0), (70, 26.0)], [17.0, 25.0, 35.0])
    with pytest.raises(datasheet.PlotError, match="0 files"):
        datasheet.temperature_curves(tmp_path)


def test_temperature_curves_refuse_a_garbled_value(tmp_path):
    for corner in datasheet.CORNERS:
        write_curve(tmp_path, corner, [(0, 24.0), (25, 25.0), (70, 26.0)], [17.0, "nan?", 35.0])
    with pytest.raises(ValueError):
        datasheet.temperature_curves(tmp_path)


def coded_log(folder, corner, currents, trim=11):
    path = folder / corner / "spec" / "codes_coded_curve" / corner / "command.log"
    path.parent.mkdir(parents=True)
    lines = [f"trim_code = {trim}"] + [f"code{code}_na = {value}" for code, value in enumerate(currents, start=1)]
    path.write_text("\n".join(lines) + "\n")


def test_coded_curves_read_each_code_in_order(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        coded_log(tmp_path, corner, [10.0 * (code + index) for code in range(1, 17)], trim=index)
    curves = datasheet.coded_curves(tmp_path)
    assert curves["tt"]["current"][0] == pytest.approx(10.0)
    assert curves["tt"]["current"][15] == pytest.approx(160.0)
    assert curves["ss_cold"]["current"][0] == pytest.approx(20.0)
    assert curves["ss_cold"]["trim"] == 1


def test_coded_curves_need_every_code(tmp_path):
    for corner in datasheet.CORNERS:
        coded_log(tmp_path, corner, [10.0] * 15)
    with pytest.raises(PlotError):
        datasheet.coded_curves(tmp_path)


def test_coded_curves_refuse_a_negative_current(tmp_path):
    for corner in datasheet.CORNERS:
        coded_log(tmp_path, corner, [10.0] * 15 + [-5.0])
    with pytest.raises(PlotError):
        datasheet.coded_curves(tmp_path)


def test_coded_curves_need_every_corner(tmp_path):
    coded_log(tmp_path, "tt", [10.0] * 16)
    with pytest.raises(PlotError):
        datasheet.coded_curves(tmp_path)


def span_log(folder, corner, currents, trim=11):
    """currents: by code, the readings at 0, 25 and 70 C."""
    path = folder / corner / "spec" / "span_curve" / corner / "command.log"
    path.parent.mkdir(parents=True)
    lines = [f"trim_code_25c = {trim}"]
    for code, values in currents.items():
        lines += [f"code{code}_na_{temp}c = {value}" for temp, value in zip((0, 25, 70), values)]
    path.write_text("\n".join(lines) + "\n")


def test_span_curves_read_each_code_and_temperature(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        span_log(tmp_path, corner, {1: [9.0, 10.0, 12.0], 5: [24.0, 25.0, 26.0], 16: [110.0, 100.0, 90.0 - index]}, trim=index)
    curves = datasheet.span_curves(tmp_path)
    assert curves["tt"][1] == [9.0, 10.0, 12.0]
    assert curves["tt"][16] == [110.0, 100.0, 90.0]
    assert curves["ss_cold"][16][2] == pytest.approx(89.0)
    assert curves["ss_cold"]["trim"] == 1


def test_span_curves_need_every_code(tmp_path):
    for corner in datasheet.CORNERS:
        span_log(tmp_path, corner, {1: [9.0, 10.0, 12.0], 16: [110.0, 100.0, 90.0]})
    with pytest.raises(PlotError):
        datasheet.span_curves(tmp_path)


def test_span_curves_refuse_a_negative_current(tmp_path):
    for corner in datasheet.CORNERS:
        span_log(tmp_path, corner, {1: [9.0, 10.0, 12.0], 5: [24.0, -25.0, 26.0], 16: [110.0, 100.0, 90.0]})
    with pytest.raises(PlotError):
        datasheet.span_curves(tmp_path)
