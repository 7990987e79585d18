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

## Results

All figures come from the schematic (xschem leaf cells and SPICE levels with
estimated wire loads); nothing is drawn or extracted yet, and the model's rows
are not built. "CI run" is the first clean-clone run of .ci/run on this machine
(signoff run, build/signoff/txpll); ring figures are per corner from that run.

| Row (specification) | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| range_low (MHz) | <= 500 | 321.9 | 300.6 | 338.7 | schematic, CI run, ring bench |
| range_high (MHz) | >= 600 | 1049.4 | 925.1 | 1172.0 | schematic, CI run, ring bench |
| band_overlap (%) | >= 20 | 54.6 | 47.3 | 62.5 | schematic, CI run, ring bench |
| ring_starts | 1 | 1 | 1 | 1 | schematic, CI run, ring bench |
| pair_to_latch | >= 2 | 3.0 | 3.0 | 3.0 | schematic netlist, CI run, ring bench |
| lock_typical, lock | 1 | not met | not met | not met | schematic, loop bench (two-run form), final runs by signoff sim |
| power (mW) | <= 14 | 5.1 | | | schematic, transistor run of the loop bench at tt (final runs by signoff sim; the loop is not in lock there) |
| every other row | | pending | | | signoff/pending |

The loop bench's settling run (transistor PFD, pump and filter around an
oscillator fitted to the ring at that corner) locks within 7 ps at tt, ss and ff
(first clean-clone CI run). Its transistor run does not hold lock yet: with the
final bias, the ring's frequency swings by about 20% at 20 to 25 MHz after the
run's start, with vctrl steady (doc/notes/rbias-bias-swing.rst). An earlier cut
of the bias locked in frequency in the whole 2.5 us transistor loop at all three
corners, with 4.1 mW at tt, but then carried a static phase offset of 54 to 125 ps
that has since been fixed in the PFD and pump.

| Design figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Ring at band 11, mid-window (MHz) | 600.0 | 542.5 | 653.2 | schematic, CI run, ring bench |
| k at band 16, mid-window (1/V) | 0.279 | 0.264 | 0.303 | schematic, CI run, ring bench |
| Ring and bias power (mW) | 2.86 | 2.42 | 3.34 | schematic, CI run, ring bench |
| c2c duty at 325 MHz / 600 MHz / 1.1 GHz (%) | 49.4 / 49.4 / 49.3 | 49.1 / 49.0 / 48.6 | 49.7 / 49.9 / 50.0 | schematic, CI run, c2c bench |
| Gate's narrowest pulse (% of period) | 49.2 | 48.7 | 49.3 | schematic, CI run, cgate bench |
| Pump current spread over the window (%) | 2.0 | 4.1 | 1.4 | schematic, CI run, pump bench |
| PFD reset pulse (ps) | 235 | 328 | 174 | schematic, CI run, pfd bench |
| Divider moduli 8 to 15 at 700 MHz | exact | exact | exact | schematic, CI run, div bench |
| Filter R (kOhm) | 36.0 | 40.2 | 32.1 | schematic, CI run, filter bench |

The loop's small-signal figures for the plan's values (Icp 16 uA, R 36 kOhm,
C1 16.1 pF, C2 0.55 pF, k 0.30 /V, N = 12) are a crossover of 1.340 MHz, a
closed-loop -3 dB bandwidth of 2.078 MHz and 64.4 deg of phase margin, from the
model (tests/test_loop_model.py). The measured k at tt is 0.28 /V, below the plan's
0.30, and Icp R k moves by -9.7% to +18.2% over corners and window ends (ring
bench hand runs), against the plan's +-15%; the model bench that turns these into
the bandwidth and phase-margin rows is not built yet.

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45, xschem and the IHP
SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), plus Python 3.11 with the
packages in requirements.txt. `signoff run` ends in one line, and only
`SIGNOFF PASS` on that line is signed off; `SIGNOFF OPEN` means that what fails
is on the pending list (signoff/pending), which the test command prints.

| Command | What it does |
|---|---|
| `make loop` | Builds the netlists and runs the closed loop on transistors at the typical corner, printing its results (about 30 CPU minutes) |
| `make test` | Builds the netlists, runs the pytest tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

CI runs `bash .ci/run`, which makes a Python environment in build/venv and calls
`make test`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics; the SPICE levels vco, pfd, div and the top txpll |
| benches/ | Block benches (ngspice decks), the ring and loop benches (Python), the measurements |
| model/ | The phase-domain loop model |
| signoff/ | The sign-off configuration, the specification's locked rows and the pending list |
| tests/ | pytest tests; tests/cases holds the inputs they read |
| doc/ | Design review, CPU times, design notes and plots |
