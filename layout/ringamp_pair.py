# Ringamp pair layout, drawn from circuits/ringamp.spice and circuits/ringamp_pair.spice
import os
import re

import klayout.db as db

SCHEMATIC = 'circuits/ringamp.spice'
PAIR = 'circuits/ringamp_pair.spice'
OUTPUT = globals().get('out', 'build/gds/ringamp_pair.gds')

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)
METAL4, TOPMETAL1 = (50, 0), (126, 0)

# geometry in nm
GAP = 420            # active to active inside a row
# The two sides' copies of a net run on neighbouring tracks over the same span. Track and trunk
# pitches of 0.72 um instead of 0.48 um cut the pair's wiring capacitance by about 15%, and
# trunks at 0.96 um took another 3% off.
TRACK = 720
TRUNK = 960
ROW_WIDTH = 40000    # target length of a device row
RING = 400
MARGIN = 1000        # ring to row contents
MIN_FINGER = 150
# Halves of wide devices get more fingers than the schematic's ng, which LVS merges, so that
# no row is taller than a 4 um finger.
MAX_FINGER = 4000
INTERNAL = {'V1', 'CP', 'CN', 'GN', 'G2N'}
# Floating nodes lie between shields on the NMOS rail, tracks and trunks next to a floating node
# hold only a quiet net or nothing, and the two sides' V1 never lie side by side.
FLOATING = {'GN', 'G2N', 'IN'}
QUIET = {'VCM', 'VBN', 'VBP', 'VB1N', 'VB1P', 'VDD', 'VSS'}
APART = {'V1'}
CAP_GAP = 2000       # MIM to MIM, leaves the top plates 1.64 um apart
PLATE = 600          # Metal5 enclosure of MIM in the cmim PCell
SHIELD = 1000        # Metal4 shield beyond the bottom plates
CLEARANCE = 600      # shield to the plate stacks' Metal4


def nm(value):
    scale = {'': 1e9, 'm': 1e6, 'u': 1e3, 'n': 1.0, 'p': 1e-3}
    number, suffix = re.fullmatch(r'([0-9.eE+-]+?)([munp]?)', value.lower()).groups()
    return int(round(float(number) * scale[suffix]))


def read_subckt(path, name):
    text = open(path).read().replace('\n+', ' ')
    match = re.search(r'^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends' % name, text, re.M | re.S | re.I)
    if not match:
        raise SystemExit('%s: no subcircuit %s' % (path, name))
    body = [line.split('$')[0].split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [words for words in body if words and words[0][0] in 'xX']


# schematic
ports, lines = read_subckt(SCHEMATIC, 'ringamp')
devices, capacitors = [], []
for words in lines:
    params = dict(word.split('=') for word in words if '=' in word)
    nets = [word for word in words[1:] if '=' not in word]
    if nets[-1] == 'cparasitic':
        continue
    if nets[-1] == 'cap_cmim' and len(nets) == 3:
        capacitors.append({'name': words[0], 'nets': nets[:2], 'w': nm(params['w']), 'l': nm(params['l'])})
        continue
    if nets[-1] not in ('sg13_lv_nmos', 'sg13_lv_pmos') or len(nets) != 5:
        raise SystemExit('%s: %s is not drawn by this script' % (words[0], nets[-1]))
    devices.append({'name': words[0], 'nets': nets[:4], 'kind': nets[4][-4:],
                    'w': nm(params['w']), 'l': nm(params['l']), 'ng': int(params.get('ng', 1))})

pair_ports, instances = read_subckt(PAIR, 'ringamp_pair')
sides = []
for words in instances:
    mapping = dict(zip(ports, words[1:-1]))
    sides.append(lambda net, mapping=mapping, prefix=words[0]: mapping.get(net, prefix + '.' + net))
rail = {'nmos': sides[0]('VSS'), 'pmos': sides[0]('VDD')}
floating = {side(net) for side in sides for net in FLOATING}
twins = {side(net): other(net) for net in FLOATING for side, other in (sides, sides[::-1])}
quiet = {side(net) for side in sides for net in QUIET}
apart = [{side(net) for side in sides} for net in APART]


def neighbours(net, other):
    if net in floating and other not in quiet or other in floating and net not in quiet:
        return False
    return not any(net != other and {net, other} <= group for group in apart)

for device in devices:
    if device['nets'][3] != {'nmos': 'VSS', 'pmos': 'VDD'}[device['kind']]:
        raise SystemExit('%s: bulk must be the rail of its well' % device['name'])

# PCells, one variant at a time
layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('ringamp_pair')
variants = {}


def pcell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in variants:
        cell = layout.create_cell(kind, 'SG13_dev', {'w': '%gu' % (width / 1000), 'l': '%gu' % (length / 1000),
                                                    'ng': fingers})
        if cell is None:
            raise SystemExit('PCell %s not found in SG13_dev' % kind)

        def shapes(layer):
            boxes = {shape.bbox().to_s(): shape.bbox() for shape in cell.shapes(layout.layer(*layer)).each()}
            return sorted(boxes.values(), key=lambda box: box.left)

        variants[key] = {'key': key, 'cell': cell, 'active': cell.bbox_per_layer(layout.layer(*ACTIV)),
                         'strips': shapes(METAL1), 'gates': shapes(GATPOLY)}
    return variants[key]


def fixed_cell(name, params):
    key = (name,) + tuple(sorted(params.items()))
    if key not in variants:
        variants[key] = layout.create_cell(name, 'SG13_dev', params)
        if variants[key] is None:
            raise SystemExit('PCell %s not found in SG13_dev' % name)
    return variants[key]


def split(width, fingers):
    """half width and fingers for the common centroid, or None when a half would be too narrow"""
    counts = [count for count in range(1, 2 * fingers + 1)
              if width % (20 * count) == 0 and width // 2 // count >= MIN_FINGER]
    short = [count for count in counts if width // 2 // count <= MAX_FINGER]
    if short:
        return width // 2, min(short)
    return (width // 2, max(counts)) if counts else None


# ABBA groups; a device whose half falls under the minimum finger is placed AB
groups = {'nmos': [], 'pmos': []}
for device in devices:
    half = split(device['w'], device['ng'])
    width, fingers = half or (device['w'], device['ng'])
    if width % (10 * fingers):
        raise SystemExit('%s: finger width is no multiple of 10 nm' % device['name'])
    members = []
    for side in ([0, 1, 1, 0] if half else [0, 1]):
        d, g, s = (sides[side](net) for net in device['nets'][:3])
        members.append({'variant': pcell(device['kind'], width, device['l'], fingers), 'gate': g, 'source': s,
                        'drain': d, 'nets': set(device['nets'][:3])})
    groups[device['kind']].append(members)


def dummy(like):
    kind, width, length, fingers = like['variant']['key']
    tie = rail[kind]
    return {'variant': pcell(kind, width // fingers, length, 1), 'gate': tie, 'source': tie, 'drain': tie}


def width_of(member):
    return member['variant']['active'].right


def chain(row):
    """groups in a row, each next to the one it shares the most internal nets with"""
    left = list(row)
    ordered = [max(left, key=lambda members: len(members[0]['nets'] & INTERNAL))]
    left.remove(ordered[0])
    while left:
        last = ordered[-1][0]['nets']
        following = max(left, key=lambda members: (len(members[0]['nets'] & last & INTERNAL),
                                                   len(members[0]['nets'] & last - {'VDD', 'VSS'})))
        ordered.append(following)
        left.remove(following)
    return [member for members in ordered for member in members]


# rows: groups on the internal nets next to the other kind's block, dummies at both ends
rows = []
for kind in ('nmos', 'pmos'):
    ordered = sorted(groups[kind], key=lambda members: (-len(members[0]['nets'] & INTERNAL),
                                                        -members[0]['variant']['active'].height()))
    total = sum(width_of(m) + GAP for members in ordered for m in members)
    limit = max(total / max(1, round(total / ROW_WIDTH)), max(sum(width_of(m) + GAP for m in g) for g in ordered))
    row, length = [], 0
    for members in ordered:
        size = sum(width_of(m) + GAP for m in members)
        if row and length + size > limit * 1.05:
            rows.append((kind, chain(row)))
            row, length = [], 0
        row.append(members)
        length += size
    rows.append((kind, chain(row)))
    if kind == 'nmos':
        rows.reverse()
rows = [(kind, [dummy(row[0])] + row + [dummy(row[-1])]) for kind, row in rows]

# x placement and terminals
channels = []        # per row: gate channel below, source and drain channel above
for kind, row in rows:
    x = 0
    below, above = {}, {}
    for member in row:
        member['x'] = x
        variant = member['variant']
        gates = variant['gates']
        member['gate_x'] = x + (gates[0].left + gates[-1].right) // 10 * 5
        below.setdefault(member['gate'], []).append(member['gate_x'])
        for number, strip in enumerate(variant['strips']):
            net = member['source'] if number % 2 == 0 else member['drain']
            above.setdefault(net, []).append(x + strip.center().x)
        x += width_of(member) + GAP
    channels += [below, above]
cell_width = max(member['x'] + width_of(member) for kind, row in rows for member in row)

# Metal3 trunks for nets in more than one channel, for every port and for every capacitor plate
points = {}
for channel in channels:
    for net, xs in channel.items():
        points.setdefault(net, []).append(xs)
medians = {}
for net, groups_of_net in points.items():
    xs = sorted(x for group in groups_of_net for x in group)
    medians[net] = xs[len(xs) // 2]

# capacitors in one row over the gap between the NMOS and PMOS blocks
# All four plate nets cross that gap on their trunks, so the plates take no route of their own.
# The row is a mirror image about its middle (side P on the left, N on the right, the first
# capacitor innermost), and the trunks of a plate and its twin are chosen together so that
# both nets get the same length of track.
pairs = []
for capacitor in capacitors:
    members = []
    for side in sides:
        plus, minus = (side(net) for net in capacitor['nets'])
        if plus not in medians or minus not in medians:
            raise SystemExit('%s: a plate net has no device in the layout' % capacitor['name'])
        members.append({'cell': fixed_cell('cmim', {'w': '%gu' % (capacitor['w'] / 1000),
                                                     'l': '%gu' % (capacitor['l'] / 1000)}),
                        'w': capacitor['w'], 'l': capacitor['l'], 'plus': plus, 'minus': minus,
                        'wanted': (medians[plus] + medians[minus]) / 2})
    pairs.append(members)
plates = [members[0] for members in reversed(pairs)] + [members[1] for members in pairs]
row_width = sum(member['w'] for member in plates) + CAP_GAP * max(0, len(plates) - 1)
center = int(round(sum(member['wanted'] for member in plates) / max(1, len(plates)) / TRUNK)) * TRUNK
x = center - row_width // 2
for member in plates:
    member['x'] = int(round(x / 10)) * 10
    x += member['w'] + CAP_GAP

trunks = {}
# Metal3 lines on the NMOS rail in the slots on both sides of every floating trunk, so that a
# floating net's trunk sees the same shield on both sides of the pair instead of whatever trunk
# its median put next to it.
shields = {}


def fits(net, slot):
    taken = {x // TRUNK: other for other, x in trunks.items()}
    taken.update({side: rail['nmos'] for side in shields})
    if slot in taken or not all(neighbours(net, taken[side]) for side in (slot - 1, slot + 1) if side in taken):
        return False
    if net in floating:
        return all(side not in taken or side in shields for side in (slot - 1, slot + 1))
    return True


def place(net, slot):
    trunks[net] = slot * TRUNK
    if net in floating:
        for side in (slot - 1, slot + 1):
            shields.setdefault(side, set()).add(net)


def track_length(net, slot):
    return sum(max(xs + [slot * TRUNK]) - min(xs + [slot * TRUNK]) for xs in points[net])


def remove(net):
    slot = trunks.pop(net) // TRUNK
    for side in (slot - 1, slot + 1):
        if side in shields:
            shields[side].discard(net)
            if not shields[side]:
                del shields[side]


def place_twins(first, second):
    """the two slots, each over its own plate, that give both nets the most equal track length"""
    choices = []
    for slot in first['slots']:
        if not fits(first['net'], slot):
            continue
        place(first['net'], slot)
        for other in second['slots']:
            if fits(second['net'], other):
                lengths = track_length(first['net'], slot), track_length(second['net'], other)
                choices.append((abs(lengths[0] - lengths[1]) + 0.2 * sum(lengths), slot, other))
        remove(first['net'])
    if not choices:
        raise SystemExit('no trunk slots for %s and %s' % (first['net'], second['net']))
    score, slot, other = min(choices)
    place(first['net'], slot)
    place(second['net'], other)
    return slot, other


for members in pairs:
    # the top plate's stack keeps its TopMetal1 pad over its own capacitor and its Metal5 pad clear of the plate's
    bottoms = [{'net': member['minus'], 'slots': range((member['x'] - PLATE + 350) // TRUNK + 1,
                                                       (member['x'] + member['w'] + PLATE - 350) // TRUNK + 1)}
               for member in members]
    chosen = place_twins(*bottoms)
    # the pad lies inside the PCell's TopMetal1, which is inset from the MIM
    tops = []
    for member, slot in zip(members, chosen):
        plate = member['cell'].bbox_per_layer(layout.layer(*TOPMETAL1))
        left, right = member['x'] + plate.left, member['x'] + plate.right
        tops.append({'net': member['plus'], 'slots': [other for other in range((left + 820) // TRUNK + 1,
                                                                               (right - 820) // TRUNK + 1)
                                                      if abs(other - slot) >= 2]})
    place_twins(*tops)

for net in sorted(points, key=lambda n: (n not in pair_ports, n)):
    if net in trunks or len(points[net]) < 2 and net not in pair_ports:
        continue
    wanted = round(medians[net] / TRUNK)
    free = [slot for slot in range(cell_width // TRUNK + 8) if fits(net, slot)]
    if not free:
        raise SystemExit('no room for the Metal3 trunk of %s' % net)
    place(net, min(free, key=lambda slot: (abs(slot - wanted), slot)))
missing = [net for net in pair_ports if net not in trunks]
if missing:
    raise SystemExit('ports with no device in the layout: %s' % ' '.join(missing))

# tracks by left edge, one track for each net of a channel
assigned = []
for channel in channels:
    spans = []
    for net, xs in channel.items():
        xs = xs + ([trunks[net]] if net in trunks else [])
        left, right = (min(xs) - 200) // 10 * 10, -((-max(xs) - 200) // 10 * 10)
        if right - left < 800:
            left, right = (left + right) // 20 * 10 - 400, (left + right) // 20 * 10 + 400
        spans.append((left, right, net))
    # In an A B B A group side A's gate and terminals reach further than side B's, so a floating
    # net's track and its twin's both take the span of the two together.
    reach = {net: (left, right) for left, right, net in spans}
    for index, (left, right, net) in enumerate(spans):
        if twins.get(net) in reach:
            other = reach[twins[net]]
            spans[index] = (min(left, other[0]), max(right, other[1]), net)
    used, tracks, guards = [], {}, []

    def free(track, left, right):
        return track >= len(used) or not any(end + 260 > left and start < right + 260
                                             for start, end, other in used[track])

    def clear(track, left, right, net):
        if not free(track, left, right):
            return False
        return all(neighbours(net, other) for side in (track - 1, track + 1) if 0 <= side < len(used)
                   for start, end, other in used[side] if end > left and start < right)

    # A floating net's track lies between two rail tracks over its whole span. They reach on to
    # the Metal3 shields beside its trunk, which tie them to the rail.
    for left, right, net in sorted(spans):
        if net in floating:
            wide = (min(left, trunks[net] - TRUNK - 300), max(right, trunks[net] + TRUNK + 300))
            track = next(t for t in range(1, len(used) + 3)
                         if free(t, left, right) and free(t - 1, *wide) and free(t + 1, *wide))
        else:
            track = next(t for t in range(len(used) + 2) if clear(t, left, right, net))
        while len(used) <= track + (1 if net in floating else 0):
            used.append([])
        used[track].append((left, right, net))
        tracks[net] = (track, left, right)
        if net in floating:
            for side in (track - 1, track + 1):
                used[side].append(wide + (rail['nmos'],))
                guards.append((side, wide, trunks[net]))
    assigned.append((tracks, len(used), guards))


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.Box(int(left), int(bottom), int(right), int(top_edge)))


def via(layer, x, y):
    box(layer, x - 95, y - 95, x + 95, y + 95)


# rows from the bottom: gate channel, gate bars, devices, source and drain channel
y = 0
trunk_ys = {}
shield_ys = {}
rail_tracks = []
blocks = {'nmos': [], 'pmos': []}
strips = {'nmos': [], 'pmos': []}
for index, (kind, row) in enumerate(rows):
    lower, upper = assigned[2 * index], assigned[2 * index + 1]
    if index and kind != rows[index - 1][0]:
        y += 2 * MARGIN + 2 * RING + 2000
    gate_channel = y
    base = gate_channel + lower[1] * TRACK + 900
    height = max(member['variant']['active'].height() for member in row)
    drain_channel = base + max(strip.top for m in row for strip in m['variant']['strips']) + 400
    blocks[kind].append((y, drain_channel + upper[1] * TRACK))

    for (tracks, count, guards), start in ((lower, gate_channel), (upper, drain_channel)):
        for track, (left, right), trunk in guards:
            level = start + track * TRACK + TRACK // 2
            box(METAL2, left, level - 100, right, level + 100)
            for x in (trunk - TRUNK, trunk + TRUNK):
                via(VIA2, x, level)
                shield_ys.setdefault(x // TRUNK, []).append(level)
        for net, (track, left, right) in tracks.items():
            level = start + track * TRACK + TRACK // 2
            box(METAL2, left, level - 100, right, level + 100)
            if net in trunks:
                via(VIA2, trunks[net], level)
                trunk_ys.setdefault(net, []).append(level)
            if net == rail['nmos']:
                rail_tracks.append((level, left, right))

    for member in row:
        variant = member['variant']
        top.insert(db.CellInstArray(variant['cell'].cell_index(), db.Trans(member['x'], base)))

        # gate bar, contact and stub
        gates = variant['gates']
        bar_top = base + variant['active'].bottom - 200
        bar_bottom = bar_top - 320
        center = member['gate_x']
        box(GATPOLY, member['x'] + gates[0].left, bar_bottom, member['x'] + gates[-1].right, bar_top)
        box(GATPOLY, center - 150, bar_bottom, center + 150, bar_top)
        for gate in gates:
            box(GATPOLY, member['x'] + gate.left, bar_bottom, member['x'] + gate.right, base + gate.bottom)
        box(CONT, center - 80, bar_bottom + 80, center + 80, bar_bottom + 240)
        box(METAL1, center - 105, bar_bottom + 30, center + 105, bar_bottom + 290)
        level = gate_channel + lower[0][member['gate']][0] * TRACK + TRACK // 2
        box(METAL1, center - 80, level, center + 80, bar_bottom + 100)
        box(METAL1, center - 105, level - 145, center + 105, level + 145)
        via(VIA1, center, level)

        # source and drain stubs
        for number, strip in enumerate(variant['strips']):
            net = member['source'] if number % 2 == 0 else member['drain']
            x = member['x'] + strip.center().x
            level = drain_channel + upper[0][net][0] * TRACK + TRACK // 2
            box(METAL1, x - 80, base + strip.top - 100, x + 80, level)
            box(METAL1, x - 105, level - 145, x + 105, level + 145)
            via(VIA1, x, level)

    # one implant over the row, so that the PCells' own pSD boxes leave no gaps
    if kind == 'pmos':
        box(PSD, -180, base - 700, row[-1]['x'] + width_of(row[-1]) + 180, base + height + 300)
    y = blocks[kind][-1][1]

    # a tap strip between two rows of one kind keeps every device within the latch-up distance of a tie
    if index + 1 < len(rows) and rows[index + 1][0] == kind:
        strips[kind].append(y + 400)
        y += 800 + RING


def tap(left, bottom, right, top_edge, kind):
    box(ACTIV, left, bottom, right, top_edge)
    box(METAL1, left, bottom, right, top_edge)
    if kind == 'nmos':
        box(PSD, left - 150, bottom - 150, right + 150, top_edge + 150)
    along = max(right - left, top_edge - bottom)
    count = (along - 400) // 400 + 1
    for k in range(count):
        offset = (along - (count - 1) * 400) // 10 * 5 + k * 400
        if right - left > top_edge - bottom:
            x, y = left + offset, (bottom + top_edge) // 2
        else:
            x, y = (left + right) // 2, bottom + offset
        box(CONT, x - 80, y - 80, x + 80, y + 80)


# guard rings, substrate ties around the NMOS rows and an n-well ring around the PMOS rows
left, right = -MARGIN, cell_width + MARGIN
for kind in ('nmos', 'pmos'):
    bottom, top_edge = blocks[kind][0][0] - MARGIN, blocks[kind][-1][1] + MARGIN
    tap(left - RING, bottom - RING, right + RING, bottom, kind)
    tap(left - RING, top_edge, right + RING, top_edge + RING, kind)
    tap(left - RING, bottom, left, top_edge, kind)
    tap(right, bottom, right + RING, top_edge, kind)
    for level in strips[kind]:
        tap(left, level, right, level + RING, kind)
    if kind == 'pmos':
        box(NWELL, left - RING - 400, bottom - RING - 400, right + RING + 400, top_edge + RING + 400)

    # the rail lands on the ring side that faces the other block
    net = rail[kind]
    level = top_edge + RING // 2 if kind == 'nmos' else bottom - RING // 2
    box(METAL2, trunks[net] - 200, level - 200, trunks[net] + 200, level + 200)
    via(VIA1, trunks[net], level)
    via(VIA2, trunks[net], level)
    trunk_ys[net].append(level)

# capacitors with their plate via stacks, Metal3 up to Metal5 for the bottom plate and to TopMetal1 for the top
middle = (blocks['nmos'][-1][1] + blocks['pmos'][0][0]) // 2
lower_stack = fixed_cell('via_stack', {'b_layer': 'Metal3', 't_layer': 'Metal5'})
upper_stack = fixed_cell('via_stack', {'b_layer': 'Metal3', 't_layer': 'TopMetal1'})
for member in plates:
    plate_bottom = middle - member['l'] // 2
    top.insert(db.CellInstArray(member['cell'].cell_index(), db.Trans(member['x'], plate_bottom)))

    level = middle
    top.insert(db.CellInstArray(lower_stack.cell_index(), db.Trans(trunks[member['minus']], level)))
    trunk_ys[member['minus']].append(level)

    x, level = trunks[member['plus']], plate_bottom - PLATE - 400 - 310
    top.insert(db.CellInstArray(upper_stack.cell_index(), db.Trans(x, level)))
    box(TOPMETAL1, x - 820, level - 820, x + 820, plate_bottom + 1000)
    trunk_ys[member['plus']].append(level)

# Metal4 shield on VSS under the bottom plates
# GN and G2N float during amplification, so the plates see only this sheet and not the
# trunks and tracks that pass below them.
metal4 = layout.layer(*METAL4)
reach = max(member['l'] for member in plates) // 2 + PLATE + SHIELD
shield = db.Region(db.Box(min(member['x'] for member in plates) - PLATE - SHIELD, middle - reach,
                          max(member['x'] + member['w'] for member in plates) + PLATE + SHIELD, middle + reach))
holes = db.Region()
for instance in top.each_inst():
    if instance.cell.name.startswith('via_stack'):
        holes.insert(instance.bbox_per_layer(metal4).enlarged(CLEARANCE))
# holes closer than the Metal4 width become one, so that no sliver is left between twin stacks
shield -= holes.sized(300).sized(-300)
ground_stack = fixed_cell('via_stack', {'b_layer': 'Metal3', 't_layer': 'Metal4'})
level = middle + reach - SHIELD
top.insert(db.CellInstArray(ground_stack.cell_index(), db.Trans(trunks[rail['nmos']], level)))
trunk_ys[rail['nmos']].append(level)
top.shapes(metal4).insert(shield)

# a floating trunk and its twin's over the same height
for net, twin in twins.items():
    trunk_ys[net] += [min(trunk_ys[twin]), max(trunk_ys[twin])]

# trunks and port labels
for net, x in trunks.items():
    low, high = min(trunk_ys[net]) - 150, max(trunk_ys[net]) + 150
    if high - low < 800:
        high = low + 800
    box(METAL3, x - 100, low, x + 100, high)
    if net in pair_ports:
        box(METAL3_PIN, x - 100, high - 400, x + 100, high)
        top.shapes(layout.layer(*METAL3_TEXT)).insert(db.Text(net, db.Trans(x, high - 200)))
# shields, each reaching down or up to the nearest NMOS rail track under it
for slot, nets in sorted(shields.items()):
    x = slot * TRUNK
    levels = [level for net in nets for level in trunk_ys[net]] + shield_ys.get(slot, [])
    low, high = min(levels) - 150, max(levels) + 150
    under = [level for level, left, right in rail_tracks if left + 300 <= x <= right - 300]
    if not under:
        raise SystemExit('no rail track under the shield at %.2f um' % (x / 1000))
    level = min(under, key=lambda level: max(low - level, level - high, 0))
    via(VIA2, x, level)
    box(METAL3, x - 100, min(low, level - 150), x + 100, max(high, level + 150))

outline = top.bbox()
os.makedirs(os.path.dirname(OUTPUT) or '.', exist_ok=True)
layout.write(OUTPUT)
print('ringamp_pair: %d devices in %d rows, %.1f x %.1f um, %s' % (
    sum(len(row) for kind, row in rows), len(rows), outline.width() / 1000, outline.height() / 1000, OUTPUT))
