# ============================================================================
# ranges.py  PCells at their range ends, run by klayout -zz -r
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poshcells import lef, library, tech  # noqa: E402
from poshcells.build import build, fail  # noqa: E402
from poshcells.cells import table, xc  # noqa: E402

CELL = "pos_lsup_xc_1"

# variant          parameters
VARIANTS = {
    "default":              {},
    "pdw_least":            {"pull_down_w": "0.3u"},
    "pdw_most":             {"pull_down_w": "1.035u"},
    "fingers_least":        {"pull_down_fingers": "1"},
    "fingers_2":            {"pull_down_fingers": "2"},
    "puw_most":             {"pull_up_w": "0.37u"},
    "pul_least":            {"pull_up_l": "0.4u"},
    "pul_most":             {"pull_up_l": "2u"},

    # failing values of the repair issue
    "pul_0p56":             {"pull_up_l": "0.56u"},
    "pul_0p805":            {"pull_up_l": "0.805u"},
    "pdw_0p5":              {"pull_down_w": "0.5u"},

    # odd grid steps
    "puw_0p335":            {"pull_up_w": "0.335u"},
    "pdw_0p305":            {"pull_down_w": "0.305u"},
    "puw_0p305":            {"pull_up_w": "0.305u"},
    "pul_0p455":            {"pull_up_l": "0.455u"},

    # corners of the ranges
    "pdw_least_puw_most":   {"pull_down_w": "0.3u", "pull_up_w": "0.39u"},
    "pdw_most_fingers_1":   {"pull_down_w": "1.035u", "pull_down_fingers": "1"},
    "pdw_most_pul_most":    {"pull_down_w": "1.035u", "pull_up_l": "2u"},
    "least_all":            {"pull_down_w": "0.3u", "pull_down_fingers": "1", "pull_up_l": "0.4u"},
    "puw_most_pul_most":    {"pull_up_w": "0.37u", "pull_up_l": "2u"},
    "puw_most_fingers_1":   {"pull_up_w": "0.37u", "pull_down_fingers": "1", "pull_up_l": "0.4u"},

    # failing values of the second repair
    "pdw_1p005_puw_0p335":  {"pull_down_w": "1.005u", "pull_up_w": "0.335u"},
    "pdw_0p87_fingers_1":   {"pull_down_w": "0.87u", "pull_down_fingers": "1"},
}

# swept parameter   fixed parameters          sweep held with them
SWEEPS = [
    ("pull_down_w",     {}),
    ("pull_up_w",       {"pull_down_w": 0.30}),
    ("pull_up_w",       {"pull_down_w": 0.70}),
    ("pull_up_w",       {"pull_down_w": 1.00}),
    ("pull_down_w",     {"pull_down_fingers": 1}),
    ("pull_down_w",     {"pull_down_fingers": 2}),
    ("pull_up_l",       {}),
]


# primitive          PCell             parameters
PRIMITIVES = {
    "hv_nmos_least":    ("pos_mos",        {"device": "sg13_hv_nmos", "w": "0.3u", "l": "0.45u"}),
    "hv_pmos_least":    ("pos_mos",        {"device": "sg13_hv_pmos", "w": "0.3u", "l": "0.4u", "gate": "bottom"}),
    "lv_nmos_least":    ("pos_mos",        {"device": "sg13_lv_nmos", "w": "0.3u", "l": "0.13u", "gate": "none"}),
    "lv_pmos_least":    ("pos_mos",        {"device": "sg13_lv_pmos", "w": "0.3u", "l": "0.13u"}),
    "hv_nmos_most":     ("pos_mos",        {"device": "sg13_hv_nmos", "w": "10u", "l": "10u", "fingers": "2"}),
    "hv_pmos_most":     ("pos_mos",        {"device": "sg13_hv_pmos", "w": "10u", "l": "10u", "fingers": "2",
                                            "gate": "bottom"}),
    "lv_nmos_fingers":  ("pos_mos",        {"device": "sg13_lv_nmos", "w": "0.3u", "l": "0.13u", "fingers": "64"}),
    "lv_pmos_odd":      ("pos_mos",        {"device": "sg13_lv_pmos", "w": "0.305u", "l": "0.135u", "fingers": "3"}),
    "diffusion_least":  ("pos_diffusion",  {"polarity": "n", "oxide": "lv", "w": "0.3u", "l": "0.41u"}),
    "diffusion_most":   ("pos_diffusion",  {"polarity": "p", "oxide": "hv", "w": "10u", "l": "20u"}),
    "diffusion_p_lv":   ("pos_diffusion",  {"polarity": "p", "oxide": "lv", "w": "0.305u", "l": "0.4u"}),
    "diffusion_n_hv":   ("pos_diffusion",  {"polarity": "n", "oxide": "hv", "w": "0.41u", "l": "0.3u"}),
    "tie_least":        ("pos_tie",        {"kind": "substrate", "oxide": "lv", "l": "0.41u"}),
    "tie_most":         ("pos_tie",        {"kind": "well", "oxide": "hv", "l": "20u"}),
    "tie_well_lv":      ("pos_tie",        {"kind": "well", "oxide": "lv", "l": "0.41u"}),
    "tie_substrate_hv": ("pos_tie",        {"kind": "substrate", "oxide": "hv", "l": "0.415u"}),
    "pair_least":       ("pos_cross_pair", {"device": "sg13_hv_pmos", "w": "0.3u", "l": "0.4u", "rise": "0.74u"}),
    "pair_most":        ("pos_cross_pair", {"device": "sg13_hv_nmos", "w": "10u", "l": "10u", "rise": "20u"}),
    "pair_lv":          ("pos_cross_pair", {"device": "sg13_lv_nmos", "w": "0.3u", "l": "0.3u", "rise": "0.74u"}),
    "pair_odd":         ("pos_cross_pair", {"device": "sg13_lv_pmos", "w": "0.305u", "l": "0.305u", "rise": "1.05u"}),
    "pin_least":        ("pos_pin",        {"x": "0u", "y": "0u", "points": "2"}),
    "pin_most":         ("pos_pin",        {"x": "99.84u", "y": "99.96u", "points": "16"}),

    # contact arrays with odd slack, failing values of the second repair
    "hv_pmos_odd_cuts": ("pos_mos",        {"device": "sg13_hv_pmos", "w": "6.135u", "l": "1.915u", "fingers": "1",
                                            "gate": "none"}),
    "diffusion_odd_cuts": ("pos_diffusion", {"polarity": "n", "oxide": "lv", "w": "7.765u", "l": "0.695u"}),
    "pair_odd_cuts_1":  ("pos_cross_pair", {"device": "sg13_hv_nmos", "w": "4.815u", "l": "8.335u",
                                            "rise": "10.155u"}),
    "pair_odd_cuts_2":  ("pos_cross_pair", {"device": "sg13_hv_nmos", "w": "9.735u", "l": "3.47u",
                                            "rise": "17.335u"}),
}

CONFIG = """# written by poshcells/ranges.py
kind = "{kind}"
kit  = "ihp-sg13g2"
name = "{name}"

[library]
cells  = [{cells}]
layout = "{folder}/{{cell}}.gds"
{extra}"""

XC_LIBRARY = """schematic = "{folder}/{{cell}}.spice"
lef       = ["{folder}/{{cell}}.lef", "lef/poshcells_site.lef"]
joined    = ["VSS", "VDDH"]
bias      = {{VDDH = "vddh"}}
"""


def text(name, value):
    if name == "pull_down_fingers":
        return str(value)
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def tag(name, value):
    short = {"pull_down_w": "pdw", "pull_up_w": "puw", "pull_down_fingers": "fingers", "pull_up_l": "pul"}[name]
    return f"{short}_{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def sweep_variants(kit):
    """Every 5 nm step of each swept range, the rest at default."""
    variants = {}
    for name, fixed in SWEEPS:
        sizes = xc.Sizes(**fixed)
        least, most = xc.size_ranges(kit, sizes)[name]
        steps = round((most - least) / kit.grid)
        for step in range(steps + 1):
            value = kit.snap(least + step * kit.grid)
            values = {key: text(key, each) for key, each in fixed.items()}
            values[name] = text(name, value)
            label = "_".join([tag(key, each) for key, each in fixed.items()] + [tag(name, value)])
            variants[f"sweep_{label}"] = values
    return variants


def config(path, kind, names, extra=""):
    folder = path.parent.as_posix()
    cells = ", ".join(f'"{name}"' for name in names)
    path.write_text(CONFIG.format(kind=kind, name=path.stem, cells=cells, folder=folder, extra=extra))


def draw_xc_variant(kit, folder, name, values):
    """Layout, schematic and LEF of one size variant of pos_lsup_xc_1."""
    build(CELL, folder / f"{name}.gds", values, top_name=name)
    sizes = library.xc_sizes(values, kit.grid)
    (folder / f"{name}.spice").write_text(xc.schematic(kit, name, sizes))

    # a size variant keeps the cell's pin domains
    table.DOMAINS[name] = table.DOMAINS[CELL]
    lef.write_lef(folder / f"{name}.gds", folder / f"{name}.spice", folder / f"{name}.lef")


def main(out):
    kit = tech.current()
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)

    # pos_lsup_xc_1 variants with schematic and LEF
    names = []
    for variant, values in {**VARIANTS, **sweep_variants(kit)}.items():
        name = f"{CELL}_{variant}"
        draw_xc_variant(kit, folder, name, values)
        names.append(name)
    config(folder / "xc_ranges.toml", "cells", names, XC_LIBRARY.format(folder=folder.as_posix()))

    # primitives, layout only
    names = []
    for variant, (pcell, values) in PRIMITIVES.items():
        name = f"prim_{variant}"
        build(pcell, folder / f"{name}.gds", values, top_name=name)
        names.append(name)
    config(folder / "primitives.toml", "analog", names)


if __name__ == "__main__":
    out = globals().get("out")
    if not out:
        fail("give -rd out=FOLDER")
    try:
        main(out)
    except SystemExit:
        raise
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")
