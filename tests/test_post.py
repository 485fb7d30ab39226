import numpy as np
import pytest

from measure import post
from measure.spicedata import MeasureError


# FREQUENCY GRID

def test_grid_index_accepts_a_point_and_rejects_a_neighbour():
    frequency = np.array([4.5e9, 5.0e9, 6.0e9 * (1 + 1e-9), 7.5e9])
    assert post.grid_index(frequency, 6e9, "grid") == 2
    with pytest.raises(MeasureError, match="5.5 GHz is not on the frequency grid"):
        post.grid_index(frequency, 5.5e9, "grid")


def test_band_slice_includes_both_ends():
    frequency = np.array([4e9, 4.5e9, 6e9, 7.5e9, 8e9])
    assert post.band_slice(frequency, 4.5e9, 7.5e9, "grid") == slice(1, 4)
    with pytest.raises(MeasureError, match="empty"):
        post.band_slice(frequency, 7.5e9, 4.5e9, "grid")


def test_frequency_tag():
    assert [post.frequency_tag(f) for f in (6e9, 4.5e9, 7.5e9, 0.1e9)] == ["6g", "4g5", "7g5", "0g1"]
