import sys
from pathlib import Path

import numpy as np

from benches import measure, spice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "txpll.spice"

FREF = 50e6
N = 12
PHASE_STEP = 0.5e-9           # reference leads the feedback at release
T_STOP = 2.5e-6
T_RELEASE = 60e-9             # PFD held in reset while the ring settles
LOCK_CYCLES = 10
LOCK_PS = 20.0
BAND_B0 = 13


# BENCH PARTS
# The reference and the PFD reset reach the IP through inverters with real edges;
# static codes come through 1 kOhm, about a logic output's impedance.
BENCH_CELLS = """
.subckt bench_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bench_inv
"""


def code_sources(band, modulus, vdd):
    lines = []
    bits = {f"b{i}": (band >> i) & 1 for i in range(5)}
    bits.update({f"p{i}": ((modulus - 8) >> i) & 1 for i in range(3)})
    bits.update({"cp_en": 1, "vc_preset": 0, "out_en": 1})
    for name, level in bits.items():
        lines.append(f"v{name} {name}_src 0 {level * vdd}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def loop_deck(band, modulus, vctrl0, ref_delay, t_stop, vdd, table):
    """The whole transistor PLL in its bench, with the filter preset to vctrl0."""
    period = 1 / FREF
    return f"""
.include {TOP}
{BENCH_CELLS}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
{code_sources(band, modulus, vdd)}

* REFERENCE AND PFD RESET
vref ref_src 0 pulse({vdd} 0 {ref_delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
xrefinv ref_src ref_clk vbench 0 bench_inv
vrst rst_src 0 pulse(0 {vdd} {T_RELEASE:.6e} 50p 50p 1 2)
xrstinv rst_src rstpfd vbench 0 bench_inv

xdut ref_clk b0 b1 b2 b3 b4 p0 p1 p2 cp_en vc_preset rstpfd out_en
+ clk_i clk_q clk_r4 fb vctrl vdda vddc vddd 0 txpll
cload_i clk_i 0 50f
cload_q clk_q 0 50f

* START
* The filter starts at the predicted control voltage, and one stage starts
* a full swing apart so that the ring need not grow from a balanced state.
.ic v(vctrl)={vctrl0:.4f} v(xdut.xlf.vz)={vctrl0:.4f}
.ic v(xdut.s1p)={vdd} v(xdut.s1n)={vdd - 0.4}

.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
save ref_clk fb vctrl xdut.s1p xdut.s1n i(vdda) i(vddc) i(vddd)
tran 10p {t_stop:.6e} 0 20p
wrdata {table} ref_clk fb vctrl xdut.s1p xdut.s1n i(vdda) i(vddc) i(vddd)
.endc
.end
"""


# PREDICTED START
def predict(target_hz, folder):
    """Band and control voltage for target_hz from the ring's measured curves.

    The bands are multiplicative, so one mid-window point gives the band,
    and a sweep of that band's window gives the voltage.
    """
    from benches import ring

    here = spice.corner()
    vdd = here["vdd"]
    middle = vdd / 2
    f_mid = ring.measure_points([(11, middle)], folder / "probe")[0]
    band = round((BAND_B0 + 11) * target_hz / f_mid - BAND_B0)
    band = min(max(band, 0), 31)

    window = np.linspace(0.35, vdd - 0.35, 5)
    freqs = np.array(ring.measure_points([(band, v) for v in window], folder / "sweep"))
    if not freqs[0] <= target_hz <= freqs[-1]:
        raise spice.SimulationError(
            f"band {band} spans {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz, "
            f"not {target_hz / 1e6:.1f} MHz")
    vctrl = float(np.interp(target_hz, freqs, window))
    slope = np.gradient(np.log(freqs), window)
    k = float(np.interp(vctrl, window, slope))
    return band, vctrl, k


def run_loop(band, vctrl0, folder, t_stop, ref_delay):
    here = spice.corner()
    table = "loop.txt"
    deck = loop_deck(band, N, vctrl0, ref_delay, t_stop, here["vdd"], table)
    result = spice.run(deck, folder, "loop")
    return spice.load_table(folder / table), result.cpu_s


def place_reference(waves, vdd, ref_delay):
    """Reference delay that puts its first edge after release PHASE_STEP ahead of fb."""
    time = waves["time"]
    fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
    target = fb[fb > T_RELEASE + 2e-9][0] - PHASE_STEP
    first = ref[ref > T_RELEASE - 1 / FREF][0]
    shift = (target - first) % (1 / FREF)
    return ref_delay + shift


def count_ring_cycles(ring_edges, ref):
    """Ring edges in the last LOCK_CYCLES reference cycles.

    The window is moved half a ring period off the edge nearest its start, so
    that an edge sitting on a reference edge is not counted or lost by chance.
    """
    start, end = ref[-LOCK_CYCLES - 1], ref[-1]
    ring_period = measure.period(ring_edges[ring_edges > start])
    offset = ring_edges[ring_edges >= start][0] - start
    shift = offset - ring_period / 2
    return measure.edges_between(ring_edges, start + shift, end + shift)


def judge(waves, vdd):
    time = waves["time"]
    ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
    fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    ref = ref[ref > T_RELEASE]
    errors = measure.phase_errors(ref[:-1], fb)

    ring_edges = measure.differential_crossings(time, waves["xdut.s1p"], waves["xdut.s1n"])
    count = count_ring_cycles(ring_edges, ref)
    last = errors[-LOCK_CYCLES:]
    locked = int(np.all(np.abs(last) < LOCK_PS * 1e-12) and count == LOCK_CYCLES * N)

    start, end = ref[-LOCK_CYCLES - 1], ref[-1]
    currents = [-waves[f"i(v{name})"] for name in ("dda", "ddc", "ddd")]
    power = measure.average_power(time, currents, [vdd] * 3, start, end)
    return errors, count, locked, power


def main():
    here = spice.corner()
    folder = here["dir"]
    vdd = here["vdd"]
    target = N * FREF

    band, vctrl0, k = predict(target, folder / "predict")
    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl0:.4f}")
    print(f"k_start_per_v = {k:.4f}")

    settle, cpu_pre = run_loop(band, vctrl0, folder / "place", T_RELEASE + 45e-9, 0.0)
    ref_delay = place_reference(settle, vdd, 0.0)

    waves, cpu = run_loop(band, vctrl0, folder / "run", T_STOP, ref_delay)
    errors, count, locked, power = judge(waves, vdd)

    for cycle, error in enumerate(errors, 1):
        print(f"perr_{cycle:03d}_ps = {error * 1e12:.2f}")
    print(f"ring_cycles_last10 = {count}")
    print(f"vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_place_s = {cpu_pre:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"locked = {locked}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
