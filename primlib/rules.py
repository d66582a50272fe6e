# ----------------------------------------------------------------------------
# rules.py    sky130A layers and design rules used by the generator
# ----------------------------------------------------------------------------
#
# Every length is an integer number of nanometres. The generator draws
# Magic's abstract layers, and Magic adds implants, npc and the cut arrays
# when it writes GDS.

KITS = ("sky130A",)

GRID = 5

# ============================================================================
# Magic layer names
# ============================================================================

LAYER = {
    "ndiff":   "ndiff",
    "pdiff":   "pdiff",
    "ndc":     "ndc",
    "pdc":     "pdc",
    "ptap":    "psd",
    "ntap":    "nsd",
    "ptapc":   "psc",
    "ntapc":   "nsc",
    "poly":    "poly",
    "pc":      "pc",
    "li":      "li",
    "mcon":    "mcon",
    "m1":      "m1",
    "via1":    "via1",
    "m2":      "m2",
    "via2":    "via2",
    "m3":      "m3",
    "via3":    "via3",
    "m4":      "m4",
    "via4":    "via4",
    "m5":      "m5",
    "nwell":   "nwell",
}

# ============================================================================
# Devices
# ============================================================================

DEVICE = {
    "n": {"model": "sky130_fd_pr__nfet_01v8", "diff": "ndiff", "contact": "ndc"},
    "p": {"model": "sky130_fd_pr__pfet_01v8", "diff": "pdiff", "contact": "pdc"},
}

MIN_W = 420                 # diff/tap.2, nfet_01v8 and pfet_01v8
MIN_L = 150                 # poly.1a

# ============================================================================
# Rules
# ============================================================================

CONTACT = 170               # licon.1, mcon.1
CONTACT_DIFF_END = 60       # licon.5c, along the finger
CONTACT_GATE = 55           # licon.11
DIFF_OVERHANG = 250         # poly.7
POLY_ENDCAP = 130           # poly.8
POLY_SPACE = 210            # poly.2
PC_POLY = 50                # licon.8
PC_POLY_END = 80            # licon.8a
PC_DIFF = 235               # licon.14 and the pdiff case
LI_END = 80                 # li.5
LI_SPACE = 170              # li.3
MCON_M1 = 30                # ct.4
MCON_M1_END = 60            # met1.5
M1_SPACE = 140              # met1.2
VIA1 = 260                  # via.1a with both enclosures, as Magic draws it
VIA1_END = 30               # via.5a and met2.5 beyond Magic's via1
M2_SPACE = 140              # met2.2
VIA2 = 280                  # via2.1a with via2.4 round it, as Magic draws it
VIA2_M2_END = 45            # via2.4a beyond Magic's via2, along the track
VIA2_M3 = 25                # met3.4 beyond Magic's via2
M3_WIDTH = 300              # met3.1
M3_SPACE = 300              # met3.2
M3_AREA = 240000            # met3.6, in nm2
VIA3 = 320                  # via3.1 with via3.4 round it, as Magic draws it
VIA3_M3 = 30                # via3.5 beyond Magic's via3
VIA3_M4 = 5                 # met4.3 beyond Magic's via3
M4_WIDTH = 300              # met4.1
M4_SPACE = 300              # met4.2
VIA4 = 1180                 # via4.1 with via4.4 round it, as Magic draws it
M5_WIDTH = 1600             # met5.1
M5_SPACE = 1600             # met5.2
TAP_CONTACT_END = 120       # licon.7
DIFF_SPACE = 270            # diff/tap.3
NWELL_PDIFF = 180           # diff/tap.8
NWELL_NTAP = 180            # diff/tap.10
NWELL_NDIFF = 340           # diff/tap.9
NWELL_PTAP = 130            # diff/tap.11
NWELL_SPACE = 1270          # nwell.2a

# ============================================================================
# Generator pitches
# ============================================================================

# Source and drain regions are widened below L = 0.2 um so that the poly
# pads of two neighbouring single-gate bars stay 0.21 um apart.
SD_MIN = 2 * CONTACT_GATE + CONTACT
PAD = CONTACT + 2 * PC_POLY
BAR = CONTACT + 2 * PC_POLY_END
BAR_GAP = POLY_ENDCAP + POLY_SPACE
BUS = VIA1
BUS_PITCH = VIA1 + M2_SPACE + 2 * VIA1_END
BUS_CLEAR = 330             # from a gate bar to the first bus centre
CLEAR = 300                 # between a device group and its guard ring


# ============================================================================
# Rules the fixed pitches meet
# ============================================================================

def require(held, rule):
    """Stop at import when a fixed pitch breaks a rule; unlike assert, -O keeps it."""
    if not held:
        raise RuntimeError(f"generator pitch breaks the rule: {rule}")


require(CONTACT_DIFF_END + CONTACT + CONTACT_GATE >= DIFF_OVERHANG, "diffusion overhang of a gate")
require(BAR_GAP + PC_POLY_END >= PC_DIFF, "poly contact to diffusion")
require(CLEAR >= max(DIFF_SPACE, LI_SPACE, M1_SPACE), "device group to its ring")
require(CLEAR >= NWELL_PDIFF, "n-well enclosure of p diffusion")


def sd_width(length):
    """Source and drain region width, even on the grid so it splits."""
    width = max(SD_MIN, POLY_SPACE + PAD - length)
    return -(-width // (2 * GRID)) * 2 * GRID
