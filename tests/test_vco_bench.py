"""The vco bench's figures on the extracted cell against ngspice's own measures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_post  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "vco.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8

# The post's edges and averages do not depend on what the VCO drives, so a capacitor stands
# in for each divider here. The real div16 and phasegen cost eight times the VCO's own
# simulation time, and between them and a 50 fF load the bench's frequencies moved by
# 0.02 % at most (signoff sim vco at every corner, when the real cells replaced 50 fF).
HEADER = f"""* tt, 27 C
.lib {MODELS} tt
.temp 27
.param vdd={VDD} cload_phase=100e-15
.include {NETLIST}
.subckt div16 VDD VSS clk fb
Cin clk VSS 10f
.ends
.subckt phasegen VDD VSS clk ph0 ph1 ph2 ph3
Cin clk VSS 15f
.ends
"""


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def measured(folder, control):
    """Frequency over ten periods and mean supply current, from ngspice's own measures."""
    deck = f"""second opinion at {control} V
{HEADER}
Vdd VDD 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Vss VSS 0 0
Vc vctrl 0 {control}
xdut VDD VSS vctrl out vco
xdiv vdd_load VSS out fb div16
xphases vdd_load VSS out ph0 ph1 ph2 ph3 phasegen
C0 ph0 VSS {{cload_phase}}
C1 ph1 VSS {{cload_phase}}
C2 ph2 VSS {{cload_phase}}
C3 ph3 VSS {{cload_phase}}
.ic v(xdut.r1)=0
.control
tran 10p 120n 0 10p
meas tran first when v(out)=0.9 rise=3
meas tran last when v(out)=0.9 rise=13
meas tran supply avg i(vdd) from=0 to=70n
print 10/(last-first)
.endc
.end
"""
    output = ngspice(folder, deck)
    frequency = re.search(r"^10/\(last-first\)\s*=\s*(\S+)", output, re.M)
    supply = re.search(r"^supply\s*=\s*(\S+)", output, re.M)
    assert frequency and supply, output[-2000:]
    return float(frequency.group(1)) / 1e6, -float(supply.group(1)) * 1e6


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert NETLIST.exists(), "run make extract first"
    folder = tmp_path_factory.mktemp("vco_bench")
    body = (ROOT / "benches" / "vco.spice").read_text().split("\n", 1)[1]
    ngspice(folder, "vco bench at tt\n" + HEADER + body)
    results, failures = vco_post.figures(folder, VDD)
    assert failures == []
    return results


def test_end_frequencies_agree_with_ngspice_measure(bench, tmp_path):
    assert bench["f_min_mhz"] == pytest.approx(measured(tmp_path, 0.4)[0], rel=0.01)
    frequency, supply = measured(tmp_path, 1.4)
    assert bench["f_max_mhz"] == pytest.approx(frequency, rel=0.01)
    assert bench["supply_1v4_ua"] == pytest.approx(supply, rel=0.03)


def test_kvco_agrees_with_a_secant_at_the_lock_point(bench, tmp_path):
    control = bench["vctrl_200mhz_v"]
    lower, _ = measured(tmp_path, round(control - 0.02, 4))
    upper, _ = measured(tmp_path, round(control + 0.02, 4))
    assert (lower + upper) / 2 == pytest.approx(200, rel=0.02)
    assert bench["kvco_mhz_per_v"] == pytest.approx((upper - lower) / 0.04, rel=0.05)
