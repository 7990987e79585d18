import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure, ring, spice
from benches.loop import BENCH_CELLS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

FREF = 50e6
PERIOD = 1 / FREF
BAND = 11
VCTRL = 0.35                  # window bottom: the slowest ring of the band flags last
STEP = 30e-12                 # 50 steps a cycle at 670 MHz
EDGE = 50e-12                 # source edges ahead of the bench inverters

RESET_CYCLES = 2              # 10 ns: the ring runs up in 5 ns, and clk_r4 rises once in reset
SYNC_CYCLES = 2               # the registers leave reset on the second reference rise
WRITES = ((2, BAND), (0, 1))  # band override, then manual mode
SETUP_CYCLES = RESET_CYCLES + SYNC_CYCLES + len(WRITES)
SETUP_PERIOD = PERIOD / 4     # reset and writes at four times the rate; out_en rises in the next cycle
LAST_CYCLE = SETUP_CYCLES + 3  # the reference stops in this cycle, three after out_en rises
AFTER_CYCLES = 10             # the run ends this long after the last reference edge at the latest
FIRST_CYCLES = 2              # first look for the flag this long after the last reference edge
STOP_RING_CYCLES = 4          # the enable synchroniser's two flops and a latch, plus margin
HOLD = PERIOD / 2             # outputs held still this long after they should have stopped, six ring cycles
STILL_SWING = 0.1             # share of vdd that a held output may move
RUNNING_PULSES = 20           # rising edges at each output before the reference stops

# Ports in the order that d_cosim maps them, inputs first. Vectors go MSB first.
WRAPPER = """`timescale 1ns/1ps
// Bench wrapper that fixes the port order d_cosim maps by position.
module lor_top (
    input  logic       ref_clk,
    input  logic       clk_r4,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic       out_en,
    output logic       lor,
    output logic       cp_en,
    output logic       rstpfd,
    output logic [4:0] band
);
    txpll_ctrl dut (
        .ref_clk(ref_clk), .clk_r4(clk_r4), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(),
        .band(band), .p(), .cp_en(cp_en), .vc_preset(), .rstpfd(rstpfd),
        .out_en(out_en), .lor(lor), .locked(), .cal_fail()
    );
endmodule
"""

INPUTS = (["ref_clk", "clk_r4", "rst_n"] + [f"reg_addr{i}" for i in (2, 1, 0)]
          + [f"reg_wdata{i}" for i in range(7, -1, -1)] + ["reg_we"])
OUTPUTS = ["out_en", "lor", "cp_en", "rstpfd"] + [f"band{i}" for i in range(4, -1, -1)]
VECTORS = " ".join(f"v({name})" for name in (
    "s1p", "s1n", "ck1", "ck3", "ref_clk", "clk_r4", "clk_i", "clk_q", "out_en", "lor",
    "cp_en", "rstpfd", "vctrl", "band0", "band1", "band2", "band3", "band4"))


# LOGIC BUILD
def build_logic(folder, rtl=RTL):
    """Compile the RTL under the bench wrapper into folder/lor_top.vvp with Icarus 13."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.stem == "txpll_ctrl" for path in sources):
        raise spice.SimulationError(f"no txpll_ctrl.sv in {rtl}")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    # ngspice's ivlng loads the libvvp of Icarus 13, which reads no other version's output
    if not version.startswith("Icarus Verilog version 13."):
        first = version.splitlines()[:1]
        raise spice.SimulationError(f"iverilog on PATH is not version 13: {first}")
    wrapper = folder / "lor_top.sv"
    wrapper.write_text(WRAPPER)
    target = folder / "lor_top.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "lor_top", "-o", str(target), str(wrapper)]
        + [str(path) for path in sources],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"iverilog failed on {rtl}: {result.stderr.strip()[:400]}")
    return target


# STIMULUS
def pwl(points, vdd):
    """A PWL source text from (time, level) steps, with EDGE-long ramps."""
    text = [f"0 {points[0][1] * vdd:.3f}"]
    level = points[0][1]
    for when, new in points[1:]:
        if new != level:
            text.append(f"{when:.6e} {level * vdd:.3f} {when + EDGE:.6e} {new * vdd:.3f}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def cycle_start(cycle):
    """Start of a reference cycle: the setup cycles are SETUP_PERIOD long, the rest PERIOD."""
    fast = min(cycle, SETUP_CYCLES)
    return fast * SETUP_PERIOD + (cycle - fast) * PERIOD


def reference_steps(stop):
    """ref_src levels: ref_clk at the pin is their inverse, rising mid-cycle.

    Cycle k has ref_clk low for the first half of the cycle. With stop "high"
    the last edge is the rise in LAST_CYCLE; with "low" it is the fall that ends it.
    """
    steps = [(0.0, 1)]
    for cycle in range(LAST_CYCLE + 1):
        steps.append(((cycle_start(cycle) + cycle_start(cycle + 1)) / 2, 0))
        if cycle < LAST_CYCLE or stop == "low":
            steps.append((cycle_start(cycle + 1), 1))
    return steps


def last_reference_edge(stop):
    return cycle_start(LAST_CYCLE) + (0.5 if stop == "high" else 1.0) * PERIOD


def port_steps():
    """Reset, then band override and manual mode, each written on its own reference rise.

    Inputs change on the falling reference edges, half a cycle from the rises
    that sample them. The writes wait for the logic's reset synchroniser,
    which holds the registers in reset for two rises after rst_n.
    """
    steps = {name: [(0.0, 0)] for name in INPUTS[2:]}
    steps["rst_n"].append((cycle_start(RESET_CYCLES), 1))
    for slot, (address, data) in enumerate(WRITES):
        when = cycle_start(RESET_CYCLES + SYNC_CYCLES + slot)
        for bit in range(3):
            steps[f"reg_addr{bit}"].append((when, (address >> bit) & 1))
        for bit in range(8):
            steps[f"reg_wdata{bit}"].append((when, (data >> bit) & 1))
        steps["reg_we"].append((when, 1))
    steps["reg_we"].append((cycle_start(SETUP_CYCLES), 0))
    return steps


# DECK
def deck(stop, vvp, vdd):
    """The bench without a control section: run_chunks drives the transient."""
    bits = "\n".join(f"vb{k} b{k}_src 0 {vdd * ((BAND >> k) & 1)}\nrb{k} b{k}_src b{k} 1k"
                     for k in range(5))
    ports = "\n".join(f"v{name} {name}_src 0 {pwl(steps, vdd)}"
                      for name, steps in port_steps().items())
    analog_in = " ".join(["ref_clk", "clk_r4"] + [f"{name}_src" for name in INPUTS[2:]])
    digital_in = " ".join(f"{name}_d" for name in INPUTS)
    digital_out = " ".join(f"{name}_d" for name in OUTPUTS)
    monitors = ["out_en_logic"] + OUTPUTS[1:]
    loads = "\n".join(f"rmon_{name} {name} 0 100k" for name in monitors[1:])
    # Balanced near the running mean level, as in the ring bench, with stage 1 kicked.
    balanced = vdd - 0.15
    ic = " ".join(f"v(s{k}{side})={balanced:.4f}" for k in range(2, 5) for side in "pn")
    ic += f" v(s1p)={balanced + ring.KICK / 2:.4f} v(s1n)={balanced - ring.KICK / 2:.4f}"
    return f"""
{BENCH_CELLS}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL VOLTAGE
* The pump is absent, so vctrl is held by a source through 100 kOhm into the
* loop filter's own R and C.
vctrl vctrl_src 0 {VCTRL}
rhold vctrl_src vctrl 100k
rfilter vctrl vz 36k
cfilter1 vz 0 16.1p
cfilter2 vctrl 0 0.55p

* BAND
{bits}

* RING, BUFFERS, GATES AND DIV4
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4
xc2c1 s1p s1n ck1 vddd 0 c2c
xc2c2 s2p s2n ck2 vddd 0 c2c
xc2c3 s3p s3n ck3 vddd 0 c2c
xc2c4 s4p s4n ck4 vddd 0 c2c
xensync ck1 out_en ens vddd 0 ensync
xensload ck3 vddd ens_idle vddd 0 ensync
xgatei ck1 ens clk_i vddd 0 cgate
xgateq ck3 ens clk_q vddd 0 cgate
xdiv4 ck4 clk_r4 vddd 0 div4

* LOADS
* Wire loads as at the top level. ck2 also carries the divider's clock input
* (4.3 um of gate and its own 1 fF), because the bench leaves the divider out.
cw_ck1 ck1 0 4f
cw_ck2 ck2 0 6f
cdiv ck2 0 7f
cw_ck3 ck3 0 4f
cw_ck4 ck4 0 10f
cw_ref ref_clk 0 15f
cw_clk_r4 clk_r4 0 20f
cw_out_en out_en 0 10f
cw_ens ens 0 10f
cload_i clk_i 0 60f
cload_q clk_q 0 60f

* REFERENCE
* The reset and register cycles run at four times the rate to shorten the run. The
* logic is RTL without delays, and every figure is read after out_en rises,
* from cycles at the reference's own period.
vref ref_src 0 {pwl(reference_steps(stop), vdd)}
xrefinv ref_src ref_clk vbench 0 bench_inv

* RESET AND REGISTER PORT
{ports}

* LOGIC
* The bridges and the logic carry 1 ps delays, so the RTL has no gate delays.
* out_en reaches the gates through two bench inverters with real edges. Its
* bridge holds 0 V until the logic's first event, so the gates start disabled.
aport [{analog_in}] [{digital_in}] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
alogic [{digital_in}] [{digital_out}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
aback [{digital_out}] [{" ".join(monitors)}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
xeninv1 out_en_logic out_en_n vbench 0 bench_inv
xeninv2 out_en_n out_en vbench 0 bench_inv
{loads}

* START
* From the operating point with the ring held near balance and stage 1 kicked.
* The power-up from 0 V is the band-step bench's.
.ic {ic}

.option method=trap
.save {VECTORS}
"""


# MEASUREMENTS
def judge(waves, stop, vdd):
    """Figures of one run, and what could not be measured.

    The run is judged from the logic's first out_en rise: an output edge before
    it comes from the start of the gates' dynamic nodes.
    """
    time = waves["time"]
    half = vdd / 2
    found, problems = {}, []

    ref = np.sort(np.concatenate([measure.crossings(time, waves["v(ref_clk)"], half, edge)
                                  for edge in ("rise", "fall")]))
    last = last_reference_edge(stop)
    if ref.size < 2 * LAST_CYCLE or abs(ref[-1] - last) > 1e-9:
        raise measure.MeasureError(f"last reference edge at {ref[-1]:.4g} s, not near {last:.4g} s")
    last = ref[-1]

    ring = measure.differential_crossings(time, waves["v(s1p)"], waves["v(s1n)"])
    enable = measure.crossings(time, waves["v(out_en)"], half, "rise")
    if enable.size == 0 or enable[0] > last:
        raise measure.MeasureError("out_en never rose while the reference ran")
    start = enable[0]
    outputs = {}
    for name in ("clk_i", "clk_q"):
        edges = [measure.crossings(time, waves[f"v({name})"], half, edge)
                 for edge in ("rise", "fall")]
        rises, both = edges[0], np.sort(np.concatenate(edges))
        if measure.edges_between(rises, start, last) < RUNNING_PULSES:
            raise measure.MeasureError(f"{name} did not run before the reference stopped")
        outputs[name] = (rises[rises > start], both[(both > start) & (both < ring[-1])])

    band = sum(int(np.interp(last, time, waves[f"v(band{i})"]) > half) << i for i in range(5))
    if band != BAND:
        problems.append(f"the logic holds band {band}, the ring runs in band {BAND}")
    found["ring_mhz"] = 1e-6 / measure.ring_cycle(ring, last)

    # NARROWEST PULSE
    found["min_pulse_pct"] = 100 * min(float(np.min(measure.pulse_shares(edges, ring)))
                                       for _, edges in outputs.values())

    # I AND Q CYCLES
    i_rises, q_rises = outputs["clk_i"][0], outputs["clk_q"][0]
    lag = measure.lag_cycles(i_rises[i_rises < last][2:], q_rises, ring)
    found["iq_start_cycles"] = measure.cycles_apart(i_rises[0], q_rises[0], ring, lag)
    if max(i_rises[-1], q_rises[-1]) < ring[-3]:
        found["iq_stop_cycles"] = measure.cycles_apart(i_rises[-1], q_rises[-1], ring, lag)
    else:
        problems.append("clk_i or clk_q ran to the end of the run")

    # FLAG
    flags = measure.crossings(time, waves["v(lor)"], half, "rise")
    if flags.size == 0:
        problems.append("lor never rose")
        found["stopped"] = 0
        return found, problems
    flag = flags[0]
    if flag < last:
        problems.append(f"lor rose at {flag * 1e9:.1f} ns while the reference ran")
    else:
        found["flag_periods"] = (flag - last) * FREF

    # HELD OUTPUTS AND LEVELS
    # A held output proves nothing if the ring itself has stopped.
    quiet = flag + STOP_RING_CYCLES * measure.ring_cycle(ring, flag)
    if ring[-1] < time[-1] - 2 * measure.ring_cycle(ring, flag):
        problems.append(f"the ring stopped at {ring[-1] * 1e9:.1f} ns")
    found["stopped"] = int(all(
        measure.still_after(time, waves[f"v({name})"], quiet, STILL_SWING * vdd)
        for name in outputs))
    after = flag + 1e-9
    found["levels_held"] = int(
        measure.still_after(time, waves["v(cp_en)"], after, STILL_SWING * vdd)
        and measure.still_after(time, waves["v(rstpfd)"], after, STILL_SWING * vdd)
        and waves["v(cp_en)"][-1] < STILL_SWING * vdd
        and waves["v(rstpfd)"][-1] > (1 - STILL_SWING) * vdd)
    return found, problems


# RUNS
def check_logic_loaded(log, folder):
    """ngspice goes on without the logic when vvp can't load the design, and exits 0."""
    for line in log.splitlines():
        if "Unable to open input file" in line or "Icarus shim failed" in line:
            raise spice.SimulationError(f"{folder}: {line.strip()}")


def run_end(waves, vdd, cap):
    """Time to which the run must go before it can be judged, at most cap.

    With the flag up, that is HOLD after the outputs must have stopped, STOP_RING_CYCLES
    ring cycles after the flag. Without it the run goes on one reference period.
    """
    time = waves["time"]
    flags = measure.crossings(time, waves["v(lor)"], vdd / 2, "rise")
    if flags.size == 0:
        return min(time[-1] + PERIOD, cap)
    ring = measure.differential_crossings(time, waves["v(s1p)"], waves["v(s1n)"])
    if ring.size < 2:
        raise measure.MeasureError("the ring is not running at the flag")
    cycle = ring[-1] - ring[-2]
    return min(flags[0] + STOP_RING_CYCLES * cycle + HOLD, cap)


def run_chunks(stop, vvp, folder, vdd):
    """The transient in chunks until run_end is reached; returns the CPU time."""
    session = spice.Session(deck(stop, vvp, vdd), folder, f"lor_{stop}",
                            init=spice.WRDATA_SETUP.split("\n")[:-1])
    cap = last_reference_edge(stop) + AFTER_CYCLES * PERIOD
    until = last_reference_edge(stop) + FIRST_CYCLES * PERIOD
    try:
        session.command(f"stop when time > {until:.6e}",
                        f"tran {STEP:.3e} {cap:.6e} 0 {STEP:.3e}")
        while True:
            session.command(f"wrdata lor.txt {VECTORS}")
            waves = spice.load_table(folder / "lor.txt")
            end = waves["time"][-1]
            if end < until - STEP:
                raise spice.SimulationError(f"the run stopped at {end:.4g} s, before {until:.4g} s")
            until = run_end(waves, vdd, cap)
            if until <= end + STEP:
                break
            session.command("delete all", f"stop when time > {until:.6e}", "resume")
    finally:
        cpu = session.stop()
    return cpu


def run(stop, vvp, folder):
    vdd = spice.corner()["vdd"]
    folder = Path(folder)
    cpu = run_chunks(stop, vvp, folder, vdd)
    check_logic_loaded((folder / f"lor_{stop}.log").read_text(errors="replace"), folder)
    found, problems = judge(spice.load_table(folder / "lor.txt"), stop, vdd)
    found["cpu_s"] = cpu
    return found, problems


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="loss-of-reference bench")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic's .sv files")
    rtl = Path(parser.parse_args().rtl)
    folder = spice.corner()["dir"]
    vvp = build_logic(folder / "logic", rtl)

    stops = ("high", "low")
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        jobs = {stop: pool.submit(run, stop, vvp, folder / stop) for stop in stops}
        runs = {stop: job.result() for stop, job in jobs.items()}

    for stop in stops:
        for name, value in runs[stop][0].items():
            text = f"{value:.4g}" if isinstance(value, float) else f"{value}"
            print(f"{name}_{stop} = {text}")
    figures = [runs[stop][0] for stop in stops]
    if all("flag_periods" in found for found in figures):
        print(f"flag_periods = {max(found['flag_periods'] for found in figures):.3f}")
    print(f"stopped = {min(found['stopped'] for found in figures)}")
    print(f"min_pulse_pct = {min(found['min_pulse_pct'] for found in figures):.2f}")
    print(f"cpu_s = {sum(found['cpu_s'] for found in figures):.1f}")

    problems = [f"stopped {stop}: {problem}" for stop in stops for problem in runs[stop][1]]
    if problems:
        raise measure.MeasureError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
