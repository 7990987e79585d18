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

RESULTS_TABLE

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
