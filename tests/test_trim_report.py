"""Tests of the production trim search's table"""

from twinloop.trim_report import partial, row

STOPPED = """mismatch sample 25
balance at band 16: -8
band 16: lock range 2389.1 to 2454.7 MHz
band step 14.43 MHz, chosen band 11
balance at band 11: -7
window at 25 C: tune 0.047 to 0.229 V, A 0.455 V, Vdc 0.452 V
band code 10: 2462.1 MHz
band code 11: 2445.7 MHz
band code 12: 2428.0 MHz
centre_less_middle_mhz = -59.39
-20 C: tune 0.033 to 0.185 V (A 0.380 V, Vdc 0.388 V), 2376.3 to 2515.7 MHz
running pd_t85_static
search timed out
"""


def test_stopped_search_keeps_what_it_printed():
    print("search stopped before the 85 C window")
    case = partial("search ss_cold", STOPPED)
    assert case["band"] == 11 and case["reference_band"] == 11
    assert case["first_balance"] == -8 and case["balance"] == -7
    assert case["windows_mhz"] == {"-20": [2376.3, 2515.7]}
    assert case["centre_less_middle_mhz"] == -59.39
    assert case["failed"] == "search timed out"
    text = row(case)
    assert "| 11 | 11 | +0 | -8, -7 | -20 C: 2376.3 to 2515.7 | no summary; last line: search timed out |" in text


def test_run_times_are_not_the_last_line():
    print("a search stopped right after a run printed its CPU time")
    case = partial("search tt", "band code 16: 2284.9 MHz\nrunning pd_t85\npd_t85: 0.50 CPU-minutes\n")
    assert case["failed"] == "band code 16: 2284.9 MHz"


def test_reference_is_the_read_nearest_the_carrier():
    print("reference code from reads on both sides, unequal distances in both orders")
    above = partial("a", "band code 3: 2458.0 MHz\nband code 4: 2441.0 MHz\n")
    below = partial("b", "band code 3: 2459.0 MHz\nband code 4: 2442.0 MHz\n")
    assert above["reference_band"] == 3 and below["reference_band"] == 4


def test_empty_or_garbled_log_reports_the_stop_only():
    print("no log, and a log of other text")
    assert partial("x", "") == {"case": "x", "failed": "no log"}
    case = partial("y", "balance at band sixteen: minus eight\nboom\n")
    assert case == {"case": "y", "failed": "boom"}
    assert "last line: boom" in row(case)
