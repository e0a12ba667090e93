# ==================================================================================================
# tests/unit/test_bringup_regs.py: register description against header, RTL and datasheet
# ==================================================================================================
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "sw"))
import gen_regs  # noqa: E402

RTL = open(os.path.join(ROOT, "rtl", "boodle_ctrl.sv")).read()
DOC = open(os.path.join(ROOT, "doc", "registers.md")).read()
DESC = gen_regs.load()
REGS = DESC["register"]
FIELDS = [(r, f) for r in REGS for f in r["fields"]]


# ---------------------------------------------------------------- the RTL, read
def rtl_code():
    """The RTL without comments."""
    return re.sub(r"//[^\n]*", "", RTL)


def literal(text):
    """The value and width of a sized literal (4'h4, 3'd2, 1'b0), or None."""
    m = re.fullmatch(r"(\d+)'([bdh])([0-9a-fA-F_]+)", text.strip())
    if not m:
        return None
    base = {"b": 2, "d": 10, "h": 16}[m.group(2)]
    return int(m.group(3).replace("_", ""), base), int(m.group(1))


def localparams():
    out = {}
    for body in re.findall(r"localparam\s+(?:logic\s*\[[^\]]*\]\s*)?(.*?);", rtl_code(), re.S):
        for name, value in re.findall(r"(\w+)\s*=\s*(\d+'[bdh][0-9a-fA-F_]+)", body):
            out[name] = literal(value)[0]
    return out


def widths():
    """Declared width of every `logic` signal."""
    out = {}
    for rng, names in re.findall(r"\blogic\s*(?:signed\s*)?(\[\d+:\d+\])?\s*([\w\s,]+);",
                                 rtl_code()):
        w = 1
        if rng:
            hi, lo = map(int, rng[1:-1].split(":"))
            w = hi - lo + 1
        for n in names.split(","):
            if n.strip():
                out[n.strip()] = w
    return out


def split_top(text):
    """Split at the commas that no parenthesis or brace encloses."""
    parts, depth, cur = [], 0, ""
    for ch in text:
        if ch in "({[":
            depth += 1
        elif ch in ")}]":
            depth -= 1
        if ch == "," and depth == 0:
            parts.append(cur.strip())
            cur = ""
        else:
            cur += ch
    parts.append(cur.strip())
    return parts


def term_width(term, w):
    lit = literal(term)
    if lit:
        return lit[1]
    if term in w:
        return w[term]
    m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", term)
    if m:
        return int(m.group(2)) - int(m.group(3)) + 1
    names = re.findall(r"[A-Za-z_]\w*", term)
    assert names and all(w.get(n) == 1 for n in names), f"width of {term!r} unknown"
    return 1


def read_word(word):
    """{term: (lsb, width)} of the RTL's read word WORD (a concatenation or one signal)."""
    w = widths()
    m = re.search(rf"assign\s+{word}\s*=\s*\{{(.*?)\}};", rtl_code(), re.S)
    terms = split_top(m.group(1)) if m else [word]
    terms = [" ".join(t.split()) for t in terms]
    sizes = [term_width(t, w) for t in terms]
    assert sum(sizes) == DESC["data_bits"], f"{word}: {sum(sizes)} bits"
    out, lsb = {}, DESC["data_bits"]
    for t, s in zip(terms, sizes):
        lsb -= s
        out.setdefault(t, (lsb, s))
    return out


# ---------------------------------------------------------------- the header
def test_header_is_the_generators_output():
    with open(gen_regs.HEADER) as fh:
        text = fh.read()
    assert text == gen_regs.render(DESC), "run python3 sw/gen_regs.py"
    assert text.startswith("/* boodle_regs.h") and "Generated from sw/boodle_regs.toml by " \
        "`python3 sw/gen_regs.py`" in text.splitlines()[1]


def test_description_is_consistent():
    gen_regs.check(DESC)
    bad = dict(DESC, register=[dict(REGS[0], fields=REGS[0]["fields"] + [
        {"name": "X", "lsb": 3, "width": 1, "access": "RW", "reset": 0}])])
    with pytest.raises(ValueError, match="overlaps"):
        gen_regs.check(bad)


# ---------------------------------------------------------------- the RTL
@pytest.mark.parametrize("reg", REGS, ids=[r["name"] for r in REGS])
def test_address_and_read_word(reg):
    assert localparams()[reg["rtl_addr"]] == reg["addr"]
    assert re.search(rf"{reg['rtl_addr']}\s*:\s*prdata\s*=\s*{reg['rtl_word']}\s*;", rtl_code())


@pytest.mark.parametrize("reg, f", FIELDS, ids=[f"{r['name']}.{f['name']}" for r, f in FIELDS])
def test_field_in_the_rtls_read_word(reg, f):
    terms = read_word(reg["rtl_word"])
    m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", f["read"])
    if m:
        lsb, _ = terms[m.group(1)]
        assert (lsb + int(m.group(3)), int(m.group(2)) - int(m.group(3)) + 1) == \
            (f["lsb"], f["width"])
    else:
        assert terms[f["read"]] == (f["lsb"], f["width"])


def test_reserved_bits_read_zero():
    for reg in REGS:
        used = {b for f in reg["fields"] for b in range(f["lsb"], f["lsb"] + f["width"])}
        for t, (lsb, w) in read_word(reg["rtl_word"]).items():
            if set(range(lsb, lsb + w)) - used:
                assert literal(t) == (0, w), f"{reg['name']}: bits of {t!r} are no field"


@pytest.mark.parametrize("f", REGS[0]["fields"], ids=[f["name"] for f in REGS[0]["fields"]])
def test_ctrl_write_and_reset(f):
    code = rtl_code()
    hi, lo = f["lsb"] + f["width"] - 1, f["lsb"]
    slice_ = rf"pwdata\[{hi}:{lo}\]" if f["width"] > 1 else rf"pwdata\[{lo}\]"
    if f["write"] == "wr_restart":
        assert re.search(rf"assign\s+wr_restart\s*=[^;]*paddr\s*==\s*A_CTRL[^;]*{slice_}\s*;", code)
        return
    assert re.search(rf"{f['write']}\s*<=[^;]*{slice_}[^;]*;", code), f"{f['write']} <= {slice_}"
    reset = re.search(rf"{f['write']}\s*<=\s*([\w']+)\s*;", code).group(1)
    value = literal(reset)[0] if literal(reset) else localparams()[reset]
    assert value == f["reset"]


def test_read_only_registers_refuse_writes():
    ro = {r["rtl_addr"] for r in REGS if not r["writable"]}
    m = re.search(r"assign\s+ro_hit\s*=\s*(.*?);", rtl_code(), re.S)
    assert set(re.findall(r"paddr\s*==\s*(A_\w+)", m.group(1))) == ro
    mapped = re.search(r"assign\s+mapped\s*=\s*(.*?);", rtl_code(), re.S).group(1)
    assert set(re.findall(r"paddr\s*==\s*(A_\w+)", mapped)) == {r["rtl_addr"] for r in REGS}


def test_monitor_window():
    mon = DESC["monitor"]
    m = re.search(r"wcnt_q\s*==\s*(\d+'d\d+)", mon["rtl_window_end"])
    assert mon["rtl_window_end"] in rtl_code()
    assert literal(m.group(1))[0] == mon["window_pclk"] - 1


# ---------------------------------------------------------------- the datasheet
def doc_rows():
    """(register, bits, access, reset, text) of doc/registers.md's register table."""
    rows, reg = [], None
    for line in DOC.split("## Registers", 1)[1].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 6 or not re.fullmatch(r"\d+(:\d+)?", cells[2]):
            continue
        reg = cells[1] or reg
        hi, _, lo = cells[2].partition(":")
        rows.append((reg, int(lo or hi), int(hi), cells[3], cells[4], cells[5]))
    return rows


@pytest.mark.parametrize("reg, f", FIELDS, ids=[f"{r['name']}.{f['name']}" for r, f in FIELDS])
def test_field_in_the_datasheet(reg, f):
    lo, hi = f["lsb"], f["lsb"] + f["width"] - 1
    rows = [r for r in doc_rows() if r[0] == reg["name"] and r[1] <= lo and hi <= r[2]]
    assert len(rows) == 1, f"{reg['name']} bits {hi}:{lo} in doc/registers.md"
    _, rlo, rhi, access, reset, text = rows[0]
    if (rlo, rhi) == (lo, hi):
        assert int(reset) == f["reset"]
        name = re.match(r"([A-Za-z_]+)", text).group(1)
        assert name.upper() == f["name"] or f["name"] == "COUNT"
    else:
        assert re.search(rf"\b{lo} {f['name']}\b", text), f"{f['name']} at bit {lo}"
        assert int(reset) == 0 == f["reset"]
    assert access.startswith(f["access"]) or f["access"] == "RC" and "cleared by a write" in access
