# Settling of the campaign's copies before the strike

import pytest

from advota import spice
from advota.characterise.library import CORNERS
from advota.set import campaign, settling
from advota.set.campaign import VOTERS


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", list(VOTERS))
def test_every_node_settles_before_the_levels_are_read(prepared, tmp_path, cell, corner):
    result = settling.measure(prepared[cell], CORNERS[corner], tmp_path, campaign.STRIKE, spice.cores())
    read = campaign.STRIKE - campaign.SETTLE_READ
    print(f"{cell} {corner}: every node from {result.every.text()}, the voter's own from {result.voter.text()}, "
          f"levels read at {read:g} ns")
    assert result.every.time * 1e9 < read
