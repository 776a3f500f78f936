"""Test instances of the primitives that sign-off judges as cells."""

from .primitives.common_centroid_pair import CommonCentroidPair
from .primitives.latch_pair import CrossCoupledPair, LatchPair
from .primitives.reset_switches import ResetSwitches

CELLS = [
    CommonCentroidPair("pair_w4_l0p15", width=1.0, length=0.15),
    CommonCentroidPair("pair_w8_l0p5", width=2.0, length=0.5),
    LatchPair("latch_w1_l0p15", nfet_width=1.0, pfet_width=2.0, length=0.15),
    LatchPair("latch_w2_l0p15", nfet_width=2.0, pfet_width=4.0, length=0.15),
    CrossCoupledPair("cross_w1_l0p15", width=1.0, length=0.15),
    CrossCoupledPair("cross_w2_l0p15", width=2.0, length=0.15),
    ResetSwitches("reset_w1_l0p15", width=1.0, length=0.15),
    ResetSwitches("reset_w2_l0p15", width=1.0, length=0.15, fingers=2),
]

TEST_CELLS = {cell.name: cell for cell in CELLS}
