"""Model bench: block runs, the model fitted to them, and the transistors' own trim search beside it."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches import model_search  # noqa: E402
from model import fit  # noqa: E402
from model import pontune as model  # noqa: E402


def main():
    settings = deck.environment()
    folder = Path(settings["dir"])

    # block runs and the fit: the blocks, the master's tap over three trials, and the master with
    # stiff inputs at the block run's Va and code-37 tap
    printed = deck.run("model_blocks", deck.compose("model_blocks.cir", levels=[]))
    searches = []
    for name, path in zip(("up", "down"), fit.TAP_PATHS):
        codes = {f"t{number}b{bit}": code >> bit & 1 for number, code in enumerate(path) for bit in range(model.BITS)}
        searches.append(deck.run(f"model_tap_{name}", deck.compose("model_tap.cir", levels=["master"], params=codes),
                                 minutes=10))
    taps = fit.taps(folder / "model_taps.txt")
    at = {"vcm": deck.need(printed, "vcm_v"), "tap": taps[model.WINDOW_CODE], "va": deck.need(printed, "va_source_v")}
    printed |= deck.run("model_window", deck.compose("model_window.cir", levels=["master"],
                                                     params={name: f"{value:.9g}" for name, value in at.items()}))
    parameters = fit.parameters(folder, printed, settings["corner"], *searches)
    parameters.save(folder / "model_parameters.json", f"fitted by benches/model.py at {settings['corner']}")

    # the model's trim
    model_code = model.trim(parameters)
    model_corner = model.corner_hz(parameters, model_code) / 1e3

    # the transistors' trim: master and comparator with the logic, then the filter's ac
    found = model_search.search()
    transistor_code = found.code
    transistor_corner = deck.corner_khz(transistor_code, "transistor_ac")

    print(f"model_code = {model_code}")
    print(f"model_corner_khz = {model_corner:.3f}")
    print(f"transistor_code = {transistor_code}")
    print(f"code_difference = {model_code - transistor_code}")
    print(f"transistor_corner_khz = {transistor_corner:.3f}")
    print(f"model_corner_at_transistor_code_khz = {model.corner_hz(parameters, transistor_code) / 1e3:.3f}")
    print(f"transistor_cycles = {found.cycles}")
    # each trial's Vo against Vb, on the transistors and in the model
    previous = found.trials[0].code
    for number, trial in enumerate(found.trials):
        predicted = model.master_output(parameters, trial.code, previous=previous, number=number)
        previous = trial.code
        print(f"trial{number}_code = {trial.code}")
        print(f"trial{number}_transistor_margin_pct = {100 * (trial.vo / trial.vb - 1):.3f}")
        print(f"trial{number}_model_margin_pct = {100 * (predicted / parameters.vb - 1):.3f}")
    print(f"model_ucox_ua_per_v2 = {parameters.ucox * 1e6:.2f}")
    print(f"model_square_per_v = {parameters.square:.4f}")
    print(f"model_cubic_per_v2 = {parameters.cubic:.4f}")
    print(f"model_load_ratio = {parameters.load_ratio:.3f}")
    print(f"model_opamp_gain_db = {20 * math.log10(parameters.opamp_gain):.2f}")
    print(f"model_opamp_unity_mhz = {parameters.opamp_unity_hz / 1e6:.2f}")
    print(f"model_capacitance_pf = {parameters.capacitance * 1e12:.3f}")
    print(f"model_window_pct = {100 * (parameters.window - 1):.3f}")
    print(f"model_ramp_pct = {100 * (parameters.ramp - 1):.3f}")
    for number, kick in enumerate(parameters.tap_kicks):
        print(f"model_tap_kick{number}_pct = {100 * kick:.3f}")
    for number, residue in enumerate(parameters.tap_residues):
        print(f"model_tap_residue{number}_pct = {100 * residue:.3f}")
    print(f"model_mirror_sigma_pct = {100 * model.mirror_sigma(parameters):.3f}")
    print(f"trim_error_pct = {100 * abs(model_corner / transistor_corner - 1):.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
