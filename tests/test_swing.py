import math

import pytest

from bench import swing

PERIOD = 100e-9


def table_text(time, columns):
    """A wrdata table: each vector beside its own copy of the time column."""
    return "".join(" ".join(f"{t:.10e} {column[index]:.10e}" for column in columns) + "\n"
                   for index, t in enumerate(time))


def sine_device(time, centre, amplitude, vdsat, sign=1):
    vds = [sign * (centre + amplitude * math.sin(2 * math.pi * t / PERIOD)) for t in time]
    return vds, [sign * vdsat] * len(time)


TIME = [index * PERIOD / 500 for index in range(0, 2001)]


def test_known_minimum_and_its_time():
    vds, vdsat = sine_device(TIME, 0.40, 0.05, 0.20)
    table = swing.read_table(table_text(TIME, [vds, vdsat]), 2)
    value, when = swing.margin(table[0], table[1], table[2], 2 * PERIOD, 4 * PERIOD)
    assert value == pytest.approx(0.15, abs=1e-6)
    assert when == pytest.approx(2.75 * PERIOD, rel=1e-9)


def test_pmos_signs_fold():
    vds, vdsat = sine_device(TIME, 0.40, 0.05, 0.20, sign=-1)
    value, _ = swing.margin(TIME, vds, vdsat, 2 * PERIOD, 4 * PERIOD)
    assert value == pytest.approx(0.15, abs=1e-6)


def test_dip_before_the_window_is_ignored():
    vds, vdsat = sine_device(TIME, 0.40, 0.05, 0.20)
    vds[100] = 0.1
    value, _ = swing.margin(TIME, vds, vdsat, 2 * PERIOD, 4 * PERIOD)
    assert value == pytest.approx(0.15, abs=1e-6)


def test_window_must_be_covered():
    with pytest.raises(swing.WaveformError, match="the window"):
        swing.margin(TIME[:1500], [0.4] * 1500, [0.2] * 1500, 2 * PERIOD, 4 * PERIOD)


@pytest.mark.parametrize("first, second, expected", [(0.12, 0.30, "a"), (0.30, 0.12, "b")])
def test_worst_in_both_orders(first, second, expected):
    name, value, _ = swing.worst({"a": (first, 1e-7), "b": (second, 2e-7)})
    assert name == expected and value == pytest.approx(0.12)


def test_two_devices_in_one_table():
    low = sine_device(TIME, 0.30, 0.10, 0.10)
    high = sine_device(TIME, 0.60, 0.10, 0.10)
    for order in ((low, high), (high, low)):
        table = swing.read_table(table_text(TIME, [*order[0], *order[1]]), 4)
        margins = {"first": swing.margin(table[0], table[1], table[2], 2 * PERIOD, 4 * PERIOD),
                   "second": swing.margin(table[0], table[3], table[4], 2 * PERIOD, 4 * PERIOD)}
        name, value, _ = swing.worst(margins)
        assert value == pytest.approx(0.10, abs=1e-6)
        assert name == ("first" if order[0] is low else "second")


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GOOD = table_text(TIME[:5], [[0.4] * 5, [0.2] * 5])


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    (GOOD.splitlines()[0] + "\n", "fewer than two"),
    (garble(GOOD, "4.0000000000e-01", "nan"), "not finite"),
    (garble(GOOD, "4.0000000000e-01", "0.4V"), "not a number"),
    (GOOD + "1.0e-09 0.4\n", "columns"),
    (GOOD.replace(" 2.0000000000e-01", " 2.0000000000e-01 7.0", 1), "columns"),
])
def test_garbled_tables(text, message):
    with pytest.raises(swing.WaveformError, match=message):
        swing.read_table(text, 2)


def test_time_columns_must_agree():
    lines = GOOD.splitlines()
    words = lines[2].split()
    words[2] = "9.9e-09"
    text = "\n".join(lines[:2] + [" ".join(words)] + lines[3:]) + "\n"
    with pytest.raises(swing.WaveformError, match="time columns disagree"):
        swing.read_table(text, 2)


def test_no_devices():
    with pytest.raises(swing.WaveformError, match="no devices"):
        swing.worst({})
