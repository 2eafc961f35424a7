"""Design targets per kit"""

from pdbgr.spice import known

COMMON = {
    "iref_a": 100e-9,
    "bjt_ratio": 8,
    "r1b_share": 0.43,
    "m1_elements": 64,
    "m2_elements": [1, 2, 4, 8, 16, 32, 64, 64],
    "pair_units_max": 256,
    "unit_ohm_min": 20e3,
    "unit_ohm_max": 100e3,
    "amp_tail_a": 50e-9,
    "vdd": 3.3,
    "mismatch_target_pct": 1.5,
    "mismatch_code": 3,
}

# Q1 current: the PTAT share of IREF sets the K2/K1 range of the codes
KITS = {
    "sky130": {"iq1_a": 38e-9, "bjt_devices_per_unit": 1},
    "ihp": {"iq1_a": 33e-9, "bjt_devices_per_unit": 1},
}


def targets(kit_name):
    known(kit_name)
    return {**COMMON, **KITS[kit_name]}
