"""klayout-pex with wiring resistance on cells that hold npn13G2: its own IHP technology file
plus the one layer it lacks, and a runner that hands that file to kpex.

Why: kpex 0.6.12's RC mode stops on any npn13G2 ("The tech info can't model these layers ...
emwind_drw (33/0)"). Its IHP LVS deck joins the emitter terminal to Metal1 through the emitter
window (EmWind), a layer the technology file does not list, so kpex refuses rather than build a
resistance network that might miss a connection. The window is inside the device: the
npn13G2 model's emitter resistance already holds it, as its base and collector resistances
hold the HBT's own contacts (the Cont shapes kpex reports as not modelled). So EmWind is listed
as a layer outside the wiring, of the kind kpex gives its pin layers: no conductor, no
capacitance. kpex then puts each HBT terminal where the terminal overlaps its net's Metal1 (the
PCell's C and B bars, the Metal1 over the emitter), which is where the model's terminals are.
Nothing else of kpex's technology changes: sheet, contact and via resistances, the dielectric
stack and the capacitance rules are its own (a test compares the two files).

The file is written to build/pex/tech/ from the installed kpex's at run time (never copied into
the repository), and `python -m idring.charact.kpex TECH.json extract ...` runs kpex's own
command line with it, since kpex 0.6.12 has no option for another technology file (`-` for
kpex's own file: the C-only runs). The runner also holds kpex's LVS to one thread.
"""
import json
import sys
import threading
from pathlib import Path

from .. import paths

TECH_DIR = paths.BUILD / "pex" / "tech"
EMWIND = {
    "layer": {"purpose": "PURPOSE_CONTACT", "name": "EmWind",
              "description": "npn13G2 emitter window (inside the device: its model holds it)",
              "drw_gds_pair": {"layer": 33}},
    "computed": {"kind": "KIND_PIN",
                 "layer_info": {"purpose": "PURPOSE_CONTACT", "name": "emwind_drw",
                                "description": "npn13G2 emitter window, outside the wiring network",
                                "drw_gds_pair": {"layer": 33}},
                 "original_layer_name": "EmWind"},
}


def kit_tech_path() -> Path:
    """kpex's own technology file for ihp-sg13g2 (in the installed package)."""
    from klayout_pex.pdk_config import PDK
    return Path(PDK.IHP_SG13G2.config.tech_pb_json_path)


def hbt_tech(kit_tech: dict) -> dict:
    """kpex's technology with EmWind added as a layer outside the wiring network."""
    names = {l["name"] for l in kit_tech["layers"]}
    if "EmWind" in names:
        raise RuntimeError("kpex's technology file already lists EmWind: check whether this runner is still needed")
    out = json.loads(json.dumps(kit_tech))
    out["layers"].append(EMWIND["layer"])
    out["lvs_computed_layers"].append(EMWIND["computed"])
    return out


_LOCK = threading.Lock()


def tech_file() -> Path:
    """build/pex/tech/ihp-sg13g2_hbt.pb.json, rewritten (atomically) only when kpex's own changes;
    the extractions of a table run ask for it all at once."""
    text = json.dumps(hbt_tech(json.loads(kit_tech_path().read_text())), indent=1, sort_keys=True) + "\n"
    path = TECH_DIR / "ihp-sg13g2_hbt.pb.json"
    with _LOCK:
        if not path.exists() or path.read_text() != text:
            paths.write_text(path, text)
    return path


def main(argv: list) -> int:
    """kpex's command line (argv[1:]) for ihp-sg13g2 with the technology file argv[0] ("-": kpex's
    own), its LVS on one thread: kpex 0.6.12 runs KLayout's LVS with 22 (`thr`, not one of its
    options), where a run holds one core slot (runs.py)."""
    from klayout_pex import pdk_config
    from klayout_pex.__main__ import main as kpex_main
    from klayout_pex.klayout.lvs_runner import LVSRunner
    LVSRunner.SCRIPT_PARAMETERS["thr"] = "1"
    if argv[0] != "-":
        tech = Path(argv[0])
        if not tech.exists():
            raise SystemExit(f"kpex runner: no technology file {tech}")
        pdk = pdk_config.PDK.IHP_SG13G2
        own = pdk.config
        # PDK.config is a cached_property: the member's own attribute takes its place
        pdk.__dict__["config"] = pdk_config.PDKConfig(name=own.name, pex_lvs_script_path=own.pex_lvs_script_path,
                                                      tech_pb_json_path=str(tech))
    sys.argv = ["kpex", *argv[1:]]
    return kpex_main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
