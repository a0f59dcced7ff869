"""Run folders for plain ngspice runs on the SG13G2 models."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=1.08, temp=-40, res="wcs", cap="wcs"),
    "ff_hot": dict(process="ff", vdd=1.32, temp=125, res="bcs", cap="bcs"),
}


def header(corner):
    """Model libraries, temperature and supply parameter of one corner."""
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".options reltol=1e-3 method=gear",
        "",
    ])


def make_run_dir(path):
    """Folder with the .spiceinit that loads the kit's compiled device models."""
    path = pathlib.Path(path)
    path.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{OSDI / (name + '.osdi')}'")
    (path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return path


def run(path, deck_text, timeout=1800):
    """Write deck.sp in path and run ngspice in batch mode there; return the log text."""
    path = make_run_dir(path)
    (path / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=path, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (path / "deck.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {path}:\n{log[-2000:]}")
    return log
