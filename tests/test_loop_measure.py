# ----------------------------------------------------------------------------
# test_loop_measure.py: the loop-gain measure of the core and buffer benches
# ----------------------------------------------------------------------------
# The measure between "* loop measure begin" and "* loop measure end" in
# benches/core_loop.sp is spliced into a circuit whose loop gain is known in
# closed form, and run in ngspice.

import numpy as np
import pytest

from spliced import CASES, measure_block, run_deck


def run_loop(tmp_path, circuit, bench="core_loop.sp", node="vbp"):
    block = measure_block(bench, "loop")
    if bench != "core_loop.sp":
        block = block.replace("v(vinn)", f"v({node})")
    return run_deck(tmp_path, "loop.sp",
                    circuit + "\n.control\n" + block
                    + "print dc_gain_db unity_hz phase_margin_deg\n.endc\n.end\n")


def known_loop(freq):
    zl = 1 / (1 / 10e6 + 2j * np.pi * freq * 10e-12)
    return 1000 / (1 + 1j * freq / 1e3) * zl / (1e6 + zl)


def known_figures():
    freq = np.logspace(0, 9, 200001)
    loop = known_loop(freq)
    mag = np.abs(loop)
    k = np.argmax(mag < 1)
    unity = freq[k]
    return 20 * np.log10(mag[0]), unity, 180 + np.degrees(np.angle(known_loop(unity)))


@pytest.mark.parametrize("bench", ["core_loop.sp", "buffer_loop.sp"])
def test_known_loop(tmp_path, bench):
    circuit = (CASES / "loop_two_pole.sp").read_text()
    result, values = run_loop(tmp_path, circuit, bench)
    assert result.returncode == 0, result.stdout + result.stderr
    gain, unity, margin = known_figures()
    assert values["dc_gain_db"] == pytest.approx(gain, abs=0.05)
    assert values["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_margin_tracks_second_pole(tmp_path):
    # A pole at 2 kHz in place of 1 kHz doubles the crossing and moves the margin.
    circuit = (CASES / "loop_two_pole.sp").read_text().replace("159.154943n", "79.5774715n")
    _, slow = run_loop(tmp_path, (CASES / "loop_two_pole.sp").read_text())
    _, fast = run_loop(tmp_path, circuit)
    assert fast["unity_hz"] > 1.3 * slow["unity_hz"]
    assert fast["phase_margin_deg"] < slow["phase_margin_deg"] - 2


def test_inverted_loop_fails(tmp_path):
    # Positive feedback: the gain stage's sign swapped. The measure must stop
    # with an error, not print a margin read off a phase that starts at 180.
    circuit = (CASES / "loop_two_pole.sp").read_text().replace("-1000", "1000")
    result, values = run_loop(tmp_path, circuit)
    assert result.returncode != 0
    assert "phase_margin_deg" not in values


def test_missing_probe_fails(tmp_path):
    circuit = (CASES / "loop_two_pole.sp").read_text().replace("iprobe", "* iprobe")
    result, values = run_loop(tmp_path, circuit)
    assert result.returncode != 0
    assert "phase_margin_deg" not in values


# ----------------------------------------------------------------------------
# Second buffer loop
# ----------------------------------------------------------------------------
# The buffer bench reads the second loop with its own probes, vprobe09 and
# iprobe09 at vinn09, which are given the names of the test circuit.

def run_loop09(tmp_path, circuit):
    block = measure_block("buffer_loop.sp", "loop09")
    block = block.replace("vprobe09", "vprobe").replace("iprobe09", "iprobe").replace("v(vinn09)", "v(vbp)")
    return run_deck(tmp_path, "loop09.sp",
                    circuit + "\n.control\n" + block
                    + "print dc_gain09_db unity09_hz phase_margin09_deg\n.endc\n.end\n")


def test_known_loop09(tmp_path):
    result, values = run_loop09(tmp_path, (CASES / "loop_two_pole.sp").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    gain, unity, margin = known_figures()
    assert values["dc_gain09_db"] == pytest.approx(gain, abs=0.05)
    assert values["unity09_hz"] == pytest.approx(unity, rel=0.01)
    assert values["phase_margin09_deg"] == pytest.approx(margin, abs=0.5)


def test_loop09_tracks_second_pole(tmp_path):
    circuit = (CASES / "loop_two_pole.sp").read_text().replace("159.154943n", "79.5774715n")
    _, slow = run_loop09(tmp_path, (CASES / "loop_two_pole.sp").read_text())
    _, fast = run_loop09(tmp_path, circuit)
    assert fast["unity09_hz"] > 1.3 * slow["unity09_hz"]
    assert fast["phase_margin09_deg"] < slow["phase_margin09_deg"] - 2


def test_inverted_loop09_fails(tmp_path):
    circuit = (CASES / "loop_two_pole.sp").read_text().replace("-1000", "1000")
    result, values = run_loop09(tmp_path, circuit)
    assert result.returncode != 0
    assert "phase_margin09_deg" not in values


def test_missing_probe09_fails(tmp_path):
    circuit = (CASES / "loop_two_pole.sp").read_text().replace("iprobe", "* iprobe")
    result, values = run_loop09(tmp_path, circuit)
    assert result.returncode != 0
    assert "phase_margin09_deg" not in values
