Transmit clock PLL datasheet
============================

doorway-ring is the transmit clock PLL of a die-to-die link on IHP SG13G2 at
1.2 V. It multiplies a 50 MHz reference by N = 10, 11 or 12 and forwards two
CMOS clocks in quadrature, clk_i and clk_q, at 500, 550 or 600 MHz. The
oscillator is a four-stage differential ring of latch cells. Its tail current
is split into 32 bands, so process spread is taken up by the band code and the
control voltage stays near the middle of its window. The replica bias makes the
oscillator gain a fixed share of the frequency, which keeps the loop bandwidth
nearly the same in every band and at every N.

The IP has two parts. The analog top cell txpll contains the ring with its
replica bias (vco), a c2c buffer on every stage, the two output gates, the
feedback divider and div4, the PFD, the charge pump and the loop filter. The
control logic txpll_ctrl is SystemVerilog and runs on the reference and on
clk_r4, the ring divided by four. After reset it waits for the bias, searches
the band with the filter preset, hands the loop to the pump and enables the
outputs once the loop is in lock. It stops the outputs when the reference is
lost.

.. include:: datasheet_results.rst
   :start-after: .. part: run
   :end-before: .. part: bands

Use
---

- Hold rst_n low while the supplies ramp, and release it with ref_clk running.
  The sequencer then brings the loop to lock without further writes.
- N is register 1 (reset value 12). The divider and the count target follow it
  on the next reference edge, so N should be written before the first search
  (in BIAS, after reset is released) or followed by a restart (register 0,
  bit 1), which searches the band again. A write in RUN moves the divider at
  once, and the loop re-acquires through its loss-of-lock path, with the
  outputs stopped until it is in lock again. A write during a search changes
  the target partway and is not supported.
- locked rises together with the output enable. clk_i and clk_q run from then
  on, and clk_q follows clk_i by a quarter period.
- The band is chosen by the search at the temperature of the search and then
  held, and vctrl takes up only part of the ring's drift over the temperature
  range. After a large temperature change the loop can leave lock. locked
  falls only when two windows in a row count 3 or more away from 8N, and the
  outputs then stop until the loop has acquired or searched again. A restart
  (register 0, bit 1) searches the band again at the new temperature.
- cal_fail rises when no band can be found: clk_r4 is silent, the chosen band
  is 0 or 31 and lock does not come, or the search has restarted twice without
  lock. A restart or a reset clears it.
- lor rises when the reference stops. The outputs stop without a short pulse,
  the pump is switched off and the PFD held in reset. After 16 reference edges
  have come back, the loop acquires again from the band it held.
- Manual mode (register 0, bit 0) goes from reset straight to run with the
  override band and N, without a search. It serves bring-up.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Clock or supply
     - Description
   * - ref_clk
     - in
     - vddd
     - 50 MHz reference, CMOS levels
   * - rst_n
     - in
     - asynchronous
     - reset, active low
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - ref_clk
     - register write port
   * - reg_rdata[7:0]
     - out
     - ref_clk
     - register read data, combinational from reg_addr
   * - clk_i, clk_q
     - out
     - vddd
     - forwarded clocks in quadrature, each driving up to 50 fF
   * - locked, cal_fail
     - out
     - ref_clk
     - status, also in register 5
   * - lor
     - out
     - clk_r4, asserted without a clock
     - sticky loss-of-reference flag
   * - vdda, vddc, vddd, vss
     - supply
     -
     - see Supplies

The two parts connect through the pins below. fb and vctrl are also pins of
txpll so that the testbenches can probe them. They must not be loaded, because
vctrl is the filter node.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Description
   * - band[4:0] (b0 to b4 on txpll)
     - txpll_ctrl
     - txpll
     - ring band, tail of 13 + band unit fingers
   * - p[2:0] (p0 to p2 on txpll)
     - txpll_ctrl
     - txpll
     - divider code, N = 8 + p
   * - cp_en, vc_preset, rstpfd, out_en
     - txpll_ctrl
     - txpll
     - pump enable, filter preset to vdd/2, PFD reset, output enable
   * - clk_r4
     - txpll
     - txpll_ctrl
     - ring frequency divided by four

Supplies
--------

All supplies are at the same level, 1.2 V +-5%, and the IP works from -40 to
105 C. The loop's phase margin is below the specification's 55 deg with fast
transistors at 105 C (45.1 deg at 1.14 V, 45.3 deg at 1.26 V) and with slow
transistors, best-case passives and 105 C (54.3 deg). These are model figures
from make crossings on commit 0425ab0 (extracted vco), and the row stands in signoff/pending
(doc/notes/rbias-vctrl-path-hot.rst).

.. list-table::
   :header-rows: 1

   * - Supply
     - Blocks
   * - vdda
     - ring and replica bias, with their n-wells
   * - vddc
     - charge pump and loop filter
   * - vddd
     - PFD, dividers, c2c buffers, output gates and the logic
   * - vss
     - ground of every block

Every figure is given at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.14 V
     - 105 C
     - worst case
   * - ff
     - fast
     - 1.26 V
     - -40 C
     - best case

Power
-----

The loop bench measures the current of each supply over the ten reference
cycles of the whole transistor loop that it runs in lock (tt, N = 12), so power
is given by supply domain. The logic is RTL and is not part of that run, so its power is
not included.

.. include:: datasheet_results.rst
   :start-after: .. part: power
   :end-before: .. part: layout

Bands
-----

The ring's tail is 13 + band unit fingers, and vctrl sets the unit current.
The ring bench measures every band at both ends of the control window, which
runs from 0.35 V to vdd - 0.35 V, and bands 0, 11, 16 and 31 in its middle too,
on the extracted vco with the extracted c2c on every stage. The table gives the
ring frequency in MHz (a dash where the middle was not run), and the line above
it names the netlists that the run read. The search
picks the band whose count at the preset (vdd/2) is nearest 8N.

.. include:: datasheet_results.rst
   :start-after: .. part: bands
   :end-before: .. part: loop

.. figure:: plots/tuning_curves.png

   Tuning curves of every band at tt, ss and ff (ring bench). The target range
   of 500 to 600 MHz is shaded, and the run is named at the foot of the plot.

Loop
----

The loop is a second-order charge-pump loop. Its design values are Icp = 20 uA,
R = 36 kOhm (rppd) in series with C1 = 16.1 pF, and C2 = 0.30 pF (both
cap_cmim). The model bench fits R, C1 and C2 to the filter's AC run, reads the
pump currents at the lock point, and takes k = d ln f / d vctrl from the ring's
sweep of the band that the search picks, with the ring's response to vctrl
(a pole and a right-half-plane zero, from a step on the ring and its bias at
the lock point) in place of a flat gain. The bandwidth is the -3 dB point of
the closed loop with half a reference period of sampling delay. The figures
below are the model's at each corner.

.. include:: datasheet_results.rst
   :start-after: .. part: loop
   :end-before: .. part: noise

.. figure:: plots/lock_transient.png

   The loop bench at tt, in the specification's two-run form. Left: the
   settling run, with the transistor PFD, pump and filter around a stand-in
   ring and divider fitted to the transistor ring, from a 0.5 ns step. Middle
   and right: ten reference cycles of the whole transistor loop, started with
   the filter at the vctrl where the free transistor ring reads N times the
   reference and the PFD released with the reference 0.5 ns ahead. The model's
   response from the same start is drawn over the transistors' phase error,
   and the largest gap between them is the model_agreement row. The whole
   loop from the step until it holds lock runs outside CI (make loop-whole).

Phase noise and jitter
----------------------

ngspice has no periodic noise analysis, and its devices are silent in
transient, so phase noise and random jitter are model estimates. Device noise
comes from .noise runs at the lock point (pump, bias lines) and at the ring's
bias points over one cycle, weighted by the ring's impulse sensitivity, which
charge kicks in a noiseless transient give. Every bias line that reaches the
ring (vbn, vbc, vbp and the band lines) is weighted by the held ring's
measured sensitivity to it in one .noise of the whole vco, so the lines'
correlation is kept. Random jitter is integrated from 10 kHz to 25 MHz at
N = 12 and tt. The bias lines give most of it: the replica (two whole cells at
the ring's lengths) and its amplifier set vbp, the reference core and the V-I
converter set vbn, and the loads of all four stages pass both to the ring.

.. include:: datasheet_results.rst
   :start-after: .. part: noise
   :end-before: .. part: noise_corners

The same estimate at every corner is below. The specification states random
jitter at tt, so ss and ff are design figures.

.. include:: datasheet_results.rst
   :start-after: .. part: noise_corners
   :end-before: .. part: supply

Supply
------

The supply bench sets the ring near 600 MHz (the band and vctrl of the
search), puts a 20 MHz injector with at least 20 mV of ripple on the ring's
supply, vdda, and reads the peak-to-peak jitter that the ripple gives the
ring's edges. It also gives the ring's small-signal gain from vdda (Ks) by
line: the loads' source-gate voltage (vdda - vbp), vbn, vbc, the
ring's own cells with every line held, and all of them as they move together.

.. include:: datasheet_results.rst
   :start-after: .. part: supply
   :end-before: .. part: power

.. figure:: plots/phase_noise.png

   Phase noise by source at tt, model estimate. The text beside the legend
   splits the bias lines' share by part of the vco (these add in power) and
   gives each line alone (these leave out the lines' correlation).

Lock sequence
-------------

The sequencer steps through the states below on ref_clk (Control logic,
section Sequence).

.. list-table::
   :header-rows: 1

   * - State
     - Analog controls
     - Leaves after
   * - RESET
     - preset on, pump off, PFD in reset
     - the first synchronised reference edge
   * - BIAS
     - as RESET
     - 128 reference cycles (2.56 us)
   * - SEARCH
     - preset on, band stepped
     - six counts of 16 settling and 32 counting cycles (5.76 us)
   * - ACQUIRE
     - preset off, pump on, PFD released
     - four consecutive lock windows of 32 cycles (2.56 us or more)
   * - RUN
     - as ACQUIRE, outputs enabled, locked high
     - two windows out of lock (back to ACQUIRE)
   * - FAIL
     - preset on, pump off, outputs off, cal_fail high
     - a restart or a reset
   * - LOST
     - pump off, PFD in reset, outputs off
     - 16 returned reference edges (to ACQUIRE, or BIAS if no search has
       completed)

The search is binary from band 16, most significant bit first. Each step
counts clk_r4 over 32 reference cycles against 8N, and a sixth count takes the
nearer of the chosen band's neighbours. A lock window counts clk_r4 over 32
reference cycles, and it is in lock within one count of 8N and out of lock when
off by 3 or more. Lock from reset therefore takes at least 546 reference cycles
(10.9 us). The lock_time row is the model's search on the fitted ring with the
RTL's timing, at N = 10, 11 and 12.

The loss-of-reference detector counts clk_r4 cycles between edges of the
synchronised reference. It flags at 4 + band/4 cycles, or at the value of
register 4 when that is not 0. The flag holds the pump off, the PFD in reset
and the outputs stopped as plain levels, because the clock it watches is the
one that is lost.

Registers
---------

Eight 8-bit registers on ref_clk. A write in the first two reference cycles
after reset is released is lost, because the reset synchroniser still holds the
registers.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0
     - control
     - read and write
     - 0
     - bit 0 manual mode; bit 1 restart the search (clears itself and reads 0)
   * - 1
     - N
     - read and write
     - 12
     - modulus; values below 8 act as 8 and above 15 as 15
   * - 2
     - band override
     - read and write
     - 16
     - bits 4:0 band in manual mode
   * - 3
     - band
     - read
     -
     - bits 4:0 band now driven
   * - 4
     - lor_limit
     - read and write
     - 0
     - clk_r4 cycles to the loss-of-reference flag; 0 follows the band
   * - 5
     - status
     - read
     -
     - bit 0 locked, bit 1 cal_fail, bit 2 lor, bits 6:4 state (0 RESET to 6 LOST, in the order of the sequence table)
   * - 6
     - count
     - read
     -
     - last window count, bits 7:0
   * - 7
     - count and restarts
     - read
     -
     - bit 0 count bit 8, bits 3:1 restarts

Layout
------

Two cells are drawn in Magic. The ring and its replica bias form one cell, vco,
drawn by layout/vco.tcl with rbias on the left and the four dcells on the
right. The c2c buffer is drawn alone by layout/c2c.tcl, and the four buffers of
txpll are instances of it. Both cells are checked with the kit's DRC deck in
Magic and with netgen LVS, and are extracted with capacitance only. Identical
fingers are merged into one instance before simulation, and every bench that
simulates vco or c2c reads this merged extraction. Every other block is a
schematic with estimated wire loads. The table lists the cells that the run
checked.

.. include:: datasheet_results.rst
   :start-after: .. part: layout
   :end-before: .. part: results

.. figure:: plots/vco_layout.png

   The drawn vco (make layout-png).

Results
-------

Every row of the specification and every block row is listed below with its
figure at each corner. The margin is the worst over the corners, in the row's
unit, and positive inside the limit. The source says what was simulated, as
read from the cell netlists that the bench was given in the run:

- extracted vco, c2c: the drawn ring, bias and buffers alone;
- extracted vco, c2c with schematic blocks: the drawn cells with the blocks
  around them (PFD, pump, filter, dividers, gates) as schematics, which are
  named when there are at most three;
- schematic: blocks that are not drawn;
- RTL: the logic alone in Icarus;
- logic flow: txpll_ctrl through the OpenROAD flow;
- model: the phase-domain model, fitted to block benches at the same corner;
- not run: the run has no result of the bench.

A source that differs between corners is given for each corner. A row without
a figure is printed as missing, together with its reason from the pending
list. A row with fewer mismatch samples than it asks for is incomplete and is
never counted as met.

.. include:: datasheet_results.rst
   :start-after: .. part: results
   :end-before: .. part: end
