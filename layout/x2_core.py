import itertools
import random
import re
import sys

import klayout.db as db

CELL = "x2_core"

# unit side in um, capacitors and their units a side
UNIT = 11.03
CAPS = [
    ("cx", 3),
    ("cr", 3),
    ("cz", 3),
    ("cex", 6),
    ("cf", 3),
    ("cd1", 3),
    ("cd2", 3),
    ("cdx", 3),
    ("cer", 4),
]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

SD = 0.29  # diffusion beside a gate, one contact
SLOT = 3.2  # switch pitch along a row
TRUNK = 0.8  # met3 trunk pitch in a channel
TRACK = 0.6  # met2 track pitch beside a column
TOP_TRACK = 1.2  # wider for top plates, less summing-node load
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
    for name, units in CAPS:
        for side in "pn":
            if caps.get((name, side), (None, 0))[1] != units:
                sys.exit(f"{name}_{side}: the netlist does not have {units} units")
    if len(caps) != 2 * len(CAPS):
        sys.exit("the netlist has capacitors that the table lacks")
    return ports, caps, mos


def grid_size(total):
    best = None
    for rows in range(1, 40, 2):
        for cols in range(rows, 2 * rows + 2, 2):
            if rows * cols >= total:
                key = (rows * cols, cols - rows)
                if best is None or key < best[0]:
                    best = (key, rows, cols)
    return best[1], best[2]


def triple(free, name):
    # three cells whose offsets from the centre add up to zero, one from each of three free pairs
    for a, b in itertools.permutations(free, 2):
        for sa, sb in itertools.product((1, -1), repeat=2):
            u = (sa * a[0], sa * a[1])
            v = (sb * b[0], sb * b[1])
            w = (-u[0] - v[0], -u[1] - v[1])
            if max(w, (-w[0], -w[1])) in free and max(w, (-w[0], -w[1])) not in (a, b):
                return u, v, w
    sys.exit(f"{name}: no cells left for a common centroid")


def assign(caps):
    total = 2 * sum(n for _, n in CAPS)
    rows, cols = grid_size(total)
    hr, hc = rows // 2, cols // 2
    pairs = [(r, c) for r in range(-hr, hr + 1) for c in range(-hc, hc + 1) if (r, c) > (0, 0)]
    random.Random(7).shuffle(pairs)
    free = list(pairs)
    place = {}

    def take(pair, side_a, side_b):
        free.remove(pair)
        place[pair] = side_a
        place[(-pair[0], -pair[1])] = side_b

    for name, units in sorted(CAPS, key=lambda c: (-(c[1] % 2), -c[1])):
        p, n = (name, "p"), (name, "n")
        for k in range((units - 3 * (units % 2)) // 2):
            take(free[0], p, p)
            take(free[0], n, n)
        if units % 2:
            for u in triple(free, name):
                pu = max(u, (-u[0], -u[1]))
                take(pu, p, n) if pu == u else take(pu, n, p)
    for name, _ in CAPS:
        cp = [sum(c[i] for c, s in place.items() if s == (name, "p")) for i in (0, 1)]
        cn = [sum(c[i] for c, s in place.items() if s == (name, "n")) for i in (0, 1)]
        if cp != cn:
            sys.exit(f"{name}: sides do not share a centroid")
    units = {}
    for r in range(-hr - 1, hr + 2):
        for c in range(-hc - 1, hc + 2):
            key = place.get((r, c))
            nets = caps[key][0] if key else ("vssa", "vssa")
            units[(r + hr + 1, c + hc + 1)] = (key, nets)
    return rows + 2, cols + 2, units


def plan_array(rows, cols, units):
    # each column's tracks run in the channel on its right: bottom plates, the dummies', top plates
    xs, tracks = [], {}
    x = 0
    for c in range(cols):
        nets = []
        for role in (1, None, 0):
            for r in range(rows):
                net = "vssa" if role is None else units[(r, c)][1][role]
                if net not in nets and (net == "vssa") == (role is None):
                    nets.append(net)
        xs.append(x)
        tops = {units[(r, c)][1][0] for r in range(rows)} - {"vssa"}
        tracks[c] = {}
        xt = x + PLATE + CLEAR - TRACK
        for net in nets:
            xt += TOP_TRACK if net in tops else TRACK
            tracks[c][net] = xt
        x = xt + CLEAR
    return xs, tracks, x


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


def draw_array(d, rows, cols, units, y0, up_nets):
    # bottom plates' tracks run down to the signal-side bus, top plates' up to the summing-side bus
    xs, tracks, _ = plan_array(rows, cols, units)
    y1 = y0 + rows * (PLATE + ROW_GAP) - ROW_GAP
    down, up = [], []
    for c in range(cols):
        reach = {}
        for r in range(rows):
            key, (top, bottom) = units[(r, c)]
            ux, uy = xs[c], y0 + r * (PLATE + ROW_GAP)
            draw_unit(d, ux, uy)
            yb = uy + 1.5
            xb = tracks[c][bottom]
            d.box("m3", ux + PLATE - 1, yb - 0.26, xb + 0.26, yb + 0.26)
            d.via(xb, yb, "m2", "m3")
            yt = uy + PLATE - 1.5
            xt = tracks[c][top]
            d.box("m4", ux + PLATE - 1, yt - 0.26, xt + 0.26, yt + 0.26)
            d.via(xt, yt, "m2", "m4")
            lo, hi = reach.get(top, (yt, yt))
            reach[top] = (min(lo, yt), hi)
            lo, hi = reach.get(bottom, (yb, yb))
            reach[bottom] = (lo, max(hi, yb))
        for net, x in tracks[c].items():
            if net == "vssa":
                down.append((net, x, y1, "m2"))
                up.append((net, x, y0, "m2"))
            elif net in up_nets:
                up.append((net, x, reach[net][0], "m2"))
            else:
                down.append((net, x, reach[net][1], "m2"))
    return down, up


def channel_rows(order, pins, mirror):
    # a net and its mirror share a trunk row where their pins lie on either side
    extent = {}
    for net, x, *_ in pins:
        lo, hi = extent.get(net, (x, x))
        extent[net] = (min(lo, x), max(hi, x))
    rows, row_of = [], {}
    for net in order:
        if net not in extent or net in row_of:
            continue
        image = mirror(net)
        if image in extent and image not in row_of and image != net and (
                extent[net][1] + 2 < extent[image][0] or extent[image][1] + 2 < extent[net][0]):
            row_of[net] = row_of[image] = len(rows)
            rows.append([net, image])
        else:
            row_of[net] = len(rows)
            rows.append([net])
    return rows


def channel(d, y0, pins, rows, ports, pitch=TRUNK):
    trunk = {net: y0 + 0.6 + i * pitch for i, row in enumerate(rows) for net in row}
    y1 = y0 + 1.2 + (len(rows) - 1) * pitch
    for layer, gap in (("m2", 0.55), ("m4", 0.75)):
        same = sorted((p for p in pins if p[3] == layer), key=lambda p: p[1])
        for a, b in zip(same, same[1:]):
            if a[0] != b[0] and b[1] - a[1] < gap:
                sys.exit(f"pins of {a[0]} and {b[0]} too close at x = {a[1]:.3f}")
    for net in trunk:
        xs = [p[1] for p in pins if p[0] == net]
        y = trunk[net]
        d.box("m3", min(xs) - 0.26, y - 0.2, max(max(xs) + 0.26, min(xs) + 0.8), y + 0.2)
        if net in ports:
            d.label("m3", min(xs), y, net)
    for net, x, y_end, layer in pins:
        half = 0.1 if layer == "m2" else 0.15
        d.box(layer, x - half, trunk[net], x + half, y_end)
        d.via(x, trunk[net], *sorted((layer, "m3")), bare=("m3",))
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
    array_w = plan_array(rows, cols, units)[2]
    axis = array_w / 2
    half = max(len(g[0]) + max(len(g[1]), 1) / 2 for g in (summing, gates)) * SLOT
    x_vss = axis - half - 1.5
    row_x0, row_x1 = x_vss - 0.6, axis + half + 0.3
    gate_order = [p for p in ports if p.startswith("x_")]
    source_order = [p for p in ports if p not in gate_order]

    # signal-side gates and their channel
    pins = draw_row(Drawing(), *gates, 0, axis)[0]
    trunks = channel_rows(source_order + gate_order, pins, mirror)
    y_row = 1.2 + (len(trunks) - 1) * TRUNK
    tg_down, tg_up = draw_row(d, *gates, y_row, axis)
    channel(d, 0, tg_down, trunks, ports)
    n_w = max(sw["n"]["w"] for p in gates[0] for sw in p)
    p_w = max(sw["p"]["w"] for p in gates[0] for sw in p)
    yn = y_row + 2.4
    yp = yn + n_w + 1.0
    y_ntap = yp + p_w + 1.1 + 0.7
    tap_rail(d, row_x0, row_x1, y_row + 0.3, "p")
    tap_rail(d, row_x0 + 1.5, row_x1, y_ntap, "n")
    d.label("m1", row_x1 - 0.5, y_ntap + 0.2, "vdda")
    d.box("nwell", row_x0 + 1.2, yp - 0.4, row_x1 + 0.3, y_ntap + 0.72)
    d.box("lvtn", row_x0 + 0.4, yn - 0.25, row_x1, yp + p_w + 0.25)
    d.via(x_vss, y_row + 0.51, "m1", "m4")
    tg_up.append(("vssa", x_vss, y_row + 0.51, "m4"))
    y_bus = y_ntap + 1.0

    # array between the signal-side bus below and the summing-side bus above
    up_nets = {sw["a_net"] for p in summing[0] for sw in p if sw["up"]}
    scratch = Drawing()
    down, up = draw_array(scratch, rows, cols, units, 0, up_nets)
    order = [n for key, (nets, _) in sorted(caps.items()) for n in nets]
    bus_b = [[n] for n in order[1::2] + order[0::2] if n not in up_nets] + [["vssa"]]
    bus_t = [["vssa"]] + [[n] for n in order[0::2] + order[1::2] if n in up_nets]
    bus_t = [row for i, row in enumerate(bus_t) if row not in bus_t[:i]]
    y_array = y_bus + 1.2 + (len(bus_b) - 1) * TRUNK + 1.0
    down, up = draw_array(d, rows, cols, units, y_array, up_nets)
    channel(d, y_bus, down + tg_up, bus_b, ports)
    y_bus_t = y_array + rows * (PLATE + ROW_GAP) - ROW_GAP + 1.0

    # summing-side switches, drawn upside down above their bus, and their channel
    y_row = y_bus_t + 1.2 + (len(bus_t) - 1) * TOP_TRUNK
    height = 2.4 + max(sw["n"]["w"] for p in summing[0] for sw in p) + 1.5
    d.yaxis = y_row + height / 2
    s_down, s_up = draw_row(d, *summing, y_row, axis)
    tap_rail(d, row_x0, row_x1, y_row + 0.3, "p")
    d.via(x_vss, y_row + 0.51, "m1", "m4")
    s_up.append(("vssa", x_vss, d.my(y_row + 0.51), "m4"))
    d.yaxis = None
    channel(d, y_bus_t, up + s_up, bus_t, ports, TOP_TRUNK)
    trunks = channel_rows(source_order + gate_order, s_down, mirror)
    channel(d, y_row + height, s_down, trunks, ports)

    d.layout.write(out)
    bbox = d.top.dbbox()
    count = sum(2 * len(g[0]) + len(g[1]) for g in (summing, gates))
    print(f"{CELL}: {rows} x {cols} units with the ring, {count} switches, "
          f"{bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
