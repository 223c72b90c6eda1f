import pytest

from meas import MeasurementError
from meas.codes import dac_code, nominal_codes


def test_thresholds_map_to_offset_binary():
    assert dac_code(0.0, 2.5) == 128
    assert dac_code(160.0, 2.5) == 192
    assert dac_code(-160.0, 2.5) == 64


def test_sign_and_scale_follow_the_lsb():
    codes = nominal_codes(lsb_mv=2.5)
    assert codes["thr_e_up_code"] == codes["thr_o_up_code"] == 192
    assert codes["thr_e_lo_code"] == 64
    assert codes["thr_e_err_code"] == 224
    assert codes["dca_code"] == 32


def test_out_of_range_threshold_fails():
    with pytest.raises(MeasurementError):
        dac_code(400.0, 2.5)
    with pytest.raises(MeasurementError):
        dac_code(10.0, 0.0)
