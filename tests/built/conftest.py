# Built-test set-up

import pytest

from advota.set import campaign
from advota.set.campaign import DRIVER, VOTERS


@pytest.fixture(scope="module")
def prepared():
    """Every voter of the campaign, prepared from the extracted netlists of the build."""
    found = {}
    for cell, voter in VOTERS.items():
        netlists = [campaign.EXTRACTED / f"{cell}.spice", campaign.EXTRACTED / f"{DRIVER}.spice"]
        found[cell] = campaign.prepare(voter, netlists, report=print)
    return found
