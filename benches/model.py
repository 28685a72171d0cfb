#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: model fit from block runs, against the transistors
# ----------------------------------------------------------------------------
"""Command bench. Fits the model of sitreftrim.model at the corner from four ngspice runs, lets
the model pick the trim code, and holds the model's output over temperature at that code against
the transistors'.

1. The core loop at the centre code, bypass closed, on the trim bench's temperature grid.
2. One emitter unit of pnp_05v5 at the current density of Q1, Q2 and Q3, one res_high_po unit,
   and the ptat_trim cell at the loop's bias from run 1, at the same temperatures.
   The loop offset's level and slope are then fitted to the loop's output at the centre code.
3. The core loop at the model's code.
4. The noise bench's deck at the corner's own temperature, from the same Newton operating point
   as the noise bench's, whose device densities give each block's fitted noise contribution.
"""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sitreftrim import model, noise, trim  # noqa: E402

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep)

sys.path.insert(0, str(ROOT / "benches"))
import checked_op  # noqa: E402
from final_value import signoff_files  # noqa: E402

STEP = 12.5
SEARCH_STEP = 1.0
PROBES = {
    "vref": "v(vref)",
    "vref09": "v(vref09)",
    "vflt": "v(xdut.vflt)",
    "vbg": "v(xdut.xbody.vbg)",
    "va": "v(xdut.va)",
    "vb": "v(xdut.vb)",
    "vbp": "v(xdut.vbp)",
    "vbpc": "v(xdut.xbody.vbpc)",
}

# Unit currents at 27 C near the operating point: Q1 carries I, each Q2 unit I / 24, each Q3
# unit I3 / 6. They scale with absolute temperature, as I does, and are stepped around it.
UNIT_CURRENT = {"q1": 24e-6, "q2": 1e-6, "q3": 2e-6}
SCALES = (0.7, 0.85, 1.0, 1.2, 1.4)
RESISTOR_CURRENT = 10e-6
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, name, text, strict=True):
    """ngspice's output of one deck. Any error line stops the bench, except in a loop sweep
    (strict false), where an error inside a failed gmin step is counted and every point is
    checked after it, as in the trim bench."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ngspice failed on {name}.sp with exit code {done.returncode}; see {name}.log")
    errors = [line for line in done.stdout.splitlines() + done.stderr.splitlines() if line.startswith("Error")]
    if errors and strict:
        sys.exit(f"{name}.sp: {errors[0]}")
    return done.stdout, len(errors)


def loop_points(folder, name, header, netlist, vccd, temps, code):
    """{probe: array over temps} of the whole analog part at one code, bypass closed."""
    (folder / "points.dat").unlink(missing_ok=True)
    _, errors = run(folder, name, sweep.deck(header, netlist, vccd, temps, codes=[code], probes=PROBES), strict=False)
    rows = sweep.read_points((folder / "points.dat").read_text(), temps, codes=[code], probes=PROBES)
    (folder / "points.dat").rename(folder / f"{name}.dat")
    rows.sort(key=lambda row: row[1])
    columns = dict(zip(["code", "temp", *PROBES], np.array(rows, dtype=float).T))
    for temp, vflt, vbg in zip(columns["temp"], columns["vflt"], columns["vbg"]):
        if sweep.off_point(vflt, vbg):
            sys.exit(f"{name}: filter node off its operating point at {temp:g} C")
    columns["newton_errors"] = errors
    return columns


def blocks_deck(header, netlist, vdd, temps, bias):
    lines = [
        "* sitreftrim model blocks: pnp and resistor units, trim legs",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* One emitter unit for each of Q1, Q2 and Q3, base and collector grounded",
    ]
    for name in UNIT_CURRENT:
        lines += [f"x{name}   0 0 e_{name} {PNP}", f"i{name}   0 e_{name} dc {UNIT_CURRENT[name]}"]
    lines += [
        "",
        "* One resistor unit of R1, Ra and Rb",
        "xru    ru 0 0 sky130_fd_pr__res_high_po w=1 l=5.3",
        f"iru    0 ru dc {RESISTOR_CURRENT}",
        "",
        "* Trim legs at the loop's bias, vbg held, LSB leg steered in",
        "xlegs  vdda 0 vbp vbpc vbg t0 t1 t2 t3 ptat_trim",
        f"vdda   vdda 0 {vdd}",
        "vbp    vbp 0 dc 0",
        "vbpc   vbpc 0 dc 0",
        "vbg    vbg 0 dc 0",
        f"vt0    t0 0 dc {vdd}",
        "vt1    t1 0 dc 0",
        "vt2    t2 0 dc 0",
        "vt3    t3 0 dc 0",
        "",
        ".control",
        "set appendwrite",
        "set wr_singlescale",
    ]
    for index, temp in enumerate(temps):
        absolute = (temp + model.KELVIN) / (model.ROOM_C + model.KELVIN)
        lines += [
            f"option temp = {temp:g}",
            f"alter vbp dc = {bias['vbp'][index]:.9g}",
            f"alter vbpc dc = {bias['vbpc'][index]:.9g}",
            f"alter vbg dc = {bias['vbg'][index]:.9g}",
            "alter vt0 dc = 0",
            "op",
            "let dump = i(vbg)",
            "set dump_plot = $curplot",
            f"alter vt0 dc = {vdd}",
        ]
        for scale in SCALES:
            currents = {name: f"{UNIT_CURRENT[name] * absolute * scale:.6e}" for name in UNIT_CURRENT}
            lines += [f"alter i{name} dc = {current}" for name, current in currents.items()]
            lines += [
                "op",
                "let leg = i(vbg) - {$dump_plot}.dump",
                f"let ohms = v(ru) / {RESISTOR_CURRENT}",
            ]
            lines += [
                "set source = $curplot",
                "setplot new",
                f"let temp_now = {temp:g}",
                f"let scale_now = {scale:g}",
            ]
            lines += [f"let i_{name} = {current}" for name, current in currents.items()]
            lines += [f"let veb_{name} = {{$source}}.v(e_{name})" for name in UNIT_CURRENT]
            lines += [
                "let ohms_now = {$source}.ohms",
                "let leg_now = {$source}.leg",
                "wrdata blocks.dat temp_now scale_now i_q1 veb_q1 i_q2 veb_q2 i_q3 veb_q3 ohms_now leg_now",
            ]
        lines += ["destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_blocks(text, temps):
    """Columns of the blocks run: temp, scale, i_q1, veb_q1, i_q2, veb_q2, i_q3, veb_q3, ohms, leg."""
    names = ["temp", "scale", "i_q1", "veb_q1", "i_q2", "veb_q2", "i_q3", "veb_q3", "ohms", "leg"]
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names) + 1:
            raise ValueError(f"line {number}: {len(words)} columns, not {len(names) + 1}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line.strip()!r}") from None
    seen = sorted((row[0], row[1]) for row in rows)
    if seen != sorted((temp, scale) for temp in temps for scale in SCALES):
        raise ValueError(f"{len(rows)} block points, not {len(SCALES)} at each of {len(temps)} temperatures")
    return dict(zip(names, np.array(rows).T))


def noise_body():
    """The noise bench's deck with its includes made absolute, stopped after its first .noise
    run once the spectra are written. checked_op adds the models, the cells and its node sets."""
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    out = [lines[0]]
    anchor = 0
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f'.include "{(ROOT / "benches" / line.split()[1]).resolve()}"'
        out.append(line)
        if line.strip() == "print noise_uvrms":
            out += ["setplot $spectrum_plot", "set filetype=ascii", "write model_noise.raw", "quit"]
            anchor += 1
    if anchor != 1:
        raise ValueError("the noise deck has no single 'print noise_uvrms' line to stop after")
    return "\n".join(out) + "\n"


def transistor_noise(stdout):
    """noise_uvrms as the noise deck prints it."""
    found = [line for line in stdout.splitlines() if line.split("=")[0].strip() == "noise_uvrms"]
    if len(found) != 1:
        raise ValueError(f"{len(found)} noise_uvrms lines in the noise run, not one")
    return float(found[0].split("=")[1])


# ----------------------------------------------------------------------------
# Fit and comparison
# ----------------------------------------------------------------------------

def fit(loop, blocks):
    devices = {name: (blocks[f"i_{name}"], blocks[f"veb_{name}"], blocks["temp"]) for name in UNIT_CURRENT}
    # Every scale gives the same resistance and leg current, so the middle one is taken
    middle = blocks["scale"] == 1.0
    resistor = (blocks["temp"][middle], blocks["ohms"][middle])
    legs = (blocks["temp"][middle], blocks["leg"][middle])
    return model.fit_reference(devices, resistor,
                               (loop["temp"], loop["va"], loop["vb"], loop["vbg"], loop["vref"], loop["vref09"]), legs)


def residual_uv(diode, current, veb, temp):
    return 1e6 * float(np.max(np.abs(diode.veb(current, temp) - veb)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = signoff_files(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    temps = sweep.temperatures(STEP)

    # Core loop at the centre code, then the blocks at its bias
    centre = loop_points(folder, "loop_centre", header, netlist, vccd, temps, trim.CENTRE)
    bias = {name: centre[name] for name in ("vbp", "vbpc", "vbg")}
    (folder / "blocks.dat").unlink(missing_ok=True)
    run(folder, "blocks", blocks_deck(header, netlist, vdd, temps, bias))
    blocks = read_blocks((folder / "blocks.dat").read_text(), temps)
    measured = fit(centre, blocks)

    # The unit fits cannot see the mismatch between Q1, Q2 and R1 inside the loop, so the loop
    # offset's level and slope are set to bring the model's output at the centre code onto the
    # loop's.
    reference, (loop_level, loop_slope) = model.calibrate_loop(measured, centre["temp"], centre["vref"])

    # The model's trim search on a fine grid, then the transistors at its code
    fine = np.arange(sweep.TEMP_RANGE[0], sweep.TEMP_RANGE[1] + SEARCH_STEP / 2, SEARCH_STEP)
    curves = reference.curves(fine)
    code = trim.search(curves)
    trimmed = loop_points(folder, "loop_trimmed", header, netlist, vccd, temps, code)

    # Noise at the corner's temperature, centre code, filter active
    (folder / "model_noise.raw").unlink(missing_ok=True)
    body = noise_body()
    voltages = checked_op.seed(folder, body, header, netlist, vccd)
    stdout, _ = run(folder, "noise", checked_op.checked_deck(body, header, netlist, voltages))
    names, values = noise.read_raw((folder / "model_noise.raw").read_text())
    freq, power = noise.block_densities(names, values)
    noise_model = noise.fit_noise(freq, power, float(os.environ["SIGNOFF_TEMP"]))
    noise_transistor = transistor_noise(stdout)

    model_trimmed = reference.vref(code, trimmed["temp"])
    model09_trimmed = reference.vref09(code, trimmed["temp"])
    model_centre = reference.vref(trim.CENTRE, centre["temp"])
    transistor = trim.Curve(trimmed["temp"], trimmed["vref"])

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "sample": os.environ.get("SIGNOFF_SEED", ""),
        "model": model.to_dict(reference),
        "loop_error_v": loop_level,
        "loop_error_v_per_c": loop_slope,
        "code": code,
        "temps": [float(temp) for temp in temps],
        "transistor_centre": [float(volts) for volts in centre["vref"]],
        "transistor_trimmed": [float(volts) for volts in trimmed["vref"]],
        "transistor_trimmed09": [float(volts) for volts in trimmed["vref09"]],
        "noise": {"corner_hz": noise_model.corner_hz, "filter_ohm": noise_model.filter_ohm,
                  "terms": {name: vars(term) for name, term in noise_model.terms.items()},
                  "transistor_uvrms": noise_transistor,
                  "frequency": [float(f) for f in freq],
                  "transistor_density": [float(d) for d in np.sqrt(sum(power.values()))]},
    }
    (folder / "model.json").write_text(json.dumps(parameters, indent=1))

    figures = {
        "error_mv": model.agreement_mv(model_trimmed, trimmed["vref"]),
        "error09_mv": model.agreement_mv(model09_trimmed, trimmed["vref09"]),
        "error_centre_mv": model.agreement_mv(model_centre, centre["vref"]),
        "code": code,
        "drift_ppm": curves[code].drift_ppm(),
        "transistor_drift_ppm": transistor.drift_ppm(),
        "offset_mv": 1e3 * measured.offset(model.ROOM_C),
        "buffer_offset_mv": 1e3 * reference.buffer(model.ROOM_C),
        "buffer09_offset_mv": 1e3 * reference.buffer09(model.ROOM_C),
        "mirror_ratio": reference.mirror(model.ROOM_C),
        "lsb_ratio": reference.lsb(model.ROOM_C),
        "loop_error_uv": 1e6 * loop_level,
        "loop_error_uv_per_c": 1e6 * loop_slope,
        "loop_newton_errors": centre["newton_errors"] + trimmed["newton_errors"],
        "noise_uvrms": 1e6 * noise_model.rms(),
        "noise_transistor_uvrms": noise_transistor,
        "noise_error_pct": 100 * (1e6 * noise_model.rms() / noise_transistor - 1),
        "filter_corner_hz": noise_model.corner_hz,
    }
    for name, volts in noise_model.budget().items():
        figures[f"noise_{name.replace(' ', '_').replace('-', '_')}_uvrms"] = 1e6 * volts
    for name in UNIT_CURRENT:
        diode = getattr(reference, name)
        figures[f"{name}_fit_uv"] = residual_uv(diode, blocks[f"i_{name}"], blocks[f"veb_{name}"], blocks["temp"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
