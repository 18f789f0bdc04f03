# Pulse combiner: device rows from ip/combiner.sp, Metal3 channels between the rows
import itertools
import os

import klayout.db as db

from draw import device, metal, pin

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "combiner.sp")
RAILS = ["vdd", "vss"]
PORTS = ["kick_up_b", "kick_down", "amp1", "amp0", "vbn", "vbp", "tank", "vdd", "vss"]
UNITS = "1234"

# Rows from the bottom. A flipped row has its gates below and its sources and drains above,
# so the three lower rows pass each kick upwards through one channel per stage: the gating
# inputs in channel 0, the first gates' outputs in channel 1, the switch gates in channel 2 and
# the tank with the source nodes in channel 3. Each group is P or N devices behind one tap.
# The kick-input gates sit at the outer ends of the first row's groups, so no push node faces a
# pull node across a device gap.
UNIT_ROWS = [
    [("p", ["xup{u}_1p", "xup{u}_2p", "xdn{u}_2p", "xdn{u}_1p"]),
     ("n", ["xup{u}_2n", "xup{u}_1n", "xdn{u}_2n", "xdn{u}_1n"])],
    [("p", ["xup{u}_3p", "xdn{u}_3p"]),
     ("n", ["xup{u}_3n", "xdn{u}_3n"])],
]

# Source halves go 1 2 3 4 4 3 2 1 between dummies, so every unit shares the row's centroid.
CENTROID = [u + "a" for u in UNITS] + [u + "b" for u in reversed(UNITS)]
ROWS = [
    (True, "unit", 0),
    (True, "unit", 1),
    (True, [("p", [f"xpsw{u}" for u in UNITS]), ("n", [f"xnsw{u}" for u in UNITS])]),
    (False, [("p", ["dummy"] + [f"xpsrc{c}" for c in CENTROID] + ["dummy"]),
             ("n", ["dummy"] + [f"xnsrc{c}" for c in CENTROID] + ["dummy"])]),
    (False, [("p", [g.format(u=u) for u in UNITS for g in ("xtgpp{u}", "xoffp{u}", "xtgnp{u}")]),
             ("n", [g.format(u=u) for u in UNITS for g in ("xtgpn{u}", "xtgnn{u}", "xoffn{u}")])]),
    (False, [("p", ["xp_nor1", "xp_nor0", "xp_sel1", "xp_inv3", "xp_sel3", "xp_nand1", "xp_nand0", "xp_sel4"]),
             ("n", ["xn_nor1", "xn_nor0", "xn_sel1", "xn_inv3", "xn_sel3", "xn_nand1", "xn_nand0", "xn_sel4"])]),
]
CAP_ROWS = [[f"xcp{u}" for u in UNITS], [f"xcn{u}" for u in UNITS]]

# The code selects reach from the decoder at the top down to the gating row at the bottom.
# Their spines go in the field left of the rows with the rails, away from the kick chains.
FIELD_NETS = RAILS + ["sel1", "sel1_b", "sel3", "sel3_b", "sel4", "sel4_b"]

# The source nodes meet the switches and the sources from both sides of one channel. A short
# spine gives each a track on either side, so their stubs cannot cross.
SOURCE_NODES = [f"{side}{u}" for side in "pn" for u in UNITS]

# The kick inputs and the tank run the width of the block. Each gets a track of its own with an
# empty track on either side, because neighbouring tracks at the minimum space added about 13 fF
# apiece and coupled the two kicks into each other.
ISOLATED = ["kick_up_b", "kick_down", "tank"]

# A push net and a pull net never take neighbouring tracks where their spans overlap, and the
# static code selects lie between the two kick inputs. The chains' edges meet in one order for
# data 1 and in the other for data 0, so coupling between them acts as a load that depends on the
# data bit. About 32 fF of it put the polarity lag at -5 ps at ss_hot.
CHAIN_MARGIN = 1000


def chain_of(net):
    if net == "kick_up_b" or net.startswith("up"):
        return "push"
    if net == "kick_down" or net.startswith("down"):
        return "pull"
    return None

# grid in nm
PITCH = 500
WIRE = 260
VIA = 190
DEVICE_GAP = 600
SOURCE_GAP = 1100     # leaves each source's gate stub room to clear its neighbours
TAP = 1000
TAP_EVERY = 12000
WELL_GAP = 2000       # P group to N group: 1.3 um of well overhang and the well to active space
CAP_PITCH = 17000
SLIDE = 900
TRACK_GAP = 500
MIN_CHANNEL = 2400
FULL = 10 ** 9        # a track end that no other net can follow


def um(text):
    scale = {"u": 1000, "n": 1}
    return round(float(text[:-1]) * scale[text[-1]])


def read_schematic():
    devices = {}
    for line in open(SCHEMATIC):
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        names = [w for w in words if "=" not in w]
        if names[-1] == "cap_cmim":
            devices[names[0]] = ("cmim", names[1:3], params)
        else:
            devices[names[0]] = (names[5][-4:], names[1:5], params)

    # Each source is drawn as two halves, which LVS merges back into the schematic's device.
    for name in [n for n in devices if n[2:5] == "src"]:
        model, nets, params = devices[name]
        fingers = int(params.get("ng", "1"))
        half = dict(params, w=f"{um(params['w']) / 2000:g}u", ng=str(fingers // 2))
        devices[name + "a"] = devices[name + "b"] = (model, nets, half)
    return devices


def net_of(key):
    return key.split("|")[0]


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def draw(layout):
    """Tries small horizontal shifts of the upper rows until no stubs collide."""
    cells = {}
    for shift3, shift4, shift5 in itertools.product((0, 340, 680), (0, 340, 680), (0, 340, 680)):
        offsets = {3: shift3, 4: shift4, 5: shift5}
        top = layout.create_cell("combiner")
        try:
            return draw_rows(layout, top, cells, offsets)
        except Collision:
            layout.delete_cell(top.cell_index())
    raise RuntimeError("no row shifts found that keep the stubs apart")


class Collision(RuntimeError):
    pass


def draw_rows(layout, top, cells, offsets):
    lay = {name: layout.layer(*ln) for name, ln in {
        "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "via1": (19, 0),
        "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0)}.items()}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        lay[name] = metal(layout, name)
    devices = read_schematic()

    def tap_cell(kind):
        if kind not in cells:
            cells[kind] = device(layout, "ntap1" if kind == "p" else "ptap1", w="1u", l="1u")
        return cells[kind]

    def pcell(name, kind):
        model, nets, params = devices[name]
        if model != ("pmos" if kind == "p" else "nmos"):
            raise RuntimeError(f"{name} is {model}, placed in a {kind} group")
        key = (model, params["w"], params["l"], params.get("ng", "1"))
        if key not in cells:
            cells[key] = device(layout, model, w=params["w"], l=params["l"], ng=params.get("ng", "1"))
        return cells[key]

    def template(index, name, kind):
        """The device that a dummy copies: the first real one of its group's kind."""
        if name != "dummy":
            return name
        return next(n for _, n, k in placements[index] if k == kind and n not in ("tap", "dummy"))

    def group_items(kind, names, x, gap=DEVICE_GAP):
        """Tap then devices from x; returns the items and the group's right end."""
        items = []
        last_tap = None
        for name in names:
            if last_tap is None or x - last_tap > TAP_EVERY:
                items.append((x, "tap", kind))
                last_tap = x
                x += TAP + gap
            cell = pcell(names[1] if name == "dummy" else name, kind)
            items.append((x, name, kind))
            x += cell.bbox().right + gap
        return items, x - gap

    # Unit columns: the P groups of both unit rows line up, and so do the N groups.
    p_width = max(group_items("p", [n.format(u="1") for n in row[0][1]], 0)[1] for row in UNIT_ROWS)
    n_width = max(group_items("n", [n.format(u="1") for n in row[1][1]], 0)[1] for row in UNIT_ROWS)
    column = p_width + WELL_GAP + n_width + WELL_GAP
    chain_width = len(UNITS) * column - WELL_GAP

    placements = []
    for flipped, groups, *which in ROWS:
        items = []
        if groups == "unit":
            row = UNIT_ROWS[which[0]]
            for k, u in enumerate(UNITS):
                x = k * column
                items += group_items("p", [n.format(u=u) for n in row[0][1]], x)[0]
                items += group_items("n", [n.format(u=u) for n in row[1][1]], x + p_width + WELL_GAP)[0]
        else:
            x = 0
            for kind, names in groups:
                group, x = group_items(kind, names, x, SOURCE_GAP if "dummy" in names else DEVICE_GAP)
                items += group
                x += WELL_GAP
            shift = max(0, (chain_width - x + WELL_GAP) // 2) // 10 * 10 + offsets.get(len(placements), 0)
            items = [(x + shift, name, kind) for x, name, kind in items]
        placements.append(items)

    # Terminals. A row takes its sources and drains into the channel on one side and its gates
    # into the channel on the other. Channel i lies below row i.
    below = [[] for _ in range(len(ROWS) + 1)]    # terminals that enter a channel from the row below
    above = [[] for _ in range(len(ROWS) + 1)]    # and from the row above
    row_height = []
    bars = []
    for index, (flipped, *_) in enumerate(ROWS):
        height = 1300
        for x, name, kind in placements[index]:
            if name != "tap":
                params = devices[template(index, name, kind)][2]
                height = max(height, um(params["w"]) // int(params.get("ng", "1")) + 600)
        row_height.append(height)

        def flip(y, height=height, flipped=flipped):
            return height - y if flipped else y

        terminals = below[index + 1] if flipped else above[index]
        gates = above[index] if flipped else below[index + 1]
        for x, name, kind in placements[index]:
            rail = "vdd" if kind == "p" else "vss"
            if name == "tap":
                terminals.append((x + TAP // 2, flip(TAP // 2), rail, "tap"))
                continue
            source = template(index, name, kind)
            cell = pcell(source, kind)
            model, nets, params = devices[source]
            if name == "dummy":
                nets = [rail] * 4
            finger = um(params["w"]) // int(params.get("ng", "1"))
            strips = sorted({(s.box.left, s.box.right) for s in cell.shapes(lay["Metal1"]).each()})
            fingers = sorted({(s.box.left, s.box.right) for s in cell.shapes(lay["poly"]).each()})

            # source and drain strips alternate, drain second
            for k, (left, right) in enumerate(strips):
                terminals.append((x + (left + right) // 2, flip(145), nets[0] if k % 2 else nets[2], "strip"))
            first = x + (fingers[0][0] + fingers[0][1]) // 2
            last = x + (fingers[-1][0] + fingers[-1][1]) // 2
            bars.append((index, len(gates), first, last, x, finger, fingers, flip))
            gates.append(((first + last) // 2, flip(finger + 330), nets[1], "gate"))

    # Spines: rails and code selects in the field on the left, other nets met in more than one
    # channel next to their own devices. Capacitor rows count as levels above the channels.
    channels = {}
    for index in range(len(ROWS) + 1):
        for x, y, net, what in below[index] + above[index]:
            channels.setdefault(net, set()).add(index)
    level = len(ROWS) + 1
    for row in CAP_ROWS:
        for name in row:
            for net in devices[name][1]:
                channels.setdefault(net, set()).add(level)
        level += 1
    field = [n for n in FIELD_NETS if n in channels]
    spine_x = {net: -2000 - k * PITCH for k, net in enumerate(reversed(field))}
    placed = [(spine_x[net], min(channels[net]), max(channels[net])) for net in field]
    for net, used in sorted(channels.items()):
        if net in spine_x or (len(used) < 2 and net not in SOURCE_NODES):
            continue
        xs = sorted(t[0] for index in range(len(ROWS) + 1) for t in below[index] + above[index] if t[2] == net)
        target = xs[len(xs) // 2] // PITCH * PITCH
        for step in range(400):
            x = target + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if all(abs(x - other) >= WIRE + 210 or min(used) > high or max(used) < low
                   for other, low, high in placed):
                break
        else:
            raise RuntimeError(f"no room for the spine of {net}")
        spine_x[net] = x
        placed.append((x, min(used), max(used)))

    # Tracks. In each channel, nets from the row below take the lowest tracks, nets met from
    # both sides the middle ones and nets from the row above the top ones, so stubs from
    # opposite sides never cross. A net with a spine that comes from both sides gets a track
    # on each side instead. Within each group, nets whose spans do not overlap share a track.
    track_of = {}
    channel_tracks = []
    for index in range(len(ROWS) + 1):
        split = {t[2] for t in below[index]} & {t[2] for t in above[index]} & set(spine_x)
        below[index] = [(x, y, net + "|below" if net in split else net, what) for x, y, net, what in below[index]]
        above[index] = [(x, y, net + "|above" if net in split else net, what) for x, y, net, what in above[index]]
        spans = {}
        for x, y, key, what in below[index] + above[index]:
            pad = SLIDE if what == "gate" else 0
            left, right = spans.get(key, (x, x))
            spans[key] = (min(left, x - pad), max(right, x + pad))
        for key in spans:
            if net_of(key) in spine_x:
                left, right = spans[key]
                spans[key] = (min(left, spine_x[net_of(key)]), max(right, spine_x[net_of(key)]))
        lower = {t[2] for t in below[index]}
        upper = {t[2] for t in above[index]}
        occupants = []    # per track: left end, right end and chain of each net on it

        def fits(k, left, right):
            return all(other_right + 600 + TRACK_GAP + WIRE <= left or right + 600 + TRACK_GAP + WIRE <= other_left
                       for other_left, other_right, _ in occupants[k])

        def faces_other_chain(k, left, right, chain):
            return chain is not None and any(
                other not in (None, chain) and other_left < right + CHAIN_MARGIN and left < other_right + CHAIN_MARGIN
                for j in (k - 1, k + 1) if 0 <= j < len(occupants) for other_left, other_right, other in occupants[j])

        for group in (lower - upper, lower & upper, upper - lower):
            # the group starts with the chain already on the track below it
            first = len(occupants)
            below_chains = {chain for *_, chain in occupants[-1]} if occupants else set()
            rank = {"pull": 0, None: 1, "push": 2} if "pull" in below_chains else {"push": 0, None: 1, "pull": 2}
            for key in sorted(group, key=lambda n: (rank[chain_of(net_of(n))], n not in ISOLATED, spans[n][0], n)):
                left, right = spans[key]
                chain = chain_of(net_of(key))
                if key in ISOLATED:
                    occupants += [[(-FULL, FULL, None)], [(-FULL, FULL, chain)], [(-FULL, FULL, None)]]
                    k = len(occupants) - 2
                else:
                    k = first
                    while (k < len(occupants) and not fits(k, left, right)) or faces_other_chain(k, left, right, chain):
                        k += 1
                    while len(occupants) <= k:
                        occupants.append([])
                    occupants[k].append((left, right, chain))
                track_of[(index, key)] = k
        channel_tracks.append(len(occupants))

    # vertical placement
    tracks = {}
    row_y = []
    y = 0
    for index in range(len(ROWS) + 1):
        for (channel, net), k in track_of.items():
            if channel == index:
                tracks[(index, net)] = y + PITCH + k * PITCH
        y += max((channel_tracks[index] + 2) * PITCH + 400, MIN_CHANNEL)
        if index < len(ROWS):
            row_y.append(y)
            y += row_height[index]
    rows_top = [row_y[i] + row_height[i] for i in range(len(ROWS))]
    for index, (flipped, *_) in enumerate(ROWS):
        terminals = below[index + 1] if flipped else above[index]
        gates = above[index] if flipped else below[index + 1]
        for group in (terminals, gates):
            group[:] = [(x, y + row_y[index], net, what) for x, y, net, what in group]

    # devices, taps and wells
    wells = db.Region()
    for index, (flipped, *_) in enumerate(ROWS):
        height = row_height[index]
        group_start = None
        for position, (x, name, kind) in enumerate(placements[index]):
            if name == "tap":
                cell = tap_cell(kind)
                y = row_y[index] + (height - TAP if flipped else 0)
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
            else:
                source = template(index, name, kind)
                cell = pcell(source, kind)
                if flipped:
                    trans = db.Trans(db.Trans.M0, x, row_y[index] + height)
                else:
                    trans = db.Trans(x, row_y[index])
                top.insert(db.CellInstArray(cell.cell_index(), trans))

            # One plain well rectangle for each P group. The deck grows buried n-layer inside a
            # wide NWell, 1 um in from its edge, and that must swallow the taps' own nBuLay whole.
            if kind == "p" and group_start is None:
                group_start = x
            last = position + 1 == len(placements[index]) or placements[index][position + 1][2] != kind
            if kind == "p" and last:
                right = x + (TAP if name == "tap" else pcell(source, kind).bbox().right)
                low, high = -1300, max(height, 2400)
                if flipped:
                    low, high = height - high, height + 1300
                wells.insert(db.Box(group_start - 1300, row_y[index] + low, right + 1300, row_y[index] + high))
                group_start = None

    # Wells closer than their spacing rule are joined: they all sit on vdd.
    wells.merged_semantics = True
    top.shapes(lay["nwell"]).insert(wells.sized(400).sized(-400))

    for index in range(len(ROWS) + 1):
        for x, y, net, what in below[index] + above[index]:
            if what != "gate":
                if what == "strip":
                    square(top, lay["Metal1"], x, y, 290)
                square(top, lay["via1"], x, y, VIA)

    # A gate stub may slide along its bar, up to 0.6 um past the gates, to clear the
    # source and drain stubs that come into the same channel.
    def clear(channel, x, y, net, others):
        low, high = sorted((y, tracks[(channel, net)]))
        for other_x, other_y, other_net, what in others:
            other_low, other_high = sorted((other_y, tracks[(channel, other_net)]))
            if other_net != net and abs(other_x - x) < WIRE + 210 and \
                    low < other_high + 500 and other_low < high + 500:
                return False
        return True

    for index, position, first, last, x, finger, fingers, flip in bars:
        flipped = ROWS[index][0]
        channel = index if flipped else index + 1
        gates = above[index] if flipped else below[index + 1]
        centre, bar_y, net, what = gates[position]
        others = [t for t in below[channel] + above[channel] if t[3] != "gate"] + gates[:position]
        for shift in (0, 300, -300, 600, -600, 900, -900):
            if (first - 600 <= centre + shift <= last + 600 and
                    clear(channel, centre + shift, bar_y, net, others)):
                break
        else:
            raise Collision(f"no clear place for the gate stub of {net}")
        gate_x = centre + shift
        gates[position] = (gate_x, bar_y, net, what)

        # gate bar beyond the finger ends, one contact per finger
        y0 = row_y[index]
        box(top, lay["poly"], min(first - 150, x + fingers[0][0]), y0 + flip(finger + 150),
            max(last + 150, x + fingers[-1][1]), y0 + flip(finger + 480))
        for left, right in fingers:
            square(top, lay["cont"], x + (left + right) // 2, bar_y, 160)
        box(top, lay["Metal1"], min(first, gate_x) - 180, bar_y - 130, max(last, gate_x) + 180, bar_y + 130)
        square(top, lay["via1"], gate_x, bar_y, VIA)

    # stubs from each terminal to its track
    stubs = []
    vias = {}
    for index in range(len(ROWS) + 1):
        for x, y, net, what in below[index] + above[index]:
            track_y = tracks[(index, net)]
            stubs.append((x, min(y, track_y) - 145, max(y, track_y) + 145, net))
            box(top, lay["Metal2"], x - WIRE // 2, min(y, track_y) - 145, x + WIRE // 2, max(y, track_y) + 145)

            # A stub from the other side can land next to this one. Both then share one via.
            near = [v for v in vias.get((index, net), []) if abs(v - x) < WIRE + 210]
            if near:
                box(top, lay["Metal2"], near[0], track_y - 145, x, track_y + 145)
            else:
                square(top, lay["via2"], x, track_y, VIA)
                vias.setdefault((index, net), []).append(x)
    for k, a in enumerate(stubs):
        for b in stubs[k + 1:]:
            if a[3] != b[3] and abs(a[0] - b[0]) < WIRE + 210:
                if a[1] < b[2] + 210 and b[1] < a[2] + 210:
                    raise Collision(f"stubs of {a[3]} and {b[3]} collide at x={a[0]}, {b[0]}")

    spine_ends = {}
    track_box = {}
    for (index, key), y in tracks.items():
        net = net_of(key)
        xs = [s[0] for s in below[index] + above[index] if s[2] == key]
        if net in spine_x:
            xs.append(spine_x[net])
            square(top, lay["via3"], spine_x[net], y, VIA)
            spine_ends.setdefault(net, []).append(y)
        left, right = min(xs) - 145, max(xs) + 145
        if right - left < 600:
            left, right = (left + right) // 20 * 10 - 300, (left + right) // 20 * 10 + 300
        box(top, lay["Metal3"], left, y - WIRE // 2, right, y + WIRE // 2)
        track_box.setdefault(net, db.Box(left, y - WIRE // 2, right, y + WIRE // 2))

    # Hold capacitors go above the rows. The bottom plates of a row share one Metal5 bar
    # and each top plate comes down in TopMetal1 to its own Metal5 track.
    cap_y = rows_top[-1] + max((channel_tracks[-1] + 2) * PITCH + 400, MIN_CHANNEL) + 1500
    cap_left = max(0, (chain_width - (len(UNITS) - 1) * CAP_PITCH - 15000) // 2) // 10 * 10
    for row in CAP_ROWS:
        plates = [devices[name][1][0] for name in row]
        track = {net: cap_y + k * 1500 for k, net in enumerate(plates)}
        bar_y = cap_y + len(plates) * 1500
        plate_y = bar_y + 1000
        rail = devices[row[0]][1][1]
        for k, name in enumerate(row):
            w, l = devices[name][2]["w"], devices[name][2]["l"]
            cap = device(layout, "cmim", w=w, l=l)
            cx = cap_left + k * CAP_PITCH
            top.insert(db.CellInstArray(cap.cell_index(), db.Trans(cx, plate_y)))
            middle = cx + um(w) // 2
            net_y = track[plates[k]]
            box(top, lay["TopMetal1"], middle - 900, net_y - 900, middle + 900, plate_y)
            square(top, lay["topvia1"], middle, net_y, 420)
        right = cap_left + (len(row) - 1) * CAP_PITCH + um(devices[row[-1]][2]["w"]) + 600
        box(top, lay["Metal5"], spine_x[rail] - 300, bar_y - 400, right, plate_y)
        square(top, lay["via4"], spine_x[rail], bar_y, VIA)
        spine_ends[rail].append(bar_y)
        for net, y in track.items():
            box(top, lay["Metal5"], min(spine_x[net] - 300, cap_left), y - 400, max(right, spine_x[net] + 300), y + 400)
            square(top, lay["via4"], spine_x[net], y, VIA)
            spine_ends[net].append(y)
        cap_y = plate_y + um(l) + 3000

    # spines, and port labels on the spine's top end or on the left end of the port's track
    for net, x in spine_x.items():
        ys = spine_ends[net]
        box(top, lay["Metal4"], x - WIRE // 2, min(ys) - 145, x + WIRE // 2, max(ys) + 145)
        if net in PORTS:
            pin(top, "Metal4", db.Box(x - WIRE // 2, max(ys) - 145, x + WIRE // 2, max(ys) + 145), net)
    for net in PORTS:
        if net not in spine_x:
            track = track_box[net]
            pin(top, "Metal3", db.Box(track.left, track.bottom, track.left + 600, track.top), net)
    return top
