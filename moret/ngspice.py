import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find a valid modelname|^\s*\S+\s*=\s*failed", re.I)
LEAF_CELLS = ["moret_ota", "moret_capbank", "moret_dac", "moret_quantizer", "moret_summer", "moret_clock", "moret_bias",
              "moret_reset"]


class SimulationError(RuntimeError):
    pass


class Context:
    """Model header and cell netlists: signoff's when it runs the bench, else built here from the kit."""

    def __init__(self, folder, corner="tt", temp=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self._standalone(corner)
        if temp is not None:
            self.header = with_temp(self.header, temp)
            self.temp = temp

    def _standalone(self, corner):
        if corner != "tt":
            raise SimulationError("outside signoff only the typical corner is set up; run other corners with signoff sim")
        vdd, temp = 1.8, 27
        lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
        lines = [f".lib {lib} tt", ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
        self.header = "\n".join(lines) + "\n"
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in LEAF_CELLS))
        init = self.folder / ".spiceinit"
        init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
        os.environ.setdefault("SPICE_USERINIT_DIR", str(self.folder))
        self.corner, self.vdd, self.temp = corner, vdd, temp

    def deck(self, title, body, hierarchy=("moret.spice",)):
        header = self.folder / f"header_{self.temp:g}.spice"
        header.write_text(self.header)
        includes = [f".include {header}", f".include {self.netlist}"]
        includes += [f".include {ROOT / 'build/xschem' / cell}.spice" for cell in self.missing_cells()]
        includes += [f".include {ROOT / 'spice' / name}" for name in hierarchy]
        return "\n".join([title, *includes, body, ".end", ""])

    def missing_cells(self):
        """Leaf cells that the netlist lacks, as when signoff supplies only a drawn block's extraction."""
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", self.netlist.read_text()))
        return [cell for cell in LEAF_CELLS if cell not in {name.lower() for name in defined}]


def with_temp(header, temp):
    if not re.search(r"(?m)^\.temp\s", header):
        raise SimulationError("the model header sets no temperature")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header)


def run(deck, folder, name):
    """Run one deck in batch mode; returns the log text. Any error line or a non-zero exit fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed on {name}: {bad[0] if bad else f'exit code {done.returncode}'} (see {folder / name}.log)")
    return log


def effort(log):
    """CPU time and step counts that rusage printed: {cpu_s, timepoints, rejected, iterations}."""
    found = {}
    for key, label in (("cpu_s", "Total analysis time (seconds)"), ("timepoints", "Transient timepoints"),
                       ("rejected", "Rejected timepoints"), ("iterations", "Transient iterations")):
        match = re.search(rf"(?m)^{re.escape(label)}\s*=\s*({NUMBER})\s*$", log)
        if not match:
            raise SimulationError(f"the log has no line '{label} = number'")
        found[key] = float(match[1])
    return found


def children_cpu_s():
    """CPU time of every simulation that this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def values(log):
    """Every 'name = number' line of a log, the last one winning."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
