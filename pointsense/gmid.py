import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from pointsense.wrdata import read_wrdata

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = {"tt": (27,), "ss": (27, -40), "ff": (27, 105), "sf": (27,), "fs": (27,)}
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 10.0
VDS = 1.0
VGS_START, VGS_STOP, VGS_STEP = 0.25, 1.80, 0.025
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
QUANTITIES = ("ids", "gm", "gds", "fug", "vdss", "vth")
COLUMNS = ("temp_c", "l_um", "vgs_v", "id_w_ua_per_um", "gm_id_per_v", "ft_ghz",
           "vdsat_v", "gds_w_us_per_um", "gm_gds", "vth_v")
TIMEOUT_S = 300


class TableError(RuntimeError):
    pass


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOShv.lib").is_file():
        raise TableError(f"no cornerMOShv.lib under {path}")
    return path


def vgs_points():
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return VGS_START + VGS_STEP * np.arange(count)


def probe(kind, index, quantity):
    return f"@n.xm{index}.n{DEVICES[kind]}[{quantity}]"


def write_deck(folder, kind, corner, kit):
    # PMOS runs with negative gate and drain so that the source stays at ground
    sign = 1 if kind == "nmos" else -1
    models = kit / "models"
    lines = [f"gm/ID sweep {DEVICES[kind]} mos_{corner}",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner}",
             f"vd d 0 {sign * VDS}",
             "vg g 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 {DEVICES[kind]} w={WIDTH_UM}u l={length}u ng=1")

    probes = [probe(kind, index, quantity)
              for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(probes)]
    for temp in CORNERS[corner]:
        lines += [f"option temp={temp}",
                  f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
                  f"wrdata sweep_{temp}.txt " + " ".join(probes)]
    lines += [".endc", ".end"]
    (folder / "sweep.sp").write_text("\n".join(lines) + "\n")

    osdi = kit / "osdi"
    init = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in OSDI_FILES]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_ngspice(folder):
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")
    for marker in ("Error", "error:", "singular matrix", "Timestep too small"):
        if marker in log:
            raise TableError(f"ngspice reported '{marker}'\n{log[-2000:]}")


def read_sweep(path, kind, expected_vgs):
    data = read_wrdata(path)
    swept = np.abs(data["v-sweep"])
    if len(swept) != len(expected_vgs) or not np.allclose(swept, expected_vgs, atol=1e-6):
        raise TableError(f"{path}: gate sweep does not match the {len(expected_vgs)} planned points")
    sweep = {}
    for index in range(len(LENGTHS_UM)):
        for quantity in QUANTITIES:
            name = probe(kind, index, quantity)
            if name not in data:
                raise TableError(f"{path}: column {name} missing")
            sweep[index, quantity] = data[name]
    return sweep


def build_rows(sweep, temp, vgs):
    rows = []
    width = WIDTH_UM
    for index, length in enumerate(LENGTHS_UM):
        ids = np.abs(sweep[index, "ids"])
        gm = np.abs(sweep[index, "gm"])
        gds = np.abs(sweep[index, "gds"])
        if np.any(ids <= 0) or np.any(gds <= 0):
            raise TableError(f"L = {length} um: zero drain current or gds")
        for point in range(len(vgs)):
            rows.append((temp, length, vgs[point],
                         ids[point] / width * 1e6,
                         gm[point] / ids[point],
                         sweep[index, "fug"][point] * 1e-9,
                         sweep[index, "vdss"][point],
                         gds[point] / width * 1e6,
                         gm[point] / gds[point],
                         abs(sweep[index, "vth"][point])))
    return rows


def generate(kind, corner, kit):
    vgs = vgs_points()
    with tempfile.TemporaryDirectory(prefix="gmid_") as name:
        folder = Path(name)
        write_deck(folder, kind, corner, kit)
        run_ngspice(folder)
        rows = []
        for temp in CORNERS[corner]:
            sweep = read_sweep(folder / f"sweep_{temp}.txt", kind, vgs)
            rows += build_rows(sweep, temp, vgs)
    return rows


def write_table(path, kind, corner, rows):
    terminal = "VSG, |ID|, |VTH|" if kind == "pmos" else "VGS, ID, VTH"
    header = [
        "# generated by pointsense/gmid.py; do not edit",
        f"# {DEVICES[kind]} at mos_{corner}, W = {WIDTH_UM:g} um, ng = 1, |VDS| = {VDS:g} V, "
        f"bulk at source, columns in {terminal}",
        "# ft is the PSP fug, gm / (2 pi (cgg + overlap)); vdsat is the PSP vdss",
        ",".join(COLUMNS),
    ]
    body = [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(header + body) + "\n")


def load_table(path):
    """Read a table written here into a dict from column name to array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split(",")
    if tuple(names) != COLUMNS:
        raise ValueError(f"{path}: columns {names}, expected {list(COLUMNS)}")
    try:
        data = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: ragged rows")
    return {name: data[:, index] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate gm/ID tables with ngspice.")
    parser.add_argument("--out", default="tables", help="output folder")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    options = parser.parse_args(argv)

    try:
        kit = kit_ngspice()
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        for kind in options.device or sorted(DEVICES):
            for corner in options.corner or sorted(CORNERS):
                rows = generate(kind, corner, kit)
                path = out / f"gmid_{kind}_{corner}.csv"
                write_table(path, kind, corner, rows)
                print(f"{path}: {len(rows)} rows")
    except (TableError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
