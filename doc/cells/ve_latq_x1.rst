ve_latq_x1
==========

ve_latq_x1 is the plain reference latch of the paper "Low-Power Soft Error Hardened Latch" (Journal of Low Power Electronics, 2010), Section 2 and Figure 1, re-sized for SG13G2 at 1.2 V. It has no hardening. It is the control against which the upset benches of the hardened cells are judged, and one third of the TMR register.

Circuit
-------

D passes transmission gate TG1 onto node b while CLK is high and CLKB low. The inverter X1 drives node c from b, and the output inverter drives Q from c, so Q follows D. While CLK is low the keeper inverter X3 drives node fb from c, and transmission gate TG2 closes the loop from fb onto b. The storage nodes are b and c.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - role
     - NMOS W (um)
     - PMOS W (um)
   * - MN1, MP1
     - TG1, gated by CLK and CLKB
     - 0.42
     - 0.64
   * - MN2, MP2
     - X1, b to c
     - 0.42
     - 0.64
   * - MN3, MP3
     - X3 keeper, c to fb
     - 0.42
     - 0.64
   * - MN4, MP4
     - TG2, gated by CLKB and CLK
     - 0.42
     - 0.64
   * - MN5, MP5
     - output inverter, c to Q
     - 0.74
     - 1.12

All devices are sg13_lv_nmos and sg13_lv_pmos of 0.13 um length. The sizes are recorded in the schematic cells/ve_latq_x1/ve_latq_x1.sch.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - D
     - input
     - data
   * - CLK
     - input
     - write pulse, the latch is transparent while it is high
   * - CLKB
     - input
     - complement of CLK
   * - Q
     - output
     - stored value, equal to D
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Sizing
------

`make sizing` runs benches/sizing_ve_latq_x1.py on the netlist of the schematic, and then on the extracted netlist, at tt (1.20 V, 25 C) and ss (1.08 V, 125 C). The bench writes a 1 and then a 0 with CLK pulses of 20 to 300 ps flat top and 50 ps edges, with 5 fF on Q, and reads Q after each write.

.. list-table:: Sizing run on the schematic netlist
   :header-rows: 1

   * - corner
     - least write pulse (ps)
     - CLK to Q rise (ps)
     - CLK to Q fall (ps)
   * - tt
     - 20
     - 112
     - 113
   * - ss
     - 40
     - 172
     - 172

The least write pulse at tt is the shortest pulse the run tried. The same bench run on build/extracted/ve_latq_x1.spice from `signoff extract` is the second simulation of these figures.

.. list-table:: Sizing run on the extracted netlist
   :header-rows: 1

   * - corner
     - least write pulse (ps)
     - CLK to Q rise (ps)
     - CLK to Q fall (ps)
   * - tt
     - 20
     - 120
     - 118
   * - ss
     - 50
     - 189
     - 184

The extracted delays lie 4 to 10% above the schematic's, from the wiring capacitance, and the least pulse at ss moves up by one step of the sweep. The characterised figures below supersede these sizing figures.

Timing
------

The Liberty files views/lib/tt/vettedlatch_tt.lib and views/lib/ss/vettedlatch_ss.lib hold the full tables, which `signoff run` simulates again in its logic and arcs checks. The latch is transparent while CLK is high, Q follows D, and Q holds from the falling edge of CLK. Setup and hold are stated against that falling edge. The table below compares the first index point of each table, a slew of 18.6 ps and a load of 1 fF, with the kit's sg13g2_dlhq_1 at the same point of its typical Liberty file.

.. list-table:: ve_latq_x1 from `make liberty` of 2026-12-21, against sg13g2_dlhq_1 in sg13g2_stdcell_typ_1p20V_25C
   :header-rows: 1

   * - figure
     - ve_latq_x1 at tt
     - ve_latq_x1 at ss
     - sg13g2_dlhq_1 at typical
   * - D to Q, rise and fall (ps)
     - 93.3, 93.1
     - 151.6, 149.1
     - 176.5, 156.2
   * - CLK to Q, rise and fall (ps)
     - 99.5, 97.0
     - 159.1, 153.8
     - 150.5, 160.6
   * - setup of a rising and a falling D (ps)
     - 64.5, 67.6
     - 106.7, 108.2
     - 102.7, 46.5
   * - hold of a rising and a falling D (ps)
     - -23.0, -24.6
     - -32.4, -33.9
     - -95.4, -36.7
   * - least CLK pulse at CLK slews of 18.6, 174 and 329 ps (ps)
     - 58.2, 275.5, 521.6
     - 87.0, 275.5, 521.6
     - 79.8
   * - capacitance of D, CLK and CLKB (fF)
     - 3.75, 1.75, 2.04
     - 3.82, 1.71, 2.01
     - 2.28, 2.28 on GATE
   * - mean leakage (pW)
     - 148
     - 858
     - 369
   * - area (um2)
     - 18.14
     - 18.14
     - 30.84

ve_latq_x1 takes CLKB from outside, where sg13g2_dlhq_1 makes its own clock complement, so it has fewer devices and a shorter clock path. D sees the whole of node b while the latch is open, which is why its capacitance is larger.

Setup, hold and the least pulse follow the definitions of the characterisation chapter. In the setup sweep of `make liberty` of 2026-12-21 at tt, a rising D that arrives 50 ps before the closing edge is still stored, but Q then rises 212 ps after D, against 93 ps with the data well ahead. The delay stays within 10% of that from 65 ps, which is the setup. D reaches node b through TG1 alone, so b follows any change of D while CLK is high, and the hold is the time after the closing edge from which a change of D no longer takes b across mid-rail. TG1 is closing while D changes, so b moves by up to 46% of the swing at the hold of the first table point and comes back, while Q hardly moves. The table below gives each node's greatest move there. The hold is negative at every point of the table, -23.0 ps at its greatest at tt and -32.4 ps at ss, both at the fastest D and CLK. At ss, a CLK slew of 174 ps and a D slew of 1263 ps, `signoff run` accepts a hold 105 ps shorter than the table's, at which b crosses mid-rail and comes back while c does not. That item stands in signoff/pending under a 'tool:' row, and tests/test_char_hold.py runs the race at both holds. In sg13g2_dlhq_1 D passes an inverter and a clocked inverter of the kit's netlist before it reaches the storage node, and its Liberty states a negative hold. At CLK slews of 174 and 329 ps the least pulse is the least width that reaches within 5% of the rail, 0.95 of the edge's full ramp, and every such pulse writes the latch.

.. include:: ve_latq_x1_hold.inc

.. include:: ve_latq_x1_setup.inc

.. figure:: ve_latq_x1_setup.svg

   D to Q delay of ve_latq_x1 against the arrival of D before the falling edge of CLK, at tt and ss, from the setup sweep of `make liberty` of 2026-12-21. A curve ends at the last arrival that still writes the value.

Layout
------

The cell is 4.80 um wide, ten sites, and 18.14 um2, which is 0.59 of sg13g2_dlhq_1 (figure latq_x1_per_dlhq_1 of `signoff run`). The main strip holds TG1, TG2, X3 and X1 with shared diffusion, and a second strip holds the output inverter. CLK crosses from the NMOS gate of TG1 to the PMOS gate of TG2 on GatPoly, and CLKB crosses the other way on Metal1. Node b is carried on Metal2 from its NMOS and PMOS diffusion to the gate of X1, clear of the pin bars.

`signoff run` passes drc, lvs, pex, lef, original, abutment and rebuilt for this cell. The fault tests/faults/latq_d_clk_swapped.patch exchanges the D and CLK labels, and lvs catches it.
