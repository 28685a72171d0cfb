# ----------------------------------------------------------------------------
# test_wakeup_overshoot.py: overshoot measures of the wake-up benches
# ----------------------------------------------------------------------------
# The overshoot measure of benches/wakeup.sp (VREF after EN) and the
# overshoot09 measure of benches/en09.sp (VREF09 after EN09) are spliced into
# an output with a known peak. Each output is named and scaled as its bench's.

import pytest

from spliced import CASES, measure_block, run_deck

# bench, block, output node, final value, figure, scale of the case's levels
MEASURES = [
    ("wakeup.sp", "overshoot", "vref", "vfinal", "overshoot_mv", 1.0),
    ("en09.sp", "overshoot09", "vref09", "vfinal09", "overshoot09_mv", 0.9),
]


def run_overshoot(tmp_path, measure, circuit):
    bench, block, node, final, figure, _ = measure
    return run_deck(tmp_path, "peak.sp",
                    circuit.replace("vref ", f"{node} ") + "\n.control\ntran 5n 20u 0 20n\n"
                    + f"let {final} = -1\nlet t_rise1 = 2u\n"
                    + f"meas tran {final} avg v({node}) from=18u to=20u\n"
                    + measure_block(bench, block)
                    + f"print {figure}\n.endc\n.end\n")


def case(measure, peak=1.03, settle=1.0):
    """The peak case with its levels scaled to the bench's output."""
    scale = measure[5]
    text = (CASES / "wakeup_peak.sp").read_text()
    return text.replace("5u 1.03 8u 1 20u 1", f"5u {peak * scale:.6g} 8u {settle * scale:.6g} 20u {settle * scale:.6g}")


@pytest.mark.parametrize("measure", MEASURES, ids=[m[1] for m in MEASURES])
def test_known_peak(tmp_path, measure):
    result, values = run_overshoot(tmp_path, measure, case(measure))
    assert result.returncode == 0, result.stdout + result.stderr
    assert values[measure[4]] == pytest.approx(30.0 * measure[5], abs=0.1)


@pytest.mark.parametrize("measure", MEASURES, ids=[m[1] for m in MEASURES])
def test_twice_the_peak(tmp_path, measure):
    _, values = run_overshoot(tmp_path, measure, case(measure, peak=1.06))
    assert values[measure[4]] == pytest.approx(60.0 * measure[5], abs=0.1)


@pytest.mark.parametrize("measure", MEASURES, ids=[m[1] for m in MEASURES])
def test_no_peak_reads_zero(tmp_path, measure):
    # A rise that stops below the final value gives no overshoot, not a negative one.
    circuit = case(measure, peak=0.99).replace(f"8u {measure[5]:.6g} 20u", f"8u {0.995 * measure[5]:.6g} 12u {measure[5]:.6g} 20u")
    _, values = run_overshoot(tmp_path, measure, circuit)
    assert values[measure[4]] == 0


@pytest.mark.parametrize("measure", MEASURES, ids=[m[1] for m in MEASURES])
def test_missing_output_fails(tmp_path, measure):
    result, values = run_overshoot(tmp_path, measure, case(measure).replace("vref   0", "vout   0"))
    assert result.returncode != 0
    assert measure[4] not in values


@pytest.mark.parametrize("measure", MEASURES, ids=[m[1] for m in MEASURES])
def test_output_never_up_fails(tmp_path, measure):
    circuit = case(measure)
    circuit = circuit[:circuit.index("pwl(")] + "0\n" + circuit[circuit.index("\n", circuit.index("pwl(")) + 1:]
    result, values = run_overshoot(tmp_path, measure, circuit)
    assert result.returncode != 0
    assert measure[4] not in values
