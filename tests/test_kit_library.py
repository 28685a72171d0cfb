# ----------------------------------------------------------------------------
# test_kit_library.py: whole macro on the kit's binned models
# ----------------------------------------------------------------------------
# signoff simulates with the kit's continuous models. An integrator's deck
# loads the kit's standard library, whose models are binned by device size, so
# every device of the delivered netlists must fall in a bin. The macro, with
# the sequencer in co-simulation, takes an operating point there at tt.

import importlib.util
import os
import re
import shutil
import subprocess

import pytest

from spliced import ROOT

spec = importlib.util.spec_from_file_location("final_value", ROOT / "benches" / "final_value.py")
final_value = importlib.util.module_from_spec(spec)
spec.loader.exec_module(final_value)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/ngspice/sky130.lib.spice"
CELLS = final_value.LEAF_CELLS


def macro_deck(tmp_path, corner="tt"):
    """A client deck of the whole macro, enabled at the centre code, with an op."""
    logic = (ROOT / "cells" / "sequencer_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "sequencer_logic.spice").write_text(logic)
    shutil.copy(ROOT / "cells" / "sitreftrim_analog.spice", tmp_path)
    shutil.copy(ROOT / "cells" / "sitreftrim.spice", tmp_path)
    shutil.copy(f"{PDK_ROOT}/sky130A/libs.tech/ngspice/spinit", tmp_path / ".spiceinit")
    includes = "\n".join(f".include {ROOT}/build/subckt/{cell}.spice" for cell in CELLS)
    return f"""* sitreftrim operating point on the kit's standard library
.lib {LIBRARY} {corner}
{includes}
.include sitreftrim.spice
.temp 27
.param vccd=1.8

vdda  vdda  0  1.8
vccd  vccd  0  1.8
ven   en    0  1.8
ven09 en09  0  1.8
vclk  clk   0  0
vt0   trim0 0  0
vt1   trim1 0  0
vt2   trim2 0  0
vt3   trim3 0  1.8
cload   vref   0 20p
cload09 vref09 0 20p
xdut vdda 0 vccd 0 en en09 clk trim0 trim1 trim2 trim3 vref vref09 ready ready09 sitreftrim

* The supply divider's res_xhigh_po can overflow while Newton searches, so
* its nodes start from VDDA.
.nodeset v(xdut.xanalog.xbody.xstart.dh)=1.8 v(xdut.xanalog.xbody.xstart.vdiv)=1.8
+        v(xdut.xanalog.xbody.xstart.dbot)=1.8

.control
set num_threads=1
op
print v(vref) v(vref09) v(xdut.xanalog.xbody.vbg)
.endc
.end
"""


def run_op(tmp_path, deck):
    (tmp_path / "macro.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "macro.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    values = {}
    for name, number in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        values[name] = float(number)
    return result, values


@pytest.fixture(scope="module")
def built():
    missing = [cell for cell in CELLS if not (ROOT / "build" / "subckt" / f"{cell}.spice").exists()]
    assert not missing and (ROOT / "build" / "sequencer.vvp").exists(), \
        f"make subckt rtl first; missing {missing}"
    assert shutil.which("ngspice"), "ngspice is needed"


def test_macro_op_on_binned_models(tmp_path, built):
    result, values = run_op(tmp_path, macro_deck(tmp_path))
    log = result.stdout + result.stderr
    assert "could not find a valid modelname" not in log, log[-3000:]
    assert result.returncode == 0, log[-3000:]
    assert 0.95 < values["v(vref)"] < 1.05, values
    assert 0.855 < values["v(vref09)"] < 0.945, values


def test_wrong_library_section_fails(tmp_path, built):
    # A corner the library lacks must stop the run, not give a figure.
    result, values = run_op(tmp_path, macro_deck(tmp_path, corner="nokit"))
    assert result.returncode != 0 or "v(vref)" not in values
