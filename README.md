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
(layout/vco.tcl; 207 devices and 17 ports, 26,384 um2, 2,671 fF of wiring), and
the c2c buffer alone (layout/c2c.tcl; 13 devices and 5 ports, 739.6 um2), each
with zero DRC errors in the kit's deck and an LVS match in netgen. Every bench that simulates
vco or c2c reads their extractions, capacitance only, with identical fingers
merged into one instance each (build/layout/vco.spice and c2c.spice, made by
`make layout-netlist`). The other blocks are schematics (xschem leaf cells and
SPICE levels), and some rows come from the model fitted to them.

Unless a row says otherwise, every figure below is from one clean-clone run of
.ci/run on commit 3b8ee55 with an empty HOME on 8 cores (`make test`: pytest,
then `signoff run` on signoff/txpll.toml and signoff/vco.toml; 55.0 minutes of
wall time and 364 CPU minutes, doc/cpu_time.rst). The commits after it change
only documents, their generators and tests. The datasheet (doc/datasheet.rst)
has every row with its margin, generated from the same run.

![The drawn vco: rbias on the left, four dcells on the right](doc/plots/vco_layout.png)

| Row (specification) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low (MHz) | <= 500 | 349.3 | 323.7 | 370.3 | extracted, ring bench |
| range_high (MHz) | >= 600 | 1137.3 | 994.9 | 1278.0 | extracted, ring bench |
| drawn_range_high (MHz, vco configuration) | >= 600 | 1137.3 | 994.9 | 1278.0 | extracted, ring bench on the bands' window ends |
| band_overlap (%) | >= 20 | 54.7 | 47.2 | 62.6 | extracted, ring bench |
| ring_starts | 1 | 1 | 1 | 1 | extracted, ring bench |
| pair_to_latch | >= 2 | 3.0 | 3.0 | 3.0 | extracted netlist, ring bench |
| ring_starts_mismatch (20 samples) | 1 | 1 in 20 of 20 | | | extracted, quad bench at tt |
| quadrature_error (stretch, deg) | +-4 at 3 sigma | -21.7 to +15.9, not met | | | extracted, quad bench at tt (mean -2.9, sigma 6.3; c2c mismatch) |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop bench, two-run form: settling run with a stand-in ring, then ten cycles of the whole transistor loop with the extracted vco |
| power (mW) | <= 14 | 4.02 | 3.59 | 4.58 | the loop bench's ten transistor cycles in lock |
| model_agreement (%) | <= 20 | 7.1 | 6.6 | 5.5 | model, with the ring's measured response to vctrl, against the loop bench's ten transistor cycles |
| bandwidth (MHz) | 1.5 to 3 | 2.15 | 2.12 | 2.27 | model fitted to the extracted ring and its response to vctrl, worst of N = 10, 11, 12 |
| phase_margin (deg) | >= 55 | 60.8 | 58.8 | 61.5 | same |
| lock_time (us) | <= 20 | 11.67 | 11.67 | 11.67 | model (search model with the RTL's numbers) |
| random_jitter (ps) | <= 12 | 62.9, not met | 60.2 | 63.8 | model estimate with every bias line counted (signoff/pending); ss and ff are design figures |
| supply_jitter (ps) | <= 30 | 43.2, not met | 74.0, not met | 54.5, not met | extracted, supply bench, injector ripple 0.96 to 1.00 times its 20 MHz component (signoff/pending) |
| supply_ripple (mV, 20 MHz component) | >= 20 | 20.22 | 20.32 | 20.45 | extracted, supply bench |
| lor_flag (periods) | <= 8 | 3.16 | 3.46 | 3.06 | RTL in d_cosim with the extracted vco and gates on transistors, lor bench |
| lor_stopped | 1 | 1 | 1 | 1 | lor bench |
| lor_min_pulse (%) | >= 45 | 48.90 | 48.49 | 49.44 | lor bench |
| logic_bench (failures) | 0 | 0 | | | cocotb on Icarus, logic bench (no corners) |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus, logic bench |
| reference_spur (dBc) | <= -32 | -93.4 | -91.5 | -93.2 | PFD, pump and filter on transistors around a ring fitted to the extracted vco, spur bench |
| reference_spur_mismatch (dBc, 10 samples) | <= -32 | -95.5 to -91.0 | | | spur bench, 10 mismatch samples at tt |
| flow_violations | 0 | 0 | | | the logic through the stock OpenROAD flow, flow bench (no corners) |
| flow_setup (ns, slow and fast, 5% derate) | >= 0 | 0.148 | | | flow bench, worst at the slow corner |
| flow_hold (ns, slow and fast, 5% derate) | >= 0 | 0.055 | | | flow bench, worst at the fast corner |

The random jitter is a model estimate from .noise at the lock point and the
ring's impulse sensitivity. Every bias line (vbn, vbc, vbp and the band lines)
is weighted by the held ring's measured sensitivity to it in one .noise, so
their correlation is kept. At tt the bias lines give 62.1 of the 62.9 ps, and of
them the replica half cell 56.0 ps, the reference core 16.2 ps and the swing
reference vsw 13.4 ps (doc/notes/model-every-bias-line.rst); the phase noise plot
in the datasheet lists every part and line. The free-running ring is 19.1 dB
above Abidi's bound for its power at 1 MHz. The supply bench's injector has slow
edges and its own 20 MHz filter, so that the total ripple at the cell supply is
0.96 to 1.00 times its 20 MHz component (the block row supply_ripple_ratio, at
most 1.25), against about 14 times before (RV-6), and the bench prints the
ring's small-signal gain from vdda by bias line. The model takes the ring's
response to vctrl from a step on the ring and its bias at the lock point, fitted
with a pole and a right-half-plane zero (doc/notes/ring-vctrl-response.rst);
the excess phase at the crossover is 3.7, 6.3 and 2.1 deg at tt, ss and ff.
random_jitter and supply_jitter stand in signoff/pending; the quiet ring
(revision B of the plan) is the design that is to meet them.

| Block row (signoff/txpll.toml) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| start_ring_starts, start_pair_to_latch | 1, >= 2 | 1, 3.0 | 1, 3.0 | 1, 3.0 | extracted, start bench (bands 0 and 31 at the window's ends) |
| line_fm: FM of the held ring by a sine on vbn against its step sensitivity (%) | -20 to 20 | -0.9 | -1.3 | -0.6 | extracted, fm bench |
| supply_ripple_ratio: total ripple over its 20 MHz component | <= 1.25 | 0.96 | 1.00 | 0.99 | extracted, supply bench |
| bias_settled: bias node spread after a kick (mV) | <= 2 | 0.0010 | 0.0001 | 0.0016 | extracted, bias bench |
| bias_ring_steady: ring frequency spread (%) | <= 0.2 | 0.016 | 0.010 | 0.065 | bias bench |
| bias_margin: worst loop phase margin (deg) | >= 45 | 57.1 | 61.6 | 51.9 | bias bench, Tian's method, bands 0 and 31 |
| bias_starts: from 0 V and from the stuck levels within 400 ns | 1 | 1 | 1 | 1 | bias bench |
| bias_release: nc when the start-up lets go (% of its level) | >= 20 | 43.8 | 42.1 | 41.9 | bias bench |
| bias_cold_starts, bias_cold_margin (-40 C, 1.14 V) | 1, >= 45 deg | 1, 50.5 | 1, 48.8 | 1, 51.9 | bias_cold bench (at ss this is the crossing ss, -40 C) |
| divider_moduli (8 to 15 at 450, 600, 830 MHz) | 1 | 1 | 1 | 1 | schematic, div bench |
| div_hot_moduli (450 MHz, 105 C, 1.14 V) | 1 | 1 | 1 | 1 | div_hot bench (at ff this is the crossing ff, 1.14 V, 105 C) |
| pfdcp_offset: static phase offset (ps) | -10 to 10 | +0.28 | +2.82 | -0.55 | schematic, pfdcp bench |
| bandstep_band_settle (ns) | <= 320 | 67.6 | 85.0 | 58.4 | extracted vco, band-step bench |
| bandstep_powerup_settle (ns) | <= 2560 | 919.0 | 1163.7 | 811.8 | same run |
| pump_current spread (%) | <= 10 | 2.05 | 4.08 | 1.42 | schematic, pump bench |
| gate_min_pulse (%) | >= 45 | 48.6 | 47.7 | 48.8 | schematic, cgate bench |
| c2c_duty at 325, 600 and 1100 MHz (%) | 47 to 53 | 49.3, 49.3, 49.0 | 49.0, 48.8, 48.1 | 49.7, 49.8, 49.8 | extracted c2c, c2c bench |

| Design figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Ring at band 11, mid-window (MHz) | 650.2 | 584.0 | 712.4 | extracted, ring bench |
| k at band 16, mid-window (1/V) | 0.280 | 0.264 | 0.305 | extracted, ring bench |
| Ring and bias power (mW) | 2.96 | 2.52 | 3.44 | extracted, ring bench |
| Lock band at N = 12 | 9 | 12 | 7 | model search on the extracted ring, model bench |
| Icp R k at N = 12 | 0.164 | 0.154 | 0.179 | model bench |
| Filter preset time to 10 mV (us) | 1.14 | 1.44 | 0.90 | schematic, filter bench |
| Ring phase noise at 1 MHz, free-running (dBc/Hz) | -93.9 | -94.5 | -91.6 | extracted ring cells, model bench (Abidi's bound -113.0, -111.8, -114.3) |
| Ring's response to vctrl: zero, pole (MHz) | +28.5, 66.1 | +16.9, 29.9 | +53.1, 151.2 | extracted, model bench (right-half-plane zero) |
| Ks from vdda at 20 MHz, every line (MHz/V) | 121 | 249 | 147 | extracted, supply bench |
| PFD reset pulse (ps) | 235 | 328 | 174 | schematic, pfd bench |

Icp R k moves by -7% at ss and +9% at ff against tt at N = 12, inside the plan's
+-15%. The corner crossings of the ranges are in doc/crossings.rst, the CPU and
wall time of every bench in doc/cpu_time.rst, and the design notes are indexed
in doc/notes/index.rst.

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
| `make loop` | The loop bench at CORNER (default tt): the model's block fits, the settling run around a stand-in ring fitted to the transistor ring, and ten reference cycles of the whole transistor loop started in lock with a 0.5 ns step (13 to 14 CPU minutes a corner in the clean-clone run of 3b8ee55) |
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
commit 3b8ee55 took 55.0 minutes of wall time and 364 CPU minutes on 8 cores
(doc/cpu_time.rst), within the 60 minutes and 400 CPU minutes that we hold CI
to, though above the 30 minutes that we aim at. The ring sweep, the spur
bench's thirteen runs, the loop bench and the band-step bench take most of it.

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
