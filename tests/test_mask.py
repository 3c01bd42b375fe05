import numpy as np
import pytest

from plaitpulse import mask


@pytest.mark.parametrize("frequency, limit", [
    (0, -46.0), (10e6, -46.0), (50e6, -46.0), (88e6, -46.0), (100e6, -42.5),
    (500e6, -40.0), (960e6, -40.0), (961e6, -75.3), (1.61e9, -75.3), (1.8e9, -53.3),
    (2.5e9, -51.3), (3.1e9, -51.3), (3.2e9, -41.3), (10.6e9, -41.3), (10.7e9, -51.3),
    (40e9, -51.3),
])
def test_limit(frequency, limit):
    assert mask.limit(frequency) == limit


def test_vector_and_bad_input():
    assert np.array_equal(mask.limit([1e9, 7e9]), [-75.3, -41.3])
    with pytest.raises(ValueError):
        mask.limit(-1.0)
