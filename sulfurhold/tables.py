"""Sizing tables for sg13_lv devices, swept in ngspice at the signoff corners.

Writes tables/gmid_{nmos,pmos}_CORNER.csv, tables/ron_{nmos,pmos}_CORNER.csv and
tables/delay_inv_CORNER.csv. Run as `python3 -m sulfurhold.tables [--out tables]`.
"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "slow": ("ss", 1.08, 125, "wcs"),
    "cold": ("ss", 1.08, -40, "wcs"),
    "fast": ("ff", 1.32, -40, "bcs"),
}

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0]
VSB_V = [0.0, 0.3, 0.6, 0.9]
VGS_STEP = 0.02
VGS_MAX = 1.4
WIDTH_UM = 10.0

INVERTERS = [(0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0)]
LOADS_FF = [5, 10, 20, 50, 100]


def header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    return "\n".join([
        f"* sizing sweep at {corner}",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{passives if passives != 'typ' else 'typ'}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run_deck(text, workdir):
    deck = pathlib.Path(workdir) / "sweep.sp"
    deck.write_text(text)
    init = pathlib.Path(workdir) / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed on {deck}")
    return result.stdout


def device_sweep(kind, corner, vds, workdir):
    sign = 1 if kind == "nmos" else -1
    model = f"sg13_lv_{kind}"
    lines = [header(corner)]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 b {model} w={WIDTH_UM}u l={length}u")
    lines += [f"vd d 0 {sign * vds}", "vg g 0 0", "vb b 0 0", ".control"]
    probes = []
    for index in range(len(LENGTHS_UM)):
        device = f"@n.xm{index}.n{model}"
        probes += [f"{device}[ids]", f"{device}[gm]", f"{device}[cgg]",
                   f"{device}[cgsol]", f"{device}[cgdol]"]
    lines.append("save " + " ".join(probes))
    for vsb_index, vsb in enumerate(VSB_V):
        lines.append(f"alter vb dc = {-sign * vsb}")
        stop = sign * VGS_MAX
        lines.append(f"dc vg 0 {stop} {sign * VGS_STEP}")
        lines.append(f"wrdata sweep_{vsb_index}.txt " + " ".join(probes))
    lines += ["quit", ".endc", ".end", ""]
    run_deck("\n".join(lines), workdir)

    rows = []
    for vsb_index, vsb in enumerate(VSB_V):
        data = np.loadtxt(pathlib.Path(workdir) / f"sweep_{vsb_index}.txt")
        # wrdata repeats the sweep column before every vector
        vgs = np.abs(data[:, 0])
        values = data[:, 1::2]
        for index, length in enumerate(LENGTHS_UM):
            ids, gm, cgg, cgsol, cgdol = (values[:, 5 * index + k] for k in range(5))
            ids = np.abs(ids)
            for point in range(len(vgs)):
                rows.append((length, vgs[point], vsb, ids[point], abs(gm[point]),
                             abs(cgg[point]) + abs(cgsol[point]) + abs(cgdol[point])))
    return rows


def gmid_table(kind, corner, workdir):
    rows = device_sweep(kind, corner, 0.6, workdir)
    out = ["l_um,vgs_v,vsb_v,id_ua_per_um,gm_id_per_v,cgg_ff_per_um"]
    for length, vgs, vsb, ids, gm, cgg in rows:
        gm_id = gm / ids if ids > 1e-15 else 0.0
        out.append(f"{length:g},{vgs:.3f},{vsb:g},{ids / WIDTH_UM * 1e6:.6g},"
                   f"{gm_id:.4g},{cgg / WIDTH_UM * 1e15:.4g}")
    return "\n".join(out) + "\n"


def ron_table(kind, corner, workdir):
    vds = 0.01
    rows = device_sweep(kind, corner, vds, workdir)
    out = ["l_um,vgs_v,vsb_v,ron_ohm_um"]
    for length, vgs, vsb, ids, _gm, _cgg in rows:
        ron = vds / ids * WIDTH_UM if ids > 1e-15 else float("inf")
        out.append(f"{length:g},{vgs:.3f},{vsb:g},{ron:.5g}")
    return "\n".join(out) + "\n"


def delay_table(corner, workdir):
    _process, vdd, _temp, _passives = CORNERS[corner]
    lines = [header(corner), "vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 100p 20p 20p 2n 4n)"]
    for index, (wn, wp) in enumerate(INVERTERS):
        lines.append(f"xn{index} out{index} in 0 0 sg13_lv_nmos w={wn}u l=0.13u")
        lines.append(f"xp{index} out{index} in vdd vdd sg13_lv_pmos w={wp}u l=0.13u")
        lines.append(f"cl{index} out{index} 0 10f")
    lines.append(".control")
    lines.append("set wr_singlescale")
    for load in LOADS_FF:
        for index in range(len(INVERTERS)):
            lines.append(f"alter cl{index} = {load}f")
        lines.append("tran 2p 4.2n")
        for index in range(len(INVERTERS)):
            lines.append(f"meas tran hl{index} trig v(in) val={vdd / 2} rise=1 "
                         f"targ v(out{index}) val={vdd / 2} fall=1")
            lines.append(f"meas tran lh{index} trig v(in) val={vdd / 2} fall=1 "
                         f"targ v(out{index}) val={vdd / 2} rise=1")
            lines.append(f'echo "delay {load} {index} $&hl{index} $&lh{index}"')
    lines += ["quit", ".endc", ".end", ""]
    stdout = run_deck("\n".join(lines), workdir)
    out = ["wn_um,wp_um,load_ff,tphl_ps,tplh_ps"]
    for line in stdout.splitlines():
        if line.startswith("delay "):
            _tag, load, index, hl, lh = line.split()
            wn, wp = INVERTERS[int(index)]
            out.append(f"{wn:g},{wp:g},{load},{float(hl) * 1e12:.1f},{float(lh) * 1e12:.1f}")
    if len(out) != 1 + len(LOADS_FF) * len(INVERTERS):
        raise RuntimeError(f"delay table at {corner} is incomplete")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tables")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    note = "# generated by sulfurhold/tables.py from ngspice sweeps; do not edit\n"
    for corner in args.corners:
        for kind in ("nmos", "pmos"):
            with tempfile.TemporaryDirectory(dir="/tmp") as workdir:
                (out / f"gmid_{kind}_{corner}.csv").write_text(note + gmid_table(kind, corner, workdir))
            with tempfile.TemporaryDirectory(dir="/tmp") as workdir:
                (out / f"ron_{kind}_{corner}.csv").write_text(note + ron_table(kind, corner, workdir))
        with tempfile.TemporaryDirectory(dir="/tmp") as workdir:
            (out / f"delay_inv_{corner}.csv").write_text(note + delay_table(corner, workdir))
        print(f"tables written for {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
