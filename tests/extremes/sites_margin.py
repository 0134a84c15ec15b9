"""Both-order tests of flow/margin.py's picks: the datasheet's smallest margin per process corner and its
lowest-ratio row, the smallest margin it prints, the margin gate's worst row, the sweep page's pulse-width range."""
import contextlib, io, json, os

from common import Miss, both_orders, scratch, site

KEYS = ["corner", "temp", "vdd", "cond", "edge", "latches", "wire_fF", "clk_slew_ps", "pw_ps", "cap_ps", "margin_ps",
        "ratio", "clk2p_ps", "slew_p_ps", "slew_pb_ps", "skew_ps", "ok", "flags"]


def row(corner, temp, vdd, cond, edge, pw, cap, flags=""):
    r = {"corner": corner, "temp": temp, "vdd": vdd, "cond": cond, "edge": edge, "latches": 2 if cond[0] == "r" else 1,
         "wire_fF": 2.0 if cond[0] == "r" else 0.0, "clk_slew_ps": 50.0, "pw_ps": pw, "cap_ps": cap,
         "margin_ps": pw - cap, "ratio": pw / cap, "clk2p_ps": 120.0, "slew_p_ps": 60.0, "slew_pb_ps": 55.0,
         "skew_ps": "5/-4", "ok": str(not flags and pw > cap), "flags": flags}
    return r


def write_tsv(path, rows):
    with open(path, "w") as f:
        f.write("\t".join(KEYS) + "\n")
        for r in rows:
            f.write("\t".join("%.2f" % r[k] if isinstance(r[k], float) else str(r[k]) for k in KEYS) + "\n")


# One table of the pair rebank_dpgen_1 + rebank_plat_1, two or three rows per process corner with unequal margins.
# Known answers: per corner the row named SMALL; over all rows the lowest ratio is tt's row LOW (1.43, not the
# smallest margin of tt: 45 ps at ratio 1.45).
GRID = {
    "tt": [("r0", "rise", 400.0, 280.0, "LOW"), ("l0", "fall", 145.0, 100.0, "SMALL"), ("r1", "fall", 900.0, 600.0, "")],
    "ss": [("r0", "fall", 700.0, 300.0, ""), ("l1", "rise", 520.0, 330.0, "SMALL")],
    "ff": [("l0", "rise", 260.0, 150.0, "SMALL"), ("r0", "rise", 380.0, 160.0, "")],
    "sf": [("r1", "rise", 610.0, 240.0, ""), ("r0", "fall", 480.0, 250.0, "SMALL")],
    "fs": [("l1", "fall", 350.0, 170.0, "SMALL"), ("r1", "rise", 555.0, 180.0, "")],
}


def grid_rows():
    rows = []
    for corner, rs in GRID.items():
        for i, (cond, edge, pw, cap, tag) in enumerate(rs):
            rows.append((tag, row(corner, (-40.0, 27.0, 125.0)[i], 1.80, cond, edge, pw, cap)))
    return rows


def run_json(rows):
    import margin
    d = scratch()
    tsv = os.path.join(d, "rebank_dpgen_1__rebank_plat_1.tsv")
    write_tsv(tsv, rows)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = margin.cmd_json("rebank_plat_1", os.path.join(d, "m.json"), [tsv])
    if rc != 0:
        raise Miss("margin.py json exited %r" % rc)
    return json.load(open(os.path.join(d, "m.json")))["rows"], out.getvalue()


@site("margin_corner_smallest", "margin.py", r"w = min\(sel, key=key\)")
def corner_smallest():
    tagged = grid_rows()
    want = {r["corner"]: (r["pw_ps"], r["cap_ps"]) for tag, r in tagged if tag == "SMALL"}
    pick = lambda rows: {r["corner"]: (r["value"], r["required"]) for r in run_json(rows)[0]
                         if "lowest ratio" not in r["condition"]}
    return both_orders([r for _, r in tagged], pick, want, "the datasheet row of each corner (pulse, capture ps)")


@site("margin_lowest_ratio", "margin.py", r"lo = min\(data, key=lambda r: \(r\[\"ratio\"\]")
def lowest_ratio():
    tagged = grid_rows()
    low = next(r for tag, r in tagged if tag == "LOW")
    pick = lambda rows: [(r["corner"], r["value"], r["required"]) for r in run_json(rows)[0]
                         if "lowest ratio" in r["condition"]]
    return both_orders([r for _, r in tagged], pick, [(low["corner"], low["pw_ps"], low["cap_ps"])],
                       "the datasheet's lowest-ratio row (corner, pulse, capture ps)")


@site("margin_json_smallest", "margin.py", r"w = min\(rows, key=lambda r: r\[\"value\"\] - r\[\"required\"\]\)")
def json_smallest():
    rows = [r for _, r in grid_rows()]
    pick = lambda rs: next(t for t in run_json(rs)[1].split() if t.startswith("smallest="))
    return both_orders(rows, pick, "smallest=45.0ps", "the smallest margin margin.py json prints")


def verdict_worst(rows, grid):
    import margin
    d = scratch()
    tsv = os.path.join(d, "rebank_dpgen_1__rebank_plat_1.tsv")
    write_tsv(tsv, rows)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        margin.cmd_verdict(tsv, grid=grid)
    line = out.getvalue().splitlines()[0]
    return line[line.index(" worst ") + 1:].split(";")[0]


@site("margin_verdict_worst", "margin.py", r"worst = min\(rows, key=pulse\.rank, default=None\)")
def gate_worst():
    grid = [("tt", 27.0, 1.80)]
    ok = [row("tt", 27.0, 1.80, c, e, pw, cap) for c, e, pw, cap in
          (("r0", "rise", 560.0, 180.0), ("r0", "fall", 430.0, 300.0), ("l0", "rise", 600.0, 150.0), ("l0", "fall", 700.0, 200.0))]
    a = both_orders(ok, lambda rs: verdict_worst(rs, grid), "worst tt 27C 1.80V r0 fall margin=130.00ps",
                    "the margin gate's worst row, every row passing")
    # a flagged row ranks first whatever its margin: the verdict's other term
    flagged = ok[:3] + [row("tt", 27.0, 1.80, "l0", "fall", 900.0, 200.0, "runt(P=1.50V,PB=0.10V)")]
    b = both_orders(flagged, lambda rs: verdict_worst(rs, grid),
                    "worst tt 27C 1.80V l0 fall margin=700.00ps runt(P=1.50V,PB=0.10V)",
                    "the margin gate's worst row, one row flagged")
    return a + "; " + b


@site("margin_sweep_range", "margin.py", r"return \"%\.0f\.\.%\.0f\" % \(min\(values\), max\(values\)\)")
def sweep_range():
    import margin
    return both_orders([612.4, 388.0, 947.6, 455.1], margin.span, "388..948", "the sweep page's pulse-width range")
