Flow
====

Design
------

Each cell has one source of truth for its circuit, the xschem schematic cells/NAME/NAME.sch. The layout is drawn by cells/NAME/NAME.py on klayout.db and checked against the netlist that xschem exports from the schematic. The other views are generated.

.. list-table:: Steps
   :header-rows: 1

   * - step
     - input
     - tool
     - output
     - committed
   * - netlist
     - cells/NAME/NAME.sch
     - xschem with the kit's xschemrc
     - build/cdl/NAME.cdl
     - views/cdl/NAME.cdl
   * - layout
     - cells/NAME/NAME.py
     - klayout.db and vettedlatch.layout
     - build/gds/NAME.gds
     - never
   * - extract
     - GDS and CDL
     - `signoff extract`
     - build/extracted/NAME.spice
     - never
   * - abstract
     - GDS and cells/NAME/NAME.toml
     - Magic `lef write` from vettedlatch/views/lef.tcl
     - build/lef/NAME.lef
     - views/lef/NAME.lef
   * - characterise
     - extracted netlists, LEF and cells/NAME/NAME.toml
     - vettedlatch.char on libngspice
     - build/lib/CORNER/vettedlatch_CORNER.lib and build/char/CORNER/NAME.json
     - views/lib/CORNER/vettedlatch_CORNER.lib
   * - model
     - the tt Liberty file and cells/NAME/NAME.toml
     - vettedlatch.views.verilog
     - build/verilog/NAME.v
     - views/verilog/NAME.v
   * - setup report
     - build/char/CORNER/NAME.json
     - vettedlatch.views.sweep
     - doc/cells/NAME_setup.inc, NAME_setup.csv, NAME_setup.svg and NAME_hold.inc
     - yes
   * - clock report
     - extracted netlists of ve_sehpl_x1 and ve_pulsegen_x1
     - vettedlatch.char.clocked and vettedlatch.views.sweep
     - doc/cells/ve_sehpl_x1_clock.inc, ve_sehpl_x1_clock.csv and ve_sehpl_x1_clock.svg
     - yes
   * - upset report
     - GDS and CDL of ve_sehpl_x1, ve_pulsegen_x1 and the kit's sg13g2_inv_1
     - benches/seu.py through `signoff sim`, and vettedlatch.views.upsets, `make upset-report`
     - doc/cells/ve_sehpl_x1_upsets.inc, ve_sehpl_x1_recovery.inc and ve_sehpl_x1_keeper.inc
     - yes
   * - pair report
     - GDS and CDL of ve_sehpl_x1, ve_pulsegen_x1 and the kit's sg13g2_inv_1
     - benches/pairs.py through `signoff sim`, benches/pair_charges.py and vettedlatch.views.upsets, `make pair-report`
     - doc/cells/ve_sehpl_x1_pairs.inc
     - yes
   * - loop study
     - the schematic of ve_sehpl_x1 and the patches of its loop schemes
     - a copy of the project for each scheme under build/loops, benches/seu.py through `signoff sim --schematic`, benches/loops_ve_sehpl_x1.py and vettedlatch.views.loops, `make loops-study`
     - doc/cells/ve_sehpl_x1_loops.inc
     - yes
   * - block
     - block/hk_regbank/, the GDS, LEF and Liberty just built
     - OpenROAD-flow-scripts on the ihp-sg13g2 platform, `make block`
     - build/block/6_final.odb, .gds, .v, .sdc and .spef
     - never
   * - block report
     - build/block/ and the Verilog models
     - vettedlatch.block on OpenSTA and Icarus Verilog, `make block-report`
     - build/block/timing.txt, 6_final_tt.sdf with the generator's arcs in 6_final_tt_pulse_arcs.txt, and gatesim/
     - never
   * - block picture
     - build/block/6_final.gds
     - vettedlatch.block.picture, `make block-picture`
     - doc/block_hk_regbank.png
     - yes
   * - benches
     - extracted netlists, the platform's setRC.tcl, and for benches/timer.py the shipped Liberty and the block's clock lines
     - benches/pulse.py, benches/seu.py, benches/pairs.py, benches/seu_pulsegen.py and benches/timer.py, run by `signoff run`
     - figures in build/signoff/vettedlatch/report.json
     - never
   * - sign-off
     - signoff/vettedlatch.toml
     - `signoff run`
     - build/signoff/vettedlatch/report.json
     - never

Magic writes each LEF pin as the cell's pin shape alone (`lef write -pinonly`), and the rest of the pin's net as an obstruction. With the whole net as the pin, Magic's topmost-layer form gave pins on the cell's inner Metal2 and on GatPoly, and OpenROAD's pin access stalled on them.

The committed CDL, LEF, Liberty and Verilog files are generated. `make commit-views` copies them from build/, and the rebuilt check of `signoff run` holds them equal to a fresh build. The characteriser is described in the characterisation chapter. The Makefile sets PDK to ihp-sg13g2, because the machine's default names another kit, and points HOME at build/home for xschem and Magic.

Normal operation
----------------

`make` first makes the virtual environment build/venv from pyproject.toml, which is made again whenever pyproject.toml changes. It then builds the GDS, CDL and LEF of every cell, extracts each cell with `signoff extract`, characterises all cells at tt and ss, writes the Verilog models and runs the flow of the routed block. `make check` builds them, runs the project's tests with pytest, times the block and simulates its chain (`make block-report`), routes the pin-access array (`make pin-access`), and then runs `signoff run signoff/vettedlatch.toml`, and fails on SIGNOFF FAIL or SIGNOFF ERROR. `make extract` writes the extracted netlists. Each of the targets gds, cdl, lef, extract and verilog takes `CELL=NAME` and then builds that cell alone, which is how a fault's build remakes only what its patch touches.

.ci/run does only what no Makefile can do. It installs make, python3 and python3-venv with apt-get where they are missing, and checks that the machine's EDA tools and the kit are present. It then runs the README's two commands, `make` and `make check`, as a new user would, and prints the time of every stage and signoff/pending.

Budget
------

.. list-table:: Stage times of .ci/run on a clean clone of commit 72d8077 with an empty HOME, 8 cores (nproc 8), 2026-12-22
   :header-rows: 1

   * - stage
     - time (s)
     - budget on 8 cores (s)
   * - Debian packages and tool check
     - 0
     - 120, with `make` less its characterisation and the block
   * - `make`, with the virtual environment, the views and the extraction of three cells, their characterisation at tt and ss in 310 s, and the flow of the routed block
     - 510
     - 120 and 60 for extraction, 300 for characterisation, 300 for the block
   * - `make check`, with 579 own tests and four listed misses in 432 s, `make block-report`, `make pin-access` with OpenROAD for 242 s on one thread, and `signoff run` with two faults, the routed check and the pulse, upset, pair and timer benches
     - 1874
     - 540

The whole run took 2384 s, 39.7 minutes, just within the 40 minutes that CI may take on 8 cores and within the 60 that the specification allows. In its `signoff run` the spec check took 969 s and the faults check 226 s. seu_ve_sehpl_x1 took 397 s and 503 s at the two corners, pairs_ve_sehpl_x1 417 s and 501 s, seu_ve_pulsegen_x1 711 s and 668 s, the pulse bench 135 s and 63 s, and timer_ve_sehpl_x1 664 s and 751 s, all sharing the eight cores. The timer bench runs ve_pulsegen_x1 and ve_sehpl_x1 together with the characteriser's time-step control, about 7 s a transient on an idle core and 36 or 37 transients a corner. The clean-clone run of commit 15a2885, with the same benches, took 2199 s, with 837 s of spec check and the timer bench at 421 s and 431 s, and that of commit 7882665, before the timer bench, 1983 s. The own tests took 432 s against 288 s in the run of commit 7882665. They now include tests/test_timer.py, which runs the cells' search at tt and two decks in the ngspice program, and they run on one core while the other seven wait. Running them beside `make block-report`, `make pin-access` and `signoff run` is the next step before any run is cut, since the total is now at the 40 minutes.

The characterisation of 2026-12-21 ran 1472 transients for the three cells at both corners, 808 of them for ve_sehpl_x1, whose runs are longer than those of ve_latq_x1. The delay with the data well ahead adds one transient to each table point of setup and hold, and the setup sweep of ve_sehpl_x1 has 161 points. Every race now starts from a fresh write of both values, so each race of ve_sehpl_x1 waits two settling times of 1.6 ns before its edges, where it waited one of 1.2 ns. The setup sweep, which was one job, now runs as four. The characterisation took 418 s in the clean-clone run of commit 7882665, 416 s in that of commit 2ac3753 and 348 s in that of commit 45e7432 with the same characteriser, against 318 s before.

`signoff run` starts the benches of both corners at once, and each upset or pair bench takes a pool of one process per core, so they share the eight cores. Together the benches and the second fault take more than the 480 s that the plan gives the whole of `signoff run` on 8 cores, and the whole .ci/run more than the plan's 21 minutes. Most of the excess is the hits inside ve_pulsegen_x1, which serve a stretch row, and the second fault. The clean-clone runs before the pair bench took 1683 s for commit 45e7432 and 1912 s for commit 2ac3753.

On two cores, a clean clone with the upset benches ran .ci/run under `taskset -c 0,1` (nproc 2) on 2026-12-20 in 3875 s, with `make` in 1181 s, its characterisation in 829 s on two workers, and `make check` in 2694 s. In `make check` the own tests took 141 s, the pin-access array's OpenROAD 197 s, and the spec check of `signoff run` 2347 s. There seu_ve_sehpl_x1 took 826 s at tt and 847 s at ss, and seu_ve_pulsegen_x1 1344 s and 1292 s, sharing the two cores with each other and with the drc and routed checks. That is 65 minutes against the plan's 58 minutes on two cores, within the 120 minutes that a CI run may take. The flow of the routed block alone took 241 s under `taskset -c 0,1` with NUM_CORES=2 in an earlier run. That run had one fault. The second fault, added on 2026-12-21, runs the upset bench of ve_sehpl_x1 again at both corners, and .ci/run has not been timed on two cores since.

`make clock-report` is a design run outside CI. On 2026-12-21 it took 40 minutes for its 642 transients on two workers, while `make` and `make check` shared the machine's cores. `make loops-study` is one too. Its run of 2026-12-21 with the diffusion rule took 11.5 minutes for four schemes at both corners on eight cores. `make pair-report` is a design run as well. On 2026-12-21 it took 3.8 minutes on eight cores, 616 transients of the pair bench at both corners and 588 of the charge search at tt.

`make sizing` is a design run outside CI. It took 80 s for both netlists at both corners on the same machine.
