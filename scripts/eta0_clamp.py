"""Where the binned eta0 of inv_1's nfet meets BSIM4's clamp in sw_polycd, and the drain
current's vertex with the kit's card and with eta0 raised (SIFTA method, "Sensitivities")."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sifta.cells import TEMPLATES, match  # noqa: E402
from sifta.config import load_config  # noqa: E402
from sifta.kit import HD, Kit, atomic_write, work_dir  # noqa: E402
from sifta.params import cell_netlists, evaluate, read_params  # noqa: E402
from sifta.session import Session  # noqa: E402

STEP = 1 / 64          # in sigma
SPAN = (-1.0, 0.5)     # in sigma
RAISE = 0.005          # added to the bin's eta0 in the copy
CLAMP = 1e-4           # b4v5ld.c: eta0 + etab*Vbseff below this is smoothed
NFET = "sky130_fd_pr__nfet_01v8"
OTHERS = ("mux2i_1", "xor2_1", "maj3_1", "einvp_1", "nand2_1")


def read_cards(models_fet: Path) -> dict:
    """The .model cards inside the nfet's subcircuit: name -> {parameter: text}."""
    cards, name, inside = {}, None, False
    with open(models_fet) as fh:
        for line in fh:
            words = line.split()
            if words[:2] == [".subckt", NFET]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                break
            elif inside and words[:1] == [".model"]:
                name = words[1]
                cards[name] = {}
            elif inside and name and line.startswith("+"):
                for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[1:]):
                    cards[name][m.group(1).lower()] = m.group(2).strip("{}")
    return cards


def fet_file(models: Path) -> Path:
    """The kit's models_fet.spice that a model include reads."""
    return next(Path(ln.split()[1]) for ln in models.read_text().splitlines()
                if ln.startswith(".include") and ln.rstrip().endswith("models_fet.spice"))


def value(card: dict, key: str, names: dict) -> float:
    return evaluate(card.get(key, "0"), lambda n: names[n.lower()], key)


def effective(card: dict, l: float, w: float, names: dict) -> tuple:
    """Leff and Weff (m) as b4v5temp.c forms them for binning, one finger."""
    def g(key):
        return value(card, key, names)

    lnew, wnew = l + g("xl"), w + g("xw")
    t0, t1 = lnew ** g("lln"), wnew ** g("lwn")
    dl = g("lint") + g("ll") / t0 + g("lw") / t1 + g("lwl") / (t0 * t1)
    t2, t3 = lnew ** g("wln"), wnew ** g("wwn")
    dw = g("wint") + g("wl") / t2 + g("ww") / t3 + g("wwl") / (t2 * t3)
    return lnew - 2 * dl, wnew - 2 * dw


def binned(card: dict, key: str, l: float, w: float, names: dict) -> float:
    leff, weff = effective(card, l, w, names)
    unit = 1e-6 if value(card, "binunit", names) == 1 else 1.0
    il, iw = unit / leff, unit / weff
    return (value(card, key, names) + value(card, "l" + key, names) * il
            + value(card, "w" + key, names) * iw + value(card, "p" + key, names) * il * iw)


class Bin:
    """One card with the corner's nominal λ; u moves sw_polycd in sigma."""

    def __init__(self, name: str, card: dict, params: dict, raised: float = 0.0):
        self.name, self.card, self.raised = name, card, raised
        self.polycd, self.activecd = params["sw_polycd"], params["sw_activecd"]

    def names(self, u: float) -> dict:
        return {"sw_polycd": self.polycd.nominal + u * self.polycd.sigma,
                "sw_activecd": self.activecd.nominal}

    def eta0(self, u: float, l: float, w: float) -> float:
        return binned(self.card, "eta0", l, w, self.names(u)) + self.raised

    def etab(self, u: float, l: float, w: float) -> float:
        return binned(self.card, "etab", l, w, self.names(u))

    def crossing(self, l: float, w: float, lo: float = -20.0, hi: float = 20.0):
        """u at which eta0 (Vbs = 0) reaches the clamp, or None inside lo..hi."""
        def f(u):
            return self.eta0(u, l, w) - CLAMP

        if f(lo) * f(hi) > 0:
            return None
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if f(lo) * f(mid) > 0 else (lo, mid)
        return 0.5 * (lo + hi)


def read(s: Session, name: str) -> float:
    v = s.ng.vector(name)
    if v is None:
        raise SystemExit(f"no {name} after op")
    return float(v[0])


def shown_model(s: Session, device: str) -> str:
    s.ng.command(f"show {device} : l")
    for line in s.ng.take_lines():
        words = line.split()
        if words[:1] == ["model"]:
            return words[1]
    raise SystemExit(f"ngspice shows no model for {device}")


def raised_include(models: Path, card: str, delta: float) -> tuple:
    """A run-time copy of models_fet.spice whose card `card` has eta0 + delta, and a copy
    of the model include that reads it. Returns (include, old eta0 text, new)."""
    text = models.read_text()
    fet = fet_file(models)
    out, inside, old, new = [], False, None, None
    for line in fet.read_text().splitlines(keepends=True):
        words = line.split()
        if words[:1] == [".model"]:
            inside = words[1] == card
        elif inside and line.startswith("+"):
            m = re.search(r"(?<![\w])eta0\s*=\s*(\S+)", line)
            if m:
                if old is not None:
                    raise SystemExit(f"{fet}: card {card} states eta0 twice")
                old = m.group(1)
                new = f"{float(old) + delta:.15g}"
                line = line[:m.start(1)] + new + line[m.end(1):]
        out.append(line)
    if old is None:
        raise SystemExit(f"{fet}: card {card} has no eta0")
    folder = work_dir() / "eta0_clamp"
    fet_copy = folder / "models_fet.spice"
    atomic_write(fet_copy, "".join(out))
    include = folder / models.name
    atomic_write(include, text.replace(str(fet), str(fet_copy)))
    return include, old, new


def sweep(models: Path, cfg, p, bias: float, w: float, l: float) -> dict:
    device = f"m.x1.m{NFET}"
    deck = (f"* nfet drain current against sw_polycd\n.include {models}\n"
            f"Vd d 0 {bias}\nVg g 0 {bias}\n"
            f"X1 d g 0 0 {NFET} w={w:g} l={l:g}\n"
            f".temp {cfg.temperature}\n.end\n")
    s = Session(deck, "eta0_clamp")
    u = np.arange(round(SPAN[0] / STEP), round(SPAN[1] / STEP) + 1) * STEP
    out = {"u": u, "id": [], "vbs": [], "lint": []}
    try:
        s.set_params({p.name: p.nominal})
        s.command("op")
        model = shown_model(s, device)
        out["model"] = model
        out["card_eta0"] = read(s, f"@{model}[eta0]")
        # the instance has no eta0 to ask for: ngspice prints "no such parameter"
        s.ng.command(f"print @{device}[eta0]")
        lines = s.ng.take_lines()
        out["instance_eta0"] = next((ln.strip() for ln in lines if "eta0" in ln), "")
        s.command("destroy all")
        for x in u:
            s.set_params({p.name: p.nominal + x * p.sigma})
            s.command("op")
            out["id"].append(-read(s, "i(vd)"))
            out["vbs"].append(read(s, f"@{device}[vbs]"))
            out["lint"].append(read(s, f"@{model}[lint]"))
            s.command("destroy all")
    finally:
        s.close()
    for key in ("id", "vbs", "lint"):
        out[key] = np.array(out[key])
    return out


def vertex(u, ids) -> tuple:
    """Where the change a step flips sign, and where it changes most."""
    d = np.diff(ids)
    flips = [u[k + 1] for k in range(len(d) - 1) if np.sign(d[k]) != np.sign(d[k + 1])]
    jump = np.abs(np.diff(d))
    k = int(np.argmax(jump))
    return flips, u[k + 1], jump[k], float(np.median(jump))


def run_crossing(u, t3):
    """u at which eta0 + etab*Vbs, as run, reaches the clamp (linear between points)."""
    g = t3 - CLAMP
    for k in range(len(g) - 1):
        if g[k] == 0:
            return u[k]
        if g[k] * g[k + 1] < 0:
            return u[k] - g[k] * (u[k + 1] - u[k]) / (g[k + 1] - g[k])
    return None


def fmt_u(x) -> str:
    return "none" if x is None else f"{x:+.4f}"


def bin_table(kit: Kit, cfg, models: Path, cards: dict, params: dict):
    rows = []
    for path in cell_netlists():
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] and words[0][0].upper() == "X" and words[5] == NFET:
                size = dict(x.split("=", 1) for x in words[6:])
                rows.append((path.stem, words[0], float(size["w"]), float(size["l"])))
    built = {r[0] for r in rows}
    for short in OTHERS:
        cell = f"{HD}__{short}"
        if cell in built:
            continue
        rows += [(cell, f"{s.device.name} ({s.kit_name})", s.w, s.l)
                 for s in match(TEMPLATES[cell], kit) if s.device.model == NFET]

    # the bin of each size as ngspice selects it
    sizes = sorted({(r[2], r[3]) for r in rows})
    deck = [f"* nfet bins\n.include {models}\nVd d 0 0.9\nVg g 0 0.9"]
    deck += [f"X{k} d g 0 0 {NFET} w={w:g} l={l:g}" for k, (w, l) in enumerate(sizes)]
    deck.append(f".temp {cfg.temperature}\n.end\n")
    s = Session("\n".join(deck), "bins")
    try:
        s.command("op")
        picked = {size: shown_model(s, f"m.x{k}.m{NFET}").split(":")[-1]
                  for k, size in enumerate(sizes)}
    finally:
        s.close()

    print(f"\nnfets of the cells and their bins ({NFET}, W and L in um):")
    print(f"  {'cell':26s} {'device':18s} {'W':>5s} {'L':>5s}  bin")
    for cell, name, w, l in rows:
        print(f"  {cell:26s} {name:18s} {w:5.2f} {l:5.2f}  {picked[(w, l)]}")
    print("  bins: eta0 at nominal and the u (sigma) at which it reaches 1e-4, Vbs = 0")
    for (w, l), name in sorted(picked.items(), key=lambda x: x[1]):
        b = Bin(name, cards[name], params)
        card = cards[name]
        print(f"  {name} (lmin {card['lmin']} lmax {card['lmax']} wmin {card['wmin']} "
              f"wmax {card['wmax']}), W {w:g} L {l:g}: eta0 {b.eta0(0, l * 1e-6, w * 1e-6):.4e}, "
              f"crossing u = {fmt_u(b.crossing(l * 1e-6, w * 1e-6))}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="tt", choices=["tt", "ss"])
    ap.add_argument("--bias", type=float, nargs="*", default=[0.9, 1.8])
    ap.add_argument("--width", type=float, default=0.65, help="um")
    ap.add_argument("--rows", action="store_true", help="print every point of the sweeps")
    a = ap.parse_args(argv)
    cfg = load_config(ROOT / "configs" / f"sky130_{a.config}.toml")
    kit = Kit(cfg.kit)
    models = kit.model_include(cfg.model_section, None)
    params = {p.name: p for p in read_params(kit, cfg.model_section, cell_netlists())}
    p = params["sw_polycd"]
    fet = fet_file(models)
    cards = read_cards(fet)
    w_um, l_um = a.width, 0.15
    w, l = w_um * 1e-6, l_um * 1e-6

    runs = {}
    for bias in a.bias:
        runs[("kit", bias)] = sweep(models, cfg, p, bias, w_um, l_um)
    name = runs[("kit", a.bias[0])]["model"].split(":")[-1]
    card = cards[name]
    raised, old, new = raised_include(models, name, RAISE)
    for bias in a.bias:
        runs[(f"eta0+{RAISE:g}", bias)] = sweep(raised, cfg, p, bias, w_um, l_um)

    b = Bin(name, card, params)
    nominal = b.names(0)
    leff, weff = effective(card, l, w, nominal)
    print(f"{cfg.name}: {NFET} W {w_um:g} um L {l_um:g} um selects "
          f"{runs[('kit', a.bias[0])]['model']} (lmin {card['lmin']} lmax {card['lmax']} "
          f"wmin {card['wmin']} wmax {card['wmax']}, binunit {card['binunit']}) in {fet}")
    print("  card: " + ", ".join(f"{k} {card[k]}" for k in
                                 ("eta0", "leta0", "weta0", "peta0",
                                  "etab", "letab", "wetab", "petab")))
    print(f"  card: lint = {card['lint']}, wint = {card['wint']}, xl {card['xl']}, "
          f"ll {card['ll']}, lw {card['lw']}, lwl {card['lwl']}")
    print(f"  sw_polycd nominal {p.nominal:g} m, sigma {p.sigma:g} m; sw_activecd nominal "
          f"{params['sw_activecd'].nominal:g} m")
    print(f"  at nominal: Leff {leff:.6e} m, Weff {weff:.6e} m, eta0 "
          f"{b.eta0(0, l, w):.4e}, etab {b.etab(0, l, w):.4e}")
    slope = (b.eta0(0.5, l, w) - b.eta0(-0.5, l, w))
    print(f"  eta0 changes by {slope:.4e} a sigma of sw_polycd (u, from nominal); eta0 = "
          f"{CLAMP:g} at u = {fmt_u(b.crossing(l, w))} (Vbs = 0)")
    up = Bin(name, card, params, RAISE)
    print(f"  copy with eta0 {old} -> {new} ({raised.parent}): eta0 = {CLAMP:g} at u = "
          f"{fmt_u(up.crossing(l, w))} (Vbs = 0)")
    first = runs[("kit", a.bias[0])]
    print(f"  ngspice reads back @{first['model']}[eta0] = {first['card_eta0']:.15g} (the "
          f"card's own eta0, before binning); instance: {first['instance_eta0'] or 'nothing'}")
    for (models_name, bias), r in runs.items():
        lint = np.array([value(card, "lint", b.names(x)) for x in r["u"]])
        print(f"  {models_name}, {bias} V: @{r['model']}[lint] against the card's "
              f"lint at each u: largest difference {np.max(np.abs(r['lint'] - lint)):.3g} m")

    print(f"\nsweeps: Vgs = Vds = bias, source and body at 0 V, u = {SPAN[0]:+g} .. "
          f"{SPAN[1]:+g} sigma in steps of {STEP:g} sigma; Vbs is the instance's (inside its "
          "source resistance)")
    print(f"  {'models':10s} {'bias':>4s} {'Id(0) uA':>10s} {'Vbs(0) mV':>9s}  "
          f"{'sign flip at':14s} {'largest change of the step at':30s} "
          f"{'crossing Vbs=0':>14s} {'crossing as run':>15s}")
    for (models_name, bias), r in runs.items():
        u, ids, vbs = r["u"], r["id"], r["vbs"]
        bb = up if models_name != "kit" else b
        # Vbs stands in for Vbseff: b4v5ld.c's two smoothing steps move it by under
        # 1e-4 V here, under 5e-6 in eta0 + etab*Vbseff.
        t3 = np.array([bb.eta0(x, l, w) + bb.etab(x, l, w) * v for x, v in zip(u, vbs)])
        flips, at, size, median = vertex(u, ids)
        k0 = int(np.argmin(np.abs(u)))
        print(f"  {models_name:10s} {bias:4.2f} {ids[k0] * 1e6:10.4f} {vbs[k0] * 1e3:9.3f}  "
              f"{(', '.join(f'{x:+.4f}' for x in flips) or 'none'):14s} "
              f"{f'{at:+.4f} ({size * 1e9:.3f} nA, median {median * 1e9:.3f})':30s} "
              f"{fmt_u(bb.crossing(l, w)):>14s} {fmt_u(run_crossing(u, t3)):>15s}")
        if a.rows:
            d = np.diff(ids)
            for k in range(len(u)):
                step = f"{d[k] * 1e9:9.3f} nA to the next" if k < len(d) else ""
                print(f"    u = {u[k]:+.4f}  Id = {ids[k] * 1e6:10.4f} uA  Vbs = "
                      f"{vbs[k] * 1e3:7.3f} mV  eta0+etab*Vbs = {t3[k]:+.4e}  {step}")

    bin_table(kit, cfg, models, cards, params)
    return 0


if __name__ == "__main__":
    sys.exit(main())
