# drc_sites.py -- where to plant one DRC violation in a copy of a cell, for
# each planted DRC case of a block (KLayout Python, read by tcl/layout/flow.tcl).
#   klayout -b -r drc_sites.py -rd gds=<layout GDS> -rd cases=<file> -rd out=<file>
# cases: one line per case, "name cell kind layer rule via mode past" ('-' for none):
#   kind width | spacing | enclosure, layer metal1..metal4, rule the limit in um,
#   via (enclosure: the cut layer below the metal), mode (enclosure: all = every
#   side, dir = both sides in one direction, the kit's "one of two adjacent
#   sides" rule), past (the value the planted edit leaves; one grid step past
#   the rule if '-').
# For each case the site is a piece of the cell's own wiring:
#   width      a straight wire narrowed from one side over 1 um, away from cuts and pins
#   spacing    the edge of a wire moved towards its neighbour over 1 um (the
#              gap between them holds nothing else)
#   enclosure  the metal around one cut cut back on one side
# and two edits are written: 'past' leaves the geometry one grid step (5 nm)
# past the rule (or at the value given), 'at' exactly at it.  out is Tcl:
#   set site(<name>) {desc ... value <before> past {{erase|paint layer x1 y1 x2 y2} ...} at {...}}
# or   set site(<name>) {error "..."}   if the cell has no such site.
# Every edit is checked here before it is written: it changes only the
# intended edge (the enclosure of every other cut and every pin shape stay
# as they were).  Coordinates are microns in the cell's own frame.
import os

try:
    import pya as db
except ImportError:
    import klayout.db as db


def arg(k):
    if k in globals():
        return globals()[k]
    return os.environ[k.upper()]


GDS = {'metal1': (68, 20), 'metal2': (69, 20), 'metal3': (70, 20), 'metal4': (71, 20),
       'mcon': (67, 44), 'via1': (68, 44), 'via2': (69, 44), 'via3': (70, 44)}
PIN = {'metal1': (68, 16), 'metal2': (69, 16), 'metal3': (70, 16), 'metal4': (71, 16)}
CUTS = {'metal1': ('mcon', 'via1'), 'metal2': ('via1', 'via2'), 'metal3': ('via2', 'via3'),
        'metal4': ('via3',)}
# Magic draws a contact as the cut grown by this border (the enclosure every
# metal must have anyway): an erase must stay out of it
BORDER = {'mcon': 0.0, 'via1': 0.055, 'via2': 0.04, 'via3': 0.06}
GRID = 5  # nm

ly = db.Layout()
ly.read(arg('gds'))
dbu = ly.dbu
top = None


def nm(um):
    return int(round(um / dbu))


_regions = {}


def region(name, table=GDS):
    key = (name, table is PIN)
    if key not in _regions:
        _regions[key] = _region(name, table)
    return _regions[key]


def _region(name, table):
    l, d = table[name]
    li = ly.find_layer(l, d)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def boxes(reg):
    out = []
    for p in reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        out.append(p.bbox())
    return out


def inside(box, reg):
    return (db.Region(box) - reg).is_empty()


def empty(box, reg):
    return (db.Region(box) & reg).is_empty()


def um(v):
    return "%.3f" % (v * dbu)


def enclosure(c, reg, side, reach=nm(1.0)):
    """projected enclosure of cut box c by reg on one side (nm), up to reach"""
    if side == 'top':
        probe = db.Box(c.left, c.top, c.right, c.top + reach)
    elif side == 'bottom':
        probe = db.Box(c.left, c.bottom - reach, c.right, c.bottom)
    elif side == 'right':
        probe = db.Box(c.right, c.bottom, c.right + reach, c.top)
    else:
        probe = db.Box(c.left - reach, c.bottom, c.left, c.top)
    gaps = db.Region(probe) - reg
    if gaps.is_empty():
        return reach
    best = reach
    for g in boxes(gaps):
        if side == 'top':
            best = min(best, g.bottom - c.top)
        elif side == 'bottom':
            best = min(best, c.bottom - g.top)
        elif side == 'right':
            best = min(best, g.left - c.right)
        else:
            best = min(best, c.left - g.right)
    return best


SIDES = ('left', 'right', 'bottom', 'top')


def cut_table(layer, reg, near=None):
    """{(via, box): {side: enclosure}} for the cuts on this metal"""
    t = {}
    for v in CUTS[layer]:
        cuts = region(v) if near is None else region(v).interacting(db.Region(near.enlarged(nm(2.0), nm(2.0))))
        for p in cuts.each():
            c = p.bbox()
            if not inside(c, reg):
                continue
            t[(v, (c.left, c.bottom, c.right, c.top))] = dict((s, enclosure(c, reg, s)) for s in SIDES)
    return t


def apply(reg, edits):
    r = reg.dup()
    for op, b in edits:
        r = (r + db.Region(b)) if op == 'paint' else (r - db.Region(b))
    return r.merged()


def check(layer, reg, edits, allow=None):
    """None if the edits change nothing but the intended cut side, else why"""
    near = db.Box()
    for op, b in edits:
        near = near + b
    new = apply(reg, edits)
    before = cut_table(layer, reg, near)
    after = cut_table(layer, new, near)
    if set(before) != set(after):
        return "a cut loses its metal"
    for k in before:
        for s in SIDES:
            if before[k][s] != after[k][s] and (k, s) != allow:
                return "the enclosure of another cut changes (%s %s)" % (k[0], s)
    for op, b in edits:
        if op != 'erase':
            continue
        for v in CUTS[layer]:
            for p in region(v).interacting(db.Region(b.enlarged(nm(0.1), nm(0.1)))).each():
                if p.bbox().enlarged(nm(BORDER[v]), nm(BORDER[v])).overlaps(b):
                    return "the erase reaches into a contact"
    pins = region(layer, PIN)
    if not ((new & pins) ^ (reg & pins)).is_empty():
        return "a pin shape changes"
    return None


def fmt(layer, edits):
    return " ".join("{%s %s %s %s %s %s}" % (op, layer, um(b.left), um(b.bottom), um(b.right), um(b.top))
                    for op, b in edits)


def keepout(layer, d):
    k = db.Region()
    for v in CUTS[layer]:
        k += region(v)
    k += region(layer, PIN)
    return k.sized(nm(d))


def cross_section(reg, e, inward):
    """thickness (nm) of the wire behind edge e at its middle, measured inward"""
    m = e.p1 + (e.p2 - e.p1) * 0.5
    reach = nm(3.0)
    if e.dy() == 0:
        probe = db.Box(m.x - 1, m.y, m.x + 1, m.y + inward * reach)
    else:
        probe = db.Box(m.x, m.y - 1, m.x + inward * reach, m.y + 1)
    gaps = db.Region(probe) - reg
    t = reach
    for g in boxes(gaps):
        if e.dy() == 0:
            t = min(t, (g.bottom - m.y) if inward > 0 else (m.y - g.top))
        else:
            t = min(t, (g.left - m.x) if inward > 0 else (m.x - g.right))
    return t


def seg_box(e, a, b, d0, d1):
    """box along edge e from a to b (nm along it), between offsets d0 and d1 off it"""
    if e.dy() == 0:
        y = e.p1.y
        return db.Box(a, y + min(d0, d1), b, y + max(d0, d1))
    x = e.p1.x
    return db.Box(x + min(d0, d1), a, x + max(d0, d1), b)


def axis(e):
    if e.dy() == 0:
        return min(e.p1.x, e.p2.x), max(e.p1.x, e.p2.x)
    return min(e.p1.y, e.p2.y), max(e.p1.y, e.p2.y)


def outward(reg, e):
    """+1 / -1: the direction (y for a horizontal edge, x for a vertical one) away from the metal"""
    m = e.p1 + (e.p2 - e.p1) * 0.5
    if e.dy() == 0:
        probe = db.Box(m.x - 1, m.y, m.x + 1, m.y + 2)
    else:
        probe = db.Box(m.x, m.y - 1, m.x + 2, m.y + 1)
    return -1 if not empty(probe, reg) else 1


def straight_edges(reg, minlen):
    out = []
    for e in reg.edges().each():
        if (e.dx() != 0 and e.dy() != 0) or e.length() < minlen:
            continue
        out.append(e)
    out.sort(key=lambda e: (min(e.p1.x, e.p2.x), min(e.p1.y, e.p2.y), e.dy() == 0))
    return out


LEN = nm(1.0)


def site_width(layer, rule, past):
    reg = region(layer)
    huge = reg.sized(-nm(1.5)).sized(nm(1.5))
    ko = keepout(layer, 0.3)
    # the narrowest wires first (a signal wire rather than a supply rail)
    cand = []
    for e in straight_edges(reg, LEN + nm(0.6)):
        o = outward(reg, e)
        t = cross_section(reg, e, -o)
        if t <= nm(rule) + GRID or t >= nm(3.0):
            continue
        cand.append((t, e, o))
    cand.sort(key=lambda c: c[0])
    for t, e, o in cand:
        lo, hi = axis(e)
        a = lo + nm(0.3)
        while a + LEN <= hi - nm(0.3):
            b = a + LEN
            body = seg_box(e, a, b, 0, -o * t)
            if (inside(body, reg) and empty(seg_box(e, a, b, 0, o * GRID), reg)
                    and empty(seg_box(e, a, b, -o * t, -o * (t + GRID)), reg)
                    and empty(body, ko) and empty(body.enlarged(nm(1.0), nm(1.0)), huge)):
                res = {}
                for var, w in (('past', past), ('at', nm(rule))):
                    edits = [('erase', seg_box(e, a, b, 0, -o * (t - w)))]
                    why = check(layer, reg, edits)
                    if why:
                        break
                    res[var] = edits
                if len(res) == 2:
                    c = body.center()
                    return {'desc': "%s wire %.3f um wide at (%s, %s) narrowed over %.1f um from one side"
                            % (layer, t * dbu, um(c.x), um(c.y), LEN * dbu),
                            'value': t * dbu, 'past': fmt(layer, res['past']), 'at': fmt(layer, res['at'])}
            a += nm(0.5)
    return None


def site_spacing(layer, rule, past):
    reg = region(layer)
    huge = reg.sized(-nm(1.5)).sized(nm(1.5))
    ko = region(layer, PIN).sized(nm(0.3))
    pairs = reg.space_check(nm(1.0), False, db.Metrics.Projection)
    cand = []
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if e1.dy() == 0 and e2.dy() == 0:
            g = abs(e1.p1.y - e2.p1.y)
        elif e1.dx() == 0 and e2.dx() == 0:
            g = abs(e1.p1.x - e2.p1.x)
        else:
            continue
        if g <= nm(rule) or g <= past:
            continue
        lo = max(axis(e1)[0], axis(e2)[0])
        hi = min(axis(e1)[1], axis(e2)[1])
        if hi - lo < LEN + nm(0.4):
            continue
        cand.append((lo, hi, g, e1, e2))
    # the closest pair first
    cand.sort(key=lambda c: (c[2], c[3].p1.x, c[3].p1.y, c[4].p1.x, c[4].p1.y))
    for lo, hi, g, e1, e2 in cand:
        o = outward(reg, e1)       # from e1 towards e2
        a = lo + nm(0.2)
        while a + LEN <= hi - nm(0.2):
            b = a + LEN
            gap = seg_box(e1, a, b, 0, o * g)
            if empty(gap, reg) and inside(seg_box(e1, a, b, 0, -o * GRID), reg) \
                    and inside(seg_box(e2, a, b, 0, o * GRID), reg) and empty(gap.enlarged(nm(1.5), nm(1.5)), huge) \
                    and empty(gap.enlarged(nm(0.3), nm(0.3)), ko):
                # nothing but the two wires within the rule of the moved edge
                p1 = reg.interacting(db.Region(seg_box(e1, a, b, 0, -o * GRID)))
                p2 = reg.interacting(db.Region(seg_box(e2, a, b, 0, o * GRID)))
                if not (p1 & p2).is_empty():
                    break          # a notch of one wire, not two wires
                others = reg - p1 - p2
                if not empty(gap.enlarged(nm(rule) + nm(0.1), nm(rule) + nm(0.1)), others):
                    a += nm(0.5)
                    continue
                res = {}
                for var, s in (('past', past), ('at', nm(rule))):
                    edits = [('paint', seg_box(e1, a, b, 0, o * (g - s)))]
                    if check(layer, reg, edits):
                        break
                    res[var] = edits
                if len(res) == 2:
                    c = gap.center()
                    return {'desc': "%s edge at (%s, %s) moved over %.1f um towards its neighbour %.3f um away"
                            % (layer, um(c.x), um(c.y), LEN * dbu, g * dbu),
                            'value': g * dbu, 'past': fmt(layer, res['past']), 'at': fmt(layer, res['at'])}
            a += nm(0.5)
    return None


def site_enclosure(layer, rule, via, mode, past):
    reg = region(layer)
    r = nm(rule)
    pins = region(layer, PIN).sized(nm(0.3))
    table = cut_table(layer, reg)
    found = []
    for (v, cb), enc in sorted(table.items()):
        if v != via:
            continue
        c = db.Box(*cb)
        if not empty(c, pins):
            continue
        if mode == 'all':
            if min(enc.values()) < r:
                continue
            sides = list(SIDES)
        else:
            xs, ys = (enc['left'], enc['right']), (enc['bottom'], enc['top'])
            if min(xs) < r <= min(ys):
                sides = ['bottom', 'top']
            elif min(ys) < r <= min(xs):
                sides = ['left', 'right']
            else:
                continue
        for s in sides:
            e = enc[s]
            if e >= nm(1.0) or e < r:
                continue
            for ext in (nm(0.3), nm(0.2), nm(0.1), nm(0.05), 0):
                res = {}
                for var, k in (('past', past), ('at', r)):
                    if k >= e:
                        res[var] = []
                        continue
                    if s == 'top':
                        b = db.Box(c.left - ext, c.top + k, c.right + ext, c.top + e)
                    elif s == 'bottom':
                        b = db.Box(c.left - ext, c.bottom - e, c.right + ext, c.bottom - k)
                    elif s == 'right':
                        b = db.Box(c.right + k, c.bottom - ext, c.right + e, c.top + ext)
                    else:
                        b = db.Box(c.left - e, c.bottom - ext, c.left - k, c.top + ext)
                    edits = [('erase', bb) for bb in boxes(db.Region(b) & reg)]
                    if check(layer, reg, edits, allow=((v, cb), s)):
                        break
                    if enclosure(c, apply(reg, edits), s) != k:
                        break
                    res[var] = edits
                if len(res) == 2:
                    found.append((e - r, ext, s, c, res, e))
                    break
    if not found:
        return None
    # a site where the metal is above the rule, so that the edit at the rule is
    # an edit too; else one exactly at it (the unmodified cell is then the
    # at-rule copy)
    found.sort(key=lambda f: (f[0] == 0, -f[1], f[3].left, f[3].bottom))
    margin, ext, s, c, res, e = found[0]
    cc = c.center()
    return {'desc': "%s around the %s cut at (%s, %s) cut back on its %s side (enclosure %.3f um)"
            % (layer, via, um(cc.x), um(cc.y), s, e * dbu),
            'value': e * dbu, 'past': fmt(layer, res['past']), 'at': fmt(layer, res['at'])}


lines = []
for line in open(arg('cases')):
    f = line.split()
    if not f:
        continue
    name, cellname, kind, layer, rule = f[0], f[1], f[2], f[3], float(f[4])
    f = f[1:]
    # the value the 'past' edit leaves: one grid step past the rule, unless given
    past = nm(rule) - GRID if len(f) < 7 or f[6] == '-' else nm(float(f[6]))
    top = ly.cell(cellname)
    _regions.clear()
    try:
        if top is None:
            s = {'error': "no cell %s in the layout" % cellname}
        elif kind == 'width':
            s = site_width(layer, rule, past)
        elif kind == 'spacing':
            s = site_spacing(layer, rule, past)
        elif kind == 'enclosure':
            s = site_enclosure(layer, rule, f[4], f[5], past)
        else:
            s = {'error': "no such kind of DRC case: %s" % kind}
    except KeyError as x:
        s = {'error': "unknown layer %s" % x}
    if s is None:
        s = {'error': "no %s site on %s in %s" % (kind, layer, cellname)}
    body = " ".join("%s {%s}" % (k, v if not isinstance(v, float) else "%.3f" % v) for k, v in s.items())
    lines.append("set site(%s) {%s}" % (name, body))
with open(arg('out'), 'w') as fo:
    fo.write("\n".join(lines) + "\n")
