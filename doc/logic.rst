Control logic
=============

The logic (rtl/, top txpll_ctrl) runs on the reference and on clk_r4, the ring
divided by four. It starts the bias, searches the ring's band with the filter
preset, hands the loop to the pump, watches lock and the reference, and enables
the output gates. Resets are synchronised into each clock domain. The
loss-of-reference flag is the one signal that acts without a clock, because
the clock it watches is the one that is lost.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Meaning
   * - ref_clk, clk_r4
     - in
     -
     - 50 MHz reference; ring/4 from div4 (45 to 400 MHz over bands and corners)
   * - rst_n
     - in
     - async
     - chip reset, active low
   * - reg_addr[2:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - in, out
     - ref_clk
     - register port; reads are combinational from reg_addr
   * - band[4:0], p[2:0]
     - out
     - ref_clk
     - ring band and divider code (N = 8 + p)
   * - vc_preset
     - out
     - ref_clk
     - filter preset to vdd/2
   * - cp_en, rstpfd, out_en
     - out
     - ref_clk, forced by lor
     - pump enable, PFD reset, one enable for both output gates
   * - lor
     - out
     - clk_r4
     - sticky loss-of-reference flag
   * - locked, cal_fail
     - out
     - ref_clk
     - status

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State (status code)
     - Outputs
     - Leaves when
   * - RESET (0)
     - preset on, pump off, PFD in reset
     - the first synchronised edge
   * - BIAS (1)
     - as RESET
     - 128 reference cycles have passed (BIAS_WAIT)
   * - SEARCH (2)
     - preset on, band stepped by the search
     - the search has chosen a band, or clk_r4 is silent (FAIL)
   * - ACQUIRE (3)
     - preset off, pump on, PFD released
     - four consecutive lock windows (RUN); 8 windows without lock restart the search, or end in FAIL
   * - RUN (4)
     - as ACQUIRE, out_en and locked high
     - two consecutive windows off by 3 or more counts (ACQUIRE)
   * - FAIL (5)
     - preset on, pump off, out_en low, cal_fail high
     - reset or a restart request
   * - LOST (6)
     - pump off, PFD in reset, out_en low
     - 16 returned reference edges; then ACQUIRE from the held band, or BIAS if no search has completed since reset

The search is binary, MSB first, from band 16. Each step waits BAND_WAIT = 16
reference cycles after the band changes and then counts clk_r4 over 32 reference
cycles against 8N; the bit stays when the count is 8N or less. A sixth count
takes the other neighbour of the chosen band, and the band nearer 8N wins (ties
go to the lower band). cal_fail rises when clk_r4 is silent, when the chosen
band is 0 or 31 and lock has not come within 8 windows, and when acquisition
times out after two restarts.

The lock detector counts clk_r4 over windows of 32 reference cycles. A window
within one count of 8N is in lock, and one off by 3 or more is out of lock.

lordet counts clk_r4 cycles between edges (rising and falling) of the
synchronised reference, and raises the flag at lor_limit = 4 + band/4 cycles,
or at the register's value when it is not 0. The flag forces out_en low, rstpfd
high and cp_en low as plain levels, and reaches the ref_clk domain through an
asynchronous-assert, synchronous-release pair. Note that the count aliases when
clk_r4 is within about 10% of the reference frequency, which only manual mode in
the lowest bands of a slow ring reaches (doc/notes/logic-lor-alias.rst).

Registers
---------

Eight 8-bit registers on ref_clk. A write in the first two reference cycles
after reset is released is lost, because the reset synchroniser still holds the
registers.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Bits
   * - 0
     - control
     - 0
     - bit 0 manual mode (straight to RUN with the override band and N), bit 1 restart the search (clears itself)
   * - 1
     - N
     - 12
     - modulus, 8 to 15 (10 to 12 used)
   * - 2
     - band override
     - 16
     - band in manual mode
   * - 3
     - band
     - read only
     - band now driven
   * - 4
     - lor_limit
     - 0
     - loss-of-reference limit in clk_r4 cycles; 0 follows the band
   * - 5
     - status
     - read only
     - bit 0 locked, bit 1 cal_fail, bit 2 lor, bits 6:4 state
   * - 6
     - count
     - read only
     - last window count, bits 7:0
   * - 7
     - count and restarts
     - read only
     - bit 0 count bit 8, bits 3:1 restarts

Implementation
--------------

The logic goes from RTL to a routed GDS through the PDK's stock OpenROAD flow
(ORFS, platform ihp-sg13g2), started by ``make flow`` or by the flow bench. The
settings are in flow/config.mk and the constraints in flow/constraint.sdc.
Yosys reads the RTL through its slang front end. The flow runs on two threads,
and the flow's ``make lvs`` is left out, because it fails as installed.

- The flow loads its slow and fast corners together (1.08 V at 125 C and 1.32 V
  at -40 C) and repairs setup and hold at both, with 50 ps of margin. With one
  corner loaded it repairs only that one.
- Every cell and net delay is derated by 5%, early and late.
- clk_r4 is timed at 2.5 ns, its period in the fastest band, and ref_clk at
  20 ns. Both have 100 ps of setup and 50 ps of hold uncertainty.
- The register port and the outputs on ref_clk leave 6 ns of the reference
  period outside the block, and lor 0.5 ns of clk_r4. Port delays count from the
  mean clock arrival at the registers, so the SDC is read again once the clock
  tree is built and the timing is repaired after that.
- Every path between the two clocks ends on the first flop of a synchroniser
  (the Gray count, the lordet limit bus, the clear and the reference itself).
  Each is bounded at one clk_r4 period without clock latency and has no hold
  check. The loss-of-reference flag is bounded in the same way into lorsync's
  set and out to cp_en, rstpfd and out_en. rst_n reaches only the two reset
  synchronisers and is bounded at 2 ns.
- Liberty's fanout limit of 8 holds on clock nets too. The tree takes at most 8
  sinks to a cluster and a buffer every 50 um, which keeps the root of clk_r4
  within the limit (doc/notes/logic-flow-clock-root.rst).
- The routing tracks follow the cells' grid (0.48 um by 0.42 um on Metal1 to
  Metal5) instead of the platform's, and global routing takes 30% off every
  layer's capacity.

The bench counts as violations the detailed router's DRC errors, antenna
violations, slew, capacitance and fanout violations after routing, and the
errors of the PDK's minimal KLayout deck on the final GDS. The deck's whole-chip
density rules are not counted, because the block meets them only with the
chip's fill (doc/notes/logic-flow-density.rst). Slack is read from OpenSTA in
the flow's last step, on the OpenRCX extraction. The flow extracts one RC corner
and uses it at both timing corners.

The figures below are from ``signoff sim signoff/txpll.toml flow`` on the RTL
of commit efaf58e (5.1 minutes of wall time, 475 s of CPU).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 0.148
     - 1.456
   * - Worst hold slack (ns)
     - 0.212
     - 0.055

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells
     - 1,975 (284 flip-flops, 112 clock buffers and inverters, 152 timing repair buffers)
   * - Cell area
     - 33,178 um2
   * - Die
     - 310.4 um by 310.4 um
   * - Utilisation of the core
     - 44.3%
   * - Violations
     - 0 (router DRC, antenna, electrical and KLayout DRC), and 12 whole-chip density rules

The worst setup path is lordet's gap counter against its limit into the flag,
at the slow corner. The worst hold path is a register write from reg_wdata at
the fast corner.
