# Steering divider layout

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "steering_divider.spice"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}

# Latch geometry, a side at negative x, N row top at y = 0
CHANNEL = 1.3          # P row bottom
COLUMN = (1.6, 2.6, 3.8)  # gate x of inverter, set/reset and keeper columns
LATCH_X = 4.6          # latch centres at -LATCH_X (master) and +LATCH_X (slave, mirrored)
RAIL_VSS = (-4.02, -3.61)
RAIL_VDD = (3.55, 3.96)  # 0.45 above the set pfets
LOAD = 3.9             # load capacitor bottom

# Track heights: q and qb leave the master for the slave pair, other_q and other_qb come back;
# ia and ib cross inside each latch
TRACK = {"q": 0.335, "qb": -1.25, "other_q": -0.65, "other_qb": -1.8, "ia": 0.96, "ib": -0.29,
         "clk_p": -4.75, "clk_n": -5.75}
DROP = 0.72            # x of the precharge clock's way down to the tail


def read_sizes(path):
    """Model, w and l of every X card in the schematic."""
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Xx":
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        sizes[plain[0][1:]] = (plain[-1], float(params["w"]), float(params["l"]))
    return sizes


SIZES = read_sizes(SCHEMATIC)


def size(name):
    return SIZES[name][1:]


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(cell, layer, x, y, half_x, half_y=None):
    box(cell, layer, x - half_x, y - (half_x if half_y is None else half_y),
        x + half_x, y + (half_x if half_y is None else half_y))


# Contacts and vias
def licon_column(cell, x, y0, y1):
    """Diffusion contacts along a column from y0 to y1 (the diffusion's edges), with li over them."""
    count = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (y0 + y1) / 2 - (count * 0.34 - 0.17) / 2
    for n in range(count):
        box(cell, "licon", x - 0.085, first + 0.34 * n, x + 0.085, first + 0.34 * n + 0.17)
    box(cell, "li", x - 0.085, first - 0.08, x + 0.085, first + 0.34 * count - 0.17 + 0.08)
    return first - 0.08, first + 0.34 * count - 0.17 + 0.08


def licon_row(cell, y, x0, x1):
    """Diffusion contacts along a row from x0 to x1, with li over them."""
    count = max(1, int((x1 - x0 - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (x0 + x1) / 2 - (count * 0.34 - 0.17) / 2
    for n in range(count):
        box(cell, "licon", first + 0.34 * n, y - 0.085, first + 0.34 * n + 0.17, y + 0.085)
    box(cell, "li", first - 0.08, y - 0.085, first + 0.34 * count - 0.17 + 0.08, y + 0.085)


def poly_contact(cell, x, y, li_along="x"):
    square(cell, "licon", x, y, 0.085)
    square(cell, "poly", x, y, 0.165, 0.135)
    square(cell, "npc", x, y, 0.185)
    if li_along == "x":
        square(cell, "li", x, y, 0.165, 0.085)
    else:
        square(cell, "li", x, y, 0.085, 0.165)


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


def up_to(cell, layer, x, y):
    """Vias from met1 at (x, y) up to the given metal."""
    via1(cell, x, y)
    if layer in ("met3", "met4"):
        via2(cell, x, y)
    if layer == "met4":
        square(cell, "met3", x, y, 0.25)
        via3(cell, x, y)


def stack(cell, x, y, layer="met4"):
    """li at (x, y) joined up to a metal."""
    mcon(cell, x, y)
    up_to(cell, layer, x, y)


# Devices
def fet(cell, gate_x, bottom, width, length, gap=0.055):
    """Diffusion with one vertical gate; returns the x of its left and right contact columns."""
    reach = length / 2 + gap + 0.17 + 0.065
    box(cell, "diff", gate_x - reach, bottom, gate_x + reach, bottom + width)
    box(cell, "poly", gate_x - length / 2, bottom - 0.13, gate_x + length / 2, bottom + width + 0.13)
    columns = (gate_x - length / 2 - gap - 0.085, gate_x + length / 2 + gap + 0.085)
    for x in columns:
        licon_column(cell, x, bottom, bottom + width)
    return columns


def pair(cell, bottom, width, length):
    """Two gates on one diffusion with a shared middle contact, gates at +-0.215."""
    box(cell, "diff", -0.58, bottom, 0.58, bottom + width)
    for sign in (-1, 1):
        box(cell, "poly", sign * 0.14, bottom - 0.13, sign * (0.14 + length), bottom + width + 0.13)
    for x in (-0.43, 0.0, 0.43):
        licon_column(cell, x, bottom, bottom + width)


def mim(cell, x0, y0, side, contacts):
    """capm with its top-plate vias; the bottom plate is drawn by the caller."""
    box(cell, "capm", x0, y0, x0 + side, y0 + side)
    for x, y in contacts:
        square(cell, "via3", x, y, 0.1)
        square(cell, "met4", x, y, 0.165)


# One latch, drawn once and placed twice
def latch_half(cell, s, names):
    """The a side for s = -1, the b side for s = +1, named after the master's devices."""
    inverter_n, inverter_p, set_p, reset_n, keeper_n, keeper_p = (size(name) for name in names)
    g2, g3, g4 = (s * x for x in COLUMN)

    # Draw the inverter column, drain towards the centre
    fet(cell, g2, -inverter_n[0], *inverter_n)
    fet(cell, g2, CHANNEL, *inverter_p)
    box(cell, "poly", g2 - 0.075, 0, g2 + 0.075, CHANNEL)
    box(cell, "li", g2 - s * 0.14, -0.45, g2 - s * 0.31, CHANNEL + inverter_p[0] - 0.085)

    # Draw the set and reset column, drain outwards
    fet(cell, g3, -reset_n[0], *reset_n)
    fet(cell, g3, CHANNEL, *set_p)
    box(cell, "li", g3 + s * 0.14, -1.45, g3 + s * 0.31, CHANNEL + set_p[0] - 0.075)

    # Join the load node to the inverter and set gates with a poly bar
    box(cell, "poly", g3 - 0.075 * s, 0.685, s * 0.735, 0.835)
    box(cell, "poly", g3 - 0.075, 0.685, g3 + 0.075, CHANNEL)
    poly_contact(cell, s * 0.9, 0.76)
    box(cell, "li", s * 0.43, 0.675, s * 1.065, 0.845)

    # Contact the reset gate towards the centre
    box(cell, "poly", g3 - 0.075, -0.13, g3 + 0.075, 0.47)
    box(cell, "poly", g3 + 0.075 * s, 0.2, g3 - s * 0.3, 0.47)
    poly_contact(cell, g3 - s * 0.3, 0.335)
    mcon(cell, g3 - s * 0.3, 0.335)

    # Draw the keeper column with matching contact columns
    fet(cell, g4, -keeper_n[0], keeper_n[0], keeper_n[1], gap=0.08)
    fet(cell, g4, CHANNEL, *keeper_p)
    box(cell, "poly", g4 - 0.15, 0, g4 + 0.15, CHANNEL)
    box(cell, "li", g4 - s * 0.23, -0.375, g4 - s * 0.4, 2.055)
    box(cell, "li", g4 - s * 0.23, 0.565, g3 + s * 0.14, 0.735)
    box(cell, "lvtn", g4 - 0.645, CHANNEL - 0.18, g4 + 0.645, CHANNEL + keeper_p[0] + 0.18)

    # Contact the keeper gate outwards
    box(cell, "poly", g4, 0.515, g4 + s * 0.565, 0.785)
    poly_contact(cell, g4 + s * 0.4, 0.65)
    mcon(cell, g4 + s * 0.4, 0.65)

    # Tie sources to the rails
    for x, bottom in ((g2 + s * 0.225, -inverter_n[0]), (g3 - s * 0.225, -reset_n[0]), (g4 + s * 0.315, -keeper_n[0])):
        box(cell, "li", x - 0.085, RAIL_VSS[1], x + 0.085, bottom + 0.2)
    box(cell, "li", g3 - s * 0.225 - 0.18, RAIL_VSS[1], g3 - s * 0.225 + 0.18, -reset_n[0] + 0.2)
    for x, top in ((g2 + s * 0.225, inverter_p[0]), (g3 - s * 0.225, set_p[0]), (g4 + s * 0.315, keeper_p[0])):
        box(cell, "li", x - 0.085, CHANNEL + top - 0.2, x + 0.085, RAIL_VDD[0])
    box(cell, "li", g3 - s * 0.225 - 0.18, CHANNEL + set_p[0] - 0.2, g3 - s * 0.225 + 0.18, RAIL_VDD[0])
    return g2, g3, g4


def latch(lib):
    cell = lib.new_cell("latch")
    pair_n, pair_p = size("Mm1"), size("Mmp1")
    tail = size("Mmt")

    # Draw the input pair and the precharge pair
    pair(cell, -pair_n[0], *pair_n)
    pair(cell, CHANNEL, *pair_p)
    for s in (-1, 1):
        box(cell, "li", s * 0.345, -1.425, s * 0.515, 2.435)
    box(cell, "li", -0.085, 2.3, 0.085, RAIL_VDD[0])

    # Join the precharge gates under the pair and contact them in the middle
    box(cell, "poly", -0.29, CHANNEL - 0.28, 0.29, CHANNEL - 0.13)
    poly_contact(cell, 0, 0.885, li_along="y")
    mcon(cell, 0, 0.885)
    box(cell, "met1", 0, 0.81, DROP + 0.07, 0.96)
    box(cell, "met1", DROP - 0.07, 0.96, DROP + 0.07, -2.52)

    # Contact the input pair gates below it
    for s in (-1, 1):
        box(cell, "poly", s * 0.14, -pair_n[0], s * 0.29, -1.93)
        poly_contact(cell, s * 0.34, -1.795, li_along="y")
        mcon(cell, s * 0.34, -1.795)

    # Draw the tail switch and reset below the pair, gates across
    top = -2.08
    box(cell, "diff", -tail[0] / 2, top - 1.16, tail[0] / 2, top)
    upper, lower = top - 0.29 - tail[1] / 2, top - 0.29 - tail[1] - 0.28 - tail[1] / 2
    box(cell, "poly", -0.88, upper - tail[1] / 2, 0.86, upper + tail[1] / 2)
    box(cell, "poly", -0.86, lower - tail[1] / 2, 0.88, lower + tail[1] / 2)
    for y in (top - 0.15, (upper + lower) / 2, top - 1.16 + 0.15):
        licon_row(cell, y, -tail[0] / 2, tail[0] / 2)
    poly_contact(cell, 1.025, upper)
    poly_contact(cell, -1.025, lower)
    mcon(cell, 1.025, upper)
    mcon(cell, -1.025, lower)
    box(cell, "met1", DROP - 0.07, upper - 0.145, 1.14, upper + 0.145)
    box(cell, "li", -0.085, top - 0.15, 0.085, -0.075)
    box(cell, "li", -0.675, RAIL_VSS[1], 0.675, top - 1.16 + 0.15)

    # Take the clocks down past the ground rail
    for x, y in ((DROP, -3.27), (-1.025, -3.27)):
        via1(cell, x, y)
    box(cell, "met1", -1.14, lower, -0.91, -3.27)
    box(cell, "met1", DROP - 0.07, upper, DROP + 0.07, -3.27)

    # Draw the hold halves
    a = latch_half(cell, -1, ("Mmian", "Mmiap", "Mmup", "Mmdn", "Mmkn", "Mmkp"))
    b = latch_half(cell, 1, ("Mmibn", "Mmibp", "Mmubp", "Mmdbn", "Mmkbn", "Mmkbp"))

    # Join the inverter outputs to the opposite reset gates
    for s, (g2, g3, g4), (other_g2, other_g3, other_g4) in ((-1, a, b), (1, b, a)):
        level = TRACK["ia"] if s < 0 else TRACK["ib"]
        drain = g2 - s * 0.225
        stack(cell, drain, level, "met3")
        pad = other_g3 + s * 0.3
        box(cell, "met1", pad - 0.07, 0.335, pad + 0.07, level)
        up_to(cell, "met3", pad, level)
        box(cell, "met3", drain, level - 0.15, pad, level + 0.15)

    # Draw the load and tail capacitors with their top plates
    cl = size("Cma")[0]
    for s in (-1, 1):
        stack(cell, s * 0.43, 1.93)
        x0 = s * 0.42 - (cl if s < 0 else 0)
        mim(cell, x0, LOAD, cl, [(s * 0.67, LOAD + 0.25)])
        box(cell, "met4", s * 0.835, 1.765, s * 0.505, LOAD + 0.415)
        box(cell, "met4", s * 0.835, 1.765, s * 0.265, 2.095)
    box(cell, "met3", -1.56, LOAD - 0.14, 1.56, LOAD + 1.14)
    ct = size("Cmt")[0]
    stack(cell, 0, (upper + lower) / 2)
    capm_top = -4.35
    mim(cell, -ct / 2, capm_top - ct, ct, [(x, capm_top - 0.25) for x in (-0.4, 0.0, 0.4)])
    box(cell, "met4", -0.565, (upper + lower) / 2 + 0.25, 0.565, capm_top - 0.415)
    box(cell, "met3", -ct / 2 - 0.14, capm_top - ct - 0.14, ct / 2 + 0.14, RAIL_VSS[1])
    for x in (-2.3, -1.6, 1.6, 2.3):
        via1(cell, x, sum(RAIL_VSS) / 2)
        via2(cell, x, sum(RAIL_VSS) / 2)
    return cell


def master(x):
    return -LATCH_X + x


def slave(x):
    return LATCH_X - x


def stub(cell, x, y0, y1, layer="met2"):
    """met1 from a contacted pad at (x, y0) to a track at y1."""
    box(cell, "met1", x - 0.115, y0, x + 0.115, y1)
    up_to(cell, layer, x, y1)


def inverter(cell, gate_x, n, p, drain_side):
    """A column with one gate across the channel, drain joined through it, sources on the rails."""
    fet(cell, gate_x, -n[0], *n)
    fet(cell, gate_x, CHANNEL, *p)
    box(cell, "poly", gate_x - 0.075, 0, gate_x + 0.075, CHANNEL)
    drain, source = gate_x + drain_side * 0.225, gate_x - drain_side * 0.225
    box(cell, "li", drain - 0.085, -n[0] + 0.1, drain + 0.085, CHANNEL + p[0] - 0.1)
    box(cell, "li", source - 0.085, RAIL_VSS[1], source + 0.085, -n[0] + 0.2)
    box(cell, "li", source - 0.085, CHANNEL + p[0] - 0.2, source + 0.085, RAIL_VDD[0])
    return drain


def buffer(cell):
    """Output buffer on sq and its dummy on sqb, right of the slave."""
    dummy, first, second = 9.8, 11.0, 12.2

    # Hang the dummy on the slave keeper gate, which is sqb
    inverter(cell, dummy, size("Mdn"), size("Mdp"), 1)
    box(cell, "poly", slave(-4.365), 0.515, dummy, 0.785)

    # Feed the first stage from the slave keeper drain, which is sq
    ob = inverter(cell, first, size("Mon1"), size("Mop1"), 1)
    box(cell, "poly", first - 0.3, 0.815, first + 0.075, 1.085)
    poly_contact(cell, first - 0.3, 0.95)
    mcon(cell, first - 0.3, 0.95)
    mcon(cell, slave(-3.485), 1.05)
    box(cell, "met1", slave(-3.485), 0.98, first - 0.3, 1.12)

    # Drive the output stage
    out = inverter(cell, second, size("Mon2"), size("Mop2"), 1)
    box(cell, "poly", second - 0.465, 0.515, second + 0.075, 0.785)
    poly_contact(cell, second - 0.3, 0.65)
    box(cell, "li", ob, 0.565, second - 0.3, 0.735)
    mcon(cell, out, 0.65)
    box(cell, "met1", out - 0.115, 0.3, out + 0.115, 1.0)
    return out


def block(lib, one):
    top = lib.new_cell("steering_divider")
    top.add(gdstk.Reference(one, (-LATCH_X, 0)))
    top.add(gdstk.Reference(one, (LATCH_X, 0), rotation=3.141592653589793, x_reflection=True))
    out = buffer(top)
    left, right = master(-4.75), 12.8

    # Draw wells, implants and the two rails
    box(top, "nwell", left, CHANNEL - 0.18, right, RAIL_VDD[1] + 0.18)
    box(top, "psdm", left, RAIL_VSS[0] - 0.13, right, -3.425)
    box(top, "nsdm", left, -3.425, right, 0.65)
    box(top, "psdm", left, 0.65, right, RAIL_VDD[0] - 0.135)
    box(top, "nsdm", left, RAIL_VDD[0] - 0.135, right, RAIL_VDD[1] + 0.13)
    for rail in (RAIL_VSS, RAIL_VDD):
        box(top, "tap", left + 0.2, rail[0], right - 0.2, rail[1])
        licon_row(top, sum(rail) / 2, left + 0.2, right - 0.2)
        box(top, "li", left + 0.2, rail[0], right - 0.2, rail[1])
        box(top, "met1", left + 0.2, rail[0], right - 0.2, rail[1])
        x = left + 0.4
        while x < right - 0.4:
            square(top, "mcon", x, sum(rail) / 2, 0.085)
            x += 0.5

    # Merge the keeper threshold implants of the facing b sides
    box(top, "lvtn", master(4.445), CHANNEL - 0.18, slave(4.445), CHANNEL + size("Mmkbp")[0] + 0.18)

    # Route mq and mqb to the slave input pair
    box(top, "met2", master(-2.825) - 0.16, TRACK["q"] - 0.07, slave(-0.34) + 0.16, TRACK["q"] + 0.07)
    stack(top, master(-2.825), TRACK["q"], "met2")
    stub(top, master(4.2), 0.65, TRACK["q"])
    stub(top, slave(-0.34), -1.795, TRACK["q"])
    box(top, "met2", master(-4.2) - 0.16, TRACK["qb"] - 0.07, slave(0.34) + 0.16, TRACK["qb"] + 0.07)
    stack(top, master(2.825), TRACK["qb"], "met2")
    stub(top, master(-4.2), 0.65, TRACK["qb"])
    stub(top, slave(0.34), -1.795, TRACK["qb"])

    # Route sq and sqb to the master input pair
    box(top, "met2", master(0.34) - 0.16, TRACK["other_q"] - 0.07, slave(-2.825) + 0.16, TRACK["other_q"] + 0.07)
    stack(top, slave(-2.825), TRACK["other_q"], "met2")
    stub(top, slave(4.2), 0.65, TRACK["other_q"])
    stub(top, master(0.34), -1.795, TRACK["other_q"])
    box(top, "met2", master(-0.34) - 0.16, TRACK["other_qb"] - 0.07, slave(-4.2) + 0.16, TRACK["other_qb"] + 0.07)
    mcon(top, slave(2.825), -1.35)
    stub(top, slave(2.825), -1.35, TRACK["other_qb"])
    stub(top, slave(-4.2), 0.65, TRACK["other_qb"])
    up_to(top, "met2", master(-0.34), TRACK["other_qb"])

    # Route the clocks under the ground rail, crossing on met1 below it
    below = RAIL_VSS[0] - 0.29
    ends = {"clk_p": (master(DROP), slave(-1.025)), "clk_n": (slave(DROP), master(-1.025))}
    for name, xs in ends.items():
        level = TRACK[name]
        for x in xs:
            box(top, "met2", x - 0.07, -3.27, x + 0.07, below)
            via1(top, x, below)
            stub(top, x, below, level)
        box(top, "met2", min(xs) - 0.16, level - 0.07, max(xs) + 0.16, level + 0.07)
    extra = TRACK["clk_p"] - TRACK["clk_n"]
    clk_p = (min(ends["clk_p"]) - 0.16 - extra, max(ends["clk_p"]) + 0.16 + extra)
    box(top, "met2", clk_p[0], TRACK["clk_p"] - 0.07, clk_p[1], TRACK["clk_p"] + 0.07)

    # Tie the load capacitor plates to ground through the middle
    box(top, "met3", master(1.56), LOAD + 0.64, slave(1.56), LOAD + 1.14)
    box(top, "met3", -0.3, RAIL_VSS[0], 0.3, LOAD + 1.14)
    via1(top, 0, sum(RAIL_VSS) / 2)
    via2(top, 0, sum(RAIL_VSS) / 2)

    # Label the ports
    labels = (("vdd", "met1", 0, sum(RAIL_VDD) / 2), ("vss", "met1", 0, sum(RAIL_VSS) / 2),
              ("clk_p", "met2", 0, TRACK["clk_p"]), ("clk_n", "met2", 0, TRACK["clk_n"]),
              ("out", "met1", out, 0.65))
    for text, layer, x, y in labels:
        top.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    return top


def main(out):
    # Check that master and slave devices agree, since both latches share one drawing
    twins = {"Csla": "Cma", "Cslb": "Cmb", "Cst": "Cmt"}
    for name in SIZES:
        twin = twins.get(name, "Mm" + name[2:] if name.startswith("Ms") else None)
        if twin and SIZES[name] != SIZES[twin]:
            raise SystemExit(f"{name} differs from {twin}")

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = block(lib, latch(lib))
    print(f"steering_divider: {top.bounding_box()[1][0] - top.bounding_box()[0][0]:.2f} x "
          f"{top.bounding_box()[1][1] - top.bounding_box()[0][1]:.2f} um")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]))
