"""Noise of every bias line that reaches the ring, weighted by the ring's sensitivity to it."""

from pathlib import Path

import numpy as np

from benches import held, spice

NOISE_SWEEP = "dec 5 1k 100meg"
# A band line switched off sits at a rail, and its slope is at the steps' floor
# (about 0.002 /V); it counts in the sum but is not run alone.
ALONE_MIN = 0.01              # 1/V

# Inner element of each kit device, as .noise names its generators.
NOISE_ELEMENTS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos",
                  "rppd": "nr1", "rhigh": "nr1"}
SILENT = ("cap_cmim",)

# Replica cells: whole ring cells beside rbias, their outputs on these vco nets
REPLICA_CELLS = ("xr1", "xr2")
REPLICA = {"nrep", "nrepx"}

# rbias nets by the part of the bias that drives them (extraction names)
AMPLIFIER = {"xbias_no1", "xbias_no2", "xbias_no3", "xbias_not"}
SWING = {"xbias_vsw", "xbias_vswf", "xbias_nbyp", "xbias_nbypn"}
VI = {"xbias_nga", "xbias_nge", "xbias_nvt", "xbias_nx", "xbias_nv6", "xbias_nv7"}
DIODE = {"xbias_ndd"}
FIXED = {"xbias_nfx"}
SWITCHES = {*(f"vbc{bit}" for bit in range(5)), *(f"vbp{bit}" for bit in range(5)),
            *(f"xbias_nbb{bit}" for bit in range(5))}
VBC = {"vbc", "xbias_nbc", "xbias_nbc1"}
CORE = {"xbias_na", "xbias_nb", "xbias_nc", "xbias_nsu", "xbias_ncp"}
RAILS = {"vdda", "vss"}

class LinesError(ValueError):
    pass


# DEVICES
def device_group(channel, gate=None):
    """The part of the vco that a device belongs to, from the nets of its channel and gate.

    channel holds a transistor's drain and source, or a resistor's two ends.
    """
    channel = set(channel)
    if channel & REPLICA or any(net.startswith(f"{cell}_") for net in channel
                                for cell in REPLICA_CELLS):
        return "replica"
    if channel & AMPLIFIER or gate in ("xbias_no1", "xbias_no3"):
        return "replica_amp"
    if channel & SWING:
        return "swing"
    if (channel | {gate}) & VI:
        return "vi"
    if channel & DIODE:
        return "tail_diode"
    if channel & FIXED or ("vbn" in channel and gate == "xbias_na"):
        return "fixed"
    if channel & SWITCHES:
        return "band_switches"
    if channel & VBC:
        return "vbc"
    if channel & CORE:
        return "reference"
    if channel <= RAILS or "xbias_nkp" in channel:
        return "decaps"
    if any(net.startswith("xbias_") for net in channel | {gate}):
        return "other_bias"
    return "ring_cells"


def _instances(body):
    """(name, nets, model) of each subcircuit instance in a body of netlist lines."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "x":
            found.append((words[0].lower(), [net.lower() for net in words[1:-1]], words[-1].lower()))
        elif words[0][0].lower() not in "cr":
            raise LinesError(f"unexpected element in the vco: {line.strip()}")
    return found


def _subckt_ports(text, name):
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise LinesError(f"no subcircuit {name} in the netlist")


def vco_devices(text):
    """The vco's noisy devices: (noise name, group) for each, flat or by level.

    The noise name is the one .noise gives the device's output share
    (onoise_NAME); nets inside rbias and the dcells take the extraction's
    names (xbias_nb, x1_tail), so both netlists fall into the same groups.
    """
    devices = []

    def add(path, nets, model):
        if model in SILENT:
            return
        if model not in NOISE_ELEMENTS:
            raise LinesError(f"no noise name for the vco's {model} ({path})")
        if model == "rppd":
            channel, gate = nets[:2], None
        else:
            channel, gate = [nets[0], nets[2]], nets[1]
        devices.append((f"n.xvco.{path}.{NOISE_ELEMENTS[model]}", device_group(channel, gate)))

    for name, nets, model in _instances(spice.subcircuit(text, "vco")):
        if model in ("rbias", "dcell"):
            ports = _subckt_ports(text, model)
            if len(ports) != len(nets):
                raise LinesError(f"{name} has {len(nets)} nets for {len(ports)} ports")
            inner = dict(zip(ports, nets))
            prefix = "xbias" if model == "rbias" else name
            for child, child_nets, child_model in _instances(spice.subcircuit(text, model)):
                mapped = [inner.get(net, f"{prefix}_{net}") for net in child_nets]
                add(f"{name}.{child}", mapped, child_model)
        else:
            add(name, nets, model)
    if not devices:
        raise LinesError("the vco has no noisy device")
    return devices


# DECK
def alone(weights):
    """Lines whose slope is large enough to be run alone."""
    return [line for line, weight in weights.items() if abs(weight) >= ALONE_MIN]


def noise_deck(vdd, band, vctrl, weights, devices, band_sources):
    """The whole vco at the lock point; its lines' sum weighted by weights is the .noise output.

    The sum is built of one controlled source a line, so the lines' noise
    adds with its correlation kept. Each line of alone(weights) follows by
    itself, for the names of the shares.
    """
    lines = list(weights)
    scaled = "\n".join(f"ew_{line} w_{line} 0 xvco.{line} 0 {weights[line]:.6e}" for line in lines)
    chain = "\n".join(f"es_{index} sum{index + 1} sum{index} w_{line} 0 1"
                      for index, line in enumerate(lines))
    names = " ".join(f"onoise_{name}" for name, _ in devices)
    singles = "\n".join(f"""noise v(w_{line}) vvc {NOISE_SWEEP}
setplot previous
wrdata line_{line}.txt onoise_spectrum
destroy all""" for line in alone(weights))
    return f"""
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
{band_sources}
vvc vctrl 0 dc {vctrl:.4f} ac 1
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4
xc1 s1p s1n o1 vddd 0 c2c
xc2 s2p s2n o2 vddd 0 c2c
xc3 s3p s3n o3 vddd 0 c2c
xc4 s4p s4n o4 vddd 0 c2c
{scaled}
rsum0 sum0 0 1
{chain}
.control
set num_threads=1
{spice.WRDATA_SETUP}
noise v(sum{len(lines)}) vvc {NOISE_SWEEP} 1
setplot previous
wrdata lines_sum.txt onoise_spectrum
wrdata lines_devices.txt {names}
destroy all
{singles}
.endc
.end
"""


def read_noise(folder, lines, devices):
    """Spectra (1/Hz of d ln f) of the weighted sum, of each line alone and of each group."""
    folder = Path(folder)
    total = spice.load_table(folder / "lines_sum.txt")
    freqs = total["frequency"]
    found = {"freqs": freqs, "sum": total["onoise_spectrum"] ** 2, "lines": {}, "groups": {}}
    for line in lines:
        table = spice.load_table(folder / f"line_{line}.txt")
        if not np.allclose(table["frequency"], freqs):
            raise LinesError(f"{line}'s sweep differs from the sum's")
        found["lines"][line] = table["onoise_spectrum"] ** 2
    table = spice.load_table(folder / "lines_devices.txt")
    if not np.allclose(table["frequency"], freqs):
        raise LinesError("the device sweep differs from the sum's")
    groups = found["groups"]
    for name, group in devices:
        column = f"onoise_{name}"
        if column not in table:
            raise LinesError(f"no noise of {name}")
        groups[group] = groups.get(group, 0) + table[column] ** 2
    listed = sum(groups.values())
    # c2c inputs and the pump's diode are outside the vco; they must not matter
    if np.any(np.abs(listed - found["sum"]) > 0.02 * found["sum"]):
        raise LinesError("the vco's devices do not add up to the weighted sum's noise")
    return found


def run_lines_noise(folder, vdd, point, weights, band_sources, netlist=None):
    """The weighted lines' noise at the lock point, and the CPU time."""
    missing = [line for line in held.BIAS_NODES if line not in weights]
    if missing:
        raise LinesError(f"no sensitivity to {', '.join(missing)}")
    netlist = netlist or spice.corner()["netlist"]
    devices = vco_devices(Path(netlist).read_text())
    weights = {line: weights[line] for line in held.BIAS_NODES}
    deck = noise_deck(vdd, point["band"], point["vctrl"], weights, devices, band_sources)
    run = spice.run(deck, folder, "lines_noise", netlist=netlist)
    return read_noise(folder, alone(weights), devices), run.cpu_s
