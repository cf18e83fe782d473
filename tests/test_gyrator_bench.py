# ------------------------------------------------------------------
# test_gyrator_bench.py  Tuning and L, Q arithmetic of the gyrator deck
# ------------------------------------------------------------------
# bench/gyrator.spice runs on ideal stand-ins for the gyrator block and its
# bias cell: a forward G of 40 uS at vtune = 0.8 V, CL and a loss on each
# side of nl, and a termination across n1 that the deck must leave out.
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)

G = 40e-6          # forward and return transconductance
CL = 15e-12        # per side of nl, 7.5 pF differential
G_NL = 1e-6        # nl loss per side
VTUNE = 0.8        # where the stand-in's forward G is 40 uS

L_MH = CL / 2 / G**2 * 1e3
Q = 2 * math.pi * 1e6 * CL / G_NL
PARAMS = ".param vdd=1.2\n"

BIAS = """
.subckt bias vbp vbpc vbn vbnc vbs vcm vdd vss
vbp   vdd vbp  0.55
vbpc  vdd vbpc 0.74
vbn   vbn  vss 0.39
vbnc  vbnc vss 0.52
vbs   vbs  vss 0.23
vcm   vcm  vss 0.55
.ends bias
"""


def gyrator(g_at_vtune):
    # per side of nl, the forward current is G v(n1) with G = g_at_vtune * vtune / VTUNE
    k = g_at_vtune / VTUNE
    return f"""
.subckt gyrator n1p n1n n3p n3n nlp nln cmfb1 cmfb3 test vtune vcm vbp vbpc vbn vbs vdd vss
bfp   vss nlp i={k:.6e}*v(vtune)*(v(n1p)-v(n1n))
bfn   vss nln i={k:.6e}*v(vtune)*(v(n1n)-v(n1p))
clp   nlp vss {CL}
cln   nln vss {CL}
rlp   nlp vss {1 / G_NL}
rln   nln vss {1 / G_NL}
rt1p  n1p vss {1 / G}
rt1n  n1n vss {1 / G}
rt3p  n3p vss {1 / G}
rt3n  n3n vss {1 / G}
.ends gyrator
"""


def run_deck(tmp_path, cells):
    deck = (ROOT / "bench" / "gyrator.spice").read_text()
    title, rest = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n{PARAMS}{BIAS}{cells}{rest}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the deck cannot be run"


def test_known_inductor(tmp_path):
    result, figures = run_deck(tmp_path, gyrator(G))
    assert "l_mh" in figures, result.stdout + result.stderr
    assert figures["vtune_v"] == pytest.approx(VTUNE, rel=2e-3)
    assert figures["l_mh"] == pytest.approx(L_MH, rel=0.01)
    assert figures["q"] == pytest.approx(Q, rel=0.02)
    assert figures["q_abs"] == pytest.approx(Q, rel=0.02)


def test_forward_g_out_of_reach_prints_no_inductance(tmp_path):
    # a fifth of the G: 40 uS lies beyond vdd - 0.05 V
    result, figures = run_deck(tmp_path, gyrator(G / 5))
    assert "does not reach" in result.stdout
    assert "l_mh" not in figures and "q" not in figures


def test_missing_gyrator_prints_no_inductance(tmp_path):
    result, figures = run_deck(tmp_path, "")
    assert "l_mh" not in figures and "q" not in figures
