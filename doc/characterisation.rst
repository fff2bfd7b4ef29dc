Characterisation
================

The characteriser vettedlatch.char makes the library's Liberty files from ngspice runs on the netlists that `signoff extract` writes. The Verilog models are written from those Liberty files. `signoff run` simulates every table again in its logic and arcs checks, so the characteriser measures each figure the way those checks define it.

Design
------

The characteriser drives ngspice 45 through its shared library, libngspice, from Python. Each job loads one circuit once, with the kit's corner library for sg13_lv_nmos and sg13_lv_pmos and every OSDI model of the kit, and then runs all its transients in that process. Between runs it only changes the PWL input sources and the load capacitor. The deck sets `.option num_threads=1`, so a job takes one core. Jobs run in a pool of one process a core (`nproc`), each in its own folder under build/char/CORNER/CELL/. The kit's models are loaded by the job itself, so nothing depends on a user's .spiceinit or HOME.

The corners come from the locked limits file. The simulator runs gear integration with a truncation tolerance of 0.15, a relative tolerance of 1e-3 and the KLU solver, and the PWL corners of the inputs force its time points at every edge.

.. list-table:: Conventions
   :header-rows: 1

   * - item
     - convention
   * - corners
     - tt at 1.20 V and 25 C, ss at 1.08 V and 125 C
   * - input edge
     - a straight ramp whose 20 to 80% time is the table's slew, centred on its 50% crossing
   * - delay
     - from the input's 50% crossing to the output's 50% crossing
   * - slew
     - output 20 to 80% time
   * - output load
     - one capacitor on the output
   * - enable and complement
     - CLK and CLKB switch together with the same slew, as `legal = "CLK ^ CLKB"` tells `signoff`
   * - correct capture
     - the output and every storage node listed in the cell's TOML file within 10% of the rail of the written value, 1 ns after the last edge, or after the cell's settling time where its TOML file states a longer one
   * - settling time
     - at least the slowest recovery of a single hit in hold that the cell's upset bench measures at each corner, where the cell has such a bench. ve_sehpl_x1 states 1.6 ns against 1.001 ns at tt and 1.471 ns at ss, and a cell whose settling time is shorter than a stated recovery fails to load
   * - capacitance
     - charge that the input's source delivers over its swing, averaged over the first edge of each kind (the pin's rise or fall, with the output rising, falling or still)
   * - energy
     - supply energy of an edge, from the start of its ramp to 10 ps before the next edge of any input starts, less the standing current taken at that end. An output's rise_power also leaves out the C V\ :sup:`2` that the supply puts into the load
   * - source times
     - written to the femtosecond
   * - leakage
     - power of every source at the operating point of each state, with held states set by nodesets on the storage nodes

Tables
------

.. list-table::
   :header-rows: 1

   * - table
     - index
     - points
   * - D to Q delay, slew and energy
     - D slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF, the kit's values
     - 7 by 7
   * - CLK to Q delay, slew and energy
     - CLK slew 0.0186, 0.174 and 0.3294 ns, the same loads
     - 3 by 7
   * - setup and hold of D against the closing CLK edge
     - D slew 0.0186, 0.51636, 1.263 and 2.5074 ns, CLK slew as above
     - 4 by 3
   * - least CLK pulse
     - CLK slew as above
     - 3

The CLK slews are limited to the kit's index values that cover the 0.3 ns that the pulse generator may deliver, which is also the max_transition of CLK and CLKB.

One D to Q run makes a rising and a falling edge, and one CLK to Q run writes a 1 and then a 0, so each table point costs one transient. Input capacitance and the energy of the inputs are taken from one run at a 50 ps slew and the lightest load, whose D and CLK edges cover each kind of edge with and without an output edge.

Setup, hold and pulse width
---------------------------

.. list-table:: Definitions of the constraints
   :header-rows: 1

   * - constraint
     - definition
   * - setup
     - the latest arrival of D before the closing CLK edge at which the capture is right and the delay from D to the output is at most 10% over its value with the data well ahead
   * - hold
     - the earliest change of D after the closing CLK edge at which the capture is right after the settling time, no storage node crosses mid-rail, and the output moves by at most 10% of the swing
   * - least pulse
     - the least CLK pulse that writes a 1 and a 0, among pulses that reach within 5% of the rail at the table's CLK slew

A capture that is right 1 ns after the last edge is not enough for a setup. Near that boundary the latch resolves late, so a timer that adds the table's delay to a path that just meets the setup would be optimistic. The setup is therefore taken where the delay has grown by the stated push-out of 10%, which is how library characterisation usually states it. The delay with the data well ahead is measured once for each table point, in a transient of its own before the search, with D changing half its ramp, half the CLK ramp and the cell's settling time ahead of the closing edge, so that the output has settled before CLK starts to close. At the first table point that delay must agree with the D to output arc at the same slew and load within 2% or 2 ps, or the run fails, since with the data that far ahead the latch is simply transparent.

A storage node that a change of D kicks and that comes back has captured nothing, so movement alone does not refuse a hold. A node that crosses mid-rail has left its loop on the way to flipping. When a loop of ve_sehpl_x1 flips, the C-element holds m while the guard gate of that loop drives it back, which takes up to 1.0 ns at tt and 1.5 ns at ss. Until then the cell runs with its loops disagreeing, and one hit on m, b2 or c2 flips it (design review R4 and P2). For a hardened cell the hold therefore keeps every loop from flipping at all, and the same rule holds for every cell. In ve_latq_x1 at ss and a D slew of 1263 ps, node b crosses mid-rail and comes back while c does not, so `signoff run`, which judges the output, accepts a hold 105 ps shorter than the table's. Each such item stands in signoff/pending under a reason that starts with 'tool:' and names the nodes that cross, and tests/test_char_hold.py runs its race at both holds. The hold race watches the output and every storage node from the start of its first edge, of D or of CLK, to its check, which comes 1 ns or the cell's settling time, whichever is longer, after the last edge, so a loop that is still healing is not read as settled. `make setup-report` gives each storage node's greatest move at the hold of the first table point in the cell's page, as information.

Each constraint is the least value of a bisection on these verdicts. One transient holds four races, the setup and the hold of a rising and of a falling D. A net that floats in some state, such as the stack node of a C-element or a guard gate's output during a write, keeps the charge of the last edge that drove it, so a race could depend on the race before. Each race therefore first opens the latch, writes the opposite of the old value and then the old value, and waits the cell's settling time after each write. A race whose output and storage nodes have not settled at the old value when its first edge starts fails the run, and so does one in which any internal net of the extracted cell moved by more than 1% of the swing over the 200 ps before that start. The four searches move in lockstep, each on its own bracket. A search starts from the value of the neighbouring table point with a bracket of 10 ps, widens the bracket by doubling until one end fails and the other passes, and halves it to 2 ps. The table holds the passing end plus one further step of 2 ps. A search whose bracket reaches 3 ns without a failing and a passing end is undecided and fails the run.

The least pulse is found with a write of a 1 and a write of a 0 in each transient, and the table holds the greater of the two. Each pulse is made of two straight edges of the table's slew. When their 50% crossings are closer than one full ramp, the slew over 0.6, the edges overlap and the pulse peaks short of the rail, at the width over the ramp. Such a pulse is not a pulse of that slew, and a real driver cannot be relied on to make it. The search therefore starts at 0.95 of the ramp, the least width that reaches within 5% of the rail, and that width is the table entry where it writes both values. Otherwise the search widens upward from there and halves to 2 ps as above, up to 3 ns past the least full width of the slowest CLK slew of the table, so that a cell with CLK slews over 1.9 ns can still be searched. A candidate pulse that peaks short of 95% of the swing is refused as a point and fails the run. The same search gives the pulse bench its least write pulse.

A capture is judged on every storage node because a pulsed latch with two loops can show the right output while its loops disagree. In ve_sehpl_x1 at tt, D falling 160 ps before CLK closes is taken by the normal loop and not by the filtered one. The C-element holds, and Q_N shows the old value, which a judge of the output alone would count as a hold. tests/test_char_capture.py runs this race on the cell and requires the characteriser to refuse it.

Setup sweep
-----------

At the first table point, where D and CLK both have a slew of 18.6 ps, the characteriser also sweeps the setup gap in steps of 5 ps and records whether each value is written and the D to Q delay. This is the curve of Figure 7 of "Low-Power Soft Error Hardened Latch" (Journal of Low Power Electronics, 2010) for SG13G2. The sweep is read by the same definition as the bisection. Its delay with the data well ahead is the least delay of its flat part, where at least four neighbouring rows lie within 1% of that least delay, and a sweep without such a part fails the run. That delay too must agree with the D to output arc within 2% or 2 ps. Its setup is the least gap whose write, and that of every greater gap, is right and within the 10% push-out of that delay. It must lie within one step of the bisected setup at the same point, or the run fails. This is the second measurement of the setup. The sweep runs as four jobs side by side, each taking every fourth gap, and a sweep that comes back with a gap missing fails the run. `make setup-report` writes the sweep's data to doc/cells/CELL_setup.csv, and its summary table and plot into the cell's page.

Setup against CK
----------------

`make clock-report` repeats the data-arrival sweep with ve_pulsegen_x1 driving the pulse pins of one ve_sehpl_x1, both extracted, so that the arrival of D is taken against the CK edge and not against the pulse. The sweep runs in 5 ps steps with D and CK at a slew of 18.6 ps and 1 fF on Q_N. Each point is one transient of three pulses. The first, after a rising CK edge, stores a 0, the second, after the falling edge, writes a 1, and the third, after the next rising edge, writes a 0, each with D crossing 50% at the swept arrival after its CK edge. A write counts when every storage node has settled at the new value before the next CK edge. The latest arrival is read at the 10% push-out as in the setup sweep. Where D arrives before the pulse opens, the output waits for the pulse, so the delay from D falls as D arrives later until it reaches its flat part. The latest arrival is the last one after the flat part whose write, and that of every arrival from the flat part up to it, is within the push-out of the flat part's delay, with every earlier arrival writing too. vettedlatch.char.clocked writes build/char/CORNER/ve_sehpl_x1_clocked.json, and vettedlatch.views.sweep writes its data, table and plot to doc/cells/ve_sehpl_x1_clock.{csv,inc,svg}. The run is not part of `make`, because its 321 transients a corner take several minutes.

Pulse generators
----------------

A pulse generator has no stored state, so it has its own procedure. One transient at each pair of CK slew and load makes a rising and a falling CK edge, with the same load on CLK and CLKB, and measures when each output opens and closes its pulse after each CK edge, with the slew of each of those edges.

.. list-table:: Tables of ve_pulsegen_x1
   :header-rows: 1

   * - table
     - index
     - points
   * - CK to CLK rise and fall, CK to CLKB fall and rise, delay and slew
     - CK slew 0.0186 to 0.6408 ns, the kit's first five values, load 0.001 to 0.3 pF
     - 5 by 7
   * - energy of a CK edge
     - CK slew as above, at the lightest load
     - 5

Each CK edge opens and closes its own pulse, so each output has two arcs from CK of type combinational with tables of their own. The positive_unate arc holds the output edges that follow a CK edge of the same sense, and the negative_unate arc those that follow the other. On CLK the positive_unate arc therefore holds the opening after a rising CK edge and the closing after a falling one, and the negative_unate arc the opening after a falling CK edge and the closing after a rising one. On CLKB, whose pulse is low, the same holds with rise and fall exchanged. OpenSTA then takes each edge of a pulse from the CK edge that starts it. The pulse width after each CK edge is the closing delay less the opening delay, and the characteriser fails a point where it is not positive. Each output carries the user attributes pulse_width_after_rise and pulse_width_after_fall, declared by `define` in the library's header, which are the widths after a rising and after a falling CK edge at the first index point. OpenSTA and Yosys read them without a warning. The energy of a CK edge leaves out the C V\ :sup:`2` of both loads, and its tables are an internal_power of CK. Leakage is taken with CK low and with CK high. CK slews stop at 0.6408 ns, the max_transition of CK, because the pulse narrows as the CK edge slows.

The Verilog model of a pulse generator raises CLK and lowers CLKB at every CK edge and ends the pulse after the width of that CK edge in the tt Liberty file. Its specify block has an edge path from each CK edge to each output, whose rise and fall delays are the opening and closing delays after that CK edge. A Verilog path delay counts from the input's change, so a simulator that honours specify opens and closes each pulse on the delays of its own CK edge.

Normal operation
----------------

`make liberty` extracts every cell with `signoff extract`, characterises all cells at both corners in one pool, and writes build/lib/tt/vettedlatch_tt.lib and build/lib/ss/vettedlatch_ss.lib, with each cell's results in build/char/CORNER/CELL.json. `make verilog` writes build/verilog/CELL.v from the tt Liberty file. Both are part of `make`. `make commit-views` copies them to views/lib/ and views/verilog/, and the rebuilt check of `signoff run` holds the committed files equal to a fresh build.

The Verilog model is a behavioural latch with a specify block. Its path delays, its setup and hold limits and its least pulse are the tt table entries at the first index point, a slew of 18.6 ps and a load of 1 fF.

Budget
------

Each job counts its transients, and a cell whose count passes 500 at a corner fails the run. The count includes the setup sweep.

.. list-table:: Transient runs in `make liberty` of 2026-12-21, nproc 8
   :header-rows: 1

   * - cell
     - tt
     - ss
   * - ve_latq_x1
     - 295
     - 299
   * - ve_sehpl_x1
     - 397
     - 411
   * - ve_pulsegen_x1
     - 35
     - 35

Each table point of setup and hold adds one transient for the delay with the data well ahead, and the first point one more for the excursions at its hold. The sweep of ve_sehpl_x1 covers 200 to 1000 ps of setup, 161 transients of its count. Its setup of a falling D at ss is 549 ps, and its flat part lies where D arrives more than the D to Q_N delay of 946 ps ahead of the closing edge. The wall times are in the flow chapter.

Failures
--------

Any ngspice error, a transient that stops early, a value that is not finite, a vector that the netlist lacks, an output edge that does not cross its thresholds, a state that does not settle, a race that starts before the latch has settled or while an internal net still moves, a storage node that stands at mid-rail when its race starts, a settling time shorter than a stated recovery, an energy window that runs into the next edge, a candidate pulse that stops short of the rail, an undecided search, a sweep with no flat part, a delay with the data well ahead that disagrees with the D to output arc, a sweep that disagrees with the bisection and a run count over the budget each fail the run. The Liberty files of the run are removed before it starts, so a failed run leaves no table behind.

Tests
-----

tests/test_char_search.py, test_char_waves.py, test_char_tables.py, test_char_criteria.py, test_char_cell.py, test_char_latch.py, test_char_liberty.py, test_char_ngspice.py, test_char_energy.py, test_char_pulse.py, test_char_clocked.py, test_char_capture.py and test_char_hold.py test the characteriser. They cover a search boundary just inside and just outside its window, the pick of the least and the greatest in both orders, a push-out of 9.9% and of 10.1%, an output that moves by 9.9% and by 10.1% of the swing in a hold race, and a storage node that swings 45% and ends within 9.9% of its rail, one that crosses mid-rail and returns, and one that ends 10.1% off its rail, each with the moving node first and last among the nodes, a settling time just short of the slowest recovery of either corner, an energy window that ends just past the guard before the next edge, an internal net that drifts by 0.9% and 1.1% of the swing before a race starts, a search up to the least full width of a CLK slew of 2.5 ns, a pulse that peaks at 94% and at 96% of VDD, the latest arrival of a sweep with its rows in both orders, a sweep with no flat part and a sweep with a garbled delay, a delay with the data well ahead just past 2% of the D to output arc in both orders, a setup race judged against the unequal delays of both values, a race that starts before the latch has settled, the 10% settling bar and the run budget just past their limits, a missing netlist, a missing vector, an output that never switches and a garbled deck or Liberty file, each of which must fail and leave no table. The Verilog model's specify values are compared with the Liberty entries they name. The supply energy of a 100 fF capacitor charged through a switch, with a standing leak beside it, is compared with C V\ :sup:`2` within 2%. The CLK to Q rise energy of ve_latq_x1 at a CLK slew of 18.6 ps and 64.8 fF at tt is compared within 2% with a hand figure from the ngspice program, the charge that a plain deck's .meas lines take from VDD over the opening edge times VDD, less the standing current and the load's C V\ :sup:`2`. Taken up to after the closing CLK edge, that figure is 5% larger, so the comparison would catch a window that took the closing edge in. One setup race of ve_sehpl_x1 is run after a neighbour that fails and after one that passes, and must give the same verdict and a delay within 0.5 ps. tests/test_char_hold.py runs the hold race at each hold that `signoff run` accepts and the tables do not, and requires the named storage nodes to cross mid-rail there and none at the table's hold. The pulse generator's delays and pulse width at one table point are compared with the same point simulated by the ngspice program with its own measure lines, within 2% or 3 ps, on a netlist made from the cell's schematic, because `signoff` does not simulate the generator's tables again. The delays and widths of the two CK edges are taken in both orders, so that the greater delay and the narrower width are picked either way.
