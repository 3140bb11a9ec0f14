"""Runs an ngspice deck of the project at one corner outside signoff, for generators and block checks."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    pass


def header(process="tt", temp=27.0, passive=None):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, MODELS).is_dir():
        raise SpiceError("PDK_ROOT does not hold ihp-sg13g2")
    folder = Path(pdk, MODELS, "models")
    passive = passive or {"tt": "typ", "ss": "wcs", "ff": "bcs"}.get(process, "typ")
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{passive}",
        f".lib {folder}/cornerCAP.lib cap_{passive}",
        f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option klu",
        f".temp {temp}",
    ])


def cells():
    found = sorted((ROOT / "build" / "netlists").glob("*.spice"))
    if not found:
        raise SpiceError("build/netlists holds no cell netlist; run make first")
    return "\n".join(f".include {path}" for path in found)


def run(deck_text, replace=None, process="tt", temp=27.0, vdd=1.2, minutes=10, passive=None):
    """Runs the deck body (title line first) and returns {name: value} of its 'name = number' lines."""
    pdk = os.environ["PDK_ROOT"]
    lines = deck_text.split("\n")
    body = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        if old not in body:
            raise SpiceError(f"the deck has no line '{old}' to replace")
        body = body.replace(old, new)
    with tempfile.TemporaryDirectory() as folder:
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {pdk}/{MODELS}/osdi/{name}" for name in OSDI]
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        deck = Path(folder, "deck.spice")
        body = body.replace("\n.end\n", "\n") if body.rstrip().endswith(".end") else body
        # The last .param wins, as in signoff's decks, so the condition's supply goes after the body.
        deck.write_text(f"{lines[0]}\n{header(process, temp, passive)}\n{cells()}\n{body}\n.param vdd={vdd}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": folder})
    text = done.stdout + done.stderr
    errors = [line for line in text.split("\n") if re.search(r"^\s*(Error|error:)|failed|Timestep too small", line)]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    return {match[1].lower(): float(match[2]) for match in map(VALUE.match, text.split("\n")) if match}
