"""Axes of the quiet-line crossing table, sized from a sweep of the study's range."""

from functools import lru_cache

import numpy as np

from .delay import build_table

# The sweep in dacrel/study/sweep.py over every geometry, 1 to 5 mm, 50 to
# 500 ps and the pi loads' range gives the extremes recorded in doc/method.md;
# each axis reaches past them, and tests/test_table.py holds it so. Positive
# zeros and the wider pole ratios come from heavy pi loads, where both residues
# are positive, so those stretches are coarser.
THRESHOLD_AXIS = np.round(np.arange(0.10, 0.9001, 0.05), 2)
FAST_AXIS = np.round(np.concatenate([np.arange(0.0, 0.20001, 0.0125), np.arange(0.225, 0.65001, 0.025)]), 4)
ZERO_AXIS = np.round(np.concatenate([np.arange(-0.12, 0.02001, 0.01), np.arange(0.04, 1.04001, 0.04)]), 3)
# The ideal 50 to 500 ps edges reach 2.5. Weak drivers make slower inputs: the driver chain over the six
# cells, the driver study's sample nets and the design review's 1 mm a222oi_1 net (dacrel/drivers/sweep.py)
# reaches about 40, so the axis carries on past 2.5 with the same ratio from one value to the next, and the
# values up to 2.5 stay where they were.
INPUT_STEP = (2.5 / 0.004) ** (1 / 30)
INPUT_AXIS = np.concatenate([np.geomspace(0.004, 2.5, 31), 2.5 * INPUT_STEP ** np.arange(1, 15)])


@lru_cache(maxsize=1)
def default_table():
    return build_table(THRESHOLD_AXIS, FAST_AXIS, ZERO_AXIS, INPUT_AXIS)
