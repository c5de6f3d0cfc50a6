import re
import sys

import klayout.db as db

CELL = "x2_core"
UNIT = 11.03

# the array with its dummy ring: capital letters side p, small letters side n, dots vssa dummies;
# side n is the mirror image of side p about the centre column, every group has its p and n
# centroids on the centre cell, and no Cx unit lies next to a Cz unit of its side
MATRIX = [
    ".............",
    "..eZBF.fbzE..",
    ".QErda.ADReq.",
    ".qeDxR.rXdEQ.",
    "...AFx.Xfa...",
    ".QEXzB.bZxeq.",
    ".qebaz.ZABEQ.",
    "..EfRd.DrFe..",
    ".............",
]
GROUPS = {"x": "cx", "r": "cr", "z": "cz", "e": "cex", "q": "cer", "f": "cf", "a": "cd1", "b": "cd2", "d": "cdx"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABELS = {"m1": (68, 5), "m3": (70, 5)}

SD = 0.29  # diffusion beside a gate, one contact
SLOT = 3.2  # switch pitch along a row
TRUNK = 0.8  # met3 trunk pitch in a channel
TRACK = 0.6  # met2 track pitch beside a column
SUMMING_TRACK = 1.0  # summing-side tracks and their shields, less summing-node load
TOP_TRUNK = 1.6
PLATE = UNIT + 0.28  # met3 bottom plate around capm
ROW_GAP = 1.4  # bottom plates at least 1.2 apart
CLEAR = 1.5  # other met3 at least 1.34 from capm


def snap(v):
    return int(round(v * 200)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {n: self.layout.layer(*ld) for n, ld in LAYERS.items()}
        self.label_index = {n: self.layout.layer(*ld) for n, ld in LABELS.items()}
        self.axis = None
        self.yaxis = None

    def mx(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def my(self, y):
        return y if self.yaxis is None else 2 * self.yaxis - y

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(self.mx(x0)), snap(self.mx(x1))))
        y0, y1 = sorted((snap(self.my(y0)), snap(self.my(y1))))
        self.top.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def via(self, x, y, lower, upper, bare=()):
        steps = ["li", "m1", "m2", "m3", "m4"]
        cut = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
        size = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
        pad = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.37 if upper == "m3" else 0.52, "m4": 0.52}
        for a, b in zip(steps, steps[1:]):
            if steps.index(a) < steps.index(lower) or steps.index(b) > steps.index(upper):
                continue
            self.square(cut[a], x, y, size[cut[a]])
            for layer in (a, b):
                if layer not in bare:
                    self.square(layer, x, y, pad[layer])


def read_netlist(path):
    lines = []
    inside = False
    with open(path) as f:
        text = f.read()
    for raw in text.splitlines():
        raw = raw.split("$")[0].rstrip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, caps, mos = [], {}, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == CELL
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            inside = False
        if not inside or head[0] != "x":
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        if "cap_mim" in line:
            m = re.match(r"x(\w+?)_([pn])\d+$", words[0])
            if not m or float(params["w"]) != UNIT or float(params["l"]) != UNIT:
                sys.exit(f"{words[0]}: not a {UNIT} um unit")
            key = (m.group(1), m.group(2))
            nets = (words[1], words[2])
            count = caps.get(key, (nets, 0))
            if count[0] != nets:
                sys.exit(f"{words[0]}: units of {key} on different nets")
            caps[key] = (nets, count[1] + 1)
        elif "fet" in words[5]:
            mos.append(dict(name=words[0], d=words[1], g=words[2], s=words[3], b=words[4],
                            model=words[5], w=float(params["w"]), l=float(params["l"])))
    for (name, side), units in matrix_counts().items():
        if caps.get((name, side), (None, 0))[1] != units:
            sys.exit(f"{name}_{side}: the netlist does not have the {units} units of the matrix")
    if len(caps) != len(matrix_counts()):
        sys.exit("the netlist has capacitors that the matrix lacks")
    return ports, caps, mos


def matrix_counts():
    counts = {}
    for line in MATRIX:
        for letter in line.replace(".", ""):
            key = (GROUPS[letter.lower()], "p" if letter.isupper() else "n")
            counts[key] = counts.get(key, 0) + 1
    return counts


def assign(caps):
    # row 0 of the matrix is the top row of the array
    units = {}
    rows = len(MATRIX)
    for r, line in enumerate(MATRIX):
        for c, letter in enumerate(line):
            key = None if letter == "." else (GROUPS[letter.lower()], "p" if letter.isupper() else "n")
            units[(rows - 1 - r, c)] = (key, caps[key][0] if key else ("vssa", "vssa"))
    return rows, len(MATRIX[0]), units


def column_tracks(rows, column, up_nets, sides, apart):
    # signal-side plates nearest the column, then vssa, then the summing-side plates of one side, a
    # vssa shield and those of the other. Shield across the sides and between the predictive
    # phase's dummies and the working plates, since such couplings weaken the offset correction,
    # and between Cx's and Cz's top plates, whose coupling moves the loop gain. The error
    # capacitors' plates that meet across the sides share a summing node in P1 and sit at vicm
    # otherwise, so a shield there would only load P1.
    nets = []
    for r in range(rows):
        for net in column[r]:
            if net not in nets and net != "vssa" and net not in up_nets:
                nets.append(net)
    nets.append("vssa")
    for side in sides:
        # highest unit's track nearest the column, so that no stub crosses another track of its part
        found = [net for r in reversed(range(rows)) for net in column[r][:1] if net in up_nets and side(net)]
        found += [net for r in reversed(range(rows)) for net in column[r][1:] if net in up_nets and side(net)]
        found = [net for i, net in enumerate(found) if net not in found[:i]]
        group = []
        for part in ([n for n in found if n not in apart["dummy"]], [n for n in found if n in apart["dummy"]]):
            for net in part:
                touching = group and (not part.index(net) or frozenset((group[-1], net)) in apart["pairs"])
                group += [None, net] if touching else [net]
        shield = nets[-1] != "vssa" and group and not set(group) <= apart["error"]
        nets += ([None] if shield else []) + group
    return nets


def track_offsets(names):
    # from the first track of a channel; summing-side tracks and their shields lie further apart
    offsets = [0.0]
    for before, net in zip(names, names[1:]):
        wide = before is None or net is None or names.index(before) > names.index("vssa")
        offsets.append(offsets[-1] + (SUMMING_TRACK if wide else TRACK))
    return offsets


def plan_half(rows, columns, up_nets, sides, apart, width):
    # columns from the ring inwards, each with its tracks in the channel on its axis side (None is a
    # shield track); every channel but the ring's is width wide, so that the columns keep one pitch
    # and the centroids of the matrix hold
    xs, tracks, shields = [], [], []
    x = 0
    for index, column in enumerate(columns):
        xs.append(x)
        plan, extra = {}, []
        names = column_tracks(rows, column, up_nets, sides, apart)
        offsets = track_offsets(names)
        for net, offset in zip(names, offsets):
            if net is None:
                extra.append(x + PLATE + CLEAR + offset)
            else:
                plan[net] = x + PLATE + CLEAR + offset
        tracks.append(plan)
        shields.append(extra)
        x += PLATE + 2 * CLEAR + (offsets[-1] if index == 0 else width)
    return xs, tracks, shields, x


def channel_width(rows, columns, up_nets, sides, apart):
    return max(track_offsets(column_tracks(rows, column, up_nets, s, apart))[-1]
               for column in columns[1:] for s in (sides, sides[::-1]))


def draw_unit(d, x, y):
    d.box("m3", x, y, x + PLATE, y + PLATE)
    cx0, cy0 = x + 0.14, y + 0.14
    d.box("capm", cx0, cy0, cx0 + UNIT, cy0 + UNIT)
    d.box("m4", cx0, cy0, cx0 + UNIT, cy0 + UNIT)
    n = int((UNIT - 0.68) // 1.0) + 1
    start = (UNIT - (n - 1) * 1.0) / 2
    for i in range(n):
        for j in range(n):
            d.square("via3", cx0 + start + i * 1.0, cy0 + start + j * 1.0, 0.2)


def draw_column(d, x, plan, shields, column, y0, up_nets, down, up):
    # bottom plates' tracks run down to the signal-side bus, top plates' up to the summing-side bus
    reach = {}
    for r, (top, bottom) in enumerate(column):
        uy = y0 + r * (PLATE + ROW_GAP)
        draw_unit(d, x, uy)
        yb = uy + 1.5
        xb = plan[bottom]
        d.box("m3", x + PLATE - 1, yb - 0.26, xb + 0.26, yb + 0.26)
        d.via(xb, yb, "m2", "m3")
        yt = uy + PLATE - 1.5
        xt = plan[top]
        d.box("m4", x + PLATE - 1, yt - 0.26, xt + 0.26, yt + 0.26)
        d.via(xt, yt, "m2", "m4")
        lo, hi = reach.get(top, (yt, yt))
        reach[top] = (min(lo, yt), hi)
        lo, hi = reach.get(bottom, (yb, yb))
        reach[bottom] = (lo, max(hi, yb))
    y1 = y0 + len(column) * (PLATE + ROW_GAP) - ROW_GAP
    for net, xt in list(plan.items()) + [("vssa", xs) for xs in shields]:
        if net == "vssa":
            down.append((net, d.mx(xt), y1, "m2"))
            up.append((net, d.mx(xt), y0, "m2"))
        elif net in up_nets:
            up.append((net, d.mx(xt), reach[net][0], "m2"))
        else:
            down.append((net, d.mx(xt), reach[net][1], "m2"))


def draw_array(d, rows, cols, units, y0, up_nets, sides, apart):
    # the right half is drawn as the mirror image of a left half holding its own columns, each side's
    # summing-side tracks in mirrored order
    half = cols // 2
    column = lambda c: [units[(r, c)][1] for r in range(rows)]
    if any(units[(r, half)][0] for r in range(rows)):
        sys.exit("the centre column holds dummies only")
    left = [column(c) for c in range(half)]
    right = [column(cols - 1 - c) for c in range(half)]
    width = max(channel_width(rows, half_columns, up_nets, sides, apart) for half_columns in (left, right))
    xs, plans, shields, x_centre = plan_half(rows, left, up_nets, sides, apart, width)
    right_xs, right_plans, right_shields, right_end = plan_half(rows, right, up_nets, sides[::-1], apart, width)
    axis = x_centre + PLATE / 2
    down, up = [], []
    for x, plan, extra, units_of in zip(xs, plans, shields, left):
        draw_column(d, x, plan, extra, units_of, y0, up_nets, down, up)
    d.axis = axis
    shift = x_centre - right_end
    for x, plan, extra, units_of in zip(right_xs, right_plans, right_shields, right):
        draw_column(d, x + shift, {net: xt + shift for net, xt in plan.items()}, [xt + shift for xt in extra],
                    units_of, y0, up_nets, down, up)

    # centre column tied to the vssa tracks on both sides, at mid-height clear of the stubs
    for x_vss, mirrored in ((plans[-1]["vssa"], None), (right_plans[-1]["vssa"] + shift, axis)):
        d.axis = mirrored
        for r in range(rows):
            uy = y0 + r * (PLATE + ROW_GAP)
            if mirrored is None:
                draw_unit(d, x_centre, uy)
            ym = uy + PLATE / 2
            d.box("m3", x_vss - 0.26, ym - 0.26, x_centre + 1, ym + 0.26)
            d.box("m4", x_vss - 0.26, ym - 0.26, x_centre + 1, ym + 0.26)
            d.via(x_vss, ym, "m2", "m4")
    d.axis = None
    return down, up, axis


def channel_rows(order, pins, mirror):
    # a net and its mirror share a row where their pins lie on either side of the axis, and lie in
    # rows side by side between vssa shields where they do not
    extent = {}
    for net, x, *_ in pins:
        lo, hi = extent.get(net, (x, x))
        extent[net] = (min(lo, x), max(hi, x))
    rows, placed = [], set()
    for net in order:
        if net not in extent or net in placed:
            continue
        image = mirror(net)
        placed |= {net, image}
        if image == net or image not in extent:
            rows.append([net])
        elif extent[net][1] + 2 < extent[image][0] or extent[image][1] + 2 < extent[net][0]:
            rows.append([net, image])
        else:
            rows += [["vssa"], [net], [image], ["vssa"]]
    return [row for i, row in enumerate(rows) if row != ["vssa"] or i == 0 or rows[i - 1] != ["vssa"]]


def shielded(blocks, mirror):
    # each block as side p's rows, a vssa shield, then side n's rows in mirrored order, with vssa
    # between the blocks; the pins of a net and its mirror image run to the farther of their two
    # rows, so that both cross the same trunks
    rows = [["vssa"]]
    for nets in filter(None, blocks):
        rows += [[n] for n in nets] + [["vssa"]] + [[mirror(n)] for n in reversed(nets)] + [["vssa"]]
    return rows


def channel(d, y0, pins, rows, labelled, mirror, pitch=TRUNK, together=()):
    # a net may hold several rows (the vssa shields): its pins reach each of them; the pins of a net
    # and its mirror image, and of each group together, run to the farthest row of the two or the
    # group, so that each passes the same lines
    levels = {}
    for i, row in enumerate(rows):
        for net in row:
            levels.setdefault(net, []).append(y0 + 0.6 + i * pitch)
    together = list(together) + [(net, mirror(net)) for net in levels if mirror(net) in levels]
    y1 = y0 + 1.2 + (len(rows) - 1) * pitch
    for layer, gap in (("m2", 0.55), ("m4", 0.75)):
        same = sorted((p for p in pins if p[3] == layer), key=lambda p: p[1])
        for a, b in zip(same, same[1:]):
            if a[0] != b[0] and b[1] - a[1] < gap:
                sys.exit(f"pins of {a[0]} and {b[0]} too close at x = {a[1]:.3f}")
    for net, ys in levels.items():
        xs = [p[1] for p in pins if p[0] == net]
        if not xs:
            sys.exit(f"no pin reaches the trunk of {net}")
        for y in ys:
            d.box("m3", min(xs) - 0.26, y - 0.2, max(max(xs) + 0.26, min(xs) + 0.8), y + 0.2)
        if net in labelled:
            d.label("m3", min(xs), ys[0], net)
    for net, x, y_end, layer in pins:
        if net not in levels:
            sys.exit(f"no trunk for the pin of {net} at x = {x:.3f}")
        half = 0.1 if layer == "m2" else 0.15
        reach = levels[net] + [y for group in together if net in group for n in group for y in levels[n]]
        far = max(reach, key=lambda y: abs(y - y_end))
        d.box(layer, x - half, far, x + half, y_end)
        for y in levels[net]:
            d.via(x, y, *sorted((layer, "m3")), bare=("m3",))
    return y1


def draw_mos(d, x, y, w, l, kind):
    xg0, xg1 = x + SD, x + SD + l
    xr = xg1 + SD
    d.box("diff", x, y, xr, y + w)
    d.box("poly", xg0, y - 0.13, xg1, y + w + 0.13)
    imp = "psdm" if kind == "p" else "nsdm"
    d.box(imp, x - 0.125, y - 0.125, xr + 0.125, y + w + 0.125)
    n = int((w - 0.29) // 0.34 + 1e-6) + 1
    ys = [y + (w - (n * 0.34 - 0.17)) / 2 + 0.085 + i * 0.34 for i in range(n)]
    nm = int((w - 0.29) // 0.36 + 1e-6) + 1
    ym = [y + (w - (nm * 0.36 - 0.19)) / 2 + 0.085 + i * 0.36 for i in range(nm)]
    cols = (x + 0.145, xr - 0.145)
    for cx in cols:
        for cy in ys:
            d.square("licon", cx, cy, 0.17)
        d.box("li", cx - 0.085, min(ys[0], ym[0]) - 0.165, cx + 0.085, max(ys[-1], ym[-1]) + 0.165)
        for cy in ym:
            d.square("mcon", cx, cy, 0.17)
        d.box("m1", cx - 0.115, ym[0] - 0.145, cx + 0.115, ym[-1] + 0.145)
    return dict(a=cols[0], b=cols[1], gate=(xg0 + xg1) / 2, l=l, bottom=y, top=y + w)


def gate_contact(d, dev, y, x_pin):
    c = dev["gate"]
    half = max(dev["l"], 0.33) / 2
    if y < dev["bottom"]:
        d.box("poly", c - dev["l"] / 2, y - 0.165, c + dev["l"] / 2, dev["bottom"])
    else:
        d.box("poly", c - dev["l"] / 2, dev["top"], c + dev["l"] / 2, y + 0.165)
    d.box("poly", c - half, y - 0.165, c + half, y + 0.165)
    d.square("licon", c, y, 0.17)
    d.square("npc", c, y, 0.37)
    d.box("li", min(c, x_pin) - 0.165, y - 0.165, max(c, x_pin) + 0.165, y + 0.165)
    d.via(x_pin, y, "li", "m2")


def draw_slot(d, x0, y0, sw):
    # an nmos, and for a transmission gate a pmos above it in the row's well
    n, p, up = sw["n"], sw.get("p"), sw["up"]
    dx = 0.9 if p else 1.9
    x_g, x_gb = x0 + (0.35 if p else 1.3), x0 + 2.6
    yn = y0 + 2.4
    nmos = draw_mos(d, x0 + dx, yn, n["w"], n["l"], "n")
    pins = []
    y_pin = y0 + 1.2
    gate_contact(d, nmos, yn - 0.435, x_g)
    pins.append((n["g"], x_g, yn - 0.435))
    top = nmos
    if p:
        yp = yn + n["w"] + 1.0
        pmos = draw_mos(d, x0 + dx, yp, p["w"], p["l"], "p")
        gate_contact(d, pmos, yp + p["w"] + 0.435, x_gb)
        d.box("m2", x_gb - 0.1, y0 + 1.0, x_gb + 0.1, yp + p["w"] + 0.435)
        pins.append((p["g"], x_gb, y0 + 1.0))
        top = pmos
        for col in ("a", "b"):
            d.box("m1", nmos[col] - 0.115, yn + 0.2, nmos[col] + 0.115, top["top"] - 0.2)
    x_b = nmos["b"] if p else x0 + 2.75
    d.box("m1", nmos["b"] - 0.115, y_pin, nmos["b"] + 0.115, yn + 0.2)
    d.box("m1", min(nmos["b"], x_b) - 0.115, y_pin - 0.16, max(nmos["b"], x_b) + 0.115, y_pin + 0.16)
    d.via(x_b, y_pin, "m1", "m2")
    pins.append((sw["b_net"], x_b, y_pin))
    if up:
        y_stack = top["top"] + (1.1 if p else 0.8)
        d.box("m1", nmos["a"] - 0.115, yn + 0.2, nmos["a"] + 0.115, y_stack)
        d.via(nmos["a"], y_stack, "m1", "m4")
        up_pin = (sw["a_net"], d.mx(nmos["a"]), d.my(y_stack), "m4")
    else:
        d.box("m1", nmos["a"] - 0.115, y_pin, nmos["a"] + 0.115, yn + 0.2)
        d.via(nmos["a"], y_pin, "m1", "m2")
        pins.append((sw["a_net"], nmos["a"], y_pin))
        up_pin = None
    for net, x, y in pins:
        d.box("m2", x - 0.1, y0, x + 0.1, y)
    return [(net, d.mx(x), d.my(y0), "m2") for net, x, y in pins], up_pin


def tap_rail(d, x0, x1, y, kind):
    d.box("tap", x0, y, x1, y + 0.42)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.545)
    d.box("li", x0, y + 0.04, x1, y + 0.38)
    xc = x0 + 0.25
    while xc < x1 - 0.2:
        d.square("licon", xc, y + 0.21, 0.17)
        d.square("mcon", xc, y + 0.21, 0.17)
        xc += 0.5
    d.box("m1", x0, y + 0.02, x1, y + 0.40)


def switches(mos, cap_nets):
    by_terms = {}
    for m in mos:
        if m["b"] not in ("vssa", "vdda"):
            sys.exit(f"{m['name']}: body on {m['b']}")
        line = m["g"].removesuffix("_b") if "pfet" in m["model"] else m["g"]
        by_terms.setdefault((m["model"].endswith("lvt"), frozenset((m["d"], m["s"])), line), []).append(m)
    summing, gates = [], []
    for (lvt, terms, line), devices in by_terms.items():
        nd = [m for m in devices if "nfet" in m["model"]]
        pd = [m for m in devices if "pfet" in m["model"]]
        if len(nd) != 1 or len(pd) > 1:
            sys.exit(f"switch between {sorted(terms)} is not one nMOS or one gate")
        a = [t for t in terms if t in cap_nets]
        a_net = a[0] if a else sorted(terms)[0]
        b_net = [t for t in terms if t != a_net][0]
        sw = dict(n=nd[0], p=pd[0] if pd else None, a_net=a_net, b_net=b_net, up=bool(a))
        (gates if pd else summing).append(sw)
    return summing, gates


def mirror_map(caps):
    image = {"gp": "gn", "op": "on", "shp": "shn", "vinp": "vinn", "vrefp": "vrefn"}
    for (name, side), (nets, _) in caps.items():
        if side == "p":
            image.update(zip(nets, caps[(name, "n")][0]))
    image.update({b: a for a, b in list(image.items())})
    return lambda net: image.get(net, net)


def pair(row, mirror, side_p):
    # each side-p switch with its mirror image on side n, and those that are their own image
    pairs, centre = [], []
    rest = list(row)
    while rest:
        sw = rest.pop(0)
        image = {mirror(sw["a_net"]), mirror(sw["b_net"])}
        if image == {sw["a_net"], sw["b_net"]}:
            centre.append(sw)
            continue
        same_line = [o for o in rest if o["n"]["g"] == sw["n"]["g"]]
        other = [o for o in same_line if {o["a_net"], o["b_net"]} == image]
        if not other and sw["up"]:
            # a plate switch whose far end is not mirrored still faces its image across the axis
            other = [o for o in same_line if o["up"] and o["a_net"] == mirror(sw["a_net"])]
        if len(other) != 1:
            sys.exit(f"{sw['n']['name']}: no mirror image on the other side")
        rest.remove(other[0])
        pairs.append((sw, other[0]) if sw["a_net"] in side_p else (other[0], sw))
    return pairs, centre


def draw_row(d, pairs, centre, y_row, axis):
    # side p left of the axis, side n its mirror image, the rest in the middle
    down, up = [], []
    left = axis - SLOT * max(len(centre), 1) / 2
    placed = [(sw, left + k * SLOT, None) for k, sw in enumerate(centre)]
    for i, (p, n) in enumerate(pairs):
        x0 = left - (i + 1) * SLOT
        placed += [(p, x0, None), (n, x0, axis)]
    for sw, x0, mirrored in placed:
        d.axis = mirrored
        pins, pin = draw_slot(d, x0, y_row, sw)
        d.axis = None
        down += pins
        up += [pin] if pin else []
    return down, up


def main(netlist, out):
    ports, caps, mos = read_netlist(netlist)
    cap_nets = {net for nets, _ in caps.values() for net in nets}
    mirror = mirror_map(caps)
    side_p = {net for (name, side), (nets, _) in caps.items() if side == "p" for net in nets}
    side_p |= {"gp", "op", "shp", "vinp", "vrefp"}
    summing, gates = switches(mos, cap_nets)
    order = {net: i for i, net in enumerate(ports)}
    key = lambda sw: (order.get(sw["n"]["g"], 0), sw["n"]["name"])
    summing = pair(sorted(summing, key=key), mirror, side_p)
    gates = pair(sorted(gates, key=key), mirror, side_p)
    d = Drawing()

    rows, cols, units = assign(caps)
    up_nets = {sw["a_net"] for p in summing[0] for sw in p if sw["up"]}
    sides = (lambda net: net in side_p, lambda net: net not in side_p)
    apart = {"pairs": {frozenset((caps[("cx", side)][0][0], caps[("cz", side)][0][0])) for side in "pn"},
             "dummy": {caps[(name, side)][0][0] for name in ("cf", "cd1", "cd2", "cdx") for side in "pn"},
             "error": {net for name in ("cex", "cer") for side in "pn" for net in caps[(name, side)][0]}}
    columns = [[units[(r, c)][1] for r in range(rows)] for c in range(cols)]
    width = max(channel_width(rows, half, up_nets, sides, apart) for half in (columns[:cols // 2], columns[::-1][:cols // 2]))
    axis = plan_half(rows, columns[:cols // 2], up_nets, sides, apart, width)[3] + PLATE / 2
    half = max(len(g[0]) + max(len(g[1]), 1) / 2 for g in (summing, gates)) * SLOT
    x_vss = axis - half - 1.5
    row_x0, row_x1 = x_vss - 0.6, axis + half + 2.1
    gate_order = [p for p in ports if p.startswith("x_")]
    source_order = [p for p in ports if p not in gate_order]
    labelled = set(ports) | cap_nets

    # signal-side gates and their channel
    pins = draw_row(Drawing(), *gates, 0, axis)[0] + [("vssa", x, 0, "m2") for x in (x_vss, 2 * axis - x_vss)]
    trunks = channel_rows(source_order + gate_order, pins, mirror)
    y_row = 1.2 + (len(trunks) - 1) * TRUNK
    tg_down, tg_up = draw_row(d, *gates, y_row, axis)
    n_w = max(sw["n"]["w"] for p in gates[0] for sw in p)
    p_w = max(sw["p"]["w"] for p in gates[0] for sw in p)
    yn = y_row + 2.4
    yp = yn + n_w + 1.0
    y_ntap = yp + p_w + 1.1 + 0.7
    tap_rail(d, row_x0, row_x1, y_row + 0.3, "p")
    tap_rail(d, row_x0 + 1.5, row_x1 - 1.5, y_ntap, "n")
    d.label("m1", row_x1 - 2.0, y_ntap + 0.2, "vdda")
    d.box("nwell", row_x0 + 1.2, yp - 0.4, row_x1 - 1.2, y_ntap + 0.72)
    d.box("lvtn", row_x0 + 0.4, yn - 0.25, row_x1 - 0.4, yp + p_w + 0.25)
    for x in (x_vss, 2 * axis - x_vss):
        d.via(x, y_row + 0.51, "m1", "m4")
        tg_up.append(("vssa", x, y_row + 0.51, "m4"))
        tg_down.append(("vssa", x, y_row + 0.51, "m2"))
    channel(d, 0, tg_down, trunks, labelled, mirror)
    y_bus = y_ntap + 1.0

    # array between the signal-side bus below and the summing-side bus above
    # Cx and Cr in blocks of their own, since a coupling from Cr's top plate to Cx's or Cz's raises
    # the loop gain, then Cz with the error capacitors, then the dummies
    blocks = [["cx"], ["cr"], ["cz", "cer", "cex"], ["cdx", "cd2", "cd1", "cf"]]
    plates = [[net for name in block for net in caps[(name, "p")][0]] for block in blocks]
    plates = [[net for i, net in enumerate(block) if net not in block[:i]] for block in plates]
    bus_b = shielded([[net for net in block if net not in up_nets] for block in plates], mirror)
    bus_t = shielded([[net for net in block if net in up_nets] for block in plates], mirror)
    y_array = y_bus + 1.2 + (len(bus_b) - 1) * TRUNK + 1.0
    down, up = draw_array(d, rows, cols, units, y_array, up_nets, sides, apart)[:2]
    channel(d, y_bus, down + tg_up, bus_b, labelled, mirror)
    y_bus_t = y_array + rows * (PLATE + ROW_GAP) - ROW_GAP + 1.0

    # summing-side switches, drawn upside down above their bus, and their channel
    y_row = y_bus_t + 1.2 + (len(bus_t) - 1) * TOP_TRUNK
    height = 2.4 + max(sw["n"]["w"] for p in summing[0] for sw in p) + 1.5
    d.yaxis = y_row + height / 2
    s_down, s_up = draw_row(d, *summing, y_row, axis)
    tap_rail(d, row_x0, row_x1, y_row + 0.3, "p")
    for x in (x_vss, 2 * axis - x_vss):
        d.via(x, y_row + 0.51, "m1", "m4")
        s_up.append(("vssa", x, d.my(y_row + 0.51), "m4"))
        s_down.append(("vssa", x, d.my(y_row + 0.51), "m2"))
    d.yaxis = None
    channel(d, y_bus_t, up + s_up, bus_t, labelled, mirror, TOP_TRUNK)

    # summing nodes shielded from each other and from vicm
    near = [["vssa"], ["gp"], ["vssa"], ["vicm"], ["vssa"], ["gn"], ["vssa"]]
    rest = [n for n in source_order + gate_order if n not in ("vssa", "gp", "gn", "vicm")]
    channel(d, y_row + height, s_down, near + channel_rows(rest, s_down, mirror), labelled, mirror,
            together=[("gp", "gn", "vicm")])

    d.layout.write(out)
    bbox = d.top.dbbox()
    count = sum(2 * len(g[0]) + len(g[1]) for g in (summing, gates))
    print(f"{CELL}: {rows} x {cols} units with the ring, {count} switches, "
          f"{bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
