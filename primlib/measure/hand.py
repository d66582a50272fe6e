# ----------------------------------------------------------------------------
# hand.py    hand calculations of the primitives' figures
# ----------------------------------------------------------------------------

import math

# ============================================================================
# Kit constants
# ============================================================================

# sky130A combined continuous models, nshort_model and pshort_model of
# nfet_01v8 and pfet_01v8, and the matching constants of models_global
EPS0       = 8.854e-12     # F/m
EPSROX     = 3.9
EPSSI      = 11.7
Q          = 1.602e-19     # C
KT_Q       = 0.02585       # V at 27 C
NI         = 1.0e16        # m^-3

TOXE_N     = 4.148e-9      # m
TOXE_P     = 4.23e-9       # m, every bin of pshort_model
DLC_N      = 9.87908e-9    # m
CGSO_N     = 2.449068e-10  # F/m, cgdo equal
NDEP_N     = 1.7e23        # m^-3

MISMATCH_VTH = {"n": 3.356e-3, "p": 5.856e-3}   # V um, per device


def cox(toxe):
    """Oxide capacitance per area in F/m2."""
    return EPS0 * EPSROX / toxe


# ============================================================================
# storage_array
# ============================================================================

def storage_unit_ff(w, l):
    """One unit in strong inversion: channel under the oxide and both overlaps, in fF."""
    w_m, l_m = w * 1e-6, l * 1e-6
    channel = cox(TOXE_N) * w_m * (l_m - 2 * DLC_N)
    overlap = 2 * CGSO_N * w_m
    return (channel + overlap) * 1e15


def storage_cap_ff(w, l, rows, columns):
    """Gate capacitance of an array in strong inversion, in fF."""
    return rows * columns * storage_unit_ff(w, l)


def depletion_floor_ff(w, l, rows, columns):
    """Gate capacitance below threshold: oxide in series with the widest depletion, plus overlaps, in fF."""
    phi = 2 * KT_Q * math.log(NDEP_N / NI)
    depth = math.sqrt(2 * EPSSI * EPS0 * phi / (Q * NDEP_N))
    depletion = EPSSI * EPS0 / depth
    series = cox(TOXE_N) * depletion / (cox(TOXE_N) + depletion)
    w_m, l_m = w * 1e-6, l * 1e-6
    unit = series * w_m * (l_m - 2 * DLC_N) + 2 * CGSO_N * w_m
    return rows * columns * unit * 1e15


# ============================================================================
# mirror_ncas
# ============================================================================

# mirror_ncas_common at 20 uA with vcasc at 1.40 V and the output at 1.2 V:
# small-signal values of the output side from the tt operating point of the
# schematic, since the square law gives no usable output conductance
MIRROR_INPUT    = 20e-6      # A
MIRROR_OUTPUT   = 1.2        # V
MIRROR_VGS      = 1.0514     # V, memory gate, which is also the input node
MIRROR_GM       = 251.1e-6   # S, cascode
MIRROR_GMBS     = 43.35e-6   # S, cascode
MIRROR_GDS_CAS  = 2.443e-6   # S
MIRROR_GDS_MEM  = 2.207e-6   # S

# the chord from 0.8 V to 1.6 V, against the slope at 1.2 V, from the
# memory's falling drain margin towards the low end
MIRROR_CHORD = 0.8


def mirror_rout_mohm():
    """Output resistance at 1.2 V: ro_cas + ro_mem + (gm + gmbs) ro_cas ro_mem, in Mohm."""
    cascode, memory = 1 / MIRROR_GDS_CAS, 1 / MIRROR_GDS_MEM
    return (cascode + memory + (MIRROR_GM + MIRROR_GMBS) * cascode * memory) / 1e6


def mirror_chord_mohm():
    """Output resistance as the chord from 0.8 V to 1.6 V, in Mohm."""
    return MIRROR_CHORD * mirror_rout_mohm()


def mirror_copy_error_pct():
    """Output current above the input, in %, from the drain step between the two sides."""
    return 100 * (MIRROR_OUTPUT - MIRROR_VGS) / (mirror_rout_mohm() * 1e6 * MIRROR_INPUT)


# ============================================================================
# pair_inter
# ============================================================================

def mismatch_factor(kind, w, l):
    """Geometry factor on the nfet's threshold mismatch term; the pfet has none."""
    if kind == "p":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def pair_offset_3sigma_mv(kind, w, l, fingers):
    """Three sigma of the input offset of a pair with w x l a side in fingers, in mV.

    Each finger draws its own threshold shift, so a side of n fingers has
    sigma / sqrt(n), and the pair the root sum of its two sides.
    """
    finger = w / fingers
    sigma = MISMATCH_VTH[kind] * mismatch_factor(kind, finger, l) / math.sqrt(finger * l)
    return 3e3 * sigma * math.sqrt(2 / fingers)


# ============================================================================
# Wire crossings
# ============================================================================

# sky130A.tech of the kit (libs.tech/magic), extract style ngspice() in its
# nominal variants (), (orig), (si): defaultoverlap allm3 metal3 allm2
# metal2, defaultsideoverlap allm3 metal3 allm2 metal2 and defaultsideoverlap
# allm2 metal2 allm3 metal3
METAL3_METAL2_AREA = 86.19     # aF/um2
METAL3_EDGE_FRINGE = 69.85     # aF/um, metal 3 edge over metal 2
METAL2_EDGE_FRINGE = 44.43     # aF/um, metal 2 edge under metal 3


def crossing_af(upper, lower, shielded=0):
    """Metal 3 rectangle upper crossing metal 2 rectangle lower, both in nm, in aF.

    The overlap, the fringe of the upper wire's two edges that cross the
    lower wire, and the fringe of the lower wire's two edges under the upper
    wire. shielded counts the lower wire's edges whose fringe is left out
    because another metal 2 wire runs beside them at close spacing, where
    Magic gives that fringe to the neighbour.
    """
    for name, rect in (("upper", upper), ("lower", lower)):
        if len(rect) != 4 or rect[0] >= rect[2] or rect[1] >= rect[3]:
            raise ValueError(f"{name} wire {rect!r} is not a rectangle (x0, y0, x1, y1)")
    if shielded not in (0, 1, 2):
        raise ValueError(f"shielded must be 0, 1 or 2 edges, not {shielded!r}")
    vertical = upper[1] < lower[1] and upper[3] > lower[3] and lower[0] < upper[0] and lower[2] > upper[2]
    horizontal = upper[0] < lower[0] and upper[2] > lower[2] and lower[1] < upper[1] and lower[3] > upper[3]
    if not (vertical or horizontal):
        raise ValueError(f"wires {upper!r} and {lower!r} do not cross with both ends free")
    width = (min(upper[2], lower[2]) - max(upper[0], lower[0])) / 1000
    height = (min(upper[3], lower[3]) - max(upper[1], lower[1])) / 1000

    # edge lengths along each wire's run
    upper_edge, lower_edge = (height, width) if vertical else (width, height)
    return (width * height * METAL3_METAL2_AREA
            + 2 * upper_edge * METAL3_EDGE_FRINGE
            + (2 - shielded) * lower_edge * METAL2_EDGE_FRINGE)
