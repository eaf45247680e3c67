"""Where each checked number lives in a Liberty file, and the comparison of a stated number with a measured band.

A locator takes the parsed library and returns a Slot (the stated value and how to rewrite it in a planted copy), or
raises Missing with what is missing. Nothing here simulates.
"""
import liberty as L

# index variables of the stated tables (a transposed table is a wrong table even if its index values coincide)
DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
POWER_VARS = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_VARS = ("constrained_pin_transition", "related_pin_transition")


class Missing(Exception):
    pass


class Slot:
    """A stated number: value, and the object to edit (Table + (i, j), or a simple Attr)."""

    def __init__(self, value, table=None, ij=None, attr=None, where=""):
        self.value, self.table, self.ij, self.attr, self.where = value, table, ij, attr, where


def _one(groups, what):
    if len(groups) != 1:
        raise Missing(f"{what}: {len(groups)} found")
    return groups[0]


def cell_of(lib, cell):
    return _one(lib.sub("cell", cell), f"cell {cell}")


def pin_of(cg, pin):
    """Pin group; trim pins TL_k / TR_k live as TL[k] / TR[k] inside bus(TL) / bus(TR)."""
    if pin[:2] in ("TL", "TR") and "_" in pin:
        bus = _one(cg.sub("bus", pin[:2]), f"bus({pin[:2]})")
        return _one(bus.sub("pin", f"{pin[:2]}[{pin[3:]}]"), f"pin {pin[:2]}[{pin[3:]}]")
    return _one(cg.sub("pin", pin), f"pin {pin}")


def _when_equal(a, b):
    """Two `when` expressions equal as boolean functions of CLK and Y (and of any other name they use)."""
    if a is None or b is None:
        return a is None and b is None
    try:
        fa, fb = L.parse_bool(a), L.parse_bool(b)
    except ValueError:
        return False
    import re
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", a + " " + b)))
    for k in range(1 << len(names)):
        v = {n: (k >> j) & 1 for j, n in enumerate(names)}
        if fa(v) != fb(v):
            return False
    return True


def _table(g, kind, tm, point, what, variables):
    tabs = g.sub(kind)
    if not tabs:
        raise Missing(f"{what}: no {kind}")
    t = L.Table(_one(tabs, f"{what} {kind}"), tm)
    if not t.scalar:
        tg = tm["_groups"].get(t.template)
        if tg is None:
            raise Missing(f"{what} {kind}: template {t.template} not defined")
        got = tuple(tg.value(f"variable_{k + 1}") for k in range(len(point)))
        if got != tuple(variables[:len(point)]):
            raise Missing(f"{what} {kind}: template {t.template} has variables {got}, expected "
                          f"{tuple(variables[:len(point)])}")
        if not t.has_point(*point):
            raise Missing(f"{what} {kind}: no index point {point}")
    ij = (0, 0) if t.scalar else t.index_of(*point)
    return Slot(t.at(*point), table=t, ij=ij, where=f"{what} {kind}" + (" (scalar)" if t.scalar else ""))


def templates(lib):
    tm = L.templates(lib)
    tm["_groups"] = {g.args[0]: g for g in lib.groups
                     if g.kind in ("lu_table_template", "power_lut_template") and g.args}
    return tm


def _y_timing(lib, cell):
    """The timing group of pin Y related to CLK (rising_edge)."""
    y = pin_of(cell_of(lib, cell), "Y")
    ts = [t for t in y.sub("timing") if t.value("related_pin") == "CLK" and t.value("timing_type") == "rising_edge"]
    return _one(ts, "Y timing(related_pin CLK, rising_edge)")


def y_arc(cell, kind, sc, load):
    def get(lib):
        tg = _y_timing(lib, cell)
        return _table(tg, kind, templates(lib), (sc, load), "Y rising_edge", DELAY_VARS)
    return get


def y_power(cell, kind, sc, load):
    def get(lib):
        cg = cell_of(lib, cell)
        y = pin_of(cg, "Y")
        ps = [p for p in y.sub("internal_power") if p.value("related_pin") == "CLK"]
        pg = _one(ps, "Y internal_power(related_pin CLK)")
        return _table(pg, kind, templates(lib), (sc, load), "Y internal_power", POWER_VARS)
    return get


def constraint(cell, pin, kind, direction, sd, sc):
    """kind 'setup' / 'hold'; direction 'rise' / 'fall' (the data pin's edge)."""
    def get(lib):
        cg = cell_of(lib, cell)
        p = pin_of(cg, pin)
        ts = [t for t in p.sub("timing") if t.value("related_pin") == "CLK"
              and t.value("timing_type") == f"{kind}_rising"]
        tg = _one(ts, f"{pin} timing({kind}_rising)")
        return _table(tg, f"{direction}_constraint", templates(lib), (sd, sc), f"{pin} {kind}_rising",
                      CONSTRAINT_VARS)
    return get


def pin_power(cell, pin, when, kind, slew):
    def get(lib):
        cg = cell_of(lib, cell)
        p = pin_of(cg, pin)
        ps = [g for g in p.sub("internal_power") if _when_equal(g.value("when"), when)]
        pg = _one(ps, f"{pin} internal_power(when {when})")
        return _table(pg, kind, templates(lib), (slew,), f"{pin} internal_power(when {when})",
                      ("input_transition_time",))
    return get


def capacitance(cell, pin):
    def get(lib):
        p = pin_of(cell_of(lib, cell), pin)
        a = p.attr("capacitance")
        if a is None:
            raise Missing(f"pin {pin}: no capacitance")
        return Slot(float(a.value), attr=a, where=f"pin {pin} capacitance")
    return get


def leakage(cell, when):
    def get(lib):
        cg = cell_of(lib, cell)
        gs = [g for g in cg.sub("leakage_power") if _when_equal(g.value("when"), when)]
        g = _one(gs, f"leakage_power(when {when})")
        a = g.attr("value")
        if a is None:
            raise Missing(f"leakage_power(when {when}): no value")
        return Slot(float(a.value), attr=a, where=f"leakage_power(when {when})")
    return get


def max_transition(cell):
    def get(lib):
        p = pin_of(cell_of(lib, cell), "CLK")
        a = p.attr("max_transition")
        if a is None:
            raise Missing("pin CLK: no max_transition")
        return Slot(float(a.value), attr=a, where="pin CLK max_transition")
    return get


def y_slew_index(cell):
    """The CLK slew index of the Y arc tables (index_1 of cell_rise)."""
    def get(lib):
        tg = _y_timing(lib, cell)
        t = L.Table(_one(tg.sub("cell_rise"), "cell_rise"), templates(lib))
        return t.index_1
    return get


# ------------------------------------------------------------------------------------------------ comparison

class Entry:
    """A stated number against a measured band [lo, hi] widened by the group's tolerance (relative, absolute floor):
    the stated value passes if lo - max(rel*|lo|, abs) <= stated <= hi + max(rel*|hi|, abs)."""

    def __init__(self, group, label, get, lo, hi, tol, unit, detail=""):
        self.group, self.label, self.get, self.lo, self.hi, self.tol = group, label, get, lo, hi, tol
        self.unit, self.detail = unit, detail

    @property
    def limits(self):
        rel, ab = self.tol
        return self.lo - max(rel * abs(self.lo), ab), self.hi + max(rel * abs(self.hi), ab)

    def verdict(self, lib):
        """(ok, stated or None, why)."""
        try:
            s = self.get(lib)
        except Missing as e:
            return False, None, f"missing: {e}"
        except ValueError as e:
            return False, None, f"unreadable: {e}"
        a, b = self.limits
        ok = a <= s.value <= b
        return ok, s.value, "" if ok else f"stated {s.value:.6g} outside [{a:.6g}, {b:.6g}]"


def planted_text(text, lib, edits):
    """A copy of the Liberty text with the given (Slot, new value) edits; all edits of one table merge."""
    tables = {}
    out = []
    for slot, v in edits:
        if slot.table is not None:
            key = id(slot.table.values_attr)
            tables.setdefault(key, [slot.table, {}])[1][slot.ij] = v
        else:
            out.append(L.simple_value_edit(slot.attr, float(v)))
    for t, vals in tables.values():
        rows = [list(r) for r in t.rows]
        for (i, j), v in vals.items():
            rows[i][j] = v
        a = t.values_attr
        body = ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in r) + '"' for r in rows)
        out.append((a.span, body))
    return L.replace_spans(text, out)
