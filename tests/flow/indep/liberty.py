"""A small Liberty reader of its own (groups, simple and complex attributes, comments, line continuations), a
boolean-expression evaluator for `next_state`, and the text edits that make planted copies.

Every attribute keeps the character span of its value in the source text, so a planted copy is the original file
with one value replaced: nothing else of the file under test changes.
"""
import re


class Attr:
    def __init__(self, name, value, span, complex_):
        self.name, self.value, self.span, self.complex = name, value, span, complex_


class Group:
    def __init__(self, kind, args, span):
        self.kind, self.args, self.span = kind, args, span
        self.attrs = []
        self.groups = []

    def attr(self, name):
        for a in self.attrs:
            if a.name == name:
                return a
        return None

    def value(self, name, default=None):
        a = self.attr(name)
        return default if a is None else a.value

    def sub(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def walk(self):
        yield self
        for g in self.groups:
            yield from g.walk()


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text):
    for m in _TOKEN.finditer(text):
        s = m.group(0)
        if s.isspace() or s.startswith("/*") or s.startswith("//") or s == "\\\n":
            continue
        yield s, m.start(), m.end()


def _unquote(s):
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(text):
    """Parse Liberty text; returns the top group (normally `library`). Raises ValueError on malformed input."""
    toks = list(_tokens(text))
    pos = 0

    def peek(k=0):
        return toks[pos + k] if pos + k < len(toks) else (None, len(text), len(text))

    def take(expect=None):
        nonlocal pos
        t = peek()
        if t[0] is None:
            raise ValueError("unexpected end of file")
        if expect is not None and t[0] != expect:
            line = text.count("\n", 0, t[1]) + 1
            raise ValueError(f"line {line}: expected '{expect}', found '{t[0]}'")
        pos += 1
        return t

    def args_list():
        take("(")
        out = []
        cur = []
        start = None
        end = None
        while peek()[0] != ")":
            t = take()
            if t[0] == ",":
                out.append(" ".join(cur))
                cur = []
                continue
            if start is None:
                start = t[1]
            end = t[2]
            cur.append(_unquote(t[0]))
        take(")")
        if cur or out:
            out.append(" ".join(cur))
        return out, (start, end)

    def body(group):
        while True:
            t = peek()
            if t[0] is None:
                raise ValueError(f"group {group.kind} not closed")
            if t[0] == "}":
                take()
                return
            name = take()[0]
            nxt = peek()[0]
            if nxt == ":":
                take()
                v = take()
                vals = [v]
                # a simple attribute value runs to the ';' (or the line's end, which Liberty also allows)
                while peek()[0] not in (";", "}", None) and text.count("\n", v[2], peek()[1]) == 0:
                    vals.append(take())
                if peek()[0] == ";":
                    take()
                raw = text[vals[0][1]:vals[-1][2]]
                group.attrs.append(Attr(name, _unquote(raw.strip()), (vals[0][1], vals[-1][2]), False))
            elif nxt == "(":
                a, span = args_list()
                if peek()[0] == "{":
                    take()
                    g = Group(name, a, (t[1], None))
                    body(g)
                    group.groups.append(g)
                else:
                    if peek()[0] == ";":
                        take()
                    group.attrs.append(Attr(name, a, span, True))
            else:
                line = text.count("\n", 0, t[1]) + 1
                raise ValueError(f"line {line}: cannot read '{name} {nxt}'")

    name = take()[0]
    a, _ = args_list()
    take("{")
    top = Group(name, a, (0, None))
    body(top)
    return top


def floats(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


class Table:
    """A lookup table as stated: index_1, index_2 (possibly empty) and values[i1][i2]; scalar tables have one value."""

    def __init__(self, group, templates):
        self.group = group
        self.template = group.args[0] if group.args else ""
        self.scalar = self.template == "scalar"
        vals = group.attr("values")
        if vals is None:
            raise ValueError(f"{group.kind}: no values")
        self.rows = [floats(r) for r in vals.value]
        self.values_attr = vals
        t = templates.get(self.template, {})
        i1 = group.attr("index_1")
        i2 = group.attr("index_2")
        self.index_1 = floats(i1.value[0]) if i1 else t.get("index_1", [])
        self.index_2 = floats(i2.value[0]) if i2 else t.get("index_2", [])
        if not self.scalar:
            n1 = len(self.index_1) or 1
            n2 = len(self.index_2) or 1
            if len(self.rows) == 1 and n1 > 1 and n2 == 1 and len(self.rows[0]) == n1:
                self.rows = [[v] for v in self.rows[0]]  # one-dimensional table written on one line
            if len(self.rows) != n1 or any(len(r) != n2 for r in self.rows):
                raise ValueError(f"{group.kind}: values are not {n1}x{n2}")

    def at(self, x1, x2=None):
        """The stated value at index point (x1, x2): must be an index point (no interpolation), or any for a scalar."""
        if self.scalar:
            return self.rows[0][0]
        i = _find(self.index_1, x1) if self.index_1 else 0
        j = _find(self.index_2, x2) if self.index_2 else 0
        return self.rows[i][j]

    def has_point(self, x1, x2=None):
        if self.scalar:
            return True
        try:
            if self.index_1:
                _find(self.index_1, x1)
            if self.index_2:
                _find(self.index_2, x2)
        except KeyError:
            return False
        return True

    def index_of(self, x1, x2=None):
        return (_find(self.index_1, x1) if self.index_1 else 0, _find(self.index_2, x2) if self.index_2 else 0)


def _find(index, x):
    for k, v in enumerate(index):
        if abs(v - x) <= 1e-6 * max(1.0, abs(x)):
            return k
    raise KeyError(x)


def templates(lib):
    out = {}
    for g in lib.groups:
        if g.kind in ("lu_table_template", "power_lut_template") and g.args:
            d = {}
            for k in ("index_1", "index_2"):
                a = g.attr(k)
                if a:
                    d[k] = floats(a.value[0])
            out[g.args[0]] = d
    return out


# ---------------------------------------------------------------- boolean expressions (Liberty function syntax)

def parse_bool(expr):
    """Liberty boolean syntax -> evaluator f(dict pin -> 0/1). Operators: ! and postfix ' (not), & * and juxtaposition
    (and), | + (or), ^ (xor), parentheses, constants 0 and 1."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*|+^()]", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise ValueError(f"cannot read expression '{expr}'")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        a = p_xor()
        while peek() in ("|", "+"):
            take()
            b = p_xor()
            a = (lambda x, y: lambda v: x(v) | y(v))(a, b)
        return a

    def p_xor():
        a = p_and()
        while peek() == "^":
            take()
            b = p_and()
            a = (lambda x, y: lambda v: x(v) ^ y(v))(a, b)
        return a

    def p_and():
        a = p_not()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            b = p_not()
            a = (lambda x, y: lambda v: x(v) & y(v))(a, b)
        return a

    def p_not():
        if peek() == "!":
            take()
            a = p_not()
            return (lambda x: lambda v: 1 - x(v))(a)
        a = p_atom()
        while peek() == "'":
            take()
            a = (lambda x: lambda v: 1 - x(v))(a)
        return a

    def p_atom():
        t = take() if peek() is not None else None
        if t is None:
            raise ValueError(f"expression '{expr}' ends early")
        if t == "(":
            a = p_or()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in '{expr}'")
            return a
        if t in ("0", "1"):
            return (lambda c: lambda v: c)(int(t))
        if re.match(r"[A-Za-z_]", t):
            return (lambda n: lambda v: v[n])(t)
        raise ValueError(f"unexpected '{t}' in '{expr}'")

    f = p_or()
    if pos != len(toks):
        raise ValueError(f"trailing text in '{expr}'")
    return f


# ---------------------------------------------------------------- planted copies

def replace_spans(text, edits):
    """edits: list of ((start, end), new_text); applied from the back so spans stay valid."""
    for (a, b), new in sorted(edits, key=lambda e: -e[0][0]):
        text = text[:a] + new + text[b:]
    return text


def table_value_edit(table, i, j, value):
    """The edit that sets one entry of a stated table (its values(...) rows are rewritten whole)."""
    rows = [list(r) for r in table.rows]
    if table.scalar:
        rows[0][0] = value
    else:
        rows[i][j] = value
    a = table.values_attr
    body = ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in r) + '"' for r in rows)
    # the span of a complex attribute covers its arguments, from the first quote to the last
    return (a.span, body)


def simple_value_edit(attr, value):
    return (attr.span, f"{value:.6g}" if isinstance(value, float) else str(value))
