import pytest

from benches import line


def intervals():
    return {name: spans[0] for name, spans in line.pulses([0.0]).items()}


def test_steps_in_cycles():
    spans = intervals()
    cycles = {name: round((end - start) / line.CYCLE) for name, (start, end) in spans.items()}
    assert cycles == {"sel": 69, "pre": 5, "ref": 46, "cmp": 40, "wr": 20}
    assert spans["wr"][0] == pytest.approx(50 * line.CYCLE)


@pytest.mark.parametrize("first, second", [("pre", "cmp"), ("ref", "wr"), ("cmp", "wr")])
def test_switches_sharing_a_node_never_overlap(first, second):
    spans = intervals()
    (a_start, a_end), (b_start, b_end) = spans[first], spans[second]
    assert a_end + line.EDGE < b_start or b_end + line.EDGE < a_start


def test_emission_follows_select():
    text = line.em_pwl([0.0], 5.0)
    assert f"{line.EMISSION_START * line.CYCLE:.9g} 0" in text
    assert line.EMISSION_START * line.CYCLE > intervals()["sel"][1] + line.EDGE


def test_pwl_is_in_time_order():
    text = line.pwl(line.pulses([1e-6, 1e-6 + line.LINE])["sel"], 5.0)
    times = [float(word) for word in text[4:-1].split()[::2]]
    assert times == sorted(times)
