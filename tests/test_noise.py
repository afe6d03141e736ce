# =============================================================================
# tests/test_noise.py
# Resistor-body noise sum against kT/C
# =============================================================================

import math
import shutil
import subprocess

import pytest

from dowchop.measure import MeasureError
from dowchop.noise import resistor_body_noise

BOLTZMANN = 1.380649e-23
CAPACITANCE = 1e-12

# Each body sees its own capacitor, so each integrates to kT/C. A resistor
# that is no body must be left out of the sum.
DECK = f"""* resistor body noise test
.subckt load a b
rbody a b 10k
.ends
vin in 0 dc 0 ac 1
x1 in one load
c1 one 0 {CAPACITANCE:g}
x2 in two load
c2 two 0 {CAPACITANCE:g}
rother in three 10k
c3 three 0 {CAPACITANCE:g}
b1 out 0 v=v(one)+v(two)+v(three)
.control
set num_threads=1
noise v(out) vin dec 20 1 1e13 1
setplot noise2
write sources.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("noise")
    (folder / "deck.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "sources.raw"


def test_two_bodies_sum_to_root_two_kt_over_c(sources):
    noise, bodies = resistor_body_noise(sources)
    kt_over_c = math.sqrt(BOLTZMANN * 300.15 / CAPACITANCE)
    assert bodies == 2
    assert noise == pytest.approx(math.sqrt(2) * kt_over_c, rel=0.03)


def test_plot_without_bodies_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK.replace("rbody", "rplain"))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    with pytest.raises(MeasureError, match="no resistor-body noise"):
        resistor_body_noise(tmp_path / "sources.raw")
