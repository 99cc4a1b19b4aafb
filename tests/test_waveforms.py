from pathlib import Path

import numpy as np
import pytest

from bucor.measure import MeasurementError
from bucor.waveforms import read_number, read_raw, read_table

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# WRDATA TABLES

def test_ac_file_pairs_columns_into_complex_vectors():
    table = read_table(CASES / "tian" / "loop_v1.txt")
    assert table.names == ["frequency", "v(x1)", "i(vt1)"]
    assert len(table) == 50
    frequency = table.real("frequency")
    assert frequency[0] == pytest.approx(10.0) and frequency[-1] == pytest.approx(1e8)
    assert np.iscomplexobj(table.complex("v(x1)"))
    assert table.complex("i(vt1)")[0] == -4.99700040e-08 - 5.01095087e-10j


def test_branch_names_are_aliases(tmp_path):
    path = write(tmp_path / "a.txt", " frequency vt0#branch vt0#branch\n 1e3 1 2\n 1e4 3 4\n")
    table = read_table(path)
    assert table.complex("i(vt0)")[1] == 3 + 4j
    assert table.has("VT0#branch") and not table.has("i(vt1)")


def test_transient_file_keeps_uneven_steps():
    table = read_table(CASES / "step" / "step.txt")
    time = table.real("time")
    steps = np.diff(time)
    assert steps.min() < steps.max() / 10
    assert table.real("v(inp)")[0] == pytest.approx(0.1)


def test_scalars_written_after_op_carry_the_plot_scale():
    # ngspice writes the op plot's first node as the scale column, under its bare name
    table = read_table(CASES / "step" / "step_ref.txt")
    assert table.names == ["inp", "ref_lo", "ref_hi"]
    assert len(table) == 1
    assert table.real("ref_lo")[0] == pytest.approx(0.099)
    assert table.real("ref_hi")[0] == pytest.approx(1.485)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="track.txt is missing"):
        read_table(tmp_path / "track.txt")


def test_missing_column(tmp_path):
    table = read_table(write(tmp_path / "a.txt", " time v(inp)\n 0 1\n 1 1\n"))
    with pytest.raises(MeasurementError, match=r"no column v\(out\)"):
        table.real("v(out)")


def test_text_among_numbers(tmp_path):
    path = write(tmp_path / "a.txt", " time v(inp)\n 0 1\n 1 oops\n")
    with pytest.raises(MeasurementError, match="line 3, column v\\(inp\\): 'oops' is not a number"):
        read_table(path)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-Inf"])
def test_not_finite(tmp_path, word):
    path = write(tmp_path / "a.txt", f" time v(inp)\n 0 1\n 1 {word}\n")
    with pytest.raises(MeasurementError, match=f"line 3, column v\\(inp\\) is {word}"):
        read_table(path)


def test_short_row(tmp_path):
    path = write(tmp_path / "a.txt", " time v(inp) v(out)\n 0 1 1\n 1 1\n")
    with pytest.raises(MeasurementError, match="line 3: 2 values under 3 column names"):
        read_table(path)


def test_no_header(tmp_path):
    with pytest.raises(MeasurementError, match="not a header"):
        read_table(write(tmp_path / "a.txt", " 0 1\n 1 2\n"))


def test_empty_and_too_short(tmp_path):
    with pytest.raises(MeasurementError, match="is empty"):
        read_table(write(tmp_path / "a.txt", "\n"))
    with pytest.raises(MeasurementError, match="1 rows of data, too few"):
        read_table(write(tmp_path / "b.txt", " time v(a)\n 0 1\n"), least=2)


def test_scale_per_vector_is_refused(tmp_path):
    # wrdata without wr_singlescale repeats the scale before every vector
    path = write(tmp_path / "a.txt", " time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasurementError, match="time appears more than once"):
        read_table(path)


def test_real_and_complex_are_not_confused(tmp_path):
    table = read_table(write(tmp_path / "a.txt", " frequency v(a) v(a) v(b)\n 1 1 2 3\n 2 1 2 3\n"))
    with pytest.raises(MeasurementError, match="is complex"):
        table.real("v(a)")
    with pytest.raises(MeasurementError, match="has one column"):
        table.complex("v(b)")


# SINGLE NUMBERS

@pytest.mark.parametrize("text, value", [("2E-06\n", 2e-6), ("ts = 2.000000e-06\n", 2e-6), ("\n 1.5e-4 \n\n", 1.5e-4)])
def test_number_file(tmp_path, text, value):
    assert read_number(write(tmp_path / "n.txt", text)) == pytest.approx(value)


@pytest.mark.parametrize("text, reason", [("", "0 lines"), ("1\n2\n", "2 lines"), ("1 2\n", "not a number"),
                                          ("soon\n", "not a number"), ("nan\n", "is nan")])
def test_bad_number_file(tmp_path, text, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_number(write(tmp_path / "n.txt", text))


def test_missing_number_file(tmp_path):
    with pytest.raises(MeasurementError, match="track_start.txt is missing"):
        read_number(tmp_path / "track_start.txt")


# ASCII RAW FILES

def test_raw_names_nodes_and_currents():
    raw = read_raw(CASES / "offset" / "offset.ascii")
    assert raw.values.shape == (1, 13)
    assert raw.value("v(out)") - raw.value("v(inp)") == pytest.approx(3.5e-3, rel=1e-9)
    nodes = dict(raw.node_voltages())
    assert set(nodes) == {"v(vdd)", "v(inp)", "v(out)", "v(vss)", "v(xdut.nbias)", "v(xdut.nos)", "v(xdut.nref)"}
    assert "i(v.xdut.vos)" in raw.names


def test_raw_skips_untyped_vectors(tmp_path):
    text = (CASES / "offset" / "offset.ascii").read_text()
    text = text.replace("No. Variables: 13", "No. Variables: 14").replace(
        "\t12\tv(xdut.nref)\tvoltage\n", "\t12\tv(xdut.nref)\tvoltage\n\t13\tlevel\tnotype\n").rstrip() + "\n\t5.0e+02\n"
    raw = read_raw(write(tmp_path / "offset.raw", text))
    assert raw.value("level") == 500
    assert "level" not in dict(raw.node_voltages())


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "words of values"),
    (lambda text: text.replace("9.035000000000000e-01", "garbage", 1), "'garbage' is not a number"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "complex"),
    (lambda text: text.replace("Values:", "Binary:"), "no ASCII Values"),
    (lambda text: text.replace("No. Points: 1", "No. Points: x"), "No. Points"),
    (lambda text: text.split("Variables:")[0], "no Variables"),
])
def test_garbled_raw(tmp_path, change, reason):
    text = change((CASES / "offset" / "offset.ascii").read_text())
    with pytest.raises(MeasurementError, match=reason):
        read_raw(write(tmp_path / "offset.raw", text))
