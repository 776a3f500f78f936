"""Test instances of the primitives that sign-off judges as cells."""

from .primitives.common_centroid_pair import CommonCentroidPair
from .primitives.finger_cap_array import FingerCapArray
from .primitives.guard_ring import GuardRing
from .primitives.latch_pair import CrossCoupledPair, LatchPair
from .primitives.nfet_switch import NfetSwitch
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
    NfetSwitch("switch_w0p42_l0p15", width=0.42, length=0.15),
    NfetSwitch("switch_w4_l0p15", width=1.0, length=0.15, fingers=4, reset_fingers=1),
    FingerCapArray("caparray_l0p5", finger_length=0.5),
    FingerCapArray("caparray_l0p74", finger_length=0.74),
    FingerCapArray("caparray_l1p525", finger_length=1.525, reset_share=0.125),
    GuardRing("ring_nfet_m1", NfetSwitch("switch", width=0.42, length=0.15), margin=1.0),
    GuardRing("ring_nfet_m2", NfetSwitch("switch", width=2.0, length=0.15, fingers=2), margin=2.0),
    GuardRing("ring_pfet_m0p5", ResetSwitches("reset", width=0.42, length=0.15, count=1), margin=0.5),
    GuardRing("ring_pfet_m2", ResetSwitches("reset", width=1.0, length=0.15, count=2, fingers=2), margin=2.0),
]

TEST_CELLS = {cell.name: cell for cell in CELLS}
