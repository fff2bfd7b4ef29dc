Hardening benches
=================

The hardening benches are `signoff` [[bench]] entries in signoff/vettedlatch.toml. `signoff run` runs each at both corners on the extracted netlists and judges the figures it prints against the rows of the locked specification. The pulse bench is the first of them. The upset, critical-charge, transient filter, spacing and chain benches are rows of signoff/pending until they are written.

Pulse bench
-----------

Design
^^^^^^

benches/pulse.py drives ve_pulsegen_x1 into its rated load and measures the pulse that the latches receive. CLK and CLKB each run into an RC ladder of sixteen equal pi sections, with the CLK and CLKB pins of one ve_sehpl_x1 at the end of each section. The ladder stands for the pulse net of the routed block until that block exists. Its resistance and capacitance per um are read at run time from the `set_wire_rc -signal` line of the platform file platforms/ihp-sg13g2/setRC.tcl under $FLOW_HOME, and its length is 550 um, which the bench states once.

.. list-table:: Load of the pulse bench
   :header-rows: 1

   * - quantity
     - value
   * - wire length
     - 550 um in 16 sections
   * - wire resistance and capacitance
     - 2.07 ohm and 0.173 fF per um from setRC.tcl, so 1.14 kOhm and 95 fF for each of CLK and CLKB
   * - latches
     - 16 ve_sehpl_x1, one at each tap
   * - CK
     - a rising and then a falling edge 5 ns apart, 100 ps slew

D of all latches turns over midway between the CK edges, so each pulse writes the opposite of the last value. The latches start with a stored 0 set by `.ic` on their storage nodes, since ngspice's gmin stepping lost that state when it was given by `.nodeset`.

The bench then finds the least CLK pulse that writes ve_sehpl_x1 at that corner, with the characteriser's pulse width search on one extracted latch, at the slower of the two edges of the far-end CLK pulse. It reads the models from the header that `signoff` gives it.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - definition
     - row of the specification
   * - width_ps
     - least 50% width over every tap and both CK edges, of the high pulse on CLK and the low pulse on CLKB
     -
   * - far_slew_ps
     - 20 to 80% time of the slower edge of the far-end CLK pulse, over both CK edges
     -
   * - least_write_ps
     - least CLK pulse that writes both values into ve_sehpl_x1 at far_slew_ps, with every storage node settled
     -
   * - margin_pct
     - 100 (width_ps / least_write_ps - 1)
     - pulse_margin, at least 20
   * - opening_skew_ps
     - greatest difference between the CLK rise and the CLKB fall at one tap, over every tap and both CK edges
     -
   * - closing_skew_ps
     - greatest difference between the CLK fall and the CLKB rise, taken the same way
     -
   * - skew_ps
     - the greater of opening_skew_ps and closing_skew_ps
     - pulse_skew, at most 25
   * - written, attempted
     - latch writes of the run that left every storage node and Q_N at the new value, and the writes tried
     -

A pulse that never crosses mid-rail at some tap gives a width of 0 and a margin of -100%, and no skew, which `signoff` then reports as a missing figure. A missing vector, a failed simulation, an unread setRC line, a value that is not finite, and a pulse that ends less than 400 ps before D moves each stop the bench with an error. The far-end pulse at ss closes about 1.6 ns after its CK edge, so every bench that writes through ve_pulsegen_x1 has to read the latch later than that.

Each run writes its measured rows to pulse.json in the run folder.

Tests
^^^^^

tests/test_pulse_bench.py checks the measurement on waveforms of known width and skew, the pick of the greatest skew with the opening or the closing skew larger and the first or the last tap worse, margins at 1.19 and 1.21 times the least write and skews of 24.9 and 25.1 ps against the locked rows, and the failures above. The second source for width and skew is a separate simulation of the pulse generator's stages on the schematic at tt. The near-end width after a rising CK edge is compared with the CK to ckdb delay, and after a falling edge with the CK to ckd delay less the CK to ckb delay, within 10%, and the opening skew's sign and size with the difference of the two output paths within 3 ps.
