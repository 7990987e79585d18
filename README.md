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
| The ring's response to vctrl through its own bias at tt, ss and ff, written to doc/vctrl_response.rst | `make vctrl` |
| The test command, which CI runs (pytest, then `signoff run` on every configuration) | `make test` |
| pytest alone | `make pytest` |
| One bench at one corner | `make sim BENCH=ring CORNER=ss` |
| One bench at a crossing of the ranges | `make sim CONFIG=signoff/crossings/txpll.toml BENCH=bias CORNER=ss_cold` |

`signoff run` ends in one line, and only `SIGNOFF PASS` on that line is signed
off. `SIGNOFF OPEN` means that what fails is on the pending list
(signoff/pending), which the test command prints.

## Results

The ring and its replica bias are drawn as one cell, vco, in Magic
(layout/vco.tcl; 262 devices and 17 ports, 106,250 um2, 6,823 fF of wiring), and
the c2c buffer alone (layout/c2c.tcl; 13 devices and 5 ports, 739.6 um2), each
with zero DRC errors in the kit's deck and an LVS match in netgen. Every bench that simulates
vco or c2c reads their extractions, capacitance only, with identical fingers
merged into one instance each (build/layout/vco.spice and c2c.spice, made by
`make layout-netlist`). The other blocks are schematics (xschem leaf cells and
SPICE levels), and some rows come from the model fitted to them. The ring is
revision B of the plan, the quiet ring: a cell sized for noise at twice the
current, a replica of two whole cells, cascoded PMOS sources, a filtered swing
reference and decoupled bias lines (doc/notes/ring-quiet-cell.rst and the rbias
notes in doc/notes/index.rst).

Unless a row says otherwise, every figure below is from one clean-clone run of
.ci/run on commit 5757efc with an empty HOME on 8 cores (`make test`: pytest,
then `signoff run` on signoff/txpll.toml and signoff/vco.toml; 37.3 minutes of
wall time and 217 CPU minutes, doc/cpu_time.rst). The run ended with txpll
SIGNOFF OPEN (what fails is on the pending list) and vco SIGNOFF PASS, so the IP
is not signed off. The commits after it change only documents, their generators
and tests, and one size comment in cells/rbias.sch (its netlist is unchanged). The datasheet (doc/datasheet.rst) has every row with its margin,
generated from the same run.

![The drawn vco: rbias on the left, four dcells on the right](doc/plots/vco_layout.png)

| Row (specification) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low (MHz) | <= 500 | 427.7 | 373.6 | 480.5 | extracted, ring bench |
| range_high (MHz) | >= 600 | 931.6 | 802.9 | 1064.1 | extracted, ring bench |
| drawn_range_high (MHz, vco configuration) | >= 600 | 931.6 | 802.9 | 1064.1 | extracted, ring bench on the bands' window ends |
| band_overlap (%) | >= 20 | 54.9 | 49.2 | 60.0 | extracted, ring bench |
| ring_starts | 1 | 1 | 1 | 1 | extracted, ring bench |
| pair_to_latch | >= 2 | 3.0 | 3.0 | 3.0 | extracted netlist, ring bench |
| ring_starts_mismatch (20 samples) | 1 | 1 in 20 of 20 | | | extracted, quad bench at tt |
| quadrature_error (stretch, deg) | +-4 at 3 sigma | 19.4 at 3 sigma, not met | | | extracted, quad bench at tt (c2c mismatch) |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop bench, two-run form: settling run with a stand-in ring, then ten cycles of the whole transistor loop with the extracted vco |
| power (mW) | <= 14 | 8.78 | | | the loop bench's ten transistor cycles in lock at tt (9.07 mW at ff in a hand run of the same design) |
| model_agreement (%) | <= 20 | 5.9 | 6.5 | 7.4 | model, with the ring's measured response to vctrl, against the loop bench's ten transistor cycles |
| bandwidth (MHz) | 1.5 to 3 | 2.05 | 2.16 | 1.95 | model fitted to the extracted ring and its response to vctrl, worst of N = 10, 11, 12 |
| phase_margin (deg) | >= 55 | 60.9 | 57.4 | 61.7 | same |
| lock_time (us) | <= 20 | 11.67 | 11.67 | 11.67 | model (search model with the RTL's numbers) |
| random_jitter (ps) | <= 12 | 10.04 | 11.77 | 9.17 | model estimate with every bias line counted; ss and ff are design figures |
| supply_jitter (ps) | <= 30 | 22.5 | 27.2 | 21.0 | extracted, supply bench, injector ripple 0.96 to 1.00 times its 20 MHz component |
| supply_ripple (mV, 20 MHz component) | >= 20 | 20.21 | 20.31 | 20.44 | extracted, supply bench |
| lor_flag (periods) | <= 8 | 3.06 | 3.55 | 2.72 | RTL in d_cosim with the extracted vco and gates on transistors, lor bench |
| lor_stopped | 1 | 1 | 1 | 1 | lor bench |
| lor_min_pulse (%) | >= 45 | 48.39 | 47.87 | 49.08 | lor bench |
| logic_bench (failures) | 0 | 12, not met | | | cocotb on Icarus, logic bench (no corners): 4 lock cases on curves scaled beyond the ring's range (signoff/pending) |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus, logic bench |
| reference_spur (dBc) | <= -32 | -92.2 | -88.9 | -93.7 | PFD, pump and filter on transistors around a ring fitted to the extracted vco, spur bench |
| reference_spur_mismatch (dBc, 10 samples) | <= -32 | -94.6 to -89.6 | | | spur bench, 10 mismatch samples at tt |
| flow_violations | 0 | 0 | | | the logic through the stock OpenROAD flow, flow bench (no corners) |
| flow_setup (ns, slow and fast, 5% derate) | >= 0 | 0.148 | | | flow bench, worst at the slow corner |
| flow_hold (ns, slow and fast, 5% derate) | >= 0 | 0.055 | | | flow bench, worst at the fast corner |

The random jitter is a model estimate from .noise at the lock point and the
ring's impulse sensitivity. Every bias line (vbn, vbc, vbp and the band lines)
is weighted by the held ring's measured sensitivity to it in one .noise, so
their correlation is kept. At tt the ring's cells give 5.45 ps and the bias
lines 8.29 ps of the 10.04 ps; the datasheet and its phase noise plot split the
lines by part. The free-running ring is 18.1 dB above Abidi's bound for its
power at 1 MHz, and with the loop's 8.78 mW the jitter-power figure of merit is
-210.5 dB at tt. The supply bench's injector has slow edges and its own 20 MHz
filter, so the total ripple at the cell supply is 0.96 to 1.00 times its 20 MHz
component (the block row supply_ripple_ratio). It also prints Ks from vdda by
line from 20 to 100 MHz: with every line moving, Ks is 71.9, 91.1 and 76.0
MHz/V at 20 MHz at tt, ss and ff, and up to 111.7 MHz/V between 40 and 100 MHz
at ff, above the plan's 75 and 100 MHz/V at ss and ff. The loads' source-gate
voltage gives most of it (113 to 165 MHz/V alone at 20 MHz). The model takes
the ring's response to vctrl from a step on the ring and its bias at the lock
point, fitted with a pole and a right-half-plane zero; the excess phase at the
crossover is 7.2, 11.8 and 4.6 deg at tt, ss and ff, above the plan's 5 deg
(doc/notes/ring-vctrl-response.rst). logic_bench and the fault that it judges,
lordet_level, stand in signoff/pending (doc/notes/logic-scaled-curves-range.rst).

| Block row (signoff/txpll.toml) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| start_ring_starts, start_pair_to_latch | 1, >= 2 | 1, 3.0 | 1, 3.0 | 1, 3.0 | extracted, start bench (bands 0 and 31 at the window's ends) |
| line_fm: FM of the held ring by a sine on vbn against its step sensitivity (%) | -20 to 20 | -1.7 | -2.8 | -1.4 | extracted, fm bench |
| supply_ripple_ratio: total ripple over its 20 MHz component | <= 1.25 | 0.96 | 1.00 | 0.99 | extracted, supply bench |
| bias_settled: bias node spread after a kick (mV) | <= 2 | 0.0001 | 0.0002 | 0.0003 | extracted, bias bench |
| bias_ring_steady: ring frequency spread (%) | <= 0.2 | 0.005 | 0.003 | 0.035 | bias bench |
| bias_margin: worst loop phase margin (deg) | >= 45 | 55.2 | 55.9 | 48.5 | bias bench, Tian's method, bands 0 and 31 |
| bias_starts: from 0 V and from the stuck levels within 400 ns | 1 | 1 | 1 | 1 | bias bench |
| bias_release: nc when the start-up lets go (% of its level) | >= 20 | 55.8 | 49.8 | 58.6 | bias bench |
| bias_cold_starts, bias_cold_margin (-40 C, 1.14 V) | 1, >= 45 deg | 1, 47.4 | 1, 45.2 | 1, 49.5 | bias_cold bench (at ss this is the crossing ss, -40 C) |
| divider_moduli (8 to 15 at 450, 600, 830 MHz) | 1 | 1 | 1 | 1 | schematic, div bench |
| div_hot_moduli (450 MHz, 105 C, 1.14 V) | 1 | 1 | 1 | 1 | div_hot bench (at ff this is the crossing ff, 1.14 V, 105 C) |
| pfdcp_offset: static phase offset (ps) | -10 to 10 | +0.28 | +2.82 | -0.55 | schematic, pfdcp bench |
| bandstep_band_settle (ns) | <= 320 | 96.2 | 127.4 | 74.5 | extracted vco, band-step bench |
| bandstep_powerup_settle (ns) | <= 2560 | 844.9 | 1063.6 | 797.7 | same run |
| pump_current spread (%) | <= 10 | 2.05 | 4.08 | 1.42 | schematic, pump bench |
| gate_min_pulse (%) | >= 45 | 48.6 | 47.7 | 48.8 | schematic, cgate bench |
| c2c_duty at 325, 600 and 1100 MHz (%) | 47 to 53 | 49.3, 49.3, 49.0 | 49.0, 48.8, 48.1 | 49.7, 49.8, 49.8 | extracted c2c, c2c bench |

| Design figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Ring at band 11, mid-window (MHz) | 661.9 | 570.8 | 751.7 | extracted, ring bench |
| k at band 16, mid-window (1/V) | 0.211 | 0.206 | 0.216 | extracted, ring bench |
| Ring and bias power in band 11 (mW) | 8.52 | 7.28 | 9.79 | extracted, ring bench |
| Lock band at N = 12 | 7 | 13 | 3 | model search on the extracted ring, model bench |
| Icp R k at N = 12 | 0.154 | 0.147 | 0.153 | model bench |
| Filter preset time constant (us) | 0.27 | 0.36 | 0.21 | model's fit to the filter bench |
| Ring phase noise at 1 MHz, free-running (dBc/Hz) | -99.3 | -98.7 | -99.6 | extracted ring cells, model bench (Abidi's bound -117.4, -116.9, -118.2) |
| Ring's response to vctrl: zero, pole (MHz) | +26.6, 15.4 | +17.1, 8.3 | +36.3, 27.0 | extracted, model bench (right-half-plane zero) |
| Ks from vdda at 20 MHz, every line (MHz/V) | 71.9 | 91.1 | 76.0 | extracted, supply bench |
| PFD reset pulse (ps) | 235 | 328 | 174 | schematic, pfd bench |

Icp R k moves by -4% at ss and -1% at ff against tt at N = 12, inside the plan's
+-15%. The corner crossings of the ranges are in doc/crossings.rst (made on the
circuit of commit fd935c9 with five crossings, run on commit 0425ab0; at ff, 105 C the ring lacks a
full swing in bands 22 to 31 and the loop keeps 45.1 deg at 1.14 V and 45.3 deg
at 1.26 V, 54.3 deg at ss with best-case passives, doc/notes/crossings-open.rst
and doc/notes/rbias-vctrl-path-hot.rst; phase_margin at those crossings stands
in signoff/pending), the CPU
and wall time of every bench in doc/cpu_time.rst, and the design notes are
indexed in doc/notes/index.rst.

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
| `make loop` | The loop bench at CORNER (default tt): the model's block fits, the settling run around a stand-in ring fitted to the transistor ring, and ten reference cycles of the whole transistor loop started in lock with a 0.5 ns step (6.7 to 7.8 CPU minutes a corner in the clean-clone run of 5757efc) |
| `make loop-whole` | The whole transistor loop at CORNER from the model's band and vctrl with a 0.5 ns step, until it has settled and held ten cycles (30 to 45 CPU minutes) |
| `make swap` | The behavioural loop with one transistor block swapped in at a time |
| `make curves` | Runs the ring bench at three corners and writes the ring curves that the logic bench reads (tests/cases/ring_curves_*.csv) |
| `make crossings` | Each block's shortest bench and the model at the crossings of the ranges, recorded in doc/crossings.rst |
| `make flow` | The logic through the kit's stock OpenROAD flow (flow/run.sh) into build/flow; the flow bench runs the same |
| `make plots`, `make datasheet` | The datasheet's plots and result tables (doc/plots/*.png, doc/datasheet_results.rst) from a whole signoff run in RUN_DIR, named by RUN_LABEL |
| `make cpu-time` | The CPU and wall time of every bench of the same run (doc/cpu_time.rst), with TIME_LOG for the whole run's /usr/bin/time -v output |

CI runs `bash .ci/run`, which checks the tools, installs make and git where they
are missing, and calls `make test`. make test runs each command bench with one
ngspice job at a time and gives signoff every core. The clean-clone run of
commit 5757efc took 37.3 minutes of wall time and 217 CPU minutes on 8 cores
(doc/cpu_time.rst), within the 60 minutes and 400 CPU minutes that we hold CI
to, though above the 30 minutes that we aim at. The band-step bench, the ring
sweep, the loop bench and the spur bench's thirteen runs take most of it.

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
