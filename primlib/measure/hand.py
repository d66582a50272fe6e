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
