import math

import numpy as np
import pytest

from bucor import model, model_bench
from bucor.measure import MeasurementError
from synthetic import write_table

PERIODS = 64
POINTS = PERIODS * 256


def tone(amplitude=0.7):
    return amplitude * np.sin(2 * math.pi * PERIODS * np.arange(POINTS) / POINTS)


def parameters(**changes):
    values = dict(vdd=1.8, levels=np.array([0.0, 0.9, 1.8]), gm=np.full(3, 37e-6), imbalance=0.0, tail=12e-6,
                  cc=1.3e-12, stage2_levels=np.array([0.2, 0.9, 1.6]), transimpedance=np.full(3, 3e9), f2=20e6)
    values.update(changes)
    return model.Parameters(**values)


# HARMONICS

def test_pure_tone_has_no_harmonics():
    assert model.thd_db(tone(), PERIODS) < -250
    assert model.hd_db(tone(), PERIODS, 2) < -250


def test_quadratic_gives_its_hd2():
    x = tone(0.5)
    for k in (0.01, 0.1):
        assert model.hd_db(x + k * x ** 2, PERIODS, 2) == pytest.approx(20 * math.log10(k * 0.5 / 2), abs=0.1)


def test_cubic_gives_its_hd3_and_no_hd2():
    x = tone(0.5)
    y = x + 0.02 * x ** 3
    assert model.hd_db(y, PERIODS, 3) == pytest.approx(20 * math.log10(0.02 * 0.25 / 4), abs=0.1)
    assert model.hd_db(y, PERIODS, 2) < -250


def test_divider_weighting_lowers_hd2_and_hd3():
    hd2, hd3 = model.divider_weighting()
    assert hd2 == pytest.approx(20 * math.log10(3), abs=1.0)
    assert hd3 == pytest.approx(40 * math.log10(3), abs=1.5)


def test_direct_drive_is_no_lower():
    hd2, hd3 = model.divider_weighting(weighting=1.0)
    assert abs(hd2) < 1e-6 and abs(hd3) < 1e-6


# LOOP

def test_gbw_is_gm_over_cc_without_a_second_pole():
    found = model.gbw(37e-6, 3e9, 1.3e-12, 1e15)
    assert found == pytest.approx(37e-6 / (2 * math.pi * 1.3e-12), rel=1e-3)


def test_gbw_follows_gm_by_a_factor_of_2():
    assert model.gbw(74e-6, 3e9, 1.3e-12, 1e15) / model.gbw(37e-6, 3e9, 1.3e-12, 1e15) == pytest.approx(2, rel=1e-3)
    assert model.gbw(37e-6, 3e9, 0.65e-12, 1e15) / model.gbw(37e-6, 3e9, 1.3e-12, 1e15) == pytest.approx(2, rel=1e-3)


def test_second_pole_lowers_the_gbw():
    single = model.gbw(37e-6, 3e9, 1.3e-12, 1e15)
    assert model.gbw(37e-6, 3e9, 1.3e-12, single) < 0.8 * single


def test_stage2_figures_are_recovered(tmp_path):
    frequency = np.logspace(1, 9, 161)
    rt, cc, f2 = 3e9, 1.3e-12, 20e6
    stage = rt / ((1 + 2j * math.pi * frequency * rt * cc) * (1 + 1j * frequency / f2))
    servo = 1e-6 * (1 + 1e3 / (1j * frequency))
    write_table(tmp_path / "stage2.txt", {"frequency": frequency, "v(out)": stage / (1 + servo * stage)})

    found_frequency, found = model.read_stage2(tmp_path / "stage2.txt", 1e-6, 1e3)
    assert np.allclose(found, stage, rtol=1e-6)
    assert model.dc_transimpedance(found_frequency, found, cc) == pytest.approx(rt, rel=0.01)
    assert model.equivalent_pole(found_frequency, found, rt, cc, 4e6) == pytest.approx(f2, rel=0.01)


# THD OF THE BUFFER

def test_linear_buffer_has_no_distortion():
    values = parameters()
    frequency, level = model.thd_spectrum(values)
    assert frequency[PERIODS] == pytest.approx(1e3)
    assert level[PERIODS] == pytest.approx(0.0)
    assert model.buffer_thd(values) < -120


def test_gain_falling_towards_the_rails_adds_hd3():
    flat = model.buffer_thd(parameters())
    bowed = model.buffer_thd(parameters(transimpedance=np.array([3e7, 3e9, 3e7])))
    assert bowed > flat + 20


def test_tone_beyond_the_slew_rate_fails():
    with pytest.raises(MeasurementError, match="slews"):
        model.buffer_thd(parameters(tail=1e-9))


# BLOCK FILES

def test_gm_file_is_read(tmp_path):
    (tmp_path / "model_gm.txt").write_text("level gm\n0 -3.7E-05\n0.5 -3.8E-05\n1 -3.7E-05\n")
    levels, gm, sense = model.read_gm(tmp_path / "model_gm.txt", 1.8)
    assert list(levels) == [0, 0.9, 1.8]
    assert gm[1] == pytest.approx(38e-6)
    assert sense == -1


def test_missing_gm_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.read_gm(tmp_path / "model_gm.txt", 1.8)


@pytest.mark.parametrize("text", ["level gm\n0 -3.7E-05\n0.5 oops\n", "level gm\n0 -3.7E-05\n0.5\n",
                                  "level gm\n", "0 -3.7E-05\n0.5 -3.8E-05\n", "level gm\n0 1e-5\n0.5 0\n",
                                  "level gm\n0 1e-5\n0.5 -1e-5\n", "level gm\n0.5 1e-5\n0 1e-5\n"])
def test_garbled_gm_file_fails(tmp_path, text):
    (tmp_path / "model_gm.txt").write_text(text)
    with pytest.raises(MeasurementError):
        model.read_gm(tmp_path / "model_gm.txt", 1.8)


def test_operating_point_needs_one_row(tmp_path):
    header = "idc vfb vdp vdn idp idn\n"
    row = "-4.2E-09 0.685 1.608 1.606 6.04E-06 5.95E-06\n"
    (tmp_path / "model_op.txt").write_text(header + row)
    assert model.read_operating_point(tmp_path / "model_op.txt")["idp"] == pytest.approx(6.04e-6)
    (tmp_path / "model_op.txt").write_text(header + row + row)
    with pytest.raises(MeasurementError, match="one operating point"):
        model.read_operating_point(tmp_path / "model_op.txt")


def test_short_stage2_file_fails(tmp_path):
    write_table(tmp_path / "stage2.txt", {"frequency": [10.0, 20.0], "v(out)": np.array([1 + 1j, 1 + 1j])})
    with pytest.raises(MeasurementError, match="too few"):
        model.read_stage2(tmp_path / "stage2.txt", 1e-6, 1e3)


def test_passives_file(tmp_path):
    path = tmp_path / "model_passives.txt"
    path.write_text("cc cin cfb rstrip\n1.30032E-12 1.50311E-12 3.00623E-12 1.00092E+07\n")
    assert model_bench.read_passives(path)["cc"] == pytest.approx(1.30032e-12)
    path.write_text("cc cin cfb rstrip\n1.30032E-12 1.50311E-12 -3E-12 1.00092E+07\n")
    with pytest.raises(MeasurementError, match="cfb"):
        model_bench.read_passives(path)
    path.write_text("cc cin cfb\n1.30032E-12 1.50311E-12 3.00623E-12\n")
    with pytest.raises(MeasurementError, match="rstrip"):
        model_bench.read_passives(path)


NETLIST = """.subckt bucor_fc dp dn pg ng out ib vdd vss
xccp dp out sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88  ; 0.65 pF
xccn ns1 out sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
cw_pg pg vss 10f
.ends bucor_fc
.subckt bucor_lshift inp inn vfb vref gp gn gr ib vdd vss
X5 fgp vfb sky130_fd_pr__cap_mim_m3_1 l=19.235 w=19.235
X6 fgp inp sky130_fd_pr__cap_mim_m3_1 l=19.235 w=19.235
X7 fgn inn sky130_fd_pr__cap_mim_m3_1 l=19.235 w=19.235
X1 inp rp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.35703k
.ends bucor_lshift
"""


def test_capacitors_are_read_from_the_netlist():
    found = model.capacitors(NETLIST, "bucor_fc")
    assert [(name, a, b) for name, a, b, _, _ in found] == [("xccp", "dp", "out"), ("xccn", "ns1", "out")]
    assert found[0][3:] == (17.88, 17.88)
    with pytest.raises(MeasurementError, match="bucor_out"):
        model.capacitors(NETLIST, "bucor_out")


def test_passives_deck_drives_each_group():
    deck = model_bench.passives_deck(NETLIST)
    assert deck.startswith("* ")
    assert "xcc_xccp cc 0 sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88" in deck
    assert "xcin_X6 cin 0" in deck and "xcfb_X5 cfb 0" in deck
    assert "xstrip rstrip 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1.35703k" in deck
    with pytest.raises(MeasurementError, match="cc"):
        model_bench.passives_deck(NETLIST.replace("out sky130", "x sky130"))


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_gbw_follows_a_measured_gm_response():
    frequency = np.logspace(4, 7.5, 36)
    flat = (frequency, np.full(36, 0.9 + 0j))
    assert model.gbw(37e-6, 3e9, 1.3e-12, 1e15, flat) / model.gbw(37e-6, 3e9, 1.3e-12, 1e15) == pytest.approx(0.9, rel=1e-3)
    step = (frequency, np.where(frequency < 1e6, 1.0, 0.5) + 0j)
    assert model.gbw(37e-6, 3e9, 1.3e-12, 1e15, step) == pytest.approx(0.5 * 37e-6 / (2 * np.pi * 1.3e-12), rel=1e-3)


def test_gm_response_needs_rising_frequencies(tmp_path):
    path = tmp_path / "model_gm_response.txt"
    path.write_text("frequency gm_real gm_imag\n" + "".join(f"{f} 1e-5 0\n" for f in (1e4, 1e5, 1e5, 1e6, 1e7)))
    with pytest.raises(MeasurementError, match="not rising"):
        model.read_gm_response(path)
    path.write_text("frequency gm_real gm_imag\n" + "".join(f"{f} 2e-5 -1e-6\n" for f in (1e4, 1e5, 1e6, 1e7, 3e7)))
    frequency, ratio = model.read_gm_response(path)
    assert ratio[0] == 1 and len(frequency) == 5
