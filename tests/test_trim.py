import pytest

from spicerun import BenchError
from trim import TARGET_V, binary_search, error_pct, header_at


def law(offset_pct):
    """Output of a part whose untrimmed error is offset_pct, with 0.6% steps."""
    return lambda code: TARGET_V * (1 + 0.006 * (code - 8) + offset_pct / 100)


@pytest.mark.parametrize("offset, expected", [(0.0, 8), (1.2, 6), (-1.3, 10), (-4.6, 15), (4.9, 0)])
def test_search_finds_the_closest_code(offset, expected):
    code, results = binary_search(law(offset))
    assert code == expected
    assert len(results) <= 5


def test_search_goes_down_for_a_high_part_and_up_for_a_low_one():
    high, _ = binary_search(law(2.0))
    low, _ = binary_search(law(-2.0))
    assert high < 8 < low


def test_error_is_the_worst_in_both_orders():
    assert error_pct([2.45, 2.52]) == pytest.approx(2.0)
    assert error_pct([2.52, 2.45]) == pytest.approx(2.0)
    assert error_pct([2.56, 2.49]) == pytest.approx(2.4)


def test_error_of_nothing_fails():
    with pytest.raises(BenchError):
        error_pct([])


def test_header_gets_the_search_point():
    header = "* ss\n.temp -40\n.param vdd=1.62\n.param vref=1.2\n"
    text = header_at(header, 1.8, 27)
    assert ".temp 27" in text and ".param vdd=1.8" in text and ".param vref=1.2" in text
    with pytest.raises(BenchError):
        header_at("* garbled\n.param vref=1.2\n", 1.8, 27)


def test_schedule_sets_each_bit_of_each_code():
    from trim import CODE_US, WAKE_US, code_schedule
    text = code_schedule([0, 5, 10], 1.8)
    lines = text.splitlines()
    assert len(lines) == 4
    t1 = f"{WAKE_US + CODE_US:.3f}u"
    t2 = f"{WAKE_US + 2 * CODE_US:.3f}u"
    assert f"{t1} 1.8" in lines[0] and f"{t2} 0)" in lines[0]
    assert f"{t1} 0" in lines[1] and f"{t2} 1.8" in lines[1]
    assert f"{t1} 1.8" in lines[2] and f"{t2} 0" in lines[2]
    assert f"{t1} 0" in lines[3] and f"{t2} 1.8" in lines[3]


def test_windows_end_where_each_code_ends():
    from trim import AVERAGE_US, CODE_US, WAKE_US, sweep_windows
    windows = sweep_windows(3)
    assert windows[0] == pytest.approx((WAKE_US + CODE_US - AVERAGE_US, WAKE_US + CODE_US))
    assert windows[2][1] == pytest.approx(WAKE_US + 3 * CODE_US)


def test_means_read_in_order_and_fail_when_missing_or_garbled():
    from trim import means
    assert means("mean1 = 2.49\nmean0 = 2.51\n", 2, "log") == [2.51, 2.49]
    with pytest.raises(BenchError):
        means("mean0 = 2.51\n", 2, "log")
    with pytest.raises(BenchError):
        means("mean0 = 2.5x1\n", 1, "log")
    with pytest.raises(BenchError):
        means("mean0 = $&mean0\n", 1, "log")
