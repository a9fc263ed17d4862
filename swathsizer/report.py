import math
import tomllib
from pathlib import Path

import numpy as np

from swathsizer import pelgrom, tables
from swathsizer.kit import DEVICES
from swathsizer.netlist import ENVIRONMENT

TEMPLATE = "characterisation.md.j2"
TEMPERATURES = ("tt_m40", "tt_27", "tt_85")
REPORT_LENGTHS = (1.0, 20.0)
REPORT_DRAIN_VOLTAGE = 0.9
# Decades of the table shown in the report
REPORT_DENSITIES = tuple(10.0 ** exponent for exponent in range(-11, -3))

# The plan's first numbers, each a device, corner, W, L, drain current and what the plan gives
PLAN_POINTS = (
    ("nfet_01v8", "tt_27", 2.0, 20.0, 1e-6, {"gm_id_per_v": 6.5, "vgs_v": 0.83, "cgg_pf": 0.23}),
    ("pfet_01v8", "tt_27", 8.0, 20.0, 1.125e-6, {"gm_id_per_v": 6.6, "vgs_v": 1.32, "cgg_pf": 0.84}),
    ("pfet_01v8", "ss_m40", 8.0, 20.0, 2e-6, {"vgs_v": 1.49}),
)

def read_manifest(folder):
    path = Path(folder) / tables.MANIFEST
    if not path.is_file():
        raise tables.TableError(f"{path}: the sweep manifest does not exist (make characterise writes it)")
    text = path.read_text()
    if not text.startswith(tables.GENERATED):
        raise tables.TableError(f"{path}: first line does not say that swathsizer characterise generated it")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise tables.TableError(f"{path}: not valid TOML, {error}") from None


def lookup(table, length, vds, density, column):
    """A column at a drain current per square, interpolated in the log of the density."""
    rows = table[(table["l_um"] == length) & (table["vds_v"] == vds)]
    if rows.empty:
        raise tables.TableError(f"no rows at L = {length:g} um and V_DS = {vds:g} V")
    densities = rows["id_per_square_a"].to_numpy()
    if not densities[0] <= density <= densities[-1]:
        return None
    return float(np.interp(math.log(density), np.log(densities), rows[column].to_numpy()))


def figure(value, digits=3):
    return "n/a" if value is None else f"{value:.{digits}g}"


def gmid_rows(folder, device):
    loaded = {corner: tables.read_table(tables.table_path(folder, device, corner)) for corner in TEMPERATURES}
    rows = []
    for density in REPORT_DENSITIES:
        cells = [figure(lookup(loaded[corner], length, REPORT_DRAIN_VOLTAGE, density, "gm_id_per_v"))
                 for length in REPORT_LENGTHS for corner in TEMPERATURES]
        rows.append((f"{density:.0e}", cells))
    return rows


def plan_rows(folder):
    rows = []
    for device, corner, w, l, current, plan in PLAN_POINTS:
        table = tables.read_table(tables.table_path(folder, device, corner))
        density = current * l / w
        found = {
            "gm_id_per_v": lookup(table, l, REPORT_DRAIN_VOLTAGE, density, "gm_id_per_v"),
            "vgs_v": lookup(table, l, REPORT_DRAIN_VOLTAGE, density, "vgs_v"),
            "cgg_pf": lookup(table, l, REPORT_DRAIN_VOLTAGE, density, "cgg_ff_per_um2"),
        }
        if found["cgg_pf"] is not None:
            found["cgg_pf"] *= w * l * 1e-3
        for name, value in plan.items():
            rows.append({"device": device, "corner": corner, "size": f"{w:g}/{l:g}", "current": f"{1e6 * current:g}",
                         "figure": {"gm_id_per_v": "g_m/I_D (1/V)", "vgs_v": "V_GS (V)", "cgg_pf": "C_gg (pF)"}[name],
                         "plan": f"{value:g}", "table": figure(found[name])})
    return rows


def render(folder, corners):
    folder = Path(folder)
    manifest = read_manifest(folder)
    fit = pelgrom.read_results(folder / "pelgrom.toml")
    missing = [corner.name for corner in corners if corner.name not in manifest["corners"]]
    if missing:
        raise tables.TableError(f"{folder}: the tables lack corners {', '.join(missing)} of the limits file")
    for device in DEVICES:
        for corner in corners:
            tables.read_table(tables.table_path(folder, device, corner.name))
    template = ENVIRONMENT.get_template(TEMPLATE)
    return template.render(
        folder=folder.as_posix(),
        manifest=manifest,
        corners=corners,
        devices=DEVICES,
        temperatures=TEMPERATURES,
        lengths=REPORT_LENGTHS,
        vds=REPORT_DRAIN_VOLTAGE,
        gmid={device: gmid_rows(folder, device) for device in DEVICES},
        plan=plan_rows(folder),
        fit=fit,
        allowed=pelgrom.STANDARD_ERRORS,
    )


def write_report(folder, corners, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(folder, corners))
    return out


def write_plot(folder, corners, out):
    try:
        import matplotlib
    except ImportError:
        raise tables.TableError("the plot needs matplotlib: pip install '.[plot]'") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    styles = {"tt_m40": "tab:blue", "tt_27": "tab:green", "tt_85": "tab:red"}
    for axis, device in zip(axes, DEVICES):
        for corner in TEMPERATURES:
            table = tables.read_table(tables.table_path(folder, device, corner))
            for length, dash in zip(REPORT_LENGTHS, ("--", "-")):
                rows = table[(table["l_um"] == length) & (table["vds_v"] == REPORT_DRAIN_VOLTAGE)]
                axis.semilogx(rows["id_per_square_a"], rows["gm_id_per_v"], dash, color=styles[corner],
                              label=f"{corner}, L = {length:g} um")
        axis.set_title(f"{device}, W = 2 um, V_DS = {REPORT_DRAIN_VOLTAGE:g} V", fontsize=9)
        axis.set_xlabel("I_D per square (A)", fontsize=9)
        axis.grid(True, which="major", linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("g_m/I_D (1/V)", fontsize=9)
    axes[1].legend(fontsize=7)
    figure_.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # Fixed metadata so that a rerun on the same tables writes the same file
    figure_.savefig(out, dpi=90, metadata={"Software": None})
    pyplot.close(figure_)
    return out
