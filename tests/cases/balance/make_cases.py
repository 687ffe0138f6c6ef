from pathlib import Path

OUT = Path(__file__).resolve().parent
HEADER = "* Written by make_cases.py in this folder\n"
BASE = {("DA", "S"): 4.0, ("DB", "S"): 4.0, ("DA", "B"): 3.0, ("DB", "B"): 3.0, ("GA", "S"): 2.0, ("GB", "S"): 2.0,
        ("GA", "B"): 2.5, ("GB", "B"): 2.5, ("DA", "GA"): 0.5, ("DB", "GB"): 0.5, ("DA", "GB"): 0.05, ("DB", "GA"): 0.05,
        ("DA", "DB"): 1.0, ("GA", "GB"): 1.0, ("DA", "wd"): 5.0, ("DB", "wd"): 5.0, ("GA", "wg"): 4.0, ("GB", "wg"): 4.0,
        ("S", "B"): 6.0}
DEVICES = ["X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15", "X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15"]

def cell(name, caps, note, ports="DA DB GA GB S B"):
    lines = [f"* {note}", f".subckt {name} {ports}", *DEVICES]
    lines += [f"Cw{i} {a} {b} {value:.6g}e-15" for i, ((a, b), value) in enumerate(caps.items())]
    return "\n".join(lines + [f".ends {name}", ""])

def changed(base, **values):
    caps = dict(base)
    for key, value in values.items():
        a, b = key.split("_")
        caps[(a, b)] = value
    return caps

# (figure, A-side key, B-side key, base, label)
FIGURES = [("total_d", "DA_wd", "DB_wd", 5.0, 13.55, "DA total"), ("total_g", "GA_wg", "GB_wg", 4.0, 10.05, "GA total"),
           ("ds", "DA_S", "DB_S", 4.0, 4.0, "DA-S"), ("gs", "GA_S", "GB_S", 2.0, 2.0, "GA-S"),
           ("db", "DA_B", "DB_B", 3.0, 3.0, "DA-B"), ("gb", "GA_B", "GB_B", 2.5, 2.5, "GA-B")]
text = []
for kind, share in (("past", 0.0304), ("inside", 0.0296)):
    for figure, akey, bkey, value, whole, label in FIGURES:
        low = value - share * whole
        for larger, key in (("a", bkey), ("b", akey)):
            side = "A" if larger == "a" else "B"
            text.append(cell(f"{kind}_{figure}_{larger}", changed(BASE, **{key: low}),
                             f"{label} and its B side {share * 100:.2f} % apart, {side} larger"))
text.append(cell("worst_ds", changed(BASE, DB_S=3.8784, GB_B=2.45), "DA-S 3.04 % apart, GA-B 2 % apart"))
text.append(cell("worst_gb", changed(BASE, DB_S=3.92, GB_B=2.424), "DA-S 2 % apart, GA-B 3.04 % apart"))
(OUT / "limit.spice").write_text(HEADER + "\n".join(text))

small = changed(BASE, GA_S=1.0, GB_S=1.0)
text = [
    cell("small_past_a", changed(small, GB_S=0.949), "GA-S and GB-S under 1.7 fF, 0.051 fF apart, A larger"),
    cell("small_past_b", changed(small, GA_S=0.949), "GA-S and GB-S under 1.7 fF, 0.051 fF apart, B larger"),
    cell("small_inside_a", changed(small, GB_S=0.951), "GA-S and GB-S under 1.7 fF, 0.049 fF apart, A larger"),
    cell("small_inside_b", changed(small, GA_S=0.951), "GA-S and GB-S under 1.7 fF, 0.049 fF apart, B larger"),
    cell("small_floor", changed(small, GB_S=0.9695), "GA-S and GB-S 3.05 % apart but only 0.0305 fF"),
    cell("straddle_a", changed(small, GA_S=1.72, GB_S=1.669), "GA-S over 1.7 fF, GB-S under, 0.051 fF apart"),
    cell("straddle_b", changed(small, GA_S=1.669, GB_S=1.72), "GB-S over 1.7 fF, GA-S under, 0.051 fF apart"),
]
(OUT / "small.spice").write_text(HEADER + "\n".join(text))

text = []
for net in ("DA", "DB", "GA", "GB", "S", "B"):
    caps = {key: value for key, value in BASE.items() if net not in key}
    text.append(cell(f"bare_{net.lower()}", caps, f"no capacitor on {net}"))
text.append(cell("no_port_gb", BASE, "GB is no port", ports="DA DB GA S B"))
(OUT / "missing.spice").write_text(HEADER + "\n".join(text))
