# doorway-ring

doorway-ring is the transmit clock PLL of a die-to-die link on IHP SG13G2 at 1.2 V.
It multiplies a 50 MHz reference by N = 10, 11 or 12 to 500, 550 or 600 MHz and
forwards quadrature clocks taken from a four-stage differential ring of latch
cells. The ring's tail current is split into 5-bit bands, so process spread is
absorbed by the band code rather than by the control voltage, and the loop's gain
is a ratio of like resistors.

```
 ref_clk --+--> PFD (TSPC) --up/dn--> CP (steering) --+--> vctrl --> RBIAS --vbn,vbp--> RING (4 x dcell)
           |        ^                                 |      LF (R+C1 || C2)              | s1  s2  s3  s4
           |        |                                 +-- preset switch                  C2C C2C C2C C2C
           |        +------ fb <-- DIV (3 x div23, N = 8 + p) <----------------------------- s2 |    |
           |                                                                     clk_i <-CGATE-s1   |
           |                                                                     clk_q <-CGATE-s3   |
           +--> LOGIC (seq, bandcal, lockdet, lordet, regs) <-- clk_r4 <-- DIV4 <------------------ s4
                   band[4:0], p[2:0], cp_en, vc_preset, out_en, lor (async) --> analog
```

## Start here

The sign-off command `signoff` and the tools below must be on PATH, and the kit
under `$PDK_ROOT` (default /opt/pdk). Every make target builds what it needs
first: the xschem netlists, the drawn vco and c2c with their extractions, and a
Python environment in build/venv, which goes first on PATH for what make starts.

| Job | Command |
|---|---|
| The closed loop at tt (two-run form: settling run, then ten reference cycles of the whole transistor loop) | `make loop` (`CORNER=ss` or `ff` for another corner) |
| The whole transistor loop from a 0.5 ns step until it holds lock, outside CI | `make loop-whole` |
| The test command, which CI runs (pytest, then `signoff run` on every configuration) | `make test` |
| pytest alone | `make pytest` |
| One bench at one corner | `make sim BENCH=ring CORNER=ss` |
| One bench at a crossing of the ranges | `make sim CONFIG=signoff/crossings/txpll.toml BENCH=bias CORNER=ss_cold` |

`signoff run` ends in one line, and only `SIGNOFF PASS` on that line is signed
off. `SIGNOFF OPEN` means that what fails is on the pending list
(signoff/pending), which the test command prints.

## Results

The ring and its replica bias are drawn as one cell, vco, in Magic
(layout/vco.tcl), with zero DRC errors in the kit's deck and an LVS match in
netgen (201 devices, 17 ports; 26,345 um2, 2,648 fF of wiring). The c2c buffer
is drawn alone (layout/c2c.tcl; 13 devices, 5 ports, 739.6 um2, input pair
common-centroid). Every bench that simulates vco or c2c reads their extractions,
capacitance only, with identical fingers merged into one instance each
(build/layout/vco.spice and c2c.spice, made by `make layout-netlist`). The other
blocks are schematics (xschem leaf cells and SPICE levels), and some rows come
from the model fitted to them. Each figure names its run: unless a row says
otherwise, "extracted" figures are hand runs of `signoff sim` on the inputs of
commit 6222e00 (schematic c2c), which the clean-clone CI run on that commit
repeated at the three corners with the same figures; with the drawn c2c the
ring's figures moved by 0.2% or less (ring bench by hand at three corners).
"Schematic" figures are from earlier runs on cells that have not changed since.
The datasheet (doc/datasheet.rst) has every row with its margin, generated from
a whole run.

![The drawn vco: rbias on the left, four dcells on the right](doc/plots/vco_layout.png)

| Row (specification) | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| range_low (MHz) | <= 500 | 349.9 | 324.3 | 370.9 | extracted, ring bench (`signoff sim signoff/vco.toml ring`) |
| range_high (MHz) | >= 600 | 1138.2 | 997.0 | 1277.5 | extracted, same run |
| drawn_range_high (MHz, vco configuration) | >= 600 | 1136.7 | 995.4 | 1276.2 | extracted vco and c2c, ring bench by hand after c2c was drawn |
| band_overlap (%) | >= 20 | 54.7 | 47.1 | 62.6 | extracted, same run |
| ring_starts | 1 | 1 | 1 | 1 | extracted, same run |
| pair_to_latch | >= 2 | 3.0 | 3.0 | 3.0 | extracted netlist, same run |
| ring_starts_mismatch (20 samples) | 1 | 1 in 20 of 20 | | | extracted, quad bench at tt |
| quadrature_error (stretch, deg) | +-4 at 3 sigma | 17.1, not met | | | extracted, quad bench at tt (mean +0.2, sigma 5.7; c2c mismatch) |
| lock_typical, lock | 1 | 1 | 1 | 1 | extracted vco, loop bench (whole transistor loop) |
| power (mW) | <= 14 | 3.99 | 3.57 | 4.56 | extracted vco, loop bench, last ten cycles in lock |
| model_agreement (%) | <= 20 | 10.6 | 18.6 | 6.9 | model against the whole transistor loop, loop bench |
| bandwidth (MHz) | 1.5 to 3 | 1.95 | 1.81 | 2.14 | model fitted to the extracted ring, worst of N = 10, 11, 12, loop bench |
| phase_margin (deg) | >= 55 | 64.5 | 65.1 | 63.5 | same |
| lock_time (us) | <= 20 | 11.03 | 11.67 | 11.67 | model (search model with the RTL's numbers), loop bench |
| random_jitter (ps) | <= 12 | 20.4, not met | | | model estimate on the extracted ring, loop bench at tt (signoff/pending) |
| supply_jitter (ps) | <= 30 | 95.2, not met | 112.5, not met | 112.6, not met | extracted, supply bench (signoff/pending) |
| supply_ripple (mV, 20 MHz component) | >= 20 | 20.44 | 20.40 | 20.41 | extracted, supply bench (raw 281, 233, 319 mV pk-pk) |
| lor_flag (periods) | <= 8 | 3.19 | 3.45 | 3.01 | RTL in d_cosim with the extracted vco and gates on transistors, lor bench |
| lor_stopped | 1 | 1 | 1 | 1 | same runs |
| lor_min_pulse (%) | >= 45 | 48.95 | 48.57 | 49.52 | same runs |
| logic_bench (failures) | 0 | 0 | | | cocotb on Icarus on the extracted ring's curves, logic bench (no corners) |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus, logic bench |
| reference_spur (dBc) | <= -32 | -93.1 | -91.4 | -93.1 | PFD, pump and filter on transistors (schematic) around a ring fitted to the extracted vco, spur bench by hand, in the form committed as 42ff982 |
| reference_spur_mismatch (dBc, 10 samples) | <= -32 | -95.3 to -91.0 | | | same bench, 10 mismatch samples at tt |
| flow_violations | 0 | 0 | | | the logic through the stock OpenROAD flow, flow bench by hand (no corners) |
| flow_setup (ns, slow and fast, 5% derate) | >= 0 | 0.148 | | | same run; worst at the slow corner |
| flow_hold (ns, slow and fast, 5% derate) | >= 0 | 0.055 | | | same run; worst at the fast corner |

The random jitter is a model estimate from .noise at the lock point and the
ring's impulse sensitivity. At tt the ring's own cells give 11.3 ps, the tail bias
line vbn 16.9 ps, the pump 1.2 ps and the filter resistor 1.3 ps. Three recorded
attempts on the replica bias took the estimate from 29.5 ps to 20.2 ps on the
schematic (doc/notes/rbias-vbn-noise.rst); the row stays in signoff/pending,
because a quieter delay cell is needed as well.

The supply bench drives vdda through 0.1 nH and 50 mOhm with the IP's own decap,
and scales a 20 MHz inverter injector (RC 5 ns) to 20 mV pk-pk of 20 MHz
component, which takes peaks near 1 A. The ring's gain from vdda at 20 MHz is
112, 295 and 169 MHz/V against the 50 MHz/V budget, mostly through the bias
lines' tracking of vdda near 20 to 44 MHz. Three recorded attempts on the bias
decaps reached 53.4 ps at tt at best (doc/notes/vco-supply-attempts.rst).

| Block row (signoff/txpll.toml) | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| bias_settled: bias node spread after a kick (mV) | <= 2 | 0.0003 | 0.0002 | 0.0004 | extracted, bias bench (clean-clone CI run) |
| bias_ring_steady: ring frequency spread (%) | <= 0.2 | 0.028 | 0.007 | 0.062 | same runs |
| bias_margin: worst loop phase margin (deg) | >= 45 | 57.1 | 61.6 | 51.9 | same runs, Tian's method, bands 0 and 31 |
| bias_starts: start-up from 0 V within 400 ns | 1 | 1 | 0, not met | 1 | same runs (ss ends 3.8% from the operating point; signoff/pending) |
| pfdcp_offset: static phase offset (ps) | -10 to 10 | +0.26 | +2.86 | -0.67 | schematic, pfdcp bench |
| bandstep_band_settle (ns) | <= 320 | 64.8 | 82.7 | 55.3 | extracted vco, band-step bench |
| bandstep_powerup_settle (ns) | <= 2560 | 1003 | 1209 | 827 | same run |
| gate_min_pulse (%) | >= 45 | 48.6 | 47.7 | 48.8 | schematic, cgate bench with the shared enable |
| gate_iq_cycle, gate_iq_stop and start | same cycle | 1, 0 | 1, 0 | 1, 0 | cgate bench (schematic) and lor bench (extracted vco) |

| Design figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Ring at band 11, mid-window, extracted (MHz) | 650.6 | 584.9 | 712.6 | extracted, ring bench |
| Ring at band 11, mid-window, schematic with 88 fF wire loads (MHz) | 604.4 | 547.2 | 657.3 | schematic, ring bench after the bias noise change |
| k at band 16, mid-window (1/V) | 0.282 | 0.264 | 0.305 | extracted, ring bench |
| Ring and bias power (mW) | 2.96 | 2.52 | 3.44 | extracted, ring bench |
| Lock band at N = 12 | 9 | 12 | 7 | model search on the extracted ring, loop bench |
| Icp R k at N = 12 | 0.163 | 0.155 | 0.178 | model on the extracted ring, loop bench |
| Filter preset time to 10 mV (us) | 1.14 | 1.44 | 0.90 | schematic, filter bench |
| Static offset at the window's ends, 0.35 V / vdd - 0.35 V (ps) | -0.5 / +4.6 | -7.7 / +34.2 | +2.9 / -5.0 | schematic, pfdcp bench |
| Enable synchroniser delay, ck1 fall to ens (ps) | 143 | 203 | 103 | schematic, cgate bench |
| Lock time, RTL and search model, 27 cold starts (us) | 11.67 at most | | | logic bench on the extracted ring's curves |

The extracted ring runs 7 to 8% faster than the schematic with its estimated
88 fF wire loads: the drawn wiring is 66 to 68 fF on each stage output, while the
extracted devices, one instance per finger group, carry more capacitance than the
schematic's ng form (doc/notes/vco-layout-speed.rst). The gain k is unchanged
within 1%, so the loop keeps its design; the search picks a band or two lower.
Icp R k moves by -5% at ss and +9% at ff against tt at N = 12, inside the plan's
+-15%. The pump's static offset at the top of the control window at ss (+34 ps)
is outside the 20 ps lock window; the loop locks near mid-window, where the
pfdcp_offset row holds it. The corner crossings are in doc/crossings.rst (run on
the extraction with a div23 change that this tree does not carry), and CPU times in doc/cpu_time.rst.

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45 (with its d_cosim
code model for Icarus), xschem, Icarus Verilog 13, Magic, netgen, KLayout with its
Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3), Yosys, OpenROAD
and its stock flow under `$FLOW_HOME` (default /opt/orfs/flow, whose scripts need
PyYAML in the machine's python3) and the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk), plus Python 3.11 or later. make builds a Python environment
in build/venv from requirements.txt (NumPy, SciPy, pytest, cocotb, matplotlib)
for every target that runs Python, and puts it first on PATH. `signoff run` ends in one line, and only
`SIGNOFF PASS` on that line is signed off; `SIGNOFF OPEN` means that what fails
is on the pending list (signoff/pending), which the test command prints.

| Command | What it does |
|---|---|
| `make test` | Builds the netlists and the drawn vco, runs the pytest tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make pytest` | The pytest tests alone |
| `make sim BENCH=... CORNER=...` | One bench at one corner or crossing (`CONFIG=signoff/crossings/txpll.toml`) through `signoff sim` |
| `make layout` | Draws dcell, rbias and the top cell vco (layout/vco.tcl) and c2c (layout/c2c.tcl) in Magic into build/layout |
| `make layout-netlist` | Extracts the drawn vco and c2c (`signoff extract`) and merges their identical fingers into build/layout/vco.spice and c2c.spice, the netlists every bench reads |
| `make layout-png` | Writes doc/plots/vco_layout.png from the GDS |
| `make loop` | The loop bench at CORNER (default tt): the model's block fits, the settling run around a stand-in ring fitted to the transistor ring, and ten reference cycles of the whole transistor loop started in lock with a 0.5 ns step (about 12 CPU minutes) |
| `make loop-whole` | The whole transistor loop at CORNER from the model's band and vctrl with a 0.5 ns step, until it has settled and held ten cycles (30 to 45 CPU minutes) |
| `make swap` | The behavioural loop with one transistor block swapped in at a time |
| `make curves` | Runs the ring bench at three corners and writes the ring curves that the logic bench reads (tests/cases/ring_curves_*.csv) |
| `make crossings` | Each block's shortest bench and the model at the crossings of the ranges, recorded in doc/crossings.rst |
| `make flow` | The logic through the kit's stock OpenROAD flow (flow/run.sh) into build/flow; the flow bench runs the same |
| `make plots`, `make datasheet` | The datasheet's plots and result tables (doc/plots/*.png, doc/datasheet_results.rst) from a whole signoff run in RUN_DIR, named by RUN_LABEL |

CI runs `bash .ci/run`, which checks the tools, installs make and git where they
are missing, and calls `make test`. The clean-clone run with an empty HOME on
commit 6222e00 took 69 minutes of wall time on 8 cores, above the 30 minutes we
aim at; the whole transistor loop alone takes 22 to 27 CPU minutes a corner. The
flow bench adds about 5 minutes and the spur bench about 4 CPU minutes a run
(thirteen runs). A clean-clone run on commit 4e75302, with the flow, the spur
bench and the drawn c2c, failed the spec group after 87 minutes: the whole
transistor loop at tt read locked = 0 (vctrl fell 50 mV at the PFD's release and
the phase error was still 28 ps after 85 periods), while ss and ff locked. That
commit carried a div23 change, which is taken out again (branch div23-stack);
the tree after it has not been through a whole CI run.

## Layout

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics; the SPICE levels vco, pfd, div and the top txpll |
| layout/ | The Magic scripts that draw vco and c2c, the GDS fix for rppd, and the finger merge of the extraction |
| flow/ | The logic's OpenROAD flow: driver script, flow settings and constraints |
| rtl/ | The control logic in SystemVerilog, top txpll_ctrl |
| benches/ | Block benches (ngspice decks and Python), the model, loop, lor and logic benches, the measurements |
| model/ | The phase-domain model: block fits, loop, noise, step response, search |
| signoff/ | The sign-off configuration, the specification's locked rows and the pending list |
| tests/ | pytest tests; tests/cases holds the inputs they read |
| doc/ | Datasheet, design review, CPU times, corner crossings, design notes and plots |
