import sys

from benches import loop, measure, spice

# Steps of the swap: which blocks are transistors around the behavioural oscillator.
STEPS = [
    ("behavioural", set()),
    ("filter", {"lf"}),
    ("pump", {"lf", "cp"}),
    ("pfd", {"lf", "cp", "pfd"}),
    ("divider", {"lf", "cp", "pfd", "div"}),
]


def main():
    here = spice.corner()
    folder = here["dir"]
    vdd = here["vdd"]
    band, vctrl0, k, curve = loop.predict(loop.N * loop.FREF, folder / "predict")
    print(f"band = {band}")
    print(f"k_start_per_v = {k:.4f}")
    for name, transistors in STEPS:
        waves, ring_edges, cpu, release = loop.run_mixed(
            transistors, band, vctrl0, curve, folder / name, loop.T_STOP, loop.PHASE_STEP)
        _, errors, count = loop.track(waves, vdd, ring_edges, release)
        print(f"{name}_perr_first_ps = {errors[0] * 1e12:.1f}")
        print(f"{name}_perr_last_ps = {errors[-1] * 1e12:.2f}")
        print(f"{name}_ring_cycles_last10 = {count}")
        print(f"{name}_cpu_s = {cpu:.1f}")
        print(f"{name}_locked = {loop.is_locked(errors, count)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
