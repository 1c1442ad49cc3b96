import os
import random
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from elastic_ohm import trim

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"


def write_readings(path, rows):
    path.write_text("vin_v,iout_a,code\n" + "".join(f"{v},{i},{c}\n" for v, i, c in rows))
    return path


def run_trim(*arguments, cwd=REPO, pythonpath=REPO):
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    if pythonpath:
        environment["PYTHONPATH"] = str(pythonpath)
    return subprocess.run([sys.executable, *map(str, arguments)], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def ideal_readings(ratio, low=0.7, high=1.5, sink=0.7e-3):
    conductance = 0.40625e-3 / ratio
    return [(low, sink - (low - 0.5) * conductance, 0), (high, sink - (high - 0.5) * conductance, 0)]


# KNOWN CODES
@pytest.mark.parametrize("name, code", [("code0", 0), ("code15", 15), ("code31", 31),
                                        ("code23_reversed", 23), ("code6_pin_voltage", 6),
                                        ("bom", 9), ("header_spaces_capitals", 20), ("extra_columns", 27),
                                        ("comments", 4)])
def test_case_files(name, code):
    assert trim.solve(CASES / f"trim_{name}.csv") == code


@pytest.mark.parametrize("name, line", [
    ("bom", "code 9 (trim4..trim0 = 01001)"),
    ("header_spaces_capitals", "code 20 (trim4..trim0 = 10100)"),
    ("extra_columns", "code 27 (trim4..trim0 = 11011)"),
    ("comments", "code 4 (trim4..trim0 = 00100)"),
])
def test_tester_exports_on_command_line(name, line):
    done = run_trim("-m", "elastic_ohm.trim", CASES / f"trim_{name}.csv")
    assert (done.returncode, done.stdout, done.stderr) == (0, line + "\n", "")


def test_trailing_empty_field(tmp_path):
    path = tmp_path / "trailing.csv"
    rows = ideal_readings((65 + 12) / 80)
    path.write_text("vin_v,iout_a,code\n" + "".join(f"{v},{i},{c},\n" for v, i, c in rows))
    assert trim.solve(path) == 12


@pytest.mark.parametrize("code", range(32))
def test_every_code_both_orders(tmp_path, code):
    rows = ideal_readings((65 + code) / 80)
    assert trim.solve(write_readings(tmp_path / "forward.csv", rows)) == code
    assert trim.solve(write_readings(tmp_path / "reverse.csv", rows[::-1])) == code


def test_rounds_to_nearest_conductance(tmp_path):
    # 0.4 LSB above code 10 stays at 10, 0.6 LSB above goes to 11
    assert trim.solve(write_readings(tmp_path / "a.csv", ideal_readings((75.4) / 80))) == 10
    assert trim.solve(write_readings(tmp_path / "b.csv", ideal_readings((75.6) / 80))) == 11


def test_sink_current_drops_out(tmp_path):
    rows = ideal_readings(1.0, sink=0.66e-3)
    assert trim.solve(write_readings(tmp_path / "sink.csv", rows)) == 15


def test_range_ends(tmp_path):
    assert trim.solve(write_readings(tmp_path / "low.csv", ideal_readings(0.8125))) == 0
    assert trim.solve(write_readings(tmp_path / "high.csv", ideal_readings(1.20))) == 31


# REFUSED FILES
@pytest.mark.parametrize("name, message", [
    ("missing_row", "expected 2 readings"),
    ("extra_row", "expected 2 readings"),
    ("not_a_number", "not a number"),
    ("code_not_zero", "code 0"),
    ("clipped", "clipped"),
    ("below_range", "outside the trimmable range"),
    ("above_range", "outside the trimmable range"),
    ("duplicate_column", "column code appears 2 times"),
    ("decimal_comma", "decimal comma .*point"),
    ("decimal_comma_quoted", "decimal comma .*point"),
    ("semicolons", "semicolons .*point"),
    ("latin1", "byte 0xb0 is not UTF-8"),
    ("utf16", "not UTF-8"),
    ("milliamperes", "look like mA, but the column is in A"),
    ("negative_currents", "positive into the out pin, so the file seems to use the other sign"),
])
def test_refused_files(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.solve(CASES / f"trim_{name}.csv")


@pytest.mark.parametrize("name", ["missing_row", "extra_row", "not_a_number", "code_not_zero", "clipped",
                                  "below_range", "above_range", "duplicate_column", "decimal_comma",
                                  "decimal_comma_quoted", "semicolons", "latin1", "utf16", "milliamperes",
                                  "negative_currents"])
def test_refusal_is_one_line(name):
    done = run_trim("-m", "elastic_ohm.trim", CASES / f"trim_{name}.csv")
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("trim: ")
    assert "Traceback" not in done.stderr


def test_clipped_high_reading_either_order(tmp_path):
    rows = [(0.7, 0.62e-3, 0), (1.5, 0.05e-3, 0)]
    for order, name in ((rows, "a.csv"), (rows[::-1], "b.csv")):
        with pytest.raises(trim.TrimError, match="clipped"):
            trim.solve(write_readings(tmp_path / name, order))


def test_two_readings_at_one_voltage(tmp_path):
    with pytest.raises(trim.TrimError, match="one reading near"):
        trim.solve(write_readings(tmp_path / "same.csv", [(0.7, 0.6e-3, 0), (0.7, 0.6e-3, 0)]))


def test_rising_current_refused(tmp_path):
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.solve(write_readings(tmp_path / "up.csv", [(0.7, 0.3e-3, 0), (1.5, 0.6e-3, 0)]))


def test_wrong_columns(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("vin,iout,code\n0.7,0.6e-3,0\n1.5,0.3e-3,0\n")
    with pytest.raises(trim.TrimError, match="columns"):
        trim.solve(path)


def test_empty_and_missing_file(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(trim.TrimError, match="no readings"):
        trim.solve(empty)
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.solve(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", ["1_5", "0x1", "1.5 V", ""])
def test_strict_numbers(tmp_path, text):
    path = tmp_path / "strict.csv"
    path.write_text(f"vin_v,iout_a,code\n0.7,6.1875e-04,0\n{text},2.9375e-04,0\n")
    with pytest.raises(trim.TrimError, match="vin_v is not a number"):
        trim.solve(path)


def test_non_finite(tmp_path):
    path = tmp_path / "nan.csv"
    path.write_text("vin_v,iout_a,code\n0.7,6.1875e-04,0\n1.5,nan,0\n")
    with pytest.raises(trim.TrimError, match="iout_a is not finite"):
        trim.solve(path)


def test_milliamperes_are_not_rescaled(tmp_path):
    rows = [(v, i * 1e3, c) for v, i, c in ideal_readings(1.0)]
    with pytest.raises(trim.TrimError, match="mA"):
        trim.solve(write_readings(tmp_path / "ma.csv", rows))


def test_other_sign_is_not_flipped(tmp_path):
    rows = [(v, -i, c) for v, i, c in ideal_readings(1.0)]
    with pytest.raises(trim.TrimError, match="other sign"):
        trim.solve(write_readings(tmp_path / "negative.csv", rows))


# LARGE FILES
class CountingFile:
    def __init__(self, handle, counted):
        self.handle, self.counted = handle, counted

    def read(self, size=-1):
        data = self.handle.read(size)
        self.counted.append(len(data))
        return data

    def __getattr__(self, name):
        return getattr(self.handle, name)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.handle.close()


def counting_open(monkeypatch):
    counted = []
    monkeypatch.setattr(trim, "open", lambda *arguments: CountingFile(open(*arguments), counted), raising=False)
    return counted


def test_large_file_refused_unread(tmp_path, monkeypatch):
    path = tmp_path / "large.csv"
    block = b"0.7,6.1875e-04,0\n1.5,2.9375e-04,0\n" * 32768
    with path.open("wb") as handle:
        handle.write(b"vin_v,iout_a,code\n")
        while handle.tell() < 100_000_000:
            handle.write(block)

    counted = counting_open(monkeypatch)
    with pytest.raises(trim.TrimError, match="larger than 64 kB"):
        trim.solve(path)
    assert sum(counted) <= trim.MAX_FILE_BYTES + 1

    done = run_trim("-m", "elastic_ohm.trim", path)
    assert done.returncode == 1 and len(done.stderr.splitlines()) == 1 and "Traceback" not in done.stderr
    path.unlink()


@pytest.mark.skipif(not hasattr(os, "mkfifo"), reason="needs a named pipe")
def test_stream_of_unknown_size_is_cut_off(tmp_path, monkeypatch):
    # A pipe reports no size, so only the cap on bytes read stops it.
    path = tmp_path / "stream.csv"
    os.mkfifo(path)

    def feed():
        try:
            with path.open("wb") as handle:
                handle.write(b"vin_v,iout_a,code\n")
                for _ in range(1000):
                    handle.write(b"0.7,6.1875e-04,0\n" * 6000)
        except BrokenPipeError:
            pass

    writer = threading.Thread(target=feed, daemon=True)
    writer.start()
    counted = counting_open(monkeypatch)
    with pytest.raises(trim.TrimError, match="larger than 64 kB"):
        trim.solve(path)
    writer.join(timeout=10)
    assert sum(counted) <= trim.MAX_FILE_BYTES + 1


def test_rows_stop_after_the_third(tmp_path, monkeypatch):
    path = tmp_path / "many.csv"
    path.write_text("vin_v,iout_a,code\n" + "0.7,6.1875e-04,0\n" * 3000)
    assert path.stat().st_size < trim.MAX_FILE_BYTES
    seen = []
    lines = trim.content_lines

    def counting_lines(text):
        for item in lines(text):
            seen.append(item)
            yield item

    monkeypatch.setattr(trim, "content_lines", counting_lines)
    with pytest.raises(trim.TrimError, match="found more than 2"):
        trim.solve(path)
    assert len(seen) == 1 + trim.READINGS + 1


# ARBITRARY BYTES
def test_arbitrary_bytes_refused_in_one_line(tmp_path, capsys):
    good = (CASES / "trim_code15.csv").read_bytes()
    generator = random.Random(7)
    path = tmp_path / "noise.csv"
    for trial in range(400):
        if trial % 2:
            data = bytes(generator.randrange(256) for _ in range(generator.randrange(120)))
        else:
            data = bytearray(good)
            for _ in range(generator.randrange(1, 4)):
                data[generator.randrange(len(data))] = generator.choice(b",.;#\"\n\r-e0 \xb0\xff\x00")
        path.write_bytes(bytes(data))
        status = trim.main([str(path)])
        output = capsys.readouterr()
        assert status in (0, 1), data
        assert len((output.out if status == 0 else output.err).splitlines()) == 1, data


# COMMAND LINE
def test_help():
    for option in ("-h", "--help"):
        done = run_trim("-m", "elastic_ohm.trim", option)
        assert done.returncode == 0 and done.stderr == ""
        assert done.stdout.startswith("usage: python -m elastic_ohm.trim")
        assert all(column in done.stdout for column in ("vin_v", "iout_a", "code", "positive into the out pin"))


@pytest.mark.parametrize("arguments", [["--verbose", "a.csv"], ["-x"], [], ["a.csv", "b.csv"]])
def test_usage_errors(arguments):
    done = run_trim("-m", "elastic_ohm.trim", *arguments)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.startswith("usage: ") and "Traceback" not in done.stderr


def test_file_named_like_an_option(tmp_path):
    write_readings(tmp_path / "-odd.csv", ideal_readings(1.0))
    done = run_trim("-m", "elastic_ohm.trim", "--", "-odd.csv", cwd=tmp_path)
    assert done.returncode == 0 and done.stdout.startswith("code 15 ")


def test_from_another_directory(tmp_path):
    done = run_trim("-m", "elastic_ohm.trim", CASES / "trim_code23_reversed.csv", cwd=tmp_path)
    assert (done.returncode, done.stdout) == (0, "code 23 (trim4..trim0 = 10111)\n")
    script = run_trim(REPO / "elastic_ohm" / "trim.py", CASES / "trim_code23_reversed.csv", cwd=tmp_path,
                      pythonpath=None)
    assert (script.returncode, script.stdout) == (0, "code 23 (trim4..trim0 = 10111)\n")


def test_command_line():
    good = subprocess.run([sys.executable, "-m", "elastic_ohm.trim", str(CASES / "trim_code23_reversed.csv")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.strip() == "code 23 (trim4..trim0 = 10111)"
    bad = subprocess.run([sys.executable, "-m", "elastic_ohm.trim", str(CASES / "trim_clipped.csv")],
                         capture_output=True, text=True)
    assert bad.returncode == 1
    assert "clipped" in bad.stderr and bad.stdout == ""
