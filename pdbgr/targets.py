"""Design targets per kit"""

from pdbgr.spice import known

COMMON = {
    "iref_a": 100e-9,
    "bjt_ratio": 8,
    "r1b_share": 0.43,
    "m2_elements": [1, 2, 4, 8, 16, 32, 64, 64],
    "pair_units_max": 256,
    "unit_ohm_min": 20e3,
    "unit_ohm_max": 100e3,
    "amp_tail_a": 50e-9,
    "vdd": 3.3,
    "mismatch_target_pct": 1.5,
    "amplifier_offset_mv": 0.45,
    "mismatch_code": 3,
}

# CG amplifier, a folded cascode: tail, folding-sink column and bias currents as shares of IREF, each
# taken by a copy in the PG mirror's unit; long devices as stacks of (width, segment length, segments
# in series) in um, each segment within the kits' 20 um length bins, with columns in parallel
AMPLIFIER = {
    "sky130": {"tail_share": 0.8, "sink_bias_share": 0.131, "bias_share": 0.05,
               "sink": (2.0, 20.0, 12), "sink_columns": 4, "top": (2.0, 20.0, 8), "top_columns": 2,
               "cascode": 8, "cascode_length": 20.0, "nbc_diode": (1.0, 20.0, 8), "follower": (1.0, 20.0, 4)},
    "ihp": {"tail_share": 0.8, "sink_bias_share": 0.1125, "bias_share": 0.05,
            "sink": (2.0, 20.0, 12), "sink_columns": 4, "top": (2.0, 20.0, 2), "top_columns": 2,
            "cascode": 8, "cascode_length": 20.0, "nbc_diode": (1.0, 20.0, 8), "follower": (5.0, 5.0, 1)},
}

# Q1 current: the PTAT share of IREF sets the K2/K1 range of the codes. M1 units: K1, the same at
# every code, the count nearest 64 that keeps the pair within its 256 units and the worst rounding
# error over the codes under 0.4% (SKY130 65 gives 0.38%, 64 gives 0.69%; SG13G2 64 gives 0.22%)
KITS = {
    "sky130": {"iq1_a": 38e-9, "bjt_devices_per_unit": 1, "m1_units": 65, "cg_amplifier": AMPLIFIER["sky130"]},
    "ihp": {"iq1_a": 33e-9, "bjt_devices_per_unit": 1, "m1_units": 64, "cg_amplifier": AMPLIFIER["ihp"]},
}


def targets(kit_name):
    known(kit_name)
    return {**COMMON, **KITS[kit_name]}
