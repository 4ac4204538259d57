"""ngspice runs outside and inside signoff: corner headers, start-up file, batch runs."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "yelma.limits.toml"
def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2"


KIT = _kit()
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# leaf blocks, in the order a lane netlist lists them
CELLS = ["rx_pad", "rx_term", "ctle", "th_quad", "strongarm", "adc_ladder",
         "demux", "pi", "clk_buffer", "bias"]
PARENTS = ["adc_flash", "lane_top"]

# drawn blocks and the netlists that signoff extracts from them (make extract)
EXTRACTED = {"th_quad": ROOT / "build" / "extracted" / "th_quad.spice"}


def drawn(netlist_text):
    """Whether th_quad in a netlist is its extraction, which names the slices' nodes flat."""
    return "xslice0_xswitch_p_gate" in netlist_text.lower()


def extracted_probes(text):
    """A deck's probes inside th_quad's slices under the extraction's names. The extraction
    flattens the block, so xdut.xslice0.xswitch_p.gate becomes xdut.xslice0_xswitch_p_gate."""
    return re.sub(r"\b(x\w+)\.(xslice\w*(?:\.\w+)+)", lambda m: f"{m[1]}.{m[2].replace('.', '_')}", text)

CORNER_TAGS = {"tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs")}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner_header(name):
    """Model sections for a corner, the same lines that signoff writes."""
    corner = corners()[name]
    return header_text(name, corner), corner


def header_text(name, corner):
    """Model sections, .temp and vdd for a corner entry shaped like the limits file's."""
    mos, other = CORNER_TAGS[corner["process"]]
    res = corner.get("res", other)
    cap = corner.get("cap", other)
    hbt = corner.get("hbt", other)
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def cells_netlist(cells=CELLS, circuits=ROOT / "circuits", extracted=None):
    """Leaf blocks for a run outside signoff, drawn ones from their extraction; a missing file is an error."""
    parts = ["* leaf blocks"]
    for cell in cells:
        path = (extracted or {}).get(cell) or circuits / f"{cell}.sp"
        if not path.exists():
            hint = " (make extract)" if cell in (extracted or {}) else ""
            raise SimulationError(f"missing block {path}{hint}")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


class Environment:
    """Where a run finds its header and leaf cells: signoff's when it runs us, else our own."""

    def __init__(self, corner=None, rundir=None, cells=CELLS, entry=None, drawn=False):
        self.under_signoff = "SIGNOFF_HEADER" in os.environ
        self.drawn = drawn
        if self.under_signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.rundir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            return
        self.corner = corner or "typical"
        self.rundir = pathlib.Path(rundir or ROOT / "build" / "runs" / self.corner)
        self.rundir.mkdir(parents=True, exist_ok=True)
        if entry is None:
            text, entry = corner_header(self.corner)
        else:
            text = header_text(self.corner, entry)
        self.vdd = float(entry["vdd"])
        self.temp = float(entry["temp"])
        self.header = self.rundir / "header.spice"
        self.header.write_text(text)
        self.netlist = self.rundir / "cells.spice"
        self.netlist.write_text(cells_netlist(cells, extracted=EXTRACTED if drawn else None))
        (self.rundir / ".spiceinit").write_text(spiceinit())

    def run(self, deck_name, deck_text, log_name=None):
        """Run one batch deck in the run folder; any ngspice error is a failed simulation."""
        deck = self.rundir / deck_name
        deck.write_text(deck_text)
        log = self.rundir / (log_name or deck.stem + ".log")
        env = dict(os.environ)
        env.setdefault("PDK_ROOT", str(KIT.parent))
        env["PDK"] = "ihp-sg13g2"
        if not self.under_signoff:
            env["SPICE_USERINIT_DIR"] = str(self.rundir)
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.rundir,
                                    stdout=out, stderr=subprocess.STDOUT, env=env)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
               or "timestep too small" in line.lower()]
        if status.returncode != 0 or bad:
            raise SimulationError(f"{deck_name}: ngspice exit {status.returncode}; "
                                  + "; ".join(bad[:5]) + f" (log {log})")
        return text
