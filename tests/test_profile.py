"""Gain profile known-answer tests"""

from pathlib import Path

import pytest

from navrell.profile import ProfileError, read_profile, reversals

CASES = Path(__file__).parent / "cases"

# det at the end of codes 4 to 9 at slow_hot with the narrowed bank switches, in mV
SLOW_HOT_DET = [315.1, 310.2, 307.0, 297.0, 311.7, 297.0]


def test_single_peak_has_no_reversal():
    print("rising to code 5 and falling after it")
    gains = [20.0, 21.0, 21.8, 22.3, 22.5, 22.6, 22.4, 22.0, 21.4, 20.6]
    assert reversals(gains) == 0


def test_monotonic_profiles_in_both_orders():
    print("a profile that only rises, and the same profile read backwards")
    gains = [20.0 + 0.3 * code for code in range(16)]
    assert reversals(gains) == 0
    assert reversals(gains[::-1]) == 0


def test_dip_at_the_carry_counts_once():
    print("the slow_hot detector levels of codes 4 to 9, one rise at code 8")
    assert reversals(SLOW_HOT_DET, rise_db=0.05) == 1


def test_every_odd_dip_counts():
    print("a profile that dips at every odd code and climbs back")
    gains = [20.0, 19.8, 20.4, 20.2, 20.8, 20.6, 21.2]
    assert reversals(gains) == 3


def test_rise_within_the_margin_is_not_counted():
    print("a fall of 0.1 dB and a rise of 0.04 dB")
    assert reversals([22.0, 21.9, 21.94, 21.5]) == 0


def test_rise_is_taken_from_the_lowest_point():
    print("a rise of 0.03 dB at each of two codes after a fall, 0.06 dB in all")
    assert reversals([22.0, 21.9, 21.93, 21.96, 21.8]) == 1
    assert reversals([22.0, 21.9, 21.93, 21.96], rise_db=0.07) == 0


def test_short_profile_fails():
    with pytest.raises(ProfileError):
        reversals([22.0])


def test_log_gives_every_code():
    print("reading the sixteen gains of a typ run")
    gains = read_profile((CASES / "gain_profile.log").read_text())
    assert len(gains) == 16
    assert gains[0] == pytest.approx(20.24560090111)
    assert gains[12] == pytest.approx(24.29156415937)
    assert reversals(gains) == 0


@pytest.mark.parametrize("case", ["gain_profile_garbled.log", "gain_profile_missing.log", "gain_profile_state.log"])
def test_bad_log_fails(case):
    print(f"reading {case}, which must fail")
    with pytest.raises(ProfileError):
        read_profile((CASES / case).read_text())


def test_log_without_state_check_fails():
    print("a log whose operating points were never checked")
    text = "\n".join(line for line in (CASES / "gain_profile.log").read_text().splitlines()
                     if not line.startswith("state_faults"))
    with pytest.raises(ProfileError):
        read_profile(text)


def test_empty_log_fails():
    with pytest.raises(ProfileError):
        read_profile("")
