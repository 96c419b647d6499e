# ============================================================================
# test_noise_budget.py  Device grouping of the noise budget table
# ============================================================================

import pytest

from scripts.noise_budget import device_parts, group_parts, main

VECTORS = {
    "onoise_total":                                                        5.0,
    "onoise_total.m.xdut.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt":        3.0,
    "onoise_total.m.xdut.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 2.0,
    "onoise_total.m.xdut.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id":     1.0,
    "onoise_total.m.xdut.xint.xnet.xsin.msky130_fd_pr__nfet_01v8":           2.0,
    "onoise_total_r.xdut.xro.xbias.xr7.x0.rbody":                            1.0,
    "onoise_total_r.xdut.xro.xbias.xr7.x0.rbody_thermal":                    1.0,
    "onoise_total_r.xdut.xro.xbias.xr7.x0.rhead":                            1.0,
    "onoise_total_r.xel.rmem":                                               1.0,
    "onoise_total_rcmd":                                                     1.0,
}


def test_groups_take_totals_and_flicker():
    table = group_parts(device_parts(VECTORS))
    assert table["OTA1 input pair"] == [9.0, 4.0]
    assert table["Sin on-resistance"] == [4.0, 0.0]
    assert table["vmid divider"] == [2.0, 0.0]
    assert table["electrode 10 GOhm"] == [1.0, 0.0]
    assert table["bench vcmd source and control lines"] == [1.0, 0.0]
    assert table["other"] == [0.0, 0.0]


def test_pair_is_not_taken_for_the_bias_legs():
    vectors = {"onoise_total.m.xdut.xint.xota.xm2.msky130_fd_pr__pfet_01v8_lvt": 1.0,
               "onoise_total.m.xdut.xint.xota.xmt.msky130_fd_pr__pfet_01v8": 2.0}
    table = group_parts(device_parts(vectors))
    assert table["OTA1 input pair"][0] == 1.0
    assert table["OTA1 bias legs and second stage"][0] == 4.0


def test_no_device_fails():
    with pytest.raises(ValueError):
        device_parts({"onoise_total": 1.0})


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--run", "none"])
