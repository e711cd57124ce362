"""SKY130 layers and the drawing rules that the generators use, in um."""

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
URPM = (79, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
BOUNDARY = (235, 4)

LABEL_OF = {MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL, MET4: MET4_LABEL}
PIN_OF = {MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN, MET4: MET4_PIN}

DBU = 0.001
GRID = 0.005

# devices
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
L_MIN = 0.35
W_MIN = 0.42

# diffusion and tap
DIFF_WIDTH = 0.15
DIFF_SPACE = 0.27
TAP_TO_DIFF = 0.13
DIFF_PAST_POLY = 0.25
TAP_WIDTH_MIN = 0.29

# poly
POLY_WIDTH = 0.15
POLY_SPACE = 0.21
POLY_ENDCAP = 0.13
POLY_TO_DIFF = 0.075

# local interconnect contacts
LICON_SIZE = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.055
LICON_IN_DIFF = 0.04
LICON_IN_DIFF_END = 0.06
LICON_IN_POLY = 0.05
LICON_IN_POLY_END = 0.08
LICON_TO_DIFF = 0.19
NPC_AROUND_LICON = 0.1

LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_AROUND_LICON_END = 0.08
LI_AREA = 0.0561

MCON_SIZE = 0.17
MCON_SPACE = 0.19
MET1_AROUND_MCON = 0.03
MET1_AROUND_MCON_END = 0.06

MET1_WIDTH = 0.14
MET1_SPACE = 0.14
MET1_AREA = 0.083

VIA1_SIZE = 0.15
VIA1_SPACE = 0.17
MET1_AROUND_VIA1 = 0.055
MET1_AROUND_VIA1_END = 0.085
MET2_AROUND_VIA1 = 0.055
MET2_AROUND_VIA1_END = 0.085

MET2_WIDTH = 0.14
MET2_SPACE = 0.14
MET2_AREA = 0.0676

VIA2_SIZE = 0.2
VIA2_SPACE = 0.2
MET2_AROUND_VIA2 = 0.04
MET2_AROUND_VIA2_END = 0.085
MET3_AROUND_VIA2 = 0.065

MET3_WIDTH = 0.3
MET3_SPACE = 0.3
MET3_AREA = 0.24

VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
MET3_AROUND_VIA3 = 0.06
MET3_AROUND_VIA3_END = 0.09
MET4_AROUND_VIA3 = 0.065

MET4_WIDTH = 0.3
MET4_SPACE = 0.3

# implants and wells
IMPLANT_AROUND_DIFF = 0.125
IMPLANT_WIDTH = 0.38
IMPLANT_SPACE = 0.38
LVTN_AROUND_GATE = 0.18
LVTN_SPACE = 0.38
NWELL_AROUND_PDIFF = 0.18
NWELL_AROUND_NTAP = 0.18
NWELL_TO_NDIFF = 0.34
NWELL_TO_PTAP = 0.13
NWELL_WIDTH = 0.84
NWELL_SPACE = 1.27

# MIM capacitor
CAPM_WIDTH = 1.0
CAPM_SPACE = 0.84
MET3_AROUND_CAPM = 0.14
CAPM_AROUND_VIA3 = 0.2
CAPM_PITCH_EXTRA = 1.48

# cap_mim_m3_1 of the kit: C = CA (W + DW)(L + DW), CA in F/um2 and DW in um, for its cap corners
MIM_CA = {"low": 1.78e-15, "nom": 2.0e-15, "high": 2.23e-15}
MIM_DW = {"low": 0.055, "nom": 0.15, "high": 0.245}


def mim_capacitance(width, length, corner="nom"):
    if corner not in MIM_CA:
        raise ValueError(f"there is no cap corner {corner!r}; there are {', '.join(MIM_CA)}")
    return MIM_CA[corner] * (width + MIM_DW[corner]) * (length + MIM_DW[corner])


def snap(value):
    """Rounds to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


# precision poly resistor (res_xhigh_po)
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PRES_CONTACT_WIDTH = 0.19
PRES_CONTACT_LENGTH = 2.0
PRES_CONTACT_SPACE = 0.52
PRES_CONTACT_INSET = 0.08
PRES_HEAD = PRES_CONTACT_LENGTH + PRES_CONTACT_INSET
# Magic takes the body as the marker less the inset at each end, and that part must be 0.35 um each way (P+ poly.1a).
PRES_LENGTH_MIN = 0.35 + 2 * PRES_CONTACT_INSET
NPC_AROUND_PRES = 0.095
PSDM_AROUND_PRES = 0.11
URPM_AROUND_PRES = 0.2
URPM_WIDTH = 1.27

# MIM bottom plate port
MIM_BOT_STRIP = 0.6
