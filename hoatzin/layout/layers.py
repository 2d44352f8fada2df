# ---------------------------------------------------------------------------
# layers.py     SKY130 layers and rule values of the generators
# ---------------------------------------------------------------------------

# Lengths in um, from the kit's KLayout deck and Magic's full rule set; where
# the two differ the stricter value is kept.  Comments name the kit's rules.

DBU = 0.001      # um per database unit
GRID = 0.005     # manufacturing grid, um

# name -> (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "pwell": (64, 44),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),     # poly resistor identifier (body of a res_*_po)
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),         # MiM top plate (cap_mim_m3_1)
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "urpm": (79, 20),         # 2 kohm/sq poly implant (res_xhigh_po)
    "rpm": (86, 20),          # 300 ohm/sq poly implant (res_high_po)
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "areaid_st": (81, 53),    # substrate cut: a second substrate net
    "boundary": (235, 4),
}

# Net labels (text) and pin shapes of each routing layer.
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

# Cut between METALS[i] and METALS[i+1]:
#   (cut layer, cut size, cut spacing, lower enclosure, lower enclosure on two
#    adjacent sides, upper enclosure, upper enclosure on two adjacent sides)
CUTS = {
    ("li1", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),     # ct.1/2, m1.4/5
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),  # via.1a/2/4a/5a, m2.4/5
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.04, 0.085, 0.065, 0.065),  # via2.1a/2/4/5, m3.4
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.06, 0.09, 0.065, 0.065),   # via3.1/2/4/5, m4.3
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.19, 0.19, 0.31, 0.31),     # via4.1/2/4, m5.3
}

# Minimum width, spacing and area of each routing layer (li.1/3/6, m1.1/2/6, ...)
METAL_RULES = {
    "li1": (0.17, 0.17, 0.0561),
    "met1": (0.14, 0.14, 0.083),
    "met2": (0.14, 0.14, 0.0676),
    "met3": (0.30, 0.30, 0.24),
    "met4": (0.30, 0.30, 0.24),
    "met5": (1.60, 1.60, 4.0),
}

# --- front end ---------------------------------------------------------------
LICON = 0.17               # licon.1 size
LICON_SPACE = 0.17         # licon.2
MCON = 0.17                # ct.1
MCON_SPACE = 0.19          # ct.2
DIFF_LICON_ENC = 0.06      # licon.5a/5c (0.04, 0.06 one direction): 0.06 all round here
TAP_LICON_ENC = 0.12       # licon.7
LICON_GATE_SPACE = 0.06    # licon.11 (0.055) rounded up: diff contact to gate
POLY_LICON_ENC = 0.05      # licon.8
POLY_LICON_ENC_END = 0.08  # licon.8a, in one direction
POLY_LICON_DIFF_SPACE = 0.19  # licon.14: poly contact to diff
NPC_LICON_ENC = 0.10       # licon.15
LI_LICON_ENC_END = 0.08    # li.5
M1_MCON_ENC = 0.03         # m1.4
M1_MCON_ENC_END = 0.06     # m1.5
POLY_WIDTH = 0.15          # poly.1a
POLY_SPACE = 0.21          # poly.2
POLY_ENDCAP = 0.13         # poly.8: gate extension past diff
DIFF_PAST_GATE = 0.25      # poly.7 (diff extension past gate), contacted S/D here is 0.29
DIFF_MIN_W = 0.42          # nfet_01v8/pfet_01v8 smallest W in the models
DIFFTAP_SPACE = 0.27       # difftap.3
IMPLANT_ENC = 0.125        # nsd/psd.5a: nsdm/psdm enclosure of diff/tap
IMPLANT_WIDTH = 0.38       # nsd/psd.1
IMPLANT_SPACE = 0.38       # nsd/psd.2 (same kind; abut or overlap instead)
NWELL_ENC_PDIFF = 0.18     # diff/tap.8
NWELL_ENC_NTAP = 0.18      # diff/tap.10
NWELL_SPACE_NDIFF = 0.34   # diff/tap.9
NWELL_SPACE_PTAP = 0.13    # diff/tap.11
NWELL_WIDTH = 0.84         # nwell.1
NWELL_SPACE = 1.27         # nwell.2a (merge if closer)
LATCHUP_REACH = 15.0       # LU.2/LU.3: every diff within 15 um of a contacted tap of its well

# --- deep n-well ---------------------------------------------------------------
DNWELL_WIDTH = 3.0             # dnwell.2
DNWELL_SPACE = 6.3             # dnwell.3
DNWELL_NWELL_SPACE = 4.5       # nwell.7: dnwell to an unrelated nwell
NWELL_OVER_DNWELL_OUT = 0.4    # nwell.5a: nwell past the dnwell edge, outside
NWELL_OVER_DNWELL_IN = 1.03    # nwell.6: nwell inside the dnwell edge (hole enclosure)

# --- xhigh_po resistor (sky130_fd_pr__res_xhigh_po_0p35), as the kit's own generator draws it
RES_W = 0.35                  # body width (0p35)
RES_HEAD_LICON_L = 2.0        # licon 0.19 x 2.0 at each end (licon.1c)
RES_HEAD_LICON_W = 0.19
RES_POLY_LICON_ENC = 0.08
RES_SPACE = 0.48              # poly to poly between segments (kit generator's; npc 0.095 each side must stay >= 0.27 apart)
RES_NPC_ENC = 0.095
RES_PSDM_ENC = 0.11
RES_URPM_ENC = 0.20
URPM_WIDTH = 1.27             # urpm.1a
RES_DIFF_SPACE = 0.48         # poly.9: resistor to diff/tap
RES_POLY_SPACE = 0.48         # resistor to unrelated poly (Magic)

# --- MiM capacitor (sky130_fd_pr__cap_mim_m3_1)
CAPM_MIN = 1.0                # capm.1
CAPM_SPACE = 0.84             # capm.2a
MIM_M3_ENC = 0.2              # capm.3 is 0.14; the kit's generator uses 0.2
MIM_BOT_SPACE = 1.2           # capm.2b: between bottom plates / bottom plate to other met3
CAPM_M3_SPACE = 1.34          # Magic capm.11: capm to unrelated met3
CAPM_VIA3_ENC = 0.14          # capm.4
MIM_M4_INSET = 0.195          # met4 inside capm (kit's generator)
