import sys

from benches import loop, measure, spice

# BEHAVIOURAL BLOCKS
# Used for the loop's first closure and for swapping in one transistor block at
# a time; the product loop has none of them.
OSCILLATOR = """
* Ring and divider from one excess phase th, in cycles, on a 1 nF node.
.subckt beh_osc vctrl ring fb vdd vss f0=600e6 k=0.3 v0=0.6 n=12
cth th vss 1n
bth vss th i=1n*{f0}*{k}*(v(vctrl)-{v0})
bring ring vss v=v(vdd)/2*(1+tanh(20*sin(2*pi*({f0}*time+v(th)))))
bfb fb vss v=v(vdd)/2*(1+tanh(20*sin(2*pi*({f0}*time+v(th))/{n})))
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

# Steps of the swap: which blocks are transistors.
STEPS = [
    ("behavioural", set()),
    ("filter", {"lf"}),
    ("pump", {"lf", "cp"}),
    ("pfd", {"lf", "cp", "pfd"}),
    ("divider", {"lf", "cp", "pfd", "div"}),
]


def swap_deck(transistors, band, vctrl0, f0, k, ref_delay, t_stop, vdd, table):
    """The loop with the named blocks as transistors and the rest behavioural."""
    period = 1 / loop.FREF
    lines = [OSCILLATOR, PFD, PUMP, FILTER, loop.BENCH_CELLS]
    lines.append(f"vdd vdd 0 {vdd}\nvbench vbench 0 {vdd}")
    lines.append(loop.code_sources(band, loop.N, vdd))
    lines.append(f"vref ref_src 0 pulse({vdd} 0 {ref_delay:.6e} 50p 50p "
                 f"{period / 2 - 50e-12:.6e} {period:.6e})")
    lines.append("xrefinv ref_src ref_clk vbench 0 bench_inv")
    lines.append(f"vrst rst_src 0 pulse(0 {vdd} {loop.T_RELEASE:.6e} 50p 50p 1 2)")
    lines.append("xrstinv rst_src rstpfd vbench 0 bench_inv")

    # the oscillator runs at the measured gain; a transistor divider counts its edges
    lines.append(f"xosc vctrl ring fb_beh vdd 0 beh_osc f0={f0:.6e} k={k:.5f} "
                 f"v0={vctrl0:.4f} n={loop.N}")
    if "div" in transistors:
        lines.append("xdiv ring p0 p1 p2 fb vdd 0 div")
        lines.append("rfb_beh fb_beh 0 1meg")
    else:
        lines.append("rfb fb_beh fb 1")
    pfd = "pfd" if "pfd" in transistors else "beh_pfd"
    lines.append(f"xpfd ref_clk fb rstpfd up upb dn dnb vdd 0 {pfd}")
    if "cp" in transistors:
        # a bench sink stands for rbias, which lives in the oscillator
        lines.append("xcp up upb dn dnb cp_en ibcp vctrl vdd 0 cp\nibcp ibcp 0 16u")
    else:
        lines.append("xcp up upb dn dnb cp_en ibcp vctrl vdd 0 beh_cp\nribcp ibcp 0 1meg")
    lf = "lf" if "lf" in transistors else "beh_lf"
    lines.append(f"xlf vctrl vc_preset vdd 0 {lf}")
    node = "xlf.vz"
    lines.append(f".ic v(vctrl)={vctrl0:.4f} v({node})={vctrl0:.4f} v(xosc.th)=0")
    lines.append(f"""
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran 10p {t_stop:.6e} 0 20p
wrdata {table} ref_clk fb vctrl ring i(vdd)
.endc
.end
""")
    return "\n".join(lines)


def run_step(name, transistors, band, vctrl0, f0, k, folder, vdd):
    def simulate(ref_delay, t_stop, where):
        deck = swap_deck(transistors, band, vctrl0, f0, k, ref_delay, t_stop, vdd, "swap.txt")
        result = spice.run(deck, where, "swap")
        waves = spice.load_table(where / "swap.txt")
        return waves, result.cpu_s

    placed, _ = simulate(0.0, loop.T_RELEASE + 45e-9, folder / name / "place")
    ref_delay = loop.place_reference(placed, vdd, 0.0)
    waves, cpu = simulate(ref_delay, loop.T_STOP, folder / name / "run")
    time = waves["time"]
    ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
    ref = ref[ref > loop.T_RELEASE]
    fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    errors = measure.phase_errors(ref[:-1], fb)
    ring_edges = measure.crossings(time, waves["ring"], vdd / 2, "rise")
    count = loop.count_ring_cycles(ring_edges, ref)
    last = errors[-loop.LOCK_CYCLES:]
    locked = int(abs(last).max() < loop.LOCK_PS * 1e-12 and count == loop.LOCK_CYCLES * loop.N)
    return errors, count, locked, cpu


def main():
    here = spice.corner()
    folder = here["dir"]
    vdd = here["vdd"]
    target = loop.N * loop.FREF
    band, vctrl0, k = loop.predict(target, folder / "predict")
    print(f"band = {band}")
    print(f"k_start_per_v = {k:.4f}")
    for name, transistors in STEPS:
        errors, count, locked, cpu = run_step(
            name, transistors, band, vctrl0, target, k, folder, vdd)
        print(f"{name}_perr_first_ps = {errors[0] * 1e12:.1f}")
        print(f"{name}_perr_last_ps = {errors[-1] * 1e12:.2f}")
        print(f"{name}_ring_cycles_last10 = {count}")
        print(f"{name}_cpu_s = {cpu:.1f}")
        print(f"{name}_locked = {locked}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
