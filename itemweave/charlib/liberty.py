"""Liberty: a small reader (the kit's files and ours), table lookup, and the writer
of the sky130_iw_sc_hd libraries.

Reader: ``parse(text)`` -> :class:`Group` tree (groups, simple ``name : value ;``
and complex ``name(args);`` attributes, ``\\`` line continuations, comments).
``read_cell(path, name)`` cuts one ``cell`` group out of a big file before
parsing it, so the kit's 170 000-line library costs well under a second.

Writer: :func:`write_library` turns the characterization results (plain dicts,
see ``measure.py``) into a library laid out like the kit's: same header
attributes (units, thresholds, operating conditions, voltage_map, templates
del_1_7_7 / power_inputs_1 / power_outputs_1 / vio_3_3_1 / constraint_3_0_1),
pg_pins, per-table index_1/index_2.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

__all__ = ["Group", "parse", "read_cell", "cell_names", "table", "interpolate", "write_library",
           "format_library", "LibertyError"]


class LibertyError(Exception):
    pass


# --------------------------------------------------------------------------
# reader

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[tuple[str, object]] = field(default_factory=list)   # value: str or list[str] (complex)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, key: str, default=None):
        for k, v in self.attrs:
            if k == key:
                return v
        return default

    def all(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.all(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({self.name}): {len(found)} groups {kind}({name or ''})")
        return found[0]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    text = text.replace("\\\n", " ")
    pos, n = 0, len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"cannot tokenize near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            continue
        if m.group(2) is not None:
            yield ("str", m.group(2)[1:-1])
        elif m.group(3):
            yield ("p", m.group(3))
        elif m.group(4):
            yield ("word", m.group(4))


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def group_body(g: Group):
        nonlocal i
        while i < len(toks):
            t = toks[i]
            if t == ("p", "}"):
                i += 1
                return
            if t[0] not in ("word", "str"):
                raise LibertyError(f"unexpected {t[1]!r} in {g.kind}({g.name})")
            key = t[1]
            i += 1
            if toks[i] == ("p", ":"):
                i += 1
                vals = []
                while toks[i] != ("p", ";") and toks[i] != ("p", "}"):
                    vals.append(toks[i][1])
                    i += 1
                if toks[i] == ("p", ";"):
                    i += 1
                g.attrs.append((key, " ".join(vals)))
            elif toks[i] == ("p", "("):
                i += 1
                args = []
                while toks[i] != ("p", ")"):
                    if toks[i] != ("p", ","):
                        args.append(toks[i][1])
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    sub = Group(key, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    g.attrs.append((key, args))
            else:
                raise LibertyError(f"expected ':' or '(' after {key}")
        if g.kind != "root":
            raise LibertyError(f"group {g.kind}({g.name}) not closed")

    root = Group("root", [])
    group_body(root)
    return root


def read_library(path) -> Group:
    root = parse(Path(path).read_text())
    return root.one("library")


def _cell_span(text: str, name: str) -> str:
    m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if not m:
        raise LibertyError(f"no cell {name}")
    depth, j = 0, m.end() - 1
    while True:
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():j + 1]
        j += 1


_CACHE: dict[str, str] = {}


def _text(path) -> str:
    """File text, cached while the file is unchanged (path, size, mtime)."""
    p = Path(path).resolve()
    st = p.stat()
    key = f"{p}:{st.st_size}:{st.st_mtime_ns}"
    if key not in _CACHE:
        _CACHE.clear()
        _CACHE[key] = p.read_text()
    return _CACHE[key]


def read_cell(path, name: str) -> Group:
    """One cell group of a library file."""
    return parse(_cell_span(_text(path), name)).one("cell")


def cell_names(path) -> list[str]:
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', _text(path), re.M)


def floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values rows) of a table group; a 1-D table gives index_2 = []."""
    i1 = floats(g.attr("index_1", []))
    i2 = floats(g.attr("index_2", [])) if g.attr("index_2") is not None else []
    rows = [floats(r) for r in g.attr("values", [])]
    return i1, i2, rows


def _seg(idx: list[float], x: float) -> tuple[int, float]:
    if len(idx) == 1:
        return 0, 0.0
    k = 0
    while k < len(idx) - 2 and x > idx[k + 1]:
        k += 1
    return k, (x - idx[k]) / (idx[k + 1] - idx[k])


def interpolate(i1, i2, rows, x: float, y: float | None = None) -> float:
    """Bilinear interpolation (linear extrapolation outside), as STA tools do."""
    k, a = _seg(i1, x)
    if not i2:
        r = [row[0] for row in rows] if len(rows) > 1 else rows[0]
        if len(i1) == 1:
            return r[0]
        return r[k] * (1 - a) + r[k + 1] * a
    j, b = _seg(i2, y)
    v00, v01 = rows[k][j], rows[k][j + 1]
    v10, v11 = rows[k + 1][j], rows[k + 1][j + 1]
    return (v00 * (1 - a) * (1 - b) + v01 * (1 - a) * b + v10 * a * (1 - b) + v11 * a * b)


# --------------------------------------------------------------------------
# writer

def _f(x: float) -> str:
    return f"{x:.10f}"


def _idx(vals) -> str:
    return '"' + ", ".join(_f(v) for v in vals) + '"'


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.ind = 0

    def __call__(self, s: str):
        self.lines.append("    " * self.ind + s)

    def open(self, s: str):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def table(self, kind: str, template: str, i1, i2, rows):
        self.open(f'{kind} ("{template}")')
        self(f"index_1({_idx(i1)});")
        if i2 is not None:
            self(f"index_2({_idx(i2)});")
            body = [", ".join(_f(v) for v in r) for r in rows]
            if len(body) == 1:
                self(f'values("{body[0]}");')
            else:
                self(f'values("{body[0]}", \\')
                for b in body[1:-1]:
                    self(f'    "{b}", \\')
                self(f'    "{body[-1]}");')
        else:
            self(f'values("{", ".join(_f(v) for v in rows)}");')
        self.close()


VOLTAGE_NAMES = ("VGND", "VNB", "VPB", "VPWR")


def format_library(name: str, corner, cells: list[dict], comment: str = "") -> str:
    """Liberty text of library `name` at `corner` from characterized cell dicts."""
    w = _W()
    if comment:
        for line in comment.splitlines():
            w(f"/* {line} */")
    w.open(f'library ("{name}")')
    for line in (
        'technology("cmos");', 'delay_model : "table_lookup";', 'bus_naming_style : "%s[%d]";',
        'time_unit : "1ns";', 'voltage_unit : "1V";', 'leakage_power_unit : "1nW";', 'current_unit : "1mA";',
        'pulling_resistance_unit : "1kohm";', 'capacitive_load_unit(1.0000000000, "pf");',
        "revision : 1.0000000000;", "default_cell_leakage_power : 0.0000000000;",
        "default_fanout_load : 1.0000000000;", "default_inout_pin_cap : 0.0000000000;",
        "default_input_pin_cap : 0.0000000000;", "default_max_transition : 1.5000000000;",
        "default_output_pin_cap : 0.0000000000;", "default_leakage_power_density : 0.0000000000;",
            f'default_operating_conditions : "{corner.name}";'):
        w(line)
    w.open(f'operating_conditions ("{corner.name}")')
    w(f"voltage : {_f(corner.vdd)};")
    w(f"process : {_f(corner.process_number)};")
    w(f"temperature : {_f(corner.temp)};")
    w('tree_type : "balanced_tree";')
    w.close()
    # templates: placeholder indices as in the kit; every table carries its own index values
    w.open('power_lut_template ("power_inputs_1")')
    w('variable_1 : "input_transition_time";')
    w('index_1("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('power_lut_template ("power_outputs_1")')
    w('variable_1 : "input_transition_time";')
    w('variable_2 : "total_output_net_capacitance";')
    w('index_1("1, 2, 3, 4, 5, 6, 7");')
    w('index_2("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('lu_table_template ("constraint_3_0_1")')
    w('variable_1 : "related_pin_transition";')
    w('index_1("1, 2, 3");')
    w.close()
    w.open('lu_table_template ("del_1_7_7")')
    w('variable_1 : "input_net_transition";')
    w('variable_2 : "total_output_net_capacitance";')
    w('index_1("1, 2, 3, 4, 5, 6, 7");')
    w('index_2("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('lu_table_template ("vio_3_3_1")')
    w('variable_1 : "related_pin_transition";')
    w('variable_2 : "constrained_pin_transition";')
    w('index_1("1, 2, 3");')
    w('index_2("1, 2, 3");')
    w.close()
    for v in VOLTAGE_NAMES:
        w(f'voltage_map("{v}", {_f(0.0 if v in ("VGND", "VNB") else corner.vdd)});')
    for line in ('in_place_swap_mode : "match_footprint";',
                 "input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_rise : 50.000000000;",
                 f"nom_process : {_f(corner.process_number)};", f"nom_temperature : {_f(corner.temp)};",
                 f"nom_voltage : {_f(corner.vdd)};",
                 "output_threshold_pct_fall : 50.000000000;", "output_threshold_pct_rise : 50.000000000;",
                 "slew_derate_from_library : 1.0000000000;",
                 "slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_rise : 20.000000000;",
                 "slew_upper_threshold_pct_fall : 80.000000000;", "slew_upper_threshold_pct_rise : 80.000000000;"):
        w(line)
    for c in sorted(cells, key=lambda c: c["name"]):
        w("")
        _cell(w, c)
    w.close()
    return "\n".join(w.lines) + "\n"


def _cell(w: _W, c: dict):
    w.open(f'cell ("{c["name"]}")')
    for line in c.get("comment", []):
        w(f"/* {line.replace('*/', '* /')} */")
    for lk in c["leakage"]:
        w.open("leakage_power ()")
        w(f"value : {_f(lk['value'])};")
        w(f'when : "{lk["when"]}";')
        w.close()
    w(f"area : {_f(c['area'])};")
    w(f'cell_footprint : "{c["footprint"]}";')
    w(f"cell_leakage_power : {_f(c['cell_leakage'])};")
    seq = c.get("seq")
    if seq:
        if seq["kind"] == "latch":
            w.open('latch ("IQ","IQ_N")')
            w(f'data_in : "{seq["data"]}";')
            w(f'enable : "{seq["clock"]}";')
            w.close()
        elif seq["kind"] == "dff_dual":
            # one register per clock edge; the output pin's function picks the one of the level the
            # clock is at (assemble: DUAL_FUNCTION), which no single-edge flop has: dfflibmap skips it
            for var, clk in (("IQ1", seq["clock"]), ("IQ2", f'!{seq["clock"]}')):
                w.open(f'ff ("{var}","{var}_N")')
                w(f'clocked_on : "{clk}";')
                w(f'next_state : "{seq["data"]}";')
                w.close()
        else:
            w.open('ff ("IQ","IQ_N")')
            w(f'clocked_on : "{seq["clock"]}";')
            w(f'next_state : "{seq["data"]}";')
            w.close()
    for pg, typ, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                          ("VPWR", "primary_power", "VPB")):
        w.open(f'pg_pin ("{pg}")')
        w(f'pg_type : "{typ}";')
        if bias:
            w(f'related_bias_pin : "{bias}";')
        else:
            w('physical_connection : "device_layer";')
        w(f'voltage_name : "{pg}";')
        w.close()
    for pin in c["pins"]:
        _pin(w, pin)
    w.close()


def _pin(w: _W, p: dict):
    w.open(f'pin ("{p["name"]}")')
    if p["direction"] == "input":
        w(f"capacitance : {_f((p['rise_cap'] + p['fall_cap']) / 2)};")
        w(f'clock : "{"true" if p.get("clock") else "false"}";')
        w('direction : "input";')
        w(f"fall_capacitance : {_f(p['fall_cap'])};")
        if p.get("power"):
            pw = p["power"]
            w.open("internal_power ()")
            w.table("fall_power", "power_inputs_1", pw["index"], None, pw["fall"])
            w.table("rise_power", "power_inputs_1", pw["index"], None, pw["rise"])
            w.close()
        w("max_transition : 1.5000000000;")
        w('related_ground_pin : "VGND";')
        w('related_power_pin : "VPWR";')
        w(f"rise_capacitance : {_f(p['rise_cap'])};")
        for ck in p.get("constraints", []):
            w.open("timing ()")
            w.table("fall_constraint", "vio_3_3_1", ck["index_1"], ck["index_2"], ck["fall"])
            w(f'related_pin : "{ck["related"]}";')
            w.table("rise_constraint", "vio_3_3_1", ck["index_1"], ck["index_2"], ck["rise"])
            w(f'timing_type : "{ck["type"]}";')
            w.close()
        if p.get("mpw"):
            m = p["mpw"]
            w.open("timing ()")
            if m.get("low") is not None:
                w.table("fall_constraint", "constraint_3_0_1", m["index"], None, m["low"])
            w(f'related_pin : "{p["name"]}";')
            if m.get("high") is not None:
                w.table("rise_constraint", "constraint_3_0_1", m["index"], None, m["high"])
            w('timing_type : "min_pulse_width";')
            w.close()
    else:
        w('direction : "output";')
        w(f'function : "{p["function"]}";')
        for pw in p.get("power", []):
            w.open("internal_power ()")
            w.table("fall_power", "power_outputs_1", pw["index_1"], pw["index_2"], pw["fall"])
            w(f'related_pin : "{pw["related"]}";')
            w.table("rise_power", "power_outputs_1", pw["index_1"], pw["index_2"], pw["rise"])
            w.close()
        w(f"max_capacitance : {_f(p['max_cap'])};")
        w(f"max_transition : {_f(p['max_transition'])};")
        w('power_down_function : "(!VPWR + VGND)";')
        w('related_ground_pin : "VGND";')
        w('related_power_pin : "VPWR";')
        for t in p["timing"]:
            w.open("timing ()")
            for kind in ("cell_fall", "cell_rise", "fall_transition"):
                w.table(kind, "del_1_7_7", t["index_1"], t["index_2"], t[kind])
            w(f'related_pin : "{t["related"]}";')
            w.table("rise_transition", "del_1_7_7", t["index_1"], t["index_2"], t["rise_transition"])
            w(f'timing_sense : "{t["sense"]}";')
            w(f'timing_type : "{t["type"]}";')
            w.close()
    w.close()


def write_library(path, name: str, corner, cells: list[dict], comment: str = "") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = format_library(name, corner, cells, comment)
    tmp = path.with_suffix(".lib.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
