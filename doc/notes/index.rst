Design notes
============

Each note records a design failure or a bench problem, its cause, the fix,
and the runs that show it. The notes are grouped by block.

Ring and replica bias
---------------------

- model-every-bias-line.rst: Model: random jitter counted only the tail line
- model-kicked-ring-bias.rst: Model: kicked ring run with rbias in place
- rbias-amplifier-mirrors.rst: rbias: the replica amplifier's mirrors set its noise
- rbias-bias-swing.rst: rbias: ring frequency swings in the loop deck
- rbias-bypass-timer.rst: rbias: the vsw bypass stayed closed at ss
- rbias-cascode-gate-start.rst: rbias: cascode gates late in the power-up at ss
- rbias-diode-length.rst: rbias: a longer vbn diode changes k
- rbias-layout-banks.rst: rbias layout: rows that fill themselves
- rbias-layout-lvs.rst: rbias layout: first LVS runs
- rbias-layout-mim-vias.rst: rbias layout: vias under the MIM bottom plates
- rbias-layout-rail-ports.rst: vco layout: rbias's ports against the top cell's straps
- rbias-layout-rhigh.rst: rbias layout: rhigh read back as rppd
- rbias-layout-rppd.rst: rbias layout: bent rppd resistors
- rbias-layout-vi-margin.rst: rbias layout: V-I loop margin after extraction
- rbias-mirrors.rst: rbias: mirrors out of saturation
- rbias-reference-spread.rst: rbias: reference spread set the ring's floor
- rbias-replica-cells.rst: rbias: replica of whole cells, a long amplifier pair and a filtered vsw
- rbias-replica-margin.rst: rbias: vbp loop margin in band 0 at ff
- rbias-replica-miller.rst: rbias: replica loop margin at ss, -40 C in band 0
- rbias-startup-cold.rst: rbias: start-up stuck at ss, -40 C
- rbias-startup-extracted-ss.rst: Replica bias: start-up at ss on the extraction
- rbias-startup-na.rst: rbias: long reference mirror slowed the start-up at ss
- rbias-tail-line-quiet.rst: rbias: quieting the tail line and vbc
- rbias-vbn-noise.rst: rbias: noise on vbn sets the random jitter
- rbias-vbp-decap-supply.rst: rbias: the loads' VSG on the supply
- rbias-vbp-loop-ff.rst: rbias: vbp loop oscillated at ff
- rbias-vctrl-path-hot.rst: rbias: phase margin at fast, hot corners
- rbias-vi-mirror-length.rst: rbias: a longer V-I mirror costs margin and k
- rbias-vi-window.rst: rbias: V-I converter and the control window
- ring-band-span.rst: Ring: bands spanned 2.1 to 1 with one load
- ring-quiet-cell.rst: Ring: delay cell sized for low noise
- ring-stage-gain.rst: Ring: no oscillation with a 10/4 um cell
- ring-swing-band31-ss.rst: Ring: band 31 short of full swing at ss
- ring-vctrl-response.rst: Ring: vctrl's path through the bias, and the loop with it
- supply-injector-stimulus.rst: Supply bench: ripple 14 times its 20 MHz component
- vco-layout-abutment.rst: vco layout: vias too close across the dcell boundary
- vco-layout-dummies.rst: vco layout: pair dummies with their gates on vss
- vco-layout-end-cap.rst: vco layout: gate pads narrower than long gates
- vco-layout-link-spacing.rst: vco layout: stage links close to their shields
- vco-layout-output-load.rst: vco layout: outputs loaded by their own complements
- vco-layout-rail-ties.rst: vco layout: small metal4 pads at the replica's rail ties
- vco-layout-speed.rst: vco layout: the drawn ring runs faster than the schematic
- vco-layout-straps.rst: vco layout: shorts in the straps from rbias
- vco-layout-wide-cell.rst: vco layout: faults of the first wide delay cell
- vco-supply-attempts.rst: Ring: three attempts on supply-induced jitter
- vco-supply-jitter.rst: Ring: supply-induced jitter misses 30 ps

Divider, PFD and pump
---------------------

- div-cold-start.rst: Divider: periods after a cold start
- div-hot-charge-sharing.rst: Divider: a stack node lifted xq at ff, 105 C
- div23-charge-sharing.rst: div23: charge sharing divided by 5 at N = 8
- loop-static-offset.rst: Loop: static phase offset of the PFD and pump
- pfd-reset-width.rst: PFD: reset pulse too wide, then gain above 1
- pfdcp-cold-operating-point.rst: PFD and pump bench: no operating point at ss, -40 C
- pump-sink-output-conductance.rst: Pump sink: output conductance

Loop filter
-----------

- filter-c2-junctions.rst: Filter C2: junctions on vctrl
- filter-fit-crossings.rst: Filter fit: the sweep's operating point at the crossings
- filter-preset-c1.rst: Filter preset: C1 charged through R
- filter-preset-time.rst: Filter preset: divider in series with R
- filter-rppd-value.rst: Filter resistor: rppd width offset

Closed loop
-----------

- bandstep-settling.rst: Band step: settling of the ring and its bias
- loop-bandwidth-icp.rst: Loop: bandwidth after the larger swing
- loop-release-time.rst: Loop: PFD released before the bias had started
- loop-start-up.rst: Loop bench: operating point and start-up
- loop-two-runs.rst: Loop bench: the specification's two-run form

Buffers and output gate
-----------------------

- c2c-duty-with-load.rst: c2c: duty moved with load
- c2c-layout-centroid.rst: c2c layout: input pair not common-centroid
- c2c-layout-drc.rst: c2c layout: design rule hits on the way
- c2c-layout-lvs.rst: c2c layout: nbias shorted to vss, and ports on contacts
- c2c-layout-speed.rst: c2c layout: wiring on the second stage
- c2c-quadrature-mismatch.rst: c2c: mismatch sets the quadrature error
- c2c-slow-load-node.rst: c2c: slow load node and off-centre duty
- cgate-clock-load.rst: cgate: the synchroniser's clock load skewed I against Q
- cgate-latch-coupling.rst: cgate: NAND edge coupled into the held latch
- cgate-sync-bootstrap.rst: cgate: x2 lifted by y2 slowed the synchroniser
- cgate-sync-race-glitch.rst: cgate: synchroniser race glitch reached the Q latch
- lor-iq-stop-cycle.rst: lor: clk_i and clk_q stop in different ring cycles

Logic
-----

- logic-flow-clock-root.rst: Logic flow: the clk_r4 root over the fanout limit
- logic-flow-density.rst: Logic flow: density rules of the KLayout deck
- logic-lor-alias.rst: Logic: lordet aliasing near a 50 MHz clk_r4
- logic-lorsync-reset.rst: Logic: the loss-of-reference pair on ref_clk
- logic-scaled-curves-range.rst: Logic bench: scaled curves beyond the quiet ring's range

Benches and crossings
---------------------

- bandstep-bench-length.rst: Band-step bench: shorter runs
- bench-meas-figures.rst: Benches: meas lines become figures
- bench-time-quad-spur-pfdcp.rst: Quad, spur and pfdcp benches: shorter runs
- ci-time.rst: CI: the clean-clone run past its time
- crossings-open.rst: Crossings: cases found and mended
- lor-bench-start.rst: lor bench: start from the operating point
- spur-bench-start.rst: Spur bench: start in lock, and the loop's slow mode
