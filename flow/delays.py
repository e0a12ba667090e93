# ==================================================================================================
# flow/delays.py: the logic's output delays from a flow run
# ==================================================================================================
import json
import os
import re
import sys

CORNERS = {"ss": ("slow", "ASAP7 SS Liberty, 0.63 V, 100 C"),
           "tt": ("typ", "ASAP7 TT Liberty, 0.70 V, 0 C"),
           "ff": ("fast", "ASAP7 FF Liberty, 0.77 V, 25 C")}
OUTS = ("scode", "band", "track", "oe")


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit('usage: python3 flow/delays.py STA_LOG "RUN NAME" [OUT]')
    log, run = sys.argv[1], sys.argv[2]
    out = sys.argv[3] if len(sys.argv) == 4 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "logic_delays.json")
    text = open(log).read()
    data = {"_generated": "by flow/delays.py (make flow-delays); do not edit",
            "_run": f"{run}: {os.path.relpath(os.path.abspath(log))}",
            "_unit": "ps after clk_sar's rise at the logic's pin, latest arrival, 5 % late derate"}
    for name, (lib, words) in CORNERS.items():
        row = {"liberty": words}
        for o in OUTS:
            m = re.findall(rf"^boodle {o}_delay_{lib}_ps (\S+)$", text, re.M)
            if len(m) != 1:
                raise SystemExit(f"{log}: {len(m)} lines of {o}_delay_{lib}_ps, expected 1")
            row[f"{o}_ps"] = round(float(m[0]), 2)
        row["logic_delay_ps"] = max(row[f"{o}_ps"] for o in OUTS)
        data[name] = row
    with open(out, "w") as fh:
        json.dump(data, fh, indent=2)
        fh.write("\n")
    print(f"wrote {out}: " + ", ".join(f"{c} {data[c]['logic_delay_ps']} ps" for c in CORNERS))


if __name__ == "__main__":
    main()
