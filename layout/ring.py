# Ring oscillator layout

import argparse
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "ring.spice"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
GRID = 0.005
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Stage column rows, from the ground rail up
VSS_RAIL = (0.0, 0.48)
FOOTER_BOTTOM = 0.9
NROW_GAP = 0.44        # footer bar top to the nfet row, room for the nb line
GAP = 1.2              # nfet row top to pfet row bottom, holds the gate bars
HEADER_GAP = 0.37      # pfet row top to the header bar, over the end caps
RAIL_GAP = 0.52        # header top to the supply rail

# Stage column places, from the strips' left edge
INVERTER_X = 3.3       # gate centre of the stage inverter
BUFFER_X = (0.365, 1.525)  # gate centres of the buffer's two inverters
TAP_X = -0.47          # substrate tap and ground strap of the bank switches; the 0.41 um tap then sits the implant's enclosure inside the column's left edge
IMPLANT_ENCLOSURE = 0.125  # nsdm or psdm beyond the diffusion or tap it dopes (nsd.5a, psd.5a)
LANE_X = (0.0, 0.5, 1.0, 1.5, 2.0)  # band lanes, bit 0 first
SWITCH_LEFT = 2.5      # left edge of the switches' diffusion
CAPM_LEFT = 4.3
PLATE_MARGIN = 0.5     # bottom plate beyond the MIM on the via side
PLATE_VIA = 0.3        # via2 centre from the MIM, outside Magic's grown via2
PLATE_GAP = 1.3        # between bottom plates, over the kit's 1.2
BANK_TOP = -0.9        # top of the first bottom plate
BANK_ORDER = (4, 3, 2, 1, 0)
BUS_PITCH = 0.5
PITCH = 10.0           # stage columns
TRACK_PITCH = 1.7      # ring-node tracks across the stage inverters


def read_cards(path):
    """Name, nodes, model and parameters of every X card in a netlist."""
    cards = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Xx":
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        cards[plain[0]] = (plain[1:-1], plain[-1], {key: float(value) for key, value in params.items()})
    return cards


CARDS = read_cards(SCHEMATIC)


def size(name):
    params = CARDS[name][2]
    return params["w"], params["l"]


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(cell, layer, x, y, half_x, half_y=None):
    """A box of fixed size about (x, y), the centre put on the grid first so the size is kept."""
    half_y = half_x if half_y is None else half_y
    x, y = snap(x), snap(y)
    box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# Contacts and vias
def licon_column(cell, x, y0, y1):
    """Diffusion contacts from y0 to y1 (the diffusion's edges) with li over them; returns the li's ends."""
    count = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6))
    first = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
    x = snap(x)
    for n in range(count):
        box(cell, "licon", x - 0.085, first + 0.34 * n, x + 0.085, first + 0.34 * n + 0.17)
    bottom, top = first - 0.08, first + 0.34 * count - 0.17 + 0.08
    box(cell, "li", x - 0.085, bottom, x + 0.085, top)
    return bottom, top


def licon_row(cell, y, x0, x1):
    """Contacts along a row from x0 to x1, with li over them."""
    count = max(1, int((x1 - x0 - 0.12 + 0.17) / 0.34 + 1e-6))
    first = snap((x0 + x1) / 2 - (count * 0.34 - 0.17) / 2)
    y = snap(y)
    for n in range(count):
        box(cell, "licon", first + 0.34 * n, y - 0.085, first + 0.34 * n + 0.17, y + 0.085)


def poly_contact(cell, x, y):
    square(cell, "licon", x, y, 0.085)
    square(cell, "poly", x, y, 0.165, 0.135)
    square(cell, "npc", x, y, 0.185)
    square(cell, "li", x, y, 0.165, 0.085)


def mcon(cell, x, y):
    square(cell, "mcon", x, y, 0.085)
    square(cell, "met1", x, y, 0.115, 0.145)


def via1(cell, x, y):
    square(cell, "via", x, y, 0.075)
    square(cell, "met1", x, y, 0.16, 0.13)
    square(cell, "met2", x, y, 0.16, 0.13)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.1)
    square(cell, "met2", x, y, 0.185, 0.14)
    square(cell, "met3", x, y, 0.165)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.1)
    square(cell, "met3", x, y, 0.19, 0.16)
    square(cell, "met4", x, y, 0.165)


def vline(cell, layer, x, y0, y1, half=0.115):
    box(cell, layer, x - half, y0, x + half, y1)


def hline(cell, layer, y, x0, x1, half=0.145):
    box(cell, layer, x0, y - half, x1, y + half)


# Devices
def strip(cell, x0, y0, width, lengths):
    """Diffusion from x0 with one vertical gate of each length, all of one finger width.

    Returns the contact columns' x and the gates' (left, right) x. Gate poly
    covers the diffusion and its end caps; the caller joins the gates.
    """
    columns, gates = [x0 + 0.15], []
    for length in lengths:
        left = columns[-1] + 0.14
        gates.append((left, left + length))
        columns.append(left + length + 0.14)
    box(cell, "diff", x0, y0, columns[-1] + 0.15, y0 + width)
    for left, right in gates:
        box(cell, "poly", left, y0 - 0.13, right, y0 + width + 0.13)
    ends = [licon_column(cell, x, y0, y0 + width) for x in columns]
    return columns, gates, ends


def shared_fingers(first, second, most):
    """Finger width and counts for two devices on one diffusion, every finger at most `most` um."""
    for count in range(1, 200):
        width = first / count
        other = second / width
        if width <= most + 1e-9 and abs(other - round(other)) < 1e-6:
            return width, count, int(round(other))
    raise SystemExit(f"no common finger for {first} and {second} um")


def column_rows(sizes):
    """Heights of the stage column, from the schematic's sizes."""
    footer = shared_fingers(sizes["Xnff"][1], sizes["Xnfv"][1], 2.25)
    header = shared_fingers(sizes["Xphf"][1], sizes["Xphv"][1], 4.5)
    n_rows = max(sizes["Xni"][1] / 2, sizes["Xnb1"][1], sizes["Xnb2"][1], sizes["Xnz"][1])
    p_rows = max(sizes["Xpi"][1] / 2, sizes["Xpb1"][1], sizes["Xpb2"][1])
    rows = {"footer": footer, "header": header}
    rows["footer_top"] = FOOTER_BOTTOM + footer[0]
    rows["footer_bar"] = (rows["footer_top"] + 0.13, rows["footer_top"] + 0.46)
    rows["nff"] = sum(rows["footer_bar"]) / 2
    rows["nb"] = rows["footer_bar"][1] + NROW_GAP
    rows["nrow"] = rows["nb"] + 0.3
    rows["gap"] = rows["nrow"] + n_rows + GAP / 2
    rows["prow"] = rows["nrow"] + n_rows + GAP
    rows["header_bar"] = (rows["prow"] + p_rows + HEADER_GAP, rows["prow"] + p_rows + HEADER_GAP + 0.33)
    rows["pff"] = sum(rows["header_bar"]) / 2
    rows["pb"] = rows["prow"] + p_rows - 0.1
    rows["header_bottom"] = rows["header_bar"][1] + 0.13
    rows["header_top"] = rows["header_bottom"] + header[0]
    rows["vdd_rail"] = (rows["header_top"] + RAIL_GAP, rows["header_top"] + RAIL_GAP + 0.48)
    rows["en_b"] = rows["nrow"] + sizes["Xnz"][1] + 0.33
    rows["tracks"] = [rows["nrow"] + 1.85 + TRACK_PITCH * k for k in range(3)]
    return rows


def stage_sizes(stage):
    """Sizes of one stage's devices under stage-free names; the buffer is the one on its node."""
    buffer = "t" if stage == 3 else f"d{stage}"
    names = {"Xphf": f"Xphf{stage}", "Xphv": f"Xphv{stage}", "Xpi": f"Xpi{stage}", "Xni": f"Xni{stage}",
             "Xnff": f"Xnff{stage}", "Xnfv": f"Xnfv{stage}", "Xnz": f"Xnz{stage}",
             "Xpb1": f"Xpb1{buffer}", "Xnb1": f"Xnb1{buffer}", "Xpb2": f"Xpb2{buffer}", "Xnb2": f"Xnb2{buffer}"}
    names.update({f"Xc{bit}": f"Xc{stage}b{bit}" for bit in range(5)})
    names.update({f"Xns{bit}": f"Xns{stage}b{bit}" for bit in range(5)})
    return {short: (CARDS[name][1], *size(name)) for short, name in names.items()}


def model(sizes, name):
    return sizes[name][0]


def switch_fingers(width, height):
    """Fingers of a band switch that fit beside a MIM of the given height."""
    for count in (1, 2, 4):
        finger = width / count
        if finger + 0.46 <= height + PLATE_GAP - 0.2:
            return count, finger
    raise SystemExit(f"no switch layout of {width} um fits beside {height} um")


def mim_shape(sizes, bit):
    """Drawn x and y of a bit's MIM: its w across, its l along the bank."""
    w, l = sizes[f"Xc{bit}"][1:]
    return w, l


def column(lib, sizes):
    """One stage column: headers, inverter, footers, pull-down, buffer, then the bank and its switches."""
    cell = lib.new_cell("stage_column")
    rows = column_rows(sizes)
    places = {"rows": rows}
    xc = INVERTER_X

    # Draw the footer strip, nff fingers then nb fingers
    footer_width, nff_count, nb_count = rows["footer"]
    lengths = [sizes["Xnff"][2]] * nff_count + [sizes["Xnfv"][2]] * nb_count
    fx, fgates, fends = strip(cell, 0, FOOTER_BOTTOM, footer_width, lengths)
    footer_right = fx[-1] + 0.15
    bar = rows["footer_bar"]
    box(cell, "poly", -0.615, bar[0], fgates[nff_count - 1][1], bar[1])
    box(cell, "poly", fgates[nff_count][0], bar[0], footer_right + 0.595, bar[1])
    for left, right in fgates:
        box(cell, "poly", left, rows["footer_top"], right, bar[0])
    places["nff"] = (-0.45, rows["nff"])
    places["nb"] = (footer_right + 0.43, rows["nff"])
    for x, y in (places["nff"], places["nb"]):
        poly_contact(cell, x, y)
        mcon(cell, x, y)
    via1(cell, -0.45, rows["nff"])
    vline(cell, "met1", places["nb"][0], rows["nff"] - 0.145, rows["nb"] + 0.13)
    via1(cell, places["nb"][0], rows["nb"])

    # Tie the footer sources down to the rail and strap the drains
    for j in range(0, len(fx), 2):
        box(cell, "li", fx[j] - 0.085, VSS_RAIL[0], fx[j] + 0.085, fends[j][1])
    sn_y = rows["footer_top"] - 0.32
    for j in range(1, len(fx), 2):
        mcon(cell, fx[j], sn_y)
    hline(cell, "met1", sn_y, fx[1] - 0.115, fx[-1] + 0.115 if len(fx) % 2 == 0 else fx[-2] + 0.115)
    places["sn"] = (fx[1], sn_y)

    # Draw the header strip, pff fingers then pb fingers
    header_width, pff_count, pb_count = rows["header"]
    lengths = [sizes["Xphf"][2]] * pff_count + [sizes["Xphv"][2]] * pb_count
    hx, hgates, hends = strip(cell, 0, rows["header_bottom"], header_width, lengths)
    header_right = hx[-1] + 0.15
    bar = rows["header_bar"]
    box(cell, "poly", -0.615, bar[0], hgates[pff_count - 1][1], bar[1])
    box(cell, "poly", hgates[pff_count][0], bar[0], header_right + 0.595, bar[1])
    for left, right in hgates:
        box(cell, "poly", left, bar[1], right, rows["header_bottom"])
    places["pff"] = (-0.45, rows["pff"])
    places["pb"] = (header_right + 0.43, rows["pff"])
    for x, y in (places["pff"], places["pb"]):
        poly_contact(cell, x, y)
        mcon(cell, x, y)
    via1(cell, -0.45, rows["pff"])
    vline(cell, "met1", places["pb"][0], rows["pb"] - 0.13, rows["pff"] + 0.145)
    via1(cell, places["pb"][0], rows["pb"])

    # Tie the header sources up to the rail and strap the drains
    for j in range(0, len(hx), 2):
        box(cell, "li", hx[j] - 0.085, hends[j][0], hx[j] + 0.085, rows["vdd_rail"][1])
    sp_y = rows["header_bottom"] + 0.32
    for j in range(1, len(hx), 2):
        mcon(cell, hx[j], sp_y)
    hline(cell, "met1", sp_y, hx[1] - 0.115, hx[-1] + 0.115 if len(hx) % 2 == 0 else hx[-2] + 0.115)
    places["sp"] = (hx[1], sp_y)

    # Draw the stage inverter, drain in the middle
    nrow, prow, gap = rows["nrow"], rows["prow"], rows["gap"]
    wn, ln = sizes["Xni"][1] / 2, sizes["Xni"][2]
    wp, lp = sizes["Xpi"][1] / 2, sizes["Xpi"][2]
    nx, ngates, nends = strip(cell, xc - 0.43 - ln, nrow, wn, [ln, ln])
    px, pgates, pends = strip(cell, xc - 0.43 - lp, prow, wp, [lp, lp])
    box(cell, "poly", pgates[0][0], gap - 0.165, xc + 1.065, gap + 0.165)
    for left, right in ngates:
        box(cell, "poly", left, nrow + wn, right, gap)
    for left, right in pgates:
        box(cell, "poly", left, gap, right, prow)
    places["in"] = (xc + 0.9, gap)
    poly_contact(cell, xc + 0.9, gap)
    mcon(cell, xc + 0.9, gap)
    box(cell, "li", xc - 0.085, nends[1][0], xc + 0.085, pends[1][1])
    places["o"] = (xc, gap)

    # Take the inverter sources to the straps
    source_n = nrow + 0.25
    source_p = prow + wp - 0.25
    for x in (nx[0], nx[2]):
        mcon(cell, x, source_n)
        vline(cell, "met1", x, sn_y, source_n)
    for x in (px[0], px[2]):
        mcon(cell, x, source_p)
        vline(cell, "met1", x, source_p, sp_y)

    # Draw the pull-down, drain towards the inverter, source on a footer ground column
    wz, lz = sizes["Xnz"][1:]
    ground = min(x for x in fx[0::2] if x >= xc + 1.76)
    zx, zgates, zends = strip(cell, ground - 0.43 - lz, nrow, wz, [lz])
    box(cell, "li", ground - 0.085, VSS_RAIL[0], ground + 0.085, zends[1][1])
    zgate = sum(zgates[0]) / 2
    places["en_b"] = (zgate + 0.425, rows["en_b"])
    box(cell, "poly", zgates[0][0], nrow + wz, zgates[0][1], rows["en_b"] + 0.135)
    box(cell, "poly", zgates[0][0], rows["en_b"] - 0.135, zgate + 0.59, rows["en_b"] + 0.135)
    poly_contact(cell, *places["en_b"])
    mcon(cell, *places["en_b"])
    via1(cell, *places["en_b"])
    strap_y = rows["en_b"] + 0.4
    box(cell, "li", zx[0] - 0.085, zends[0][0], zx[0] + 0.085, strap_y + 0.1)
    mcon(cell, zx[0], strap_y)
    mcon(cell, xc, strap_y)
    places["strap"] = strap_y

    # Draw the buffer, sources on the strips' supply columns
    first, second = BUFFER_X
    for gate_x, (n_name, p_name) in zip(BUFFER_X, (("Xnb1", "Xpb1"), ("Xnb2", "Xpb2"))):
        wbn, lbn = sizes[n_name][1:]
        wbp, lbp = sizes[p_name][1:]
        bnx, bngates, bnends = strip(cell, gate_x - 0.29 - lbn / 2, nrow, wbn, [lbn])
        bpx, bpgates, bpends = strip(cell, gate_x - 0.29 - lbp / 2, prow, wbp, [lbp])
        box(cell, "poly", gate_x - lbn / 2, nrow + wbn, gate_x + lbn / 2, gap)
        box(cell, "poly", gate_x - lbp / 2, gap, gate_x + lbp / 2, prow)
        box(cell, "poly", gate_x - 0.415, gap - 0.135, gate_x, gap + 0.135)
        poly_contact(cell, gate_x - 0.25, gap)
        box(cell, "li", bnx[1] - 0.085, bnends[1][0], bnx[1] + 0.085, bpends[1][1])
        source = bnx[0]
        box(cell, "li", source - 0.085, fends[0][1] - 0.1, source + 0.085, bnends[0][1])
        places[f"buffer{1 if gate_x == first else 2}"] = (bnx[1], bpx[1])
        places[f"buffer_p{1 if gate_x == first else 2}"] = (source, prow + wbp, bpends[0][0])
    mcon(cell, first - 0.25, gap)
    hline(cell, "met1", gap, first - 0.25 - 0.115, xc + 0.115)
    mcon(cell, xc, gap)
    box(cell, "li", places["buffer1"][0] - 0.085, gap - 0.085, second - 0.25, gap + 0.085)

    # Feed the buffer pfets from the header's supply columns
    for index in (1, 2):
        source, top, bottom = places[f"buffer_p{index}"]
        supply = min(hx[0::2], key=lambda x: abs(x - source))
        if abs(supply - source) < 1e-6:
            box(cell, "li", source - 0.085, bottom, source + 0.085, hends[0][0] + 0.1)
        else:
            jog = top + 0.35
            box(cell, "li", source - 0.085, bottom, source + 0.085, jog + 0.085)
            box(cell, "li", min(source, supply) - 0.085, jog - 0.085, max(source, supply) + 0.085, jog + 0.085)
            box(cell, "li", supply - 0.085, jog - 0.085, supply + 0.085, hends[0][0] + 0.1)
    out_x = places["buffer2"][1]
    places["buffer_out"] = (out_x, prow + sizes["Xpb2"][1] / 2)
    square(cell, "mcon", *places["buffer_out"], 0.085)
    square(cell, "met1", *places["buffer_out"], 0.145)

    # Draw the rails, with substrate and well taps under them
    left, right = -0.8, max(header_right, footer_right) + 0.9
    places["left"], places["right"] = left, right
    tap_left, tap_right = left + IMPLANT_ENCLOSURE, right - IMPLANT_ENCLOSURE
    for rail in (VSS_RAIL, rows["vdd_rail"]):
        box(cell, "tap", tap_left, rail[0], tap_right, rail[1])
        licon_row(cell, sum(rail) / 2, tap_left, tap_right)
        box(cell, "li", tap_left, rail[0], tap_right, rail[1])
        box(cell, "met1", left, rail[0], right, rail[1])
        x = left + 0.3
        while x < right - 0.3:
            square(cell, "mcon", x, sum(rail) / 2, 0.085)
            x += 0.5

    # Draw wells and implants
    vdd_rail = rows["vdd_rail"]
    box(cell, "nwell", left - 0.2, prow - 0.18, right + 0.2, vdd_rail[1] + 0.18)
    box(cell, "psdm", left, VSS_RAIL[0] - 0.125, right, VSS_RAIL[1] + 0.125)
    box(cell, "nsdm", left, FOOTER_BOTTOM - 0.125, right, nrow + max(wn, sizes["Xnz"][1], sizes["Xnb1"][1], sizes["Xnb2"][1]) + 0.125)
    box(cell, "psdm", left, prow - 0.125, right, rows["header_top"] + 0.125)
    box(cell, "nsdm", left, vdd_rail[0] - 0.125, right, vdd_rail[1] + 0.125)
    if model(sizes, "Xnff").endswith("lvt"):
        box(cell, "lvtn", -0.18, FOOTER_BOTTOM - 0.18, footer_right + 0.18, rows["footer_top"] + 0.18)
    if model(sizes, "Xphf").endswith("lvt"):
        box(cell, "lvtn", -0.18, rows["header_bottom"] - 0.18, header_right + 0.18, rows["header_top"] + 0.18)
    box(cell, "lvtn", xc - 0.96, nrow - 0.18, xc + 0.96, prow + wp + 0.18)

    # Join the buffer nfets' implant to the inverter's, below the pfet row
    buffers = [name for name in ("Xnb1", "Xnb2") if model(sizes, name).endswith("lvt")]
    if buffers:
        if buffers != ["Xnb1", "Xnb2"]:
            raise SystemExit("the buffer's two nfets share one implant, so both or neither must be lvt")
        buffer_top = nrow + max(sizes["Xnb1"][1], sizes["Xnb2"][1]) + 0.18
        box(cell, "lvtn", BUFFER_X[0] - 0.29 - sizes["Xnb1"][2] / 2 - 0.18, nrow - 0.18, xc - 0.96, buffer_top)

    # Draw the bank, each switch beside its MIM, and take its top plates up to the stage output
    bank(cell, sizes, places)
    spine = places["spine_x"]
    hline(cell, "met1", strap_y, xc - 0.115, max(zx[0], spine) + 0.16)
    via1(cell, spine, strap_y)
    via2(cell, spine, strap_y)
    square(cell, "met3", spine, strap_y, 0.25)
    square(cell, "via3", spine, strap_y, 0.1)
    lowest = places["plates"][BANK_ORDER[-1]]
    box(cell, "met4", spine - 0.165, (lowest[1] + lowest[3]) / 2, spine + 0.165, strap_y + 0.165)

    # Give the buffer's middle node a metal pad, so the tap's can be labelled
    places["buffer_mid"] = (places["buffer1"][1], prow + sizes["Xpb1"][1] / 2)
    square(cell, "mcon", *places["buffer_mid"], 0.085)
    square(cell, "met1", *places["buffer_mid"], 0.145)
    return cell, places


def bank(cell, sizes, places):
    """The five bits stacked under the stage, each switch beside its own bit.

    Every bottom plate lies over bare field with no wire under it, and its
    switch's drain reaches it through one short jumper, so the cb node carries
    little more than the plate's own fringe. The top plates share one met4
    spine down the bank.
    """
    top = BANK_TOP
    spine_x = CAPM_LEFT + 0.5
    places["spine_x"] = spine_x
    places["plates"], places["lanes"] = {}, {}
    switch_heights = []
    for bit in BANK_ORDER:
        cx, cy = mim_shape(sizes, bit)
        plate = (CAPM_LEFT - PLATE_MARGIN, top - cy - 0.28, CAPM_LEFT + cx + 0.14, top)
        capm = (CAPM_LEFT, top - 0.14 - cy, CAPM_LEFT + cx, top - 0.14)
        box(cell, "met3", *plate)
        box(cell, "capm", *capm)
        count = max(1, int((cy - 0.4 + 0.2) / 0.4 + 1e-6))
        first = (capm[1] + capm[3]) / 2 - (count * 0.4 - 0.2) / 2 + 0.1
        for n in range(count):
            square(cell, "via3", spine_x, first + 0.4 * n, 0.1)
        box(cell, "met4", spine_x - 0.165, first - 0.165, spine_x + 0.165, first + 0.4 * (count - 1) + 0.165)
        places["plates"][bit] = plate
        centre = (plate[1] + plate[3]) / 2

        # Switch beside the MIM, gate bar above, drain towards the plate
        width = sizes[f"Xns{bit}"][1]
        length = sizes[f"Xns{bit}"][2]
        count, finger = switch_fingers(width, cy + 0.28)
        y0 = centre - (finger + 0.46) / 2
        sx, sgates, sends = strip(cell, SWITCH_LEFT, y0, finger, [length] * count)
        bar_y = y0 + finger + 0.295
        box(cell, "poly", SWITCH_LEFT - 0.465, bar_y - 0.165, sgates[-1][1], bar_y + 0.165)
        for left, right in sgates:
            box(cell, "poly", left, y0 + finger, right, bar_y)
        gate = (SWITCH_LEFT - 0.3, bar_y)
        poly_contact(cell, *gate)
        mcon(cell, *gate)
        lane = LANE_X[bit]
        hline(cell, "met1", bar_y, lane - 0.16, gate[0] + 0.115)
        via1(cell, lane, bar_y)
        places["lanes"][bit] = bar_y
        box(cell, "nsdm", SWITCH_LEFT - 0.125, y0 - 0.125, sx[-1] + 0.275, y0 + finger + 0.125)
        drains = sx[1::2]
        drain_y = y0 + finger - 0.2 if count > 1 else y0 + finger / 2
        for x in drains:
            mcon(cell, x, drain_y)
        if len(drains) > 1:
            hline(cell, "met1", drain_y, drains[0] - 0.115, drains[-1] + 0.115)
        via1(cell, drains[-1], drain_y)
        hline(cell, "met2", drain_y, drains[-1], CAPM_LEFT - PLATE_VIA, half=0.13)
        via2(cell, CAPM_LEFT - PLATE_VIA, drain_y)
        source_y = y0 + 0.2 if count > 1 else y0 + finger / 2
        for x in sx[0::2]:
            mcon(cell, x, source_y)
        hline(cell, "met1", source_y, TAP_X, sx[0::2][-1] + 0.115)
        switch_heights.append(y0)
        top = min(plate[1], y0) - PLATE_GAP

    # Tie the switch sources to the rail through a substrate tap
    lowest = min(switch_heights) - 0.1
    box(cell, "tap", TAP_X - 0.205, lowest, TAP_X + 0.205, VSS_RAIL[0] + 0.1)
    box(cell, "psdm", places["left"], lowest - IMPLANT_ENCLOSURE, TAP_X + 0.205 + IMPLANT_ENCLOSURE, VSS_RAIL[0])
    licon_column(cell, TAP_X, lowest, VSS_RAIL[0])
    box(cell, "li", TAP_X - 0.085, lowest + 0.05, TAP_X + 0.085, VSS_RAIL[1] - 0.05)
    vline(cell, "met1", TAP_X, lowest, VSS_RAIL[1])
    y = VSS_RAIL[0] - 0.4
    while y > lowest + 0.2:
        square(cell, "mcon", TAP_X, y, 0.085)
        y -= 0.5

    # Take the lanes down to the band bus
    bus_top = min(top + PLATE_GAP, lowest) - 0.8
    places["bus"] = {bit: bus_top - BUS_PITCH * bit for bit in range(5)}
    for bit in range(5):
        vline(cell, "met2", LANE_X[bit], places["bus"][bit] - 0.13, places["lanes"][bit], half=0.07)
        via1(cell, LANE_X[bit], places["bus"][bit])


def output_strap(cell, places, track_y, origin=0.0):
    """Stage output from the inverter drain to its track."""
    x = origin + places["o"][0]
    mcon(cell, x, track_y)
    via1(cell, x, track_y)


def input_strap(cell, places, track_y, origin=0.0):
    """Stage input from its gate contact to the previous stage's track.

    The strap spans all three tracks in every column, so that each ring node
    carries the same metal whichever track it runs on.
    """
    x, y = places["in"]
    x += origin
    tracks = places["rows"]["tracks"]
    vline(cell, "met1", x, min(y, tracks[0]) - 0.13, max(y, tracks[-1]) + 0.13)
    via1(cell, x, track_y)


def track_ends(places):
    """Ends of every ring-node track: from the first column's output to the last column's input."""
    return places["o"][0] - 0.3, 2 * PITCH + places["in"][0] + 0.3


def check_stages():
    """Every stage and buffer must match stage 1, since one drawing serves all three."""
    first = stage_sizes(1)
    for stage in (2, 3):
        if stage_sizes(stage) != first:
            raise SystemExit(f"stage {stage} differs from stage 1 in {SCHEMATIC.name}")
    return first


# Stage column alone, with its own node's track at full length
STAGE_NETS = {"o1": "o", "o3": "in", "sp1": "sp", "sn1": "sn", "d1a": "ba", "d1b": "bb",
              **{f"cb1{bit}": f"cb{bit}" for bit in range(5)}}
STAGE_PORTS = "pff nff pb nb en_b band0 band1 band2 band3 band4 in o vdd vss"


def stage_netlist():
    """Stage 1 of the schematic with its dummy buffer, as the stage column's own subcircuit."""
    lines = ["* Stage column of the ring, stage 1 of the schematic (written by layout/ring.py)",
             f".subckt ring_stage {STAGE_PORTS}"]
    pattern = re.compile(r"^X(phf1|phv1|pi1|ni1|nff1|nfv1|nz1|c1b\d|ns1b\d|[pn]b[12]d1)\s", re.I)
    for line in SCHEMATIC.read_text().splitlines():
        if pattern.match(line):
            words = line.split()
            words = [STAGE_NETS.get(word, word) for word in words]
            lines.append(" ".join(words))
    lines += [".ends ring_stage", ""]
    return "\n".join(lines)


def stage_top(lib, one, places):
    top = lib.new_cell("ring_stage")
    top.add(gdstk.Reference(one))
    rows = places["rows"]
    own, previous = rows["tracks"][1], rows["tracks"][2]

    # Draw the node's track over three columns, its output and bank straps, and the input's own part
    left, right = track_ends(places)
    hline(top, "met2", own, left, right, half=0.07)
    output_strap(top, places, own)
    input_strap(top, places, previous)
    square(top, "met2", places["in"][0], previous, 0.16, 0.13)

    # Draw the gate lines across the column
    lines = {"pff": rows["pff"], "pb": rows["pb"], "nff": rows["nff"], "nb": rows["nb"], "en_b": rows["en_b"]}
    for name, y in lines.items():
        hline(top, "met2", y, places["left"], places["right"], half=0.07)
        label(top, name, "met2", places["left"] + 0.2, y)
    for bit, y in places["bus"].items():
        hline(top, "met1", y, places["left"], places["right"], half=0.145)
        label(top, f"band{bit}", "met1", places["left"] + 0.2, y)

    # Label the nets
    label(top, "vss", "met1", places["left"] + 0.2, sum(VSS_RAIL) / 2)
    label(top, "vdd", "met1", places["left"] + 0.2, sum(rows["vdd_rail"]) / 2)
    label(top, "o", "met2", right - 0.2, own)
    label(top, "in", "met2", places["in"][0], previous)
    label(top, "sp", "met1", *places["sp"])
    label(top, "sn", "met1", *places["sn"])
    label(top, "bb", "met1", *places["buffer_out"])
    for bit, plate in places["plates"].items():
        label(top, f"cb{bit}", "met3", plate[0] + 0.15, (plate[1] + plate[3]) / 2)
    return top


# The whole ring
ORDER = (1, 3, 2)      # stage in each column, so that every node spans about two pitches
PREVIOUS = {1: 3, 2: 1, 3: 2}


def ring_top(lib, one, places):
    top = lib.new_cell("ring")
    rows = places["rows"]
    origin = {stage: PITCH * index for index, stage in enumerate(ORDER)}
    for stage in ORDER:
        top.add(gdstk.Reference(one, (origin[stage], 0)))
    left, right = places["left"], 2 * PITCH + places["right"]

    # Run each node's track over the three columns and join its output, input and bank
    track = {stage: rows["tracks"][stage - 1] for stage in (1, 2, 3)}
    start, end = track_ends(places)
    for stage in (1, 2, 3):
        hline(top, "met2", track[stage], start, end, half=0.07)
        label(top, f"o{stage}", "met2", start + 0.1, track[stage])
        output_strap(top, places, track[stage], origin[stage])
        input_strap(top, places, track[PREVIOUS[stage]], origin[stage])

    # Join the rails, the well and the gate lines of the columns
    for rail in (VSS_RAIL, rows["vdd_rail"]):
        box(top, "met1", left, rail[0], right, rail[1])
    box(top, "nwell", left - 0.2, rows["prow"] - 0.18, right + 0.2, rows["vdd_rail"][1] + 0.18)
    lines = {"pff": rows["pff"], "pb": rows["pb"], "nff": rows["nff"], "nb": rows["nb"], "en_b": rows["en_b"]}
    for name, y in lines.items():
        hline(top, "met2", y, left, right, half=0.07)
        label(top, name, "met2", left + 0.2, y)
    for bit, y in places["bus"].items():
        hline(top, "met1", y, left, right, half=0.145)
        label(top, f"band{bit}", "met1", left + 0.2, y)

    # Label the supplies, the tap and each stage's source nodes
    label(top, "vss", "met1", left + 0.2, sum(VSS_RAIL) / 2)
    label(top, "vdd", "met1", left + 0.2, sum(rows["vdd_rail"]) / 2)
    x, y = places["buffer_out"]
    label(top, "clk", "met1", origin[3] + x, y)
    x, y = places["buffer_mid"]
    label(top, "ta", "met1", origin[3] + x, y)
    for stage in (1, 2, 3):
        for net in ("sp", "sn"):
            x, y = places[net]
            label(top, f"{net}{stage}", "met1", origin[stage] + x, y)
    return top


def main():
    parser = argparse.ArgumentParser(description="Ring oscillator layout")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--stage", action="store_true", help="draw one stage column alone and write its netlist beside the GDS")
    arguments = parser.parse_args()
    sizes = check_stages()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    one, places = column(lib, sizes)
    if arguments.stage:
        top = stage_top(lib, one, places)
        netlist = arguments.gds.with_suffix(".spice")
        arguments.gds.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(stage_netlist())
        print(f"wrote {netlist}")
    else:
        top = ring_top(lib, one, places)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(arguments.gds)
    print(f"wrote {arguments.gds}")


if __name__ == "__main__":
    main()
