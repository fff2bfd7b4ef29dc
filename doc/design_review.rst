Design review
=============

The design review of the architecture sorts its findings into three kinds of failure: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). A second review of the plan added five cases (R1 to R5), a review after the block landed seven more (H1 to H7), of which this chapter lists those answered so far, and a review after the healing redesign more again, of which it lists H8 to H11. This table gives each finding, the fix in the design, and the test or run that covers it. Where that part is not built yet the row says so and names its row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - O1
     - The Schmitt stage inverts, so a filtered path taken straight into the C-element is never in agreement with the normal path, and ve_sehpl_x1 is never written.
     - high
     - Both paths are closed into local loops, and the C-element takes c1 and c2, which are both the complement of D.
     - ve_sehpl_x1 passes the logic check of `signoff run` at tt and ss, and the pulse bench writes both values into all sixteen latches of its load at both corners (written 32 of 32). The chain bench waits for the routed block, pending as vettedlatch:spec:chain.
   * - O2
     - The flow's global placement removes the hold cells and ve_setfilt_x1, so the chain races and the routed check misses a cell.
     - high
     - dont_touch on the hold cells, ve_setfilt_x1 and the chain nets before global placement, and the library's cells on DONT_USE_CELLS.
     - block/hk_regbank/dont_touch.tcl sets dont_touch on the hold cells, the chain's latches and nets and the pulse nets before floorplan, and ve_* is on DONT_USE_CELLS (doc/block.rst). tests/test_block_flow.py finds all 18 hold cells of the block's netlist in the routed netlist, and the routed check of `signoff run` finds every row cell in the routed GDS. ve_setfilt_x1 joins the block with its cell, pending as library:cell:ve_setfilt_x1.
   * - O3
     - A hand check of critical charge by C V / 2 is 3 to 20 times below the measured values.
     - medium
     - The second source is a hit of 0.5 ps and 2 ps time constants against the extracted capacitance times the trip voltage, within 30%.
     - Not built yet. Pending rows vettedlatch:spec:seu_latq_x1_above and library:study:schematic_qcrit.
   * - O4
     - ve_pulsegen_x1 without Liberty arcs gives a zero-width pulse in the Verilog model and no clock on CLK.
     - medium
     - CK to CLK and CK to CLKB arcs on both CK edges, the pulse width in Liberty and Verilog, and a generated clock on CLK.
     - ve_pulsegen_x1's Liberty holds a positive_unate and a negative_unate arc from CK on each output, so that each CK edge has its own opening and closing, and the user attributes pulse_width_after_rise and pulse_width_after_fall. Its Verilog model makes a pulse of the width of each CK edge at tt and opens and closes it on edge paths of that CK edge. The liberty check of `signoff run` reads them. The block's constraints declare a generated clock on CLK for each CK edge, whose edges take that CK edge's opening and closing arcs. The routed chain shifts a fixed pattern in Icarus Verilog with the routed block's SDF at tt, with 0 mismatches in 80 cycles, and races when one hold cell has no delay (tests/test_block_gatesim.py).
   * - L1
     - No limit judged the chain, the pulse width or the skew.
     - high
     - The locked specification holds the rows chain, pulse_margin, pulse_skew and unlisted_pairs.
     - Every `signoff run` judges these rows. The pulse bench meets pulse_margin with 34.3% at tt and 53.1% at ss, and pulse_skew with 21.9 ps at tt and 24.1 ps at ss in the `signoff run` of `make check` of 2026-12-21, and it stands in for ve_pulsegen_x1's logic and arcs. The chain bench is pending as vettedlatch:spec:chain.
   * - L2
     - Hits on nets outside a hand-written list, and hits just before a closing edge, flip ve_dicedfrbp_x1 unseen.
     - high
     - Every non-port net is hit, in hold and at 50, 100 and 200 ps before each closing edge, and the flip-flop's write paths and reset are split.
     - Not built yet. Pending rows vettedlatch:spec:seu_dicedfrbp_x1 and library:cell:ve_dicedfrbp_x1.
   * - L3
     - With nothing restoring the Schmitt input, a small hit or hot leakage flips the filtered path, and the Schmitt fault is missed.
     - high
     - TG2 feeds b2, which loop X4 and TG4 restores in hold, and the fault removes the hysteresis device that sets the narrower polarity.
     - Not built yet. Pending rows vettedlatch:spec:set_sehpl_x1 and library:fault:schmitt_device_removed.
   * - L4
     - A cell that never flips up to 1000 fC gives the critical-charge search no answer, which would void the upset rows.
     - medium
     - qcrit_NAME is a bench apart from seu_NAME, and reports held_to_fc where no flip is bracketed.
     - Not built yet. Pending row library:study:schematic_qcrit.
   * - L5
     - A fault planted with a full build re-runs extraction and characterisation on a mismatched cell and crashes.
     - medium
     - Fault builds remake only the GDS or CDL of one cell. `make gds CELL=NAME` and `make cdl CELL=NAME` build one cell alone.
     - The fault latq_d_clk_swapped is built with `make gds CELL=ve_latq_x1` and caught by lvs in every `signoff run`. The spacing fault is pending as library:fault:pair_too_close.
   * - B1
     - Full tables with ten-step bisections need about 890 runs per latch and corner, so CI runs past an hour on 2 cores.
     - high
     - 3 by 7 tables on pulse pins, 4 by 3 constraints seeded from the neighbour, and at most 500 runs per cell and corner.
     - The characteriser counts the transients of each cell and corner and fails a run past 500. ve_latq_x1 took 293 at tt and 288 at ss in `make liberty` of 2026-12-19, setup sweep included. Stage times are in the flow chapter.
   * - B2
     - An x1 output turns the rated pulse into a runt at ss through sixteen pulse pins and the routed wire.
     - high
     - The generator's output stages are sized for a far-end slew of 0.3 ns at ss.
     - The output stages are 9.6 um PMOS and 5.44 um NMOS. The pulse bench gives a far-end slew of 221 ps at tt and 273 ps at ss in `signoff sim` of 2026-12-21.
   * - B3
     - The pulse and chain benches saw only cell netlists, and the hold budget had no term for the pulse net's skew.
     - medium
     - The routed RC of CLK and CLKB enters both benches and the hold budget.
     - The pulse bench drives sixteen extracted latches through an RC ladder of 550 um from the platform's setRC values. The hold budget of the routed block takes the closing skew of its pulse net from OpenSTA, 11 ps at tt (doc/block.rst). The routed RC in the pulse and chain benches waits, pending as vettedlatch:spec:chain.
   * - B4
     - Metal2 tracks every 0.42 um against 0.48 um sites give seven offsets, and a pin of the kit's size reaches a track at only a few of them.
     - medium
     - Pin bars are 0.21 um high and at least 0.71 um long, stacked bars hold two Metal2 tracks each, and the cell's own Metal2 keeps a via pad and the Metal2 space clear of every pin.
     - tests/test_access.py places the router's via over ve_latq_x1's pins at all seven offsets. `make pin-access` places every cell at the seven offsets and finds no missed pin and no router violation (doc/block.rst). Its first run on the routed block found ve_sehpl_x1 without an access pattern at five offsets, and the cell was redrawn.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - id
     - case
     - rule for the design
     - status
   * - R1
     - After one hit flips a loop of ve_sehpl_x1, node m holds only by charge while the C-element's inputs disagree, and leakage loses the value long after the bench reads it at 3 ns.
     - Node m gets a weak static keeper that the C-element overpowers at both corners. After every latent flip the bench checks that m is held statically, and counts a loss as an upset.
     - The keeper on m is in ve_sehpl_x1. The upset bench pushes m away from its level with 2 uA for 5 ns after every hit and counts a loss as an upset. `make upset-report` of 2026-12-21 found no static loss at tt or ss, and tests/test_seu.py shows the loss on a copy of the cell without the keeper and with its loops closed on themselves. Since the guard gates heal a flipped loop, the C-element drives m again within the read, so the bench also loads the keeper alone, with c1 and then c2 held wrong by a source while the 2 uA push m, at both stored values and corners. tests/test_seu.py catches a copy without the keeper's NMOS MMNW with that check alone, at tt and ss.
   * - R2
     - A hit on one write node of a DICE or of ve_sehpl_x1 drags the shared D net through its open transmission gate, and the other write path then writes the wrong value into the partner node.
     - Each redundant write path has its own input inverter inside the cell. Every upset bench drives D from the weakest permitted kit gate through routed wire, never from an ideal source.
     - ve_sehpl_x1 has its own input inverter on each write path, and its upset bench drives D from sg13g2_inv_1 through 100 um of wire. ve_dicelatq_x1 is pending as review:case2:shared_d_write_paths.
   * - R3
     - A glitch on D or a hit during the pulse leaves too little of the pulse to write ve_sehpl_x1, and a filter bench that only asks for an unchanged output counts the missed write as filtered.
     - The pulse covers a write despite a 100 ps glitch or a hit 200 ps before closing. The filter and upset benches use the generator's far-end pulse, write the opposite of the stored value and require the new value.
     - The upset bench writes the opposite value with the far-end pulse and requires the new value. It finds the write of ve_sehpl_x1 blocked by single hits 200, 100 and 50 ps before closing, 77 at tt and 53 at ss in `make upset-report` of 2026-12-21, pending as vettedlatch:spec:seu_sehpl_x1. The transient filter bench is not written yet. Both stand as review:case3:write_under_glitch.
   * - R4
     - A hold time judged at the output accepts a capture in which the fast loop of ve_sehpl_x1 takes the new value and the filtered loop keeps the old one.
     - A capture is correct only when every storage node (b1, c1, b2, c2 and m) has settled at the written value, for setup, hold and pulse width, and the chain bench checks the same nodes.
     - The characteriser judges setup, hold and pulse width on the output and every storage node that the cell's TOML file lists. tests/test_char_capture.py runs a hold race at tt on a copy of ve_sehpl_x1 whose loops are closed on themselves, in which Q_N holds and the normal loop has taken the new value, and requires the characteriser to refuse it. In the drawn cell the guard gate X3 drives the normal loop back to the value held, so every storage node agrees with Q_N after such a race, which the same test file shows. A hold race also fails where a storage node crosses mid-rail, though the output holds. `signoff run` judges a hold at the output alone, and accepts shorter holds of ve_sehpl_x1 at which b1, and at three of its four items c1 and b2 too, cross mid-rail. Those items stand in signoff/pending with a reason that starts with 'tool:', and tests/test_char_hold.py runs each race at both holds. The chain bench waits for the routed block.
   * - R5
     - Skew measured only at the opening edge lets the PMOS of an input gate stay on after CLK closes, so a late D overwrites the stored value.
     - skew_ps is the greatest of the opening skew (CLK rise against CLKB fall) and the closing skew (CLK fall against CLKB rise), over both CK edges and all pulse pins.
     - The pulse bench's skew_ps is the greater of the two over both CK edges and all sixteen pulse pins. The closing skew is the greater at both corners, 21.9 ps at tt and 24.1 ps at ss in `signoff sim` of 2026-12-21. It changes sign with the value written, and the cell's mb, which swings just after the pulse closes, must not run beside CLKB (doc/cells/ve_sehpl_x1.rst, Layout).

Cases of the review after the block landed
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - id
     - case
     - rule for the design
     - status
   * - H1
     - Each loop of ve_sehpl_x1 is closed only on itself, so a small hit on one loop leaves it wrong until the next write, and a second hit on m then flips the cell.
     - Each loop is restored from the cell's state by a scheme that does not carry a hit on m into both loops. The latent rows are gated at zero for ve_sehpl_x1, ve_sehpl_x2 and the DICE cells.
     - Each loop of ve_sehpl_x1 is closed through a guard gate fed by the other loop and mb, chosen over three other schemes on the schematic (doc/cells/ve_sehpl_x1.rst, Loop schemes). `make upset-report` of 2026-12-21 finds no latent flip at tt or ss, and latent_sehpl_x1 passes. The fault tests/faults/sehpl_loops_self_closed.patch gates each guard stack by its own loop and must fail latent_sehpl_x1 in every `signoff run`. ve_sehpl_x2 and the DICE cells are not built yet.
   * - H2
     - A setup taken at the last arrival that still captures right 1 ns after the edge lets a timer add the table's delay to a path whose latch resolves late. At review the characteriser gave a setup below a published table at every point of a 4 by 4 grid, by up to 143 ps at a 2.5 ns enable slew.
     - Setup is the latest arrival with a right capture on every storage node and a delay from D at most 10% over its value with the data well ahead. Hold is set by the rule of H8.
     - The characteriser takes the setup definition (doc/characterisation.rst, Setup, hold and pulse width), and the setup sweep read at the same push-out agrees with the bisection within one step at tt and ss in `make liberty` of 2026-12-21.
   * - H3
     - The narrowest passing pulse of min_pulse_width and of the pulse bench's least write search is made of two overlapping ramps that never reach the rail at slow slews, so it is not a pulse of its stated slew.
     - Every candidate pulse reaches within 5% of the rail at its stated slew. The search starts at the least width that does, and a pulse short of that is refused.
     - The least pulse search starts at 0.95 of the edge's full ramp and refuses a shorter pulse. At a CLK slew of 329 ps the least pulse of ve_latq_x1 at both corners and of ve_sehpl_x1 at tt is that width, 521.6 ps, in `make liberty` of 2026-12-21.
   * - H4
     - The generator's arcs held the slower CK edge, so OpenSTA timed both pulses as the wider.
     - Each CK edge has its own arcs and pulse clock.
     - timer_rise_sehpl_x1 and timer_fall_sehpl_x1, pending.

The other cases of that review on the block's timing are not answered yet.

Cases of the review after the healing redesign
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - id
     - case
     - rule for the design
     - status
   * - H8
     - A hold that refuses any change of D moving a storage node by 10% of the swing, even when the node comes back, lies far above the holds at which `signoff` finds both latches working, and makes the greatest hold of ve_sehpl_x1 0.219 ns, past the block's hold budget.
     - Hold is the earliest change of D after the closing edge at which no storage node crosses mid-rail, every storage node ends within 10% of its rail after a settling time that covers the slowest recovery of the upset bench, and the output moves by at most 10% of the swing.
     - The characteriser takes this definition, and ve_sehpl_x1 states a settling time of 1.6 ns against its slowest recovery of 1.471 ns at ss. Three of the four hold items of ve_latq_x1 pass in `signoff run` of 2026-12-21. The fourth, at ss with a D slew of 1263 ps, is accepted by `signoff` 105 ps shorter, where node b crosses mid-rail and comes back while c does not. It stands under a 'tool:' row, as do the four hold items of ve_sehpl_x1 (R4), and tests/test_char_hold.py runs each of these races at both holds.
   * - H9
     - The CLK to Q energy is integrated up to the next opening, so it takes in the closing CLK edge and a D edge, and the standing current is read where the next ramp has begun.
     - Each arc's energy runs from the start of its edge to 10 ps before the next edge of any input, with the standing current taken there and source times written to the femtosecond. The closing edge belongs to CLK's internal power.
     - tests/test_char_energy.py compares the CLK to Q rise energy of ve_latq_x1 with a plain ngspice .meas deck within 2%. A window that runs into the next edge fails the run. The CLK to Q_N fall energy of ve_sehpl_x1 at tt fell from 51.5 to 43.5 fJ at the first index point.
   * - H10
     - A node that floats while the latch is open keeps the charge of the race before, so a delay depends on its neighbour.
     - Every race starts from a state written and settled on every internal net.
     - Each race writes the opposite of its old value and then the old value, and fails the run where any internal net still moves before it starts. tests/test_char_capture.py runs one setup race of ve_sehpl_x1 after a failing and after a passing neighbour, and the delays agree within 0.5 ps, where they differed by 4 ps before.
   * - H11
     - The least pulse search is capped at 3 ns but starts at 0.95 of the ramp, so CLK slews over 1.9 ns cannot be characterised.
     - The search covers 0.95 of the slowest ramp in the table.
     - The search runs up to 3 ns past the least full width of the slowest CLK slew, and tests/test_char_latch.py finds a pulse just past that width at a CLK slew of 2.5 ns.

