import pytest

from lundet import demo

LOG = """No. of Data Rows : 1
level -40 dBm: vout 0.401234 V
level -36 dBm: vout 0.4018 V
level -32 dBm: vout 0.40345 V
min_step_mv = 0.566
"""


def test_sweep_levels_in_order():
    levels = demo.sweep_levels(LOG)
    assert levels == [(-40.0, 0.401234), (-36.0, 0.4018), (-32.0, 0.40345)]


def test_sweep_log_without_levels_fails():
    with pytest.raises(demo.DemoError, match="fewer than two"):
        demo.sweep_levels("level -40 dBm: vout 0.4 V\nError: measure failed\n")


def test_garbled_level_fails():
    with pytest.raises(demo.DemoError, match="unreadable"):
        demo.sweep_levels("level -40 dBm: vout 0.4x V\nlevel -36 dBm: vout 0.41 V\n")


def test_figures_take_the_last_value():
    found = demo.figures("offset_mv = 1.5\nrise_m30dbm_mv = 0.9\noffset_mv = -2.25\n")
    assert found == {"offset_mv": -2.25, "rise_m30dbm_mv": 0.9}
