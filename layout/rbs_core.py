#!/usr/bin/env python3
# ==============================================================================================
# rbs_core.py  draws the core, its replica column and their column headers
# ==============================================================================================
import sys
from pathlib import Path

import gdstk

# --- layers (sky130A.map, drawing, label and pin purposes) ------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN   = {MET1: (68, 16), MET2: (69, 16)}

# --- array and cell pitch (um) ----------------------------------------------------------------
ROWS, COLS = 16, 16
K = 8                             # replica cells on RWLB (scripts/gen_core.py's K); rows 0..K-1
W = 4.72                          # column pitch
H = 3.69                          # row pitch
HEAD = 4.60                       # header row height
TRACK = 0.26                      # met2 track width

# --- device sizes (netlist/rbs_cell.spice, netlist/rbs_hdr.spice) -----------------------------
L          = 0.15
L_P3       = 0.25
W_ACCESS   = 0.42                 # N3 N4 N5 P1 P2 P3
W_PULLDOWN = 0.84                 # N1 N2
W_HDR_LO   = 0.6
W_HDR_HI   = 0.75                 # two fingers of XHI

# --- bit cell grid ----------------------------------------------------------------------------
PITCH     = 0.35                  # latch strip, contact to gate
X_LATCH   = [0.28 + i * PITCH for i in range(9)]    # BL N3 D N1 VSS N2 DB N4 BLB
X_C1      = 3.64                  # N5/P3 drains
X_WLB     = 4.04                  # N5/P3 gate
X_RIGHT   = 4.44                  # N5 source (VSS), P3 source (CS)
X_C1_POLY = 3.54                  # C1 poly contact
X_RWL     = 4.06                  # replica cell's N5/P3 gate contact, beside C1's at Y_C1
Y_N       = 0.94                  # n diffusion bottom
Y_NC      = Y_N + W_ACCESS / 2    # n contacts
Y_DB      = Y_N + W_PULLDOWN + 0.285                # DB line, N1 gate contact, WLB
Y_D       = Y_DB + 0.43           # D line, N2 gate contact
Y_P       = Y_D + 0.33            # p diffusion bottom
Y_PC      = Y_P + W_ACCESS / 2    # p contacts
Y_CS      = 2.52                  # CS jumper
Y_C1      = 0.52                  # C1 poly under the n diffusion
Y_SD      = 3.38                  # psdm / nsdm boundary
LICON_HALF = 0.085
SD_ENC     = 0.125                # nsd.5a, psd.5a
RAIL_IMPLANT = 0.17 + SD_ENC      # tap rail's implant half-height

# Tracks sit over the latch strip's contacts, so that BL and BLB mirror each other about CS. Each
# bitline drops straight onto its own contact, and CSUP covers the storage nodes: a track over a
# node would couple its bitline to the node that follows CSUP as an access starts.
BL, CSUP_L, CS, CSUP_R, BLB = X_LATCH[0::2]
SHIELD = (BLB + W + BL) / 2       # VSS track between BLB and the next column's BL


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=0.17):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diff_contact(cell, x, y):
    """licon with its li pad, stretched vertically for li.5"""
    cut(cell, LICON, x, y)
    box(cell, LI, x - LICON_HALF, y - LICON_HALF - 0.09, x + LICON_HALF, y + LICON_HALF + 0.09)


def poly_contact(cell, x, y, wide_x=False):
    cut(cell, LICON, x, y)
    ex, ey = (0.08, 0.05) if wide_x else (0.05, 0.08)
    box(cell, POLY, x - LICON_HALF - ex, y - LICON_HALF - ey, x + LICON_HALF + ex, y + LICON_HALF + ey)
    box(cell, LI, x - LICON_HALF, y - LICON_HALF - 0.09, x + LICON_HALF, y + LICON_HALF + 0.09)


def mcon(cell, x, y):
    cut(cell, MCON, x, y)


def via(cell, x, y):
    cut(cell, VIA, x, y, 0.15)


def rail(cell, implant, y, x0, x1, pitch=0.47):
    """tap strip with li, mcon and met1 on it, contacted along its length"""
    box(cell, TAP, x0, y - 0.17, x1, y + 0.17)
    box(cell, implant, x0, y - RAIL_IMPLANT, x1, y + RAIL_IMPLANT)
    box(cell, LI, x0, y - 0.17, x1, y + 0.17)
    box(cell, MET1, x0, y - 0.17, x1, y + 0.17)
    x = x0 + 0.3
    while x < x1 - 0.25:
        cut(cell, LICON, x, y)
        mcon(cell, x, y)
        x += pitch


# --- bit cell ---------------------------------------------------------------------------------
def bit_cell(replica=False):
    """rbs_cell: latch strip BL-N3-D-N1-VSS-N2-DB-N4-BLB over P1/P2, N5/P3 beside it.

    replica: rbs_rcell, the same devices with DB and N4's BLB side on CSUP, no BLB jumper, and
    the N5/P3 gate taken down to a met1 strap that ends under the BLB track's place, where the
    replica column's word-line track (RWLB, or VDD in a shut cell) picks it up; the row's WLB
    met1 strip crosses the cell uncontacted."""
    cell = gdstk.Cell("rbs_core_rbit" if replica else "rbs_core_bit")
    c0, g1, c1, g2, c2, g3, c3, g4, c4 = X_LATCH
    y_pt = Y_P + W_ACCESS

    # wells, implants, taps
    box(cell, NWELL, 0, Y_P - 0.18, W, H + 0.5)
    box(cell, NSDM, 0, Y_N - 0.125, W, Y_N + W_PULLDOWN + 0.125)
    box(cell, PSDM, 0, Y_P - 0.125, W, Y_SD)
    box(cell, NSDM, 0, Y_SD, W, H)
    rail(cell, PSDM, 0, 0, W)
    rail(cell, NSDM, H, 0, W)

    # n diffusion: access devices at W_ACCESS, pull-downs at W_PULLDOWN
    box(cell, DIFF, c0 - 0.145, Y_N, c4 + 0.145, Y_N + W_ACCESS)
    box(cell, DIFF, c1 - 0.08, Y_N, c3 + 0.08, Y_N + W_PULLDOWN)
    box(cell, DIFF, X_C1 - 0.145, Y_N, X_RIGHT + 0.145, Y_N + W_ACCESS)

    # p diffusion: P1/P2 under the pull-downs' gates, P3 under N5's
    box(cell, DIFF, c1 - 0.145, Y_P, c3 + 0.145, y_pt)
    box(cell, DIFF, X_C1 - 0.145, Y_P, X_RIGHT + 0.145, y_pt)

    # gates
    for g in (g1, g4):
        box(cell, POLY, g - L / 2, Y_C1 - 0.075, g + L / 2, Y_N + W_ACCESS + 0.13)
    for g in (g2, g3):
        box(cell, POLY, g - L / 2, Y_N - 0.13, g + L / 2, y_pt + 0.13)
    box(cell, POLY, g1 - L / 2, Y_C1 - 0.075, X_C1_POLY, Y_C1 + 0.075)
    poly_contact(cell, X_C1_POLY, Y_C1, wide_x=True)
    box(cell, POLY, X_WLB - L / 2, Y_N - 0.13, X_WLB + L / 2, Y_DB)
    poly_contact(cell, X_WLB, Y_DB)
    box(cell, POLY, X_WLB - L_P3 / 2, Y_DB, X_WLB + L_P3 / 2, y_pt + 0.13)

    # cross-coupling: D to N2/P2's gate, DB to N1/P1's gate
    poly_contact(cell, g2, Y_DB)
    poly_contact(cell, g3, Y_D)
    box(cell, NPC, 0, Y_DB - 0.185, W, Y_D + 0.185)
    box(cell, NPC, X_C1_POLY - 0.185, Y_C1 - 0.185,
        (X_RWL if replica else X_C1_POLY) + 0.185, Y_C1 + 0.185)
    for x in (c1, c3):
        cut(cell, LICON, x, Y_NC)
        cut(cell, LICON, x, Y_PC)
        box(cell, LI, x - LICON_HALF, Y_NC - 0.175, x + LICON_HALF, Y_PC + 0.175)
    box(cell, LI, c1 - LICON_HALF, Y_D - LICON_HALF, g3 + LICON_HALF, Y_D + LICON_HALF)
    box(cell, LI, g2 - LICON_HALF, Y_DB - LICON_HALF, c3 + LICON_HALF, Y_DB + LICON_HALF)
    if replica:
        # DB on CSUP (mcon under the CSUP strap), and N4's BLB side to DB in li
        mcon(cell, c3, Y_PC)
        box(cell, LI, c3, Y_NC - LICON_HALF, c4, Y_NC + LICON_HALF)

    # VSS: pull-down sources and N5
    cut(cell, LICON, c2, Y_NC)
    cut(cell, LICON, c2, Y_NC + 0.41)
    box(cell, LI, c2 - LICON_HALF, 0, c2 + LICON_HALF, Y_NC + 0.41 + 0.175)
    cut(cell, LICON, X_RIGHT, Y_NC)
    box(cell, LI, X_RIGHT - LICON_HALF, 0, X_RIGHT + LICON_HALF, Y_NC + 0.175)

    # C1: N5 and P3 drains to the access gates
    cut(cell, LICON, X_C1, Y_NC)
    cut(cell, LICON, X_C1, Y_PC)
    box(cell, LI, X_C1 - LICON_HALF, Y_C1 - 0.175, X_C1 + LICON_HALF, Y_PC + 0.175)
    box(cell, LI, X_C1_POLY - LICON_HALF, Y_C1 - 0.175, X_C1 + LICON_HALF, Y_C1 + LICON_HALF)

    # bitlines: li pads stretched across, so that less of them faces the storage nodes
    for x, track in ((c0, BL), (c4, BLB)):
        cut(cell, LICON, x, Y_NC)
        box(cell, LI, x - 2 * LICON_HALF, Y_NC - LICON_HALF, x + 2 * LICON_HALF,
            Y_NC + LICON_HALF)
        if replica and x == c4:
            continue              # no BLB line: N4's contact stays on CSUP
        mcon(cell, x, Y_NC)
        box(cell, MET1, min(x, track) - 0.16, Y_NC - 0.13, max(x, track) + 0.16, Y_NC + 0.13)
        via(cell, track, Y_NC)

    # VSS shield: each bitline faces it rather than the neighbouring column's bitline
    box(cell, MET2, SHIELD - TRACK / 2, -0.16, SHIELD + TRACK / 2, H)
    via(cell, SHIELD, 0)

    # WLB
    box(cell, MET1, 0, Y_DB - 0.13, W, Y_DB + 0.13)
    if not replica:
        mcon(cell, X_WLB, Y_DB)
    else:
        # N5's gate runs on down past its diffusion to a contact beside C1's, then met1 to a via
        # under the BLB track's place
        box(cell, POLY, X_WLB - L / 2, Y_C1, X_WLB + L / 2, Y_N - 0.13)
        poly_contact(cell, X_RWL, Y_C1)
        mcon(cell, X_RWL, Y_C1)
        box(cell, MET1, BLB - 0.16, Y_C1 - 0.13, X_RWL + 0.16, Y_C1 + 0.13)
        via(cell, BLB, Y_C1)

    # CS: P3 source to the middle track; the jumper runs under BL as under BLB, so both see
    # the same CS
    cut(cell, LICON, X_RIGHT, Y_PC)
    box(cell, LI, X_RIGHT - LICON_HALF, Y_CS - LICON_HALF, X_RIGHT + LICON_HALF, Y_PC + 0.175)
    mcon(cell, X_RIGHT, Y_CS)
    box(cell, MET1, BL - 0.16, Y_CS - 0.13, X_RIGHT + 0.145, Y_CS + 0.13)
    via(cell, CS, Y_CS)

    # CSUP: P1/P2 sources to both CSUP tracks
    diff_contact(cell, c2, Y_PC)
    mcon(cell, c2, Y_PC)
    box(cell, MET1, CSUP_L - 0.16, Y_PC - 0.13, CSUP_R + 0.16, Y_PC + 0.13)
    via(cell, CSUP_L, Y_PC)
    via(cell, CSUP_R, Y_PC)
    return cell


# --- header -----------------------------------------------------------------------------------
HP      = 0.5                     # header contact to gate pitch
HY      = [0.65 + i * HP for i in range(7)]         # CSUP GHI VDD2 GHI CSUP GLO VDD
H_MID   = W / 2                   # strip centre
H_X_GHI = 1.03                    # GHI poly contact
H_X_GLO = 3.20                    # GLO poly contact
H_JOG   = 2.50                    # XHI width steps down to XLO's
H_TAP   = 4.24                    # n-well tap


def contact_row(x0, x1):
    """licon centres across a diffusion from x0 to x1, at the contact pitch"""
    count = int((x1 - x0 - 0.29) / 0.34) + 1
    first = (x0 + x1) / 2 - (count - 1) * 0.17
    return [round(first + i * 0.34, 3) for i in range(count)]


def header_cell():
    """rbs_hdr: XHI as two fingers CSUP-GHI-VDD2-GHI-CSUP, then XLO CSUP-GLO-VDD"""
    cell = gdstk.Cell("rbs_core_head")
    y_csa, y_ghi1, y_vdd2, y_ghi2, y_csb, y_glo, y_vdd = HY
    hi0, hi1 = H_MID - W_HDR_HI / 2, H_MID + W_HDR_HI / 2
    lo0, lo1 = H_MID - W_HDR_LO / 2, H_MID + W_HDR_LO / 2
    top = y_vdd + 0.145

    box(cell, NWELL, 0, 0.31, W, HEAD)
    box(cell, DIFF, hi0, y_csa - 0.145, hi1, H_JOG)
    box(cell, DIFF, lo0, H_JOG, lo1, top)
    box(cell, PSDM, hi0 - 0.125, 0, hi1 + 0.125, H_JOG + 0.125)
    box(cell, PSDM, lo0 - 0.125, H_JOG, lo1 + 0.125, top + 0.125)
    rail(cell, NSDM, H_TAP, 0, W)

    # gates
    for y in (y_ghi1, y_ghi2):
        box(cell, POLY, H_X_GHI - 0.135, y - L / 2, hi1 + 0.13, y + L / 2)
    box(cell, POLY, H_X_GHI - 0.135, y_ghi1 - 0.165, H_X_GHI + 0.135, y_ghi2 + L / 2)
    poly_contact(cell, H_X_GHI, y_ghi1)
    box(cell, POLY, lo0 - 0.13, y_glo - L / 2, H_X_GLO, y_glo + L / 2)
    poly_contact(cell, H_X_GLO, y_glo, wide_x=True)
    box(cell, NPC, H_X_GHI - 0.24, y_ghi1 - 0.27, H_X_GHI + 0.27, y_ghi1 + 0.27)
    box(cell, NPC, H_X_GLO - 0.21, y_glo - 0.185, H_X_GLO + 0.21, y_glo + 0.185)
    mcon(cell, H_X_GHI, y_ghi1)
    mcon(cell, H_X_GLO, y_glo)

    # source and drain rows
    wide, narrow = contact_row(hi0, hi1), contact_row(lo0, lo1)
    for y, xs in ((y_csa, wide), (y_vdd2, wide), (y_csb, narrow), (y_vdd, narrow)):
        for x in xs:
            cut(cell, LICON, x, y)
        box(cell, LI, xs[0] - 0.165, y - LICON_HALF, xs[-1] + 0.165, y + LICON_HALF)
    for x in wide[::2]:
        mcon(cell, x, y_vdd2)
    for x in narrow[::2]:
        mcon(cell, x, y_vdd)

    # CSUP: both drain rows up to met2 straps across the column's CSUP tracks
    def ends(row):
        return (row[0], row[-1]) if row[-1] - row[0] >= 0.36 else (row[0],)    # mcon.2

    for y, xs in ((y_csa, ends(wide)), (y_csb, ends(narrow))):
        box(cell, MET1, xs[0] - 0.165, y - 0.13, xs[-1] + 0.165, y + 0.13)
        box(cell, MET2, min(CSUP_L - TRACK / 2, xs[0] - 0.16), y - 0.16,
            max(CSUP_R + TRACK / 2, xs[-1] + 0.16), y + 0.16)
        for x in xs:
            mcon(cell, x, y)
            via(cell, x, y)
    return cell


# --- array ------------------------------------------------------------------------------------
# The replica column is column -1: beside column 0, on the decoder's side (x < 0), drawn like a
# real column with its own header, RCS on the CS track and RBL on the BL track (a real bitline's
# wire), and the word-line track in the BLB track's place: RWLB for rows 0..K-1, VDD above.
# The left VSS strap's inner edge stands where a shield track's would, for RBL.
EDGE_VSS, EDGE_VDD2, EDGE_PORT = 0.75, 1.8, 2.4    # strap and port distance from the array
X_LEFT = -W                                        # the array's left edge, past the replica
Y_RWLB = -0.44                                     # RWLB's met1 entry under row 0: m1.2 to
                                                   # the VSS rail, m2.5 to the ports' edge


def wlb_y(r):
    return r * H + (Y_DB if r % 2 == 0 else H - Y_DB)


def rwl_y(r):
    """the replica cell's gate via in row r"""
    return r * H + (Y_C1 if r % 2 == 0 else H - Y_C1)


def place(top, cell, c, y0, height, flip_y=False):
    """rows mirror in y, so neighbours share wells, taps and rails. Columns repeat unmirrored:
    BL then faces the neighbouring column's N5 and P3, as BLB faces its own, not its BL."""
    if flip_y:
        top.add(gdstk.Reference(cell, (c * W, y0 + height), x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (c * W, y0)))


def label(top, layer, text, x, y, x0, y0, x1, y1):
    box(top, PIN[layer], x0, y0, x1, y1)
    top.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def track_x(c, track):
    return c * W + track


def array():
    top = gdstk.Cell("rbs_core")
    bit, rbit, head = bit_cell(), bit_cell(replica=True), header_cell()
    width, y_head = COLS * W, ROWS * H
    x_port = X_LEFT - EDGE_PORT
    for c in range(-1, COLS):
        for r in range(ROWS):
            place(top, rbit if c < 0 else bit, c, r * H, H, flip_y=r % 2 == 1)
        place(top, head, c, y_head, HEAD)

    # column tracks
    for c in range(COLS):
        for name, track, y0, y1 in (("BL", BL, -0.6, y_head), ("CS", CS, -0.6, y_head),
                                    ("BLB", BLB, -0.6, y_head),
                                    (None, CSUP_L, 0.3, y_head + HY[4] + 0.16),
                                    (None, CSUP_R, 0.3, y_head + HY[4] + 0.16)):
            x = track_x(c, track)
            box(top, MET2, x - TRACK / 2, y0, x + TRACK / 2, y1)
            if name:
                label(top, MET2, f"{name}{c}", x, y0 + 0.2,
                      x - TRACK / 2, y0, x + TRACK / 2, y0 + 0.4)

    # replica column: RBL and RCS as a real column's BL and CS, its CSUP tracks, and the word-line
    # track, RWLB up to row K-1 and VDD (from the header's VDD line) down to row K
    for name, track, y0, y1 in (("RBL", BL, -0.6, y_head), ("RCS", CS, -0.6, y_head),
                                (None, CSUP_L, 0.3, y_head + HY[4] + 0.16),
                                (None, CSUP_R, 0.3, y_head + HY[4] + 0.16)):
        x = track_x(-1, track)
        box(top, MET2, x - TRACK / 2, y0, x + TRACK / 2, y1)
        if name:
            label(top, MET2, name, x, y0 + 0.2, x - TRACK / 2, y0, x + TRACK / 2, y0 + 0.4)
    x = track_x(-1, BLB)
    if K > 0:
        box(top, MET2, x - TRACK / 2, -0.6, x + TRACK / 2, rwl_y(K - 1) + 0.16)
        via(top, x, Y_RWLB)
        box(top, MET1, x_port, Y_RWLB - 0.13, x + 0.16, Y_RWLB + 0.13)
        label(top, MET1, "RWLB", x_port + 0.15, Y_RWLB,
              x_port, Y_RWLB - 0.13, x_port + 0.3, Y_RWLB + 0.13)
    if K < ROWS:
        y_vdd = y_head + HY[6]
        box(top, MET2, x - TRACK / 2, rwl_y(K) - 0.16, x + TRACK / 2, y_vdd + 0.16)
        via(top, x, y_vdd)

    # well, tap and implant ends past the outer columns
    for r in range(1, ROWS, 2):
        box(top, NWELL, X_LEFT - 0.3, r * H - (H - Y_P + 0.18), width + 0.3,
            r * H + (H - Y_P + 0.18))
    box(top, NWELL, X_LEFT - 0.3, y_head + 0.31, width + 0.3, y_head + HEAD)
    taps = [(PSDM, r * H) for r in range(0, ROWS + 1, 2)] + \
           [(NSDM, r * H) for r in range(1, ROWS, 2)] + [(NSDM, y_head + H_TAP)]
    for implant, y in taps:
        for x0, x1 in ((X_LEFT - SD_ENC, X_LEFT), (width, width + SD_ENC)):
            box(top, implant, x0, y - RAIL_IMPLANT, x1, y + RAIL_IMPLANT)

    # supply rails out to the edge straps
    x_vss = (X_LEFT - EDGE_VSS, width + EDGE_VSS)
    x_vdd2 = (X_LEFT - EDGE_VDD2, width + EDGE_VDD2)
    vss_rails = [r * H for r in range(0, ROWS + 1, 2)]
    vdd2_rails = [r * H for r in range(1, ROWS, 2)] + [y_head + HY[2], y_head + H_TAP]
    for y in vss_rails:
        box(top, MET1, x_vss[0] - 0.2, y - 0.17, x_vss[1] + 0.2, y + 0.17)
        for x in x_vss:
            via(top, x, y)
    for y in vdd2_rails:
        box(top, MET1, x_vdd2[0] - 0.2, y - 0.13, x_vdd2[1] + 0.2, y + 0.13)
        for x in x_vdd2:
            via(top, x, y)
    y_lo, y_hi = -0.4, y_head + HEAD
    for x in x_vss + x_vdd2:
        box(top, MET2, x - 0.2, y_lo, x + 0.2, y_hi)
    label(top, MET2, "VSS", x_vss[0], y_lo + 0.3, x_vss[0] - 0.2, y_lo, x_vss[0] + 0.2, y_lo + 0.6)
    label(top, MET2, "VDD2", x_vdd2[0], y_lo + 0.3, x_vdd2[0] - 0.2, y_lo, x_vdd2[0] + 0.2, y_lo + 0.6)

    # word lines and header lines to the left edge; each WLB crosses the replica column on its
    # cells' uncontacted met1 strip
    for r in range(ROWS):
        y = wlb_y(r)
        box(top, MET1, x_port, y - 0.13, X_LEFT, y + 0.13)
        label(top, MET1, f"WLB{r}", x_port + 0.15, y, x_port, y - 0.13, x_port + 0.3, y + 0.13)
    for name, y in (("GHI", HY[1]), ("GLO", HY[5]), ("VDD", HY[6])):
        y += y_head
        box(top, MET1, x_port, y - 0.13, width + 0.2, y + 0.13)
        label(top, MET1, name, x_port + 0.15, y, x_port, y - 0.13, x_port + 0.3, y + 0.13)

    top.flatten()
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rbs_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(array())
    lib.write_gds(out)


if __name__ == "__main__":
    main()
