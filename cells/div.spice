* Programmable divider: three 2/3 cells, N = 8 + 4 p2 + 2 p1 + p0.

.subckt div clk p0 p1 p2 fb vddd vss

* 2/3 CELLS, FASTEST FIRST
* The last cell's modulus input is tied high. Its clock output has one
* rising edge per division cycle and drives fb.
x1 clk mod2 p0 clk2 mod1 vddd vss div23
x2 clk2 mod3 p1 clk3 mod2 vddd vss div23
x3 clk3 vddd p2 fb mod3 vddd vss div23

* WIRE LOADS
cclk clk vss 1f     $ input clock into the first cell
cclk2 clk2 vss 1f   $ cell-to-cell clocks
cclk3 clk3 vss 1f
cmod2 mod2 vss 1f   $ modulus lines back to the faster cell
cmod3 mod3 vss 1f
.ends div
