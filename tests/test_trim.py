# ==============================================================================
# test_trim.py    tester procedure known answers and rejects
# ==============================================================================

import numpy as np
import pytest

from tester import trim
from tester.trim import TrimReject, predict_fc, procedure, trim_code


# ---- prediction --------------------------------------------------------------

def test_predict_known_counts():
    assert predict_fc(320, True, k=1.0) == pytest.approx(1.0e6, rel=1e-12)
    assert predict_fc(256, 1, k=1.0) == pytest.approx(1.25e6, rel=1e-12)
    assert predict_fc(np.int64(400 - 1), np.bool_(True), k=1.0) == pytest.approx(320e6 / 399, rel=1e-12)


def test_predict_scales_with_k_not_its_inverse():
    assert predict_fc(320, True, k=0.99) == pytest.approx(0.99e6, rel=1e-12)
    assert predict_fc(320, True, k=1.01) == pytest.approx(1.01e6, rel=1e-12)
    assert predict_fc(320, True, k=0.99) < predict_fc(320, True, k=1.0) < predict_fc(320, True, k=1.01)


def test_predict_uses_file_constant_by_default():
    assert predict_fc(320, True) == pytest.approx(trim.K_TT * 1e6, rel=1e-12)


def test_predict_range_edges_accepted():
    assert predict_fc(242, True, k=1.0) == pytest.approx(320e6 / 242, rel=1e-12)
    assert predict_fc(399, True, k=1.0) == pytest.approx(320e6 / 399, rel=1e-12)


@pytest.mark.parametrize("count", [0, 241, 400, 1023])
def test_predict_rejects_count_out_of_range(count):
    with pytest.raises(TrimReject, match=str(count)):
        predict_fc(count, True)


@pytest.mark.parametrize("done", [False, 0, np.bool_(False)])
def test_predict_rejects_without_done(done):
    with pytest.raises(TrimReject, match="DONE is low"):
        predict_fc(320, done)


@pytest.mark.parametrize("count", [None, "320", float("nan"), 320.0, 320.5, True, [320]])
def test_predict_rejects_garbled_count(count):
    with pytest.raises(TrimReject, match="COUNT reads"):
        predict_fc(count, True)


@pytest.mark.parametrize("done", [None, "1", float("nan"), 1.0, 2, -1])
def test_predict_rejects_garbled_done(done):
    with pytest.raises(TrimReject, match="DONE reads"):
        predict_fc(320, done)


@pytest.mark.parametrize("k", [0, -1.0, float("nan"), float("inf"), None, "1"])
def test_predict_rejects_bad_k(k):
    with pytest.raises(ValueError):
        predict_fc(320, True, k=k)


def test_reject_is_a_value_error():
    assert issubclass(TrimReject, ValueError)


# ---- code --------------------------------------------------------------------

def test_code_known_answers():
    assert trim_code(1.0e6) == 16
    assert trim_code(0.9e6) == 23
    assert trim_code(1.25e6) == 3
    assert trim_code(1.0e6 * 63 / 64) == 17


@pytest.mark.parametrize("code", range(32))
def test_code_inverts_bank_law(code):
    fc16 = 1.0e6 * 63 / (47 + code)
    assert trim_code(fc16) == code
    assert trim_code(fc16 * 1.004) == code
    assert trim_code(fc16 / 1.004) == code


def test_code_clamps():
    assert trim_code(2.0e6) == 0
    assert trim_code(0.5e6) == 31


def test_code_rounds_half_up():
    assert trim_code(0.8e6, b=0.5) == 17
    assert trim_code(0.8e6, b=0.25) == 17


@pytest.mark.parametrize("fc", [0, -1e6, float("nan"), float("inf"), None, "1e6"])
def test_code_rejects_bad_frequency(fc):
    with pytest.raises(ValueError):
        trim_code(fc)


# ---- whole procedure ---------------------------------------------------------

def test_procedure_known_answers():
    assert procedure(320, True, k=1.0) == 16
    assert procedure(300, True, k=1.0) == 12
    assert procedure(350, True, k=1.0) == 22
    assert procedure(242, True, k=1.0) == 1
    assert procedure(399, True, k=1.0) == 31


def test_procedure_k_moves_code_the_right_way():
    assert procedure(320, True, k=0.99) == 17
    assert procedure(320, True, k=1.01) == 15


def test_procedure_rejects():
    for count, done in [(0, True), (241, True), (400, True), (1023, True), (320, False)]:
        with pytest.raises(TrimReject):
            procedure(count, done)


def test_command_line(capsys):
    assert trim.main(["320", "1"]) == 0
    printed = capsys.readouterr().out
    assert f"code = {procedure(320, True)}" in printed
    assert f"fc_mhz = {trim.K_TT:.6f}" in printed
    assert trim.main(["241", "1"]) == 1
    assert trim.main(["320", "0"]) == 1
    assert trim.main(["x", "1"]) == 1
    assert trim.main(["320"]) == 2


# ---- characterisation prediction -------------------------------------------------

def test_characterise_fc_known_and_k_direction():
    assert trim.characterise_fc(458, True, k=1.0) == pytest.approx(320e6 / 458)
    assert trim.characterise_fc(320, True, k=1.02) == pytest.approx(1.02e6)


@pytest.mark.parametrize("count, done", [(320, False), (0, True), (1023, True), ("320", True), (None, True),
                                         (320, 1.0), (320, "1"), (320, 2), (True, True)])
def test_characterise_fc_rejects(count, done):
    with pytest.raises(TrimReject):
        trim.characterise_fc(count, done)


def test_characterise_fc_reaches_past_the_trim_range():
    assert trim.characterise_fc(241, True, k=1.0) == pytest.approx(320e6 / 241)
    assert trim.characterise_fc(1022, True, k=1.0) == pytest.approx(320e6 / 1022)


def test_predict_is_characterise_within_the_range():
    for count in (242, 320, 399):
        assert predict_fc(count, True) == trim.characterise_fc(count, True)
