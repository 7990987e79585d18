from pathlib import Path

import numpy as np

from benches import measure, ring, spice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "txpll.spice"

FREF = 50e6
N = 12
PHASE_STEP = 0.5e-9           # reference leads the feedback at release
T_STOP = 2.5e-6               # swap runs
T_RELEASE = 400e-9            # PFD held in reset while bias, pump and ring settle from the uic start
RELEASE_LEAD = 5e-9           # PFD released this long before the placed reference edge
SETTLE = 1.5e-6               # the linear loop takes 1.17 us to bring the 0.5 ns step within 20 ps at tt
LOCK_CYCLES = 10
LOCK_PS = 20.0
BAND_B0 = 13
STEP = 1 / (50 * N * FREF)    # 50 steps a ring cycle at most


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


def clock_sources(ref_delay, vdd, release=T_RELEASE):
    period = 1 / FREF
    return f"""
vref ref_src 0 pulse({vdd} 0 {ref_delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
xrefinv ref_src ref_clk vbench 0 bench_inv
vrst rst_src 0 pulse(0 {vdd} {release:.6e} 50p 50p 1 2)
xrstinv rst_src rstpfd vbench 0 bench_inv
"""


def filter_start(netlist, vctrl0, path="xdut.xlf"):
    """.ic levels for every cap_cmim plate of the filter.

    uic starts each capacitor from its own nodes, and the kit's cap_cmim hides
    its plate behind a series resistor, so the inner node is set too.
    """
    lines = Path(netlist).read_text().splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "lf"]), None)
    if start is None:
        raise spice.SimulationError(f"no lf subcircuit in {netlist}")
    levels = []
    for line in lines[start + 1:]:
        words = line.lower().split()
        if words and words[0].startswith(".ends"):
            break
        if len(words) > 3 and words[3] == "cap_cmim" and words[2] == "vss":
            levels.append(f"v({path}.{words[0]}.1)={vctrl0:.4f}")
            plate = "vctrl" if words[1] == "vctrl" else f"{path}.{words[1]}"
            levels.append(f"v({plate})={vctrl0:.4f}")
    if not levels:
        raise spice.SimulationError("the lf subcircuit has no cap_cmim to vss")
    return ".ic " + " ".join(sorted(set(levels)))


# TRANSISTOR DECK
TRANSISTOR_VECTORS = "ref_clk fb vctrl xdut.s1p xdut.s1n i(vdda) i(vddc) i(vddd)"


def transistor_circuit(band, vctrl0, ref_delay, vdd, release=T_RELEASE, modulus=N, start=None):
    """The whole transistor PLL in its bench, with the filter preset to vctrl0, and no analysis.

    start replaces the stage kick with .ic lines of its own.
    """
    if start is None:
        start = f".ic v(xdut.s1p)={vdd} v(xdut.s1n)={vdd - 0.4}"
    return f"""
.include {TOP}
{BENCH_CELLS}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
{code_sources(band, modulus, vdd)}
{clock_sources(ref_delay, vdd, release)}
xdut ref_clk b0 b1 b2 b3 b4 p0 p1 p2 cp_en vc_preset rstpfd out_en
+ clk_i clk_q clk_r4 fb vctrl vdda vddc vddd 0 txpll
cload_i clk_i 0 50f
cload_q clk_q 0 50f

* START
* The filter starts at vctrl0. A run with uic starts with every other node at
* 0 V, because the operating point of the dynamic dividers and gates took over
* 14 CPU minutes, and one stage a full swing apart so that the ring need not
* grow from a balanced state.
{filter_start(spice.corner()['netlist'], vctrl0)}
{start}

.option method=trap
"""


def transistor_deck(band, vctrl0, ref_delay, t_stop, vdd, table, release=T_RELEASE):
    """The same with its transient to t_stop."""
    return transistor_circuit(band, vctrl0, ref_delay, vdd, release) + f"""
.control
set num_threads=1
{spice.WRDATA_SETUP}
save {TRANSISTOR_VECTORS}
tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e} uic
wrdata {table} {TRANSISTOR_VECTORS}
.endc
.end
"""


# BEHAVIOURAL STAND-INS
# For swapping in one transistor block at a time (make swap); the product
# loop has none of them.
OSCILLATOR = """
* Ring and divider from one excess phase th, in cycles, on a 1 nF node.
* f = f0 + f1 (v - v0) + f2 (v - v0)^2; both edges are about 25 ps, like the
* transistor outputs they stand for.
.subckt beh_osc vctrl ring fb vdd vss f0=600e6 f1=180e6 f2=0 v0=0.6 n=12
cth th vss 1n
bth vss th i=1n*({f1}*(v(vctrl)-{v0})+{f2}*(v(vctrl)-{v0})*(v(vctrl)-{v0}))
bring ring vss v=v(vdd)/2*(1+tanh(20*sin(2*pi*({f0}*time+v(th)))))
bfb fb vss v=v(vdd)/2*(1+tanh(200*sin(2*pi*({f0}*time+v(th))/{n})))
.ends beh_osc
"""

PFD = """
.subckt beh_pfd ref fb rstpfd up upb dn dnb vdd vss
abridge [ref fb rstpfd] [refd fbd rstd] beh_adc
aone one beh_high
azero zero beh_low
aup one refd zero rstor upd upbd beh_dff
adn one fbd zero rstor dnd dnbd beh_dff
aand [upd dnd] rstand beh_and
aor [rstand rstd] rstor beh_or
adac [upd upbd dnd dnbd] [up upb dn dnb] beh_dac
.model beh_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model beh_high d_pullup
.model beh_low d_pulldown
.model beh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model beh_and d_and(rise_delay=150p fall_delay=20p)
.model beh_or d_or(rise_delay=10p fall_delay=10p)
.ends beh_pfd
"""

PUMP = """
.subckt beh_cp up upb dn dnb cp_en ibcp vctrl vdd vss icp=16u
bcp vss vctrl i={icp}*(v(up)-v(dn))/v(vdd)
.ends beh_cp
"""

FILTER = """
.subckt beh_lf vctrl vc_preset vdd vss r=36k c1=16.1p c2=0.55p
r1 vctrl vz {r}
c1 vz vss {c1}
c2 vctrl vss {c2}
.ends beh_lf
"""


def mixed_deck(transistors, band, vctrl0, curve, ref_delay, t_stop, vdd, table, ibcp=16e-6,
               release=T_RELEASE):
    """The loop with the named blocks (lf, cp, pfd, div) as transistors.

    curve is (f0, f1, f2) of the behavioural oscillator about vctrl0. ibcp is
    the bench sink that stands for rbias when the pump is transistors.
    """
    f0, f1, f2 = curve
    lines = [OSCILLATOR, PFD, PUMP, FILTER, BENCH_CELLS]
    lines.append(f"vdd vdd 0 {vdd}\nvbench vbench 0 {vdd}")
    lines.append(code_sources(band, N, vdd))
    lines.append(clock_sources(ref_delay, vdd, release))
    lines.append(f"xosc vctrl ring fb_beh vdd 0 beh_osc f0={f0:.6e} f1={f1:.6e} "
                 f"f2={f2:.6e} v0={vctrl0:.4f} n={N}")
    if "div" in transistors:
        lines.append("xdiv ring p0 p1 p2 fb vdd 0 div")
        lines.append("rfb_beh fb_beh 0 1meg")
    else:
        lines.append("rfb fb_beh fb 1")
    pfd = "pfd" if "pfd" in transistors else "beh_pfd"
    lines.append(f"xpfd ref_clk fb rstpfd up upb dn dnb vdd 0 {pfd}")
    if "cp" in transistors:
        lines.append(f"xcp up upb dn dnb cp_en ibcp vctrl vdd 0 cp\nibcp ibcp 0 {ibcp:.4e}")
    else:
        lines.append("xcp up upb dn dnb cp_en ibcp vctrl vdd 0 beh_cp\nribcp ibcp 0 1meg")
    if "lf" in transistors:
        lines.append("xlf vctrl vc_preset vdd 0 lf")
        lines.append(filter_start(spice.corner()["netlist"], vctrl0, "xlf"))
    else:
        lines.append("xlf vctrl vc_preset vdd 0 beh_lf")
        lines.append(f".ic v(vctrl)={vctrl0:.4f} v(xlf.vz)={vctrl0:.4f}")
    lines.append(".ic v(xosc.th)=0")
    lines.append(f"""
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e} uic
wrdata {table} ref_clk fb vctrl ring i(vdd)
.endc
.end
""")
    return "\n".join(lines)


# PREDICTED START
def band_for(target_hz, band, f_mid):
    """The band whose mid-window frequency should be target_hz, from band's f_mid.

    The bands are multiplicative: the frequency goes as BAND_B0 + band.
    """
    return min(max(round((BAND_B0 + band) * target_hz / f_mid - BAND_B0), 0), 31)


def sweep_band(band, folder, points):
    """The window and the ring's frequency at points voltages across it."""
    if points < 3:
        raise ValueError("a quadratic needs three or more points")
    vdd = spice.corner()["vdd"]
    window = np.linspace(0.35, vdd - 0.35, points)
    return window, np.array(ring.measure_points([(band, v) for v in window], folder))


def band_curve(band, window, freqs, target_hz):
    """Control voltage, gain and the quadratic oscillator curve about it, from one band's sweep."""
    if not freqs[0] <= target_hz <= freqs[-1]:
        raise spice.SimulationError(
            f"band {band} spans {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz, "
            f"not {target_hz / 1e6:.1f} MHz")
    vctrl = float(np.interp(target_hz, freqs, window))
    slope = np.gradient(np.log(freqs), window)
    k = float(np.interp(vctrl, window, slope))
    f2, f1, f0 = np.polyfit(window - vctrl, freqs, 2)
    return vctrl, k, (f0, f1, f2)


def predict(target_hz, folder, points=5):
    """Band, control voltage, gain and oscillator curve for target_hz.

    One mid-window point of band 11 gives the band, and a sweep of that band's
    window at points voltages gives the voltage. The curve is a quadratic fit
    of that sweep about the voltage.
    """
    if points < 3:
        raise ValueError("a quadratic needs three or more points")
    vdd = spice.corner()["vdd"]
    f_mid = ring.measure_points([(11, vdd / 2)], folder / "probe")[0]
    band = band_for(target_hz, 11, f_mid)
    window, freqs = sweep_band(band, folder / "sweep", points)
    return (band, *band_curve(band, window, freqs, target_hz))


# MEASUREMENTS
def place_reference(waves, vdd, ref_delay, lead):
    """Reference delay that puts an edge lead ahead of fb, and the PFD's release before it.

    The release comes RELEASE_LEAD before that edge and no earlier than
    T_RELEASE, so that no fb edge reaches the PFD first.
    """
    time = waves["time"]
    fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
    target = fb[fb > T_RELEASE + RELEASE_LEAD + lead][0] - lead
    first = ref[ref > T_RELEASE - 1 / FREF][0]
    shift = (target - first) % (1 / FREF)
    return ref_delay + shift, target - RELEASE_LEAD


def count_ring_cycles(ring_edges, ref):
    """Ring edges in the last LOCK_CYCLES reference cycles of ref.

    The window is moved half a ring period off the edge nearest its start, so
    that an edge sitting on a reference edge is not counted or lost by chance.
    """
    start, end = ref[-LOCK_CYCLES - 1], ref[-1]
    ring_period = measure.period(ring_edges[ring_edges > start])
    offset = ring_edges[ring_edges >= start][0] - start
    shift = offset - ring_period / 2
    return measure.edges_between(ring_edges, start + shift, end + shift)


def track(waves, vdd, ring_edges, release=T_RELEASE):
    """Phase error at each reference edge after release, and the last ten cycles' count."""
    time = waves["time"]
    ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
    fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    ref = ref[ref > release]
    errors = measure.phase_errors(ref[:-1], fb)
    return ref, errors, count_ring_cycles(ring_edges, ref)


def mean_level(time, value, start, end):
    """Time average of value over [start, end]."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def is_locked(errors, count, modulus=N):
    last = errors[-LOCK_CYCLES:]
    return int(np.all(np.abs(last) < LOCK_PS * 1e-12) and count == LOCK_CYCLES * modulus)


def supply_power(waves, vdd, start, end):
    currents = [-waves[f"i(v{name})"] for name in ("dda", "ddc", "ddd")]
    return measure.average_power(waves["time"], currents, [vdd] * 3, start, end)


# RUNS
def run_transistors(band, vctrl0, folder, t_stop, lead):
    """Place the reference from a short run, then run the transistor loop to t_stop."""
    vdd = spice.corner()["vdd"]
    # the PFD stays in reset through the placing run, so its fb edges are the free ring's
    place = transistor_deck(band, vctrl0, 0.0, T_RELEASE + 45e-9, vdd, "loop.txt", release=1.0)
    placed = spice.run(place, folder / "place", "loop")
    ref_delay, release = place_reference(
        spice.load_table(folder / "place" / "loop.txt"), vdd, 0.0, lead)

    deck = transistor_deck(band, vctrl0, ref_delay, t_stop, vdd, "loop.txt", release)
    result = spice.run(deck, folder / "run", "loop")
    waves = spice.load_table(folder / "run" / "loop.txt")
    ring_edges = measure.differential_crossings(
        waves["time"], waves["xdut.s1p"], waves["xdut.s1n"])
    return waves, ring_edges, placed.cpu_s + result.cpu_s, release


def run_mixed(transistors, band, vctrl0, curve, folder, t_stop, lead, ibcp=16e-6):
    """The same with a behavioural oscillator and the named blocks as transistors."""
    vdd = spice.corner()["vdd"]
    place = mixed_deck(transistors, band, vctrl0, curve, 0.0, T_RELEASE + 45e-9, vdd,
                       "loop.txt", ibcp, release=1.0)
    placed = spice.run(place, folder / "place", "loop")
    ref_delay, release = place_reference(
        spice.load_table(folder / "place" / "loop.txt"), vdd, 0.0, lead)

    deck = mixed_deck(transistors, band, vctrl0, curve, ref_delay, t_stop, vdd, "loop.txt", ibcp,
                      release)
    result = spice.run(deck, folder / "run", "loop")
    waves = spice.load_table(folder / "run" / "loop.txt")
    ring_edges = measure.crossings(waves["time"], waves["ring"], vdd / 2, "rise")
    return waves, ring_edges, placed.cpu_s + result.cpu_s, release


def whole_loop(folder, start=None):
    """The whole transistor loop from a 0.5 ns step, until it has settled and held ten cycles.

    start is (band, vctrl0); without it the ring bench's points predict them.
    Returns the figures and the phase error at each reference edge after release.
    """
    vdd = spice.corner()["vdd"]
    if start is None:
        band, vctrl0, k, _ = predict(N * FREF, folder / "predict")
    else:
        band, vctrl0 = start
        k = None
    t_stop = T_RELEASE + SETTLE + (LOCK_CYCLES + 1) / FREF
    waves, ring_edges, cpu, release = run_transistors(band, vctrl0, folder, t_stop, PHASE_STEP)
    try:
        ref, errors, count = track(waves, vdd, ring_edges, release)
        slipped = 0
    except measure.MeasureError:
        # A slipped cycle voids the step response; lock is then judged on the
        # last ten cycles alone, and a slip there raises again.
        time = waves["time"]
        ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
        ref = ref[ref > release]
        fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
        errors = measure.phase_errors(ref[-LOCK_CYCLES - 1:-1], fb)
        count = count_ring_cycles(ring_edges, ref)
        slipped = 1
    return {
        "band": band,
        "vctrl_start_v": vctrl0,
        "k_start_per_v": k,
        "ref_edges": ref[:-1],
        "errors": errors,
        "ring_cycles_last10": count,
        "vctrl_end_v": float(waves["vctrl"][-1]),
        "vctrl_release_v": float(np.interp(ref[0], waves["time"], waves["vctrl"])),
        "vctrl_lock_v": mean_level(waves["time"], waves["vctrl"], ref[-LOCK_CYCLES - 1], ref[-1]),
        "power_mw": supply_power(waves, vdd, ref[-LOCK_CYCLES - 1], ref[-1]) * 1e3,
        "cpu_s": cpu,
        "slipped": slipped,
        "locked": is_locked(errors, count),
    }


def print_whole(result):
    print(f"band = {result['band']}")
    print(f"vctrl_start_v = {result['vctrl_start_v']:.4f}")
    if result["k_start_per_v"] is not None:
        print(f"k_start_per_v = {result['k_start_per_v']:.4f}")
    name = "last10_perr" if result["slipped"] else "perr"
    for cycle, error in enumerate(result["errors"], 1):
        print(f"{name}_{cycle:03d}_ps = {error * 1e12:.2f}")
    print(f"ring_cycles_last10 = {result['ring_cycles_last10']}")
    print(f"vctrl_end_v = {result['vctrl_end_v']:.4f}")
    print(f"vctrl_release_v = {result['vctrl_release_v']:.4f}")
    print(f"vctrl_lock_v = {result['vctrl_lock_v']:.4f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"loop_cpu_s = {result['cpu_s']:.1f}")
    print(f"slipped = {result['slipped']}")
    print(f"locked = {result['locked']}")
