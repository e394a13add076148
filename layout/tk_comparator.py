# ------------------------------------------------------------------------
# tk_comparator.py  Drawn StrongARM comparator core
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44),
    "met4":  (71, 20), "capm":  (89, 44),
}
LABELS = {"met1": (68, 5), "met3": (70, 5)}

SD    = 0.29   # diffusion beyond the gate, as the schematic's AD and PD
GAP   = 0.50   # diffusion gap between devices of a row
PITCH = 0.50   # routing track pitch
GATE  = -0.40  # poly contact centre below the channel

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tk_comparator")


# ========================================================================
# Drawing helpers
# ========================================================================

def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    shape = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, grid(x), grid(y)))


def cuts(layer, x0, y0, x1, y1, size, space):
    """As many cuts as fit in a box, centred; returns their extent."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = x0 + int((x1 - x0 - size - (nx - 1) * pitch) * 100 + 1e-6) / 200
    bottom = y0 + int((y1 - y0 - size - (ny - 1) * pitch) * 100 + 1e-6) / 200
    for i in range(nx):
        for j in range(ny):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return left, bottom, left + (nx - 1) * pitch + size, bottom + (ny - 1) * pitch + size


# cut size, lower pad (x, y), upper pad (x, y), as half sizes
VIAS = {
    "via1": ("met1", "met2", 0.075, (0.130, 0.160), (0.160, 0.130)),
    "via2": ("met2", "met3", 0.100, (0.185, 0.140), (0.200, 0.200)),
    "via3": ("met3", "met4", 0.100, (0.200, 0.200), (0.200, 0.200)),
}


def via(name, x, y):
    lower, upper, half, (lx, ly), (ux, uy) = VIAS[name]
    box(name, x - half, y - half, x + half, y + half)
    box(lower, x - lx, y - ly, x + lx, y + ly)
    box(upper, x - ux, y - uy, x + ux, y + uy)


def wire(layer, x0, y0, x1, y1, width):
    """A straight wire between two points on one axis."""
    half = width / 2
    box(layer, min(x0, x1) - half * (y0 != y1), min(y0, y1) - half * (x0 != x1),
        max(x0, x1) + half * (y0 != y1), max(y0, y1) + half * (x0 != x1))


def tap(kind, x0, y0, x1, y1):
    """A substrate (p) or n-well (n) tap strip from diffusion to metal 1."""
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    a = cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    box("li", a[0] - 0.08, a[1] - 0.08, a[2] + 0.08, a[3] + 0.08)
    m = cuts("mcon", a[0], a[1], a[2], a[3], 0.17, 0.19)
    box("met1", m[0] - 0.06, m[1] - 0.06, m[2] + 0.06, m[3] + 0.06)


def contact_column(x, y0, y1):
    """Source or drain contacts on one diffusion column; returns the top of its metal 1."""
    a = cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.17)
    box("li", x - 0.085, a[1] - 0.10, x + 0.085, a[3] + 0.10)
    m = cuts("mcon", x - 0.085, a[1] - 0.10, x + 0.085, a[3] + 0.10, 0.17, 0.19)
    box("met1", x - 0.115, m[1] - 0.06, x + 0.115, m[3] + 0.06)
    return m[3] + 0.06


# ========================================================================
# Transistors and rows
# ========================================================================

def mos(x, y, width, length, drain, gate, source, flip=False):
    """One transistor, channel along x, gate contact below; returns its pins (net, x, y, zone)."""
    span = 2 * SD + length
    box("diff", x, y, x + span, y + width)
    box("poly", x + SD, y + GATE, x + SD + length, y + width + 0.13)

    xg, yg = x + SD + length / 2, y + GATE
    box("poly", xg - 0.165, yg - 0.165, xg + 0.165, yg + 0.165)
    box("npc", xg - 0.185, yg - 0.185, xg + 0.185, yg + 0.185)
    box("licon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    box("li", xg - 0.165, yg - 0.165, xg + 0.165, yg + 0.165)
    box("mcon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    box("met1", xg - 0.145, yg - 0.145, xg + 0.145, yg + 0.145)

    pins = [(gate, xg, yg - 0.145, "gate")]
    left, right = (drain, source) if flip else (source, drain)
    for net, xc in ((left, x + SD / 2), (right, x + span - SD / 2)):
        pins.append((net, xc, contact_column(xc, y, y + width), "sd"))
    return pins


def row_width(devices):
    return sum(2 * SD + d[1] for d in devices) + GAP * (len(devices) - 1)


def row(y, kind, devices):
    """Devices (width, length, drain, gate, source, flip) left to right, centred on x = 0."""
    x = -row_width(devices) / 2
    pins, top_y = [], y
    for width, length, drain, gate, source, flip in devices:
        pins += mos(x, y, width, length, drain, gate, source, flip)
        x += 2 * SD + length + GAP
        top_y = max(top_y, y + width)
    half = row_width(devices) / 2
    box("nsdm" if kind == "n" else "psdm", -half - 0.125, y - 0.125, half + 0.125, top_y + 0.125)
    return pins, top_y


# ========================================================================
# Routing channels
# ========================================================================

landings = {}   # net: [(x, y)] where its tracks meet its trunks


def stack(bottom, sd, gate):
    """Track heights of a channel above a row top; returns them and the next row's y."""
    sd_y = [bottom + 0.35 + PITCH * k for k in range(sd)]
    first = sd_y[-1] + PITCH if sd else bottom + 0.35
    gate_y = [first + PITCH * k for k in range(gate)][::-1]
    return sd_y, gate_y, (gate_y[0] if gate else first) + 0.30 + 0.545


def zone(pins, slots, heights, trunks, taps):
    """Metal 2 tracks of one side of a channel. A slot holds nets, a net's left (<) or right (>)
    half that meets the trunk on its own side, or a link (=) that joins a net's trunks and takes
    no pins; the pieces of a slot must not meet."""
    def piece(entry, x):
        side = entry[-1]
        return side not in "<>" or (x < 0) == (side == "<")

    entries = [e for s in slots for e in s.split() if not e.endswith("=")]
    for net, x, *_ in pins:
        assert sum(e.rstrip("<>") == net and piece(e, x) for e in entries) == 1, f"{net} at {x} has no slot"
    for slot, y in zip(slots, heights):
        spans = []
        for entry in slot.split():
            net = entry.rstrip("<>=")
            own = [p for p in pins if p[0] == net and piece(entry, p[1]) and not entry.endswith("=")]
            ends = [x for x in trunks.get(net, []) if piece(entry, x)]
            lo, hi = min([p[1] for p in own] + ends) - 0.2, max([p[1] for p in own] + ends) + 0.2
            assert all(hi + 0.14 <= a or lo >= b + 0.14 for a, b in spans), f"{entry} meets a net of its slot"
            spans.append((lo, hi))
            box("met2", lo, y - 0.15, hi, y + 0.15)
            for _, x, pin_y, _ in own:
                wire("met1", x, pin_y, x, y, 0.23)
                via("via1", x, y)
            for x in ends:
                via("via2", x, y)
                landings.setdefault(net, []).append((x, y))
            for x0, y0, x1, y1 in taps.get(net, []):
                if y0 < y < y1:
                    count = max(1, int((x1 - x0) / 2))
                    for k in range(count):
                        via("via1", x0 + (x1 - x0) * (k + 0.5) / count, y)


def trunk(net, x, extra=()):
    """A metal 3 trunk through every landing of a net at one x."""
    ys = [y for tx, y in landings[net] if tx == x] + list(extra)
    wire("met3", x, min(ys) - 0.2, x, max(ys) + 0.2, 0.4)
    return ys


def mim(net, x0, y0, x1, y1, to_x):
    """A MIM capacitor on the ground plate, its top plate led on metal 4 to a trunk."""
    box("capm", x0, y0, x1, y1)
    box("met4", x0, y0, x1, y1)
    cuts("via3", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.2, 0.2)
    y = round((y0 + y1) / 2, 2)
    wire("met4", x1 if to_x > x1 else x0, y, to_x, y, 0.4)
    via("via3", to_x, y)
    landings.setdefault(net, []).append((to_x, y))


# ========================================================================
# Devices
# ========================================================================

def dummy(width, length, net="VSSA"):
    return (width, length, net, net, net, False)


# Each row: pfet or nfet, its devices (width, length, drain, gate, source, flip
# with the drain on the left), the tracks under it for its gates, and the
# tracks over it for its sources and drains. The halves mirror each other, so
# a net of one side and its twin sit on the same track.
ROWS = [
    # tail switches, XMTB between XMTA1 and XMTA2
    ("n", [(2.00, 0.15, "tail",   "CLK",   "VSSA",  False),
           (2.00, 0.15, "taila",  "CLK",   "VSSA",  False),
           (2.00, 0.15, "tail",   "CLK",   "VSSA",  True)],
     ["CLK"],
     ["VSSA", "tail", "taila", "VSSA=", "dp=", "dn="]),
    # input octet
    # The sides alternate along each row rather than nest, so every row still
    # mirrors with INP and INN exchanged and the rows share one centroid.
    ("n", [dummy(3, 0.5),
           (3.00, 0.50, "dp",     "INP",   "tail",  True),
           (3.00, 0.50, "dn",     "INN",   "tail",  True),
           (3.00, 0.50, "dp",     "INP",   "tail",  False),
           (3.00, 0.50, "dn",     "INN",   "tail",  False),
           dummy(3, 0.5)],
     ["INN< INP>", "INP< INN>", "VSSA"],
     ["VSSA", "dp< tail dn>", "dn< dp>"]),
    ("n", [dummy(3, 0.5),
           (3.00, 0.50, "dn",     "INN",   "tail",  True),
           (3.00, 0.50, "dp",     "INP",   "tail",  True),
           (3.00, 0.50, "dn",     "INN",   "tail",  False),
           (3.00, 0.50, "dp",     "INP",   "tail",  False),
           dummy(3, 0.5)],
     ["VSSA", "INP< INN>", "INN< INP>"],
     ["VSSA", "dn< tail dp>", "dp< dn>", "VSSA=", "TRIMP=", "TRIMN="]),
    # trim cross-quad
    ("n", [dummy(3, 0.5),
           (3.00, 0.50, "dp",     "TRIMP", "taila", True),
           (3.00, 0.50, "dn",     "TRIMN", "taila", False),
           dummy(3, 0.5)],
     ["TRIMP< TRIMN>", "VSSA"],
     ["VSSA", "dp< taila dn>"]),
    ("n", [dummy(3, 0.5),
           (3.00, 0.50, "dn",     "TRIMN", "taila", True),
           (3.00, 0.50, "dp",     "TRIMP", "taila", False),
           dummy(3, 0.5)],
     ["VSSA", "TRIMN< TRIMP>"],
     ["VSSA", "dn< taila dp>", "VSSA=", "lp=", "ln="]),
    # nfet latch pair between the buffer nfets
    ("n", [(0.42, 0.15, "OUTP_N", "lpb",   "VSSA",  True),
           (0.42, 0.15, "lpb",    "lp",    "VSSA",  True),
           dummy(2, 0.3),
           (2.00, 0.30, "lp",     "ln",    "dp",    True),
           (2.00, 0.30, "ln",     "lp",    "dn",    False),
           dummy(2, 0.3),
           (0.42, 0.15, "lnb",    "ln",    "VSSA",  False),
           (0.42, 0.15, "OUTN_N", "lnb",   "VSSA",  False)],
     ["ln< lp>", "lp< ln>", "lpb lnb", "VSSA"],
     ["VSSA", "OUTP_N OUTN_N", "lpb lnb", "lp< ln>", "dp< dn>"]),
    # pfet latch pair, precharge and buffer pfets
    ("p", [(0.84, 0.15, "OUTP_N", "lpb",   "VDDA",  True),
           (0.84, 0.15, "lpb",    "lp",    "VDDA",  True),
           (0.84, 0.15, "lp",     "CLK",   "VDDA",  True),
           (0.84, 0.15, "dp",     "CLK",   "VDDA",  True),
           (2.00, 0.30, "lp",     "ln",    "VDDA",  True),
           (2.00, 0.30, "ln",     "lp",    "VDDA",  False),
           (0.84, 0.15, "dn",     "CLK",   "VDDA",  False),
           (0.84, 0.15, "ln",     "CLK",   "VDDA",  False),
           (0.84, 0.15, "lnb",    "ln",    "VDDA",  False),
           (0.84, 0.15, "OUTN_N", "lnb",   "VDDA",  False)],
     ["lpb lnb", "lp< ln>", "ln< lp>", "CLK"],
     ["OUTP_N OUTN_N", "lpb lnb", "dp< dn>", "lp< ln>", "VDDA"]),
]

# Links (=) join the left and right trunks of each pair just below its first
# pins, between two VSSA tracks.
LINKS = ["VSSA", "INP=", "INN=", "VSSA="]

# ========================================================================
# Trunks and plates
# ========================================================================

TWIN = {"dp": "dn", "lp": "ln", "lpb": "lnb", "OUTP_N": "OUTN_N", "INP": "INN", "TRIMP": "TRIMN"}
TWIN |= {b: a for a, b in TWIN.items()}

core = max(row_width(devices) for _, devices, *_ in ROWS) / 2
bank = ["lp", "ln", "dp", "dn", "lpb", "OUTP_N", "INP", "INN", "TRIMP", "TRIMN"]
# The trim quad's taila track must stop short of its dp and dn pieces, so taila
# takes the axis and tail the two trunks beside it.
TRUNKS = {"taila": [0.0], "tail": [-0.75, 0.75], "CLK": [-1.5, 1.5]}
for k, net in enumerate(bank):
    x = round(core + 0.8 + 0.7 * k, 2)
    TRUNKS.setdefault(net, []).insert(0, -x)
    TRUNKS.setdefault(TWIN[net], []).append(x)
outer = core + 0.8 + 0.7 * (len(bank) - 1) + 0.2
cap_in = round(outer + 1.45, 1)                  # capm keeps 1.34 um from other metal 3
plate_in, plate_out = cap_in - 0.5, cap_in + 11.0
TRUNKS["VSSA"] = [-(plate_out - 0.5), plate_out - 0.5]

column = round(max(row_width(d) for kind, d, *_ in ROWS if kind == "n") / 2 + 0.65, 2)

# ========================================================================
# Placement
# ========================================================================

channels, y, below, sd_slots = [], 0.0, [], LINKS
rows_y = []
for kind, devices, gate_slots, next_sd in ROWS:
    sd_y, gate_y, y = stack(y, len(sd_slots), len(gate_slots))
    pins, top_y = row(y, kind, devices)
    channels += [(below, sd_slots, sd_y), ([p for p in pins if p[3] == "gate"], gate_slots, gate_y)]
    rows_y.append((y, top_y))
    below, sd_slots, y = [p for p in pins if p[3] == "sd"], next_sd, top_y
sd_y, _, _ = stack(y, len(sd_slots), 0)
channels.append((below, sd_slots, sd_y))

# substrate taps: a strip under the rows, a column at each end
strip_y = channels[0][2][0]
nfet_top = rows_y[-2][1]
taps = {"VSSA": [(-column + 0.9, strip_y - 0.21, column - 0.9, strip_y + 0.21)]}
tap("p", -column + 0.9, strip_y - 0.21, column - 0.9, strip_y + 0.21)
for x in (-column, column):
    tap("p", x - 0.21, strip_y - 0.21, x + 0.21, nfet_top)
    taps["VSSA"].append((x - 0.21, strip_y - 0.21, x + 0.21, nfet_top))

# n-well and its tap along the top track
ntap_y, pfet_y, pfet_half = sd_y[-1], rows_y[-1][0], row_width(ROWS[-1][1]) / 2
tap("n", -pfet_half, ntap_y - 0.21, pfet_half, ntap_y + 0.21)
box("nwell", -pfet_half - 0.4, pfet_y - 0.6, pfet_half + 0.4, ntap_y + 0.6)

for pins, slots, heights in channels:
    zone(pins, slots, heights, TRUNKS, taps)

# ground plates and capacitors
bottom, height = strip_y - 0.6, ntap_y + 0.6 - (strip_y - 0.6)
for sign in (-1, 1):
    box("met3", sign * plate_in, bottom, sign * plate_out, bottom + height)
c0 = rows_y[2][0]
mim("INP", -cap_in - 10, c0, -cap_in, c0 + 10, TRUNKS["INP"][0])
mim("INN", cap_in, c0, cap_in + 10, c0 + 10, TRUNKS["INN"][-1])
mim("dp", -cap_in - 8.5, c0 + 11.5, -cap_in, c0 + 20, TRUNKS["dp"][0])
mim("dn", cap_in, c0 + 11.5, cap_in + 8.5, c0 + 20, TRUNKS["dn"][-1])

for net, xs in TRUNKS.items():
    if net != "VSSA":
        for x in xs:
            trunk(net, x)

# ========================================================================
# Ports
# ========================================================================

for net in ("CLK", "INP", "INN", "TRIMP", "TRIMN", "OUTP_N", "OUTN_N"):
    x, y = landings[net][0]
    label("met3", net, x, y)
label("met3", "VSSA", -(plate_out - 0.25), bottom + height / 2)
label("met1", "VDDA", 0.0, ntap_y)

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tk_comparator.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
extent = top.dbbox()
print(f"{out}: {extent.width():.2f} um x {extent.height():.2f} um")
