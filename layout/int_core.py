# Layout of gm_int, cmfb, az_servo and int_core from the device cells, written to build/gds (make layout)

import glob
import os
import klayout.db as db

DEVICES = "build/gds/devices"
OUT = "build/gds"

layout = db.Layout()
layout.dbu = 0.001
for path in sorted(glob.glob(f"{DEVICES}/*.gds")):
    layout.read(path)

LAYER = {name: layout.layer(*spec) for name, spec in {
    "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nwell": (64, 20), "licon": (66, 44), "respoly": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "m3label": (70, 5), "m4label": (71, 5)}.items()}


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# terminals of a generated device in its own coordinates: (x, y, stripe or bar)
def terminals(cell):
    def boxes(name):
        return [s.dbbox() for s in cell.shapes(LAYER[name]).each()]
    if boxes("capm"):
        plates = sorted(boxes("m4"), key=lambda b: -b.area())
        return {"t": [(plates[0].center().x, plates[0].top, "m4")],
                "bt": [(plates[1].center().x, plates[1].center().y, "m4")]}
    metal = boxes("m1")
    guard = max(metal, key=lambda b: b.width())
    if boxes("respoly"):
        # A resistor's ring is tied through the substrate only, because its
        # bar is too short for a via beside the lower terminal.
        pads = sorted((b for b in metal if b != guard), key=lambda b: b.bottom)
        return {"n": [(pads[0].center().x, pads[0].bottom + 0.25, "bar")],
                "p": [(pads[-1].center().x, pads[-1].top - 0.25, "bar")]}
    diff = db.Region(cell.shapes(LAYER["diff"])).bbox().to_dtype(layout.dbu)
    flipped = guard.bottom > diff.top
    inside = lambda b: b.bottom >= diff.bottom - 0.05 and b.top <= diff.top + 0.05 and b.height() > 0.5 * diff.height()
    stripes = sorted(filter(inside, metal), key=lambda b: b.left)
    pads = sorted((b for b in metal if b != guard and (b.bottom > diff.top if flipped else b.top < diff.bottom)),
                  key=lambda b: b.left)
    end = (lambda b: b.bottom + 0.16) if flipped else (lambda b: b.top - 0.16)
    return {"b": [(guard.left + 0.2, guard.center().y, "bar")],
            "s": [(b.center().x, end(b), "stripe") for b in stripes[0::2]],
            "d": [(b.center().x, end(b), "stripe") for b in stripes[1::2]],
            "g": [(pads[len(pads) // 2].center().x, pads[0].center().y, "bar")],
            "gbar": (pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)}


TERMINALS = {cell.name: terminals(cell) for cell in layout.each_cell()}


# devices left to right from x, 0.6 um apart, 2.5 um where NMOS and PMOS
# meet, 2 um more beside a cap; top edges on top, or bottom edges on base
def lineup(x, top, devices, base=None):
    places, wells, last = {}, [], None
    for instance, device in devices:
        frame = layout.cell(device).dbbox()
        pmos = device[0] == "p"
        if last is not None:
            x += 0.6 if pmos == (last[0] == "p") else 2.5
            x += 1.4 if "c" in (device[0], last[0]) else 0
        y = top - frame.height() if base is None else base
        places[instance] = (device, x, y)
        if pmos and last and last[0] == "p":
            wells[-1] = [wells[-1][0], min(wells[-1][1], y), x + frame.width(), max(wells[-1][3], y + frame.height())]
        elif pmos:
            wells.append([x, y, x + frame.width(), y + frame.height()])
        x += frame.width()
        last = device
    return places, wells


def up(row_top, k):
    return row_top + 1.2 + 0.8 * k


def down(row_bottom, k):
    return row_bottom - 1.2 - 0.8 * k


class Drawing:
    def __init__(self, name, rows):
        self.cell = layout.create_cell(name)
        self.places, self.pins, self.tracks = {}, {}, {}
        for places, wells in rows:
            self.places.update(places)
            for well in wells:
                self.rect("nwell", *well)
        for instance, (device, x, y) in self.places.items():
            child = layout.cell(device)
            dx, dy = x - child.dbbox().left, y - child.dbbox().bottom
            self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
            for terminal, spots in TERMINALS[device].items():
                if terminal == "gbar":
                    x1, y1, x2, y2 = spots
                    self.rect("m1", x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                else:
                    self.pins[f"{instance}.{terminal}"] = [(px + dx, py + dy, way) for px, py, way in spots]

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(LAYER[name]).insert(box(x1, y1, x2, y2))

    def cut(self, name, x, y, half):
        self.rect(name, x - half, y - half, x + half, y + half)

    # left edge, middle or right edge of a device, for joins
    def edge(self, instance, side):
        device, x, _ = self.places[instance]
        width = layout.cell(device).dbbox().width()
        return x - 0.3 if side < 0 else x + width + 0.3 if side > 0 else x + width / 2

    # met2 from a device terminal (met4 from a cap plate) to a met3 track at y
    def stub(self, pin, y):
        for x, py, way in self.pins[pin]:
            toward = 1 if y > py else -1
            if way == "m4":
                self.rect("m4", x - 0.3, py - 0.3 * toward, x + 0.3, y + 0.2 * toward)
                self.cut("via3", x, y, 0.1)
                continue
            w, h = (0.13, 0.16) if way == "stripe" else (0.16, 0.13)
            self.rect("m1", x - w, py - h, x + w, py + h)
            self.cut("via1", x, py, 0.075)
            self.rect("m2", x - w, py - h, x + w, py + h)
            self.rect("m2", x - 0.14, py, x + 0.14, y + 0.2 * toward)
            self.cut("via2", x, y, 0.1)

    # a net: met3 tracks (y, pins), met4 joins between its tracks at x, met1 links between pins
    def net(self, name, tracks, joins=(), links=(), label=False):
        for y, pins in tracks:
            xs = [x for pin in pins for x, _, _ in self.pins[pin]] + list(joins)
            for pin in pins:
                self.stub(pin, y)
            self.rect("m3", min(xs) - 0.35, y - 0.2, max(xs) + 0.35, y + 0.2)
            for x in joins:
                self.cut("via3", x, y, 0.1)
            self.tracks.setdefault(name, []).append((min(xs) - 0.35, max(xs) + 0.35, y))
        for x in joins:
            ys = [y for y, _ in tracks]
            self.rect("m4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for a, b in links:
            (xa, ya, _), (xb, yb, _) = self.pins[a][0], self.pins[b][0]
            self.rect("m1", xa - 0.13, ya - 0.13, xb + 0.13, yb + 0.13)
        if label:
            x1, _, y = self.tracks[name][0]
            self.cell.shapes(LAYER["m3label"]).insert(db.DText(name, db.DTrans(x1 + 0.2, y)))

    # substrate tap ring, tied to vss through the pin RING.b on its top side
    def ring(self, x1, y1, x2, y2):
        for a, b, c, d in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
            self.rect("tap", a - 0.25, b - 0.25, c + 0.25, d + 0.25)
            self.rect("psdm", a - 0.375, b - 0.375, c + 0.375, d + 0.375)
            self.rect("li", a - 0.25, b - 0.25, c + 0.25, d + 0.25)
            self.rect("m1", a - 0.25, b - 0.25, c + 0.25, d + 0.25)
            for k in range(int((max(c - a, d - b) - 1.2) / 0.6) + 1):
                x, y = (a + 0.6 + 0.6 * k, b) if b == d else (a, b + 0.6 + 0.6 * k)
                self.cut("licon", x, y, 0.085)
                self.cut("mcon", x, y, 0.085)
        self.pins["RING.b"] = [(x1 + 2.0, y2, "bar")]

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.cell.write(f"{OUT}/{self.cell.name}.gds")


# cmfb

# The dump caps sit side by side between their load resistors.
cmfb = Drawing("cmfb", [lineup(0, None, [
    ("XMD", "p_w4p8_l0p5_f2"), ("XMT1", "n_w4_l1_f4"), ("XM1", "nl_w4_l1_f2"), ("XMB", "n_w4_l1_f2"), ("XM2", "nl_w4_l1_f2"),
    ("XMT2", "n_w4_l1_f4"), ("XRS", "r_3p3"), ("XRDP", "r_18p4"), ("XCDP", "c_15p7"), ("XCDN", "c_15p7"),
    ("XRDN", "r_18p4")], base=0)])
U = lambda k: up(24.2, k)
D = lambda k: down(0, k)
cmfb.net("ib", [(U(0), ["XMB.d"]), (D(0), ["XMB.g", "XMT1.g", "XMT2.g"])], joins=[-1.0], label=True)
cmfb.net("cs1", [(U(1), ["XMT1.d", "XM1.s", "XRS.p"])])
cmfb.net("dp", [(U(2), ["XRDP.p", "XCDP.t"])], label=True)
cmfb.net("cs2", [(U(3), ["XMT2.d", "XM2.s"]), (D(4), ["XRS.n"])], joins=[-2.0])
cmfb.net("vdd", [(U(4), ["XM1.d", "XMD.s"]), (D(2), ["XMD.b"])], joins=[-3.0], label=True)
cmfb.net("vcmfb", [(U(5), ["XM2.d", "XMD.d"]), (D(3), ["XMD.g"])], joins=[-4.0], label=True)
cmfb.net("vss", [(U(6), ["XMT1.s", "XMT2.s", "XMB.s"]),
                 (D(1), ["XMT1.b", "XM1.b", "XMB.b", "XM2.b", "XMT2.b", "XCDP.bt", "XCDN.bt"])], joins=[-5.0], label=True)
cmfb.net("dn", [(U(10), ["XRDN.p", "XCDN.t"])], label=True)
cmfb.net("dcm", [(D(5), ["XRDP.n", "XRDN.n", "XM1.g"])])
cmfb.net("vcm", [(D(6), ["XM2.g"])], label=True)
cmfb.write()


# az_servo

# The devices on corrp and corrn face gm_int on the left, under the hold caps;
# the gc pair is ABBA twice with a dummy at each end and its degeneration between.
# The control buffers and the dump-alone decode sit at the far right, inside a
# substrate tap ring.
A = [f"XMGP{k}" for k in (1, 4, 5, 8)]
B = [f"XMGN{k}" for k in (2, 3, 6, 7)]
gc = [(f"XMG{side}{k}", "nl_w2_l1_f1") for k, side in enumerate("PNNP", 1)] + [("XRG", "r_14p3")] + [
      (f"XMG{side}{k}", "nl_w2_l1_f1") for k, side in enumerate("PNNP", 5)]
row = lineup(0, 10.0, [
    ("XMRP", "p_w3_l1_f2"), ("XMRD", "p_w3_l1_f4"), ("XMRN", "p_w3_l1_f2"),
    ("XMS1", "nl_w3_l1_f2"), ("XMS3", "nl_w3_l1_f2"), ("XMS4", "nl_w3_l1_f2"), ("XMS2", "nl_w3_l1_f2"),
    ("XMTP", "n_w4_l1_f4"), ("XMGD1", "nl_w2_l1_f1")] + gc + [("XMGD2", "nl_w2_l1_f1"), ("XMTN", "n_w4_l1_f4"),
    ("XMR", "nl_w3_l1_f8"), ("XSHP", "nl_w1_l0p15_f1"), ("XSHN", "nl_w1_l0p15_f1"), ("XMB", "n_w4_l1_f2"),
    ("XMSS", "n_w1p6_l1_f2"), ("XMST", "n_w4p4_l1_f8"), ("XMSF", "n_w6_l0p15_f1"), ("XMSW", "n_w6_l0p15_f1")])
SMALL = "n_w1_l0p15_f1", "p_w2_l0p15_f1"
logic = [
    ["XIA1N", "XIA1P"], ["XIA2P", "XIA2N"], ["XID1N", "XID1P"], ["XIF1P", "XIF1N"], ["XIF2N", "XIF2P"],
    ["XNA1N", "XNA2N", "XNA1P", "XNA2P"], ["XDH1P", "XDH1N"], ["XDH2N", "XDH2P"], ["XDH3P", "XDH3N"],
    ["XNH1N", "XNH2N", "XNH1P", "XNH2P"]]
slow = lambda m: m[:4] in ("XDH2", "XDH3")
kind = lambda m: ("p_w2_l2_f1" if m.endswith("P") else "n_w1_l2_f1") if slow(m) else SMALL[m.endswith("P")]
start = max(x + layout.cell(d).dbbox().width() for d, x, _ in row[0].values()) + 5.0
controls = lineup(start, 10.0, [(m, kind(m)) for gate in logic for m in gate])
U = lambda k: up(10.0, k)
D = lambda k: down(min(y for _, _, y in row[0].values()), k)
servo = Drawing("az_servo", [row, controls, lineup(0, None, [("XCHP", "c_31p5"), ("XCHN", "c_31p5")], base=U(18))])
dummies = ["XMGD1", "XMGD2"]
gates = [m for gate in logic for m in gate]
nmos = ["XMSW", "XMSF", "XMSS", "XMST", "XMB", "XMTP", "XMTN", "XMS1", "XMS2", "XMS3", "XMS4", "XMR", "XSHP", "XSHN"] + A + B + dummies \
    + [m for m in gates if m.endswith("N")]
pmos = ["XMRD", "XMRP", "XMRN"] + [m for m in gates if m.endswith("P")]
right = lambda m: servo.edge(m, 1)
mid = lambda m: servo.edge(m, 0)
low = min(y for _, _, y in controls[0].values())
servo.ring(start - 2.5, low - 0.9, max(right(m) for m in gates) + 1.7, 10.9)

# held pair outside, correction pair inside, the same order as in gm_int
servo.net("hp", [(U(0), ["XCHP.t", "XSHP.d"]), (D(7), ["XMS1.g", "XMS2.g"] + [f"{m}.g" for m in A])],
          joins=[servo.edge("XMS1", -1)], label=True)
servo.net("gsp", [(U(1), ["XMTP.d", "XRG.p"] + [f"{m}.s" for m in A])])
servo.net("vss", [(U(2), ["XMSS.s", "XMST.s", "XMB.s", "XMTP.s", "XMTN.s", "XCHP.bt", "XCHN.bt", "RING.b"]
                   + [f"{m}.{t}" for m in dummies for t in "sd"]
                   + [f"{m}.s" for m in gates if m.endswith("N")]),
                  (D(4), [f"{m}.b" for m in nmos] + [f"{m}.g" for m in dummies])], joins=[-2.0], label=True)
servo.net("corrp", [(U(3), ["XMS1.d", "XMS3.d", "XMRP.d"] + [f"{m}.d" for m in A])], label=True)
servo.net("corrn", [(U(7), ["XMS2.d", "XMS4.d", "XMRN.d"] + [f"{m}.d" for m in B])], label=True)
servo.net("vdd", [(U(8), ["XMRD.s", "XMRP.s", "XMRN.s"]
                   + [f"{m}.s" for m in gates if m.endswith("P") and m not in ("XNA2P", "XNH2P")]),
                  (D(3), [f"{m}.b" for m in pmos])], joins=[-1.0], label=True)
servo.net("gsn", [(U(9), ["XMTN.d"] + [f"{m}.s" for m in B]), (D(6), ["XRG.n"])], joins=[right("XRG")])
servo.net("hn", [(U(10), ["XCHN.t", "XSHN.d"]), (D(8), ["XMS3.g", "XMS4.g"] + [f"{m}.g" for m in B])],
          joins=[right("XMS2")], label=True)

# hold common-mode loop, its two tails, the hold switches and the bias
servo.net("pcs", [(U(11), ["XMSW.d", "XMS1.s", "XMS2.s", "XMS3.s", "XMS4.s", "XMR.s"])])
servo.net("prd", [(U(12), ["XMR.d", "XMRD.d"]), (D(10), ["XMRD.g", "XMRP.g", "XMRN.g"])], joins=[right("XMRD")])
servo.net("pt", [(U(13), ["XMSS.d", "XMSF.d", "XMSW.s"])])
servo.net("pf", [(U(14), ["XMST.d", "XMSF.s"])])
servo.net("ib", [(U(16), ["XMB.d"]), (D(5), ["XMB.g", "XMSS.g", "XMST.g", "XMTP.g", "XMTN.g"])], joins=[right("XMB")], label=True)
servo.net("vcm", [(U(4), ["XSHP.s", "XSHN.s"]), (D(9), ["XMR.g"])], joins=[right("XSHN")], label=True)
servo.net("holdon", [(U(17), ["XNH1N.d", "XNH2N.d", "XNH2P.d"]), (D(13), ["XSHP.g", "XSHN.g"])], joins=[mid("XNH2P")])

# control buffers and the dump-alone decode
# net, outputs, U track, inputs, D track, device whose middle joins them
for net, outputs, out, inputs, into, driver in [
        ("azb", ["XIA1N.d", "XIA1P.d"], 14, ["XIA2N.g", "XIA2P.g"], 1, "XIA1P"),
        ("azt", ["XIA2N.d", "XIA2P.d"], 15, ["XMSW.g", "XNA2N.g", "XNA2P.g"], 2, "XIA2N"),
        ("dumpb", ["XID1N.d", "XID1P.d"], 16, ["XNA1N.g", "XNA1P.g"], 7, "XID1P"),
        ("fullb", ["XIF1N.d", "XIF1P.d"], 14, ["XIF2N.g", "XIF2P.g"], 5, "XIF1N"),
        ("fullt", ["XIF2N.d", "XIF2P.d"], 15, ["XMSF.g"], 6, "XIF2P"),
        ("alone", ["XNA1N.d", "XNA2N.d", "XNA2P.d"], 14, ["XDH1N.g", "XDH1P.g"], 5, "XNA2P"),
        ("aloneb", ["XDH1N.d", "XDH1P.d"], 15, ["XDH2N.g", "XDH2P.g", "XNH1N.g", "XNH1P.g"], 7, "XDH1N"),
        ("ad1", ["XDH2N.d", "XDH2P.d"], 14, ["XDH3N.g", "XDH3P.g"], 5, "XDH2P"),
        ("ad2", ["XDH3N.d", "XDH3P.d"], 16, ["XNH2N.g", "XNH2P.g"], 8, "XDH3N")]:
    servo.net(net, [(U(out), outputs), (D(into), inputs)], joins=[mid(driver)])
servo.net("na", [(U(13), ["XNA1P.d", "XNA2P.s"])])
servo.net("nh", [(U(13), ["XNH1P.d", "XNH2P.s"])])
servo.net("az", [(D(0), ["XIA1N.g", "XIA1P.g"])], label=True)
servo.net("dump", [(D(11), ["XID1N.g", "XID1P.g"])], label=True)
servo.net("full_tail", [(D(12), ["XIF1N.g", "XIF1P.g"])], label=True)
servo.write()


# gm_int

# Control buffers, delays, decode and steering drivers take the bottom row,
# the far edge from the caps, inside a substrate tap ring. Each gate has its
# NMOS beside its PMOS, and the gates follow the signal so that every
# control net stays short.
gates = [
    ["XID1N", "XID1P"], ["XID2P", "XID2N"], ["XIG1N", "XIG1P"], ["XIG2P", "XIG2N"],
    ["XDG1N", "XDG1P"], ["XDG2P", "XDG2N"], ["XDG3N", "XDG3P"], ["XDG4P", "XDG4N"],
    ["XNI1N", "XNI2N", "XNI1P", "XNI2P"], ["XII1P", "XII1N"], ["XRNIN", "XRNIP"], ["XRPIP", "XRPIN"],
    ["XAD1N", "XAD2N", "XAD3N", "XAD4N", "XAD1P", "XAD2P", "XAD3P", "XAD4P"], ["XIX1P", "XIX1N"], ["XRNDN", "XRNDP"], ["XRPDP", "XRPDN"],
    ["XNH1N", "XNH2N", "XNH1P", "XNH2P"], ["XIH1P", "XIH1N"], ["XRNHN", "XRNHP"], ["XRPHP", "XRPHN"],
    ["XDA4N", "XDA4P"], ["XDA3P", "XDA3N"], ["XDA2N", "XDA2P"], ["XDA1P", "XDA1N"], ["XIA2N", "XIA2P"], ["XIA1P", "XIA1N"]]
NMOS = {"XIG1": "n_w2_l0p15_f1", "XIG2": "n_w4_l0p15_f1", "XIA1": "n_w2_l0p15_f1", "XIA2": "n_w4_l0p15_f1",
        "XID": "n_w2_l0p15_f1", "XDG": "n_w1_l0p15_f1", "XDA": "n_w1_l0p15_f1", "XDG4": "n_w2_l0p15_f1",
        "XDA4": "n_w2_l0p15_f1", "XNI": "n_w2_l0p15_f1", "XII": "n_w2_l0p15_f1", "XNH": "n_w2_l0p15_f1",
        "XIH": "n_w2_l0p15_f1", "XAD": "n_w4_l0p15_f1", "XIX": "n_w2_l0p15_f1", "XRN": "n_w1_l0p15_f1", "XRP": "nl_w8_l0p15_f1"}
PMOS = {"XIG1": "p_w4_l0p15_f1", "XIG2": "p_w8_l0p15_f1", "XIA1": "p_w4_l0p15_f1", "XIA2": "p_w8_l0p15_f1",
        "XID": "p_w4_l0p15_f1", "XDG": "p_w2_l0p15_f1", "XDA": "p_w2_l0p15_f1", "XDG4": "p_w4_l0p15_f1",
        "XDA4": "p_w4_l0p15_f1", "XNI": "p_w8_l0p15_f1", "XII": "p_w4_l0p15_f1", "XNH": "p_w8_l0p15_f1",
        "XIH": "p_w4_l0p15_f1", "XAD": "p_w8_l0p15_f1", "XIX": "p_w4_l0p15_f1", "XRN": "pl_w8_l0p35_f1", "XRP": "p_w2_l0p15_f1"}
# Every second delay stage is flipped, gate up and drains down, so that each
# stage meets the next on one track without a join.
FLIPPED = ("XDG2", "XDG4", "XDA2", "XDA4")
size = lambda m, table: table.get(m[:4], table.get(m[:3]))
digital = [(m, size(m, PMOS if m.endswith("P") else NMOS) + ("_t" if m[:4] in FLIPPED else "")) for gate in gates for m in gate]

# The input pair is ABBA twice with a dummy at each end, next to the top
# sources and the PMOS steering devices, so that corrp and corrn stay short.
pair = [("XMID1", "nl_w2p5_l0p5_f1")] + [(f"XMI{side}{k}", "nl_w2p5_l0p5_f1") for k, side in enumerate("PNNPPNNP", 1)] + [
        ("XMID2", "nl_w2p5_l0p5_f1")]
analog = [
    ("XMPB", "p_w4p8_l0p5_f1"), ("XMPN", "p_w4p8_l0p5_f1"), ("XMCP", "pl_w5p33_l1_f1"), ("XMRP", "pl_w1p07_l1_f1"),
    ("XCD", "pl_w2_l1_f1"), ("XCM", "pl_w2_l1_f1"),
    ("XMB", "n_w4_l1_f1"), ("XMBP", "n_w4_l1_f1"), ("XMBC", "n_w4_l1_f1"), ("XMCN", "n_w2p67_l1_f1"), ("XMRN", "n_w1_l2p5_f1"),
    ("XMCT", "n_w2_l1_f1"), ("XCA", "nl_w2_l1_f1"), ("XCB", "nl_w2_l1_f1"), ("XSCR", "nl_w0p42_l0p15_f1"),
    ("XMKP", "n_w4_l1_f3"), ("XNIP", "n_w4_l1_f2"), ("XNHP", "n_w4_l1_f2"), ("XNDP", "n_w4_l1_f2"), ("XSPN", "nl_w2_l0p15_f1"),
    ("XSNN", "nl_w2_l0p15_f1"), ("XNDN", "n_w4_l1_f2"), ("XNHN", "n_w4_l1_f2"), ("XNIN", "n_w4_l1_f2"), ("XMKN", "n_w4_l1_f3"),
    ("XMTP", "n_w4_l1_f4")] + pair + [("XRDEG", "r_14p2"), ("XMTN", "n_w4_l1_f4"),
    ("XSPP", "pl_w4_l0p35_f1"), ("XSNP", "pl_w4_l0p35_f1"),
    ("XMFP", "p_w9p6_l0p5_f4"), ("XMFN", "p_w9p6_l0p5_f4"), ("XMQP", "p_w9p6_l0p5_f2"), ("XMQN", "p_w9p6_l0p5_f2"),
    ("XPIP", "pl_w8_l1_f2"), ("XPIN", "pl_w8_l1_f2"), ("XPHP", "pl_w8_l1_f2"), ("XPHN", "pl_w8_l1_f2"),
    ("XPDP", "pl_w8_l1_f2"), ("XPDN", "pl_w8_l1_f2")]

# The integration caps have a 2 pF cap on either side.
caps = [("XCVCP", "c_44p5"), ("XCVCN", "c_31p5"), ("XCIP", "c_31p5"), ("XCIN", "c_31p5"), ("XCCM", "c_31p5"),
        ("XCSP", "c_4"), ("XCSN", "c_4")] + [(f"XRCM{k}", "r_26p875") for k in range(1, 17)]

second = lineup(0, 70.0, analog)
first = lineup(0, 10.0, digital)
shift = second[0]["XNIP"][1] - first[0]["XRNIN"][1]
first = ({m: (d, x + shift, y) for m, (d, x, y) in first[0].items()}, [[a + shift, b, c + shift, d] for a, b, c, d in first[1]])
gm = Drawing("gm_int", [first, second, lineup(0, None, caps, base=up(70.0, 29) + 1.0)])
U1 = lambda k: up(10.0, k)
D1 = lambda k: down(min(y for _, _, y in first[0].values()), k)
U2 = lambda k: up(70.0, k)
D2 = lambda k: down(min(y for _, _, y in second[0].values()), k)
after = lambda m: gm.edge(m, 1)
mid = lambda m: gm.edge(m, 0)
gm.ring(min(x for _, x, _ in first[0].values()) - 2.5, D1(9.5), max(after(m) for m in first[0]) + 2.0, (U1(9) + D2(20)) / 2)

# buffers, delay chains and decode
# net, outputs, U1 track, inputs, D1 track, device whose middle joins them
ROW1 = [
    ("dumpb", ["XID1N.d", "XID1P.d"], 0, ["XID2N.g", "XID2P.g"], 2, "XID1N"),
    ("dumpt", ["XID2N.d", "XID2P.d"], 1, [], None, "XID2N"),
    ("gateb", ["XIG1N.d", "XIG1P.d"], 2, ["XIG2N.g", "XIG2P.g"], 0, "XIG1P"),
    ("gt", ["XIG2N.d", "XIG2P.d"], 3, ["XDG1N.g", "XDG1P.g", "XNI1N.g", "XNI1P.g", "XAD1N.g", "XAD1P.g"], 3, "XIG2N"),
    ("inton_b", ["XNI1N.d", "XNI2N.d", "XNI2P.d"], 3, ["XII1N.g", "XII1P.g", "XRNIN.g", "XRNIP.g"], 0, "XNI2P"),
    ("ni", ["XNI1P.d", "XNI2P.s"], 4, [], None, None),
    ("inton", ["XII1N.d", "XII1P.d"], 0, ["XRPIN.g", "XRPIP.g"], 1, "XII1N"),
    ("dumpon", ["XAD1N.d", "XAD3N.d", "XAD3P.d", "XAD4P.d"], 3, ["XIX1N.g", "XIX1P.g", "XRPDN.g", "XRPDP.g"], 2, "XAD4P"),
    ("ng1", ["XAD1N.s", "XAD2N.d"], 4, [], None, None),
    ("na1", ["XAD3N.s", "XAD4N.d"], 0, [], None, None),
    ("np1", ["XAD1P.d", "XAD2P.d", "XAD3P.s", "XAD4P.s"], 1, [], None, None),
    ("dumpon_b", ["XIX1N.d", "XIX1P.d"], 2, ["XRNDN.g", "XRNDP.g"], 0, "XIX1N"),
    ("holdon_b", ["XNH1N.d", "XNH2N.d", "XNH2P.d"], 0, ["XIH1N.g", "XIH1P.g", "XRNHN.g", "XRNHP.g"], 0, "XNH2P"),
    ("nh", ["XNH1P.d", "XNH2P.s"], 1, [], None, None),
    ("holdon", ["XIH1N.d", "XIH1P.d"], 2, ["XRPHN.g", "XRPHP.g"], 1, "XIH1N"),
    ("azt", ["XIA2N.d", "XIA2P.d"], 4, ["XDA1N.g", "XDA1P.g", "XNH1N.g", "XNH1P.g", "XAD3N.g", "XAD3P.g"], 5, "XIA2N"),
    ("azb", ["XIA1N.d", "XIA1P.d"], 0, ["XIA2N.g", "XIA2P.g"], 1, "XIA1P")]
RESETS = {"dumpb": (0, ["XSPP.g", "XSNP.g"]), "dumpt": (1, ["XSPN.g", "XSNN.g", "XSCR.g"])}
for net, outputs, out, inputs, into, driver in ROW1:
    tracks = [(U1(out), outputs)] + ([(D1(into), inputs)] if inputs else [])
    if net in RESETS:
        tracks.append((D2(RESETS[net][0]), RESETS[net][1]))
    gm.net(net, tracks, joins=[mid(driver)] if driver else [])
for net, pins, y in [
        ("gd1", ["XDG1N.d", "XDG1P.d", "XDG2N.g", "XDG2P.g"], U1(4)),
        ("gd2", ["XDG2N.d", "XDG2P.d", "XDG3N.g", "XDG3P.g"], D1(0)),
        ("gd3", ["XDG3N.d", "XDG3P.d", "XDG4N.g", "XDG4P.g"], U1(1)),
        ("gtd", ["XDG4N.d", "XDG4P.d", "XNI2N.g", "XNI2P.g", "XAD2N.g", "XAD2P.g"], D1(4)),
        ("ad1", ["XDA1N.d", "XDA1P.d", "XDA2N.g", "XDA2P.g"], U1(3)),
        ("ad2", ["XDA2N.d", "XDA2P.d", "XDA3N.g", "XDA3P.g"], D1(1)),
        ("ad3", ["XDA3N.d", "XDA3P.d", "XDA4N.g", "XDA4P.g"], U1(1)),
        ("azd", ["XDA4N.d", "XDA4P.d", "XNH2N.g", "XNH2P.g", "XAD4N.g", "XAD4P.g"], D1(6))]:
    gm.net(net, [(y, pins)])
gm.net("dump", [(D1(0), ["XID1N.g", "XID1P.g"])], label=True)
gm.net("gate", [(D1(1), ["XIG1N.g", "XIG1P.g"])], label=True)
gm.net("az", [(D1(0), ["XIA1N.g", "XIA1P.g"])], label=True)

# steering gate drivers to the steering devices
for net, driver, load, out, into in [("ngi", "XRNI", "XNI", 1, 2), ("ngh", "XRNH", "XNH", 3, 3), ("ngd", "XRND", "XND", 3, 4),
                                     ("pgi", "XRPI", "XPI", 2, 5), ("pgh", "XRPH", "XPH", 4, 6), ("pgd", "XRPD", "XPD", 4, 7)]:
    gm.net(net, [(U1(out), [f"{driver}N.d", f"{driver}P.d"]), (D2(into), [f"{load}P.g", f"{load}N.g"])], joins=[mid(driver + "N")])

# held, dump, integration and correction pairs mirrored about the middle
A = [f"XMIP{k}" for k in (1, 4, 5, 8)]
B = [f"XMIN{k}" for k in (2, 3, 6, 7)]
gm.net("hp", [(U2(0), ["XPHP.d", "XNHP.d"])], label=True)
gm.net("dp", [(U2(1), ["XPDP.d", "XNDP.d"])], label=True)
gm.net("intp", [(U2(2), ["XPIP.d", "XNIP.d", "XSPN.d", "XSPP.d", "XCIP.t", "XCSP.t"])], label=True)
# corrp and corrn keep two tracks apart because their coupling counts twice
# on the differential signal, more than their coupling to intp and intn.
gm.net("corrp", [(U2(3), ["XMFP.d", "XMQP.d", "XPIP.s", "XPHP.s", "XPDP.s"] + [f"{m}.d" for m in B])], label=True)
gm.net("corrn", [(U2(7), ["XMFN.d", "XMQN.d", "XPIN.s", "XPHN.s", "XPDN.s"] + [f"{m}.d" for m in A])], label=True)
gm.net("intn", [(U2(8), ["XPIN.d", "XNIN.d", "XSNN.d", "XSNP.d", "XCIN.t", "XCSN.t"])], label=True)
gm.net("dn", [(U2(9), ["XPDN.d", "XNDN.d"])], label=True)
gm.net("hn", [(U2(10), ["XPHN.d", "XNHN.d"])], label=True)

# transconductor
gm.net("sp", [(U2(11), ["XMTP.d", "XRDEG.p"] + [f"{m}.s" for m in A])])
gm.net("sn", [(U2(12), ["XMTN.d"] + [f"{m}.s" for m in B]), (D2(12), ["XRDEG.n"])], joins=[after("XRDEG")])
gm.net("xnp", [(U2(13), ["XMKP.d", "XNIP.s", "XNHP.s", "XNDP.s"])])
gm.net("xnn", [(U2(14), ["XMKN.d", "XNIN.s", "XNHN.s", "XNDN.s"])])
gm.net("inp", [(D2(13), [f"{m}.g" for m in A])], label=True)
gm.net("inn", [(D2(14), [f"{m}.g" for m in B])], label=True)
gm.net("vcmfb", [(D2(15), ["XMQP.g", "XMQN.g"])], label=True)

# integration common-mode loop
links = [(f"XRCM{k}.{'pn'[k % 2 == 0]}", f"XRCM{k + 1}.{'pn'[k % 2 == 0]}") for k in range(1, 16)]
gm.net("vcm", [(U2(15), ["XSPN.s", "XSPP.s", "XSNN.s", "XSNP.s", "XSCR.s", "XRCM16.n"]), (D2(16), ["XCB.g"])],
       joins=[after("XCB")], links=links, label=True)
gm.net("icm", [(U2(16), ["XCA.d", "XCM.d", "XCIP.bt", "XCIN.bt", "XCCM.t", "XRCM1.n"])])
gm.net("csn", [(U2(17), ["XSCR.d", "XCSP.bt", "XCSN.bt"]), (D2(17), ["XCA.g"])], joins=[after("XCA")])
gm.net("ct", [(U2(18), ["XMCT.d", "XCA.s", "XCB.s"])])
gm.net("cd", [(U2(19), ["XCB.d", "XCD.d"]), (D2(18), ["XCD.g", "XCM.g"])], joins=[after("XCD")])

# bias
gm.net("vcn", [(U1(5), ["XRNIP.s", "XRNHP.s", "XRNDP.s"]), (U2(20), ["XMPN.d", "XMCN.d", "XCVCN.t"]), (D2(8), ["XMCN.g", "XMRN.g"])],
       joins=[mid("XRNHP")])
gm.net("vcp", [(U1(6), ["XRPIN.s", "XRPHN.s", "XRPDN.s"]), (U2(21), ["XMBC.d", "XMCP.d", "XCVCP.t"]), (D2(9), ["XMCP.g", "XMRP.g"])],
       joins=[mid("XRPHP")])
gm.net("ib", [(U2(22), ["XMB.d"]), (D2(10), ["XMB.g", "XMBP.g", "XMBC.g", "XMTP.g", "XMTN.g", "XMKP.g", "XMKN.g", "XMCT.g"])],
       joins=[after("XMB")], label=True)
gm.net("vbp", [(U2(23), ["XMBP.d", "XMPB.d"]), (D2(11), ["XMPB.g", "XMPN.g", "XMFP.g", "XMFN.g"])], joins=[after("XMBP")])
gm.net("fref", [(U2(24), ["XMCP.s", "XMRP.d"])])
gm.net("xref", [(U2(25), ["XMCN.s", "XMRN.d"])])

# supplies
pmos1 = [m for m, d in digital if d[0] == "p"]
nmos1 = [m for m, d in digital if d[0] != "p"]
pmos2 = [m for m, d in analog if d[0] == "p"]
nmos2 = [m for m, d in analog if d[0] == "n"]
up1 = lambda m: m[:4] not in FLIPPED
gm.net("vdd", [(U1(7), [f"{m}.s" for m in pmos1 if m[:3] not in ("XRN", "XNI", "XNH", "XAD") and up1(m)]
                + ["XNI1P.s", "XNH1P.s", "XAD1P.s", "XAD2P.s"] + [f"{m}.b" for m in pmos1 if not up1(m)]),
               (D1(7), [f"{m}.b" for m in pmos1 if up1(m)] + [f"{m}.s" for m in pmos1 if not up1(m)]),
               (U2(26), [f"{m}.s" for m in ("XMPB", "XMPN", "XMRP", "XCD", "XCM", "XMFP", "XMFN", "XMQP", "XMQN")]),
               (D2(19), [f"{m}.b" for m in pmos2])], joins=[-1.0], label=True)
gm.net("vss", [(U1(8), [f"{m}.s" for m in nmos1 if m[:3] not in ("XRP", "XAD") and up1(m)]
                + ["XAD2N.s", "XAD4N.s", "RING.b"] + [f"{m}.b" for m in nmos1 if not up1(m)]),
               (D1(8), [f"{m}.b" for m in nmos1 if up1(m)] + [f"{m}.s" for m in nmos1 if not up1(m)]),
               (U2(27), [f"{m}.s" for m in ("XMB", "XMBP", "XMBC", "XMRN", "XMCT", "XMTP", "XMTN", "XMKP", "XMKN")]
                + [f"{m}.{t}" for m in ("XMID1", "XMID2") for t in "sd"] + ["XCVCN.bt", "XCVCP.bt", "XCCM.bt"]),
               (D2(20), [f"{m}.b" for m in nmos2] + ["XMID1.g", "XMID2.g"])], joins=[-2.0], label=True)
gm.write()


# int_core

core = layout.create_cell("int_core")
frames = {leaf: leaf.cell.dbbox() for leaf in (gm, servo, cmfb)}
PORTS = ["vdd", "vss", "inp", "inn", "gate", "dump", "az", "full_tail", "intp", "intn", "vcm", "ib_gm", "ib_cmfb", "ib_servo"]


def track(leaf, net, index):
    x1, x2, y = leaf.tracks[net][index]
    dx, dy = offset[leaf]
    return x1 + dx, x2 + dx, y + dy


def rect(name, x1, y1, x2, y2):
    core.shapes(LAYER[name]).insert(box(x1, y1, x2, y2))


# met3 out of both leaves to a met4 column at x, or straight across when level
def bridge(net, a, b, x=None):
    ax1, ax2, ay = track(*a)
    bx1, bx2, by = track(*b)
    if x is None:
        left, right = (ax2, bx1) if ax2 < bx1 else (bx2, ax1)
        rect("m3", left - 0.3, ay - 0.2, right + 0.3, ay + 0.2)
        return
    for x1, x2, y in ((ax1, ax2, ay), (bx1, bx2, by)):
        rect("m3", x2 if abs(x2 - x) < abs(x1 - x) else x1, y - 0.2, x, y + 0.2)
        rect("m3", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
        rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m4", x - 0.3, min(ay, by) - 0.3, x + 0.3, max(ay, by) + 0.3)
    if net in PORTS:
        core.shapes(LAYER["m4label"]).insert(db.DText(net, db.DTrans(x, (ay + by) / 2)))


# a labelled met4 pad on a leaf's track, reached by met3 past the track's end
def port(name, leaf, net, index, x):
    x1, x2, y = track(leaf, net, index)
    rect("m3", min(x, x1) - 0.35, y - 0.2, max(x, x2) + 0.35, y + 0.2)
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m4", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    core.shapes(LAYER["m4label"]).insert(db.DText(name, db.DTrans(x, y)))


# leaves, level so that the held, correction and dump pairs run straight
offset = {gm: (0, 0)}
offset[servo] = (frames[gm].right + 14.0 - frames[servo].left, gm.tracks["corrp"][0][2] - servo.tracks["corrp"][0][2])
offset[cmfb] = (frames[gm].left - 16.0 - frames[cmfb].right, gm.tracks["dp"][0][2] - cmfb.tracks["dp"][0][2])
for leaf, (dx, dy) in offset.items():
    core.insert(db.DCellInstArray(leaf.cell.cell_index(), db.DTrans(dx, dy)))

# gm_int to az_servo, the controls below the pairs
right = frames[gm].right
for net in ("hp", "corrp", "corrn", "hn"):
    bridge(net, (gm, net, 0), (servo, net, 0))
bridge("vdd", (gm, "vdd", 3), (servo, "vdd", 1), right + 3.0)
bridge("vss", (gm, "vss", 3), (servo, "vss", 1), right + 4.5)
bridge("vcm", (gm, "vcm", 1), (servo, "vcm", 0), right + 6.0)
bridge("az", (gm, "az", 0), (servo, "az", 0), right + 10.0)

# cmfb to gm_int
left = frames[gm].left
for net in ("dp", "dn"):
    bridge(net, (cmfb, net, 0), (gm, net, 0))
bridge("vcmfb", (cmfb, "vcmfb", 1), (gm, "vcmfb", 0), left - 9.0)
bridge("vcm", (cmfb, "vcm", 0), (gm, "vcm", 1), left - 10.5)
bridge("vdd", (cmfb, "vdd", 1), (gm, "vdd", 3), left - 12.0)
bridge("vss", (cmfb, "vss", 1), (gm, "vss", 3), left - 13.5)

# ports
for name, net, index, x in (("gate", "gate", 0, 3.0), ("dump", "dump", 0, 4.5), ("inp", "inp", 0, 3.0), ("inn", "inn", 0, 4.5),
                            ("ib_gm", "ib", 1, 3.0)):
    port(name, gm, net, index, left - x)

# The outputs end on their own tracks. Brought out to the left, they would
# run beside dp and dn and load the integration nodes.
for name in ("intp", "intn"):
    port(name, gm, name, 0, gm.tracks[name][0][0] - 1.0)
port("ib_cmfb", cmfb, "ib", 1, offset[cmfb][0] + frames[cmfb].left - 2.0)

# dump and full_tail reach the servo's decode under gm_int, clear of every
# track between the leaves
floor = frames[gm].bottom - 3.0
_, _, y = track(gm, "dump", 0)
rect("m4", left - 4.85, floor - 0.3, left - 4.15, y)
for x in (left - 4.5, right + 11.5):
    rect("via3", x - 0.1, floor - 0.1, x + 0.1, floor + 0.1)
rect("m3", left - 4.85, floor - 0.2, right + 11.8, floor + 0.2)
for net, x, bottom in (("dump", right + 11.5, floor), ("full_tail", right + 12.9, floor - 1.5)):
    x1, _, y = track(servo, net, 0)
    rect("m4", x - 0.35, bottom - 0.35, x + 0.35, y + 0.3)
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m3", x - 0.3, y - 0.2, x1 + 0.3, y + 0.2)
core.shapes(LAYER["m4label"]).insert(db.DText("full_tail", db.DTrans(right + 12.9, floor - 1.5)))
port("ib_servo", servo, "ib", 1, offset[servo][0] + frames[servo].left - 6.0)
core.write(f"{OUT}/int_core.gds")
