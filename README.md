# vettedlatch

vettedlatch is a library of single-event-upset and single-event-transient hardened sequential cells for IHP SG13G2. Every cell is one row of 3.78 um high, runs from 1.2 V on the kit's low-voltage devices and abuts the kit's sg13g2_stdcell cells. The library is meant for the housekeeping controller of a spacecraft. The cells are characterised and verified at 25 C and 125 C only (tt at 1.20 V, ss at 1.08 V) and are not for colder use in this release. At -40 C the pulse of ve_pulsegen_x1 at its rated load is too short to write ve_sehpl_x1, at ss and 1.08 V with any CK edge and at tt and 1.2 V with a CK edge of 640.8 ps, so the register fails to store writes there.

Each cell has an xschem schematic, a layout script on klayout.db, and views generated from them (CDL, LEF, Liberty at tt and ss, Verilog). The Liberty files come from the project's own ngspice runs on the extracted cells. The reference manual is in doc/, starting at doc/index.rst.

## Set-up

The two commands below need the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (the routed block hk_regbank is built with its ihp-sg13g2 platform, and the pulse bench reads the platform's wire resistance and capacitance), OpenROAD, OpenSTA, Yosys, Icarus Verilog, xschem, Magic, ngspice, KLayout, GNU make, Python 3.11 with its venv module, access to PyPI, and the sign-off command `signoff` on the machine. The first of them makes the virtual environment build/venv from pyproject.toml, so nothing has to be run before it.

```
make          # builds every view of every cell and the routed block
make check    # the project's own tests and the block's timing and simulation, then signoff run on what was just built
```

`make CELL=ve_latq_x1 gds` and the targets `cdl`, `lef`, `extract` and `verilog` take `CELL=NAME` to limit the work to one cell. `make liberty` characterises every cell at both corners. `make setup-report` and `make clock-report` write the setup sweeps of the latches, and each storage node's move at the hold, into their pages under doc/cells/, `make upset-report` runs the upset bench of ve_sehpl_x1 at both corners and writes its tables into doc/cells/ve_sehpl_x1_upsets.inc, ve_sehpl_x1_recovery.inc and ve_sehpl_x1_keeper.inc, `make pair-report` runs its pair bench and the least charge of each flipping pair at tt and writes doc/cells/ve_sehpl_x1_pairs.inc, and `make loops-study` runs the same bench and the characteriser on the schematic of each loop scheme of ve_sehpl_x1 and writes doc/cells/ve_sehpl_x1_loops.inc. `make block` runs the flow of the routed block into build/block/, `make block-report` times it with OpenSTA and simulates its chain in Icarus Verilog, and `make block-picture` draws doc/block_hk_regbank.png.

## Sign-off

`signoff` judges the library from signoff/vettedlatch.toml, which includes the locked specification signoff/vettedlatch.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and no release is made while that list holds a row.
