import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import measure, spice  # noqa: E402

N = 16
F_REF = 250e6
VDD = 0.7


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop_behavioural.sp"
    deck.write_text((Path(__file__).parent / "loop_behavioural.sp").read_text())
    spice.run(deck, folder, tstop=180e-9)

    wave = measure.read_wrdata(folder / "loop_behavioural.txt", ["out", "ref", "fb", "vctrl"])
    t = wave["time"]
    out = measure.crossings(t, wave["out"], VDD / 2, "rise")
    ref = measure.crossings(t, wave["ref"], VDD / 2, "rise")
    fb = measure.crossings(t, wave["fb"], VDD / 2, "rise")

    # ph1 is the injected node itself, so its injected edge follows the reference directly
    locked, errors = measure.lock_test(out, ref, fb, N)
    spe = measure.static_phase_error(out, ref, N)
    spur = measure.reference_spur_dbc(out[out < ref[-1]], F_REF, N)
    print(f"locked = {locked}")
    print(f"spe_ps = {spe * 1e12:.3f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"pfd_error_ps = {errors[-1] * 1e12:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/loop_behavioural")
