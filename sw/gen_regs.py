#!/usr/bin/env python3
# ==================================================================================================
# sw/gen_regs.py: sw/boodle_regs.h from sw/boodle_regs.toml
# ==================================================================================================
import argparse
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCE = os.path.join(HERE, "boodle_regs.toml")
HEADER = os.path.join(HERE, "boodle_regs.h")
COMMAND = "python3 sw/gen_regs.py"


def load(path=SOURCE):
    with open(path, "rb") as fh:
        desc = tomllib.load(fh)
    check(desc)
    return desc


def check(desc):
    """Fields inside the data word, none overlapping, resets that fit."""
    bits = desc["data_bits"]
    addrs = set()
    for reg in desc["register"]:
        if reg["addr"] in addrs:
            raise ValueError(f"{reg['name']}: address 0x{reg['addr']:x} used twice")
        addrs.add(reg["addr"])
        used = 0
        for f in reg["fields"]:
            mask = ((1 << f["width"]) - 1) << f["lsb"]
            if f["lsb"] + f["width"] > bits:
                raise ValueError(f"{reg['name']}.{f['name']}: beyond bit {bits - 1}")
            if used & mask:
                raise ValueError(f"{reg['name']}.{f['name']}: overlaps another field")
            if f["reset"] >> f["width"]:
                raise ValueError(f"{reg['name']}.{f['name']}: reset {f['reset']} does not fit")
            used |= mask


def mask(f):
    return ((1 << f["width"]) - 1) << f["lsb"]


def render(desc):
    regs = desc["register"]
    mon = desc["monitor"]
    out = [
        "/* boodle_regs.h: BOODLE register map for the bring-up code.",
        f" * Generated from sw/boodle_regs.toml by `{COMMAND}` (make regs); do not edit. */",
        "#ifndef BOODLE_REGS_H",
        "#define BOODLE_REGS_H",
        "",
        f"#define BOODLE_DATA_BITS {desc['data_bits']}",
        f"#define BOODLE_MONITOR_WINDOW_PCLK {mon['window_pclk']}u",
        f"#define BOODLE_MONITOR_INPUT_PER_EDGE {mon['input_per_edge']}u",
        "",
        "/* registers: X(name, address, writable) */",
        "#define BOODLE_REGISTERS(X) \\",
    ]
    for i, reg in enumerate(regs):
        writable = int(reg["writable"])
        tail = " \\" if i < len(regs) - 1 else ""
        out.append(f"  X({reg['name']}, 0x{reg['addr']:X}u, {writable}){tail}")
    for reg in regs:
        name = reg["name"]
        reset = sum(f["reset"] << f["lsb"] for f in reg["fields"])
        rw = sum(mask(f) for f in reg["fields"] if f["access"] in ("RW", "W1"))
        out += ["", f"/* {name} */",
                f"#define BOODLE_REG_{name} 0x{reg['addr']:X}u",
                f"#define BOODLE_{name}_RESET 0x{reset:04X}u"]
        if rw:
            out.append(f"#define BOODLE_{name}_WRITABLE 0x{rw:04X}u")
        for f in reg["fields"]:
            p = f"BOODLE_{name}_{f['name']}"
            out += [f"#define {p}_LSB {f['lsb']}",
                    f"#define {p}_WIDTH {f['width']}",
                    f"#define {p}_MASK 0x{mask(f):04X}u"]
    out += ["", "#endif", ""]
    return "\n".join(align(out))


def align(lines):
    """The values of the plain #defines in one column."""
    plain = [ln.split() for ln in lines if ln.startswith("#define ") and "(" not in ln.split()[1]]
    width = max(len(p[1]) for p in plain if len(p) == 3)
    out = []
    for ln in lines:
        p = ln.split()
        if ln.startswith("#define ") and len(p) == 3 and "(" not in p[1]:
            ln = f"#define {p[1]:<{width}} {p[2]}"
        out.append(ln)
    return out


def main():
    ap = argparse.ArgumentParser(description="Write sw/boodle_regs.h from sw/boodle_regs.toml.")
    ap.add_argument("-o", "--output", default=HEADER)
    ap.add_argument("--check", action="store_true", help="fail if the header is not current")
    args = ap.parse_args()
    text = render(load())
    if args.check:
        with open(args.output) as fh:
            if fh.read() != text:
                sys.exit(f"{args.output} is not the output of {COMMAND}")
        return
    with open(args.output, "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
