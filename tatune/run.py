# ------------------------------------------------------------------
# run.py  One ngspice run in the signoff folder
# ------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from . import measure, trim
from .raw import read_traces

ROOT           = Path(__file__).resolve().parents[1]
RIPPLE_EDGE    = 770.7e3
VTUNE_LOW      = 0.55
VTUNE_HEADROOM = 0.05
FIGURE         = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE        = re.compile(r"^(error|fatal)|timestep too small|simulation interrupted|could not", re.I | re.M)


class BenchError(RuntimeError):
    pass


class Run:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run the bench through signoff") from None
        self.folder.mkdir(parents=True, exist_ok=True)
        self._spiceinit()

    def _spiceinit(self):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, name, params, netlist=None, tag=None, cells=None):
        """Write bench/NAME.spice with models, cells, netlist and parameters."""
        body = (ROOT / "bench" / f"{name}.spice").read_text().splitlines()
        title, rest = body[0], body[1:]
        top = netlist or ROOT / "netlist" / "tatune.spice"
        head = [title,
                f".include {self.header}",
                f".include {cells or self.netlist}",
                f".include {top}",
                f".include {ROOT / 'bench' / 'replica.spice'}",
                ".option method=gear reltol=1e-4",
                *(f".param {key}={value:.6g}" for key, value in params.items())]
        path = self.folder / f"{tag or name}.spice"
        path.write_text("\n".join(head + rest) + "\n")
        return path

    def simulate(self, name, params, netlist=None, tag=None, cells=None):
        """Run one deck and return its printed figures."""
        path = self.deck(name, params, netlist, tag, cells)
        log = path.with_suffix(".log")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        text = result.stdout + result.stderr
        if result.returncode != 0 or FAILURE.search(text):
            line = next((l for l in text.splitlines() if FAILURE.search(l)), f"exit {result.returncode}")
            raise BenchError(f"{path.name}: {line.strip()} (see {log})")
        figures = {}
        for line in result.stdout.splitlines():
            if match := FIGURE.match(line):
                figures[match[1]] = float(match[2])
        return figures

    def traces(self, raw, names, plot=None):
        return read_traces(self.folder / raw, names, plot=plot)

    # --------------------------------------------------------------
    # Tuning voltage from the replica section
    # --------------------------------------------------------------
    def tune(self):
        def replica_edge(vtune):
            self.simulate("trim", {"vtune": vtune})
            data = self.traces("trim.raw", ["v(x1.rop)", "v(x1.ron)"])
            return measure.edge_3db(data["frequency"], data["v(x1.rop)"] - data["v(x1.ron)"])

        vtune, steps = trim.search(replica_edge, VTUNE_LOW, self.vdd - VTUNE_HEADROOM, RIPPLE_EDGE)
        print(f"vtune_v = {vtune:.4f}")
        print(f"trim_steps = {steps}")
        return vtune


def differential(data, positive, negative):
    return data[positive] - data[negative]
