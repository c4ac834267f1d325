"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice on IHP SG13G2."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

CORNERS = {"tt": ("mos_tt", 27.0), "ss_cold": ("mos_ss", -40.0), "ff_hot": ("mos_ff", 85.0)}
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 6.0, 10.0)
WIDTH_UM = 10.0
VDS = 0.3
VDS_STEP = 0.01
VGS_STOP = 1.2
VGS_STEP = 0.005


def deck(library, temperature, data_file):
    lines = [
        "* gm/ID sweep",
        f".lib {MODELS}/cornerMOSlv.lib {library}",
        f".temp {temperature}",
        "vg g 0 0",
        "vgn gn 0 0",
        "egp gp 0 g 0 -1",
    ]
    vectors = []
    for device in DEVICES:
        for k, length in enumerate(LENGTHS_UM):
            for side, vds in (("a", VDS), ("b", VDS + VDS_STEP)):
                name = f"{device[0]}{k}{side}"
                area = WIDTH_UM * 0.29
                geometry = (f"w={WIDTH_UM}u l={length}u ad={area:.3f}p as={area:.3f}p "
                            f"pd={2 * (WIDTH_UM + 0.29):.2f}u ps={2 * (WIDTH_UM + 0.29):.2f}u")
                # pmos sits mirrored below ground so one gate sweep serves both
                if device == "nmos":
                    lines.append(f"vd{name} d{name} 0 {vds}")
                    lines.append(f"xm{name} d{name} g 0 0 sg13_lv_nmos {geometry}")
                else:
                    lines.append(f"vd{name} d{name} 0 {-vds}")
                    lines.append(f"xm{name} d{name} gp 0 0 sg13_lv_pmos {geometry}")
                vectors.append(f"i(vd{name})")
    lines += [
        ".control",
        "set num_threads=1",
        f"dc vg 0 {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(corner, work):
    library, temperature = CORNERS[corner]
    data_file = Path(work) / f"{corner}.dat"
    deck_file = Path(work) / f"{corner}.sp"
    deck_file.write_text(deck(library, temperature, data_file.name))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=work, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not data_file.exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed at {corner}")
    data = np.loadtxt(data_file, skiprows=1)
    vgs = data[:, 0]
    currents = np.abs(data[:, 1:]).reshape(len(vgs), len(DEVICES), len(LENGTHS_UM), 2)
    drain = currents[..., 0]
    gm = np.gradient(drain, vgs, axis=0)
    gds = (currents[..., 1] - currents[..., 0]) / VDS_STEP
    # axes: device, length, vgs
    return vgs, drain.transpose(1, 2, 0), gm.transpose(1, 2, 0), gds.transpose(1, 2, 0)


def build(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ids, gms, gdss = [], [], []
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / ".spiceinit").write_text(SPICEINIT.read_text())
        for corner in CORNERS:
            vgs, drain, gm, gds = sweep(corner, work)
            ids.append(drain)
            gms.append(gm)
            gdss.append(gds)
    # axes: corner, device, length, vgs
    np.savez(out / "gmid.npz", corners=np.array(list(CORNERS)), devices=np.array(DEVICES),
             lengths_um=np.array(LENGTHS_UM), width_um=WIDTH_UM, vds=VDS, vgs=vgs,
             id=np.array(ids), gm=np.array(gms), gds=np.array(gdss))
    return out / "gmid.npz"


class Tables:
    """Look-ups on the saved sweep, per unit width."""

    def __init__(self, folder):
        data = np.load(Path(folder) / "gmid.npz")
        self.corners = list(data["corners"])
        self.devices = list(data["devices"])
        self.lengths_um = data["lengths_um"]
        self.width_um = float(data["width_um"])
        self.vgs = data["vgs"]
        self.id = data["id"]
        self.gm = data["gm"]
        self.gds = data["gds"]

    def _index(self, corner, device, length_um):
        k = int(np.argmin(np.abs(self.lengths_um - length_um)))
        if abs(self.lengths_um[k] - length_um) > 1e-9:
            raise ValueError(f"no table at L = {length_um} um")
        return self.corners.index(corner), self.devices.index(device), k

    def at_gmid(self, corner, device, length_um, gm_over_id):
        """Vgs, ID/W (A/um) and gds/ID (1/V) at a gm/ID on the weak side of the peak."""
        c, d, k = self._index(corner, device, length_um)
        drain, gm, gds = self.id[c, d, k], self.gm[c, d, k], self.gds[c, d, k]
        ratio = gm / np.maximum(drain, 1e-18)
        valid = drain > 1e-14
        peak = int(np.argmax(np.where(valid, ratio, 0)))
        falling = slice(peak, len(ratio))
        ratio_falling = ratio[falling][::-1]
        if gm_over_id > ratio[peak]:
            raise ValueError(f"gm/ID {gm_over_id} above the peak {ratio[peak]:.1f} /V")
        vgs = float(np.interp(gm_over_id, ratio_falling, self.vgs[falling][::-1]))
        density = float(np.exp(np.interp(vgs, self.vgs, np.log(np.maximum(drain, 1e-30)))))
        gds_per_id = float(np.interp(vgs, self.vgs, gds / np.maximum(drain, 1e-30)))
        return vgs, density / self.width_um, gds_per_id

    def density_at_vgs(self, corner, device, length_um, vgs):
        """ID/W in A/um at a gate voltage."""
        c, d, k = self._index(corner, device, length_um)
        log_density = np.log(np.maximum(self.id[c, d, k] / self.width_um, 1e-30))
        return float(np.exp(np.interp(vgs, self.vgs, log_density)))

    def gmid_at_density(self, corner, device, length_um, density):
        """gm/ID and Vgs at a current density ID/W in A/um."""
        c, d, k = self._index(corner, device, length_um)
        drain, gm = self.id[c, d, k], self.gm[c, d, k]
        log_density = np.log(np.maximum(drain / self.width_um, 1e-30))
        vgs = float(np.interp(np.log(density), log_density, self.vgs))
        ratio = float(np.interp(vgs, self.vgs, gm / np.maximum(drain, 1e-30)))
        return ratio, vgs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for gmid.npz")
    path = build(parser.parse_args().out)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
