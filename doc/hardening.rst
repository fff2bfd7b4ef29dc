Hardening benches
=================

The hardening benches are `signoff` [[bench]] entries in signoff/vettedlatch.toml. `signoff run` runs each at both corners on the extracted netlists and judges the figures it prints against the rows of the locked specification. The pulse bench and the upset and pair benches of ve_sehpl_x1 are written. The critical-charge, transient filter, spacing and chain benches, and the upset benches of the cells not yet drawn, are rows of signoff/pending until they are written.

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
     - least CLK pulse that writes both values into ve_sehpl_x1 at far_slew_ps, with every storage node settled, among pulses that reach within 5% of the rail at that slew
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

Upset bench
-----------

Design
^^^^^^

benches/seu.py hits every internal net of a latch with the specification's particle current and reads what the cell stores 3 ns later. `signoff run` runs it as seu_ve_sehpl_x1 at tt and ss on the extracted netlists of ve_sehpl_x1, ve_pulsegen_x1 and sg13g2_inv_1, which `signoff` extracts from the kit as well.

A hit is the current I(t) = I0 (exp(-t/tau_fall) - exp(-t/tau_rise)) into one net, with I0 = Q / (tau_fall - tau_rise), so that it carries the charge Q. Q, tau_rise and tau_fall are the corner parameters qhit_fc, tau_rise_ps and tau_fall_ps of the locked specification, 100 fC, 5 ps and 50 ps at both corners. vettedlatch/hardening/hit.py writes the hit as one ngspice exponential source whose second delay equals its first, which gives exactly that difference of two exponentials.

A strike collects charge through the diffusions of a net. An n+ diffusion in the substrate collects electrons and pulls the net down, and a p+ diffusion in the n-well collects holes and pulls it up. So a net is hit only in a sense that moves it off its level, and only where it has the diffusion that collects that charge. A net at or above 90% of the supply is pulled down, where it has an n+ diffusion, and a net at or below 10% is pulled up, where it has a p+ one. A net resting between, as the stack node sp of the Schmitt trigger does, is hit once in each sense that its diffusions allow. A net with no diffusion that can move it off its level is not hit at that moment. The bench reads the diffusion types from the drains and sources of the transistors of the netlist that `signoff` hands it, n for sg13_lv_nmos and p for sg13_lv_pmos, so no list of nets is kept by hand. In ve_sehpl_x1, x3p, x4p, sp and pm touch p+ diffusions only, x3n, x4n, sn and nm n+ diffusions only, and the other ten nets both.

.. list-table:: Single-net hits under the earlier sense and under the diffusion rule
   :header-rows: 1

   * - figure
     - earlier sense, tt
     - diffusion rule, tt
     - earlier sense, ss
     - diffusion rule, ss
   * - single_hits
     - 268
     - 212
     - 236
     - 183
   * - upsets
     - 79
     - 77
     - 55
     - 53
   * - latent
     - 0
     - 0
     - 0
     - 0

The earlier sense pushed every net away from the side of mid-rail it stood on, whatever its diffusions, so a p+ node such as pm was pulled down and an n+ node such as nm pulled up. Pulled that way, nothing clamps such a node, and one went to -23 V in a probe at review. The earlier counts come from the `signoff run` of 2026-12-21 before the change, and the new ones from `make upset-report` of 2026-12-21, both on the extracted netlists. The upsets under the diffusion rule include the keeper checks below, which lost nothing.

The nets are every net of the cell's subcircuit in the netlist that `signoff` hands the bench, less its ports (vettedlatch/hardening/netlist.py). ve_sehpl_x1 has 18 of them. A line inside the subcircuit that the reader does not know, a missing subcircuit and a missing .ends each stop the bench.

.. list-table:: Deck of the upset bench
   :header-rows: 1

   * - part
     - drive
   * - D
     - sg13g2_inv_1 through 100 um of signal wire in four pi sections, 207 ohm and 17.3 fF from the platform's setRC values
   * - CLK and CLKB
     - the far-end pulse of the pulse bench's rated load at that corner, replayed as PWL sources
   * - Q_N
     - 5 fF
   * - start
     - the opposite of the value that D writes, set by `.ic` on the storage nodes
   * - hits
     - one silent current source on every internal net, set for each run

The bench runs the pulse bench's load of ve_pulsegen_x1 and sixteen ve_sehpl_x1 once per corner and replays the narrower of its two far-end pulses, after the rising and after the falling CK edge. Every run writes the opposite of the stored value with that pulse, so a hit before the closing edge falls during a write and the cell must end at the new value (design review R3). D comes from the weakest kit inverter through wire, so that a hit on a write node can drag D as it would in a block (R2).

Each net is hit at four moments: 1 ns after the pulse has ended, with CLK and CLKB within 10% of their rails, and 200, 100 and 50 ps before the closing edge of the pulse, the later of the 50% crossings of the falling CLK and the rising CLKB. Every storage node and Q_N are read 3 ns after the hit.

.. list-table:: Outcome of one hit
   :header-rows: 1

   * - outcome
     - condition
   * - upset
     - Q_N on the wrong side of mid-rail at the read, or a static loss
   * - static loss
     - Q_N or the keeper node m on the wrong side of mid-rail after a steady 2 uA has pushed m away from its level for 5 ns from the read
   * - latent
     - Q_N right at the read, and a storage node more than 10% of the supply off its rail
   * - transient
     - Q_N crosses mid-rail away from its level after the hit and is right again at the read
   * - held
     - none of these

The static check answers design review R1. While one loop is wrong the C-element leaves m undriven, and only the weak keeper holds it. In ve_sehpl_x1 the guard gates heal a flipped loop within the read, so after a hit the check mostly guards against a cell whose loops stay apart. The steady current of 2 uA is some two thousand times the 1 nA of leakage that moves a floating m at 125 C, and within the 5 ns it moves a node of up to 9 fF, held by charge alone, across the whole supply at ss. The check runs after every hit, not only after latent flips, and cells/NAME/NAME.toml names the keeper node.

Since the guard gates have healed both loops by the time the static current starts, the check after a hit never leaves the keeper alone under the load. So the bench also runs the keeper loaded, once for each net that cells/NAME/NAME.toml names under held_wrong, c1 and c2 for ve_sehpl_x1, and each stored value. The cell sits in hold with its storage nodes at the stored value, a voltage source forces the named net to the opposite level, and the 2 uA push m away from its level for 5 ns. Q_N or m on the wrong side of mid-rail at the end is a loss, and each loss counts as an upset. In the same deck the bench then bisects the greatest steady current that the keeper holds for 20 ns, eight times between 0 and 60 uA, to within 0.23 uA. A keeper that holds 60 uA leaves that current undecided and stops the bench. A ramp reads the current high, since near the fold m moves slowly and crosses mid-rail late. The ramp of 20 ns in tests/test_seu.py, on the copy with its loops closed on themselves, reads 11.6 uA at tt with a stored 0, where the bench's steady current with c1 held wrong gives 8.9 uA on the same schematic netlist. doc/cells/ve_sehpl_x1.rst gives the held currents.

Before the hits, one unhit run of each stored value gives every net's level at each hit time, from which the sense of each hit is taken. That run must hold the old value before the pulse, the new value at every read and against the static current, or the bench stops.

The pair bench below hits the pairs of nets, so the upset bench, and with it every fault run that simulates latent_sehpl_x1, holds single hits alone.

Every net is hit with the full charge, and the charges of 1/16, 1/8, 1/4 and 1/2 of it follow only for the single-net hits that did not hold at the full charge. This rests on the premise that a hit that holds at a charge holds at every smaller one. The bench tests it on every charge ladder that it runs, and a ladder that fails at one charge and holds at a larger one stops the bench. monotone_nets counts the nets whose ladders all pass that test. The bench counts its transient runs, the pulse bench's load and the unhit runs included, and stops before a stage that would take it past 600 at a corner. The runs go to a pool of one process per core, each with its own folder, its own libngspice and one thread.

.. list-table:: Figures of the upset bench
   :header-rows: 1

   * - figure
     - definition
     - row of the specification
   * - upsets
     - single-net hits, at any charge, moment and stored value, that end in an upset, and loaded keeper checks that lose
     - seu_sehpl_x1, at most 0
   * - latent
     - single-net hits that end in a latent flip
     - latent_sehpl_x1, at most 0
   * - transients, static_losses
     - single-net hits that end in a transient, and the upsets that are static losses
     -
   * - keeper_losses, keeper_checks
     - loaded keeper checks that lost m or Q_N, counted in upsets as well, and the checks run
     -
   * - keeper_least_ua
     - least current that the keeper holds over the loaded checks
     -
   * - single_hits, runs, nets, monotone_nets
     - counts of the run
     -
   * - pulse_width_ps
     - 50% width of the replayed far-end pulse
     -
   * - write_margin_ps
     - time from the keeper node's crossing to the closing edge in the unhit runs, the lesser of both values
     -
   * - recovery_ps
     - greatest recovery time over the single-net hits in hold
     -

The recovery time of a hit is the time from the hit to the last moment at which a storage node or Q_N comes back within 10% of the supply of its level, searched up to the read and interpolated between samples. It is zero where nothing left its band. A hit that ends in an upset, a static loss or a latent flip has none. A hit in hold that leaves Q_N on the right side of mid-rail but outside its band at the read is neither, and it stops the bench, as does a run in which no hit in hold recovered.

Each run writes every hit and its outcome to seu.json in its run folder.

Results on ve_sehpl_x1
^^^^^^^^^^^^^^^^^^^^^^

The tables below come from `make upset-report` of 2026-12-21, which runs the bench at tt and ss through `signoff sim` on the extracted netlists, on a machine of 8 cores shared with other runs.

.. include:: cells/ve_sehpl_x1_upsets.inc

The table below gives, for each net, the slowest recovery over its hits in hold, at every charge of its ladder and both stored values. A hit on b2 or its feedback node f2 takes longest, because X4 drives b2 back through the 0.3 um TG4 against the capacitance of the filter node, and the Schmitt trigger then waits for b2 to pass its threshold. The slowest recovery of each corner is stated as recovery_ns in cells/ve_sehpl_x1/ve_sehpl_x1.toml, and the characteriser refuses a settling time shorter than it, so that a hold race never reads a loop that is still healing as settled. tests/test_char_cell.py holds the stated figures equal to the greatest entries of the table.

.. include:: cells/ve_sehpl_x1_recovery.inc

No single-net hit in hold changes the stored value of ve_sehpl_x1 at either corner, every such hit heals within the read, and m kept its level against the static current after every hit, with no static loss. The cell meets latent_sehpl_x1 with no latent flip at either corner. It still misses seu_sehpl_x1.

Every upset falls during a write, 200, 100 or 50 ps before the closing edge. In the unhit runs the normal loop takes the new value early, but c2 follows only after TG2, the filter and the Schmitt trigger. At tt c2 crosses 109 ps and m 19 ps before the far-end pulse closes, and mb only after it. A hit in the last 200 ps of the pulse that sets one loop back leaves it at the old value when the pulse closes, with m still old. The guard gate of the other loop then sees that loop and mb agree on the old value and drives its loop there too, so the cell keeps the old value. So the far-end pulse of ve_pulsegen_x1 does not complete a write of ve_sehpl_x1 under a hit 200 ps before closing, which design review R3 requires. A pulse longer than the write by some 250 ps, or a faster filtered path, would remedy it.

The charge ladders rose monotonically on every net that had one, 9 nets at tt and 8 at ss.

Tests
^^^^^

tests/test_seu.py checks the hit model and its use. The current integrates to its charge, and a hit in ngspice on a resistor and capacitor delivers I0 (tau_fall - tau_rise) within 1%, with its peak at 0.697 I0 and the node pushed in the stated sense, which is the second source for the injected charge. Corner parameters that are missing, not numbers, not finite, not positive or with the time constants swapped fail. The net reader finds the 18 nets of the schematic netlist, takes in a 19th net added to a copy, and fails on a missing .ends or subcircuit, an unknown device, a control line and a device short of terminals. The diffusion reader finds the four p+ nets, the four n+ nets and the ten with both in the schematic netlist, the same types in the extracted netlist that `make` writes, and no diffusion on a net that only gates a device, and it fails on a transistor model of no known type, an instance that is no four-terminal transistor and a device short of terminals. The sense rule is checked for nets with one and both diffusion types just inside and just outside the 10% and 90% bands. The outcome of a hit is judged on waveforms made for the purpose, with a storage node 1 mV past and 1 mV inside its 10% band, Q_N at 10 mV either side of mid-rail at the read, a dip that recovers, an output that was still switching towards its level, and the keeper node 10 mV either side of mid-rail after the static current. The ladder plan, the budget at 600 and 601 runs, a ladder stage refused before it runs past the budget, a ladder that bends, a pair whose node flips alone, the split between listed and unlisted pairs with the list in both orders, a garbled pair, keeper or held net in the cell's description, and the pick of the narrower far-end pulse in both orders are checked without ngspice. On the schematic netlist at tt, a hit on b1 in hold heals with a recovery time, and the same hit leaves a latent flip that the keeper holds on a copy whose guard gates are gated by their own loop, made by the patch tests/cases/upset/loops_self_closed.patch. On that copy without the keeper as well, made by tests/cases/upset/keeper_removed.patch, the hit ends in a static loss. c1 and c2 hit together flip the cell where each alone holds. The keeper holds m against more than three times the static current under a ramp of 20 ns at tt and ss, on the copy with its loops closed on themselves, where loop 1 stays flipped. The loaded keeper check holds with c1 and with c2 held wrong, both stored values, at tt and ss. On a copy without the keeper's NMOS MMNW, made by tests/cases/upset/keeper_nmos_removed.patch, it loses m with a stored 1 at tt and ss, and keeps the stored 0 that the PMOS holds. As the second source of the held current, a plain ngspice deck with c1 held wrong and a stored 0 at tt keeps m and Q_N for 20 ns under 0.9 times the bench's figure and loses both under 1.1 times it. A keeper that holds the ceiling fails as undecided. Two more drawing faults stand as listed misses, marked xfail. With MMPX1 at half width (tests/cases/upset/loop_one_pmos_half.patch), c1 and m hit in hold with a stored 1 flip the cell at 100 fC where the drawn cell holds, but the pair rows count pairs and c1 and m is a listed pair, so they pass. tests/test_pulse_bench.py applies tests/cases/upset/write_two_pmos_half.patch, MMPT2 at half width, and finds a longer least write pulse that the pulse margin still clears. Both stand in signoff/pending under library:draw: with their figures. The recovery time is checked on waveforms made for the purpose, with a node coming back just after a given time, a node 1 mV either side of its band at the read, and the later of two nodes taken in both orders. The figure takes the greatest recovery in hold with unequal values in both orders, and a run with no recovery in hold fails. As its second source, the recovery of a hit on m of the schematic netlist in hold at tt from the bench's own deck and judge agrees within 10% with a plain ngspice deck whose .meas lines find the last return of each node into its band. A missing netlist and a netlist that ngspice refuses make the bench exit with an error and print no figure. tests/test_views_upsets.py checks the report generator. A net not hit at some moment reads so, and a net hit in both senses gives both summaries, down before up, with its outcomes in either order. A record without its recovery times, without its keeper checks or with a garbled one fails, and so do corners that hold different nets wrong against the keeper.

Pair bench
----------

Design
^^^^^^

benches/pairs.py hits every pair of internal nets of a latch together, both with qhit_fc at once. `signoff run` runs it as pairs_ve_sehpl_x1 at tt and ss on the same extracted netlists and deck as the upset bench, with the same replayed far-end pulse, D drive, hit sources and diffusion rule. Each pair is hit at both stored values, in hold and 200 ps before the closing edge, each net in every sense that the rule allows it there, so a pair of two nets resting between the rails is hit four ways. Before closing, the pair hits come during a write of the opposite value, as the single hits do, so a pair of the two write paths, such as d1 and d2, is a glitch on both paths while the pulse is open. Every net is also hit alone at the same moments and in the same senses. A pair counts as flipping the cell only where neither of its nets flips the cell alone at the same value, moment and sense, since a single flip is already an upset. The cell is read 3 ns after the hit, as in the upset bench, without the static current, so a pair hit ends either flipped or not.

pair_flips counts the flipping pairs that cells/NAME/NAME.toml lists as redundant, and unlisted_pair_flips the flipping pairs that it does not list. The list holds every pair that flips the cell at either corner, so unlisted_pair_flips stays at 0 because the list is true, and the spacing rows read the same list. The bench counts its transient runs, the pulse bench's load and the unhit runs included, and stops before it would pass 700 at a corner. It writes every hit and the flipping hits of each pair to pairs.json in its run folder.

.. list-table:: Figures of the pair bench
   :header-rows: 1

   * - figure
     - definition
     - row of the specification
   * - pair_flips
     - listed pairs that flip the cell together where neither net flips it alone
     - pair_sehpl_x1, at least 1
   * - unlisted_pair_flips
     - pairs that flip the cell together and are not listed
     - unlisted_pairs_sehpl_x1, at most 0
   * - pair_hits, flipping_pair_hits, single_hits, runs, budget, nets
     - counts of the run
     -

`make pair-report` runs the bench through `signoff sim`, and then benches/pair_charges.py on the run at tt. That search takes each flipping pair's flipping hits in turn and bisects the charge between 0 and qhit_fc seven times, to within 0.8 fC. A later hit of the same pair is first run at the least charge found so far and searched only where it flips there, so the result is the least over the pair's hits. The search rests on the same premise as the charge ladders, that a hit that holds at a charge holds at every smaller one.

Results on ve_sehpl_x1
^^^^^^^^^^^^^^^^^^^^^^

The tables below come from `make pair-report` of 2026-12-21 on a machine of 8 cores. The bench took 302 transient runs at tt and 314 at ss, and the charge search 588 at tt.

.. include:: cells/ve_sehpl_x1_pairs.inc

31 pairs flip the cell at tt and 35 at ss, 38 in all, and cells/ve_sehpl_x1/ve_sehpl_x1.toml lists all 38. Under the earlier bench, which hit the six storage nodes alone, the list held 13. The pairs outside the storage nodes are write and feedback nodes that stand for a storage node. d1 and d2 reach b1 and b2 through TG1 and TG2 while the pulse is open, and in hold a hit that pulls d1 below ground can turn on the NMOS of TG1, whose gate is at ground. f1 and f2 drive b1 and b2 through TG3 and TG4 in hold. sn, the NMOS stack node of loop 2's Schmitt trigger, flips the cell with b1, b2 or d2, only 200 ps before closing at ss. b1 with c1 and b1 with f1 lie within loop 1 and flip the cell only when hit 200 ps before closing at ss. Most least charges at tt fall 200 ps before closing, where the far-end pulse leaves the write no margin (the upsets of seu_sehpl_x1 above), and b1 with b2 then flips the cell from 3.9 fC. In hold the least is 11.7 fC, for b1 with m and for f1 with f2.

Tests
^^^^^

tests/test_pairs.py checks the charge search on a runner with known thresholds, with a threshold found within one step, one just under the full charge, the lesser of two hits taken in both orders, a later hit not searched where it holds at the least so far, a hit that holds at the full charge and no hit at all, which must fail, and a missing, unreadable or garbled pairs.json. It checks that the record keeps every flipping hit of a counted pair and drops a pair whose net flips alone, the budget at 700 and 701 runs, and that the bench exits with an error and prints no figure without a netlist. tests/test_seu.py checks the plan of senses and pairs, that a net flipping alone in one sense leaves its pair counted in the other, with the outcomes in both orders, and that the two senses of one net are two charge ladders. As the second source of a pair flip and of its least charge, the least charge of c1 and c2 pulled down together in hold with a stored 1 on the schematic at tt, from the bench's deck and the charge search, is run again in a plain ngspice deck. Both hits at 1.1 times that charge flip Q_N at the read, and at 0.8 times it they do not. tests/test_views_upsets.py checks the pair tables, in which a pair that flips only at ss has no least charge, and a pair that flips at tt without one, or a missing pairs.json, fails.

Pulse generator hits
--------------------

Design
^^^^^^

benches/seu_pulsegen.py hits every internal net of ve_pulsegen_x1 while it drives its rated load, and counts the hits after which a latch holds a value that was never written. `signoff run` runs it as seu_ve_pulsegen_x1 at tt and ss on the extracted netlists of ve_pulsegen_x1 and ve_sehpl_x1, for the stretch row pulsegen_hits_stretch.

The deck is the pulse bench's load, ve_pulsegen_x1 into two ladders of 550 um with sixteen ve_sehpl_x1, with CK and D held steady. All sixteen latches hold one value and D stands at the other, so any pulse that reaches a latch writes it. CK is held low or high, and the latches hold 0 or 1, which gives four settings. One unhit run of each setting must write nothing and move CLK and CLKB nowhere through mid-rail, and it gives the level of each net at the hit time. Each of the generator's 12 internal nets is hit alone with qhit_fc at 1 ns, in each sense that the diffusion rule of the upset bench allows it, and every latch is read 3 ns later. A latch is written when its output or any of its storage nodes has left the 10% band of the held value.

.. list-table:: Figures of the pulse generator bench
   :header-rows: 1

   * - figure
     - definition
     - row of the specification
   * - false_writes
     - hits at the full charge that write at least one latch
     - pulsegen_hits_stretch, at most 0, not binding
   * - pulses_without_write
     - hits at the full charge that move CLK or CLKB through mid-rail at some tap and write no latch
     -
   * - hits, runs, nets
     - counts of the run
     -

The hits that write at the full charge are repeated at 1/16, 1/8, 1/4 and 1/2 of it, with the same test of the charge ladders as the upset bench, to find the least charge that writes. The bench stops before a stage that would take it past 300 transient runs at a corner, and writes every hit with the taps it wrote to seu_pulsegen.json in its run folder.

Results on ve_pulsegen_x1
^^^^^^^^^^^^^^^^^^^^^^^^^

`signoff run` of 2026-12-21, with each net hit in the senses its diffusions allow, found 20 of the 40 hits writing latches at tt and 16 at ss, in 124 and 108 transient runs. The earlier sense gave 20 of 48 and 16 of 48. Hits on ckdb, n1 and n2 write in all four settings at both corners, mostly all sixteen latches, and 12.5 fC on ckdb with CK low is enough at both corners. A hit on xn writes in all four settings at tt, three latches where they hold 1, and at ss only where they hold 0. The generator has no hardening of its own, and a single hit on a node of its delay path or its XNOR makes a pulse at its outputs. With the first drawing of ve_sehpl_x1 the bench found 29 and 33. That fewer pulses now write fits the guard gates undoing a short pulse that reaches only the normal loop, but no run has separated that cause. This stays a stretch row until the generator is hardened.

Tests
^^^^^

tests/test_seu_pulsegen.py judges false writes on waveforms made for the purpose, with a storage node or the output 1 mV past and inside the 10% band for both held values, one written latch among sixteen placed first and last, a pulse 10 mV either side of mid-rail and a missing vector. It checks the least writing charge of a ladder, the budget at 300 and 301 runs, and that a missing netlist and four garbled ones make the bench exit with an error. On the schematic netlists at tt it checks that the unhit run holds and that the hits follow the diffusion rule, and that a hit on xn pulses the generator's outputs while the next unhit run is clean. Its test that a hit on xn with CK low writes no latch is a listed miss, marked xfail, because that hit writes all sixteen latches.
