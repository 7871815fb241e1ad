import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mim_area  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_known_area_with_multiplier_and_comment():
    text = "XC1 A B cap_cmim w=30u l=30u m=4   ; 5.5 pF\nXC2 A B cap_cmim w=12u l=10u\nR1 A B 1k\n"
    assert mim_area.mim_area(text) == pytest.approx(4 * 900 + 120)


def test_unreadable_size_fails():
    with pytest.raises(mim_area.NetlistError, match="line 1"):
        mim_area.mim_area("XC1 A B cap_cmim w=30u l=x\n")


def test_the_macro_keeps_half_the_kit_recommendation():
    total = sum(mim_area.mim_area(open(os.path.join(ROOT, "ip", name)).read(), name)
                for name in os.listdir(os.path.join(ROOT, "ip")) if name.endswith(".spice"))
    assert 60000 < total <= mim_area.LIMIT_UM2 == 87400
