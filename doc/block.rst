Routed block hk_regbank
=======================

hk_regbank is a register bank of the kind that the housekeeping controller needs. It is the acceptance block of the central cells, which shows that they place, route and time among the kit's cells, not only as single cells. `signoff run` judges its routed GDS in the routed check, which requires every row cell of the library in the block as it is now drawn, and DRC and LVS of the whole block.

Design
------

block/hk_regbank/hk_regbank.v is a structural top with a small synthesised part.

.. list-table:: Contents
   :header-rows: 1

   * - part
     - cells
     - function
   * - pattern source
     - 16 kit flip-flops and gates from synthesis
     - a 16-bit linear feedback shift register on the rising CK edge, x^16 + x^15 + x^13 + x^4 + 1, reset to 0xace1 by RST_N
   * - pulse generator
     - one ve_pulsegen_x1
     - a write pulse on pulse_clk and its complement on pulse_clkb after each CK edge
   * - chain
     - 16 ve_sehpl_x1 and 15 sg13g2_dlygate4sd3_1
     - each Q_N into the next D through one hold cell, so the polarity alternates and the chain shifts one stage on each CK edge
   * - chain input
     - 3 sg13g2_dlygate4sd3_1
     - the source's newest bit into the first stage
   * - triple register
     - 3 ve_latq_x1 and one sg13g2_inv_1
     - the source's newest bit, transparent while CK is low, voted two of three by kit gates on VOTE_OUT
   * - checker
     - kit flip-flops and gates from synthesis
     - compares CHAIN_OUT with the source's bit of eight cycles before and VOTE_OUT with its newest bit after 31 cycles of warm-up, and holds ERROR high after the first mismatch

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - CK
     - input
     - clock, 20 ns
   * - RST_N
     - input
     - asynchronous reset of the source and the checker, active low
   * - CHAIN_OUT
     - output
     - Q_N of the last stage
   * - VOTE_OUT
     - output
     - vote of the triple register
   * - ERROR
     - output
     - high after a mismatch

The voter ve_maj3_x1 replaces the kit gates of the vote, and the DICE register of ve_dicedfrbp_x1 joins the block, when those cells exist. Until then they stand in signoff/pending with their cells.

Every latch of the chain is open during the same pulse. A stage therefore takes the value that its neighbour held before the pulse only if the neighbour's new value arrives after the pulse has closed. The hold cells provide that delay, and the hold budget below chooses them.

Flow
----

`make block` runs OpenROAD-flow-scripts from $FLOW_HOME on the ihp-sg13g2 platform with block/hk_regbank/config.mk, in the single run folder build/block/flow, and copies 6_final.odb, .gds, .v, .sdc and .spef to build/block/. The [routed] table of signoff/vettedlatch.toml names the ODB and the GDS.

- The library's LEF, Liberty at tt and ss and GDS are additional files of the flow, all from the build just made.
- ve_* is on DONT_USE_CELLS, so synthesis and repair never choose a library cell.
- block/hk_regbank/dont_touch.tcl runs before floorplan (PRE_FLOORPLAN_TCL), well before global placement, whose remove_buffers would delete every hold cell (design review O2). It sets dont_touch on the hold cells, the latches of the chain, their nets and the pulse nets. A dont_touch instance is left out of the platform's global connections, so the script joins the rails first with the platform's own patterns.
- Clock tree synthesis builds a tree on CK alone (CTS_ARGS with -clk_nets CK). pulse_clk and pulse_clkb keep their one driver, the generator, and reach the sixteen latches without a buffer.
- FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only, because the decap cells break rule M1.b of the kit's deck.
- The die is 160 by 160 um with the core 20 um inside it, which the platform's power ring needs. The flow's own `make lvs` fails as installed and is not used. The routed check of `signoff run` makes DRC and LVS of the block.

Constraints
-----------

block/hk_regbank/constraint.sdc declares CK at 20 ns and two generated clocks on the generator's CLK pin, pulse_rise with a rising edge at each rising CK edge and pulse_fall with one at each falling CK edge. The generator's Liberty gives each output a positive_unate and a negative_unate arc from CK, so that the opening and closing of each clock come from the arcs of its own CK edge, and the pulse after a rising CK edge is about 100 ps narrower at tt than the one after a falling edge. OpenSTA adds each arc to its edge of a generated clock, so the falling edge of each is shifted by 1 ps and not by the width, which would count the width twice. The pulse at a latch is therefore the generator's Liberty pulse of that CK edge at the load that the SPEF gives. OpenSTA's least pulse at a latch of the routed block, 0.531 ns at tt and 0.876 ns at ss in `make block-report` of 2026-12-21, is that of pulse_rise, within 0.3% of the pulse_width_after_rise attribute, and tests/test_block_timing.py holds it within 5% of the narrower of the two attributes, which a width counted twice would break. The same report checks every latch's min_pulse_width against the pulse of each clock, with 0.237 ns of slack at tt and 0.415 ns at ss.

A stage takes its neighbour's value at the next pulse, which belongs to the other pulse clock, not at the pulse that launches it. Between the two pulse clocks the default setup check falls on that next pulse. Within one pulse clock, and from CK into pulse_rise, three multicycle paths of two periods move the setup check a whole period on, and with it the hold check to the closing edge of the launching pulse, which is the race that the hold cells must cover.

Hold budget
-----------

A stage launches at the opening edge and must not reach the next stage before that stage's closing edge and hold time. The least delay of launch and hold cells must therefore exceed the pulse width, the hold time, the near-to-far skew of the pulse net and the constraints' clock uncertainty, which OpenSTA adds to every hold check. The budget asks for 20% over that sum at tt.

.. list-table:: Budget at tt
   :header-rows: 1

   * - term
     - value (ns)
     - source
   * - pulse width W
     - 0.629
     - pulse_width_after_fall of ve_pulsegen_x1 CLK, the wider pulse, views/lib/tt/vettedlatch_tt.lib
   * - hold time h
     - -0.064
     - the greatest entry of the hold tables of ve_sehpl_x1 D, at D and CLK slews of 18.6 ps
   * - near-to-far skew s
     - 0.008
     - closing skew of the pulse clocks over the sixteen CLK pins, OpenSTA on the routed block
   * - clock uncertainty u
     - 0.100
     - constraint.sdc
   * - need, 1.2 (W + h + s + u)
     - 0.808
     -
   * - least CLK to Q_N delay q
     - 0.437
     - the least entry of the CLK to Q_N tables of ve_sehpl_x1
   * - hold cell delay d, least in the block
     - 0.371
     - sg13g2_dlygate4sd3_1 in the OpenSTA paths of the routed block

One sg13g2_dlygate4sd3_1 gives q + d = 0.808 ns. Under the hold definition of the characterisation chapter, where no storage node may cross mid-rail, the greatest hold entry is that of a fast D, -0.064 ns, and W + h + s + u is 0.673 ns. To the picosecond, q + d is 0.4366 + 0.371 = 0.8076 ns against a need of 0.8082 ns, 19.9% over the sum and 0.6 ps short of the 20% that the budget asks, so the budget stands open in signoff/pending. Under the earlier definition, which refused any storage node that moved by 10% of the swing, the greatest entry was 0.219 ns, at a D slew of 2.5 ns. sg13g2_dlygate4sd2_1, the next shorter delay cell, gives about 0.22 ns at the same load, so the chain uses one sg13g2_dlygate4sd3_1 between stages.

The chain input launches from the source's flip-flop at the rising CK edge, and must reach the first stage after the closing edge of the pulse that the same edge starts, 0.763 ns after CK at the first index of the generator's negative_unate closing arc. At the greatest hold entry the need is 1.2 (0.763 - 0.064 + 0.008 + 0.100) = 0.968 ns. In OpenSTA's path at tt in `make block-report` of 2026-12-21 the flip-flop and its output inverter give 0.280 ns and the three hold cells of the block 1.112 ns, 1.392 ns in all, 44% over that need.

OpenSTA checks the same race on the routed block with its own delays, and gives 0.218 ns of hold slack on the worst stage at tt and 0.435 ns at ss, in `make block-report` of 2026-12-21.

Timing
------

`make block-report` runs OpenSTA on 6_final.v with 6_final.sdc and the flow's SPEF, the platform's kit Liberty and the project's Liberty of the same corner. Both corners read the SPEF that the flow extracted at its typical corner, so the ss figures carry typical wire parasitics. The report also counts the hold cells of the routed netlist against the block's netlist and runs the gate-level simulation.

.. list-table:: OpenSTA on the routed block, from `make block-report` of 2026-12-21 (ns)
   :header-rows: 1

   * - corner
     - worst setup slack
     - worst hold slack
     - worst hold slack of the chain
     - opening skew of the pulse clocks
     - closing skew of the pulse clocks
     - least pulse at a latch
     - least min_pulse_width slack
   * - tt
     - 6.756
     - 0.096
     - 0.218
     - 0.008
     - 0.008
     - 0.531
     - 0.237
   * - ss
     - 6.076
     - 0.208
     - 0.435
     - 0.009
     - 0.009
     - 0.876
     - 0.415

The worst hold slack of the whole block is between two flip-flops of the source. pulse_clk carries 22.7 fF of wire in the flow's SPEF of 2026-12-21, about 131 um at the platform's setRC capacitance of 0.173 fF/um, far less than the 550 um that the pulse bench assumes. An Elmore estimate of the delay to its far end, 272 Ohm of that wire times half its capacitance and half of the sixteen pins' 96 fF, gives about 16 ps. That bounds the near-to-far skew from above, since the nearest pins see part of that delay too, and OpenSTA gives 8 ps at tt.

Gate-level simulation
---------------------

block/hk_regbank/hk_regbank_tb.v drives CK at 20 ns, releases RST_N and, for 80 cycles after 40 of warm-up, compares CHAIN_OUT with its own copy of the source eight cycles back, VOTE_OUT with the newest bit and ERROR with 0. vettedlatch.block.gatesim compiles it in Icarus Verilog with the routed netlist, the project's Verilog models and the kit's cell models, and annotates the SDF that OpenSTA writes at tt.

- Icarus cannot compile the kit's models with timing, because of their ifnone edge paths. A copy without those paths is written to a temporary folder for each run.
- Icarus reads neither COND entries nor triples in the SDF header, so those are left out, and their unconditional twins stay.
- OpenSTA writes the generator's positive_unate and negative_unate arcs as two IOPATH entries with no edge, and SDF would apply the later to both CK edges. block/hk_regbank/timing.tcl writes each generator's arcs with their senses beside the SDF, and the conversion writes them again as one path from each CK edge, so that each pulse opens and closes on the arcs of its own CK edge.

`make block-report` of 2026-12-21 gave 120 cycles, 80 checked, 0 mismatches and 0 unknown. tests/test_block_gatesim.py annotates stage_hold08 with no delay, and the chain then races and the bench reports mismatches.

Pin access
----------

Vertical Metal2 tracks every 0.42 um against the 0.48 um site give seven offsets of a cell against the tracks (design review B4). `make pin-access` runs vettedlatch.block.pin_access, which places each library cell of signoff/vettedlatch.toml once at each offset, between an sg13g2_inv_1 on its left and an sg13g2_nand2_1 on its right, abutting both, with every signal pin on a net. block/pin_access/pin_access.tcl sets up the platform's tracks and routing layers, runs the router's pin access as the flow's global route does, and routes the array with the detailed router on those access points for at most three iterations. The offset of each instance is computed from its placed x against the Metal2 track origin.

A pin counts as missed when the router finds no access point for it, when its cell finds no access pattern with the pin in it, or when no routed segment or via of its net touches the pin after detailed routing. The run fails on any miss or remaining router violation, and cannot pass when OpenROAD is missing, crashes or prints a line that the parser does not know.

.. list-table:: `make pin-access` in .ci/run of 2026-12-21, OpenROAD for 199 s on one thread
   :header-rows: 1

   * - cell
     - signal pins
     - missed pins at offsets 0 to 6
   * - ve_latq_x1
     - 4
     - 0 at each
   * - ve_pulsegen_x1
     - 3
     - 0 at each
   * - ve_sehpl_x1
     - 4
     - 0 at each
   * - sg13g2_inv_1 and sg13g2_nand2_1, the neighbours
     - 6 and 9
     - 0 at each

The detailed router left no violation. tests/test_block_pin_access.py adds two made-up cells, one with its pin under a Metal2 obstruction and one with two pins too close to be reached together, and requires the run to name both at every offset.

The first block run found no access pattern for ve_sehpl_x1 at five of the seven offsets, because its D and CLK bars each offered one track before the cell's own Metal2, and Q_N lay under the cell's Metal2 straps. The cell was redrawn at 15.36 um with two tracks on each input bar and Q_N at its right end, and keeps both in its drawing at 15.84 um with guard gates (doc/cells/ve_sehpl_x1.rst).

The array places each cell in one row orientation and unmirrored. The flow's detailed placement may mirror a cell, and the horizontal track alignment shifts from row to row because the row is not a whole number of Metal3 pitches. Neither is covered by the array, and the routed block covers the placements that it happens to use.

Picture
-------

.. figure:: block_hk_regbank.png

   hk_regbank as routed, layers up to Metal3, drawn by `make block-picture` (vettedlatch/block/picture.py) from build/block/6_final.gds.
