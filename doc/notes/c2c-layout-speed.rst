c2c layout: wiring on the second stage
======================================

The first drawn c2c placed M8, M9, M11 and M12 in a column right of the input
pair and the loads. ny and x left the loads' drains on two Metal2 tracks side by
side over the PMOS row and came down that column on Metal3. Magic's extraction
gave x 4.66 fF and ny 3.00 fF of wiring, and the c2c bench on it (a scratch
configuration with c2c drawn, ``signoff sim c2c``) read 318.9 ps of delay and
47.66% duty at 1.1 GHz at ss, against 272.4 ps and 48.56% on the schematic.

Hand runs of the same deck at ss found the cause. Without any of the
extraction's wiring capacitors the buffer gave 236.1 ps and 48.80%, faster than
the schematic because the extracted devices carry no overlap estimate
(``pre_layout=0``). The schematic's own devices with ``pre_layout=0`` give
220.6 ps. With x's capacitors alone the extraction gave 299.2 ps and 47.93%,
with ny's alone 264.2 ps and 48.18%. x is charged by the mirror currents of M6
and M9 and carries the output inverter's gates, so each femtofarad on it costs
about 13 ps at ss.

We moved M8 and M9 between the pair and the loads, so that ny and x run
straight up on Metal2 from M8 and M9 to the loads' drains, put M11 beside M9
and M12 beside the loads, and moved the loads' gate straps above their row to
leave room below it for x. x now has 2.42 fF and ny 1.65 fF of wiring. The c2c
bench on the merged extraction (the scratch configuration with
``extracted = build/layout/c2c.spice``) against the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Duty at 600 MHz, drawn / schematic (%)
     - 49.34 / 49.45
     - 48.85 / 49.01
     - 49.79 / 49.88
   * - Duty at 325 MHz (%)
     - 49.34 / 49.41
     - 49.00 / 49.07
     - 49.69 / 49.75
   * - Duty at 1.1 GHz (%)
     - 49.07 / 49.30
     - 48.17 / 48.56
     - 49.82 / 49.97
   * - Delay (ps)
     - 232.1 / 219.9
     - 292.0 / 272.4
     - 189.0 / 182.0
   * - Input capacitance (fF)
     - 4.84 / 4.29
     - 4.64 / 4.02
     - 5.00 / 4.54

Every duty stays inside 47 to 53%. The remaining x wiring is the Metal2 line
from M9 to M6 across both guard rings and the two Metal1 links to the gates of
M11 and M12. The first stage's nodes carry 3.33 fF (da) and 3.69 fF (db). A hand
run at ss that evened them with 0.36 fF moved the duty by less than 0.05 points.

The ring bench with this c2c on every stage (``signoff sim signoff/vco.toml
ring`` at tt, ss and ff, extracted vco) tops its gap-free range at 1136.7,
995.4 and 1276.2 MHz, 1.3 to 1.6 MHz below the same bench with schematic c2c
loads (clean-clone CI run), and reads stage duties 0.07 to 0.14 points lower.
