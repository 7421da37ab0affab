"""Sizes of the test keys and of the VCO core, shared by their layouts and schematics."""

from slant.sizes import BankSizes, CmosCoreSizes, CoreSizes, MimSizes, MirrorSizes, PairSizes

PAIR = dict(finger_width=5.0, length=0.15, fingers=8, dummies=1)
PAIR_P = dict(finger_width=5.0, length=0.35, fingers=48, dummies=1, kind="p")
BANK = dict(finger_width=2.0, length=0.25, fingers=170, rows=10)
SPIRAL = dict(turns=3, width=36.0, spacing=2.0, inner_diameter=226.0, lead_length=10.0)
SHIELD = dict(layer="poly", strip_width=2.0, slot_width=0.5, rim_width=2.0)
SHIELD_MARGIN = 5.0

# every pair and bank test key: the smallest sizes that sizes.py accepts, a long channel, wide fingers,
# and the default bank in the hvt flavour
PAIR_KEYS = {
    "slant_pair_tk": PAIR,
    "slant_pair_min_tk": dict(finger_width=0.42, length=0.15, fingers=4, dummies=1),
    "slant_pair_l1_tk": dict(finger_width=5.0, length=1.0, fingers=4, dummies=3),
}

# the PMOS pair at the topology study's size, and the smallest PMOS pair that sizes.py accepts
PAIR_P_KEYS = {
    "slant_pair_p_tk": PAIR_P,
    "slant_pair_p_min_tk": dict(finger_width=0.42, length=0.35, fingers=4, dummies=1, kind="p"),
}
BANK_KEYS = {
    "slant_varbank_tk": BANK,
    "slant_varbank_min_tk": dict(finger_width=1.0, length=0.18, fingers=1, rows=1),
    "slant_varbank_w5p94_tk": dict(finger_width=5.94, length=0.78, fingers=10, rows=2),
    "slant_varbank_w5p04_tk": dict(finger_width=5.04, length=0.97, fingers=18, rows=3),
    "slant_varbank_hvt_tk": dict(BANK, flavour="hvt"),
}

# the n-type guard ring and the deep n-well block round the smallest pair; the block, the mirror and the MIM
# capacitor at sizes that the core does not use
RING_N_PAIR = PAIR_KEYS["slant_pair_min_tk"]
DNW_PAIR = PAIR_KEYS["slant_pair_min_tk"]
DNW_KEY = dict(dnw_margin=2.0, ring_width=2.0, tap_width=0.32)
MIRROR_KEY = dict(finger_width=5.0, length=1.5, diode_fingers=4, ratio=8, rows=2, dummies=1)
MIM_KEY = dict(width=10.0, length=20.0)

# the VCO core
CORE_PAIR = dict(finger_width=5.0, length=0.15, fingers=12, dummies=1)
CORE_BANK = dict(BANK, fingers=270, rows=10)
CORE_MIRROR = dict(finger_width=15.0, length=1.0, diode_fingers=8, ratio=24, rows=4, dummies=1)
TANK_MIM = dict(width=14.4, length=14.4)
CT_MIM = dict(width=40.0, length=40.0)
CORE = CoreSizes(PairSizes(**CORE_PAIR), BankSizes(**CORE_BANK), MirrorSizes(**CORE_MIRROR), MimSizes(**TANK_MIM),
                 MimSizes(**CT_MIM))

# the complementary core of the second release: the pairs, source and decoupling of the topology study's core at
# 1.8 V, and banks of one step of the later switched bank with the tank MIM that centres that step at tt
CMOS_N_PAIR = dict(finger_width=5.0, length=0.15, fingers=12, dummies=1)
CMOS_P_PAIR = dict(finger_width=5.0, length=0.35, fingers=24, dummies=1, kind="p")
CMOS_BANK = dict(BANK, fingers=40, rows=4)
CMOS_MIRROR = dict(finger_width=15.0, length=1.0, diode_fingers=8, ratio=10, rows=4, dummies=1)
CMOS_TANK_MIM = dict(width=23.0, length=23.0)
CMOS_DECOUPLING = dict(width=40.0, length=40.0)
CMOS_CORE = CmosCoreSizes(PairSizes(**CMOS_N_PAIR), PairSizes(**CMOS_P_PAIR), BankSizes(**CMOS_BANK),
                          MirrorSizes(**CMOS_MIRROR), MimSizes(**CMOS_TANK_MIM), MimSizes(**CMOS_DECOUPLING))

# the isolation keys: 20 um windows 50 um apart edge to edge, as in the thesis (section 3.1), the outer ring
# half that spacing clear of them so that it does not take the source's current next to the window; the
# receiver's deep n-well block and its guard ring at the same sizes as the other keys
ISO_WINDOW = 20.0
ISO_SPACING = 50.0
ISO_MARGIN = 25.0
ISO_DNW = DNW_KEY
