"""Sizings shared by the tests."""

from __future__ import annotations

import pytest

from fumarole import cmfb, ota, switches


# Size each design once a session.  Tests that size again under a changed
# limit carry the mark sizes.
@pytest.fixture(scope="session")
def integrator_ota():
    print("sizing the integrator's OTA from the device tables")
    return ota.size("integrator")


@pytest.fixture(scope="session")
def second_ota():
    print("sizing the second OTA from the device tables")
    return ota.size("ota2")


@pytest.fixture(scope="session")
def cmfb_switches():
    print("sizing the CMFB's switches from the device tables")
    return cmfb.size()


@pytest.fixture(scope="session")
def integrator_switches():
    print("sizing the integrator's switches from the device tables")
    return switches.size()
