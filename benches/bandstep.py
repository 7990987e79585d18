"""Settling of the ring's divided clock after a band step and after power-up."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

from benches import measure, ring, spice

# 16 to 24 and 31 to 0 never set the longest settling ("Band-step bench: shorter runs")
STEPS = ((15, 16), (16, 8), (0, 31))
POWERUP_BAND = 16

TOLERANCE = 0.005             # clk_r4 within 0.5% of its final frequency
STEPS_PER_CYCLE = 24          # settling is read against the run's own final frequency
T_STEP = 40e-9                # band change, after the ring has run up from the operating point
T_AFTER = 260e-9              # the step's run stops at this long after the change at the latest
FINAL_SPAN = 100e-9           # the final frequency is read from the run's last part
STEP_FIRST = 130e-9           # a step is first judged this long after the change
STEP_CHUNK = 10e-9            # and then after each further chunk
BEFORE_PERIODS = 2            # periods just before the step, for its direction and start
MIN_MOVE = 0.01               # least frequency change a band step must make

T_RAMP = 100e-9               # supplies from 0 V to vdd
POWERUP_FIRST = 1.0e-6        # the preset charges C1 in 0.9 to 1.5 us over corners
POWERUP_CHUNK = 50e-9         # the run goes on in these until clk_r4 has settled
POWERUP_FINAL_SPAN = 300e-9   # settled at least this long; must end where the steps from its band start
POWERUP_STOP = 2.56e-6 + POWERUP_FINAL_SPAN   # BIAS_WAIT and the final span

C2C_LOAD = ring.C2C_LOAD      # stands for a gate or the divider on ck1 to ck3
START_IMBALANCE = 1e-15       # one stage output loaded more, so the ring leaves its balanced point

# The band bits and the preset come from inverters the size of a logic output.
BENCH_CELLS = """
.subckt bench_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bench_inv
"""


def step_name(step):
    return f"{step[0]}_{step[1]}"


# DECKS
def core():
    """Ring, bias, buffers, div4 and filter, with the bench's loads and wire loads."""
    return f"""
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco

* PUMP REFERENCE DIODE
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4

* BUFFERS, DIV4 AND FILTER
xc1 s1p s1n ck1 vddd 0 c2c
xc2 s2p s2n ck2 vddd 0 c2c
xc3 s3p s3n ck3 vddd 0 c2c
xc4 s4p s4n ck4 vddd 0 c2c
xdiv4 ck4 clk_r4 vddd 0 div4
xlf vctrl vc_preset vddc 0 lf

* LOADS AND WIRE LOADS
cl1 ck1 0 {C2C_LOAD}
cl2 ck2 0 {C2C_LOAD}
cl3 ck3 0 {C2C_LOAD}
cw_ck1 ck1 0 4f
cw_ck2 ck2 0 6f
cw_ck3 ck3 0 4f
cw_ck4 ck4 0 10f
cw_clk_r4 clk_r4 0 20f
cw_vctrl vctrl 0 20f
cw_ibcp ibcp 0 20f
"""


def code_drivers(first, second, when, vdd):
    """Band bits from first to second at time when, each through a bench inverter."""
    lines = []
    for bit in range(5):
        old = vdd * (1 - ((first >> bit) & 1))
        new = vdd * (1 - ((second >> bit) & 1))
        lines.append(f"vb{bit} b{bit}_src 0 pwl(0 {old} {when - 25e-12:.6e} {old} "
                     f"{when + 25e-12:.6e} {new})")
        lines.append(f"xb{bit} b{bit}_src b{bit} vddd 0 bench_inv")
    return "\n".join(lines)


def step_deck(first, second, corner):
    """A band step from the operating point at the first band, with the preset on.

    The deck has no control section: the run is driven in chunks by run_step.
    Returns the deck and its time step.
    """
    vdd = corner["vdd"]
    fastest = max(ring.frequency_guess(band, vdd / 2, corner) for band in (first, second))
    step = 1 / fastest / STEPS_PER_CYCLE
    # Balanced near the running mean level, as in the ring bench, with stage 1 kicked.
    balanced = vdd - 0.15
    ic = " ".join(f"v(s{k}{side})={balanced:.4f}" for k in range(2, 5) for side in "pn")
    ic += f" v(s1p)={balanced + ring.KICK / 2:.4f} v(s1n)={balanced - ring.KICK / 2:.4f}"
    return f"""
{BENCH_CELLS}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vpre pre_src 0 0
xpre pre_src vc_preset vddd 0 bench_inv
{code_drivers(first, second, T_STEP, vdd)}
{core()}
.ic {ic}
.option method=trap
.save clk_r4 vctrl
""", step


def powerup_deck(band, corner):
    """Every supply ramped from 0 V with the preset asserted and the filter at 0 V.

    The deck has no control section: the run is driven in chunks by run_powerup.
    Returns the deck and its time step.
    """
    vdd = corner["vdd"]
    step = 1 / ring.frequency_guess(band, vdd / 2, corner) / STEPS_PER_CYCLE
    ramp = f"pwl(0 0 {T_RAMP:.4e} {vdd})"
    bits = []
    for bit in range(5):
        source = "0" if (band >> bit) & 1 else ramp
        bits.append(f"vb{bit} b{bit}_src 0 {source}")
        bits.append(f"xb{bit} b{bit}_src b{bit} vddd 0 bench_inv")
    return f"""
{BENCH_CELLS}
vdda vdda 0 {ramp}
vddc vddc 0 {ramp}
vddd vddd 0 {ramp}
vpre pre_src 0 0
xpre pre_src vc_preset vddd 0 bench_inv
{chr(10).join(bits)}
{core()}
cstart s1p 0 {START_IMBALANCE}
.option method=trap
.save clk_r4 vctrl
""", step


# MEASUREMENT
def clock_edges(table, vdd):
    waves = spice.load_table(table)
    return waves, measure.crossings(waves["time"], waves["clk_r4"], vdd / 2, "rise")


def step_figures(table, vdd):
    """Settling time after the band change, and the frequencies before and after it."""
    waves, edges = clock_edges(table, vdd)
    end = waves["time"][-1]
    settle, final = measure.settling_time(edges, T_STEP, end - FINAL_SPAN, TOLERANCE)
    first = measure.frequency(edges[edges <= T_STEP][-(BEFORE_PERIODS + 1):])
    return settle, first, final


def powerup_figures(table, vdd):
    waves, edges = clock_edges(table, vdd)
    end = waves["time"][-1]
    settle, final = measure.settling_time(edges, 0.0, end - POWERUP_FINAL_SPAN, TOLERANCE)
    return settle, final, end


def settled(table, vdd, start, span, stop):
    """Whether a run may stop, and the run's end.

    It may once clk_r4 has held within TOLERANCE since start + settling for
    the whole final span and the two halves of that span differ by under a
    fifth of it, so that a slow drift is not taken for the final frequency; or
    at stop.
    """
    waves, edges = clock_edges(table, vdd)
    end = waves["time"][-1]
    if end >= stop:
        return True, end
    try:
        settle, _ = measure.settling_time(edges, start, end - span, TOLERANCE)
    except measure.MeasureError:
        return False, end
    middle = end - span / 2
    first = edges[(edges >= end - span) & (edges <= middle)]
    second = edges[edges >= middle]
    if first.size < 3 or second.size < 3:
        return False, end
    drift = abs(measure.frequency(second) / measure.frequency(first) - 1)
    return start + settle <= end - span and drift < TOLERANCE / 5, end


def step_done(table, vdd):
    return settled(table, vdd, T_STEP, FINAL_SPAN, T_STEP + T_AFTER)


def powerup_done(table, vdd):
    return settled(table, vdd, 0.0, POWERUP_FINAL_SPAN, POWERUP_STOP)


# BENCH
def run_chunks(session, folder, done, first, chunk, stop, step, uic=False):
    """Resume the paused transient in chunks until done says the run may stop."""
    until = first
    session.command(f"stop when time > {until:.6e}",
                    f"tran {step:.4e} {stop:.6e} 0 {step:.4e}" + (" uic" if uic else ""))
    while True:
        session.command("wrdata clk.txt clk_r4 vctrl")
        finished, end = done(folder / "clk.txt")
        if end < until - step:
            raise spice.SimulationError(f"{folder.name} stopped at {end:.4g} s, before {until:.4g} s")
        if finished or end >= stop - step:
            return
        until = min(until + chunk, stop)
        session.command("delete all", f"stop when time > {until:.6e}", "resume")


def run_step(step, corner, folder):
    """One band step, run on until clk_r4 has settled or T_AFTER has passed."""
    name = f"step_{step_name(step)}"
    body, time_step = step_deck(step[0], step[1], corner)
    folder = Path(folder) / name
    session = spice.Session(body, folder, name, init=spice.WRDATA_SETUP.split("\n")[:-1])
    try:
        run_chunks(session, folder, lambda table: step_done(table, corner["vdd"]),
                   T_STEP + STEP_FIRST, STEP_CHUNK, T_STEP + T_AFTER, time_step)
    finally:
        cpu = session.stop()
    return spice.Run(None, cpu, folder), folder / "clk.txt"


def run_powerup(corner, folder):
    """The power-up from 0 V, run on until it has settled or reached POWERUP_STOP."""
    body, time_step = powerup_deck(POWERUP_BAND, corner)
    folder = Path(folder) / "powerup"
    session = spice.Session(body, folder, "powerup", init=spice.WRDATA_SETUP.split("\n")[:-1])
    try:
        run_chunks(session, folder, lambda table: powerup_done(table, corner["vdd"]),
                   POWERUP_FIRST, POWERUP_CHUNK, POWERUP_STOP, time_step, uic=True)
    finally:
        cpu = session.stop()
    return spice.Run(None, cpu, folder), folder / "clk.txt"


def worst_settle(settles):
    """Longest settling time of the band steps; every step must have one."""
    missing = [name for name in map(step_name, STEPS) if name not in settles]
    if missing:
        raise measure.MeasureError(f"no settling time for {', '.join(missing)}")
    values = np.array([settles[name] for name in map(step_name, STEPS)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise measure.MeasureError("a settling time is not a finite, non-negative number")
    return float(values.max())


def check_preset(final, preset):
    """The power-up must end where the steps from its band start, at their operating point."""
    if not preset:
        raise measure.MeasureError(f"no step from band {POWERUP_BAND} to compare with")
    for name, frequency in preset.items():
        if abs(final / frequency - 1) > TOLERANCE:
            raise measure.MeasureError(
                f"ends at {final / 1e6:.3f} MHz, but step {name} starts at {frequency / 1e6:.3f} MHz")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"]

    # the power-up first, because it is the long run
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {"powerup": pool.submit(run_powerup, corner, folder)}
        for step in STEPS:
            futures[step_name(step)] = pool.submit(run_step, step, corner, folder)
        try:
            done = {key: future.result() for key, future in futures.items()}
        except spice.SimulationError as error:
            print(f"simulation failed: {error}", file=sys.stderr)
            return 1

    failures = []
    settles = {}
    preset = {}
    for step in STEPS:
        name = step_name(step)
        run, table = done[name]
        print(f"cpu_{name}_s = {run.cpu_s:.1f}")
        try:
            settle, first, final = step_figures(table, vdd)
            end = spice.load_table(table)["time"][-1]
        except (spice.SimulationError, measure.MeasureError) as error:
            failures.append(f"step {name}: {error}")
            continue
        if step[0] == POWERUP_BAND:
            preset[name] = first
        print(f"run_{name}_ns = {end * 1e9:.1f}")
        print(f"f_{name}_before_mhz = {first / 1e6:.3f}")
        print(f"f_{name}_after_mhz = {final / 1e6:.3f}")
        move = final / first - 1
        if abs(move) < MIN_MOVE or (move > 0) != (step[1] > step[0]):
            failures.append(f"step {name}: clk_r4 moved {100 * move:+.2f}%, "
                            "against the band step")
            continue
        settles[name] = settle
        print(f"settle_{name}_ns = {settle * 1e9:.1f}")
    try:
        print(f"band_settle_ns = {worst_settle(settles) * 1e9:.1f}")
    except measure.MeasureError as error:
        failures.append(f"band_settle_ns: {error}")

    run, table = done["powerup"]
    print(f"cpu_powerup_s = {run.cpu_s:.1f}")
    try:
        settle, final, end = powerup_figures(table, vdd)
        print(f"powerup_run_ns = {end * 1e9:.1f}")
        print(f"f_powerup_mhz = {final / 1e6:.3f}")
        check_preset(final, preset)
        print(f"powerup_settle_ns = {settle * 1e9:.1f}")
    except (spice.SimulationError, measure.MeasureError) as error:
        failures.append(f"power-up: {error}")

    print(f"cpu_s = {sum(run.cpu_s for run, _ in done.values()):.1f}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
