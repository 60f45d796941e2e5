from pathlib import Path

# OP AMP DEVICES
# Finger width, length and finger count of every device of mdac_ota, which mdac/xschem/draw_ota.py
# draws and a test holds the netlist to. Capacitors and resistors give width and length only.
OTA = {
    # bias from IBIAS, 10 uA into four fingers
    "MB0": ("2u", "1u", 4), "MB1": ("2u", "1u", 4), "MB2": ("2.5u", "1u", 6),
    "MB3": ("2u", "1u", 8), "RREP": ("0.5u", "13.2u"), "MB4": ("2.5u", "0.5u", 8),
    "MB5": ("2u", "1u", 8), "RCAS": ("0.5u", "51.6u"), "MB6": ("2.5u", "0.5u", 6),
    # first stage, 160 uA tail
    "MT": ("2.5u", "1u", 96), "M1P": ("2.5u", "0.5u", 32), "M1N": ("2.5u", "0.5u", 32),
    "MCP": ("2.5u", "0.5u", 24), "MCN": ("2.5u", "0.5u", 24), "MNCP": ("2u", "0.5u", 10), "MNCN": ("2u", "0.5u", 10),
    "MLPA": ("2u", "0.5u", 4), "MLPB": ("2u", "0.5u", 4), "MLNA": ("2u", "0.5u", 4), "MLNB": ("2u", "0.5u", 4),
    "MSH": ("1u", "0.13u", 1),
    # gain boosters of the NMOS cascodes
    "MBSP": ("2u", "0.5u", 2), "MBSN": ("2u", "0.5u", 2), "MBIP": ("2.5u", "1u", 1), "MBIN": ("2.5u", "1u", 1),
    # second stage and compensation; MZP and MZN stand across RZP and RZN, gate at VDD
    "M2P": ("2u", "0.5u", 12), "M2N": ("2u", "0.5u", 12), "M2LP": ("2.5u", "0.5u", 36), "M2LN": ("2.5u", "0.5u", 36),
    "RZP": ("0.5u", "5.2u"), "RZN": ("0.5u", "5.2u"), "CCP": ("21.55u", "21.55u"), "CCN": ("21.55u", "21.55u"),
    "MZP": ("0.5u", "2u", 1), "MZN": ("0.5u", "2u", 1),
    # CMFB reference and switched capacitors
    "MRA": ("2u", "0.5u", 1), "MRB": ("2u", "0.5u", 1), "RREF": ("0.5u", "6.1u"), "MRL": ("2.5u", "0.5u", 6),
    "MI1": ("1u", "0.13u", 1), "MI2": ("2u", "0.13u", 1),
    "CSP": ("11.5u", "11.5u"), "CSN": ("11.5u", "11.5u"), "CRP": ("8.1u", "8.1u"), "CRN": ("8.1u", "8.1u"),
    "CMFB_SWITCH_N": ("0.5u", "0.13u", 1), "CMFB_SWITCH_P": ("1u", "0.13u", 1),
}


def finger(name):
    """A device of OTA as the first-stage noise table wants it: one finger's w and l in metres, fingers."""
    w, l, fingers = OTA[name]
    return {"w": float(w[:-1]) * 1e-6, "l": float(l[:-1]) * 1e-6, "fingers": fingers}


# FIRST STAGE DEVICES
# current is per side.
FIRST_STAGE = {
    "pair": {**finger("M1P"), "current": 80e-6},
    "pmos_cascode": {**finger("MCP"), "current": 80e-6},
    "nmos_cascode": {**finger("MNCP"), "current": 80e-6},
    "nmos_load": {**finger("MLPA"), "fingers": 2 * OTA["MLPA"][2], "current": 80e-6},
}

# STAGE
STAGE = {
    "full_scale": 1.0,  # V differential
    "bits": 10,
    "stage_bits": 1,  # B, the thesis's per-stage resolution less one
    "vref": 0.5,
    "clock": 20e6,
    "unit_side": 9.08e-6,
    "mim_area_cap": 1.5e-3,  # F/m2
    "mim_edge_cap": 4e-11,  # F/m
    "mim_mismatch": 0.01,  # sigma of a 1 um2 unit
    "units": 4,
    "parasitic_ratio": 0.2,  # Cp over Cs + Cf
    "cap_spread": 0.10,
    "cc": 0.7e-12,
    "next_stage_unit": 0.5e-12,
    "wiring": 0.13e-12,
    "noise_temperature": 125.0,
    "amplify": 23.5e-9,
    "slew_allowance": 3.5e-9,
    "output_step": 0.36,
    "settling_fraction": 3e-4,
    "swing_gain_db": 74.0,
    "ratio_error": 5e-4,
    "charge_injection": 80e-6,
    "opamp_offset": 50e-6,
    "reference_settling": 40e-6,
    "gm2": 2e-3,
    "first_stage_cap": (0.1e-12, 0.15e-12),
    "nulling_resistor": (2190.0, 3000.0),  # rppd 0.5 um / 5.2 um with MZP across it, at fast_cold and slow_hot
    "second_stage": 380e-6,
    "boosters": 80e-6,
    "cmfb_and_bias": 100e-6,
    "dynamic": 80e-6,
    "supply_limit": 1e-3,
    "phase_margin_limit": 60.0,
}

# First-stage runs, one folder each under build/sizing
RUNS = {
    "tt_27": {"corner": "mos_tt", "temperature": 27.0, "supply": 1.2},
    "tt_125": {"corner": "mos_tt", "temperature": 125.0, "supply": 1.2},
    "slow_hot": {"corner": "mos_ss", "temperature": 125.0, "supply": 1.08},
}

# Headroom and gain runs of the op amp, one folder a case under build/sizing
HEADROOM_CASES = [(process, temperature, shift) for process, temperature in (("ss", -40), ("ss", 125), ("ff", 125))
                  for shift in (-42, 0, 42)]
HEADROOM_SUPPLY = 1.08
HEADROOM_MODELS = {  # MOS, resistor and capacitor sections of the kit's corner libraries
    ("ss", -40): ("mos_ss", "res_wcs", "cap_wcs"),
    ("ss", 125): ("mos_ss", "res_wcs", "cap_wcs"),
    ("ff", 125): ("mos_ff", "res_bcs", "cap_bcs"),
}
HEADROOM_DEVICES = ("XMT", "XM1P", "XMCP", "XMNCP", "XMLPA", "XM2P", "XM2LP")
HEADROOM_FIGURES = ("dc_gain_db", "swing_gain_db", "swing_weakest_v", "output_cm_v", "input_cm_v", "supply_ua") + \
    tuple(f"margin_{name.lower()}_mv" for name in HEADROOM_DEVICES)

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).resolve().parent / "first_stage_noise.sp"
HEADROOM_DECK = Path(__file__).resolve().parent / "headroom.sp"
NETLIST = ROOT / "build" / "spice" / "mdac_ota.spice"
WORK = ROOT / "build" / "sizing"
DOC = ROOT / "doc" / "mdac_sizing.md"
PDK_ROOT = Path("/opt/pdk")
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
COMMAND = "python -m mdac.sizing"

WHITE_BAND = (10e6, 100e6)  # Hz, where the first stage's input noise is flat
FLICKER_BAND = (1e3, 10e6)  # Hz, from the noise bench's lower limit to the white band
FIGURES = ("gm1", "id1", "margin_pair", "margin_pmos_cascode", "margin_nmos_cascode", "margin_nmos_load",
           "tail_v", "pmos_cascode_gate", "nmos_cascode_gate", "load_gate")
DEVICE_FIELDS = ("w", "l", "fingers", "current")
DEVICE_LABELS = {"pair": "input pair", "pmos_cascode": "PMOS cascode", "nmos_cascode": "NMOS cascode",
                 "nmos_load": "NMOS load"}

