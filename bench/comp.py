"""The comp bench: decisions of the comparator path alone, then the amplifier's noise and trim step on the extracted core; run by signoff as a command bench"""
import os
import sys

sys.path.append(os.getcwd())
from meas import comparator  # noqa: E402
from spice_run import ROOT, flattened, folder, simulate  # noqa: E402

FIGURES = ["decision_errors", "decision_delay_ns", "settle_code_steps", "settle_search_steps", "settle_cycles_needed",
           "kickback_mv", "kickback_offset_uv", "idle_low_na", "idle_high_na", "integration_ns", "lowpass_tau_us",
           "lowpass_nbw_khz"]


def body(path):
    """A deck's lines without its title and .end, which simulate writes itself."""
    lines = flattened(path)
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        sys.exit(f"comp: {path.name} has no title line or no .end")
    return lines[1:-1]


def spectra():
    """comp.txt: the comparator's own and lowpass densities and the amplifier's, on the frequencies that both decks share."""
    tables = []
    for name in ("comparator.txt", "amplifier.txt"):
        path = folder() / name
        if not path.is_file():
            sys.exit(f"comp: {name} was not written")
        tables.append([line.split() for line in path.read_text().splitlines() if line.strip()])
    decision, amplifier = tables
    if len(decision) != len(amplifier) or len(decision) < 2:
        sys.exit("comp: comparator.txt and amplifier.txt differ in length or hold no data")
    if decision[0][0] != "frequency" or amplifier[0] != ["frequency", "amplifier"]:
        sys.exit("comp: comparator.txt or amplifier.txt has unexpected columns")
    rows = [" ".join(decision[0] + amplifier[0][1:])]
    for number, (left, right) in enumerate(zip(decision[1:], amplifier[1:]), 2):
        try:
            same = len(left) == len(decision[0]) and len(right) == 2 and abs(float(left[0]) - float(right[0])) <= 1e-9 * abs(float(left[0]))
        except ValueError:
            same = False
        if not same:
            sys.exit(f"comp: line {number} of comparator.txt and amplifier.txt is garbled or on other frequencies")
        rows.append(" ".join(left + right[1:]))
    (folder() / "comp.txt").write_text("\n".join(rows) + "\n")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("comp: run by signoff, which sets SIGNOFF_DIR")
    decided = simulate("comp", "decisions", body(ROOT / "bench/comp_decisions.sp"))
    amplified = simulate("comp", "amplifier", body(ROOT / "bench/comp_amplifier.sp"), operating_points=True)
    if missing := [name for name in FIGURES + ["window"] if name not in decided] + (["lsb_uv"] if "lsb_uv" not in amplified else []):
        sys.exit(f"comp: not measured: {' '.join(missing)}")
    spectra()
    (folder() / "comp_values.txt").write_text(f"window lsb_uv kickback_uv\n{decided['window']!r} {amplified['lsb_uv']!r} {decided['kickback_offset_uv']!r}\n")
    # the measures behind the figures too, as the plain deck printed them
    for name, value in decided.items():
        if name != "window":
            print(f"{name} = {value:.10g}")
    sys.stdout.flush()
    comparator.main([str(folder() / "comp.txt"), str(folder() / "comp_values.txt")])


if __name__ == "__main__":
    main()
