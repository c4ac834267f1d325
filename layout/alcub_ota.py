# ALCUB amplifier core (alcub_ota) drawn from the SG13G2 PCells, wired by hand
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
for sub in ("python/pycell4klayout-api/source/python", "python"):
    sys.path.insert(0, os.path.join(KLAYOUT, sub))
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUTPUT = "build/gds/alcub_ota.gds"

# sizes: finger width, length, fingers (um), as in cells/alcub_ota.spice
SIZES = {
    "m1": (2.0, 10.0, 2),    # w=4u drawn as two fingers for the ABBA pair
    "m2": (2.0, 10.0, 2),
    "m3": (8.0, 2.0, 2),
    "m4": (8.0, 2.0, 2),
    "m5": (1.0, 48.0, 8),
    "m6": (8.0, 2.0, 30),
    "m7": (1.0, 48.0, 60),
    "m7c": (1.0, 1.0, 60),
    "m8": (3.9, 1.0, 2),
    "m9": (1.0, 1.0, 2),
    "m10": (1.0, 1.0, 10),
    "m11": (4.0, 0.5, 20),
    "m12": (3.9, 1.0, 2),
    "m13": (1.0, 48.0, 2),
    "m13c": (1.0, 1.0, 2),
    "m14": (5.0, 0.3, 14),
    "m15": (1.0, 0.3, 1),
    "mc": (2.0, 0.5, 1),
    "ma": (1.0, 1.0, 1),
    "mref": (8.0, 0.5, 3),
    "mcs": (1.0, 48.0, 1),
    "mx": (1.0, 1.0, 1),
    "mxt": (1.0, 48.0, 1),
    "mxc": (1.0, 1.0, 1),
    "mwt": (2.0, 2.0, 1),
    "mwd": (1.0, 0.5, 1),
    "maw": (0.5, 0.5, 1),
    "invn": (0.5, 0.13, 1),
    "invp": (1.0, 0.13, 1),
    "sw8": (2.0, 0.5, 1),
    "park8": (0.5, 0.5, 1),
    "m8e": (3.9, 1.0, 4),
    "m9e": (1.0, 1.0, 4),
    "m10e": (1.0, 1.0, 16),
    "park1": (0.5, 0.5, 1),
    "m12e": (3.9, 1.0, 2),
    "m13e": (1.5, 24.0, 7),
    "m13ec": (1.0, 1.0, 18),
    "sw13": (4.0, 0.5, 1),
    "m15e": (1.0, 0.5, 1),
    "m14e": (1.0, 0.5, 12),
    "parkpu": (0.5, 0.5, 1),
}
CAPS = {"c1": 58.0, "c2": 11.5}  # cmim side (um)

# drain, gate, source
NETS = {
    "m5": ("tail", "VBN", "VSS"),
    "m6": ("v2", "TB", "VDD"),
    "m7": ("sink2", "VBN", "VSS"),
    "m7c": ("v2", "VBNC", "sink2"),
    "m8": ("mirror", "v2", "VDD"),
    "m9": ("mirror", "mirror", "VSS"),
    "m10": ("OUT", "mirror", "VSS"),
    "m11": ("OUT", "TB", "VDD"),
    "m12": ("boost", "v2", "VDD"),
    "m13": ("boostc", "VBN", "VSS"),
    "m13c": ("boost", "VBNC", "boostc"),
    "m14": ("OUT", "boost", "VDD"),
    "m15": ("boost", "boost", "VDD"),
    "mc": ("v2", "clamp", "excess"),  # excess on the inner column, clear of the v2 track
    "ma": ("replica", "replica", "VDD"),
    "mref": ("clamp", "clamp", "replica"),
    "mcs": ("clamp", "VBN", "VSS"),
    "mx": ("excess", "excess", "VSS"),
    "mxt": ("excess", "VBN", "VSS"),
    "mxc": ("windup", "excess", "VSS"),
    "mwt": ("windup", "VBP", "VDD"),
    "mwd": ("windup", "windup", "VDD"),
    "maw": ("TB", "windup", "VDD"),
    "invn": ("range_bar", "RANGE", "VSS"),
    "invp": ("range_bar", "RANGE", "VDD"),
    "sw8": ("g8", "range_bar", "v2"),   # v2 on the outer column, nearest the trunks
    "park8": ("g8", "RANGE", "VDD"),
    "m8e": ("mirror1", "g8", "VDD"),
    "m9e": ("mirror1", "mirror1", "VSS"),
    "m10e": ("OUT", "mirror1", "VSS"),
    "park1": ("mirror1", "range_bar", "VSS"),
    "m12e": ("pu", "g8", "VDD"),
    "m13e": ("puc", "VBN", "pus"),
    "m13ec": ("pu", "VBNC", "puc"),
    "sw13": ("pus", "RANGE", "VSS"),
    "m15e": ("pu", "pu", "VDD"),
    "m14e": ("OUT", "pu", "VDD"),
    "parkpu": ("pu", "RANGE", "VDD"),
}

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "TA", "TB", "VBN", "VBNC", "VBP", "VBPC", "RANGE"]

GRID = 0.005
TRACK = 0.3          # Metal2 track and Metal3 trunk width, below every wide-metal rule
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
GROUP_GAP = 1.0      # Activ gap between device groups in a row
DUMMY_GAP = 0.24
UNIT_GAP = 0.3       # Activ gap between upright units
ARRAY_X = 2.0
MAX_GROUP = 20
TIE_GAP = 0.8        # from a tie strip to the nearest track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("alcub_ota")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV, GATPOLY, METAL1, METAL2, METAL3 = layer(1), layer(5), layer(8), layer(10), layer(30)
METAL4, METAL5, TOPMETAL1, NWELL = layer(50), layer(67), layer(126), layer(31)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def um(value):
    return f"{round(value, 4):g}u"


pcell_cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            sys.exit(f"alcub_ota: PCell {name} {params} drew nothing")
        pcell_cache[key] = cell
    return pcell_cache[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def via(x, y, bottom, top_layer, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                vn_columns=columns, vn_rows=rows), x, y)


# connection points per net, gathered while drawing and joined at the trunks or a spine
tracks = {}       # (y, net) -> x of every connection on the track
placed = {}       # device -> x of its group
trunk_points = {}  # net -> y values where a track or strap meets the trunk

# The mirror node's pole sits just above the light-load loop, so its tracks stay inside
# the rows and meet on a short Metal3 spine instead of running out to a trunk. The two
# anti-windup nodes are joined the same way.
LOCAL = ["mirror", "excess", "windup"]


def on_track(net, x, y):
    tracks.setdefault((snap(y), net), []).append(x)


# device groups

def standard(device, kind, up=None):
    finger_w, length, fingers = SIZES[device]
    drain, gate, source = NETS[device]
    columns = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    group = dict(device=device, kind=kind, finger_w=finger_w, length=length,
                 columns=columns, gates=[gate] * fingers)
    if up is not None:
        group["up"] = set(up)
    return group


def pair():
    # ABBA between two dummies. The dummies stand apart at the least Activ gap with
    # every terminal on VSS, so they add nothing to TA or tail and LVS drops them.
    finger_w, length, fingers = SIZES["m1"]
    assert SIZES["m2"] == SIZES["m1"] and fingers == 2
    dummy = dict(kind="nmos", finger_w=finger_w, length=length,
                 columns=["VSS", "VSS"], gates=["VSS"], gap=DUMMY_GAP)
    core = dict(kind="nmos", finger_w=finger_w, length=length,
                columns=["TA", "tail", "TB", "tail", "TA"],
                gates=["INN", "INP", "INP", "INN"], gap=DUMMY_GAP)
    return [dummy, core, dict(dummy)]


def loads():
    # ABBA on shared VDD columns, all gates on TA
    finger_w, length, fingers = SIZES["m3"]
    assert SIZES["m4"] == SIZES["m3"] and fingers == 2
    return dict(kind="pmos", finger_w=finger_w, length=length,
                columns=["TA", "VDD", "TB", "VDD", "TA"],
                gates=["TA"] * 4)


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def diode_nets(group):
    # A column on one of its own gate nets goes up to the gate track, which saves a track
    # below the row. Below 0.6 um its via would stand too close to the gate vias (M1.b).
    return set(group["gates"]) if group["length"] >= 0.6 else set()


def up_nets(group):
    return group.get("up", diode_nets(group))


def outer_last(nets, outer):
    return [n for n in nets if n not in outer] + [n for n in nets if n in outer]


def draw_row(y, groups, x_left=None, record=None, outer=(), extra_sd=(), tracks_out=None,
             shared=None):
    """Place one row of groups from y upwards, flush with the trunk side or from x_left;
    return the row's top. A net in shared takes the track of the net it names, which must
    lie wholly beside it."""
    record = record or on_track
    shared = shared or {}
    sd_nets = ordered([n for g in groups for n in g["columns"] if n not in up_nets(g)]
                      + list(extra_sd))
    gate_nets = ordered(n for g in groups for n in g["gates"] + sorted(up_nets(g) - set(g["gates"])))
    sd_nets, gate_nets = outer_last(sd_nets, outer), outer_last(gate_nets, outer)
    sd_nets = [n for n in sd_nets if n not in shared]
    gate_nets = [n for n in gate_nets if n not in shared]
    tallest = max(g["finger_w"] for g in groups)
    y_activ = y + 0.15 + 0.8 + (len(sd_nets) - 1) * TRACK_PITCH
    sd_track = {net: y_activ - 0.8 - k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    gate_track = {net: y_activ + tallest + 1.0 + k * TRACK_PITCH
                  for k, net in enumerate(gate_nets)}
    for net, host in shared.items():
        for channel in (sd_track, gate_track):
            if host in channel:
                channel[net] = channel[host]
    if tracks_out is not None:
        tracks_out.update(sd=sd_track, gate=gate_track)

    x = width - row_length(groups) if x_left is None else x_left
    for group in groups:
        if "device" in group:
            placed[group["device"]] = x
        pitch = group["length"] + 0.38
        fingers = len(group["gates"])
        finger_w = group["finger_w"]
        place(pcell(group["kind"], w=um(finger_w * fingers), l=um(group["length"]), ng=fingers),
              x, y_activ)

        # Short gates get their contact higher, clear of the column metal (M1.b).
        lift = 0.1 if group["length"] < 0.3 else 0.0
        yp = y_activ + finger_w + 0.23 + lift
        gate_x = [x + 0.34 + group["length"] / 2 + j * pitch for j in range(fingers)]

        for i, net in enumerate(group["columns"]):
            xc = x + 0.15 + i * pitch
            if net in up_nets(group):
                yt = gate_track[net]
                rect(METAL1, xc - 0.08, y_activ + finger_w - 0.1, xc + 0.08, yt + 0.105)
                if net in group["gates"] and group["length"] < 0.6:
                    # short diode: join the column to its gate on Metal1, no via of its own
                    xg = min((gate_x[j] for j in range(fingers) if group["gates"][j] == net),
                             key=lambda g: abs(g - xc))
                    rect(METAL1, min(xc, xg) - 0.08, yt - 0.105, max(xc, xg) + 0.08, yt + 0.105)
                    continue
            else:
                yt = sd_track[net]
                rect(METAL1, xc - 0.08, yt - 0.105, xc + 0.08, y_activ + 0.1)
            via(xc, yt, "Metal1", "Metal2")
            record(net, xc, yt)

        for j, net in enumerate(group["gates"]):
            xg = gate_x[j]
            yt = gate_track[net]
            if lift:
                rect(GATPOLY, xg - group["length"] / 2, y_activ + finger_w + 0.1,
                     xg + group["length"] / 2, yp)
            via(xg, yp, "GatPoly", "Metal1")
            rect(METAL1, xg - 0.08, yp - 0.08, xg + 0.08, yt + 0.105)
            via(xg, yt, "Metal1", "Metal2")
            record(net, xg, yt)

        x += fingers * pitch + 0.3 + group.get("gap", GROUP_GAP)

    return max(gate_track.values()) + 0.15


def groups_of_units(devices):
    # A tie follows every 20 units at most, which keeps each N+ area within LU.b.
    groups = []
    for device in devices:
        left = SIZES[device][2]
        while left > 0:
            groups.append((device, min(left, MAX_GROUP)))
            left -= MAX_GROUP
    return groups


def draw_upright_units(y, devices):
    """Long-channel units turned upright side by side, a substrate tie after each group,
    sources down to the tie strip below and drains up to a channel of tracks; return the
    channel's top."""
    gate = NETS[devices[0]][1]
    finger_w, length, _ = SIZES[devices[0]]
    assert all(NETS[d][1:] == (gate, "VSS") and SIZES[d][:2] == (finger_w, length)
               for d in devices)
    unit = pcell("nmos", w=um(finger_w), l=um(length), ng=1)
    tie = pcell("ptap1", w="0.78u", l=um(length + 0.68))
    activ_top = length + 0.68
    y0 = y + 0.6
    drain_nets = ordered(NETS[d][0] for d in devices)
    track = {net: y0 + activ_top + 0.8 + k * TRACK_PITCH
             for k, net in enumerate(drain_nets + [gate])}

    def tie_at(x_tie):
        place(tie, x_tie, y0)
        rect(METAL1, x_tie + 0.14, y - 0.2, x_tie + 0.64, y0 + 1.0)

    tie_at(ARRAY_X - 1.6)
    x = ARRAY_X
    for device, count in groups_of_units(devices):
        x_start = x
        for _ in range(count):
            top.insert(db.DCellInstArray(unit.cell_index(),
                                         db.DTrans(db.DTrans.R90, db.DVector(snap(x + finger_w), snap(y0)))))
            x += finger_w + UNIT_GAP
        x_stop = x - UNIT_GAP

        # drains
        drain = NETS[device][0]
        rect(METAL1, x_start, y0 + activ_top - 0.23, x_stop, y0 + activ_top - 0.07)
        x_mid = (x_start + x_stop) / 2
        rect(METAL1, x_mid - 0.08, y0 + activ_top - 0.23, x_mid + 0.08, track[drain] + 0.105)
        via(x_mid, track[drain], "Metal1", "Metal2")
        on_track(drain, x_mid, track[drain])

        # the group's gate, contacted beyond its last unit
        rect(GATPOLY, x_start - 0.18, y0 + 0.34, x_stop + 0.7, y0 + 0.34 + length)
        x_contact = x_stop + 0.53
        y_contact = y0 + 0.34 + length / 2
        via(x_contact, y_contact, "GatPoly", "Metal1")
        rect(METAL1, x_contact - 0.08, y_contact - 0.08, x_contact + 0.08, track[gate] + 0.105)
        via(x_contact, track[gate], "Metal1", "Metal2")
        on_track(gate, x_contact, track[gate])

        tie_at(x_stop + 1.5)
        x = x_stop + 1.5 + 0.78 + 0.82
    x_end = x - 0.82

    rect(METAL1, ARRAY_X - 1.6, y - 0.2, x_end, y0 + 0.23)  # sources
    return max(track.values()) + 0.15


def array_width(devices):
    units = sum(SIZES[d][2] for d in devices)
    return ARRAY_X + units * (SIZES[devices[0]][0] + UNIT_GAP) \
        + len(groups_of_units(devices)) * (1.5 + 0.78 + 0.82 - UNIT_GAP) - 0.82


def row_length(groups):
    return sum(len(g["gates"]) * (g["length"] + 0.38) + 0.3 + g.get("gap", GROUP_GAP)
               for g in groups) - groups[-1].get("gap", GROUP_GAP)


strips = []  # (net, y bottom, y top) of each tie strip's Metal1


def tie_strip(kind, y, length, x=0.0, into=None):
    """A ptap1 or ntap1 strip under the rows, its Metal1 run out to the supply trunk."""
    into = strips if into is None else into
    if kind == "ptap1":
        place(pcell("ptap1", w=um(length), l="0.78u"), x, y)
        into.append(("VSS", y + 0.09, y + 0.69))
        return y + 0.78
    place(pcell("ntap1", w=um(length), l="1u"), x, y)
    into.append(("VDD", y + 0.03, y + 0.97))
    return y + 1.0


# rows
units = ["m5", "m7", "m13", "mcs"]
# The mirror row sits right under the PMOS row that holds M8, so the mirror spine runs
# only across the tie strips between them. The anti-windup NMOS mirror fills the row left
# of M9, under MC, with MXT's 48 um unit lying flat between the row's tie strips. VBN,
# excess and the mirror node share one track end to end, and windup shares OUT's.
nmos_rows = [
    [standard("m7c", "nmos"), standard("m13c", "nmos")],
    pair(),
    [standard("mxt", "nmos", up=["excess"]), standard("mx", "nmos"), standard("mxc", "nmos"),
     standard("m9", "nmos"), standard("m10", "nmos")],
]
mirror_lanes = {}
nmos_options = [{}, {}, dict(shared={"VBN": "mirror", "excess": "mirror", "windup": "OUT"},
                             tracks_out=mirror_lanes)]
# The boost node's tracks keep away from v2 and the mirror node. With M12 and M15 beside M8,
# 10 fF from each turned M14 on late after a rising step. MWT, MWD and MAW stand left of the
# loads, so MAW's drain lands on the loads' TB track and windup shares TA's gate track.
pmos_rows = [
    [standard("mwt", "pmos", up=["windup"]), standard("mwd", "pmos", up=["windup"]),
     standard("maw", "pmos"), loads(), standard("ma", "pmos"), standard("mref", "pmos"),
     standard("mc", "pmos"), standard("m8", "pmos")],
    [standard("m6", "pmos"), standard("m11", "pmos"), standard("m12", "pmos")],
    [standard("m14", "pmos"), standard("m15", "pmos")],
]
pmos_options = [dict(outer=["excess", "mirror"], shared={"windup": "TA"}), {}, {}]
width = snap(max([row_length(r) for r in nmos_rows + pmos_rows] + [array_width(units)]))

# NMOS between substrate tie strips, which keeps every N+ area well inside LU.b
y = tie_strip("ptap1", 0.0, width)
y = draw_upright_units(y, units)
y = tie_strip("ptap1", y + TIE_GAP, width)
for groups, options in zip(nmos_rows, nmos_options):
    y = draw_row(y + TIE_GAP, groups, **options)
    y = tie_strip("ptap1", y + TIE_GAP, width)

# PMOS rows in one NWell, between NWell tie strips
well_bottom = y + 1.5
y = tie_strip("ntap1", well_bottom + 0.5, width)
for groups, options in zip(pmos_rows, pmos_options):
    y = draw_row(y + TIE_GAP, groups, **options)
    y = tie_strip("ntap1", y + TIE_GAP, width)
well_top = y + 0.5
rect(NWELL, -0.5, well_bottom, width + 0.5, well_top)
rows_top = well_top

# MXT's VBN
# MXT takes VBN from the units' gate track on a spine left of the rows, so no VBN track
# runs over M9 and M10 beside the mirror node.
y_lane = snap(mirror_lanes["gate"]["VBN"])
y_units = max(y for (y, name) in tracks if name == "VBN" and y < y_lane)
x_feed = placed["m7c"] - 2.0
xs = tracks.pop((y_lane, "VBN"))
rect(METAL2, x_feed - 0.3, y_lane - TRACK / 2, max(xs) + 0.3, y_lane + TRACK / 2)
via(x_feed, y_lane, "Metal2", "Metal3")
via(x_feed, y_units, "Metal2", "Metal3")
rect(METAL3, x_feed - TRACK / 2, y_units - 0.15, x_feed + TRACK / 2, y_lane + 0.15)
on_track("VBN", x_feed, y_units)

# trunks
# One vertical Metal3 trunk for each net that is not local, right of the rows. The capacitor
# nets come last, nearest the capacitors, at a wider pitch for their tall via stacks. The
# boost trunk runs between the two supply trunks as a shield.
order = ["VSS", "boost", "VDD", "VBN", "VBNC", "VBP", "VBPC", "RANGE", "INP", "INN", "tail",
         "sink2", "boostc", "replica", "clamp", "TA", "v2", "OUT", "TB"]
trunk_x = {}
x = width + 1.5
for net in order:
    trunk_x[net] = snap(x)
    x += TRUNK_PITCH if net not in ("TA", "v2", "OUT") else 2.0
trunks_right = x


for (y_track, net), xs in tracks.items():
    if net in LOCAL:
        continue
    rect(METAL2, min(xs) - 0.3, y_track - TRACK / 2, trunk_x[net] + 0.15, y_track + TRACK / 2)
    via(trunk_x[net], y_track, "Metal2", "Metal3")
    trunk_points.setdefault(net, []).append(y_track)


def local_net(net, track_points, x_spine=None):
    """Join a local net's tracks on a short Metal3 spine, placed where the tracks overlap,
    else midway between them, unless x_spine is given. A net on one track needs none."""
    spans = {y_track: xs for (y_track, name), xs in track_points.items() if name == net}
    if len(spans) == 1 and x_spine is None:
        (y_track, xs), = spans.items()
        rect(METAL2, min(xs) - 0.3, y_track - TRACK / 2, max(xs) + 0.3, y_track + TRACK / 2)
        return
    if x_spine is None:
        low = max(min(xs) for xs in spans.values())
        high = min(max(xs) for xs in spans.values())
        x_spine = snap((low + high) / 2)
    for y_track, xs in spans.items():
        rect(METAL2, min(xs + [x_spine]) - 0.3, y_track - TRACK / 2,
             max(xs + [x_spine]) + 0.3, y_track + TRACK / 2)
        via(x_spine, y_track, "Metal2", "Metal3")
    rect(METAL3, x_spine - TRACK / 2, min(spans) - 0.15, x_spine + TRACK / 2, max(spans) + 0.15)


# excess climbs between MX and MXC to MC's track, and windup between MWD and MAW, left of
# the TB track, so neither crosses a track of v2, TB or the mirror node.
spines = {"excess": placed["mxc"] - GROUP_GAP / 2, "windup": placed["maw"] - GROUP_GAP / 2}
for net in LOCAL:
    local_net(net, tracks, spines.get(net))

for net, y_bottom, y_top in strips:
    rect(METAL1, width - 0.5, y_bottom, trunk_x[net] + 0.3, y_top)
    via(trunk_x[net], (y_bottom + y_top) / 2, "Metal1", "Metal3")
    rect(METAL2, trunk_x[net] - 0.15, y_bottom, trunk_x[net] + 0.15, y_top)  # M2.d area
    trunk_points.setdefault(net, []).append((y_bottom + y_top) / 2)

# compensation capacitors, top plate (TopMetal1) on TB as in the schematic
x_cap = trunks_right + 2.0
c1, c2 = CAPS["c1"], CAPS["c2"]
c1_y = 0.6
c2_y = c1_y + c1 + 0.6 + 2.0 + 0.6
place(pcell("cmim", w=um(c1), l=um(c1)), x_cap + 0.6, c1_y)
place(pcell("cmim", w=um(c2), l=um(c2)), x_cap + 0.6, c2_y)


def bottom_plate_strap(net, y_strap):
    via(trunk_x[net], y_strap, "Metal3", "Metal5", 2, 2)
    rect(METAL5, trunk_x[net] - 0.5, y_strap - 0.5, x_cap + 1.0, y_strap + 0.5)
    trunk_points.setdefault(net, []).append(y_strap)


def top_plate_strap(net, y_strap, x_plate):
    via(trunk_x[net], y_strap, "Metal3", "TopMetal1", 2, 2)
    rect(TOPMETAL1, trunk_x[net] - 0.82, y_strap - 0.82, x_plate + 2.0, y_strap + 0.82)
    trunk_points.setdefault(net, []).append(y_strap)


bottom_plate_strap("OUT", c1_y + 10.0)
top_plate_strap("TB", c1_y + c1 / 2, x_cap + 0.6 + 0.56)
bottom_plate_strap("v2", c2_y + 1.5)
top_plate_strap("TB", c2_y + c2 - 3.0, x_cap + 0.6 + 0.56)

# range 1 slice
# The slice stands on its own above CC2, right of the trunks, where the bounding box was
# empty. Its nets stay inside it, so nothing of range 1 runs beside v2, TB, the mirror node
# or boost. Each link to a trunk climbs to Metal4 at the slice's left edge, because Metal2
# there is taken by the rows' tracks.
x_block = trunks_right + 1.0
x_edge = x_block + 0.5       # Metal2-to-Metal4 vias of the links
x_ground = x_block + 1.15    # VSS bus
x_bar = x_block + 2.0        # range_bar spine, left of every device
x_slice = x_block + 3.0
slice_tracks = {}
slice_strips = []
SLICE_LOCAL = ["mirror1", "g8", "pu", "range_bar", "puc", "pus"]


def on_slice_track(net, x, y):
    slice_tracks.setdefault((snap(y), net), []).append(x)


def link(net, y, bottom="Metal2"):
    """From the slice's left edge to the net's trunk on Metal4."""
    via(x_edge, y, bottom, "Metal4")
    area_layers = [METAL3] if bottom == "Metal2" else [METAL2, METAL3]
    for area_layer in area_layers:  # the stack's own pads are below the least area
        rect(area_layer, x_edge - 0.6, y - 0.15, x_edge + 0.15, y + 0.15)
    rect(METAL4, trunk_x[net] - 0.15, y - 0.15, x_edge + 0.15, y + 0.15)
    via(trunk_x[net], y, "Metal3", "Metal4")
    trunk_points.setdefault(net, []).append(y)


slice_rows = [
    [standard("invn", "nmos"), standard("park1", "nmos", up=["mirror1"]),
     standard("m9e", "nmos"), standard("m10e", "nmos")],
    [standard("sw8", "pmos", up=["g8"]), standard("invp", "pmos"), standard("park8", "pmos", up=["g8"]),
     standard("m8e", "pmos"), standard("m12e", "pmos", up=["pu"]), standard("m15e", "pmos", up=["pu"]),
     standard("m14e", "pmos"), standard("parkpu", "pmos", up=["pu"])],
    [standard("m13ec", "nmos"), standard("sw13", "nmos")],
]
slice_end = x_slice + max(row_length(r) for r in slice_rows)
strip_length = slice_end - x_block


def slice_row(y, groups, **options):
    return draw_row(y, groups, x_left=x_slice, record=on_slice_track, **options)


# slice rows
# mirror1 runs between the lower NMOS row and M8e, and pu between the PMOS row and M13ec
# above it, each on the tracks that face the other row. M13e's gate takes VBN from the
# lowest track, which keeps the VBN trunk short.
y = tie_strip("ptap1", c2_y + c2 + 1.2, strip_length, x_block, slice_strips)
mirror_row = {}
y = slice_row(y + TIE_GAP, slice_rows[0], outer=["mirror1", "VBN"], extra_sd=["VBN"],
              tracks_out=mirror_row)
y = tie_strip("ptap1", y + TIE_GAP, strip_length, x_block, slice_strips)
slice_well_bottom = y + 1.5
y = tie_strip("ntap1", slice_well_bottom + 0.5, strip_length, x_block, slice_strips)
y = slice_row(y + TIE_GAP, slice_rows[1], outer=["mirror1", "pu"])
y = tie_strip("ntap1", y + TIE_GAP, strip_length, x_block, slice_strips)
slice_well_top = y + 0.5
rect(NWELL, x_block - 0.5, slice_well_bottom, slice_end + 0.5, slice_well_top)
y = tie_strip("ptap1", slice_well_top + 1.5, strip_length, x_block, slice_strips)
y_sink_row = y + TIE_GAP
sink_row = {}
y = slice_row(y_sink_row, slice_rows[2], outer=["pu"], tracks_out=sink_row)
tie_strip("ptap1", y + TIE_GAP, strip_length, x_block, slice_strips)

# M13e: long units upright beside the rows, drains up to puc, sources on a strap that a
# Metal3 spine lifts to pus
finger_w, length, count = SIZES["m13e"]
unit = pcell("nmos", w=um(finger_w), l=um(length), ng=1)
tie = pcell("ptap1", w="0.78u", l=um(length + 0.68))
activ_top = length + 0.68
y0 = y_sink_row - 0.3 - activ_top
track = sink_row["sd"]
x_start = slice_end + 3.0
x_stop = x_start + count * (finger_w + UNIT_GAP) - UNIT_GAP
for k in range(count):
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(
        db.DTrans.R90, db.DVector(snap(x_start + k * (finger_w + UNIT_GAP) + finger_w), snap(y0)))))
for x_tie in (x_start - 1.6, x_stop + 1.5):
    place(tie, x_tie, y0)
    rect(METAL1, x_tie + 0.31, y0 + activ_top - 0.5, x_tie + 0.47, track["VSS"] + 0.105)
    via(x_tie + 0.39, track["VSS"], "Metal1", "Metal2")
    on_slice_track("VSS", x_tie + 0.39, track["VSS"])

x_mid = snap((x_start + x_stop) / 2)
rect(METAL1, x_start, y0 + activ_top - 0.23, x_stop, y0 + activ_top - 0.07)
rect(METAL1, x_mid - 0.08, y0 + activ_top - 0.23, x_mid + 0.08, track["puc"] + 0.105)
via(x_mid, track["puc"], "Metal1", "Metal2")
on_slice_track("puc", x_mid, track["puc"])

rect(METAL1, x_start, y0 - 0.4, x_stop, y0 + 0.23)
x_pus = snap(x_mid + finger_w + UNIT_GAP)
via(x_pus, y0 - 0.1, "Metal1", "Metal3")
rect(METAL2, x_pus - 0.15, y0 - 0.4, x_pus + 0.15, y0 + 0.2)
rect(METAL3, x_pus - 0.15, y0 - 0.25, x_pus + 0.15, track["pus"] + 0.15)
via(x_pus, track["pus"], "Metal2", "Metal3")
on_slice_track("pus", x_pus, track["pus"])

rect(GATPOLY, x_start - 0.18, y0 + 0.34, x_stop + 0.7, y0 + 0.34 + length)
x_contact = x_stop + 0.53
y_contact = y0 + 0.34 + 0.15
y_vbn = mirror_row["sd"]["VBN"]
via(x_contact, y_contact, "GatPoly", "Metal1")
rect(METAL1, x_contact - 0.08, y_vbn - 0.105, x_contact + 0.08, y_contact + 0.08)
via(x_contact, y_vbn, "Metal1", "Metal2")
on_slice_track("VBN", x_contact, y_vbn)

# slice wiring
# Every VSS connection meets on one bus, linked at the lowest strip below the top of the
# VSS trunk. Linked one by one, they stretched that trunk 30 um up beside boost.
ground = []
for (y_track, net), xs in slice_tracks.items():
    if net in SLICE_LOCAL:
        continue
    if net == "VSS":
        rect(METAL2, x_ground - 0.15, y_track - TRACK / 2, max(xs) + 0.3, y_track + TRACK / 2)
        via(x_ground, y_track, "Metal2", "Metal3")
        ground.append(y_track)
        continue
    rect(METAL2, x_edge - 0.15, y_track - TRACK / 2, max(xs) + 0.3, y_track + TRACK / 2)
    link(net, y_track)
for net in SLICE_LOCAL:
    local_net(net, slice_tracks, x_bar if net == "range_bar" else None)
for net, y_bottom, y_top in slice_strips:
    y_strip = (y_bottom + y_top) / 2
    if net == "VSS":
        via(x_ground, y_strip, "Metal1", "Metal3")
        rect(METAL2, x_ground - 0.3, y_strip - 0.15, x_ground + 0.45, y_strip + 0.15)
        ground.append(y_strip)
    else:
        link(net, y_strip, "Metal1")
rect(METAL3, x_ground - TRACK / 2, min(ground) - 0.15, x_ground + TRACK / 2, max(ground) + 0.15)
via(x_ground, min(ground), "Metal3", "Metal4")
rect(METAL4, trunk_x["VSS"] - 0.15, min(ground) - 0.15, x_ground + 0.15, min(ground) + 0.15)
via(trunk_x["VSS"], min(ground), "Metal3", "Metal4")
trunk_points["VSS"].append(min(ground))

# trunks and port labels
# A port that nothing inside uses still gets a labelled piece of trunk.
unused = [net for net in order if net not in trunk_points]
for k, net in enumerate(unused):
    if net not in PORTS:
        sys.exit(f"alcub_ota: net {net} has no connection")
    trunk_points[net] = [rows_top - 3.5 - 2.0 * k, rows_top - 2.0 - 2.0 * k]

for net in order:
    points = trunk_points[net]
    y_low, y_high = min(points), max(points)
    if y_high - y_low < 1.0:
        y_high = y_low + 1.0
    rect(METAL3, trunk_x[net] - TRACK / 2, y_low - 0.15, trunk_x[net] + TRACK / 2, y_high + 0.15)
    if net in PORTS:
        top.shapes(layer(30, 25)).insert(db.DText(net, db.DTrans(trunk_x[net], snap(y_high))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
box = top.dbbox()
print(f"alcub_ota: {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, "
      f"{box.width() * box.height():.0f} um2")

if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(OUTPUT)
    view.max_hier()

    # marker layers off
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        if properties.source_layer in (32, 40, 51, 63):
            properties.visible = False
            view.set_layer_properties(entry, properties)
        entry.next()

    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 1000, 620)
