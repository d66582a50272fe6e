# ----------------------------------------------------------------------------
# switch_hand.py    hand model of the switch_dummy bench figures
# ----------------------------------------------------------------------------

import math

CHARGE  = 1.602176634e-19
BOLTZ   = 1.380649e-23
EPS0    = 8.8541878128e-12
EPS_SI  = 11.7 * EPS0
EPS_OX  = 3.9 * EPS0

VDD     = 1.8
EDGE    = 2e-9
SLEW    = VDD / EDGE
ROOM    = 300.15

# hold capacitance: 100 fF plus the cell's own share on side b (estimated)
C_TOTAL_N    = 104e-15
C_TOTAL_CMOS = 106e-15

# ============================================================================
# Kit constants
# ============================================================================

# Binned values at tt for each instance size, read from
# libs.tech/combined/continuous/models_fet.spice (sky130_fd_pr__nfet_01v8 bins
# nshort_model.32 and .48, sky130_fd_pr__pfet_01v8 bin pshort_model.32),
# as P0 + PL/Leff + PW/Weff + PP/(Leff*Weff) with Leff = L - 2 lint and
# Weff = W - 2 wint in metres (binunit 2). rsh is the subcircuit's swx_nrds
# and nrs its default 0.14/w. cgdo and cf are per metre of width.

NFET_SWITCH = dict(
    w=1e-6, l=0.15e-6, leff=1.26136e-7, weff=9.56282e-7, toxe=4.148e-9,
    vth0=0.473097, k1=0.907073, k2=-0.12845, k3=2.0, k3b=0.54,
    lpe0=1.0325e-7, lpeb=-7.082e-8, dvt0=0.0, dvt1=0.53, dvt2=-0.032,
    dvt0w=-3.58, dvt1w=1.6706e6, dvt2w=0.068, kt1=-0.220961, kt2=-0.0288789,
    u0=0.0262881, ua=-1.17768e-9, ub=1.8403e-18, uc=8.1022e-11, ute=-1.31904,
    voff=-0.20753, voffl=5.81977e-9, nfactor=2.86866, cdsc=0.0, cdscb=0.0, cit=0.0,
    rdsw=65.968, prwg=0.021507, prwb=0.0, rsh=532.6, nrs=0.14,
    cgdo=2.449068e-10, cf=1.4067e-12, dlc=9.87908e-9,
    ndep=1.7e17, nsd=1e20, tnom=303.15)

NFET_DUMMY = dict(
    NFET_SWITCH, w=0.5e-6, weff=4.56282e-7,
    vth0=0.430718, k2=-0.134728, kt1=-0.240961,
    u0=0.0273718, ua=-1.18348e-9, ub=2.40583e-18, uc=8.1398e-11, ute=-1.24362,
    nfactor=2.55227, rsh=621.7, nrs=0.28)

PFET_SWITCH = dict(
    w=2e-6, l=0.15e-6, leff=1.77988e-7, weff=1.98539e-6, toxe=4.23e-9,
    vth0=1.04157, k1=1.36168, k2=-0.31987, k3=-15.845, k3b=2.0,
    lpe0=0.0, lpeb=0.0, dvt0=4.4955, dvt1=0.294, dvt2=0.015,
    dvt0w=-4.9772, dvt1w=1.1472e6, dvt2w=-0.00896, kt1=-0.698663, kt2=-0.121474,
    u0=0.00294529, ua=-2.50967e-9, ub=2.32042e-18, uc=2.05705e-13, ute=-0.278269,
    voff=-0.39152, voffl=0.0, nfactor=2.7422, cdsc=1.3e-4, cdscb=7.8e-4, cit=1e-5,
    rdsw=547.88, prwg=0.1376, prwb=-0.32348, rsh=1669.5, nrs=0.07,
    cgdo=5.248925e-11, cf=1.2e-11, dlc=-3e-9,
    ndep=1.7e17, nsd=1e20, tnom=303.15)

PFET_DUMMY = dict(
    PFET_SWITCH, w=1e-6, weff=9.85392e-7,
    vth0=1.02971, k1=1.49744, k2=-0.368253, kt1=-0.70976, kt2=-0.12,
    u0=0.00253926, ua=-2.59386e-9, ub=2.40553e-18, uc=2.3206e-13, ute=-0.21243,
    voff=-0.385865, nfactor=2.73531, rsh=1850.0, nrs=0.14)

# ============================================================================
# Device
# ============================================================================

def surface(d):
    """Surface potential and built-in voltage at tnom, as BSIM4 4.5 sets them."""
    thermal = BOLTZ * d["tnom"] / CHARGE
    gap = 1.16 - 7.02e-4 * d["tnom"] ** 2 / (d["tnom"] + 1108)
    intrinsic = 1.45e10 * (d["tnom"] / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal))
    phis = 0.4 + thermal * math.log(d["ndep"] / intrinsic)
    built_in = thermal * math.log(d["ndep"] * d["nsd"] / intrinsic ** 2)
    return phis, built_in


def depletion(d, vsb):
    phis, _ = surface(d)
    return math.sqrt(2 * EPS_SI * (phis + vsb) / (CHARGE * d["ndep"] * 1e6))


def threshold(d, vsb, kelvin=ROOM):
    """BSIM4 threshold at zero drain bias: body effect, pocket, narrow and short channel."""
    phis, built_in = surface(d)
    leff, weff, vbs = d["leff"], d["weff"], -vsb
    spread = math.sqrt(3 * d["toxe"] * depletion(d, vsb))
    vth = d["vth0"]
    vth += d["k1"] * (math.sqrt(phis + vsb) - math.sqrt(phis)) * math.sqrt(1 + d["lpeb"] / leff)
    vth += d["k1"] * (math.sqrt(1 + d["lpe0"] / leff) - 1) * math.sqrt(phis)
    vth -= d["k2"] * vbs
    vth += (d["k3"] + d["k3b"] * vbs) * d["toxe"] / weff * phis
    narrow = d["dvt1w"] * leff * weff / (spread * (1 + d["dvt2w"] * vbs))
    vth -= 0.5 * d["dvt0w"] / (math.cosh(narrow) - 1) * (built_in - phis)
    if d["dvt0"]:
        short = d["dvt1"] * leff / (spread * (1 + d["dvt2"] * vbs))
        vth -= 0.5 * d["dvt0"] / (math.cosh(short) - 1) * (built_in - phis)
    vth += (d["kt1"] + d["kt2"] * vbs) * (kelvin / d["tnom"] - 1)
    return vth


def channel(d, vgs, vsb, kelvin=ROOM):
    """Overdrive, beta and small-signal resistance of a switch at zero drain bias."""
    phis, built_in = surface(d)
    cox = EPS_OX / d["toxe"]
    thermal = BOLTZ * kelvin / CHARGE
    vth = threshold(d, vsb, kelvin)
    overdrive = vgs - vth

    # BSIM4 Vgsteff, so weak inversion is carried too
    spread = math.sqrt(3 * d["toxe"] * depletion(d, vsb)) * (1 + d["dvt2"] * -vsb)
    theta = 0.5 / (math.cosh(d["dvt1"] * d["leff"] / spread) - 1)
    slope = 1 + d["nfactor"] * EPS_SI / depletion(d, vsb) / cox
    slope += ((d["cdsc"] + d["cdscb"] * -vsb) * theta + d["cit"]) / cox
    offset = d["voff"] + d["voffl"] / d["leff"]
    knee = slope * thermal
    top = knee * math.log(1 + math.exp(0.5 * overdrive / knee))
    bottom = 0.5 + slope * cox * math.sqrt(2 * phis / (CHARGE * EPS_SI * d["ndep"] * 1e6)) \
        * math.exp(-(0.5 * overdrive - offset) / knee)
    effective = top / bottom

    # mobility (mobmod 0) and series resistance (rdsmod 0 plus rsh * nrs)
    field = (effective + 2 * vth) / d["toxe"]
    mobility = d["u0"] * (kelvin / d["tnom"]) ** d["ute"] / (
        1 + (d["ua"] + d["uc"] * -vsb) * field + d["ub"] * field ** 2)
    beta = mobility * cox * d["weff"] / d["leff"]
    factor = 1 / (1 + d["prwg"] * effective) + d["prwb"] * (math.sqrt(phis + vsb) - math.sqrt(phis))
    internal = d["rdsw"] / (d["weff"] * 1e6) * 0.5 * (factor + math.sqrt(factor ** 2 + 0.01))
    series = internal + 2 * d["rsh"] * d["nrs"]
    return dict(vth=vth, overdrive=overdrive, effective=effective, beta=beta,
                resistance=1 / (beta * effective) + series)


def gate(d):
    """Channel capacitance W Lcv Cox and the overlap of one side."""
    cox = EPS_OX / d["toxe"]
    return d["w"] * (d["l"] - 2 * d["dlc"]) * cox, d["w"] * (d["cgdo"] + d["cf"])

# ============================================================================
# Figures
# ============================================================================

def ron(vcm, nfet=NFET_SWITCH, pfet=PFET_SWITCH, kelvin=ROOM):
    """On-resistance of the cmos switch with both sides at vcm, in ohm."""
    n = channel(nfet, VDD - vcm, vcm, kelvin)["resistance"]
    p = channel(pfet, vcm, VDD - vcm, kelvin)["resistance"]
    return 1 / (1 / n + 1 / p)


def switch_charge(d, vin, c_total, kelvin=ROOM, nmos=True):
    """Charge that a switch leaves on the hold side as its gate ramps off (magnitude).

    Half the channel charge and the hold-side overlap flow towards the hold
    node while the channel still conducts, and the channel drains it back to
    side a (Wegmann, Vittoz and Rahali, slow-edge case). Below threshold the
    overlap alone couples the rest of the gate swing.
    """
    vgs, vsb = (VDD - vin, vin) if nmos else (vin, VDD - vin)
    state = channel(d, vgs, vsb, kelvin)
    cg, cov = gate(d)
    start = state["overdrive"]
    if start <= 0:
        return cov * VDD
    rate = state["beta"] / (SLEW * c_total)
    window = math.sqrt(math.pi / (2 * rate)) * math.erf(start * math.sqrt(rate / 2))
    return (cg / 2 + cov) * window + cov * (VDD - start)


def dummy_charge(d, vin, kelvin=ROOM, nmos=True):
    """Charge that a dummy draws from the hold node as its gate ramps on (magnitude)."""
    vgs, vsb = (VDD - vin, vin) if nmos else (vin, VDD - vin)
    cg, cov = gate(d)
    return cg * max(channel(d, vgs, vsb, kelvin)["overdrive"], 0) + 2 * cov * VDD


def charge_static_n(vin, kelvin=ROOM):
    """switch_dummy_n, dummy gate held at 0 V, in fC."""
    return -switch_charge(NFET_SWITCH, vin, C_TOTAL_N, kelvin) * 1e15


def charge_clocked_n(vin, kelvin=ROOM):
    """switch_dummy_n, on_b rising as on falls, in fC."""
    return (dummy_charge(NFET_DUMMY, vin, kelvin)
            - switch_charge(NFET_SWITCH, vin, C_TOTAL_N, kelvin)) * 1e15


def charge_clocked_cmos(vin, kelvin=ROOM):
    """switch_dummy_cmos with complementary edges, in fC."""
    n = dummy_charge(NFET_DUMMY, vin, kelvin) - switch_charge(NFET_SWITCH, vin, C_TOTAL_CMOS, kelvin)
    p = switch_charge(PFET_SWITCH, vin, C_TOTAL_CMOS, kelvin, nmos=False) \
        - dummy_charge(PFET_DUMMY, vin, kelvin, nmos=False)
    return (n + p) * 1e15


if __name__ == "__main__":
    for vin in (0.6, 1.2):
        print("va %.1f V  static n %+.3f fC  clocked n %+.3f fC  clocked cmos %+.3f fC"
              % (vin, charge_static_n(vin), charge_clocked_n(vin), charge_clocked_cmos(vin)))
    for vcm in (0.3, 0.9, 1.5):
        print("vcm %.1f V  ron %.0f ohm" % (vcm, ron(vcm)))
