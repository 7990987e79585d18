vco layout: the drawn ring runs faster than the schematic
=========================================================

The ring bench on the merged extraction (``signoff sim signoff/vco.toml ring``
at tt, ss and ff, c2c still a schematic) gives the following against the
schematic with its 88 fF wire loads (ring bench after the bias noise change).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band 11, mid-window, extracted (MHz)
     - 650.6
     - 584.9
     - 712.6
   * - Band 11, mid-window, schematic (MHz)
     - 604.4
     - 547.2
     - 657.3
   * - Ratio
     - 1.077
     - 1.069
     - 1.084
   * - Gap-free range, extracted (MHz)
     - 349.9 to 1138.2
     - 324.3 to 997.0
     - 370.9 to 1277.5
   * - k at band 16, mid-window, extracted (1/V)
     - 0.282
     - 0.264
     - 0.305

The schematic carries an ideal 88 fF on every stage output, while the drawn
wiring sums to 66.4 to 68.0 fF on each output, 2.9 fF of it to the complement.
The devices, on the other hand, are heavier in the extraction than in the
schematic (below), and the two together leave the ring 7 to 8% faster.
The gain k is unchanged within 1%, so the loop's crossover, which follows
Icp R k, keeps its design. We kept the drawn wiring as it is, since wiring
capacitance comes from real wiring only.

The extraction gives each finger as a device of its own, 1,225 PSP instances
for the vco against about 200 in the schematic, and a band 11 point of the ring
bench took 53 s instead of 13 s. A first version of layout/fingers.py merged
each transistor's fingers into one device with ng fingers and summed junctions,
and the same extracted ring (with the schematic rbias, hand runs of band 11 at
0.6 V) ran at 778.0 MHz instead of 650.7 MHz. The model gives a device with ng
fingers less capacitance than the same fingers apart: AC runs at tt on a
36 um, 18-finger nmos read 69.0 fF of gate and 17.9 fF of drain capacitance
with ng = 18, against 82.6 fF and 30.0 fF for 18 separate fingers, at the same
1.347 mA. The merge now gathers only identical fingers (same nets, sizes and
junctions) into one instance with m, which the wrapper passes to the model as
an exact multiplier. The same 18 fingers as one instance with m = 18 read
82.6 fF, 30.0 fF and 1.347 mA, and the extracted ring at band 11 and 0.35 V ran
at 605.18 MHz both ways, one finger a line and merged (244 instances), in 53 s
and 13 s of CPU.

The schematic's devices are written with ng and carry the lower capacitance, so
against the schematic the extracted ring has heavier devices and lighter wiring
(67 against 88 fF on each output).
